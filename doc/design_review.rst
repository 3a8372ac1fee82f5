==============================
bugle-rail design review table
==============================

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
     - Before enable the photocurrent drags vrail below ground, to -0.62 V
       at tt, and the tap select reads 1.41 V.
     - serious
     - The cell precharge, an sg13_hv NMOS diode from vdd, sources the
       photocurrent and rests the pin at 0.26 to 0.55 V. The benches load
       the pin with a photodiode lit from power-up, junction included.
     - light_start bench rows stress_lv_light_start, stress_hv_light_start
       and well_forward_light_start at every corner; rail and startup
       stress rows over the whole run.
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
     - rail_ctrl loads the code from the 5-bit store input nv_code at every
       reset when nv_valid is high (16 when it is low), and only then lets
       the pump be enabled; serial loading stays for the test search.
     - logic bench (logic_bench): reload after a reset with a stored code
       other than 16, 16 from an unprogrammed store, pump_en held until the
       reload; the fault skip_reload fails it.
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
     - light_start, rail and startup over the whole run
     - light_start worst sg13_lv pair 1.1992, 1.1588 and 1.3115 V, pin at
       0.373, 0.259 and 0.552 V before enable (tt, slow_cold, fast_hot,
       2026-12-27; failure note Light before enable pulls the pin below
       ground)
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

3 Review of the loop, divider and clock driver changes
======================================================

