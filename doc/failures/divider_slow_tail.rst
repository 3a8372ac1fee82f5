=============================================
Rail creeps after settling: divider slow tail
=============================================

1 Failure
=========

In the 6.3 us rail bench of the first cut (``signoff sim
signoff/bugle_rail.toml rail --corner tt``, schematic, 2026-12-25), vrail's
peaks rose by about 1 mV per us from 4 to 6.3 us, inside the window over
which the ripple was read, and the trim bench's 1.5 us search steps read a
code change short of its settled value.

2 Cause
=======

With vfb held at vref by the loop, the rail follows any change at vfb, from
enable or from a code step, with the time constant of the top arm's
resistance and capacitance, 573 kOhm and 1.63 pF (0.93 us, about 1.3 us in
the trim bench's runs). A capacitor ratio matched at code 16 does not shorten
it.

3 Fix
=====

A MIM across each resistor unit of both arms and one across the tap string
hold each tap's ratio at high frequency, and vfb's own capacitance is cut to
0.75 pF. The divider block bench (``signoff sim signoff/bugle_rail.toml
divider --corner CORNER``, 2026-12-25) gave a code-step time constant of
0.155, 0.159 and 0.125 us at tt, slow_cold and fast_hot, and 0.1 mV left
1.5 us after a step from code 16 to 24. The rail bench's window of its last
30 fired halves drifted -0.25, -0.63 and 0.24 mV at the same corners.
