# bugle-rail

bugle-rail is a trimmable charge-pump bias rail on IHP SG13G2. From the 1.2 V
core supply it makes a 2.40 V rail for the photodiode of an optical-link
receiver, with low ripple at the pin, because the TIA sees every millivolt of
it. A two-branch NCP2 pump with a modified PGI-1 output stage lifts the supply
to about three times its value, a StrongARM comparator gates the pump clock
half period by half period, and an RC pi filter cleans the output. A 5-bit tap
code on the feedback divider trims the output at test. A diode from vdd holds
the pin above ground while the pump rests, whatever light falls on the
photodiode.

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
          +---^--------+---+                                                    | lead    vdd --precharge--+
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
| precharge | sg13_hv | NMOS diode from vdd to the pin: sources the photocurrent while the pump rests, so the lit pin stays one threshold below vdd and never below ground; off once the pump lifts the pin above vdd |
| rail_ctrl | SystemVerilog on the kit's standard cells | Two-flop en synchroniser, trim register loaded serially at test and reloaded from the chip's non-volatile store at every reset, pump enable after the reload, ready once the rail first regulates (`logic/rail_ctrl.sv`, `doc/logic.rst`) |
| model | real-number SystemVerilog | The whole rail for Icarus, its parameters fitted from block simulations at each corner (`model/bugle_rail_model.sv`, `doc/model.rst`) |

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
43d8d7b on 2026-12-27 (`signoff run signoff/bugle_rail.toml`, verdict
SIGNOFF PASS, 31 of 31 rows and 4 of 4 faults), unless a table names another
run. Every transient runs at reltol 1e-4 and trtol 7 (bench cost record,
section 9). The rail, startup and idle benches run rail_ctrl in ngspice's d_cosim,
which reloads code 16 from the store and drives en and the code; the trim
bench runs it too and shifts each code of its search in serially. The rail
bench runs 6.3 us with en_in rising at 0.3 us, counts settling from en_in,
and measures over a window that runs back from its end until it holds 30
fired halves. Every whole-rail bench loads the pin with the photodiode
(`benches/photodiode.inc`): 50 uA of photocurrent from power-up, the diode's
own junction with its anode at ground, and 0.5 pF. The table below gives
the rail bench's figures.

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| Output, untrimmed (regulate, regulate_typical) | 2.25 to 2.55 V | 2.4029 V | 2.4004 V | 2.4042 V | met |
| Ripple at the pin, peak to peak | 10 mV (stretch 5 mV) | 4.43 mV | 3.94 mV | 6.34 mV | met; stretch missed at fast_hot |
| Window, its drift | none | 2.33 us, +0.06 mV | 1.61 us, -0.38 mV | 2.85 us, +0.20 mV | printed |
| Longest burst, fired share | none | 1, 0.259 | 1, 0.375 | 1, 0.211 | printed |
| Settling to 2% after en_in | 6 us | 2.10 us | 2.73 us | 1.57 us | met |
| sg13_hv terminal pair | 3.3 V | 2.423 V | 2.415 V | 2.435 V | met |
| sg13_lv terminal pair | 1.32 V | 1.2036 V | 1.1539 V | 1.3117 V | met with 1 ns clock edges |
| Isolation-well forward bias (own row) | 0.3 V | 0.061 V | 0.104 V | 0.067 V | met |
| Efficiency at 50 uA | 30% (stretch 50% at tt) | 39.1% | 39.0% | 35.1% | met, stretch missed |
| Supply current at 50 uA | none | 256 uA | 270 uA | 260 uA | printed |

The sg13_hv pair at every corner is the precharge diode's source to bulk,
with the rail on its source. The sg13_lv pair at fast_hot is set by the
clock driver's window gate (xclk.xm27, drain to source) with 8.3 mV of
margin; the divider's code
inverters, which set 1.321 V before, moved to sg13_hv on a filtered code
supply (`doc/failures/divider_code_stress.rst`), and the clock input became
one sg13_hv inverter with a 250 kOhm bleeder on the logic supply
(`doc/failures/clk_driver_quiescent.rst`).

