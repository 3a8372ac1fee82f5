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
          +--------v-------+  a1 a2 b1 b2   +----------------+         +-------------+
  en ---->|   clk_driver   |--------------->|   pump_core    |--vpump->|   filter    |--vrail--+--> photodiode
          |   (sg13_lv)    |                | (sg13_hv, MIM) |         | (rppd, MIM) |         |    50 uA, 0.5 pF
          +---^--------+---+                +----------------+         +-------------+         |
      pump_req|        |cmp_clk                                                                |
          +---+--------v---+                +------------------+                               |
          |   comparator   |<-----vfb-------|     divider      |<------------------------------+
          |  (StrongARM)   |                | (rppd, MIM comp, |
          +-------^--------+                |  32-tap select)  |<---- trim[4:0]
                  |                         +------------------+
             vref 0.8 V
```

The blocks are listed in the table below.

| Block | Devices | Function |
|---|---|---|
| clk_driver | sg13_lv | Clock buffer, comparator evaluate pulse after each clock edge, two gated non-overlapping phase pairs, bottom-plate drivers |
| pump_core | sg13_hv, cap_cmim | Two antiphase branches of NCP2 stages 1 and 2 with the PGI-1 output stage; isolated NMOS with switched p-wells on a selected well supply |
| comparator | sg13_lv, cap_cmim | StrongARM with buffered set and clear into an output latch, on a local supply below vdd |
| divider | rppd, cap_cmim, sg13_lv | Ratio 3 at code 16, 32 taps from 2.25 to 2.56 V in 10 mV steps, compensated from vrail |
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

All whole-rail figures below are from the schematic, with the
kit's models at the three corners of the specification: tt (1.20 V, 27 C),
slow_cold (ss, 1.14 V, -40 C) and fast_hot (ff, 1.32 V, 85 C). The whole-rail
figures come from `signoff sim signoff/bugle_rail.toml BENCH --corner CORNER`
runs of the committed benches on 2026-12-25: rail 6.3 us with enable at
0.3 us, startup 5 us and idle 6 us. The sign-off run of CI on a clean clone
gave the same figures that day. The table below gives the rail bench's
figures at code 16 and 50 uA, each measured over its last 3 us.

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| Output, untrimmed (regulate, regulate_typical) | 2.25 to 2.55 V | 2.398 V | 2.397 V | 2.400 V | met |
| Ripple at the pin, peak to peak | 10 mV (stretch 5 mV) | 8.5 mV | 12.7 mV | 15.8 mV | unmet, pending |
| Longest burst of fired halves (DR1) | none | 2 | 3 | 2 | printed |
| Settling to 2% after enable | 6 us | 2.12 us | 2.47 us | 1.69 us | met |
| sg13_hv terminal pair, enable and steady state | 3.3 V | 2.36 V | 2.22 V | 2.71 V | met |
| sg13_lv terminal pair, enable and steady state | 1.32 V | 1.75 V | 1.65 V | 1.94 V | unmet, pending |
| Isolation-well forward bias (own row) | 0.3 V | -0.33 V | -0.20 V | -0.49 V | met |
| Efficiency at 50 uA | 30% (stretch 50% at tt) | 50.9% | 52.5% | 44.1% | met, stretch met at tt |
| Supply current at 50 uA | none | 197 uA | 201 uA | 207 uA | printed |

The ripple depends on the window. The earlier 12 us bench, measured over its
last 4 us, gave 13.8 mV at tt, 9.8 mV at slow_cold and 16.0 mV at fast_hot,
so the 8.5 mV at tt above does not show that tt meets the limit: a 3 us window
sees too few of the loop's bursts to bound the ripple.

One further rail run outside CI, at ff, 1.32 V and -40 C (`signoff sim
signoff/bugle_rail.toml rail --corner fast_hot --at temp=-40`, 7 us bench with
enable at 0.5 us, 2026-12-25), gave 1.93 V on sg13_lv (xclk.xm130, drain to
source), 2.54 V on sg13_hv, ripple 17.2 mV and 2.400 V at the output.

The device that sets each stress figure is printed with it. The sg13_hv figure
is set by the well-supply selector (xpump.xmwh, gate to source) at tt and
slow_cold and by the storage-node diode (xpump.xa.xmdc, drain to source) at
fast_hot; the sg13_lv figure by the clock driver's long-channel sense-delay
inverters (xclk.xm130 in the rail bench, 14 ns after enable). A negative well
figure means that every isolation-well junction stayed reverse biased.

The table below gives the other benches from the same runs.

| Bench | Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|---|
| startup (supply ramp 1 us, en high) | settle_power_up | 6 us | 1.85 us | 2.27 us | 1.37 us | met |
| startup | stress_hv_power_up | 3.3 V | 2.36 V | 2.21 V | 2.71 V | met |
| startup | stress_lv_power_up | 1.32 V | 1.74 V | 1.65 V | 1.94 V | unmet, pending |
| startup | well_forward_power_up (own row) | 0.3 V | 0.14 V | 0.17 V | 0.12 V | met |
| idle (no load, 6 us) | quiescent | 40 uA | 17.9 uA | - | - | met |
| noise (.noise, estimate) | noise_estimate | none | 5.06 uV | 4.71 uV | 5.81 uV | printed |
| divider (operating points, AC) | divider_setpoint (own row) | 2.395 to 2.405 V | 2.4001 V | 2.4002 V | 2.3999 V | met |
| divider | divider_step_down, divider_step_up (own rows) | 8 to 12 mV | 10.06, 10.13 mV | 10.02, 10.11 mV | 10.11, 10.17 mV | met |
| divider | divider_span (own row) | 300 mV | 312.8 mV | 312.0 mV | 314.1 mV | met |

The idle bench starts with the rail at 2.40 V. Its first nine fires, from
0.35 to 0.51 us, prime the pump's own nodes from their DC levels; after them
the pump fires once every 1.6 to 1.7 us, and the supply current is averaged
over the last 4 us. The noise and divider figures come from the sign-off run
of CI on 2026-12-25; neither bench has changed since.

The sign-off run plants one circuit fault in a copy of the project.
`tests/faults/swapped_divider_halves.patch` swaps the two halves of the
divider's tap tree, so code 16 takes the top tap; in a `signoff sim` run of
the divider bench on a patched copy (tt, 2026-12-25) the setpoint fell to
2.2488 V and the own row divider_setpoint failed. A second fault,
`tests/faults/swapped_comparator_inputs.patch`, swaps the comparator's inputs
at the top level. It caught the fault in an earlier CI run of 2026-12-25 (the
rail stayed at 0.00 V at tt and regulate_typical failed), but it reruns the
whole rail bench, so it is not in the configuration and stands on the
pending list.

The noise figure is an estimate from .noise of the divider and filter with the
pump held at its mean output. It matches kT/C of the 160 pF output capacitor,
and it leaves out the pump's switched-capacitor noise, which ngspice's
transient does not produce.

The trim bench (`make trim`, `benches/trim.py`) runs outside CI, and its rows
are pending. One case at tt on the committed cells (2026-12-25, 2556 s of CPU)
found code 16, 0.4 mV below 2.400 V untrimmed, and the errors at the four
supply and temperature crossings given in the table below. A second run on
2026-12-25 at tt, slow_cold, fast_hot and mismatch seed 1 was cut off by the
bench's 90-minute limit (now 240 minutes) in its crossing runs. Its searches
had found code 16 at each corner (untrimmed -0.4, -0.6 and -1.5 mV) and code
18 for seed 1 (untrimmed -21.2 mV).

| Crossing | Error |
|---|---|
| 1.14 V, -40 C | 0.6 mV |
| 1.32 V, -40 C | 3.1 mV |
| 1.14 V, 85 C | 1.0 mV |
| 1.32 V, 85 C | 3.2 mV |

Each search step lasts 1.5 us, while the rail follows a code change with a
time constant of about 1.3 us (the tap's resistance into vfb's capacitance),
so a step's mean reads short of its settled value and the found code can be
one step off. The search starts from charged filter capacitors. The block
benches' results are in `doc/pump_core_bench.rst` and `doc/divider_bench.rst`.

The pump core is drawn (`doc/pump_core_layout.rst`) and signed off on its
own in `signoff/pump_core.toml`, whose row pump_headroom simulates its
extracted netlist. The whole-rail runs above predate the drawing, which took
the wiring estimates out of the pump core's schematic, split each stage
capacitor into two MIMs and gave the isolation boxes their drawn sizes; the
whole-rail benches have not been rerun on that schematic. The table below
gives the pump core's figures from `signoff run signoff/pump_core.toml`
(2026-12-25, 287 s of CPU) and from `signoff sim signoff/pump_core.toml pump
--corner CORNER --schematic` the same day.

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| pump_headroom, extracted | 2.75 V | 3.056 V | 2.890 V | 3.283 V | met |
| pump_headroom, schematic | 2.75 V | 3.070 V | 2.917 V | 3.302 V | met |
| DRC, kit's KLayout decks | 0 | 0 | | | met |
| LVS, Magic and netgen (own row netgen_match) | match | match | | | met |
| LVS, signoff's check | match | cannot read an isolbox | | | open, tool row |
| Wiring capacitance | none | 847.9 fF | | | printed |
| Area | none | 58,667 um2 | | | printed |
| LU.b reach (own row) | 20 um | 11.15 um | | | met |
| Space beside wide Metal1, Metal2 to 5, 10 um lines (own rows) | 0.22, 0.24, 0.6 um | 1.19, 2.80, 2.80 um | | | met |

The table below gives the wall time of each bench in the `signoff sim` runs
above, seven single-thread simulations at once on 8 cores, each on a core of
its own, so CPU time is close to these figures.

| Bench | tt | slow_cold | fast_hot |
|---|---|---|---|
| rail (6.3 us) | 17.8 min | 19.8 min | 16.8 min |
| startup (5 us) | 13.7 min | 14.8 min | 13.0 min |
| idle (6 us, tt only) | 13.4 min | - | - |
| noise (.noise, CI run) | 1 s | 1 s | 1 s |
| divider (operating points and AC, CI run) | 2 s | 2 s | 2 s |
| trim (one case, outside CI) | 43 min | cut off at 90 min | cut off at 90 min |

## 4 Use

Two commands set up and run the main job and the tests on a fresh machine:

```
python3 -m pip install -r requirements.txt && make sim
make test
```

`make sim` runs the whole-rail transient at the typical corner; `make sim
CORNER=ss` and `make sim CORNER=ff` take the slow and fast corners, and `MC=1`
adds the fixed-seed mismatch samples. `make trim` runs the production trim
search at 27 C and 1.2 V and the four crossings at the tt corner, from its own
configuration `benches/trim.toml`; `make trim MC=1` adds the five mismatch
samples. `make probes` regenerates `benches/probes.inc`, the
generated list of nets that the stress measurement needs, after a change of
the circuit's nets. `make layout` draws the pump core and writes its GDS and
extracted netlist under `build/layout` (`doc/pump_core_layout.rst`), `make
lvs` matches that netlist with the schematic in netgen, and `make picture`
redraws `doc/pump_core_layout.png`. `make model` and `make datasheet` are not
built yet and say so.

The project needs `signoff`, the sign-off command installed on this machine,
ngspice 45 with libngspice, KLayout 0.30 (with its Python module), Magic and
netgen, all of which come with the machine, and the IHP SG13G2 kit under
`$PDK_ROOT`.
`signoff run signoff/bugle_rail.toml` runs every bench at every corner and
judges each figure against the specification's limits in
`signoff/bugle_rail.limits.toml`. The last line of its output is the verdict,
and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item
is on the pending list `signoff/pending`, which CI prints. `.ci/run` installs
what it uses, runs `make test`, builds the layout with `make layout` and runs
`signoff run` on every configuration in `signoff/`.

## 5 Open items

Every failing item of the specification check is meant to stand on the
pending list `signoff/pending`, which CI prints, so that the check ends OPEN.
The unmet rows are the ripple, which the pump's larger packets and the
filter's lag turn into a limit cycle of bursts
(`doc/failures/ripple_limit_cycle.rst`), and the sg13_lv stress, which the
first-cut clock driver's long-channel delays set
(`doc/failures/clk_driver_stress.rst`). The trim rows wait for the trim bench
to enter CI. The model, the control logic rail_ctrl (with the reload of the
trim code from the chip's non-volatile store at every reset), the pump core's
extracted netlist in the whole-rail benches and the extracted rows there, the
datasheet, the model and logic faults, a short whole-loop bench for the
comparator-inputs fault, and the negative companion rail are not built yet. In the sign-off run of CI on a
clean clone on 2026-12-25 every failing item was on that list, so the run
ended SIGNOFF OPEN (14 of 25 specification items passed, the planted fault
was caught). signoff's own LVS check cannot read an isolation box, so its
item for the pump core stands on the list as a tool fault, with the own
netgen row in its place. The whole-rail benches take 13 to 20 minutes each, and that
whole CI run took 20 minutes on 8 cores (`doc/failures/bench_cpu_time.rst`).

## 6 Documents

The design review's findings and their coverage are in
`doc/design_review.rst`. Each design failure met so far has a short note in
`doc/failures/`, and the block benches' results are in `doc/`. The pump
core's floorplan, extraction and layout results are in
`doc/pump_core_layout.rst`. The design
follows High Efficiency MOS Charge Pumps Based on Exponential-Gain Structure
With Pumping Gain Increase Circuits (Section II.A) for the output stage.
