=====================================
Model starts early on a ramped supply
=====================================

1 Failure
=========

``make model_startup`` (tt fit, Icarus, 2026-12-25) gave a 2% settling time
of 1.602 us at 1.2 V after a 1 us supply ramp with en high, where the
startup bench's transistors take 2.384 us at tt (startup.settle_us in the
sign-off run of CI on a clean clone of commit daee6d1, 2026-12-25).

2 Cause
=======

The record ran the model under conditions that the startup bench does not
have. It held the model's en high from the start of the ramp, so the model
pumped, in proportion to the supply, through the whole ramp. In the startup
bench en_in is tied high, but the power-on reset holds rst_n low until the
ramp ends, and rail_ctrl raises pump_en only on the fifth clock rise after
it lets go. The table below gives the transistors' figures from the same
sign-off run; en is read where it crosses half the supply.

=============================  ========  =========  ========
Figure                         tt        slow_cold  fast_hot
=============================  ========  =========  ========
Supply                         1.20 V    1.14 V     1.32 V
en up                          1.173 us  1.173 us   1.173 us
Highest vpump before 1.1 us    1.1 mV    0.4 mV     7.5 mV
startup.settle_us, from 1 us   2.384 us  2.994 us   1.891 us
=============================  ========  =========  ========

The transistors' pump therefore does nothing during the ramp and starts at
full supply, 0.17 us after it. The drivers' and switches' loss of drive
below about half the supply, which an earlier reading of this failure took
for its cause, plays no part in this bench: no branch fires while the
supply ramps.

3 Fix
=====

``model/startup_tb.sv`` drives the model as the startup bench drives the
transistors: the supply ramps from 0 in 1 us, en_in is tied high, the store
holds code 16 marked valid, rst_n is held low until the ramp's end, and
rail_ctrl (``logic/rail_ctrl.sv``, unchanged) gives the model its en and its
code. ``make model_startup`` and the model bench both run it; the bench
prints the model's figures as startup_enable_us and startup_settle_us. The
model's equations and fit are unchanged: no supply threshold or
supply-dependent switch resistance was added, since the pump never runs
below full supply in this bench. Over the supply span of 1.14 to 1.32 V the
block decks at tt give a sum of the stage resistances within 3.2% of the
1.2 V fit, and a fit at each supply moves the model's start-up by 0.06 us
at either end
(``doc/model.rst`` section 4.2).

4 Runs
======

The table below compares the model, run by ``signoff sim
signoff/bugle_rail.toml model --corner CORNER`` of 2026-12-25 with the fit of
that run, with the transistors of the sign-off run above.

==============================  =========  =========  =========
Figure                          tt         slow_cold  fast_hot
==============================  =========  =========  =========
Model pump_en, from 1 us        0.171 us   0.171 us   0.171 us
Model settling, from 1 us       2.254 us   2.879 us   1.795 us
Transistor settling, from 1 us  2.384 us   2.994 us   1.891 us
Model less transistors          -0.130 us  -0.115 us  -0.096 us
==============================  =========  =========  =========

The model settles within 0.6 us of the transistors at every corner. It is
0.1 us early, as it is on the enable step at full supply (model_agreement,
``doc/model.rst`` section 3): its pump gives a little more than the
transistors' below 1.5 vdd. ``make model_startup`` at 1.2 V gives 2.254 us
with the tt fit of ``signoff sim benches/model/blocks.toml model_blocks
--corner tt`` of the same day.

The startup bench was rerun on this design after the model's fix
(``signoff sim signoff/bugle_rail.toml startup --corner CORNER``,
2026-12-25). It gave the sign-off run's settling times to the nanosecond,
2.384, 2.994 and 1.891 us, with en up at 1.173 us at each corner, in 592,
666 and 480 s of CPU.
