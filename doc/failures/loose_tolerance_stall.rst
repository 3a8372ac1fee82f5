=====================================================
Loose tolerances stall at the isolation-box diode
=====================================================

1 Failure
=========

With reltol 1e-3, vntol 1e-6, abstol 1e-12 and trtol 7 the rail bench with
the reworked clock driver ran through at tt in 284 s of CPU (41,992 accepted
and 9,698 rejected time points), but stopped with timestep too small at
0.47 us at fast_hot (xpump.xa.xi1, dinner) and at 0.90 us at slow_cold
(xpump.xa.xi1, dinneredge), 0.17 and 0.60 us after enable (``signoff sim
signoff/bugle_rail.toml rail``, schematic, 2026-12-25). The first cut had
stopped at the same device, and at node vdd with the isolation boxes left
out.

2 Cause
=======

The kit's p-well to deep n-well junction of the isolation box is a diode
with 500 kOhm (dinner) or 50 kOhm (dinneredge) of series resistance, a
saturation current near 1e-19 A, a breakdown slope of 0.1 and no junction
capacitance. Its inner node therefore has no capacitance at all, and its
voltage is set in each Newton step by a femtoampere current through the
series resistance. The stop needs trtol 7: with reltol 1e-3 and trtol 1
(vntol 1e-7, abstol 1e-13) the same bench ran through at every corner. The
driver's share of the cause was cut in the rework: the bottom-plate edges
are slower (sg13_hv stages of about 60 ohm at slow_cold), vdd has 16 pF of
MIM inside phase_driver, and the logic runs from an RC-filtered supply, but
with trtol 7 the bench still stops. The diode sits inside the drawn pump
core, so no cure in the circuit was found within the clock driver.

3 Fix
=====

None in the circuit. Reltol 1e-3 with trtol 1 ran through at every corner
in about half the CPU time, but its fired share and efficiency at tt did not
agree with reltol 1e-4 (bench cost record, sections 3 and 4), so the
whole-rail benches keep reltol 1e-4 and trtol 1.

4 Stop in CI
============

The trim bench ran at reltol 1e-3 and trtol 1, and ran through on this
machine at every case. In the sign-off run of CI on commit 2c6f0af the case
of sample 2 at tt stopped at 2.33 us on the CI machine; a change of the
arithmetic's path alone moves the transient (bench cost record, section 7).
Every whole-rail bench now runs at reltol 1e-4.


5 Attempt: defined p-wells
==========================

A p-well that floats between the edges of its well switches leaves the
isolation-box diode's node to femtoampere currents, which would explain the
stall. A copy of the schematic pump core with 1 MOhm from each p-well to the
lower channel terminal of its switch (pw1 to vdd, pw2 to n1, pw3 and pw4 to
n2; ideal resistors, as an experiment outside the product) was run in the
rail bench at fast_hot and slow_cold with the bench's own options, reltol
1e-4 and trtol 1 (``signoff sim``, 2026-12-25). Both runs stopped with
timestep too small at node en, at 0.089 us (fast_hot) and 0.162 us
(slow_cold), inside the supply ramp, where the same bench without the
resistors runs through. The resistors were not kept, and no cure in the
circuit has been found.


6 Trtol under d_cosim
=====================

Since rail_ctrl runs in the whole-rail decks, they hold XSPICE devices, and
ngspice then cuts trtol to 1 unless the control variable xtrtol is set, so
trtol was no lever there (bench cost record, section 9). With ``set
xtrtol=7`` the decks now run at reltol 1e-4 and trtol 7, which the first
cut's clock driver did not survive (failure note Whole-rail benches past 30
minutes, section 3). The reworked circuit ran the rail bench and step at the
three corners, startup at slow_cold and fast_hot, idle, and the model and
trim benches at tt through at those tolerances on 2026-12-26. The stall at
reltol 1e-3 is not cured, and reltol stays at 1e-4.


7 Stall in one run of the same decks
====================================

The model bench's own transient at slow_cold stopped at 3.453 us in one CI
run of commit fea1ff0 and ran through in the runs of 835efb0 and 5e29018,
whose circuit and decks are the same. Two builds of the pump core's
extracted netlist (``make layout``) then differed: Magic lists the 228
wiring capacitors in another order from one run to the next, each pair
either way round, and layout/extract.py wrote them as listed. ngspice then
solved a reordered matrix in each CI run, with other time steps, which
can bring a stall at the isolation-box diode in one run and not in the
next; the netlists of those runs were not kept, so this was not shown for
them. extract.py now sorts the capacitors by their nets, and two builds and
the build of a clean clone gave the same netlist byte for byte
(2026-12-27). A stall is now the same in every run on this machine.
