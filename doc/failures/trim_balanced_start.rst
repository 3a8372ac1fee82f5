===========================================================
Trim bench: a start with vfb exactly at vref stalls ngspice
===========================================================

1 Failure
=========

To shorten each trim transient, the filter's capacitors start charged through
``.ic`` on vrail and vpump. With vrail started at 2.400 V and code 16, the run
``signoff sim signoff/trim_dev.toml trim --corner tt`` stopped at 236 ns with
"timestep too small" (trouble with node clk). The same deck without the
``.ic`` ran on, and so did the same start with the earlier comparator.

2 Cause
=======

At code 16 the divider is exactly a third, so a rail held at 2.400 V puts vfb
exactly on the 0.8 V reference. The StrongARM then starts each decision from
an input difference of zero, and ngspice cannot follow the regeneration from a
perfectly balanced state. On silicon noise settles the decision.

3 Fix
=====

Every trim transient starts 50 mV below the expected set point (2.35 V for the
search, the searched mean at the code found for the crossing runs), so the
comparator sees a clear difference and the pump starts at once. With the
divider's per-arm compensation the rail then overshoots by about 27 mV at
0.4 us and holds its set point from about 0.6 us (see the note on the trim
steps).
