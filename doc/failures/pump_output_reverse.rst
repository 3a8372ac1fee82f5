=================================================
Output switch conducting backwards as x2 falls
=================================================

1 Failure
=========

Once the NCP2 stages held their charge, the output switch returned 42% of its
forward charge to n2 (``pump_core_tb`` variant, slow_cold, reverse_share
0.42, vpump 2.66 V). Almost all of it flowed in the gap at the end of each
transfer. In the first cut the reverse flow also discharged the auxiliary node
through MSA and took the output stage's gate drive with it.

2 Cause
=======

At the end of a transfer x2 falls 1 to 3 ns before x1 rises. n2, ns and go
all drop by about one supply, so go stays about 1 V above n2 while n2 falls
below vpump. The rest-half pull-down mno is gated by na, which has not moved
yet. A pull-down gated by vpump turns on only once n2 is a threshold below
vpump, which still left 30% reverse charge with an 8 um switch.

3 Fix
=====

- xmfo pulls go to n2 with its gate on vref, a node about one PMOS threshold
  above vpump (0.62 to 0.68 V at slow_cold, 0.40 to 0.46 V at fast_hot). It
  turns on as soon as n2 falls just below vpump and drops go within 0.3 ns.
- The output switch is 8 um wide instead of 20 um. The transfer still ends
  within 15 mV of vpump at slow_cold, and the reverse current before go
  drops scales with the width.

A gate on vwell instead of vref gave a lower reverse share at slow_cold
(0.024), but vwell follows the peak of ns and stands further above vpump when
the pump runs hard. With 300 uA at fast_hot it held the output switch partly
off in the transfer and gave 1.73 V, against 2.17 V with vref.

The block bench gave reverse_share 0.037 at slow_cold and 0.028 at fast_hot
after the fix.
