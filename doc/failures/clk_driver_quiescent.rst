==============================================
Quiescent current of the reworked clock driver
==============================================

1 Failure
=========

With the reworked clock driver the idle bench read 54.5 uA of supply current
at tt against the limit of 40 uA (``signoff sim signoff/bugle_rail.toml idle
--corner tt``, extracted pump core, pump lead, 2026-12-25; 54.2 uA at reltol
1e-3). The first-cut driver with the same loop read 20.4 uA.

2 Cause
=======

The pump fires once every 1.5 us at no load, so the idle current is what the
blocks draw between fires. A copy of the idle deck that ``signoff sim idle
--corner tt`` wrote on 2026-12-25, with a 0 V source in each supply feed and
otherwise unchanged (its own reltol 1e-3, 315 s of CPU), split the supply
current over the bench's own window of the last three fires. The table below
gives the split; the clock driver's logic is what remains of vlogic's feed.

====================================================  ========
Feed                                                  Current
====================================================  ========
vlogic, shifter pull-ups (xmc5, xmc6, xme5, xme6)     17.8 uA
vlogic, bleeder (xr_bleed)                            11.3 uA
vlogic, clock driver logic                             6.3 uA
vlogic, phase sense pull-ups                           0.1 uA
vdd, pre-drivers and bottom-plate stages               9.1 uA
vdd, clock and enable input inverters                  0.2 uA
vdd, comparator                                        6.9 uA
vdd, pump core                                         2.4 uA
vdd, divider                                           0.0 uA
Total                                                 54.2 uA
====================================================  ========

The clock's level shifter and the bleeder draw 29 uA of the 54; en is
static, so its shifter draws nothing here. The clock shifter's ratioed
pull-downs fight the cross-coupled pull-ups at every 25 MHz edge, and its
two 100 fF kick capacitors take about 5.5 uA of the 17.8 (2 x 100 fF x
1.1 V x 25 MHz).

3 Attempts
==========

