===============================
First pump core layout off DRC
===============================

1 Failure
=========

The first GDS of the pump core had 108 contacts too close to the edge of
their tie (Cnt.c, with M1.c, M1.c1 and Cnt.h at the same places), one
TopMetal1 space of 1.58 um (TM1.b) and three P+ areas more than 20 um from
an n-well tie (LU.a), all in the kit's KLayout deck.

2 Cause
=======

- The tie helper placed two columns of contacts in a 0.6 um active strip,
  0.04 um from its edge against 0.07 um.
- The cmim PCell sets its TopMetal1 plate 0.18 um inside an 18 um MIM but
  0.4 um inside a 26 um one, so a 1.0 um gap between the well reservoir and
  the peak hold left their plates 1.58 um apart.
- xmrf is 20 um long, and its well had one tie at the far end.

3 Fix
=====

- Contacts keep 0.07 um inside the active area, so a 0.6 um tie has one
  column.
- Capacitors joined on both plates lie 1.4 um apart and get a Metal5 fill
  between them.
- A well whose channels add up to more than 10 um gets a second tie at its
  other end. The rerun found no violation.
