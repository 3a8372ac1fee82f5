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

Not made in this change: the block bench must hold the reference at 0.8 V and
step the feedback input instead, through about 30 kOhm into 0.76 pF as the
divider's tap select and vfb capacitance present it.
