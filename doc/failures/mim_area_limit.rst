=========================================
Stage capacitors above the largest MIM
=========================================

1 Failure
=========

The schematic drew each 8.9 pF stage capacitor (n1 on x1, n2 on x2) as one
cap_cmim of 77 by 77 um, 5929 um2. The kit's deck allows at most 5625 um2 for
one MIM device (rule MIM.g), so the first layout of the pump core could not
draw them as the schematic had them.

2 Cause
=======

The size was chosen for capacitance alone, with no check of the kit's
drawing rules.

3 Fix
=====

Each stage capacitor is two cap_cmim of 77 by 38.5 um (xc1a and xc1b, xc2a
and xc2b), 2964.5 um2 each, so the area and the capacitance stay the same.
The two halves lie 1.4 um apart with both plates joined, and the model's
perimeter term adds about 6 fF to each 8.9 pF capacitor.
