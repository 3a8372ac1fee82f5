==================================
Whole-rail benches past 30 minutes
==================================

1 Failure
=========

Each whole-rail transient took about 40 minutes of CPU (rail 40 to 46 min,
startup 39 to 45 min, idle 25 min in the sign-off run of CI early on
2026-12-25), so the sign-off run, with the planted fault on the rail bench
after it, took well over the 30 minutes that CI aims at. A later CI run the
same day, with four trim cases running beside it on the same 8 cores, hit the
benches' 60-minute limit: every whole-rail bench was cut off and the
specification check ended in ERROR.

2 Cause
=======

The time step is set by the clock edges, not by the maximum step. Every
half period moves four bottom plates of 8.9 pF with 1 ns edges, and the
pump's switches, wells and isolation boxes follow each edge. With the
default tolerances the run stops at an isolation box's p-well diode, so the
options of the benches (gear, reltol 1e-4, trtol 1) are needed to finish at
all.

3 Attempts
==========

The table below gives the variants of the rail bench tried at tt on
2026-12-25 (``signoff sim`` on a scratch configuration, one thread each).

============================  ============================================
Variant                       Result
============================  ============================================
maximum step 200 ps           no gain: 40 min of CPU and not finished
maximum step 100 ps           no gain: 40 min of CPU and not finished
maximum step 200 ps, trtol 7  timestep too small at 1.21 us (xpump.xa.xi1)
reltol 1e-3                   timestep too small at 0.79 us (xpump.xa.xi1)
============================  ============================================

A second set of variants ran on a 1.5 us cut of the rail bench at tt on
2026-12-25 (plain ngspice on the deck that ``signoff sim`` wrote, one thread
each, six at once). The base took 275 s for 34,285 accepted and 13,048
rejected time points. Run alone it took 266 s, of which 231 s went to loading
the device equations and 22 s to factoring, so the time scales with the
number of time points and of PSP transistors. The variants marked with an
asterisk also had vntol 1e-6, abstol 1e-12 and gmin 1e-12.

======================================  ===================================
Variant                                 Result (1.5 us at tt)
======================================  ===================================
vntol 1e-6, abstol and gmin 1e-12       271 s, no gain
reltol 2e-4                             221 s, rail within 0.2 mV of base
reltol 5e-4 *                           timestep too small at 1.39 us
trtol 2                                 225 s, rail within 0.2 mV of base
trtol 3                                 200 s, rail within 0.3 mV of base
trtol 7 *                               timestep too small at 1.31 us
trapezoidal, trtol 7 *                  timestep too small at 0.51 us
KLU in place of Sparse 1.3              250 s, same time points
======================================  ===================================

Trtol 3 then failed the whole rail bench at fast_hot, with timestep too small
at 2.17 us, at a clock edge after a quiet half period at the 250 ps maximum
step, again naming the first p-well's isolation box. Every run that failed
named that diode: the kit's p-well to deep n-well junction has a 500 kOhm
series resistance whose inner node has no capacitance. The benches keep
trtol 1 and Sparse 1.3, the only options that have finished every corner.

Instead the runs were shortened to what the rows need. Rail runs 6.3 us with
enable at 0.3 us and keeps its last 3 us (75 clock periods) as the window.
Neither rail nor startup now runs more than 6 us after its start, so a run
that has not settled by its end gives no settling figure and fails, in place
of reporting its length as a lower bound.
Startup runs 5 us, 4 us after the ramp, and takes its final level from its
last 1 us, against which it is settled. Each bench's limit is 120 minutes, so
that a loaded machine slows the run without cutting it off.

Idle keeps its last 4 us. Cut to 6 us with its start 30 mV above the set
point, it read 58.3 uA (CI run of 2026-12-25, tt) in place of 17.7 uA,
because a burst of nine fires from 3.45 to 3.61 us, which primes the pump's
own nodes from their DC levels when the rail first falls to the set point,
fell inside its window. It now starts at 2.40 V, so that burst comes first,
and runs 6 us. The trim bench stayed outside CI while one case took 43
minutes of CPU; with the divider's faster code steps its steps were cut to
what the loop needs, and it is now part of the sign-off configuration
(doc/trim.rst).
