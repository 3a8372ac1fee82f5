====================================
Output stage short of gate drive
====================================

1 Failure
=========

With the gap faults fixed, the output switch's least overdrive in the
transfer was 0.15 V at slow_cold, and the auxiliary node decayed by 0.45 V
through the rest half (``pump_core_tb`` variant). Part of that decay came from
xmf2, then 8 um wide and since cut to 4 um.

2 Cause
=======

The auxiliary node na and the storage node ns were 0.49 pF. na carries the
gates of MS2, mno and mpo and charges ns, and ns carries the output switch's
gate through mpo, so each lost 20 to 25% of its swing to the gates it drives.

3 Fix
=====

- na and ns are 1.0 pF, and the diode MDC is 4 um.
- The stage capacitors are 8.9 pF (77 um square). By estimate this lowers
  the output's drop under 54 uA from 0.35 V to 0.27 V at cap bcs.

The output switch's least overdrive is now 0.42 V at slow_cold and 0.33 V at
fast_hot.
