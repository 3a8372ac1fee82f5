=====================================
Block benches at the corner crossings
=====================================

1 Corners
=========

The rail is signed off at three corners, tt, slow_cold and fast_hot. Inside
the specification's ranges (supply 1.14 to 1.32 V, junction -40 to 85 C) and
the kit's process, rppd and MIM corners, other crossings can set a block's
worst case. Each block's shortest bench was run once at the crossings below,
outside CI, beside the three sign-off corners. The configuration is
``benches/crossings.toml`` (kind models, with corners of its own), and ``make
crossings`` runs every bench at every corner, two runs at once, into
``build/crossings/BENCH_CORNER``, and prints each figure and its CPU time.

The table below gives the corners.

=================  =======  ======  ===========  ======  ======
Corner             MOS      Supply  Temperature  rppd    MIM
=================  =======  ======  ===========  ======  ======
tt                 tt       1.20 V  27 C         typ     typ
slow_cold          ss       1.14 V  -40 C        wcs     bcs
fast_hot           ff       1.32 V  85 C         bcs     bcs
ss_cold_low        ss       1.14 V  -40 C        typ     typ
ff_hot_low         ff       1.14 V  85 C         bcs     bcs
ff_passives_wcs    ff       1.32 V  85 C         wcs     wcs
ss_passives_bcs    ss       1.14 V  -40 C        bcs     bcs
ss_hot_low         ss       1.14 V  85 C         wcs     bcs
ff_cold_high       ff       1.32 V  -40 C        bcs     bcs
=================  =======  ======  ===========  ======  ======

ss_hot_low and ff_cold_high were added to the four crossings first chosen.
ss_hot_low holds the slow process when hot, where the clock driver's long
channels and the pump core's switches are slowest, and ff_cold_high the fast
process when cold, where edges are fastest.

Every figure below comes from ``signoff sim benches/crossings.toml BENCH
--corner CORNER``, run on 2026-12-25 on the schematic, with the blocks as
they stood at commit 6ca5a06. Later changes to the comparator and the
divider are not covered, and the clock driver is the first cut (section 6).
A row named in a table is an own row of ``benches/crossings.toml``, which
signoff sim judges at each run. No limit of the specification was changed,
and the configuration is not part of CI.

2 Comparator
============

``benches/blocks/comparator_tb.sp`` drives the StrongARM through 100 ohm with
10, 1 and 0.2 mV about 0.8 V and once at zero input, on a clock with 0.1 ns
edges. The table below gives its figures (74 to 86 s of CPU a run).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - ss_cold_low
     - ff_hot_low
     - ff_passives_wcs
     - ss_passives_bcs
     - ss_hot_low
     - ff_cold_high
   * - Decision, 10 mV
     - 0.86 ns
     - 1.26 ns
     - 0.58 ns
     - 1.24 ns
     - 0.78 ns
     - 0.60 ns
     - 1.22 ns
     - 1.31 ns
     - 0.55 ns
   * - Decision, 1 mV
     - 0.96 ns
     - 1.55 ns
     - 0.64 ns
     - 1.53 ns
     - 0.85 ns
     - 0.65 ns
     - 1.49 ns
     - 1.48 ns
     - 0.61 ns
   * - Decision, 0.2 mV (row: 5 ns)
     - 1.03 ns
     - 1.84 ns
     - 0.67 ns
     - 1.80 ns
     - 0.91 ns
     - 0.69 ns
     - 1.75 ns
     - 1.62 ns
     - 0.65 ns
   * - Hold at zero input
     - 1.000
     - 1.000
     - 1.000
     - 1.000
     - 1.000
     - 1.000
     - 1.000
     - 1.000
     - 1.000
   * - Supply current
     - 8.93 uA
     - 7.86 uA
     - 10.60 uA
     - 7.98 uA
     - 9.52 uA
     - 10.20 uA
     - 8.02 uA
     - 8.27 uA
     - 9.96 uA
   * - Local supply
     - 1.122 V
     - 1.065 V
     - 1.235 V
     - 1.071 V
     - 1.064 V
     - 1.221 V
     - 1.077 V
     - 1.060 V
     - 1.242 V
   * - sg13_lv pair (row: 1.32 V)
     - 1.178 V
     - 1.162 V
     - 1.275 V
     - 1.166 V
     - 1.105 V
     - 1.262 V
     - 1.171 V
     - 1.134 V
     - 1.291 V
   * - Node above local supply
     - 44.7 mV
     - 83.1 mV
     - 30.1 mV
     - 82.3 mV
     - 29.7 mV
     - 30.1 mV
     - 81.1 mV
     - 62.4 mV
     - 39.7 mV
   * - Node below ground
     - 39.1 mV
     - 71.8 mV
     - 23.1 mV
     - 71.0 mV
     - 25.1 mV
     - 22.8 mV
     - 70.0 mV
     - 52.7 mV
     - 35.5 mV

