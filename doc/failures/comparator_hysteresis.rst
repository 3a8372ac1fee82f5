=======================================
Comparator hysteresis from the SR latch
=======================================

1 Failure
=========

The first StrongARM with a NAND SR latch on its latch nodes decided 10 mV in
0.53 ns but did not toggle at 4 mV or less in either direction. The run was
``signoff sim benches/blocks/comparator.toml comparator_tb --corner tt``, with
the input stepped about 0.8 V by plus and minus 1, 2 and 4 mV.

2 Cause
=======

Each latch node drove one NAND input directly. The NAND whose other input was
high had its NMOS source on ground, so its gate capacitance included the whole
channel, while the opposite NAND's NMOS source floated. The latch node of the
side that had last won was therefore the lighter one, fell faster and won
again: a state-dependent load of a few femtofarads gave 5 to 10 mV of
hysteresis at the input.

3 Fix
=====

Each latch node now drives one small inverter of equal load in either state,
and the inverters set and clear a NOR latch. The inverters' threshold is skewed
low so that the common-mode dip before regeneration does not reach the latch.
The same bench then decided 0.2 mV in 0.74 ns and 1 mV in 0.69 ns at tt.
