===================================================
Trim bench: pausing the session drops the save list
===================================================

1 Failure
=========

The first complete trim case (``signoff sim`` of the trim bench at tt) wrote
3.1 GB of waveforms: 1792 vectors where the deck saves two, about 1.7 GB for
the search alone. The session held all of them in memory while it ran.

2 Cause
=======

ngspice keeps ``save`` entries in the same list as ``stop`` and ``trace``
entries. The bench cleared the previous pause point with ``delete all`` before
each run and resume, which also deleted the deck's ``.save`` lines, and a run
that starts with no save entry keeps every node.

3 Fix
=====

benches/trim.py names the saved vectors again after each ``delete all``, and
writes only those vectors. Entries changed after the run has started do not
alter the vectors that it keeps.
