=========================================
Model settles early: pump fit and offset
=========================================

1 Failure
=========

The first fit of the model (``signoff sim signoff/bugle_rail.toml model
--corner CORNER``, extracted pump core, 2026-12-25) gave settling times 0.29,
0.42 and 0.24 us shorter than the transistors' at tt, slow_cold and
fast_hot, and a rail 13 mV above the transistors' at tt. Both met the 0.6 us
row, the slow corner with little to spare.

2 Cause
=======

The pump was fitted at vpump held at 1.7, 2.0 and 2.3 times vdd, where it
is close to a Thevenin source of 3.39 V behind 4.5 kOhm at tt. Below about
1.5 vdd its current falls short of that line: 420 uA at 0.8 vdd against
542 uA from the line, so the model's rail rose faster from enable than the
transistors' (0.28 V against 0.20 V 0.2 us after enable).

The comparator's threshold was read at its feedback gate, which still
carries about 4 mV of the previous decision's kick when the next one is
taken. The threshold read so was +3.3 mV at tt, against -0.76 mV from the
comparator's block bench.

3 Fix
=====

The pump deck holds vpump at 0.8, 1.2, 1.6, 2.0 and 2.3 times vdd, and the
line is fitted through all five, so that it holds over the whole start-up.
The comparator deck sweeps up and then down, and reads each threshold at
the settled tap level that drives the feedback input; the offset is the
mean of the two, -0.88 mV at tt. With both changes the model at tt settled
in 2.09 us against 2.20 us for the transistors (Icarus run of the first
run's other parameters, 2026-12-25); `doc/model.rst`, section 3, gives
the figures of the corner runs.
