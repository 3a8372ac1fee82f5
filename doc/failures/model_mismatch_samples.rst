===========================================
Model block fits fail on mismatch samples
===========================================

1 Failure
=========

The first ``make model_trim`` (``signoff sim benches/model/blocks.toml
model_blocks --corner tt --samples 5``, 2026-12-25) failed three of its five
samples. In sample 2 the pump deck stopped at its first time point with a
time step too small at an isolation box's p-well diode (xpump.xa.xi1). In
sample 3 the comparator's request was already low at the first decision of
the upward sweep, 7 mV below vref. In sample 4 it never changed at all
under the 10 mV toggles.

2 Cause
=======

The pump deck ran at reltol 1e-3 to halve its cost; the isolation box's
diode, with 500 kOhm in series and no junction capacitance, is the device at
which such runs stop. The comparator's offset in those samples lies outside
the sweep: a rerun of sample 4 with a wider sweep read -11.25 mV, and
sample 3 reads about -7 mV.

3 Fix
=====

The pump deck runs at the header's reltol of 1e-4 (129 s of CPU for sample 2,
which then fitted). The toggles are 20 mV either side of vref and the sweeps
span 16 mV either side in 0.5 mV steps. A second ``make model_trim``
(2026-12-25) then stopped in sample 3's pump deck at its operating point
("Transient op failed, timestep too small"), also at reltol 1e-4. The deck
now ramps the supply, en and pump_req from 0 in 50 ns and sets no initial
conditions, so its operating point is the unpowered one; sample 3 then ran
(118 s of CPU), and the third ``make model_trim`` fitted all five samples.
`doc/model.rst`, section 4.1, gives their offsets, whose sigma of 5.7 mV is
about twice the 3 mV of the budget. A sample whose fit fails no longer stops
the record: it goes on with those that fitted, names the others, and stops
below three.