Light on the photodiode before enable took the pin to -0.62 V at tt, below
ground, and the divider's tap select to 1.41 V. The precharge diode now
sources the photocurrent from vdd while the pump rests and holds the pin at
0.373, 0.259 and 0.552 V before enable (tt, slow_cold, fast_hot), from the
light_start bench, which lights the photodiode from power-up, ramps the
supply in 0.1 us and holds en low until 0.5 us (failure note Light before
enable pulls the pin below ground). The supply must ramp in 0.1 us or more:
a ramp of 10 ns with the light on reads 1.4171 V at fast_hot, listed on the
pending list.

In the rail, startup and light_start benches at the three sign-off corners
the devices stay within the ratings above. The sg13_lv rows are met only with the
benches' clock, 1 ns edges through 100 ohm; a clock with the edges of a
standard-cell buffer kicks clk_n below ground at each falling edge and takes
the clock driver past 1.32 V at fast_hot. At 1.32 V supply the clock driver
exceeds the sg13_lv rating: 1.3224 V in the rail bench at tt, 27 C, across
the b2 phase gate, whose stack node sits 28 mV below ground, and on its
block bench 1.3214 V at fast_hot and 1.3240 V at ff, -40 C. The whole rail
at ff, 1.32 V, -40 C also fails this rating. These misses are on the pending
list (`doc/failures/clk_driver_stress.rst`, section 4).

Every figure holds for the pins driven as the benches drive them: the
supply through 1 ohm; clk, en and the trim pins swinging from vss to the
supply with 1 ns edges through 100 ohm; vref through 100 ohm. The ripple
figures hold at 50 uA with the supply through 1 ohm, and a stiffer supply
gives a larger ripple at fast_hot, still within 10 mV. With no load each
pump packet lands whole on the filter, and the pin steps 13.4 mV per fire
(idle bench, below). The supply ramps from 0 in 0.1 us or more.

The rail bench of an earlier design with every block as a schematic
(`signoff sim signoff/bugle_rail.toml rail --corner CORNER --schematic`,
2026-12-25, before rail_ctrl and the quiescent fix) was set beside the
extracted pump core of the same design, in the sign-off run of commit
52bbfcd, in the table below. The extracted core has not been set beside
the schematic again since.

| Figure | tt, schematic | tt, extracted | slow_cold, schematic | slow_cold, extracted | fast_hot, schematic | fast_hot, extracted |
|---|---|---|---|---|---|---|
| Output | 2.4031 V | 2.4026 V | 2.4001 V | 2.3997 V | 2.4041 V | 2.4039 V |
| Ripple | 5.77 mV | 5.00 mV | 3.94 mV | 4.48 mV | 7.66 mV | 6.19 mV |
| Window drift | -1.13 mV | +0.09 mV | -0.22 mV | +0.20 mV | -0.39 mV | -0.20 mV |
| Efficiency | 37.8% | 36.3% | 38.2% | 36.7% | 32.6% | 32.4% |
| Settling | 2.20 us | 2.22 us | 2.77 us | 2.87 us | 1.72 us | 1.72 us |
| sg13_lv pair | 1.2024 V | 1.2023 V | 1.1599 V | 1.1600 V | 1.3210 V | 1.3210 V |

The table below gives the other benches of the sign-off run of 43d8d7b.
Startup ramps the supply in 1 us with en_in high, the light on and rail_ctrl
held in reset until the ramp ends; light_start is described above; idle
runs 7 us at no load from charged capacitors and takes its figures over its
last three fires; step starts from charged capacitors, settles 1.8 us at
50 uA, drops the photocurrent to 5 uA for 0.3 us and measures the output
0.3 to 0.7 us after it returns. The two
loop-sign benches ramp the supply with the output started 100 mV below its
setpoint at 50 uA, or 50 mV above it with no load, and count the fired
halves from 0.3 us to 0.5 us (bench cost record, section 12).

