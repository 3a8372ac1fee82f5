====================================================
Idle bench: no operating point with the pump enabled
====================================================

1 Failure
=========

After the pump lead and the PMOS-only tap select were joined with the pump
core whose stage capacitors are split into halves, the idle bench
(``signoff sim signoff/bugle_rail.toml idle --corner tt``, 2026-12-25) stopped
before its transient: dynamic and true gmin stepping and source stepping
failed, then "Transient op failed, timestep too small", with every node at
NaN. The same bench ran on either change alone.

2 Cause
=======

The idle bench held enable high from time zero and started vpump and vrail
near regulation by ``.ic``. Newton then has to solve the enabled clock driver
and pump, whose latches and bootstrapped gates have no unique DC state, with
the filter forced to 2.4 V; which combination of blocks lets it converge is
luck.

3 Fix
=====

Enable rises at 20 ns, so the operating point is solved with the pump at
rest, as in the rail bench. A trial of the deck with that change alone found
the initial transient solution at once; the bench's first microsecond of
priming, which its figures skip, covers the 20 ns. The bench now lasts 7 us so
that three fires after priming fall inside it at an interval of 1.7 us.
