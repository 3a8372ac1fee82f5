=================================
Cost of the whole-rail benches
=================================

1 Design
========

A whole-rail transient costs about the number of PSP devices times the
number of time points. The clock driver rework cut the driver from 145 to
102 PSP devices (66 sg13_lv in clk_driver, 36 sg13_hv and sg13_lv in
phase_driver), so the whole rail has about 327 in place of 370. The time
points are set by the clock edges: every half period moves four bottom
plates, and the pump's switches, wells and isolation boxes follow each edge.
The rail and idle benches ramp their supply over their first 0.1 us, which
their operating point needs with the reworked driver; settling is still
measured from enable at 0.3 us.

2 Results
=========

Every run below is ``signoff sim signoff/bugle_rail.toml BENCH --corner
CORNER`` on 2026-12-25, schematic, one thread, under ``/usr/bin/time -v``,
with ``rusage time accept rejected`` after the transient. CPU is the user
time of the run. The machine carried other simulations at the same time, so
wall time is not given. The table below gives each run.

==================  =========  ===========  ==========  ==========  ==========  ======================
Bench, corner       Circuit    Tolerances   CPU         Accepted    Rejected    Run folder
==================  =========  ===========  ==========  ==========  ==========  ======================
rail, tt            first cut  reltol 1e-4  1279 s      138,157     53,581      before_rail_tt
rail, fast_hot      first cut  reltol 1e-4  1191 s      132,044     49,745      before_rail_fast_hot
rail, tt            rework     reltol 1e-3  530 s       75,928      27,910      new7_rail_tt
rail, slow_cold     rework     reltol 1e-3  632 s       79,874      30,683      new7_rail_slow_cold
rail, fast_hot      rework     reltol 1e-3  535 s *     71,729      25,191      optC
rail, tt            rework     reltol 1e-4  1104 s      151,995     58,701      new8_rail_tt_committed
rail, fast_hot      rework     reltol 1e-4  974 s       139,832     53,985      new6_rail_fast_hot
startup, tt         rework     reltol 1e-4  830 s       114,848     43,545      new8_startup_tt
startup, slow_cold  rework     reltol 1e-4  893 s       125,643     49,917      new5_startup_slow_cold
startup, fast_hot   rework     reltol 1e-4  737 s       105,755     40,030      new5_startup_fast_hot
idle, tt            rework     reltol 1e-4  735 s       107,139     39,764      new9_idle_tt
==================  =========  ===========  ==========  ==========  ==========  ======================

The circuit "first cut" is the rail before the clock driver rework, with
its supply at vdd from the start, and "rework" the present one. Every run
uses gear, vntol 1e-7, abstol 1e-13 and trtol 1 with the reltol given. Run
folders are under build/ of the working tree and are not kept. The run marked * is plain ngspice on the deck that signoff wrote for
new4_rail_fast_hot, with the rail bench's options, and gives ngspice's own
analysis time. The first cut's startup and idle benches were not rerun:
their wall times in the sign-off runs of the same day were 13.7 and 13.0
minutes (startup, tt and fast_hot) and 13.4 minutes (idle, tt). The divider
and noise benches (operating points, AC and .noise) take 1 to 2 s and were
not rerun. The idle run read 2.578 V and 42.5 uA, which is not idle
regulation (failure note Whole-rail operating point does not solve).

With the committed tolerances the rail bench now takes 16 to 18 CPU-minutes
at tt and fast_hot against 20 to 21 before, and startup 12 to 15 minutes. Both miss
their targets of 6 and 5 minutes. Reltol 1e-3 brings the rail bench to 8.8
to 10.5 minutes, still above the target, and is not taken (section 3).

3 Tolerances
============

The table below gives the tolerance variants of the rail bench with the
reworked circuit (runs of 2026-12-25 as above; vntol 1e-6 and abstol 1e-12
where trtol is 7).

