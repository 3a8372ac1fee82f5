# bugle-rail

bugle-rail is a trimmable charge-pump bias rail on IHP SG13G2. From the 1.2 V
core supply it makes a 2.40 V rail for the photodiode of an optical-link
receiver, with low ripple at the pin, because the TIA sees every millivolt of
it. A two-branch NCP2 pump with a modified PGI-1 output stage lifts the supply
to about three times its value, a StrongARM comparator gates the pump clock
half period by half period, and an RC pi filter cleans the output. A 5-bit tap
code on the feedback divider trims the output at test.

## 1 Design

The figure below shows the signal path. Each block is one hand-written SPICE
subcircuit in `spice/`; `spice/bugle_rail.spice` only connects them.

```
               clk 25 MHz
                   |
          +--------v-------+ +--------------+ a1 a2 b1 b2 +----------------+         +-------------+
  en ---->|   clk_driver   |-| phase_driver |------------>|   pump_core    |--vpump->|   filter    |--vrail--+--> photodiode
          | (sg13_lv, on   | |  (sg13_hv)   |             | (sg13_hv, MIM) |    |    | (rppd, MIM) |         |    50 uA, 0.5 pF
          |  local supply) | +--------------+             +----------------+    |    +-------------+         |
          +---^--------+---+                                                    | lead                     |
      pump_req|        |cmp_clk                                                 |                          |
          +---+--------v---+                +------------------+                |                          |
          |   comparator   |<-----vfb-------|     divider      |<---------------+--------------------------+
          |  (StrongARM)   |                | (rppd, MIM arms, |
          +-------^--------+                |  32-tap select)  |<---- trim[4:0]
                  |                         +------------------+
             vref 0.8 V
```

The blocks are listed in the table below.

| Block | Devices | Function |
|---|---|---|
| clk_driver | sg13_lv, rppd, cap_cmim | Static gating logic on an RC-filtered local supply below vdd: comparator evaluate pulse after each clock edge, two gated non-overlapping phase pairs |
| phase_driver | sg13_hv, cap_cmim | Clock input inverter and enable level shifter from the pins, pre-drivers and bottom-plate stages of the four phases, phase sense for the non-overlap, supply decoupling |
| pump_core | sg13_hv, cap_cmim | Two antiphase branches of NCP2 stages 1 and 2 with the PGI-1 output stage; isolated NMOS with switched p-wells on a selected well supply; drawn and extracted |
| comparator | sg13_lv, rppd, cap_cmim | StrongARM with buffered set and clear into an output latch, on a local supply below vdd; reference input balanced to the divider's impedance |
| divider | rppd, cap_cmim, sg13_lv, sg13_hv | Ratio 3 at code 16, 32 taps from 2.25 to 2.56 V in 10 mV steps, a MIM across each arm, PMOS tap select on a filtered local supply, and a lead from vpump so that the comparator sees each packet as it lands |
| filter | rppd, cap_cmim | 80 pF reservoir, 1.5 kOhm series arm, 160 pF at the pin |

## 2 Ports

The top-level subcircuit `bugle_rail` has the ports below.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.14 to 1.32 V core supply |
| clk | input | 25 MHz clock |
| en | input | Enables the pump; low leaves both branches at rest |
| vref | input | 0.8 V reference |
| trim4 .. trim0 | input | Divider code, 16 nominal |
| vrail | output | Trimmed 2.40 V rail |
| vpump, pump_req | output | Pump output before the filter, and the comparator's request |

## 3 Results

