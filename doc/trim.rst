=========================
Trim bench: run record
=========================

1 Design
========

The trim bench (``benches/trim.py`` with the deck ``benches/trim_rail.sp``)
runs the production trim on the whole rail, with the pump core's extracted
netlist and the other blocks as schematics, at one process corner or
mismatch sample. It is the command bench trim of
``signoff/bugle_rail.toml`` and gives the figures of the rows trim_accuracy,
trim_accuracy_mismatch and untrimmed_spread. ``make trim`` runs it at tt.

One case is three transients, each in its own process, because the Icarus
image that d_cosim loads cannot be started twice in one process. rail_ctrl
runs in every transient, in d_cosim, with the bridges of the whole-rail
benches (``benches/control.inc``).

The search runs at 27 C and 1.2 V from charged filter capacitors in one
ngspice session, which pauses at the end of each step and resumes. The part
starts unprogrammed (nv_valid low), so rail_ctrl takes code 16 at reset.
The search measures code 16 and then sets each bit from the top, keeping a
bit while the step's mean stays at or below 2.405 V, so five measurements
give the code. Each new code is shifted in on trim_load and trim_data, MSB
first, from the next falling clock edge; rail_ctrl applies it on the rising
edge after trim_load falls, 5.5 clock periods after the first bit. The bench
reads the five trim pins after every step and fails if they do not hold the
code that it loaded. At its end the search writes every node voltage of
the circuit (ngspice's wrnodev), and the bench keeps those inside the rail
and its outputs as initial conditions. Then one run at -40 C and one at
85 C start from that state, with the supply at 1.14 V from the start and
stepped to 1.32 V inside the run. They hold the code found in the store
with nv_valid high, so rail_ctrl reloads it at reset as a trimmed part does
at power-up. The simulator options come from the configuration's header, and
the decks carry none of their own.

The table below gives the bench's timing. Each mean is taken over a window of
20 half periods, which holds whole fire patterns at one fire every 4 or 5
halves.

========================================  ==========================
Interval                                  Length
========================================  ==========================
Supply ramp from 0, search                0.1 us
rail_ctrl's reset, reload and enable      en at about 0.17 us
First settling, search                    1.6 us from the start
Settling, crossing runs                   1.0 us from the search's state
Serial load, decision to new code         at most 7 clock periods
Search step of n codes, from new code     0.6 us + n x 50 ns
Supply step, crossing runs                0.1 us
High supply, from the end of the step     1.0 us
Window of each mean                       0.4 us (20 halves)
Drift: window against one 0.1 us earlier  logged for every mean
Largest time step                         250 ps
========================================  ==========================

The bench prints the code found, untrimmed_mv (the signed error of code 16
from 2.400 V at 27 C and 1.2 V), the error at each of the four crossings (the
magnitude of the mean's difference from 2.400 V), and error_mv, the worst of
the four.

2 Results
=========

The table below gives the cases run on 2026-12-25 with ``signoff sim
signoff/bugle_rail.toml trim --corner CORNER --samples 0``, each a complete
case, with the first-cut clock driver, 1.1 us of first settling and reltol
1e-4. Section 5 gives the bench as it stands. CPU is the user time of the
whole command.

==============================  =========  =========  =========
Figure                          tt         slow_cold  fast_hot
==============================  =========  =========  =========
Code found                      16         16         16
Untrimmed, code 16              -0.51 mV   -1.72 mV   +0.61 mV
Error at 1.14 V, -40 C          1.81 mV    1.21 mV    1.82 mV
Error at 1.32 V, -40 C          2.77 mV    3.32 mV    3.01 mV
Error at 1.14 V, 85 C           2.08 mV    2.53 mV    1.24 mV
Error at 1.32 V, 85 C           2.46 mV    1.58 mV    1.67 mV
error_mv                        2.77 mV    3.32 mV    3.01 mV
CPU                             1402 s     1322 s     1375 s
==============================  =========  =========  =========

All three cases meet the 25 mV limit of trim_accuracy, each with its worst
error at 1.32 V and -40 C, where the mean sits 2.8 to 3.3 mV above
2.400 V. No crossing error exceeds 3.4 mV.

The five mismatch samples of trim_accuracy_mismatch and untrimmed_spread
were not run.

3 Settling
==========

Every mean is logged with its drift, the change from the window 0.1 us
earlier. A mean is taken as settled when its drift is within 2.5 mV. A
transient of the search deck at code 16, run to 1.47 us by ngspice alone,
showed the loop's slow wander at a fixed code moving successive 0.4 us
windows by up to 2.3 mV once the start was over, so a tighter bound would
reject a settled rail. The table below gives the logged drifts of the
three cases.

=================================  =========  =========  =========
Mean                               tt         slow_cold  fast_hot
=================================  =========  =========  =========
Code 16, end of first settling     -0.30 mV   -4.62 mV   +1.73 mV
Code 24 (eight codes up)           +2.34 mV   +2.46 mV   +1.34 mV
Code 20 (four codes down)          +0.52 mV   -0.23 mV   +0.02 mV
Code 18 (two codes down)           -0.09 mV   +0.10 mV   +0.72 mV
Code 17 (one code down)            -0.27 mV   -0.28 mV   -0.25 mV
1.14 V, -40 C                      -3.54 mV   -4.72 mV   +0.64 mV
1.32 V, -40 C                      +0.82 mV   +0.72 mV   +0.77 mV
1.14 V, 85 C                       -1.11 mV   -4.67 mV   +1.40 mV
1.32 V, 85 C                       +0.92 mV   +0.88 mV   +1.19 mV
=================================  =========  =========  =========

Every search step after the first is settled by that measure. Code 16 at
slow_cold (-4.62 mV) and three low-supply means (-40 C at tt and
slow_cold, 85 C at slow_cold: -3.54, -4.72 and -4.67 mV) are not: they still carry the tail of the start from
charged capacitors, whose overshoot ends about 0.6 us after the start,
so those figures may read 1 to 2 mV off. Every search decision lay at least
4.4 mV from the 2.405 V threshold (code 16 at 2.4006 V at fast_hot), beyond
the drift of the step that made it.

4 CPU time
==========

One case takes 23 minutes of CPU against the 12 minutes that a trim case
may cost, so the bench misses its budget by a factor of two. The table below
gives where the time of the tt case goes, from its log.

=========================================  =============  ======
Interval                                   Simulated      CPU
=========================================  =============  ======
Search, first settling at code 16          1.1 us         163 s
Search, steps of 8, 4, 2 and 1 codes       3.15 us        519 s
Crossing -40 C, settling at 1.14 V         1.1 us         193 s
Crossing -40 C, step and 1.32 V            1.1 us         156 s
Crossing 85 C, settling at 1.14 V          1.1 us         192 s
Crossing 85 C, step and 1.32 V             1.1 us         174 s
=========================================  =============  ======

The whole rail costs 140 to 175 s of CPU per simulated microsecond, so
12 minutes buys about 4.5 us, against 8.65 us simulated now. The three
starts from charged capacitors take 39% of the case. A start that does not
overshoot (the pump's own nodes primed, the rail started at its set point
less a few millivolts) and a shorter hold at 1.32 V once the supply step's
dip is understood are the largest savings left; neither had been tried
then. Section 7 starts the crossing runs from the search's state.

5 The bench as it stands
========================

With the reworked clock driver the bench ramps the supply from 0 in 0.1 us
and enables 10 ns later, settles 1.8 us before its first mean, leaves the
well supply to the ramp (``doc/failures/trim_ramped_start.rst``). It ran at
reltol 1e-3 until one case stopped in CI, and now runs at the configuration's
reltol 1e-4 (bench cost record, section 7). The table below gives its eight
cases from the sign-off run of CI on a clean clone of commit daee6d1
(2026-12-25), after the clock driver's quiescent fix; CPU is the bench's own
figure for each case.

==============  =====  =========  =============  =============  ============  ============  ========  ======
Case            Code   Untrimmed  1.14 V, -40 C  1.32 V, -40 C  1.14 V, 85 C  1.32 V, 85 C  error_mv  CPU
==============  =====  =========  =============  =============  ============  ============  ========  ======
tt              16     +2.5 mV    2.1 mV         4.3 mV         2.8 mV        4.2 mV        4.3 mV    1211 s
slow_cold       16     +3.0 mV    2.3 mV         3.6 mV         2.3 mV        3.1 mV        3.6 mV    1253 s
fast_hot        16     +2.8 mV    0.1 mV         3.6 mV         0.5 mV        4.0 mV        4.0 mV    1203 s
tt, sample 1    14     +20.5 mV   1.4 mV         2.6 mV         6.1 mV        0.3 mV        6.1 mV    1215 s
tt, sample 2    15     +12.8 mV   1.1 mV         0.4 mV         5.5 mV        0.7 mV        5.5 mV    1199 s
tt, sample 3    19     -31.0 mV   1.6 mV         3.8 mV         2.0 mV        4.1 mV        4.1 mV    1239 s
tt, sample 4    17     -17.4 mV   9.5 mV         0.8 mV         15.1 mV       2.4 mV        15.1 mV   1243 s
tt, sample 5    18     -20.9 mV   2.9 mV         3.9 mV         4.5 mV        2.5 mV        4.5 mV    1229 s
==============  =====  =========  =============  =============  ============  ============  ========  ======

Every case meets the 25 mV of trim_accuracy and trim_accuracy_mismatch. A
case costs 1199 to 1253 s of CPU at reltol 1e-4, against 840 to 870 s at
1e-3 in the sign-off run of commit 52bbfcd, over the 12 minutes budgeted.
The circuit changes since that run added devices, so each mismatch sample
draws other values; the untrimmed errors now span -31.0 to +20.5 mV against
-13.6 to +8.4 mV then.

6 Trim through rail_ctrl
========================

Since rail_ctrl runs in the bench, every code of the search reaches the
divider through its serial load, and the crossing runs take the code from
the store (section 1). The table below gives the eight cases of the sign-off
run of CI on a clean clone of commit 71a6c0a (2026-12-26); CPU is the bench's
own figure for each case, its three processes together.

==============  =====  =========  =============  =============  ============  ============  ========  ======
Case            Code   Untrimmed  1.14 V, -40 C  1.32 V, -40 C  1.14 V, 85 C  1.32 V, 85 C  error_mv  CPU
==============  =====  =========  =============  =============  ============  ============  ========  ======
tt              16     +2.7 mV    2.2 mV         3.7 mV         2.5 mV        3.8 mV        3.8 mV    1298 s
slow_cold       16     +2.5 mV    2.0 mV         3.9 mV         1.0 mV        2.3 mV        3.9 mV    1369 s
fast_hot        16     +2.0 mV    0.2 mV         3.9 mV         0.2 mV        3.4 mV        3.9 mV    1287 s
tt, sample 1    14     +20.7 mV   1.7 mV         3.2 mV         6.1 mV        0.3 mV        6.1 mV    1311 s
tt, sample 2    15     +12.6 mV   1.2 mV         0.1 mV         4.2 mV        0.8 mV        4.2 mV    1333 s
tt, sample 3    19     -30.0 mV   2.0 mV         4.0 mV         2.8 mV        3.3 mV        4.0 mV    1252 s
tt, sample 4    17     -17.5 mV   10.0 mV        0.8 mV         15.0 mV       2.3 mV        15.0 mV   1243 s
tt, sample 5    18     -21.9 mV   1.8 mV         3.3 mV         3.4 mV        1.9 mV        3.4 mV    1253 s
==============  =====  =========  =============  =============  ============  ============  ========  ======

Each case finds the code that the bench found with its own code sources in
the sign-off run of commit daee6d1 (section 5), and every figure lies within
1.3 mV of that run's, about the wander of a 0.4 us window at a fixed code
(section 3). The pins held the loaded code after every step. Each load adds
up to 0.28 us to a search step, 1.0 us a case in all. The larger time step
of 250 ps in place of 100 ps was meant to repay it, but a case took 1243 to
1369 s of CPU against 1199 to 1253 s in the run of daee6d1 (bench cost
record, section 8).

The same bench at tt with its five samples, run with ``signoff sim
signoff/bugle_rail.toml trim --corner tt`` on 2026-12-25 before the load's
wait was lengthened from 6.5 to 7 clock periods, found the same codes with
every figure within 0.6 mV of the table above.


7 Crossing runs from the search's state
=======================================

Each crossing run used to start from power-up like the search and spent
1.8 us of its 2.9 us settling. It now starts from the node voltages that the
search left at its end (section 1), at the low supply and the run's
temperature, and takes its first mean 1.2 us in. rail_ctrl's reset holds
en low for about 0.2 us at the start, so the rail first sags by about
33 mV (2.3815 V over 0.25 to 0.30 us in the tt run below, against the
search's last mean of 2.4138 V at code 17), recovers by 0.55 us, overshoots
to 2.4056 V and lies within 1.5 mV of its later means from 0.8 us on. The
0.4 us window that ends at 1.2 us read 2.39987 and 2.40060 V at tt (-40 C
and 85 C), against 2.40128 and 2.40080 V for the window that ends at 1.8 us
in the same runs, and 2.39980 and 2.39899 V against 2.40081 and 2.40023 V
at slow_cold, within the wander of a fixed code (section 3).

The table below gives the runs that weighed the change (``signoff sim
signoff/bugle_rail.toml trim --corner CORNER --samples 0``, 2026-12-26,
eight runs at once on 8 cores). The first row is commit 7135351 as it
stood; the next two start the crossing runs from the search's state with a
1.8 us settling at the old trtol 1; the last takes the 1.2 us settling and
trtol 7 (bench cost record, section 9).

=====================================  =====  =========  =============  =============  ============  ============  ======
Run                                    Code   Untrimmed  1.14 V, -40 C  1.32 V, -40 C  1.14 V, 85 C  1.32 V, 85 C  CPU
=====================================  =====  =========  =============  =============  ============  ============  ======
tt, power-up starts, trtol 1           16     +2.69 mV   2.23 mV        3.66 mV        2.53 mV       3.81 mV       2759 s
tt, state, 1.8 us, trtol 1             16     +2.69 mV   1.28 mV        3.35 mV        0.80 mV       4.41 mV       2669 s
slow_cold, state, 1.8 us, trtol 1      16     +2.47 mV   0.81 mV        3.10 mV        0.23 mV       2.71 mV       2851 s
tt, state, 1.2 us, trtol 7             16     +2.30 mV   0.84 mV        3.68 mV        0.09 mV       4.07 mV       1181 s
=====================================  =====  =========  =============  =============  ============  ============  ======

Every run finds code 16, and the crossing errors move by up to 2.4 mV
between runs, about the wander of a 0.4 us window at a fixed code, which the
trim rows' 25 mV leave room for. The high-supply means, which follow 1 us
after the supply step in every run, agree within 0.6 mV. The CPU figures
come from a loaded machine and are compared only within the table: a case
now costs less than half of what it did.


8 Sign-off run with the crossing runs from the search's state
=============================================================

The table below gives the eight cases of the sign-off run of CI on a clean
clone of commit fa29e44 (2026-12-26), with trtol 7 and the crossing runs from
the search's state; CPU is the bench's own figure for each case, its three
processes together, with eight simulations at once on this machine.

==============  =====  =========  =============  =============  ============  ============  ========  ======
Case            Code   Untrimmed  1.14 V, -40 C  1.32 V, -40 C  1.14 V, 85 C  1.32 V, 85 C  error_mv  CPU
==============  =====  =========  =============  =============  ============  ============  ========  ======
tt              16     +2.3 mV    0.8 mV         3.7 mV         0.1 mV        4.1 mV        4.1 mV    1629 s
slow_cold       16     +2.8 mV    0.4 mV         3.5 mV         0.9 mV        3.1 mV        3.5 mV    1827 s
fast_hot        16     +2.2 mV    0.3 mV         3.2 mV         1.0 mV        4.2 mV        4.2 mV    1708 s
tt, sample 1    14     +20.7 mV   2.9 mV         2.7 mV         4.1 mV        0.7 mV        4.1 mV    1939 s
tt, sample 2    15     +13.2 mV   0.4 mV         1.8 mV         1.6 mV        0.7 mV        1.8 mV    1843 s
tt, sample 3    19     -30.9 mV   3.8 mV         3.1 mV         6.1 mV        4.1 mV        6.1 mV    1803 s
tt, sample 4    18     -17.9 mV   0.1 mV         10.5 mV        7.7 mV        7.0 mV        10.5 mV   1887 s
tt, sample 5    18     -21.8 mV   5.2 mV         3.4 mV         7.3 mV        1.1 mV        7.3 mV    1727 s
==============  =====  =========  =============  =============  ============  ============  ========  ======

Every case finds the code of the run of 71a6c0a (section 6) but sample 4.
Its search mean at code 18 read 2.40489 V, 0.11 mV under the 2.405 V
threshold, so it kept the bit and took code 18, where that run had read code
18 above the threshold and taken code 17. Both codes meet the 25 mV, and the
worst error of all cases falls from 15.0 to 10.5 mV. The other figures lie
within 3.5 mV of that run's, which is the wander of a fixed code (section 3)
and the different start of the crossing runs (section 7).

The CPU figures are not comparable with section 6: that run was made on
another machine. The tt case of commit 7135351, whose decks are those of
71a6c0a, took 2759 s here with five to eight other simulations beside it, against
1298 s in the run of 71a6c0a, so this machine takes about 2.1 times the CPU
for the same deck; a deck run alone here takes the same CPU as beside seven
others (bench cost record, section 10). At that rate a case now costs about 810 to
920 s of the earlier machine's CPU, against 1243 to 1369 s.


9 Shorter settling
==================

The first settling of the search now ends at 1.6 us in place of 1.8 us, and
the crossing runs take their first mean 1.0 us in place of 1.2 us, which
saves 0.6 us of the 10.7 us that a case simulated. The table below reads the
raw files of the eight cases of the sign-off run of CI on a clean clone of
commit 0f1c918 (2026-12-26, on the machine of this section) at the shorter
times: each figure is the 0.4 us mean that the shorter bench would take,
less the one that the bench took, in mV.

==============  ===============  ==============  ==============
Case            Search, code 16  -40 C, 1.14 V   85 C, 1.14 V
==============  ===============  ==============  ==============
tt              +0.54            -0.44           -0.22
slow_cold       -0.63            -0.12           +0.48
fast_hot        -0.47            -1.27           -0.93
tt, sample 1    +0.93            +0.28           +0.16
tt, sample 2    +0.47            -0.76           -0.91
tt, sample 3    +1.20            +0.04           -0.19
tt, sample 4    +1.04            -0.12           +1.95
tt, sample 5    +1.25            +1.15           +0.74
==============  ===============  ==============  ==============

Every shift lies within 2 mV, of either sign, the wander of a fixed code
(section 3). The means at the high supply were left at 1.0 us after the
step: 0.2 us earlier they read up to 2.2 mV lower, mostly of one sign, so
the rail is still rising there.

The bench with the shorter settling was run at tt with its five mismatch
samples (``signoff sim signoff/bugle_rail.toml trim --corner tt --samples
5``, 2026-12-26, six cases at once beside one other simulation). The table
below gives it.

==============  =====  =========  =============  =============  ============  ============  ========  ======
Case            Code   Untrimmed  1.14 V, -40 C  1.32 V, -40 C  1.14 V, 85 C  1.32 V, 85 C  error_mv  CPU
==============  =====  =========  =============  =============  ============  ============  ========  ======
tt              16     +2.8 mV    1.5 mV         4.0 mV         0.0 mV        3.5 mV        4.0 mV    751 s
tt, sample 1    14     +21.6 mV   1.9 mV         2.4 mV         3.5 mV        0.8 mV        3.5 mV    767 s
tt, sample 2    15     +13.7 mV   0.8 mV         0.7 mV         1.3 mV        0.7 mV        1.3 mV    751 s
tt, sample 3    19     -29.7 mV   3.7 mV         2.9 mV         5.2 mV        3.3 mV        5.2 mV    743 s
tt, sample 4    17     -16.9 mV   12.0 mV        0.1 mV         15.9 mV       3.9 mV        15.9 mV   754 s
tt, sample 5    18     -20.5 mV   3.6 mV         3.7 mV         6.0 mV        2.2 mV        6.0 mV    743 s
==============  =====  =========  =============  =============  ============  ============  ========  ======

Sample 4 lies on the threshold between codes 17 and 18: its mean at code 18
read 2.40504 V, 0.04 mV above 2.405 V, so the search dropped the bit and
took code 17, as in the run of 71a6c0a (section 6), where the run of
0f1c918 had read 2.40489 V and kept code 18 (worst error 11.4 mV, at
1.32 V and -40 C). Between 1.14 and 1.32 V this sample's output moves by
about 11 to 15 mV, against 3.5 to 5.5 mV for the nominal case, so either
code leaves it 11 to 16 mV from 2.400 V at one supply extreme, inside the
25 mV. The other cases lie within 1.6 mV of the run of 0f1c918 at every
crossing.
