=========================================
Isolation boxes too small for their NMOS
=========================================

1 Failure
=========

The schematic's isolation boxes were estimates (l by w of 12 by 10, 12 by
10, 8 by 8 and 10 by 10 um for the p-wells pw1 to pw4). Drawn with the
kit's spacings, their devices needed 20.3 by 9.1, 22.8 by 9.1, 22.0 by 10.1
and 15.3 by 8.1 um, and the layout script stopped on the first of them.

2 Cause
=======

Inside a box every active area stands at least 0.59 um from the ring's inner
edge (nBuLay enclosure, nmosi.b), and its devices, gate contacts and p-well
tie lie in one row. The 6 um fingers of xmfo alone are taller than the 8 um
box's inner 5.9 um.

3 Fix
=====

The schematic takes the drawn sizes: 21 by 10, 23.5 by 10, 22.5 by 10.5 and
16 by 9 um. The layout script draws each box at the schematic's size and
stops when its devices do not fit, so the two cannot drift apart. The larger
boxes add deep n-well area on vwell, and the farthest N+ area lies 11.2 um
from its p-well tie.