The comparator works at every crossing. Its slowest decision, 1.84 ns at
0.2 mV, is at slow_cold, and its widest terminal pair, 1.291 V, is at
ff_cold_high, 29 mV inside the limit. At the cold slow corners the released
nodes move 81 to 83 mV above the local supply, against 30 mV when hot. At
slow_cold that puts a node at about 1.148 V, 8 mV above vdd, which the
1.32 V limit still covers.

3 Pump core
===========

``benches/pump.sp`` clocks both branches every half period from phase
sources through 60 ohm into 80 pF and 54 uA, as the row pump_headroom of the
pump core's configuration does, here on the schematic. The switch probe
``benches/blocks/pump_core_device_tb.sp`` gives the drain current of a
10 um by 0.45 um sg13_hv_nmos at 1.5 V gate and 0.1 V drain. The table below
gives the figures (44 to 51 s of CPU for the pump bench, 1 s for the probe).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - ss_cold_low
     - ff_hot_low
     - ff_passives_wcs
     - ss_passives_bcs
     - ss_hot_low
     - ff_cold_high
   * - vpump_v (row: 2.75 V)
     - 3.070 V
     - 2.917 V
     - 3.302 V
     - 2.952 V
     - 2.853 V
     - 3.365 V
     - 2.917 V
     - 2.910 V
     - 3.300 V
   * - Drift, 1 to 3 us
     - 9.0 mV
     - 36.9 mV
     - 6.0 mV
     - 38.2 mV
     - 5.8 mV
     - 8.2 mV
     - 36.9 mV
     - 25.8 mV
     - 5.4 mV
   * - reverse_share (row: 0.05)
     - 0.026
     - 0.030
     - 0.024
     - 0.031
     - 0.026
     - 0.028
     - 0.030
     - 0.032
     - 0.022
   * - Efficiency
     - 46.6 %
     - 55.6 %
     - 43.5 %
     - 53.8 %
     - 48.2 %
     - 40.4 %
     - 55.6 %
     - 55.3 %
     - 43.6 %
   * - overdrive_ms1_v
     - 1.249 V
     - 1.048 V
     - 1.468 V
     - 1.085 V
     - 1.203 V
     - 1.526 V
     - 1.048 V
     - 1.023 V
     - 1.396 V
   * - overdrive_ms2_v
     - -0.535 V
     - 0.426 V
     - -0.453 V
     - 0.394 V
     - -0.441 V
     - -0.441 V
     - 0.426 V
     - 0.426 V
     - -0.526 V
   * - overdrive_out_v
     - 0.376 V
     - 0.466 V
     - 0.374 V
     - 0.460 V
     - 0.387 V
     - 0.417 V
     - 0.466 V
     - 0.453 V
     - 0.267 V
   * - Forward packet
     - 1.116 pC
     - 1.127 pC
     - 1.109 pC
     - 1.129 pC
     - 1.109 pC
     - 1.113 pC
     - 1.127 pC
     - 1.124 pC
     - 1.110 pC
   * - sg13_hv pair (row: 3.3 V)
     - 2.571 V
     - 2.519 V
     - 2.658 V
     - 2.556 V
     - 2.390 V
     - 2.752 V
     - 2.519 V
     - 2.592 V
     - 2.564 V
   * - Well forward bias (row: 0.3 V)
     - -0.679 V
     - -0.722 V
     - -0.651 V
     - -0.725 V
     - -0.656 V
     - -0.682 V
     - -0.722 V
     - -0.804 V
     - -0.556 V
   * - Switch probe current
     - 309 uA
     - 358 uA
     - 280 uA
     - 358 uA
     - 280 uA
     - 280 uA
     - 358 uA
     - 220 uA
     - 461 uA

