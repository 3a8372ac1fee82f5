=====================================================
Comparator block bench: reference input too slow now
=====================================================

1 Failure
=========

After the comparator's reference input was balanced by 20 kOhm of rppd and
0.76 pF of MIM, its block bench (``signoff sim benches/blocks/comparator.toml
comparator_tb --corner tt``, 2026-12-25, 72 s of CPU) printed no decision
time: the measure td found nothing, and the figures that rest on it were
void.

2 Cause
=======

The bench steps the reference input between 0.8 V plus and minus the
overdrive every 20 ns through 100 ohm, and matches the feedback input with
3.0 pF, the balance capacitor of the earlier comparator. Behind 20 kOhm and
0.76 pF (15 ns) the input gate reaches only about half of each step within
the 11 ns before the next decision, so the sign of the input no longer
alternates at the pair and pump_req stops toggling. In the rail the reference
is a steady level and only the tail's kick reaches the gate, so the rail is
not affected: it regulated within 2.3 mV of the divider's setpoint at every
corner.

3 Fix
=====

The bench now holds the reference input at 0.8 V through 100 ohm, as in the
rail, and steps the feedback input as the divider drives it: 30 kOhm from the
tap for the tap select, and 0.76 pF on the gate in three equal MIMs, one from
a rail source that moves three times the tap and two to ground. The step
therefore reaches the gate at once, while the comparator's kick sees the
divider's impedance.

With that impedance the feedback gate recovers from each kick more slowly
than the reference gate behind its 20 kOhm, and sits 0.6 to 1.4 mV above it
just before each decision, so a 0.2 mV step about 0.8 V did not toggle
pump_req at tt. The bench therefore first runs at zero input, prints that
difference as balance_mv, and steps the feedback input about the balance
point. The table below gives the figures of ``signoff sim
benches/blocks/comparator.toml comparator_tb --corner CORNER``
(schematic, 2026-12-25, 74 to 76 s of CPU each).

=====================  =========  ==========  =========
Figure                 tt         slow_cold   fast_hot
=====================  =========  ==========  =========
Balance point          -0.76 mV   -0.58 mV    -1.37 mV
Decision, 10 mV        0.86 ns    1.26 ns     0.58 ns
Decision, 1 mV         0.95 ns    1.55 ns     0.63 ns
Decision, 0.2 mV       1.00 ns    1.87 ns     0.66 ns
Supply current         8.65 uA    7.74 uA     10.28 uA
Hold share             1.00       1.00        1.00
sg13_lv pair           1.185 V    1.166 V     1.285 V
=====================  =========  ==========  =========

The balance point differs by up to 0.8 mV at the input between the corners,
which differ in process, supply and temperature together; the comparator's
drift over supply and temperature alone is budgeted at 1 mV at the input. It
comes from the unequal source resistances (30 kOhm of tap select against
20 kOhm of rppd), which the rail has as well, and the trim bench's crossings
carry it.