====================  ====================  ===============  ===============
Tolerances            tt                    slow_cold        fast_hot
====================  ====================  ===============  ===============
reltol 1e-3, trtol 7  284 s, 41,992 points  stop at 0.90 us  stop at 0.47 us
reltol 1e-3, trtol 1  530 s                 632 s            535 s
reltol 1e-4, trtol 1  1104 s                not run          974 s
====================  ====================  ===============  ===============

Both stops name the isolation box of the first stage (failure note Loose
tolerances stall at the isolation-box diode). Reltol 1e-3 with trtol 1 ran
through at every corner and halves the cost, but it did not agree with
reltol 1e-4 at tt (section 4), so every whole-rail bench keeps reltol 1e-4.

4 Agreement
===========

The table below compares the rail bench at reltol 1e-3 with the same
circuit at the committed tolerances, over the last 3 us (vpump's step is the
mean rise of vpump over each fired transfer in that window).

===================  =========  =========  ==============  ==============
Figure               tt, 1e-4   tt, 1e-3   fast_hot, 1e-4  fast_hot, 1e-3
===================  =========  =========  ==============  ==============
vout                 2.39856 V  2.39831 V  2.39977 V       2.40028 V
fired share          0.247      0.260      0.207           0.207
longest burst        3          3          2               2
vpump step per fire  38.67 mV   38.66 mV   54.56 mV        54.26 mV
efficiency           38.71 %    37.14 %    32.74 %         32.83 %
sg13_lv pair         1.2014 V   1.2003 V   1.3202 V        1.3202 V
sg13_hv pair         2.3741 V   2.3759 V   2.4179 V        2.4183 V
ripple               17.49 mV   17.98 mV   16.13 mV        16.04 mV
===================  =========  =========  ==============  ==============

At fast_hot every figure agrees within the bounds set for the change: vout
within 0.51 mV, the same share and burst, the step within 0.6 %, efficiency
within 0.1 point and stress within 0.5 mV. At tt vout (0.25 mV), burst, the
step (0.03 %) and stress (1.8 mV) agree, but the looser run fired 39 halves
of 150 in place of 37, and its efficiency reads 1.57 points lower, outside
the one point allowed. The loop's firing pattern moves with small numerical
differences, so the tt pair does not show agreement.

5 Device stress
===============

The table below gives the worst sg13_lv terminal pair of the whole rail and
of the clock driver alone (clk_driver and phase_driver) with the reworked
circuit, from the runs of section 2; ff_m40 is the rail bench at fast_hot
with the temperature at -40 C (``--at temp=-40``, folder new7_rail_ff_m40),
run once outside CI.

==================  ==================  =================================  ======================
Bench, corner       Worst sg13_lv pair  Device, pair, nets                 Clock driver's worst
==================  ==================  =================================  ======================
rail, tt            1.2003 V            xdiv.xi4p d-s (s4b, vdd)           1.163 V, xclk.xm21 g-b
rail, slow_cold     1.1548 V            xcmp.xm_set_bn d-s (set_bar, vss)  1.121 V, xclk.xm21 g-b
rail, fast_hot      1.3202 V            xdiv.xi3n d-s (s3b, vss)           1.278 V, xclk.xm21 g-b
rail, ff_m40        1.3205 V            xdiv.xi4p d-s (s4b, vdd)           1.298 V, xclk.xm61 d-s
startup, tt         1.2018 V            xcmp.xm_set_bn d-s (set_bar, vss)  1.165 V, xclk.xm21 g-b
startup, slow_cold  1.1590 V            xcmp.xm_set_bn d-s (set_bar, vss)  1.120 V, xclk.xm21 g-b
startup, fast_hot   1.3202 V            xdiv.xi3n d-s (s3b, vss)           1.278 V, xclk.xm21 g-b
==================  ==================  =================================  ======================

