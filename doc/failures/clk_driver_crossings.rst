====================================
Clock driver at the corner crossings
====================================

1 Failure
=========

The reworked clock driver (clk_driver with its phase_driver cell, circuit of
commit dc946de) on its block bench (``signoff sim benches/crossings.toml
clk_driver_tb --corner CORNER``, schematic, 2026-12-25, run folders
``build/r3/crossings/clk_driver_tb_CORNER``) missed three rows of
``benches/crossings.toml`` at eight of the nine corners. The table below
gives the figures of those rows.

===============  =================  ===================  ================
Corner           Edge delay (5 ns)  Greatest gap (3 ns)  Stray halves (0)
===============  =================  ===================  ================
tt               9.06 ns            2.64 ns              0
slow_cold        11.97 ns           4.80 ns              0
fast_hot         6.04 ns            1.44 ns              0
ss_cold_low      12.61 ns           4.63 ns              0
ff_hot_low       8.51 ns            2.15 ns              2
ff_passives_wcs  6.66 ns            1.60 ns              0
ss_passives_bcs  12.02 ns           4.37 ns              0
ss_hot_low       14.69 ns           4.09 ns              2
ff_cold_high     4.67 ns            1.50 ns              0
===============  =================  ===================  ================

- Edge delay: the clock edge reaches the first phase's 50% point in 4.67 to
  14.69 ns. Only ff_cold_high meets the 5 ns from decision to transfer of the
  architecture's budgets; ss_hot_low is the slowest, as with the first cut.
- Non-overlap: the greatest gap between the two phases of a branch is above
  3 ns at the four ss corners (4.09 to 4.80 ns), and even the least gap is
  3.23 to 3.51 ns there. The fast corners now meet the 1 ns least gap
  (1.04 ns at fast_hot, the least).
- Gating: at ff_hot_low and ss_hot_low the b phases move in an a half. In
  both halves where pump_req rises 1.66 ns after the clock's rising edge
  (50.5 and 170.5 ns), b1 falls and b2 rises although branch b rests: at
  ss_hot_low b1 falls to 8 mV and b2 rises to 0.74 V from 173 to 182 ns, a
  nearly whole stray fire; at ff_hot_low b1 falls to 0.25 V and b2 to
  0.24 V. At tt the same pulse reaches b1_drive (down to 0.02 V for under
  1 ns) but not the phase.

The sg13_lv and sg13_hv rows are met at every corner (at most 1.306 and
1.393 V), which clears the first cut's stress failure on this bench.

2 Cause
=======

The clock reaches the logic as clk_n from phase_driver's sg13_hv input
stage, which lags the clock's rising edge by 0.96 ns at ff_cold_high, 2.16 ns
at tt and 4.69 ns at ss_hot_low (50% points, 170 ns edge). That stage, the
sg13_hv pre-drivers and the 0.45 um sense NMOS are slower than the sg13_lv
stages that they replace, and slowest at the ss process when hot, with
vlogic 0.13 to 0.16 V below vdd at the bench's firing rate. The first cut's
edge delay was 2.37 to 4.76 ns.

The stray fire is a race in the gating. Branch b's window is request, clk_n
and late_n high. Its logic assumes that pump_req moves only once clk_n has
followed the clock edge, but pump_req rises 1.66 ns after the edge in the
bench, before clk_n falls at every corner except ff_cold_high. The b window
then opens for the difference, 0.5 ns at tt and 3.0 ns at ss_hot_low. The
comparator decided 0.55 to 1.84 ns after the edge in its crossing runs
before its reference input was balanced, inside the same span. The bench
raises pump_req only after rising edges; the mirror case, a stray a fire
when pump_req rises after a falling edge, was not run.

3 Fix
=====

None made here; the clock driver is outside this check. The resting
branch's window must close before the decision can arrive, for example by
taking the windows from a faster copy of the clock, or by admitting the
request only once clk_n has followed the edge. The phase path must be
about twice as fast at the ss corners to meet the 5 ns budget, which also
shortens the gaps there. Each case is an own row of
``benches/crossings.toml``: clock_edge_delay, clock_gap_most and
clock_gating.