| Bench | Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|---|
| startup | settle_power_up, from the end of the ramp | 6 us | 2.16 us | 2.79 us | 1.62 us | met |
| startup | stress_hv_power_up | 3.3 V | 2.426 V | 2.411 V | 2.438 V | met |
| startup | stress_lv_power_up | 1.32 V | 1.2033 V | 1.1538 V | 1.3117 V | met with 1 ns clock edges |
| startup | well_forward_power_up (own row) | 0.3 V | 0.020 V | 0.062 V | 0.022 V | met |
| light_start | stress_lv_light_start (own row) | 1.32 V | 1.1992 V | 1.1584 V | 1.3115 V | met with 1 ns clock edges |
| light_start | stress_hv_light_start (own row) | 3.3 V | 1.974 V | 1.825 V | 2.175 V | met |
| light_start | well_forward_light_start (own row) | 0.3 V | 0.061 V | 0.104 V | 0.067 V | met |
| light_start | pin before enable | none | 0.373 V | 0.259 V | 0.552 V | printed |
| idle | quiescent | 40 uA | 35.1 uA | - | - | met |
| idle | pin step per fire, fire interval | none | 13.4 mV, 1.50 us | - | - | printed |
| step | load_step_recovery (own row) | -5 to 5 mV | +3.07 mV | +3.89 mV | +1.05 mV | met |
| step | rise at 5 uA, dip on return | none | 13.7, 16.6 mV | 21.9, 15.6 mV | 19.9, 15.8 mV | printed |
| polarity_below | loop_sign_below (own row), fired halves from 0.3 us | at least 90% | 100% | 100% | 100% | met |
| polarity_above | loop_sign_above (own row), fired halves from 0.3 us | at most 10% | 0% | 0% | 0% | met |
| noise (.noise, estimate) | noise_estimate | none | 5.07 uV | 4.72 uV | 5.82 uV | printed |
| divider | divider_setpoint (own row) | 2.395 to 2.405 V | 2.4001 V | 2.4002 V | 2.3999 V | met |
| divider | divider_step_down, divider_step_up (own rows) | 8 to 12 mV | 10.05, 10.14 mV | 10.02, 10.11 mV | 10.10, 10.17 mV | met |
| divider | divider_span (own row) | 300 mV | 312.8 mV | 312.0 mV | 314.1 mV | met |
| model | model_agreement (2% settling, model against transistors) | 0.6 us | 0.005 us | 0.025 us | 0.063 us | met |

The trim bench runs the production trim on the whole rail: the search at
27 C and 1.2 V from charged capacitors, each code shifted into rail_ctrl
inside one run, then one run at -40 C and one at 85 C from the search's last
state, with the code found reloaded from the store and the supply stepped
from 1.14 to 1.32 V inside each. The table below gives its cases from the same sign-off
run; error_mv is the worst of the four crossings.

| Case | Code | Untrimmed | 1.14 V, -40 C | 1.32 V, -40 C | 1.14 V, 85 C | 1.32 V, 85 C | error_mv (limit 25 mV) |
|---|---|---|---|---|---|---|---|
| tt | 16 | +2.9 mV | 1.5 mV | 4.0 mV | 0.0 mV | 3.5 mV | 4.0 mV |
| slow_cold | 16 | +2.2 mV | 0.1 mV | 3.5 mV | 0.1 mV | 3.6 mV | 3.6 mV |
| fast_hot | 16 | +2.2 mV | 0.6 mV | 3.9 mV | 0.9 mV | 3.5 mV | 3.9 mV |
| tt, sample 1 | 17 | -7.0 mV | 0.8 mV | 6.9 mV | 4.5 mV | 4.6 mV | 6.9 mV |
| tt, sample 2 | 15 | +7.8 mV | 5.5 mV | 3.4 mV | 5.7 mV | 4.2 mV | 5.7 mV |
| tt, sample 3 | 14 | +21.3 mV | 2.6 mV | 3.0 mV | 3.3 mV | 1.8 mV | 3.3 mV |
| tt, sample 4 | 16 | +3.8 mV | 1.1 mV | 3.5 mV | 1.8 mV | 2.9 mV | 3.5 mV |
| tt, sample 5 | 15 | +6.3 mV | 8.1 mV | 1.6 mV | 10.0 mV | 2.6 mV | 10.0 mV |