Every whole-rail figure below simulates the drawn pump core's extracted
netlist with the other blocks as schematics, with the kit's models at the
three corners of the specification: tt (1.20 V, 27 C), slow_cold (ss,
1.14 V, -40 C, rppd wcs, MIM bcs) and fast_hot (ff, 1.32 V, 85 C, rppd and
MIM bcs). They come from the sign-off run of CI on a clean clone of commit
52bbfcd on 2026-12-25 (`signoff run signoff/bugle_rail.toml`), unless a
table names another run. The rail bench runs 6.3 us with enable at 0.3 us,
code 16 and 50 uA, and measures over a window that runs back from its end
until it holds 30 fired halves. The table below gives its figures.

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| Output, untrimmed (regulate, regulate_typical) | 2.25 to 2.55 V | 2.4026 V | 2.3997 V | 2.4039 V | met |
| Ripple at the pin, peak to peak | 10 mV (stretch 5 mV) | 5.00 mV | 4.48 mV | 6.19 mV | met; stretch missed at fast_hot |
| Window, its drift | none | 2.27 us, +0.09 mV | 1.57 us, +0.20 mV | 2.83 us, -0.20 mV | printed |
| Longest burst, fired share | none | 1, 0.265 | 1, 0.385 | 1, 0.213 | printed |
| Settling to 2% after enable | 6 us | 2.22 us | 2.87 us | 1.72 us | met |
| sg13_hv terminal pair | 3.3 V | 2.304 V | 2.160 V | 2.360 V | met |
| sg13_lv terminal pair | 1.32 V | 1.2023 V | 1.1600 V | 1.3210 V | unmet at fast_hot, pending |
| Isolation-well forward bias (own row) | 0.3 V | 0.241 V | 0.190 V | 0.263 V | met |
| Efficiency at 50 uA | 30% (stretch 50% at tt) | 36.3% | 36.7% | 32.4% | met, stretch missed |
| Supply current at 50 uA | none | 276 uA | 287 uA | 281 uA | printed |

The rail bench of the same design with every block as a schematic (`signoff
sim signoff/bugle_rail.toml rail --corner CORNER --schematic`, 2026-12-25)
is set beside the extracted pump core in the table below.

| Figure | tt, schematic | tt, extracted | slow_cold, schematic | slow_cold, extracted | fast_hot, schematic | fast_hot, extracted |
|---|---|---|---|---|---|---|
| Output | 2.4031 V | 2.4026 V | 2.4001 V | 2.3997 V | 2.4041 V | 2.4039 V |
| Ripple | 5.77 mV | 5.00 mV | 3.94 mV | 4.48 mV | 7.66 mV | 6.19 mV |
| Window drift | -1.13 mV | +0.09 mV | -0.22 mV | +0.20 mV | -0.39 mV | -0.20 mV |
| Efficiency | 37.8% | 36.3% | 38.2% | 36.7% | 32.6% | 32.4% |
| Settling | 2.20 us | 2.22 us | 2.77 us | 2.87 us | 1.72 us | 1.72 us |
| sg13_lv pair | 1.2024 V | 1.2023 V | 1.1599 V | 1.1600 V | 1.3210 V | 1.3210 V |

The schematic run at tt drifted -1.13 mV over its window, just over the
1 mV that marks a settled window; the others are within it.

The table below gives the other benches of the same sign-off run. Startup
ramps the supply in 1 us with en high; idle runs 7 us at no load from charged
capacitors and takes its figures over its last three fires; step starts from
charged capacitors, settles 1.8 us at 50 uA, drops the photocurrent to 5 uA
for 0.3 us and measures the output 0.3 to 0.7 us after it returns.

| Bench | Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|---|
| startup | settle_power_up | 6 us | 2.08 us | 2.79 us | 1.49 us | met |
| startup | stress_hv_power_up | 3.3 V | 2.309 V | 2.158 V | 2.361 V | met |
| startup | stress_lv_power_up | 1.32 V | 1.2007 V | 1.1555 V | 1.3210 V | unmet at fast_hot, pending |
| startup | well_forward_power_up (own row) | 0.3 V | 0.123 V | 0.106 V | 0.158 V | met |
| idle | quiescent | 40 uA | 54.2 uA | - | - | unmet, pending |
| idle | pin step per fire, fire interval | none | 13.7 mV, 1.52 us | - | - | printed |
| step | load_step_recovery (own row) | -5 to 5 mV | +4.01 mV | +2.52 mV | +1.48 mV | met |
| step | rise at 5 uA, dip on return | none | 25.5, 13.5 mV | 24.3, 16.9 mV | 20.4, 11.9 mV | printed |
| noise (.noise, estimate) | noise_estimate | none | 5.07 uV | 4.72 uV | 5.82 uV | printed |
| divider | divider_setpoint (own row) | 2.395 to 2.405 V | 2.4001 V | 2.4002 V | 2.3999 V | met |
| divider | divider_step_down, divider_step_up (own rows) | 8 to 12 mV | 10.05, 10.14 mV | 10.02, 10.11 mV | 10.11, 10.16 mV | met |
| divider | divider_span (own row) | 300 mV | 312.8 mV | 312.0 mV | 314.1 mV | met |