The proposed changes (a lead capacitor from vpump with a blanked half as
fallback, divider compensation matched at code 16, a PMOS-only tap select and
a clock driver with its logic on a local supply) were worked through by hand,
with a behavioural model of the loop (packets fitted to the pump core bench
and the rail's fired share, which reproduces the committed rail's bursts of 2
to 4 fires and 11 to 18 mV) and with ``signoff sim`` runs of single blocks
from scratch decks outside the repository on 2026-12-25 (one branch of phase
gates and bottom-plate drivers into 9.9 pF at every corner and at ff, 1.32 V,
-40 C, the pump core bench with a 0.6 ns phase gap at fast_hot and with one
branch clocked at tt and slow_cold, a five-deep pass path at every corner),
while no whole-rail bench was run, and the table below gives each fault
found.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CR1
     - Lead MIM of 0.45 pF from vpump to vfb (k about 0.1), enable at each
       corner. At the end of the ramp vpump stands 0.20 to 0.23 V above vrail
       (the charging current through 1.5 kOhm), and 0.08 V in regulation.
       vfb's only DC path is the divider (190 kOhm with 4.6 pF, 0.9 us), so
       over the 2 us ramp it forgets that difference, and when the difference
       collapses vfb reads about 15 mV low. The loop then holds the pin 36 to
       50 mV high, decaying with 0.9 us. In the model the rail bench's window
       (3.3 to 6.3 us) reads 16.2, 18.9 and 10.8 mV peak to peak at tt,
       slow_cold and fast_hot (5.0, 4.9 and 8.2 mV once settled) and its mean
       5 to 7 mV high.
     - serious
     - Give the lead a short memory. About 2 pF from vpump to a node held at
       vrail through about 40 kOhm of rppd (0.1 us), and 0.5 pF from that
       node to vfb in place of the same amount of the vrail MIM. Model: one
       fire per decision, window ripple 8.2, 6.3 and 9.2 mV, settled 5.0,
       4.9 and 7.6 mV, overshoot at most 22 mV.
     - rail bench ripple_mv, burst and vout at every corner, with the mean of
       the window's first and last microsecond printed; startup bench.
   * - CR2
     - Blanked half after each fire, from enable. The half after a fired half
       always belongs to the other branch, so while the request stays high
       only one branch fires, once every 40 ns, and the pump's current
       halves. The pump core bench with branch B held at rest gave 2.614 V
       into 54 uA at slow_cold (2.876 V at tt), against the 2.75 V that the
       core must deliver and the 2.65 V that code 31 needs at vpump. In the
       model the settling time at slow_cold grows from 2.06 to 4.57 us
       (about 5.5 us when scaled to the transistors' 2.47 us), and the rail
       bench's window at tt and slow_cold is still on the ramp.
     - serious
     - Build the lead of CR1, not the fallback. Blanking caps the pump at one
       branch in regulation too, so code 31 cannot be held at slow_cold.
     - pump core bench with one branch clocked at slow_cold; rail and startup
       settle_us at slow_cold.
   * - CR3
     - The lead gives one fire per decision, but each fire still carries 3.3
       to 5.8 pC (41 to 72 mV at vpump) from 1.14 to 1.32 V. The model gives
       3.6, 5.0 and 7.3 mV at the pin at 1.14, 1.20 and 1.32 V (tt) and
       8.2 mV at fast_hot, not 2 to 4 mV, so the 5 mV stretch row stays unmet
       at high supply. The 10 mV limit holds.
     - minor
     - None for the limit. Expect 4 to 8 mV. The stretch row needs a smaller
       packet at high supply, which also sets the ripple at no load.
     - rail bench ripple_mv at fast_hot, with burst beside it.
   * - CR4
     - With 0.45 pF of the compensation moved to vpump, the divider bench's
       AC run, which drives vrail alone, reads 1.18 pF over 4.6 pF, a ratio
       of 0.255 above about 1 MHz against 0.333 at DC. That is the pole that
       the AC run covering DR1 must rule out, while the loop sees vpump and
       vrail move together.
     - minor
     - Drive vrail and vpump together in the AC run, and print the lead path
       from vpump alone as its own figure.
     - divider bench AC run.
   * - CR5
     - Matching does not settle a code change. With vfb held at vref by the
       loop, the rail follows a code step with a time constant of R_top
       C_top (573 kOhm and 1.63 pF, 0.93 us now, 0.87 us matched, about
       1.3 us in the trim bench's runs), whatever C_bottom is. In the last 0.6 us of a
       1.5 us search step 28% of the step remains, so the first step (code 16
       to 24, 81 mV) reads 20 to 23 mV short. With 0.87 us a third of the
       untrimmed offsets within 27 mV get a wrong code. A part 20 mV low reads
       1.8 mV above 2.405 V at code 18, although it is 4.8 mV below, and ends
       at code 17, 9.9 mV low. The worst residue is 11.7 mV against the 5 mV
       budgeted.
     - serious
     - Bring the step's time constant (R_bottom C_bottom once matched) to
       0.3 us or less, which leaves at most 5.4 mV. Either about 1 pF on vfb
       with the comparator's input balance cut to match, or a MIM across
       each arm (top arm, tap string, bottom arm, equal RC) so that every tap
       holds its ratio at all frequencies. A string of a third of the
       resistance costs about 20 uA at the supply (38 of the 40 uA quiescent
       limit). Longer steps (4.5 us for the first two) add about 6 us of
       whole-rail transient to each trim case, about 17 CPU-minutes today,
       past the 12-minute budget.
     - divider bench printing the rail's residual 1.5 us after a code step
       from 16 to 24; trim bench at tt and at mismatch seed 1 with each
       step's drift printed.
   * - CR6
     - A capacitor ratio matched at code 16 (R_bottom over R_top 0.501) is 9%
       off at code 0 (0.553) and at code 31 (0.455), so the AC ratio there is
       6.3% low and 6.7% high, with the divider's 0.9 us doublet. The model
       gives an overshoot of 61 to 77 mV after enable at code 0 (2.7 to 3.4%
       of 2.25 V) and a tail from -36 to -5 mV over 2.3 to 4.3 us at code 31,
       so the rail bench's window reads 19 to 24 mV at those codes.
     - minor
     - Compensate each arm as in CR5, which holds at every code, or state the
       codes over which the rail settles inside the bench.
     - divider bench AC ratio at codes 0, 16 and 31; one rail run at code 31
       at slow_cold.
   * - CR7
     - Bottom-plate drivers on vdd at fast_hot, whose 1.32 V supply is the
       sg13_lv limit. Phase gates on a supply 80 mV below vdd driving the
       first cut's drivers on vdd into 9.9 pF kicked pre1 to 1.336 V and
       pre2 to 1.342 V. With pre1 and pre2 also on the local supply the
       output stage still drove the phase to 1.3228 V and to -1.4 mV (final
       NMOS and PMOS drain to source 1.3228 and 1.322 V), to 1.3235 V at ff,
       1.32 V, -40 C, and to 1.3227 V with 94 pF of MIM on vdd. Its kickback
       lifted vdd itself up to 0.9 mV above the 1.32 V source (0.4 mV with
       the MIM), and the phase-sense inverters' gates see the same
       overshoot.
     - serious
     - Keep every sg13_lv node on the local supply. Make the final
       bottom-plate stages and the first sense stage of each phase sg13_hv
       devices (3.3 V), sized for 60 ohm at slow_cold. They are placed in
       the pump core, so that the clock driver stays all sg13_lv. Keep the
       MIM on vdd, which holds vdd at or below its source.
     - clock driver block bench vmax_lv at fast_hot and at ff, 1.32 V, -40 C
       from 5 ps steps at edges, with the device named; rail and startup
       stress_lv.
   * - CR8
     - Sensing each phase through minimum inverters alone makes the
       non-overlap 0.99 ns at tt, 1.36 ns at slow_cold, 0.63 ns at fast_hot
       and 0.59 ns at ff, 1.32 V, -40 C between 50% points, with grounded
       9.9 pF loads that give the slowest edges. That is below the 1 to 3 ns
       for which the pump core is designed. The pump core bench at fast_hot
       with a 0.6 ns gap gave a reverse share of 0.042 against 0.028 at 2 ns
       (at most 0.05), 3.251 V against 3.301 V and 41.5% against 44.4%
       efficiency.
     - minor
     - Add an inverter into a MIM of about 0.4 ns at fast_hot to each sense
       path, which keeps slow_cold near 2.2 ns, inside 3 ns. Measure again
       with the final stages of CR7.
     - clock driver block bench non-overlap at slow_cold, fast_hot and ff,
       1.32 V, -40 C; pump core bench reverse_share.

No fault was found in the PMOS-only tap select, whose five-deep path at the
taps' 0.75 to 0.85 V measured 20 to 30 kOhm at tt, 25 to 47 kOhm at slow_cold
and 16 to 22 kOhm at fast_hot, the same as the transmission gates whose NMOS
is already off there, opening only below about 0.6 V during the ramp when
vfb follows its capacitors, nor in the lead's shift of the mean over supply,
5 mV from 1.14 to 1.32 V in the model against the 8 mV budgeted.

4 Results of the covering runs for CR1 to CR6
=============================================

The pump lead of CR1, the arm compensation of CR5 and the PMOS-only tap select
were built; the blanked half of CR2 was not. The table below gives the figure
of each covering run of section 3 that exists so far. The rail, startup and
divider figures come from ``signoff sim signoff/bugle_rail.toml BENCH --corner
CORNER`` on 2026-12-25 (schematic, pump core with its stage capacitors split
into halves; rail 6.3 us, window of its last 30 fired halves); the code 31 run
is the slow_cold rail deck that ``signoff sim`` wrote, with the code's sources
set to 31 and run by ngspice alone.

.. list-table::
   :header-rows: 1
   :widths: 8 42 50

   * - Item
     - Run
     - Result
   * - CR1
     - rail and startup at each corner; rail at tt, 1.14 and 1.32 V
     - one fire per decision at every corner (burst 1); ripple 6.07, 4.33
       and 7.82 mV, window drift -0.25, -0.63 and 0.24 mV, output 2.4024,
       2.4009 and 2.4021 V (tt, slow_cold, fast_hot); output 2.4014 V at
       1.14 V and 2.4044 V at 1.32 V; startup settled in 1.86, 2.28 and
       1.37 us with burst 1 at each corner
   * - CR2
     - rail settling at slow_cold
     - not built; 2.48 us with both branches
   * - CR3
     - rail at fast_hot
     - 7.82 mV with burst 1, vpump step per fire about 55 mV; the 5 mV
       stretch is unmet at tt and fast_hot
   * - CR4
     - divider AC run, vrail and vpump together, lead alone
     - ratio at code 16 within 3.1% of DC up to 100 MHz at every corner;
       lead alone 0.031 to 0.041 at 1 MHz and 0.108 to 0.119 at 10 MHz
   * - CR5
     - divider code step 16 to 24
     - time constant 0.155, 0.159 and 0.125 us; 0.02 to 0.10 mV left
       1.5 us after the step; the trim bench was not run
   * - CR6
     - divider AC run at codes 0 and 31; rail at code 31, slow_cold
     - AC ratio down to 0.925 of DC at code 0 and up to 1.090 at code 31,
       with the step's 0.13 to 0.16 us; rail at code 31, slow_cold: output
       2.5614 V against the divider's 2.5613 V, 8.6 mV of overshoot at
       3.47 us, settled in 2.92 us, ripple 2.56 mV and drift 0.35 mV over
       its last 30 fired halves

5 Findings of the review of the first cut
=========================================

The first cut of the whole rail was read and rerun at tt and fast_hot, and
the findings R4 to R11 below came out of its waveforms and netlists. The
table below gives each finding, what was done and the run that shows it.
Whole-rail runs are ``signoff sim signoff/bugle_rail.toml BENCH --corner
CORNER`` on 2026-12-25 unless the row names another.

.. list-table::
   :header-rows: 1
   :widths: 6 30 32 32

   * - Item
     - Finding
     - Change
     - Run and result
   * - R4
     - The rail bench costs 17 to 21 CPU-minutes a corner (about 370 PSP
       devices, 24 accepted time points a ns), which keeps trim, mismatch
       and extracted runs out of CI.
     - The clock driver went from 145 to 102 PSP devices and the tap select
       from 124 to 62. Every whole-rail bench runs at reltol 1e-4, since a
       trim case at 1e-3 stopped on the CI machine, and at trtol 7 with
       xtrtol set, since rail_ctrl's XSPICE devices make ngspice cut trtol
       to 1 otherwise. The trim bench's crossing runs start from the
       search's last state.
     - ``doc/bench_cost.rst``: rail at tt 1279 s before, 1104 s after the
       rework at reltol 1e-4; 145,073 accepted points at trtol 1 and 82,103
       at trtol 7 (2026-12-26). The CI run of fa29e44 took 469 CPU-minutes
       on a machine 2.1 times slower than the earlier one, about 223 there;
       the 6-minute target for the rail bench and the 200 CPU-minutes of a
       CI run are not met.
   * - R5
     - At looser tolerances the time step stalls near enable at the first
       stage's isolation-box diode, and without it at node vdd.
     - Cause found: the kit's p-well diode has no capacitance on its inner
       node, and the stop needs trtol 7; with trtol 1 the benches run
       through at reltol 1e-3 (``doc/failures/loose_tolerance_stall.rst``).
       No cure in the circuit: the diode is the kit's model inside the drawn
       pump core.
     - Rail at reltol 1e-3 and trtol 1 ran through at every corner; with
       trtol 7 it stopped at 0.47 us (fast_hot) and 0.90 us (slow_cold).
       At reltol 1e-4 and trtol 7 every whole-rail bench ran through at
       every corner in the CI runs of fa29e44 and 30ab088 (2026-12-26).
   * - R6
     - Ripple comes from bursts of two fires every 160 to 200 ns, because
       vrail lags vpump by the filter.
     - A lead from vpump into vfb (1.95 pF into a node held at vrail by
       40 kOhm, 0.12 pF from there into vfb), so that the comparator sees
       each packet as it lands (section 4, CR1).
     - Rail bench, extracted pump core: longest burst 1 at every corner;
       ripple 4.28, 3.44 and 7.06 mV (tt, slow_cold, fast_hot) against
       10 mV; on the schematic 6.07, 4.33 and 7.82 mV
       (``doc/ripple_runs.rst``). The 5 mV stretch is missed at fast_hot.
   * - R7
     - The 3 us ripple window was not settled: vrail crept about 1 mV per us.
     - Per-arm MIM compensation of the divider (a code step's time constant
       0.13 to 0.16 us); the rail bench takes its window back from the end
       until it holds 30 fired halves and prints its drift.
     - Rail bench, extracted pump core: window 2.37, 1.69 and 2.81 us, drift
       -0.03, 0.28 and -0.12 mV (tt, slow_cold, fast_hot).
   * - R8
     - At light load the ripple is set by the packet alone.
     - The idle bench prints the pin's step per fire and the fire interval
       over its last three fires. The packet was not made smaller: it is set
       by the drawn pump core.
     - Idle bench, schematic: 14.4 mV per fire every 1.56 us at tt, 20.0 mV
       every 1.70 us at fast_hot (``doc/ripple_runs.rst``).
   * - R9
     - The clock driver's long-channel inverters kick their small output
       nodes to 1.94 V at fast_hot.
     - Clock driver reworked: static logic on a local supply below vdd, no
       long-channel stage, sg13_hv level shifters, pre-drivers,
       bottom-plate and phase-sense stages in the cell phase_driver; the
       rail and idle benches ramp their supply, which the new driver's
       operating point needs (``doc/failures/rail_operating_point.rst``).
     - Worst sg13_lv pair 1.201, 1.155 and 1.3202 V (tt, slow_cold,
       fast_hot, rail, schematic, before the pump lead); the driver's own
       1.165, 1.121 and 1.278 V. At fast_hot vdd itself rises 0.2 mV above
       its 1.32 V source and the divider's code inverters sit across it:
       unmet and pending. Efficiency fell about 10 points with the rework
       (``doc/failures/clk_driver_stress.rst``).
   * - R10
     - The trim rows ran outside CI; one case cost 43 CPU-minutes.
     - The trim bench is the command bench trim of
       ``signoff/bugle_rail.toml``: search from charged capacitors with
       the code stepped in one run, then one run per temperature with the
       supply stepped in it; steps of 0.65 to 1.0 us after the divider's
       arm compensation, reltol 1e-3 (``doc/trim.rst``).
     - Sign-off run of CI on commit 52bbfcd: code 16 at each corner, error
       3.45, 2.85 and 4.06 mV (tt, slow_cold, fast_hot), 3.5 to 9.1 mV over
       the five mismatch samples (codes 15 to 17), against 25 mV; 840 to
       870 s of CPU a case, over the 12-minute budget.
   * - R11
     - Magic extracts no isolation box, and signoff refuses its netlist for
       the pump core.
     - ``make layout`` writes the project's own extracted netlist: Magic's
       devices and wiring capacitance with each isolation box measured and
       traced on the GDS (``doc/pump_core_layout.rst``). The whole-rail
       benches simulate it in place of the pump core's schematic.
     - ``signoff run signoff/pump_core.toml`` in CI: DRC clean, netgen match,
       pump_headroom 3.056, 2.890 and 3.283 V extracted against 3.070, 2.917
       and 3.302 V on the schematic; signoff's own LVS check stays a tool
       row.


6 Review of the rail's rest state
=================================

A grounded clamp (an sg13_hv NMOS from vrail to vss, gated by not en) was
reviewed while its first run was made, by working cases through it by hand
and simulating them on the schematic pump core in plain ngspice. The review
proposed a pull-up from vdd in its place, and the precharge diode from vdd
was built. The table below gives the findings.

.. list-table::
   :header-rows: 1
   :widths: 6 36 10 24 24

   * - Item
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - P1
     - en falling at fast_hot: the clamp draws 3.4 mA and takes vrail to
       0.1 V in 172 ns; vfb floats to -86 mV and the tap select reads
       1.406 V.
     - serious
     - The precharge diode is off above vdd less a threshold and never
       discharges the rail.
     - by design; no bench drops en
   * - P2
     - A 10 ns supply ramp with the light on: the code pins reach vdd while
       the pin is still below ground; 1.44 V for about 50 ns.
     - serious
     - None here: the supply must ramp in 0.1 us or more. Gates of the tap
       select on vcode would cut it.
     - copy of light_start with a 10 ns ramp, 1.4171 V at fast_hot; pending
   * - P3
     - The clamp would discharge the charged start of the trim crossing
       runs while rail_ctrl holds en low, 660 mV of error.
     - serious
     - The precharge diode is off at a charged rail.
     - trim bench in CI
   * - P4
     - After en falls the pump's storage nodes stay at 2.45 V while vwell
       follows vpump down: xmpk 0.47 to 0.65 V forward, 0.6 us after the
       clamp emptied the rail. The precharge diode's slower fall was not
       run.
     - serious
     - Not mended here: the pump core is unchanged.
     - pending
   * - P5
     - With the supply off the pin sits at -0.43 to -0.61 V, and an n+
       junction on the pin conducts part of the photocurrent.
     - minor
     - None can be powered from a supply that is off; stated as a limit.
     - failure note, section 5
   * - P6
     - The supply collapsing with the rail at 2.3 V forward-biases the tap
       select's p+ to its vcode well by 0.59 V.
     - minor
     - Not mended here.
     - pending
   * - P7
     - The model's clamp was a fixed resistance at any supply.
     - minor
     - The model's precharge diode follows vdd; its two values are set
       from the light_start bench at tt.
     - model_agreement at every corner
   * - P8
     - light_start costs about 4 CPU-minutes a run.
     - minor
     - Kept: it is the case's own row at every corner, at 0.8 us.
     - CPU table of the README