All eight cases meet trim_accuracy and trim_accuracy_mismatch. The untrimmed
spread over the five samples, three sigma about their mean, is printed by
the stretch row untrimmed_spread: 30.5 mV about a mean of +6.4 mV (samples
from -7.0 to +21.3 mV). The precharge diode added a device, so each sample
draws other mismatch values than in the run of 835efb0 (67.7 mV about
-6.4 mV). Sample 5 searched at code 16 read 2.40625 V, 1.25 mV above the
2.405 V threshold, so it takes code 15 and reads 10.0 mV low at 1.14 V and
85 C.

The pump core is signed off on its own in `signoff/pump_core.toml`
(`doc/pump_core_layout.rst`). The table below gives its figures from
`signoff run signoff/pump_core.toml` and `signoff sim signoff/pump_core.toml
pump --corner CORNER --schematic` of 2026-12-25; the row at 1.14 V is from
`signoff run signoff/pump_core.toml --only spec` the same day. The pump
core's sign-off runs in CI on 835efb0 and 43d8d7b gave the same worst
extracted figures (2.890 V, and 2.837 V at 1.14 V).

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| pump_headroom, extracted | 2.75 V | 3.056 V | 2.890 V | 3.283 V | met |
| pump_headroom, schematic | 2.75 V | 3.070 V | 2.917 V | 3.302 V | met |
| pump_headroom_low_supply at 1.14 V, extracted (own row) | 2.75 V | 2.915 V (least of tt and slow_cold) | | 2.837 V | met |
| DRC, kit's KLayout decks | 0 | 0 | | | met |
| LVS, Magic and netgen (own row netgen_match) | match | match | | | met |
| LVS, signoff's check | match | cannot read an isolbox | | | open, tool row |
| LU.b reach (own row) | 20 um | 11.15 um | | | met |

The model bench fits the real-number model from block decks at each corner,
runs it in Icarus, and compares its 2% settling time after enable with a
whole-rail transient of its own (`doc/model.rst`); the table above gives
model_agreement. The bench also runs the model through rail_ctrl under the
startup bench's conditions; in its runs of 2026-12-25 the model settled
0.10 to 0.13 us before the startup bench's transistors of the sign-off run
at each corner. rail_ctrl's logic bench and reset test around the model
read 0 failures (76 checks) and 0 unknowns, and its flow through the kit's
stock OpenROAD flow reads 0 violations, 0.329 ns of worst slack at the slow
corner and 0.109 ns at the fast corner, both set by hold, with a 5% derate
(`doc/logic.rst`).

Five planted faults run in CI. `tests/faults/swapped_divider_halves.patch`
swaps the halves of the tap select, so code 16 takes the top tap, and fails
divider_setpoint; `tests/faults/swapped_comparator_inputs.patch` swaps the
comparator's inputs at the top level and fails loop_sign_below;
`tests/faults/divider_bottom_length.patch` types one length of the divider's
bottom arm with two digits swapped, moves the model's fitted divider ratio
and its output, and fails divider_setpoint (`doc/model.rst`);
`tests/faults/skip_reload.patch` leaves out rail_ctrl's reload from the store
and fails logic_bench; `tests/faults/shared_gate_track.patch` joins the
output-switch gates of both branches in the layout and fails the netgen
match of the pump core. Each was caught in the CI run of 43d8d7b.

