=========================================
Pump bench void on the extracted netlist
=========================================

1 Failure
=========

The first run of the pump bench on the extracted pump core (``signoff sim
signoff/pump_core.toml pump --corner tt``, 2026-12-25) was void: ngspice
reported 611 errors of the kind 'vector xdut.xa.n1 is not available', and
the row pump_headroom had no figure. well_forward_v read -10 V, the value
that its loop starts from.

2 Cause
=======

In an extracted netlist the node xdut.xa.n1 is xdut.xa_n1. signoff renames
every node that the deck spells out, but the stress and junction loops built
their node names at run time from a branch name (``xdut.$branch`` and
``{$p}.n1``), which no renaming reaches.

3 Fix
=====

The loops now run over the prefixes xdut.xa. and xdut.xb. written out in
full, and over the p-well nodes written out in full, so the same deck probes
both netlists. The same run then measured every figure.
