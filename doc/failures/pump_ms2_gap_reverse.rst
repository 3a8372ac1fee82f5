=====================================================
Last NCP2 switch conducting backwards as x1 falls
=====================================================

1 Failure
=========

The first cut delivered 2.18 V into 54 uA at slow_cold against the 2.75 V
needed (``pump_core_tb``, slow_cold, 3 us). With an ideal diode in place of
the output switch, a variant of the same deck still gave 2.18 V, so the loss
was in the NCP2 stages. Its least MS2 overdrive in the rest half was -0.76 V.

2 Cause
=======

The clock driver breaks before it makes, so both phases of a branch are low
for 1 to 3 ns as a transfer starts. x1 falls first and takes n1 down by about
0.9 V, while n2 is still at its rest level and MS2 is still on. MS2 then
conducts from n2 back into n1. Its gate g2 was not pulled down: mp2 turns off
once g2 is above na, and mn2 sees only n2 - n1, which MS2 itself holds below
Vt by tying the two nodes together. Each cycle n2 lost 0.36 V before x2 rose.
Wider turn-off devices (mn1, mn2 at 8 um) did not help (2.21 V).

3 Fix
=====

xmf2 pulls g2 to n1 with its gate on vpump. In the gap vpump - n1 is about
1.9 V, and at rest only 0.8 to 0.9 V. With it the ideal-diode variant reached
2.90 V. The device is 4 um wide. Wider, it drains na through mp2 in the rest
half.

4 Remaining
===========

At tt and fast_hot the open-loop bench lets vpump rise to 3.07 V and 3.30 V,
so vpump - n1 at rest exceeds Vt and xmf2 still conducts late in the rest
half. g2 then sags after the share is done, which makes the printed MS2
overdrive negative (-0.53 V at tt, -0.45 V at fast_hot). Three other gates
for xmf2 were tried in variants of the deck at slow_cold, 2 us:

- one PMOS threshold below vpump: cured fast_hot, but MS2 stayed on in the
  gap at slow_cold (2.66 V);
- a series device gated by g1: too slow (2.17 V);
- a node held one NMOS threshold above n2 by a clamp and a 0.5 pF capacitor
  to n2: no rest leak at any corner, but the falling n1 kicks that node down
  by 0.15 V and n2 still lost 0.13 V in the gap (2.79 to 2.81 V, against
  2.92 V with vpump).
