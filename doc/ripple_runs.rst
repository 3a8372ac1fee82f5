==============================
Ripple at the pin: run record
==============================

1 Design
========

The comparator sees vfb from the divider, which takes the rail through its
resistive ratio and a pump lead: 1.95 pF from vpump into a node held at vrail
through 40 kOhm of rppd (0.1 us), and 0.12 pF from that node into vfb. Each
packet therefore reaches vfb as it lands on the 80 pF reservoir, 240 ns
before the filter passes it to the pin, and the loop stops after one fire. A
MIM across each divider arm brings a code step's time constant to 0.13 to
0.16 us, so the rail settles inside the bench and a trim step reads its
settled value. The divider's block bench record gives its figures.

2 Measurement
=============

The rail bench (6.3 us, enable at 0.3 us, code 16, 50 uA) measures the ripple
peak to peak over a window that runs back from the end of the run until it
holds 30 fired halves. Beside it, it prints the window's length, its drift
(mean of the second half less mean of the first; above 1 mV the rail is not
settled), the longest burst of consecutive fired halves and the fired share.
The idle bench (7 us, no load, enable at 20 ns) skips its first microsecond,
which primes the pump's own nodes, and prints the largest pin step per fired
half over the last three fires and the interval between them; its supply
current is averaged from the first to the last of those fires.

3 Results
=========

Every run below is ``signoff sim signoff/bugle_rail.toml BENCH --corner
CORNER`` on 2026-12-25, schematic, with the pump core whose stage capacitors
are split into halves. The table below gives the rail bench at code 16 and
50 uA; CPU is the user time of the whole command.

=================  =========  =========  =========
Figure             tt         slow_cold  fast_hot
=================  =========  =========  =========
Ripple             6.07 mV    4.33 mV    7.82 mV
Window             2.39 us    1.73 us    2.89 us
Drift              -0.25 mV   -0.63 mV   0.24 mV
Longest burst      1          1          1
Fired share        0.252      0.349      0.208
Output             2.4024 V   2.4009 V   2.4021 V
Settling to 2%     2.12 us    2.48 us    1.69 us
Efficiency         49.6%      51.2%      43.7%
sg13_hv pair       2.61 V     2.28 V     2.74 V
Well forward bias  -0.42 V    -0.31 V    -0.49 V
CPU                984 s      1143 s     1009 s
=================  =========  =========  =========

The ripple limit of 10 mV holds at every corner with one fire per decision;
the 5 mV stretch holds at slow_cold only. At fast_hot the pump fires every
fifth half, alternating between branches, and each packet still lifts vpump
by about 55 mV (39 mV at tt, 29 mV at slow_cold), so the stretch needs a
smaller packet at high supply.

The table below gives the output at the ends of the supply range at tt (rail
bench, ``--at vdd=1.14`` and ``--at vdd=1.32``).

========  ========  =======  =====  ======
Supply    Output    Ripple   Burst  CPU
========  ========  =======  =====  ======
1.14 V    2.4014 V  3.60 mV  1      1077 s
1.20 V    2.4024 V  6.07 mV  1      984 s
1.32 V    2.4044 V  7.35 mV  1      917 s
========  ========  =======  =====  ======

The output moves 3.0 mV from 1.14 to 1.32 V, against the 8 mV budgeted for
the loop's shift of the mean over supply.

The table below gives the startup bench (supply ramp of 1 us with enable
high, 5 us), whose ripple is taken over its last 1 us.

=================  =========  =========  =========
Figure             tt         slow_cold  fast_hot
=================  =========  =========  =========
Settling to 2%     1.86 us    2.28 us    1.37 us
Output             2.4026 V   2.4007 V   2.4021 V
Ripple, last 1 us  5.67 mV    4.36 mV    7.00 mV
Longest burst      1          1          1
sg13_hv pair       2.40 V     2.27 V     2.74 V
Well forward bias  0.10 V     0.11 V     0.09 V
CPU                731 s      764 s      698 s
=================  =========  =========  =========

One rail run at code 31 at slow_cold, the slow_cold rail deck that ``signoff
sim`` wrote with the code's sources set to 31 and run by ngspice alone
(1072 s of CPU), regulated at 2.5614 V against the divider's 2.5613 V,
overshot by 8.6 mV at 3.47 us, settled in 2.92 us, and gave 2.56 mV of
ripple with a drift of 0.35 mV and burst 1 over its last 30 fired halves.

The idle bench gave the figures in the table below at tt (828 s of CPU) and
at fast_hot (746 s); the quiescent row holds at tt alone.

======================  ========  ========
Figure                  tt        fast_hot
======================  ========  ========
Pin step per fire       14.4 mV   20.0 mV
Fire interval           1.56 us   1.70 us
Quiescent current       20.4 uA   24.4 uA
Output between fires    2.4055 V  2.4068 V
======================  ========  ========

Each fire at no load is a single half, which at tt lifts vpump by about 47 mV
and the pin by 14 mV, the packet shared over the filter's 240 pF. The no-load
ripple is set by the packet alone.

4 Attempts
==========

The list below gives the designs that did not meet the ripple limit, each
with its worst figure.

- First cut, divider compensated from vrail alone, bursts of two to three
  fires: 15.8 mV at fast_hot over the last 3 us of the 6.3 us rail bench,
  with vrail creeping 1 mV/us at tt.
- First cut, 12 us rail bench over its last 4 us: 16.0 mV at fast_hot,
  13.8 mV at tt.
- Four pump-core variants under the first loop, at fast_hot: 8.6 to 17.3 mV,
  recorded in the note "Ripple at the pin above 10 mV".

Two filters were tried at fast_hot for the 5 mV stretch, each in a copy of
the fast_hot rail deck that ``signoff sim`` wrote, with only the filter
changed, run by ngspice alone and measured by the bench's own script.
Neither is adopted.

- Series arm 3 kOhm in place of 1.5 kOhm: 9.45 mV, burst 1, settling
  2.23 us (881 s of CPU). The slower filter lets the loop wander more.
- Output capacitor 240 pF in place of 160 pF: 5.83 mV, burst 1, settling
  2.23 us (859 s of CPU), at the cost of ten more 8 pF MIM units.