The headroom row holds at every crossing, but its least margin is at
ff_hot_low, 2.853 V against 2.75 V (0.103 V), not at slow_cold (2.917 V,
0.167 V). None of the three sign-off corners combines fast devices with the
low supply. Three more runs of the same bench (``signoff sim
benches/crossings.toml pump --corner ff_hot_low --at temp=-40,27`` and
``--corner tt --at vdd=1.14``, 2026-12-25) gave 2.858 V at -40 C and
2.857 V at 27 C on ff, and 2.926 V on tt, all at 1.14 V. The loss follows
the fast process at the low supply, whatever the temperature. It is not the
switches' resistance: ss_hot_low gives 2.910 V although its switches conduct
least (220 uA in the probe against 280 uA at ff_hot_low). MS2's overdrive is
negative at every ff corner and positive at every ss corner, which is the
late pull-down of MS2's gate by xmf2 that the pump core bench document
describes for tt and fast_hot (section 5). A trial with xmf2 held off, in a
copy of the ff_hot_low run folder (plain ngspice, 2026-12-25, 42 s of CPU),
gave 2.582 V and a reverse share of 0.049, so xmf2 is needed there, and the
mechanism of the loss is not settled.

The drawn core's extracted netlist, run once at that crossing (``signoff sim
signoff/pump_core.toml pump --corner fast_hot --at vdd=1.14``, 2026-12-25,
48 s of CPU), gave 2.837 V, 0.087 V above the row, against 2.890 V at
slow_cold in the pump core's last sign-off run.

The rppd corner does not reach the pump core, so ss_passives_bcs repeats
slow_cold to the last digit, and ff_passives_wcs differs from fast_hot by the
MIM corner alone.

4 Divider
=========

``benches/divider.sp`` finds the setpoint 0.8 V x 2.4 V / v(vfb) from
operating points at seven codes and sweeps the AC ratio at code 16. The
table below gives its figures (about 1.3 s of CPU a run).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - ss_cold_low
     - ff_hot_low
     - ff_passives_wcs
     - ss_passives_bcs
     - ss_hot_low
     - ff_cold_high
   * - Setpoint, code 0
     - 2.2488 V
     - 2.2492 V
     - 2.2480 V
     - 2.2472 V
     - 2.2481 V
     - 2.2519 V
     - 2.2448 V
     - 2.2518 V
     - 2.2449 V
   * - Setpoint, code 16 (row: 2.395 to 2.405 V)
     - 2.4001 V
     - 2.4002 V
     - 2.3999 V
     - 2.3996 V
     - 2.4000 V
     - 2.4009 V
     - 2.3990 V
     - 2.4007 V
     - 2.3991 V
   * - Setpoint, code 31
     - 2.5616 V
     - 2.5613 V
     - 2.5621 V
     - 2.5625 V
     - 2.5622 V
     - 2.5597 V
     - 2.5640 V
     - 2.5595 V
     - 2.5642 V
   * - Step, code 15 to 16 (row: 8 to 12 mV)
     - 10.06 mV
     - 10.02 mV
     - 10.11 mV
     - 10.12 mV
     - 10.11 mV
     - 9.91 mV
     - 10.26 mV
     - 9.89 mV
     - 10.26 mV
   * - Step, code 16 to 17 (row: 8 to 12 mV)
     - 10.13 mV
     - 10.11 mV
     - 10.17 mV
     - 10.22 mV
     - 10.17 mV
     - 9.96 mV
     - 10.34 mV
     - 9.97 mV
     - 10.34 mV
   * - Span, code 0 to 31 (row: 300 mV)
     - 312.8 mV
     - 312.0 mV
     - 314.1 mV
     - 315.3 mV
     - 314.1 mV
     - 307.8 mV
     - 319.3 mV
     - 307.7 mV
     - 319.3 mV
   * - Ratio at 1 kHz
     - 0.33329
     - 0.33330
     - 0.33317
     - 0.33338
     - 0.33317
     - 0.33298
     - 0.33347
     - 0.33316
     - 0.33341
   * - Ratio at 1 MHz
     - 0.33470
     - 0.33291
     - 0.33185
     - 0.33527
     - 0.33204
     - 0.33568
     - 0.33342
     - 0.33257
     - 0.33220
   * - Ratio at 10 MHz
     - 0.33786
     - 0.33765
     - 0.33423
     - 0.33932
     - 0.33444
     - 0.33817
     - 0.33749
     - 0.33714
     - 0.33471
   * - Highest ratio
     - 0.35157
     - 0.35164
     - 0.35014
     - 0.35205
     - 0.35022
     - 0.35119
     - 0.35165
     - 0.35152
     - 0.35045

