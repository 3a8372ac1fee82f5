=====================================
Model starts early on a ramped supply
=====================================

1 Failure
=========

``make model_startup`` (tt fit, Icarus, 2026-12-25) gave a 2% settling time
of 1.602 us at 1.2 V after a 1 us supply ramp with en high, where the
startup bench's transistors take 2.08 us at tt (sign-off run of the README).

2 Cause
=======

The model's pump is a source of vdd (1 + g1 + g2 + g3) behind resistances
fitted at the corner's full supply, so it pumps in proportion to vdd from
the first step of the ramp. In the transistors the clock and phase drivers
and the charge-transfer switches barely work below about half the supply.

3 Fix
=====

None yet. The model's start-up record is kept with this difference stated
beside it, and the model is compared with the transistors only on an
enable step at full supply, where it agrees within 0.15 us. A supply
threshold for the drivers and a switch resistance that rises as vdd falls,
both fitted from the pump deck at two supplies, would close it.
