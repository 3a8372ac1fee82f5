=================================
Cost of the whole-rail benches
=================================

1 Design
========

A whole-rail transient costs about the number of PSP devices times the
number of time points. The clock driver rework cut the driver from 145 to
102 PSP devices (66 sg13_lv in clk_driver, 36 sg13_hv and sg13_lv in
phase_driver), so the whole rail has about 327 in place of 370. The time
points are set by the clock edges: every half period moves four bottom
plates, and the pump's switches, wells and isolation boxes follow each edge.
The rail and idle benches ramp their supply over their first 0.1 us, which
their operating point needs with the reworked driver; settling is still
measured from enable at 0.3 us.

2 Results
=========

Every run below is ``signoff sim signoff/bugle_rail.toml BENCH --corner
CORNER`` on 2026-12-25, schematic, one thread, under ``/usr/bin/time -v``,
with ``rusage time accept rejected`` after the transient. CPU is the user
time of the run. The machine carried other simulations at the same time, so
wall time is not given. The table below gives each run.

RESULTS_TABLE

3 Tolerances
============

TOLERANCES

4 Agreement
===========

AGREEMENT

5 Device stress
===============

STRESS