The clock driver's worst pair is pump_req, the comparator's output, against
the bulk of the request gate (xclk.xm21, pump_req to vss). The first cut
read 1.75, 1.65 and 1.94 V at tt, slow_cold and fast_hot, all in the clock
driver. At fast_hot the figure is now set by the divider's code inverters,
which sit across vdd and vss: vdd rises 0.2 mV above its 1.32 V
source while the sg13_hv bottom-plate stages return charge to it (1.32019 V
at most in the rail bench at fast_hot, against 1.32001 V with the first
cut), so the row stays 0.2 mV over its limit. Any sg13_lv device across the
raw supply meets the limit with no margin at fast_hot.

6 Tolerances with the pump lead
===============================

With the pump lead, the reworked clock driver and the extracted pump core,
each whole-rail bench was run at tt at reltol 1e-3 and 1e-4 (trtol 1 in
both; ``signoff sim`` on 2026-12-25, the reltol 1e-3 decks as copies outside
the repository). The table below compares them; fast_hot is given for the
rail bench.

=========================  ===============  ===============  ===============  ===============
Figure                     rail tt, 1e-4    rail tt, 1e-3    rail ff, 1e-4    rail ff, 1e-3
=========================  ===============  ===============  ===============  ===============
vout                       2.4026 V         2.4026 V         2.4039 V         2.4038 V
ripple                     5.00 mV          5.12 mV          6.19 mV          8.76 mV
fired share, burst         0.265, 1         0.259, 1         0.213, 1         0.214, 1
efficiency                 36.33 %          36.74 %          32.41 %          32.33 %
sg13_lv, sg13_hv pair      1.2023, 2.3038   1.2007, 2.3045   1.3210, 2.3597   1.3210, 2.3605
well forward bias          0.2407 V         0.2407 V         0.2630 V         0.2630 V
CPU                        885 s            405 s            826 s            371 s
=========================  ===============  ===============  ===============  ===============

=========================  ===============  ===============  ===============  ===============
Figure                     startup, 1e-4    startup, 1e-3    idle, 1e-4       idle, 1e-3
=========================  ===============  ===============  ===============  ===============
vout                       2.4023 V         2.4027 V         2.4063 V         2.4062 V
settling                   2.088 us         2.083 us         -                -
step per fire, interval    -                -                13.72 mV, 1.52   13.67 mV, 1.52
supply current             -                -                54.53 uA         54.25 uA
sg13_lv, sg13_hv pair      1.2014, 2.3066   1.2007, 2.3092   1.2006, 2.6679   1.2006, 2.6680
well forward bias          0.1234 V         0.1233 V         -0.1250 V        -0.1197 V
CPU                        701 s            381 s            713 s            399 s
=========================  ===============  ===============  ===============  ===============

The rail bench keeps reltol 1e-4: its ripple at fast_hot moved by 2.6 mV at
1e-3, and ripple is the figure it exists for. The startup and idle benches
take reltol 1e-3, where every figure that they are judged by agrees within
the bounds set for the change (means within 0.5 mV, stress within 2 mV,
settling within 0.01 us, current within 0.3 uA). The trim bench, which is
judged by means alone, takes it on the rail bench's agreement of vout within
0.1 mV; it was not run at both tolerances. The step bench ran at reltol
1e-3 at tt, slow_cold and fast_hot by itself, but in the sign-off run of CI
on commit 4cae1e2 its slow_cold run stopped at 1.84 us with timestep too
small at the first stage's isolation-box diode, so it keeps reltol 1e-4.

7 Tolerances after the trim stop
================================

In the sign-off run of CI on commit 2c6f0af (2026-12-25, on the CI machine)
the trim case of sample 2 at tt stopped at 2.33 us, inside the search step
at code 8, at reltol 1e-3. The same case ran through on this machine in the
CI run of commit 52bbfcd. Run again here with the C library's FMA and AVX2
paths switched off (``GLIBC_TUNABLES=glibc.cpu.hwcaps=-AVX2,-FMA,-AVX512F``,
2026-12-25), its search means moved by up to 1.5 mV at the same codes and
it did not stop in its search. The last bits of a machine's arithmetic
therefore change the path of the transient, and can decide whether the stall
at the isolation-box diode is met; the CI machine's arithmetic was not
examined. A bench that stops on one machine and not on another cannot gate
a landing, so every
whole-rail bench (rail, startup, idle, step and trim) now runs at reltol
1e-4, where no stop has been seen on either machine. This costs about 21
CPU-minutes for startup and idle and about 50 for the eight trim cases in
each CI run; the whole run rises above the 200 CPU-minutes aimed at, as the
CPU table of the README gives.


