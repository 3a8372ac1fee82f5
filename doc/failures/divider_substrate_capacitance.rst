========================================================
Divider top arm: substrate capacitance dips the AC ratio
========================================================

1 Failure
=========

The first divider drew its top arm from 1 um wide rppd. The AC run of the
divider block bench (vrail to vfb at code 16) showed the ratio falling about
14% near 1.6 MHz before the compensation capacitor took over, which is a lag
of vfb inside the regulation loop.

2 Cause
=======

A wide, long resistor carries a distributed capacitance to the substrate
comparable to the compensation capacitor. It shunts the top arm's signal to
ground along its length, so the top arm no longer looks like one resistor in
parallel with one capacitor.

3 Fix
=====

The top arm is drawn 0.5 um wide, which quarters its substrate capacitance
for the same resistance, and the compensation capacitor is 10% above a third
of the tap capacitance, to cover what remains. The dip is gone: the ratio
stays within 1.4% of its DC value up to 10 MHz at every corner (see the divider
block bench results).
