=====================================================
Comparator offset from unequal input impedance
=====================================================

1 Failure
=========

The first whole-rail run at tt (``signoff sim signoff/bugle_rail.toml rail
--corner tt``) regulated at 2.334 V at code 16, 66 mV below the divider's
2.400 V setpoint. In the settled window vfb averaged 0.778 V against the
0.800 V reference, yet pump_req was low in 41% of the decisions. The
comparator's block bench, with both inputs driven through 100 ohm, had
resolved 0.2 mV.

2 Cause
=======

In the rail, vfb sits on 4.6 pF of divider capacitance, while vref comes
through 100 ohm with only the input pair's gate on it. The tail turns on in
about 50 ps and pulls both gates down through the pair's gate capacitance.
vfb barely moves, but vref dipped 25 mV and took 0.2 ns to recover, which is
the moment the latch decides. The comparator therefore saw vref low by about
20 mV in every decision.

3 Fix
=====

A 3.0 pF MIM on the reference input gives it the same low impedance at high
frequency as vfb. The rail at tt then regulated at 2.394 V (run to 5.3 us,
before the stall described in the isolation-well note). The comparator's own
bench keeps both inputs at 100 ohm, so the rail bench is the run that covers
this case.

4 Revision with the smaller vfb capacitance
===========================================

The divider now holds vfb on about 0.75 pF behind the tap select's 20 to
50 kOhm, so the reference input is balanced to match: 20 kOhm of rppd from
vref to the input gate, which keeps the reference's source from restoring the
gate before the latch decides, and 0.76 pF of MIM on the gate. The rail
bench (``signoff sim signoff/bugle_rail.toml rail --corner CORNER``,
schematic, 2026-12-25) regulated at 2.4024 V at tt, 2.4009 V at slow_cold and
2.4021 V at fast_hot against the divider's 2.4001, 2.4002 and 2.3999 V.