Every own row of the divider holds at every crossing. The passives move the
setpoint at code 16 by -1.0 mV (ss_passives_bcs) to +0.9 mV
(ff_passives_wcs) and the span from 307.7 to 319.3 mV, so the span keeps at
least 7.7 mV above its 300 mV row.

5 Filter
========

No bench of the filter alone existed, so ``benches/blocks/filter_tb.sp`` was
written for this check. It drives vpump from a source at 2.49 V, loads vrail
with 50 uA, 0.5 pF and the divider at code 16, and gives the drop from an
operating point and the transfer from vpump to vrail from an AC sweep. Two
more copies of the filter give the reservoir and output capacitance from
each node's impedance at 100 MHz. The table below gives its figures (about
1.2 s of CPU a run).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - ss_cold_low
     - ff_hot_low
     - ff_passives_wcs
     - ss_passives_bcs
     - ss_hot_low
     - ff_cold_high
   * - Drop at the rail's load
     - 78.3 mV
     - 84.9 mV
     - 71.7 mV
     - 77.7 mV
     - 71.7 mV
     - 86.3 mV
     - 70.6 mV
     - 86.3 mV
     - 70.6 mV
   * - Load and divider current
     - 52.8 uA
     - 52.6 uA
     - 53.1 uA
     - 52.9 uA
     - 53.1 uA
     - 52.5 uA
     - 53.2 uA
     - 52.5 uA
     - 53.2 uA
   * - Series arm
     - 1.482 kOhm
     - 1.614 kOhm
     - 1.350 kOhm
     - 1.471 kOhm
     - 1.350 kOhm
     - 1.643 kOhm
     - 1.327 kOhm
     - 1.643 kOhm
     - 1.327 kOhm
   * - Reservoir
     - 80.6 pF
     - 72.5 pF
     - 72.6 pF
     - 80.5 pF
     - 72.6 pF
     - 88.6 pF
     - 72.5 pF
     - 72.6 pF
     - 72.5 pF
   * - Output
     - 161.1 pF
     - 145.1 pF
     - 145.1 pF
     - 161.1 pF
     - 145.1 pF
     - 177.1 pF
     - 145.1 pF
     - 145.1 pF
     - 145.1 pF
   * - Pole, vpump to vrail
     - 0.661 MHz
     - 0.674 MHz
     - 0.805 MHz
     - 0.666 MHz
     - 0.805 MHz
     - 0.543 MHz
     - 0.819 MHz
     - 0.662 MHz
     - 0.819 MHz
   * - Gain at 6.25 MHz
     - -19.6 dB
     - -19.4 dB
     - -17.9 dB
     - -19.5 dB
     - -17.9 dB
     - -21.3 dB
     - -17.7 dB
     - -19.6 dB
     - -17.7 dB
   * - Gain at 50 MHz
     - -37.6 dB
     - -37.4 dB
     - -35.9 dB
     - -37.5 dB
     - -35.9 dB
     - -39.3 dB
     - -35.7 dB
     - -37.6 dB
     - -35.7 dB

The filter follows its corners as expected. The drop spans 70.6 to 86.3 mV
and the pole 0.54 to 0.82 MHz. With both passives at bcs the filter is
weakest, with up to 1.9 dB less attenuation at 50 MHz than at tt, and fast_hot already
holds that case together with the largest pump packets.

6 Clock driver
==============