The trim bench runs the production trim on the whole rail: the search at
27 C and 1.2 V from charged capacitors with the code stepped inside one run,
then one run at -40 C and one at 85 C with the supply stepped from 1.14 to
1.32 V inside each. The table below gives its cases from the same sign-off
run; error_mv is the worst of the four crossings.

| Case | Code | Untrimmed | 1.14 V, -40 C | 1.32 V, -40 C | 1.14 V, 85 C | 1.32 V, 85 C | error_mv (limit 25 mV) |
|---|---|---|---|---|---|---|---|
| tt | 16 | +2.0 mV | 1.0 mV | 3.5 mV | 1.4 mV | 2.8 mV | 3.5 mV |
| slow_cold | 16 | +2.6 mV | 2.9 mV | 2.3 mV | 0.3 mV | 2.3 mV | 2.9 mV |
| fast_hot | 16 | +1.6 mV | 0.1 mV | 4.1 mV | 0.0 mV | 3.3 mV | 4.1 mV |
| tt, sample 1 | 17 | -13.6 mV | 4.9 mV | 3.2 mV | 9.1 mV | 0.1 mV | 9.1 mV |
| tt, sample 2 | 15 | +8.4 mV | 3.5 mV | 2.8 mV | 0.4 mV | 0.3 mV | 3.5 mV |
| tt, sample 3 | 17 | -10.6 mV | 0.1 mV | 3.0 mV | 3.6 mV | 0.2 mV | 3.6 mV |
| tt, sample 4 | 15 | +6.6 mV | 7.3 mV | 3.0 mV | 7.3 mV | 2.2 mV | 7.3 mV |
| tt, sample 5 | 16 | -4.0 mV | 5.4 mV | 2.6 mV | 4.8 mV | 3.2 mV | 5.4 mV |

All eight cases meet trim_accuracy and trim_accuracy_mismatch. The untrimmed
spread over the five samples, three sigma about their mean, is printed by
the stretch row untrimmed_spread: 29.8 mV (samples from -13.6 to +8.4 mV).

The pump core is signed off on its own in `signoff/pump_core.toml`
(`doc/pump_core_layout.rst`). The table below gives its figures from
`signoff run signoff/pump_core.toml` and `signoff sim signoff/pump_core.toml
pump --corner CORNER --schematic` of 2026-12-25; the row at 1.14 V is from
`signoff run signoff/pump_core.toml --only spec` the same day.

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| pump_headroom, extracted | 2.75 V | 3.056 V | 2.890 V | 3.283 V | met |
| pump_headroom, schematic | 2.75 V | 3.070 V | 2.917 V | 3.302 V | met |
| pump_headroom_low_supply at 1.14 V, extracted (own row) | 2.75 V | 2.915 V (least of tt and slow_cold) | | 2.837 V | met |
| DRC, kit's KLayout decks | 0 | 0 | | | met |
| LVS, Magic and netgen (own row netgen_match) | match | match | | | met |
| LVS, signoff's check | match | cannot read an isolbox | | | open, tool row |
| LU.b reach (own row) | 20 um | 11.15 um | | | met |

