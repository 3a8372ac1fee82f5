=======================================
Switched p-wells floating below source
=======================================

1 Failure
=========

In the transfer the output switch's p-well pw4 sat 0.4 to 0.5 V below vpump
(2.26 V against 2.67 V at slow_cold, ``pump_core_tb`` variant). The body
effect raised the switch's threshold by about 0.1 V when its overdrive was
only 0.2 V, and the transfer ended 0.07 V short.

2 Cause
=======

Each p-well was switched by two cross-coupled NMOS gated by the two channel
terminals. One of them conducts only when the channel voltage exceeds Vt, and
a charge-transfer switch spends most of its window with less than that across
it. The well then floats wherever the last edge left it.

3 Fix
=====

The well switch that ties a p-well to the lower terminal of its switch's
conduction window is gated by that switch's own gate: g1 for MS1, g2 for MS2,
go for MSA and the output switch. pw4 now follows vpump to within 1 mV in the
transfer. xwa4, which returns pw4 to n2 as x2 falls, is 4 um, and pw4 reaches
n2 within 0.5 ns of the edge. Until then the p-well stands up to 0.55 V above
n2 at slow_cold.