The table below gives the CPU time of each bench at one corner in the CI
run of 43d8d7b (ngspice's analysis time for the rail, startup, idle and
light_start decks, the bench's own figures for trim and model), the runs
that one CI run makes, and the CPU-minutes of the CI run of 835efb0. Both
ran on 8 cores of this machine, alone. `doc/bench_cost.rst` gives the
accepted time points and the runs before the changes.

| Bench | Accepted points a run | CPU a run | Runs in CI | CPU-minutes in CI | CPU-minutes, run of 835efb0 |
|---|---|---|---|---|---|
| rail (6.3 us) | 75,617 to 88,213 | 1,186 to 1,380 s | 3 | 64.5 | 29.0 |
| startup (5 us) | 57,093 to 65,351 | 377 to 447 s | 3 | 20.6 | 20.9 |
| idle (7 us) | 69,004 | 439 s | 1 | 7.3 | 7.6 |
| light_start (0.8 us) | 9,013 to 9,206 | 69 to 76 s | 3 | 3.6 | - |
| trim (one case, 10.1 us, rail_ctrl in d_cosim) | not printed | 819 to 1,077 s | 8 | 129.3 | 106.4 |
| model (block decks, whole rail to settling) | not printed | 350 to 525 s | 3 | 21.5 | 22.7 |

The CI run on a clean clone of commit 43d8d7b, with an empty HOME, took
251.2 CPU-minutes (15,074 s of user time) and 43.9 minutes of wall time on
8 cores, exit 0; the run of 835efb0 took 215 CPU-minutes and 31.1 minutes.
The whole-rail decks took the same time points as in the run of 835efb0,
but the rail decks took twice the CPU and the trim cases up to 30% more,
while startup and idle took the same, so the machine's speed moved within
the run; the bench figures above add up to more than the run's user time.
light_start is the only new work, 3.6 CPU-minutes. The CI run of 627422e,
whose circuit and benches are those of 43d8d7b, gave every figure of
values.csv to the last digit and took 288.9 CPU-minutes and 40.8 minutes.
A run now takes 204 to 289 CPU-minutes on this machine, against about 200
aimed at, and 31 to 44 minutes on 8 cores, against 30 (bench cost record,
section 14).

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
startup, idle and trim benches run it. `make supply_sweep` runs the rail bench at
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

Every row of the specification is met in the sign-off run of 43d8d7b, and
`signoff/bugle_rail.toml` ends SIGNOFF PASS; the stretch rows for ripple
(6.34 mV against 5 mV at fast_hot) and efficiency (39.1% against 50% at tt)
are missed. `signoff/pump_core.toml` ends SIGNOFF OPEN on one tool row:
signoff's own LVS check cannot read an isolation box, so the own netgen row
stands in its place. The pending list `signoff/pending`, which CI prints,
also holds the parts not built and the misses of the project's own runs
outside CI, each with its reason: the clock driver misses its own
block-bench rows (least gap at the fast corners, greatest gap at the slow
ones, edge delay, and two wrong halves at ss_hot_low)
(`doc/failures/clk_driver_crossings.rst`,
`doc/failures/clk_driver_quiescent.rst` section 5), the rail bench at tt
and 1.32 V reads 1.3224 V on an sg13_lv device against 1.32 V (one attempt
recorded in `doc/failures/clk_driver_stress.rst` section 4), the clock
driver's block bench reads 1.3214 V at fast_hot and 1.3240 V at ff, 1.32 V,
-40 C, and the whole rail at ff, 1.32 V, -40 C also fails the sg13_lv
rating; a supply ramp of 10 ns with the light on reads 1.4171 V; after en
falls the pump's storage nodes forward-bias their wells; a collapsing
supply forward-biases the tap select's wells; no bench judges the MOS
source and drain junctions, which conduct in normal pumping; and the
negative companion rail is not built yet. In the rail, startup and
light_start benches at the three sign-off corners the devices stay within
their ratings; the sg13_lv rows are met only with the benches' clock, 1 ns
edges through 100 ohm. A CI run costs 204 to 289 CPU-minutes and 31 to 44
minutes on 8 cores of this machine, against the 200 CPU-minutes and 30
minutes aimed at (section 3).

## 6 Documents

The design review's findings and their coverage are in
`doc/design_review.rst`, including the review of the first cut (R4 to R11)
and of the rail's rest state (P1 to P8).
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
