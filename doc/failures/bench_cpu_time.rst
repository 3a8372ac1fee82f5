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

The benches keep their options. Instead the runs were shortened to what
the rows need: rail 7 us (enable at 0.5 us, so a run that has not settled
reports at least 6.5 us against the 6 us limit) and startup 7.5 us (6.5 us
after the ramp), each measured over its last 3 us (75 clock periods) in place
of 4 us. Each bench's limit was raised to 120 minutes, so that a loaded
machine slows the run without cutting it off.

Idle was cut to 6 us in the same step, and its supply current rose from
17.7 uA to 58.3 uA (CI run of 2026-12-25, tt). Its start above the set point
ends in a burst of nine fires from 3.45 to 3.61 us, and the 3 us window took
it in; over 4 to 6 us the same run gives 17.7 uA. Idle is back at 8 us with
its last 4 us as the window, as before. The trim bench stays outside CI,
where eight cases would add several hours of CPU.