8 Trim through rail_ctrl
========================

Since rail_ctrl drives the trim bench's code, each search step first waits
for its serial load, at most 7 clock periods (0.28 us), and d_cosim runs in
every transient, so a case now simulates 11.8 us in place of 10.85 us. Two
changes were meant to repay this. The trim decks now take the 250 ps largest
time step of the other whole-rail benches in place of 100 ps: in the tt
case of the sign-off run of daee6d1, 26% of the time points of its
-40 C run between 1.0 and 1.8 us lay between the clock edges, spaced at
exactly 100 ps. The other change, a shorter first settling, was not made
(below).

The table below gives the runs made to weigh the changes, each plain ngspice
on the search deck at tt (1.0 us, one thread, 2026-12-25); each pair ran at
the same time on the same machine, so that its load was shared.

=====  ======================================  ========  ========  ========
Pair   Deck                                    CPU       Accepted  Rejected
=====  ======================================  ========  ========  ========
1      Own code sources                        131.8 s   21,636    8,317
1      rail_ctrl in d_cosim                    142.3 s   21,721    8,346
2      Own code sources, itl4 10 (default)     173.9 s   21,631    8,282
2      Own code sources, itl4 40               176.6 s   21,631    8,282
=====  ======================================  ========  ========  ========

d_cosim adds about 8% to the time of a point. A higher Newton limit (itl4
40 in place of 10) gives the same points and the same 94,753 iterations, so
no point is rejected for want of convergence; every rejected point is a
truncation-error reject, and only the tolerances, which section 7 holds at
reltol 1e-4 and trtol 1, would move them.

The first settling of each run (1.8 us from the start) was read back from
the six tt cases of section 6 of the trim record: the mean over 0.4 us still
moves by up to 2.5 mV between windows ending at 1.7 and 1.8 us, and by up to
5.3 mV between 1.6 and 1.8 us, because the start from charged capacitors
rings for about 1.5 us. A shorter settling would move the means that the
rows judge, so it was not taken.

In the sign-off run of CI on a clean clone of commit 71a6c0a (2026-12-26) a
trim case took 1243 to 1369 s of CPU, against 1199 to 1253 s with the bench's
own code sources and the 100 ps step in the run of daee6d1: the loads and
d_cosim cost about what the larger step saved. The whole run took 312
CPU-minutes (18,712 s of user time, 51.8 minutes on 8 cores), against 306 for
daee6d1, and still misses the 200 CPU-minutes aimed at.

A second sign-off run of CI on a clean clone of commit 2e10930 (2026-12-26),
which changes only documents and the text of a pending row against 71a6c0a,
took 372 CPU-minutes (22,303 s of user time) and 60.0 minutes on 8 cores,
exit 0, with a trim case at 1485 to 1615 s: the same decks on the same
machine spread by about 20% in CPU time from run to run.


9 Truncation tolerance under d_cosim
====================================

