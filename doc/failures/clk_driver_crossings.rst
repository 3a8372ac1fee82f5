=========================================
Clock driver at the corner crossings
=========================================

1 Failure
=========

The first-cut clock driver, on its own short bench
(``signoff sim benches/crossings.toml clk_driver_short_tb --corner CORNER``,
schematic, 2026-12-25), missed two rows of ``benches/crossings.toml``. The
table below gives the figures where a row was missed.

===============  ====================  =================
Corner           sg13_lv pair (1.32)   Non-overlap (1 ns)
===============  ====================  =================
tt               1.585 V               1.14 ns
slow_cold        1.503 V               1.46 ns
fast_hot         1.754 V               0.80 ns
ff_hot_low       1.516 V               0.98 ns
ff_passives_wcs  1.754 V               0.87 ns
ss_hot_low       1.507 V               1.57 ns
===============  ====================  =================

The clock edge reached the first phase edge in 4.76 ns at ss_hot_low, inside
the 5 ns budget but 0.87 ns later than at slow_cold.

2 Cause
=======

The pair is set at every corner by xm5, the first inverter of the delay line
(1.4 um long), drain to source, when its input edge kicks its light output
node past the rails through the gate-drain capacitance. That is the mechanism
of the whole-rail failure in ``clk_driver_stress.rst``.

The non-overlap is the delay of each phase's sense path, two inverters and a
third of 1 um length. Their delay shrinks at the fast process, most of all
with the fast MIM corner's lighter edges, and falls below the 1 to 3 ns for
which the pump core is designed, as finding CR8 of the design review states.

The delay line's long channels slow more with heat than with cold, so the
edge delay is longest at the slow process when hot, a corner that the
sign-off set does not hold.

3 Fix
=====

None in the first cut. The clock driver's rework, with its logic on a local
supply and no long-channel devices (CR7), and with a MIM-loaded delay in each
sense path (CR8), is meant to clear both rows. Its bench must cover
ss_hot_low for the edge delay and the fast corners for the non-overlap.
