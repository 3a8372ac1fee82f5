==================================================
Trim bench after the clock driver rework
==================================================

1 Failure
=========

Three runs of the trim bench failed after the clock driver rework
(``signoff sim signoff/bugle_rail.toml trim --corner tt --samples 5``,
2026-12-25):

- The operating point of the search deck, with the supply up and en low,
  did not solve, as in the rail bench (``rail_operating_point.rst``).
- With the supply ramped from 0 and the well supply held at vpump by .ic,
  mismatch sample 5 stopped at its first time step (timestep too small at
  the first stage's isolation-box diode, xpump.xa.xi1).
- With 1.2 us of first settling after the ramp, the means at 1.14 V read up
  to 15 mV off at tt (drift -4.3 and +9.2 mV), and with 1.8 us every case
  stopped at the last mean: the window ended at 2.9 us while the run's last
  time point was 2.8999999999999998 us.

2 Cause
=======

The reworked driver's operating point needs an unpowered start; the well
supply at 2.4 V over an unpowered pump leaves that diode's inner node, which
has no capacitance, no solution at the first step in one mismatch draw; the
ramped start overshoots and needs longer to settle than the charged start
did; and the bench took its last window at the nominal stop, which the
simulator reaches only to within a rounding.

3 Fix
=====

The supply ramps from 0 in 0.1 us with en 10 ns after it, the well supply
is left to the ramp, the first settling lasts 1.8 us (code 16 then drifted
-0.68 mV at tt), and the last mean ends at the time the run reached.