``benches/blocks/clk_driver_short_tb.sp`` was written for this check,
because the clock driver had no block bench. It drives the committed first
cut with a 25 MHz clock through 100 ohm with 1 ns edges, and with a request
that rises 1.5 ns after a clock edge, as the comparator's decision does, for
three halves of every six. Each phase drives 9.9 pF of MIM to ground, the
bottom plates that it carries in the pump core, and cmp_clk drives 30 fF.
Figures come from the halves that start from 90 to 470 ns, with time steps
of 5 ps. ``benches/blocks/stress_post.py`` takes the widest sg13_lv terminal
pair after 90 ns from the run's waveforms and names the device. The table
below gives the figures (125 to 144 s of CPU a run).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - ss_cold_low
     - ff_hot_low
     - ff_passives_wcs
     - ss_passives_bcs
     - ss_hot_low
     - ff_cold_high
   * - Halves against the request (row: 0)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Fired halves of 20
     - 9
     - 9
     - 9
     - 9
     - 9
     - 9
     - 9
     - 9
     - 9
   * - Clock edge to first phase edge (row: 5 ns)
     - 3.51 ns
     - 3.89 ns
     - 3.05 ns
     - 3.95 ns
     - 3.62 ns
     - 3.13 ns
     - 3.89 ns
     - 4.76 ns
     - 2.37 ns
   * - Least non-overlap (row: 1 ns)
     - 1.14 ns
     - 1.46 ns
     - 0.80 ns
     - 1.54 ns
     - 0.98 ns
     - 0.87 ns
     - 1.46 ns
     - 1.57 ns
     - 0.70 ns
   * - Greatest non-overlap (row: 3 ns)
     - 1.16 ns
     - 1.48 ns
     - 0.81 ns
     - 1.57 ns
     - 1.00 ns
     - 0.89 ns
     - 1.48 ns
     - 1.58 ns
     - 0.72 ns
   * - Comparator clock pulse, least
     - 2.71 ns
     - 2.81 ns
     - 2.54 ns
     - 2.81 ns
     - 2.95 ns
     - 2.54 ns
     - 2.81 ns
     - 3.77 ns
     - 1.83 ns
   * - Comparator clock pulse, greatest
     - 2.81 ns
     - 2.95 ns
     - 2.63 ns
     - 2.95 ns
     - 3.07 ns
     - 2.63 ns
     - 2.95 ns
     - 3.89 ns
     - 1.92 ns
   * - Supply current
     - 586 uA
     - 503 uA
     - 586 uA
     - 556 uA
     - 506 uA
     - 710 uA
     - 503 uA
     - 503 uA
     - 585 uA
   * - sg13_lv pair (row: 1.32 V)
     - 1.585 V
     - 1.503 V
     - 1.754 V
     - 1.503 V
     - 1.516 V
     - 1.754 V
     - 1.503 V
     - 1.507 V
     - 1.741 V

The gating works at every corner: nine of twenty halves fire, each as the
request asks. Two rows are missed, and a third is met only narrowly.

- The terminal pair reaches 1.50 to 1.75 V at every corner, set each time by
  xm5, the first long-channel inverter of the delay line (drain to source).
  That is the failure already listed for the whole rail
  (``doc/failures/clk_driver_stress.rst``), seen here on the block alone.
- The non-overlap falls below 1 ns at fast_hot (0.80 ns), ff_passives_wcs
  (0.87 ns), ff_hot_low (0.98 ns) and ff_cold_high (0.70 ns). The sense path
  of minimum inverters and one 1 um inverter is too short at the fast
  process, as finding CR8 of the design review states.
- The clock edge reaches the first phase edge in 4.76 ns at ss_hot_low,
  against 3.89 ns at slow_cold, so the slow corner of this driver is hot,
  not cold. That meets the 5 ns budget with 0.24 ns to spare, and no
  sign-off corner holds it.

``doc/failures/clk_driver_crossings.rst`` records these. The rework of the
driver in findings CR7 and CR8 of the design review addresses the first two.


7 Findings
==========

The table below lists what the crossings showed beyond the three sign-off
corners.

.. list-table::
   :header-rows: 1

   * - Block
     - Finding
     - Status
   * - Pump core
     - Least headroom at ff and 1.14 V, 2.853 V at 85 C against 2.917 V at
       slow_cold, 0.103 V above the 2.75 V of pump_headroom; 2.837 V on the
       extracted netlist.
     - met; no sign-off corner holds it
   * - Clock driver
     - Clock edge to phase edge 4.76 ns at ss_hot_low against the 5 ns
       budget.
     - met; no sign-off corner holds it
   * - Clock driver
     - Non-overlap below 1 ns at fast_hot, ff_passives_wcs, ff_hot_low and
       ff_cold_high.
     - missed, first-cut driver
   * - Clock driver
     - sg13_lv terminal pair 1.50 to 1.75 V at every corner.
     - missed, first-cut driver, already pending for the whole rail
   * - Comparator
     - Widest terminal pair 1.291 V at ff_cold_high, and nodes up to 83 mV
       above the local supply at the cold slow corners.
     - met
   * - Divider, filter
     - Setpoint within 1 mV of tt and span at least 307.7 mV across the
       passives' corners.
     - met

8 Not run
=========

- No whole-rail bench was run at a crossing. The only such run is the
  README's rail run at ff, 1.32 V and -40 C.
- Every run is on the schematic, except one run of the pump core's
  extracted netlist at ff_hot_low (section 3).
- No mismatch sample was run.
- The clock driver's rework and the later changes to the comparator and the
  divider are not covered.
