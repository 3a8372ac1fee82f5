==========================================
Whole-rail operating point does not solve
==========================================

1 Failure
=========

With the reworked clock driver (sg13_hv phase stages in phase_driver, logic
on vlogic) the rail bench stopped before its first time point at tt: dynamic
gmin stepping, true gmin stepping, source stepping and the transient
operating point all failed, the last with timestep too small at the first
isolation box's p-well diode (xpump.xa.xi1, dinner), and every node read NaN
(``signoff sim signoff/bugle_rail.toml rail --corner tt``, schematic,
2026-12-25).

2 Cause
=======

With vdd up and en low, most of the pump core's nodes (n1, n2, the p-wells,
vhigh) have no path but leakage. The committed first cut's operating point,
from plain ngspice on the deck that signoff wrote, put n1 at 0.63 V and vhigh
at 0.3 mV at slow_cold but 0.84 V and 1.25 V at fast_hot, so each is set by
currents of femtoamperes against the 1e12 ohm shunts. Whether gmin stepping
finds that point depends on the rest of the circuit. Operating-point runs of
variants of the driver on the same deck (plain ngspice, 2026-12-25) solved or
failed with no pattern a designer could hold to:

============================================  =======  =========  ========
Driver variant                                tt       slow_cold  fast_hot
============================================  =======  =========  ========
committed first cut                           solved   solved     solved
rework, every phase_driver stage sg13_lv      solved   solved     solved
rework, clock input PMOS 4 um                 solved   failed     failed
rework, sg13_hv PMOS only with source on vdd  not run  solved     not run
rework, level-shifted inputs (committed)      failed   failed     failed
same, nodesets on the pump's nodes            failed   failed     solved
same, gmin 1e-12 or 1e-11, or rshunt 1e10     failed   failed     failed
same, rshunt 1e9                              failed   failed     solved
============================================  =======  =========  ========

The isolation box's diode carries a 500 kOhm series resistance and no
capacitance, which is also where the transient operating point stalls.

3 Fix
=====

The rail bench ramps its supply from 0 to vdd over its first 0.1 us, with the
clock and trim inputs following the supply as in the startup bench, and
enables at 0.3 us as before. Its operating point is then the unpowered
circuit, which solves at once, and the pump's floating nodes start from a
state that a powered-up part can have. Settling is still measured from
enable.

The idle bench was given the same ramp, with en following the supply and
its filter started at 2.40 V. It ran, but read 2.578 V and 42.5 uA at tt
(``signoff sim signoff/bugle_rail.toml idle --corner tt``, 2026-12-25,
against 40 uA): the pump fires while the rail already stands at its set
point, the rail overshoots, and the window sees its slow decay, not idle
regulation. The vlogic bleeder adds 12 uA to the quiescent current as well.
This is open: the idle bench needs a start that regulates before its
window.

The ramp costs margin on the own row well_forward: the first stage's
p-well stands up to 0.24 V (tt), 0.20 V (slow_cold) and 0.26 V (fast_hot)
forward of its well at the end of the ramp, against 0.3 V, where the first
cut's rail bench read -0.42 and -0.49 V at tt and fast_hot. The startup
bench, whose ramp takes 1 us, reads 0.10 to 0.17 V.