Since rail_ctrl runs in the whole-rail decks, each of them holds XSPICE
devices (d_cosim and its bridges), and ngspice then cuts trtol to 1 before
the transient unless the control variable xtrtol is set ("Reducing trtol to
1 for xspice 'A' devices" in its log). Every run with rail_ctrl in it has
therefore used trtol 1 whatever its options said. On a 0.8 us cut of the
rail deck at tt (plain ngspice on the deck that ``signoff sim`` wrote, one
thread, 2026-12-26) trtol 7 in the options alone gave exactly the points of
trtol 1 (16,925 accepted, 6,452 rejected). With xtrtol set as well, the
time points fell as the table below gives (runs of the same hour, five to
eight at once on 8 cores, so CPU is only compared within the table).

=========================  ===========  ==========  ==========  ========
Tolerances, 0.8 us cut     Corner       Accepted    Rejected    CPU
=========================  ===========  ==========  ==========  ========
reltol 1e-4, trtol 1       tt           16,925      6,452       169 s
reltol 1e-4, trtol 3       tt           12,362      4,759       140 s
reltol 1e-4, trtol 7       tt           9,701       3,486       114 s
reltol 1e-4, trtol 1       fast_hot     16,403      6,037       176 s
reltol 1e-4, trtol 3       fast_hot     12,084      4,465       157 s
reltol 1e-4, trtol 7       fast_hot     9,595       3,353       116 s
reltol 2e-4, trtol 1       tt           13,877      5,435       170 s
reltol 1e-3, trtol 1       tt           8,731       2,968       95 s
KLU, reltol 1e-4, trtol 1  tt           16,910      6,443       158 s
=========================  ===========  ==========  ==========  ========

Every whole-rail deck and the model's block decks now run at reltol 1e-4
and trtol 7, with ``set xtrtol=7`` in the configuration's ngspice start-up
lines. Reltol stays at 1e-4, since every stop seen (sections 3 and 7) came at
a looser reltol or with the first cut's clock driver. KLU gave the same
points for 7% less time and was not taken. The table below sets the
benches at trtol 7 (``signoff sim`` on 2026-12-26, eight runs at once)
beside the sign-off run of CI on a clean clone of commit 71a6c0a, whose
whole-rail decks ran at trtol 1.

=========================  =============  =============  =============  =============  =============  =============
Figure                     tt, 1          tt, 7          slow_cold, 1   slow_cold, 7   fast_hot, 1    fast_hot, 7
=========================  =============  =============  =============  =============  =============  =============
rail: output               2.4030 V       2.4029 V       2.4002 V       2.4005 V       2.4046 V       2.4044 V
rail: ripple               4.54 mV        4.48 mV        3.83 mV        2.87 mV        6.00 mV        6.17 mV
rail: fired share, burst   0.265, 1       0.259, 1       0.380, 1       0.385, 1       0.216, 1       0.217, 1
rail: efficiency           38.75 %        39.09 %        38.6 %         38.58 %        34.5 %         34.30 %
rail: settling             2.32 us        2.32 us        2.95 us        2.94 us        1.83 us        1.83 us
rail: sg13_lv, sg13_hv     1.2037, 2.314  1.2036, 2.316  1.1595, 2.162  1.1564, 2.162  1.3120, 2.372  1.3117, 2.373
rail: accepted points      145,073        82,092         -              88,258         -              76,727
startup: settling          -              -              2.99 us        2.99 us        1.89 us        1.89 us
startup: sg13_hv pair      -              -              2.159 V        2.157 V        2.390 V        2.372 V
idle: quiescent, interval  35.3 uA, 1.48  35.1 uA, 1.50  -              -              -              -
step: load_step_recovery   +2.95 mV       +3.07 mV       +4.04 mV       +3.27 mV       +1.20 mV       +1.05 mV
=========================  =============  =============  =============  =============  =============  =============

The rail bench at tt with trtol 1 is a rerun of 2026-12-26 beside the
others (folder base_rail_tt), which gave the CI run's figures. Every figure
lies within the bounds set for a cheaper bench: output within 0.3 mV, the
same longest burst, fired shares within 0.007 (30 fired halves of 116 in
place of 113 at tt), efficiency within 0.34 point and stress within 18 mV.
The ripple moved by 1.0 mV at slow_cold, where it is least, and by 0.17 mV
at fast_hot, where it is greatest. No run at trtol 7 stopped.


10 Sign-off run at trtol 7
==========================

The sign-off run of CI on a clean clone of commit fa29e44 (2026-12-26, 8
cores, empty HOME, exit 0) took 469 CPU-minutes (28,141 s of user time) and
74.7 minutes of wall time, with bugle_rail at SIGNOFF PASS (26 of 26 rows,
4 of 4 faults). The table below gives its whole-rail runs.

==================  ==========  ==========  ==========
Bench, corner       Accepted    Rejected    CPU
==================  ==========  ==========  ==========
rail, tt            82,103      30,407      1189 s
rail, slow_cold     88,128      34,237      1411 s
rail, fast_hot      76,730      27,120      1057 s
startup, tt         62,007      22,235      1074 s
startup, slow_cold  65,387      24,582      932 s
startup, fast_hot   58,203      20,116      925 s
idle, tt            68,994      23,439      953 s
==================  ==========  ==========  ==========

This machine is slower than the one that made the earlier runs. The tt trim
case of commit 7135351, whose decks are those of 71a6c0a, took 2759 s here
against 1298 s in the sign-off run of 71a6c0a, a ratio of 2.1. The 0.8 us
cut of section 9 at trtol 7 took 122 s run alone on the idle machine, against
114 s with seven other simulations beside it, so the load does not set the
ratio. At that ratio the run would take about 223 CPU-minutes on the earlier
machine, against 312 in the run of 71a6c0a: the trim cases about 114 in
place of 172, the rail bench about 29 in place of 43. Both still miss the
200 CPU-minutes aimed at, and the 6 CPU-minutes a rail corner and 12 a trim
case.

The runs are not reproducible to the last digit on one machine. The sign-off
run of CI on a clean clone of commit 30ab088, whose rail deck is that of
fa29e44, gave the rail bench 82,123, 88,058 and 76,703 accepted points at
tt, slow_cold and fast_hot against 82,103, 88,128 and 76,730, and ripples
that differ by up to 5.4 uV. The ``signoff sim`` run of section 9 at
slow_cold, made before the deck set xtrtol itself, read 2.87 mV of ripple
and a fired share of 0.385 where both CI runs read 3.90 mV and 0.370: the
loop's firing pattern amplifies such differences, while the output, the
settling and the stress agree within 0.1 mV, 0.01 us and 0.2 mV. The source
of the spread was not found; the CPU differed by up to 8% between the CI
runs as well.


11 Largest time step, shorter runs and block decks
==================================================

The runs of this section were made on 2026-12-26 on the machine of the
sign-off run of CI on a clean clone of commit 0f1c918, which takes less than
half the CPU of the machine of section 10 for the same deck (the rail bench
at tt: 494 s against 1189 s).

On a 1.0 us cut of the rail deck at tt (plain ngspice on the deck that
``signoff sim`` wrote, one thread, four cuts at once), a larger largest
step removed the points between the clock edges, where 30% of the points
lay at the 250 ps step, but those points converge in few iterations. The
table below gives the cuts.

==============  ==========  ==========  ========
Largest step    Accepted    Rejected    CPU
==============  ==========  ==========  ========
250 ps          9,182       2,927       49.8 s
500 ps          7,772       2,981       46.9 s
1 ns            7,152       3,038       45.4 s
2 ns            6,884       3,043       44.3 s
==============  ==========  ==========  ========

The whole rail bench with a 1 ns largest step (``signoff sim``, seven runs
at once) is set beside the committed 250 ps in the table below.

=======================  =================  =================  =================
Figure                   tt, 250 ps / 1 ns  slow_cold          fast_hot
=======================  =================  =================  =================
CPU                      494 / 468 s        570 / 549 s        465 / 421 s
vout                     2.4029 / 2.4030 V  2.4005 / 2.4004 V  2.4044 / 2.4044 V
ripple                   4.48 / 4.46 mV     3.90 / 4.62 mV     6.16 / 7.17 mV
fired share              0.259 / 0.261      0.370 / 0.375      0.217 / 0.210
efficiency               39.09 / 39.54 %    39.40 / 39.07 %    34.30 / 35.01 %
settling                 2.320 / 2.315 us   2.937 / 2.931 us   1.830 / 1.826 us
=======================  =================  =================  =================

The step saved 4 to 9% of the rail bench. The trim bench at tt with the
same step stopped with timestep too small at 1.20006 us in its -40 C
crossing run, at the start of the supply step, naming the first stage's
isolation-box diode (xdut.xpump.xa.xi1.xdpwdnw.dinner), as in the failure
note Loose tolerances stall at the isolation-box diode. The model bench's
whole-rail transient took 299 s against 284 s. The 1 ns step was not taken.

The rail bench's window runs back from the end of the run until it holds 30
fired halves, so a shorter run moves the window towards start-up. Its raw
files at 250 ps, cut short after the run, give the ripple below; its other
figures moved by less than 0.6 mV and 0.7 point.

===========  ========  ========  ========  ========
Corner       6.3 us    5.9 us    5.7 us    5.5 us
===========  ========  ========  ========  ========
tt           4.48 mV   4.53 mV   4.53 mV   13.36 mV
slow_cold    3.90 mV   4.45 mV   5.71 mV   7.47 mV
fast_hot     6.16 mV   7.94 mV   7.94 mV   12.40 mV
===========  ========  ========  ========  ========

The rail is still settling 3 us after enable at fast_hot, so the run keeps
its 6.3 us. The idle bench's raw file from the run of 0f1c918 gives the same
figures cut at 6.5 us as at 7 us, but the saving, about 30 s, was not worth
the last fire's margin of 0.19 us, and idle keeps 7 us.

Two changes were taken. The trim bench settles 0.6 us less in each case
(trim record, section 9). The model bench's block decks take larger steps:
the pump deck 250 ps in place of 100 ps, the comparator deck 100 ps in place
of 20 ps. In ``signoff sim`` of the model bench at tt, each run beside six
other simulations, the pump deck took 86.7 s against 90.8 s (25,349 points
against 31,752) and the comparator deck 20.4 s against 51.4 s (38,065
points against 142,692), and the block decks 108 s against 143 s. Every fitted
parameter moved by less than 0.3% (stage 1 resistance 2006 to 2000.5 ohm,
decision delay 2.834 to 2.830 ns), and the model's settling time stayed at
2.09 us.

The CPU time of a deck depends on the load on this machine. The rail bench
at tt took 494 s with six other simulations beside it, but 797 s in the
sign-off run of 0f1c918, where eight of the run's own simulations shared the
8 cores with seven others for its first 20 minutes. That run took 212.6
CPU-minutes (12,754 s of user time) and 39.9 minutes of wall time, exit 0.


12 Loop-sign benches
====================

The planted fault swapped_comparator_inputs used to rerun the step bench
(3.2 us) at each corner; in the sign-off run of CI on a clean clone of
commit 99f9856 (2026-12-26) its three reruns took 388 s of wall time at
once, and the step deck prints no CPU figure of its own. The fault now fails
the own row loop_sign_below of a bench made for the loop's sign. Two decks,
``benches/polarity_below.sp`` and ``benches/polarity_above.sp``, ramp the
supply in 0.1 us with en high and code 16, start the output 100 mV below
its setpoint with the 50 uA load or 50 mV above it with none, and run
0.5 us. Each prints the share of fired halves from 0.3 us to the end
(``benches/rail_post.py``); the rows ask for at least 90% below and at most
10% above.

Two limits set the decks. Started further off, at 2.25 or 2.50 V, the
operating point with the output forced did not solve at slow_cold, so the
starts lie 100 mV below and 50 mV above. Until 0.23 us after power-up at
fast_hot the comparator requests whatever its inputs: the deck started
above fired halves 5 to 10 (0.11 to 0.23 us) at 2.47 V, so the count opens
at 0.3 us. Since the comparator first requested at 0.21 us at slow_cold in
the deck started below, the count keeps 0.09 us of margin there.

The table below gives the runs (``signoff sim signoff/bugle_rail.toml
polarity_below polarity_above --corner CORNER``, 2026-12-26, six at once),
and the deck started below on a copy with the fault's patch applied.

=================  ===========  ===========  ===========
Run                tt           slow_cold    fast_hot
=================  ===========  ===========  ===========
below              100%, 50 s   100%, 50 s   100%, 50 s
above              0%, 29 s     0%, 36 s     0%, 40 s
below, fault       0%           0%           0%
=================  ===========  ===========  ===========

With the inputs swapped the pump also fired in no half above its setpoint,
in one run at tt of an earlier cut of the deck (output started at 2.55 V with
the load, 0.4 us), so the fault stops the pump rather than reversing it; the
cause inside the comparator was not traced.


13 Sign-off runs of 99f9856 and 835efb0
=======================================

Both runs are CI on a clean clone (empty HOME, 8 cores, 2026-12-26), each
alone on the machine; 835efb0 adds the loop-sign benches and moves the loop
fault to them (section 12). The table below gives the whole-rail runs, CPU
first for 99f9856 and then for 835efb0.

==================  ===============  ===============
Bench, corner       Accepted         CPU
==================  ===============  ===============
rail, tt            82,119 / 82,127  506 / 567 s
rail, slow_cold     88,088 / 88,076  570 / 633 s
rail, fast_hot      76,770 / 76,704  461 / 537 s
startup, tt         61,994 / 61,949  383 / 416 s
startup, slow_cold  65,347 / 65,402  422 / 460 s
startup, fast_hot   58,204 / 58,183  356 / 376 s
idle, tt            68,987 / 69,004  408 / 457 s
trim, eight cases   not printed      725 to 761 / 787 to 829 s
==================  ===============  ===============

The same decks took 5 to 17% more CPU in the second run with the same time
points, so the machine's speed, not the work, moved. The whole runs took
203.5 and 215.0 CPU-minutes (12,213 and 12,899 s of user time) and 34.5 and
31.1 minutes of wall time; the fault phase took 389 and 60 s.


14 Sign-off runs of a88ae26 and 43d8d7b
=======================================

Both runs are CI on a clean clone (empty HOME, 8 cores, 2026-12-27), each
alone on the machine. Both add the precharge diode, the photodiode load
and the light_start bench; 43d8d7b also writes the extracted pump core in
one order and draws the photocurrent from a plain current source. The run
of a88ae26 stopped in the trim case at slow_cold at its operating point and
ended SIGNOFF FAIL; the run of 43d8d7b ended SIGNOFF PASS. The table below
gives the whole-rail runs, CPU first for a88ae26 and then for 43d8d7b.

====================  ===============  ===================
Bench, corner         Accepted         CPU
====================  ===============  ===================
rail, tt              81,416 / 81,416  636 / 1,302 s
rail, slow_cold       88,211 / 88,213  740 / 1,380 s
rail, fast_hot        75,618 / 75,617  607 / 1,186 s
startup, tt           61,202 / 61,211  575 / 410 s
startup, slow_cold    65,332 / 65,351  664 / 447 s
startup, fast_hot     57,128 / 57,093  549 / 377 s
idle, tt              69,037 / 69,004  614 / 439 s
light_start, three    8,993 to 9,206   69 to 76 s
trim, eight cases     not printed      - / 819 to 1,077 s
====================  ===============  ===================

The time points match those of the run of 835efb0 (section 13) within
0.9%, so the decks' work is the same, while the CPU of one deck moved by a
factor of two between the runs. The whole runs took 254.5 and 251.2
CPU-minutes (15,269 and 15,074 s of user time) and 36.2 and 43.9 minutes of
wall time; the run of a88ae26 lacks the trim case that stopped. A third
run, of 627422e (records only since 43d8d7b), gave the same values.csv to
the last digit, so the runs are now repeatable, and took 288.9 CPU-minutes
(17,334 s of user time) and 40.8 minutes.
