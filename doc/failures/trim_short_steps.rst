=================================================
Trim bench: steps cut to the divider's settling
=================================================

1 Failure
=========

With the divider's code steps now settling in 0.13 to 0.16 us, the trim
search was first cut to 0.8 us of settling, 0.6 us steps and a 0.4 us window
(``signoff sim signoff/bugle_rail.toml trim --corner tt``, 2026-12-25, stopped
by hand after two measurements). Code 16 read 2.4114 V with a drift of
+0.70 mV, 11 mV above the rail bench's 2.4024 V at tt, so the search turned
down to code 8, which read 2.3384 V with a drift of -12.9 mV.

2 Cause
=======

The start from charged capacitors is not settled at 0.8 us. A transient of
the same search deck at code 16, run to 1.47 us by ngspice alone, showed the
rail falling to 2.330 V while the pump's own nodes prime (0 to 0.2 us),
overshooting to 2.427 V at 0.4 to 0.5 us, and then holding 2.399 to 2.403 V
in every 0.4 us window from 0.6 us on. A step down is slower than the
divider: the pump stops, and the load discharges the filter's 240 pF at about
0.22 V/us, so 80 mV takes 0.36 us before the loop takes over again.

3 Fix
=====

The first settling interval is 1.1 us. A search step lasts 0.6 us plus 50 ns
for each code of the change (1.0 us for the first step of eight codes,
0.65 us for the last of one), so every window of 20 halves opens after the
fall and the divider's settling. The drift that the bench logs for each step
compares the window with the one 0.1 us earlier; at a fixed code the loop's
slow wander alone moves that figure by up to about 2 mV.

4 Supply step
=============

The same run with the crossings held 0.6 us at 1.32 V (tt, -40 C) read
2.3993 V there with a drift of +4.98 mV. Its waveform shows why: the supply
step at 1.1 us dips the rail to 2.379 V at 1.3 us, and the rail is back at
2.40 V only by 1.5 us, so the window took in the recovery. The last 0.3 us
of that run averaged 2.4024 V. The crossing runs now hold the high supply
1.0 us after the step, so that window opens 0.6 us after it.
