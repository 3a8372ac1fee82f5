=====================================
Ripple at the pin above 10 mV
=====================================

1 Failure
=========

The whole-rail bench (``signoff sim signoff/bugle_rail.toml rail --corner
CORNER``, schematic, 2026-12-24) gave the ripple below at code 16 and 50 uA.

=========  =========  =====  ===========
Corner     Ripple     Burst  Fired share
=========  =========  =====  ===========
tt         13.8 mV    3      0.26
slow_cold  9.8 mV     3      0.35
fast_hot   16.0 mV    2      0.21
=========  =========  =====  ===========

The same bench with the first pump core (6.9 pF stages, 0.49 pF pumped
nodes) had given 4.3 mV at tt, with the rail 66 mV low and the pump unable to
regulate at slow_cold.

2 Cause
=======

The pump core's stages grew to 8.9 pF and its pumped nodes to 1.0 pF to reach
2.9 V into 54 uA at slow_cold. Each transfer now carries about 30% more charge,
and at tt and fast_hot a quarter of the half periods suffice. The rail is
sensed behind the filter's 240 ns lag, so the comparator keeps requesting for
two or three halves after the reservoir already holds enough, and the limit
cycle grows with the packet.

3 Attempts
==========

Attempt 1 is the design as it stands: unmet, 13.8 mV at tt and 16.0 mV at
fast_hot. Three more cores were tried in the rail at fast_hot, in copies of
the run folder with only the core swapped and the other blocks as they stood
before the comparator's input balance capacitor, with figures taken from the
waveform by the project's measure code. The table below gives them.

============================================  =======  ========
Core                                          Ripple   Settling
============================================  =======  ========
First cut (6.9 pF, 0.49 pF pumped nodes)      8.6 mV   2.49 us
8.9 pF stages (committed)                     17.3 mV  1.65 us
6.9 pF stages                                 11.0 mV  2.14 us
6.9 pF stages, 4 um output switch             15.5 mV  2.09 us
============================================  =======  ========

A 7.9 pF core with a 4 um output switch stopped at 8.35 us with "timestep too
small" after 13.5 mV. The first cut met the ripple but could not regulate at
slow_cold, and 6.9 pF stages leave 34 mV of headroom there. The ripple follows
the loop's burst pattern more than the packet alone, so the row is open at
the loop and filter, not at the core. The remedies still to try are a smaller packet where the
supply is high (one branch per decision, or stage capacitors split so that
only part of each fires once vpump is within reach), a larger output
capacitor, and a divider tap taken partly from vpump to lead the filter's lag.

4 Fix
=====

The divider takes a lead from vpump (1.95 pF into a node held at vrail by
40 kOhm, 0.12 pF from it into vfb), so the comparator sees each packet as it
lands on the reservoir and stops after one fire. The rail bench (``signoff
sim signoff/bugle_rail.toml rail --corner CORNER``, schematic, 2026-12-25,
with the pump core whose stage capacitors are split into halves) then fired
once per decision at every corner, over a window of its last 30 fired halves:
6.07 mV at tt, 4.33 mV at slow_cold and 7.82 mV at fast_hot, each with a
drift below 1 mV. The record "Ripple at the pin: run record" gives the other
figures.