The model bench fits the real-number model from block decks at each corner
and compares its 2% settling time after enable with a whole-rail transient
of its own (`signoff sim signoff/bugle_rail.toml model --corner CORNER`,
2026-12-25, not yet in a sign-off run): model_agreement reads 0.128, 0.056
and 0.068 us at tt, slow_cold and fast_hot against the 0.6 us limit
(`doc/model.rst`).

Four planted faults run in CI. `tests/faults/swapped_divider_halves.patch`
swaps the halves of the tap select, so code 16 takes the top tap, and fails
divider_setpoint; `tests/faults/swapped_comparator_inputs.patch` swaps the
comparator's inputs at the top level and fails load_step_recovery (in a
patched copy at tt, `signoff sim`, 2026-12-25, the recovery read -160 mV
and the output 2.12 V before the step); `tests/faults/shared_gate_track.patch`
joins the output-switch gates of both branches in the layout and fails the
netgen match of the pump core; `tests/faults/divider_bottom_length.patch`
types one length of the divider's bottom arm with two digits swapped, moves
the model's fitted divider ratio and its output, and fails divider_setpoint
(`doc/model.rst`).

The table below gives the CPU time of each bench at one corner, from
`signoff sim` runs of 2026-12-25 under `/usr/bin/time` (user seconds; the
trim cases from the bench's own log in CI), and the runs that one CI run
makes. `doc/bench_cost.rst` gives the accepted time points and the runs
before the changes.

| Bench | Reltol | CPU a run | Runs in CI | CPU-minutes in CI |
|---|---|---|---|---|
| rail (6.3 us) | 1e-4 | 826 to 984 s (was 1191 to 1279 s) | 3 | 45 |
| startup (5 us) | 1e-3 | 381 s at tt (was 701 s at 1e-4) | 3 | 20 |
| idle (7 us) | 1e-3 | 399 s (was 713 s at 1e-4) | 1 | 7 |
| step (3.2 us) | 1e-4 | not run alone; 348 to 468 s for its 2.6 us form | 3, and 3 for its fault | about 54 |
| trim (one case, about 10.8 us) | 1e-3 | 840 to 870 s | 8 | 115 |
| divider, noise | 1e-4 | 1 to 11 s | 3 each, and 3 for its fault | 1 |
| pump (pump core) | 1e-4 | 43 to 51 s | 6 | 5 |
| model (block decks, Icarus, whole rail to settling) | 1e-4 blocks, 1e-3 rail | 367 to 482 s | 3 | 21 |

The whole CI run on a clean clone of commit 52bbfcd took 229 CPU-minutes
(35 minutes of wall time on 8 cores), above the 200 aimed at: the trim cases and
the rail bench miss their budgets of 12 and 6 CPU-minutes, and the step
bench had to return to reltol 1e-4. In the CI run on commit 52bbfcd, on 8 cores, the specification check of `signoff/bugle_rail.toml` took 1721 s of wall time.

## 4 Use

Two commands set up and run the main job and the tests on a fresh machine:

```
python3 -m pip install -r requirements.txt && make sim
make test
```

`make sim` runs the whole-rail transient at the typical corner; `make sim
CORNER=ss` and `make sim CORNER=ff` take the slow and fast corners, and `MC=1`
adds the fixed-seed mismatch samples. `make trim` runs the production trim
search at 27 C and 1.2 V and the four supply and temperature crossings at the
tt corner, as the bench trim of `signoff/bugle_rail.toml`; `make trim MC=1`
adds the five mismatch samples. `make probes` regenerates
`benches/probes.inc`, the generated list of nets that the stress measurement
needs, after a change of the circuit's nets. `make layout` draws the pump
core and writes its GDS and extracted netlist under `build/layout`
(`doc/pump_core_layout.rst`), which the whole-rail benches simulate; `make
lvs` matches that netlist with the schematic in netgen, and `make picture`
redraws `doc/pump_core_layout.png`. `make crossings` runs each block's
shortest bench at the corner crossings of `benches/crossings.toml`, outside
CI (`doc/crossings.rst`). `make model` fits the real-number model
`model/bugle_rail_model.sv` from block simulations at tt, runs it in Icarus
Verilog and compares its settling time with the transistors', as the bench
model of `signoff/bugle_rail.toml`; `make model_trim` and `make
model_startup` run the model's long records outside CI (`doc/model.rst`).
`make logic` runs rail_ctrl's self-checking bench and its reset test in
Icarus Verilog around the model, `make flow` takes rail_ctrl through the kit's
stock OpenROAD flow at the slow and fast libraries (`doc/logic.rst`), and
`make cosim` compiles rail_ctrl for ngspice's d_cosim, in which the rail,
startup and idle benches run it. `make supply_sweep` runs the rail bench at
four supplies at tt and records its figures in
`doc/records/supply_sweep.csv`, and `make datasheet` builds
`doc/datasheet.md` and its curves from the last sign-off run in
`build/signoff` and that record.

The project needs `signoff`, the sign-off command installed on this machine,
ngspice 45 with libngspice and d_cosim, KLayout 0.30 (with its Python
module), Magic, netgen, Icarus Verilog 13, Yosys, OpenROAD with the
OpenROAD flow scripts under `$FLOW_HOME`, all of which come with the
machine, and the IHP SG13G2 kit under `$PDK_ROOT`. Python needs numpy,
pytest, klayout and matplotlib (`requirements.txt`). `signoff run
signoff/bugle_rail.toml` runs every bench at every
corner and judges each figure against the specification's limits in
`signoff/bugle_rail.limits.toml`; `signoff run signoff/pump_core.toml` does
the same for the drawn pump core, with DRC, LVS and extraction. The last
line of its output is the verdict, and only SIGNOFF PASS is signed off;
SIGNOFF OPEN means that every failing item is on the pending list
`signoff/pending`, which CI prints. `.ci/run` installs what it uses, runs
`make test`, builds the layout with `make layout` and the logic image with
`make cosim`, and runs `signoff run` on every configuration in `signoff/`.

## 5 Open items

Every failing item of the sign-off stands on the pending list
`signoff/pending`, which CI prints, so that the check ends OPEN. The unmet
rows were the sg13_lv stress at fast_hot, where a code inverter of the
divider across the 1.32 V supply read 1 mV past it, and the quiescent
current, which the reworked clock driver raised from about 20 to 54 uA.
Single-bench runs of 2026-12-25 meet both now (1.3188 V at fast_hot,
32.8 uA at tt; `doc/failures/divider_code_stress.rst`,
`doc/failures/clk_driver_quiescent.rst`); a whole sign-off run has not
been made with them. The clock driver also misses
its own rows at the crossings outside the sign-off corners
(`doc/failures/clk_driver_crossings.rst`), and since the quiescent fix its
block bench misses the least non-overlap gap and the first-edge sg13_lv
stress at the fast corners (`doc/failures/clk_driver_quiescent.rst`,
section 5).
The negative companion rail is not built yet. signoff's
own LVS check cannot read an isolation box, so its item for the pump core
stands on the list as a tool fault, with the own netgen row in its place.

## 6 Documents

The design review's findings and their coverage are in
`doc/design_review.rst`, including the review of the first cut (R4 to R11).
Each design failure met so far has a short note in `doc/failures/`. The
block benches' results are in `doc/pump_core_bench.rst`,
`doc/divider_bench.rst` and `doc/crossings.rst`; the ripple runs in
`doc/ripple_runs.rst`, the trim runs in `doc/trim.rst`, the model, its fit
and its records in `doc/model.rst`, rail_ctrl, its benches and its flow in
`doc/logic.rst`, the datasheet in `doc/datasheet.md`, the cost of the
benches in `doc/bench_cost.rst`, and the pump core's floorplan, extraction
and layout results in `doc/pump_core_layout.rst`. The design follows High
Efficiency MOS Charge Pumps Based on Exponential-Gain Structure With Pumping
Gain Increase Circuits (Section II.A) for the output stage.
