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
span 16 mV either side in 0.5 mV steps. In the second ``make model_trim``
(2026-12-25) four samples fitted; sample 3's pump deck then stopped at its
operating point ("Transient op failed, timestep too small") at reltol 1e-4,
and stays open. The record goes on with the four that fitted and names the
one that did not. `doc/model.rst`, section 4.1, gives the samples' offsets,
whose sigma of 6.26 mV is twice the 3 mV of the budget.
