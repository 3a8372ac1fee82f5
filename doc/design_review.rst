=============================
bugle-rail design review table
=============================

1 Findings
==========

The plan was reviewed before design by working concrete cases through it at
the worst corner, with no SPICE run. A second reading later added R1 to R3.
The table below gives each finding, its failing case, severity, the fix (or
the reason for none) and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - fast_hot, 50 uA: the divider tap's pole (0.13 to 0.53 us) and a
       decision that gates the packet a half period later make the pump fire
       in bursts, with 14 to 200 mV of ripple.
     - serious
     - Divider compensated by a MIM from vrail to vfb; each decision gates the
       transfer that starts at the same clock edge; two antiphase branches.
     - rail bench ripple_mv at fast_hot with burst printed beside it; divider
       bench AC run (no pole below 10 MHz).
   * - DR2
     - One fire cycle: the output switch's bootstrapped gate falls by less
       than its source, so it conducts backwards in the rest half.
     - serious
     - An NMOS ties the output switch's gate to the last pump node in the
       rest half (see R2 for the form it took).
     - pump_core block bench reverse_share at slow_cold and fast_hot.
   * - DR3
     - slow_cold, cap bcs: one auxiliary node lifts the output gate only
       0.38 V over its source, so the output stage loses a threshold.
     - serious
     - Full PGI-1 output stage: auxiliary node drives the last NCP2 switch,
       the storage node is charged from it through a PMOS diode; 7 pF stages;
       2.75 V into 54 uA required.
     - pump_core block bench vpump_v and overdrive figures at slow_cold and
       fast_hot.
   * - DR4
     - Steady regulation at fast_hot: with static well ties gate to bulk
       reaches 3.1 to 4.5 V.
     - serious
     - Each switch's isolated p-well is switched to its lower channel
       terminal by two cross-coupled isolated NMOS.
     - rail and startup benches vmax_hv_v at every corner, with the device
       that sets it.
   * - DR5
     - 1.32 V supply: lightly loaded sg13_lv nodes are kicked 20 to 70 mV
       above vdd.
     - serious
     - Every sg13_lv node designed for 20 mV of margin; a local supply about
       80 mV below vdd for the comparator and the clock logic where that is
       not met.
     - rail and startup benches vmax_lv_v at fast_hot; one run at ff, 1.32 V,
       -40 C outside CI.
   * - DR6
     - Before enable an ideal 50 uA sink drags vrail to about -0.75 V.
     - serious
     - The bench load falls to zero below 0.3 V, as a biased photodiode does.
     - stress figures over the pre-enable interval; settle_us from the real
       pre-enable level.
   * - DR7
     - The limit cycle's shift of the mean over supply was not budgeted.
     - serious
     - Compensation from vrail; 8 mV budgeted for the shift.
     - trim bench error at each crossing, printed separately.
   * - DR8
     - 72 whole-circuit transients for trim would pass 30 minutes of CI.
     - serious
     - Three transients a trim case; faults aimed at short benches; CPU time
       of every bench recorded.
     - README results table (CPU time per bench).
   * - DR9
     - Trim points taken one variable at a time miss the 1.32 V, 85 C
       crossing.
     - minor
     - The trim bench checks the four supply and temperature crossings.
     - trim bench errors at each crossing.
   * - R1
     - The trim code is lost at the first reset after test, so a part with
       2 sigma of comparator offset ships 34 mV off.
     - serious
     - Not built yet: rail_ctrl must load the code from a 5-bit input of the
       chip's non-volatile store at every reset, before enable, and keep
       serial loading for the test search; its bench checks a reset after
       trim.
     - listed as not built in the pending list.
   * - R2
     - The output switch's gate node was pulled to the last pump node in the
       same half period in which it had to be precharged, leaving 0.2 V of
       drive at slow_cold.
     - serious
     - The boosted storage node is separate from the gate: a PMOS diode
       charges the storage node in the rest half, a PMOS passes it to the
       gate in the output half, and the NMOS ties the gate to the last pump
       node in the rest half.
     - pump_core block bench overdrive_out_v at slow_cold.
   * - R3
     - Isolation wells fed through diodes sit a diode drop below the p-wells
       they hold; no row limited the forward bias.
     - serious
     - All isolation wells sit on one well supply, selected with no diode
       drop from vdd (by a PMOS gated by vpump) and from the pumped peak (by
       a PMOS gated by vdd). The worst well forward bias is printed, with
       the own limit of 0.3 V.
     - rail and startup benches well_forward_v, own row well_forward.

2 Results of the covering runs
==============================

The table below gives the figure of each covering run that exists so far. The
rail, startup and idle figures come from ``signoff sim signoff/bugle_rail.toml
BENCH --corner CORNER`` on 2026-12-25 (schematic, 6.3 us rail, 5 us
startup); the pump core and divider figures from their block benches, whose
documents give the runs; the trim figures from one case of the trim bench at
tt on the committed cells.

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - Item
     - Run
     - Result
   * - DR1
     - rail at fast_hot; divider AC
     - ripple 15.8 mV with bursts of 2 (unmet, pending); divider ratio within
       1.4% of DC up to 10 MHz
   * - DR2
     - pump core bench, slow_cold and fast_hot
     - reverse share 0.037 and 0.028 (at most 0.05)
   * - DR3
     - pump core bench, slow_cold and fast_hot
     - 2.916 V into 54 uA at slow_cold; output switch overdrive 0.41 V and
       0.33 V; last NCP2 switch 0.41 V at slow_cold and -0.45 V at fast_hot,
       where the open-loop bench lifts vpump to 3.3 V
   * - DR4
     - rail at each corner
     - worst sg13_hv pair 2.36, 2.22 and 2.71 V (tt, slow_cold, fast_hot)
   * - DR5
     - rail at each corner; ff, 1.32 V, -40 C run
     - worst sg13_lv pair 1.75, 1.65 and 1.94 V, and 1.93 V at ff, 1.32 V,
       -40 C (7 us bench), each set by the clock driver's xm130 (unmet,
       pending)
   * - DR6
     - rail and startup over the whole run
     - no device or well figure is set before enable
   * - DR7, DR9
     - trim bench at tt, one case
     - code 16; errors 0.6 mV (1.14 V, -40 C), 3.1 mV (1.32 V, -40 C),
       1.0 mV (1.14 V, 85 C), 3.2 mV (1.32 V, 85 C); each 1.5 us step ends
       before the rail has settled to a code change
   * - DR8
     - README results table
     - CPU time of every bench from the sign-off run
   * - R3
     - rail and startup, own rows
     - worst well forward bias -0.33 V (rail, tt) and 0.14 V (startup, tt)