The table below gives every attempt, each run with ``signoff sim`` on
2026-12-25: idle at tt (reltol 1e-3, the deck's own until attempt 5), rail
at fast_hot (reltol 1e-4). Attempts 2 to 5 each add one change to the one
before. The
sg13_lv figure is the whole rail's worst pair; the clock driver's own worst
pair follows it where it differs.

=========================================  ==========================================
Change                                     Result
=========================================  ==========================================
1: bleeder 500 kOhm, kick capacitors on    rail fast_hot: sg13_lv 1.589 V (xclk),
clk_n, clk_p out                           efficiency 35.5% against 32.4%; idle tt
                                           stopped at 0.29 us (timestep too small)
2: clock level shifter replaced by one     idle tt: 40.63 uA, sg13_lv 1.2003 V,
sg13_hv inverter on vlogic (xmc3, xmc5);   325 s. rail fast_hot: sg13_lv 1.3202 V
clk_p, clk_hv, xmc1, xmc2, xmc4, xmc6      (divider, xdiv.xi4n), clock driver
and xcp out; bleeder 100 kOhm              1.2991 V (xm21 drain to bulk), sg13_hv
                                           2.367 V, efficiency 34.09%, ripple
                                           6.11 mV, settling 1.717 us, 646 s
3: as 2, bleeder 500 kOhm                  idle tt: 31.06 uA, sg13_lv 1.2155 V
                                           (xclk.xm21), 311 s. rail fast_hot:
                                           sg13_lv 1.3246 V (xclk.xm21 drain to
                                           bulk at 2.732 us), sg13_hv 2.371 V,
                                           efficiency 35.49%, ripple 6.14 mV,
                                           settling 1.717 us, 635 s
4: as 3, 25 fF MIM on request_n            idle tt: 31.61 uA, sg13_lv 1.2100 V
                                           (xclk.xm61 drain to source), 302 s.
                                           rail fast_hot: sg13_lv 1.3188 V
                                           (xclk.xm27 drain to source at
                                           2.251 us), sg13_hv 2.377 V,
                                           efficiency 35.31%, ripple 7.11 mV,
                                           settling 1.717 us, 644 s
5: as 4, bleeder 250 kOhm (rail_ctrl in    idle tt: 35.30 uA, sg13_lv 1.2040 V,
the benches, reltol 1e-4 everywhere)       629 s. rail fast_hot: sg13_lv 1.3120 V
                                           (xclk.xm27 drain to source), sg13_hv
                                           2.372 V, efficiency 34.50%, ripple
                                           6.00 mV, 713 s (section 4)
=========================================  ==========================================

In attempt 3 vlogic rose by 24 mV, to a mean of 1.231 V at fast_hot, and
pump_req's rising edge, which swings to the comparator's supply near vdd,
kicked request_n 45 mV above vlogic through the gate-drain capacitance of
xm21 and xm23. Attempt 4 holds request_n with the same 25 fF MIM as the
stacked nodes. Each attempt ran with the divider of the same branch, whose
steps are in the note Code inverter stress in the divider, section 3: step 1
in attempt 2 and in the idle run of attempt 3, step 2 in the rail run of
attempt 3 and the idle run of attempt 4, step 3 in the rail run of attempt
4. The divider's steps move the supply current by its 1.3 uA bleeder alone.

4 Fix
=====

Attempt 4 met both rows but left 1.2 mV of sg13_lv margin at fast_hot,
because the 500 kOhm bleeder lets vlogic sit about 25 mV higher than the
100 kOhm one did. Attempt 5 takes the bleeder to 250 kOhm, which lowers
vlogic by about 6 mV and costs about 2.4 uA, and is the fix. The table below
gives its runs, made with ``signoff sim`` on 2026-12-25 at reltol 1e-4, with
rail_ctrl in d_cosim driving en and the code, and the extracted pump core.
The same two fast_hot runs with the 500 kOhm bleeder and the same decks read
1.3188 V in both.

=================  ================  ================  ================  ================
Figure             idle tt           rail tt           rail fast_hot     startup fast_hot
=================  ================  ================  ================  ================
supply current     35.30 uA          258.7 uA          264.4 uA          257.8 uA
vout               2.4061 V          2.4030 V          2.4046 V          2.4042 V
ripple             -                 4.54 mV           6.00 mV           7.17 mV
settling           -                 2.324 us          1.831 us          1.891 us
efficiency         -                 38.75 %           34.50 %           35.38 %
sg13_lv pair       1.2040 V, xm61    1.2037 V, xm61    1.3120 V, xm27    1.3120 V, xm27
sg13_hv pair       2.700 V           2.314 V           2.372 V           2.390 V
CPU                629 s             781 s             713 s             537 s
=================  ================  ================  ================  ================

Settling is counted from en_in, so it holds rail_ctrl's 0.11 us of
synchronisation. clk_n rises from 10 to 90% in 2.2 ns at tt, 1.3 ns at
fast_hot and 4.0 ns at slow_cold (attempt 4, 4.5 ns at most), against
1.5 ns at fast_hot with the ratioed shifter; its fall takes 1.35 ns or less,
against 2.6 ns. The ripple at fast_hot rose from 6.1 mV with the ratioed
shifter to 6.0 to 7.2 mV, inside its 10 mV limit.

5 Open on the block bench
=========================

The fix misses own rows of the clock driver's block bench that the
ratioed shifter met. The table below gives ``make crossings
CROSSING_BENCHES=clk_driver_tb`` (schematic, 2026-12-25, 45 to 51 s of CPU
a corner) at the corners where a row moved from met to missed or where the
edge delay moved by more than 1 ns.

===============  ==============  =============  ==========  ==========
Corner           clock_stress    gap, least     edge delay  wrong halves
===============  ==============  =============  ==========  ==========
tt               1.212 V         1.31 ns        6.42 ns     0
slow_cold        1.159 V         2.38 ns        9.55 ns     0
fast_hot         1.328 V, xm3    0.65 ns        4.18 ns     0
ff_hot_low       1.150 V         0.86 ns        5.56 ns     0
ff_passives_wcs  1.327 V         0.74 ns        4.62 ns     0
ff_cold_high     1.331 V         0.83 ns        3.76 ns     0
ss_hot_low       1.153 V         1.62 ns        22.57 ns    2
===============  ==============  =============  ==========  ==========

The limits are 1.32 V, at least 1 ns and at most 5 ns. The edge delay fell
at tt and slow_cold (9.06 and 11.97 ns with the ratioed shifter) but rose
to 22.6 ns at ss_hot_low. The block bench's sg13_lv figure is xclk.xm3,
gate to source, at the first clock edge, when vlogic has only the
bleeder's drop: with the 100 kOhm bleeder put back for one run at fast_hot
it read 1.301 V, while the least gap stayed at 0.73 ns, so the shorter gap
comes from the faster clk_n edges of the single inverter. The rail and
startup benches, which ramp the supply before the clock's first edge, meet
their rows (sections 3 and 4).

The block bench was run again with the 250 kOhm bleeder (``make crossings
CROSSING_BENCHES=clk_driver_tb``, schematic, 2026-12-26, 50 to 60 s of CPU
a corner, beside a sign-off run on the same machine). The table below gives
the rows that it misses somewhere, at every corner.

===============  ============  ==========  ==========  ==========  ============
Corner           clock_stress  gap, least  gap, most   edge delay  wrong halves
===============  ============  ==========  ==========  ==========  ============
tt               1.205 V       1.35 ns     2.02 ns     6.48 ns     0
slow_cold        1.152 V       2.46 ns     3.77 ns     9.67 ns     0
fast_hot         1.321 V       0.67 ns     1.08 ns     4.20 ns     0
ss_cold_low      1.151 V       2.46 ns     3.63 ns     10.10 ns    0
ff_hot_low       1.144 V       0.89 ns     1.47 ns     5.59 ns     0
ff_passives_wcs  1.320 V       0.76 ns     1.20 ns     4.65 ns     0
ss_passives_bcs  1.153 V       2.36 ns     3.46 ns     9.43 ns     0
ss_hot_low       1.147 V       1.69 ns     3.34 ns     19.45 ns    2
ff_cold_high     1.324 V       0.86 ns     1.25 ns     3.79 ns     0
===============  ============  ==========  ==========  ==========  ============

The limits are 1.32 V, at least 1 ns, at most 3 ns, at most 5 ns and no
wrong half.
The first-edge sg13_lv pair fell by 7 mV with the lower bleeder, and
still misses by 1.4 and 4.0 mV at fast_hot and ff_cold_high. The greatest gap
misses at the four ss corners (3.34 to 3.77 ns), as it did with the ratioed
shifter (section 1 of the failure note Clock driver at the corner
crossings).
