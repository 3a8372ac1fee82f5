=====================================
Code inverter stress in the divider
=====================================

1 Failure
=========

At fast_hot the rail and startup benches read an sg13_lv worst pair of
1.321 V against 1.32 V, set by a code inverter of the divider (xdiv.xi4n,
drain to gate; ``signoff sim signoff/bugle_rail.toml rail --corner
fast_hot``, extracted pump core, 2026-12-25).

2 Cause
=======

Two effects put sg13_lv devices of the divider past the limit, each by less
than a millivolt.

- At code 16, trim4 sits at vdd on xi4n's gate and its drain s4b at vss. The
  comparator pulls vfb down by 36 mV in 0.2 ns at each decision, and the on
  switch of xtop passes that edge through its gate capacitance to s4b. A copy
  of the idle deck at tt (the supply split of the quiescent note, 315 s of
  CPU) showed s4b at -0.63 mV at 3.716 us with the first sizes (0.3 um NMOS,
  no MIM).
- vdd itself rises past the supply: in the rail bench at fast_hot it reached
  1.32017 V at 2.916 us, when phase b1 falls and the pump pushes charge back
  through a1's pull-up into vdd. Every sg13_lv device across vdd and a
  grounded pin or node (the code inverters' PMOS, the tap switches' wells,
  whose gates sit at 0 V) then reads the same amount past 1.32 V.

3 Attempts
==========

The table below gives each step, run with ``signoff sim`` on 2026-12-25:
the divider bench at tt, slow_cold and fast_hot, and the rail bench at
fast_hot (reltol 1e-4). The divider bench met every row at each step; its
figures are in section 4.

==============================================  ===========================================
Change                                          Rail fast_hot, divider's worst sg13_lv pair
==============================================  ===========================================
1: code inverters 1.2 um NMOS, 2.4 um PMOS      1.32018 V, xi4n drain to gate at 2.074 us;
(four times), 100 fF MIM on each code node      s4b down to -0.19 mV; vdd up to 1.32017 V;
                                                770 s
2: as 1 with sg13_hv code inverters (4 um,      1.32025 V, xtop.x1.xp gate to bulk at
8 um) on vcode, 10 kOhm and 2 pF from vdd       2.172 us; vcode up to 1.32003 V with a mean
                                                0.6 mV above vdd's, lifted by the code
                                                pins' gate leakage into the wells; 635 s
3: as 2 with a 1 MOhm bleeder on vcode          1.30699 V, xtop.x1.xp gate to bulk at
                                                2.172 us; vcode 1.3048 to 1.3068 V,
                                                s4b down to -0.28 mV; 644 s
==============================================  ===========================================

The rail runs of steps 2 and 3 are those of attempts 3 and 4 of the
quiescent note (Quiescent current of the reworked clock driver, section 3),
which carry the clock driver's changes as well; the figures above are the
divider's devices alone.

4 Fix
=====

Step 3 is the fix: the code inverters are sg13_hv (4 um NMOS, 8 um PMOS,
each output with a 100 fF MIM) and run, with the tap switches' wells, from
vcode, 10 kOhm and 2 pF from vdd with a 1 MOhm bleeder to vss. vcode sits
13 mV below vdd and carries 1.3 uA. The table below gives the divider
bench's rows with it (``signoff sim signoff/bugle_rail.toml divider``,
schematic, 2026-12-25), all met.

====================  ==========  ==========  ==========
Row                   tt          slow_cold   fast_hot
====================  ==========  ==========  ==========
Setpoint, code 16     2.40007 V   2.40016 V   2.39986 V
Step, code 15-16      10.05 mV    10.02 mV    10.10 mV
Step, code 16-17      10.14 mV    10.11 mV    10.17 mV
Span, code 0-31       312.82 mV   312.02 mV   314.08 mV
Step time, 16-24      0.156 us    0.159 us    0.126 us
====================  ==========  ==========  ==========

At fast_hot the divider's worst sg13_lv pair is now 1.307 V in the rail
bench and 1.307 V in the startup bench, and the whole rail's is set by the
clock driver (1.3188 V and 1.3183 V; see the quiescent note, section 4).
