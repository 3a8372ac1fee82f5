# ============================================================================
# Makefile -- simulation, trim, tests and sign-off of bugle-rail
# ============================================================================

CONFIG  := signoff/bugle_rail.toml
CORNER  ?= tt
MC      ?= 0
SAMPLES ?= 5
OUT     ?= build

corner_tt := tt
corner_ss := slow_cold
corner_ff := fast_hot
corner    = $(or $(corner_$(CORNER)),$(error CORNER must be tt, ss or ff))
mismatch  = $(if $(filter 1,$(MC)),--samples $(SAMPLES),--samples 0)

SOURCES := benches/rail.sp spice/clk_driver.spice spice/phase_driver.spice \
           spice/pump_core.spice spice/comparator.spice spice/divider.spice \
           spice/filter.spice spice/precharge.spice

MODEL   ?= model/bugle_rail_model.sv

KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

.PHONY: sim trim test probes signoff layout lvs picture model model_trim model_startup datasheet supply_sweep clean crossings logic flow cosim

# ---------------------------------------------------------------- simulation
sim: cosim
	signoff sim $(CONFIG) rail --corner $(corner) $(mismatch) --out $(OUT)/sim_$(CORNER)

trim: cosim
	signoff sim $(CONFIG) trim --corner tt $(mismatch) --out $(OUT)/trim

# ---------------------------------------------------------------- checks
test:
	python3 -m pytest -q tests

signoff: layout cosim
	signoff run $(CONFIG)

# ---------------------------------------------------------------- generated sources
# Regenerate after any change of the circuit's nets.
probes:
	python3 -m measure.netlist --drawn xdut.xpump $(SOURCES) > benches/probes.inc

# ---------------------------------------------------------------- layout
# The GDS and the extracted netlist of the pump core; signoff/pump_core.toml
# then runs DRC, LVS, extraction and the pump bench on them.
layout:
	@mkdir -p $(OUT)/layout
	klayout -zz -r layout/pump_core.py -rd out=$(OUT)/layout/pump_core.gds
	python3 layout/extract.py $(OUT)/layout/pump_core.gds spice/pump_core.spice $(OUT)/layout/pump_core.spice

# netgen match of the extracted devices and isolation boxes; fails on a mismatch.
lvs:
	python3 layout/lvs.py --check $(OUT)/layout/pump_core.spice spice/pump_core.spice

# Regenerate doc/pump_core_layout.png after a change of the layout.
picture: layout
	klayout -zz -r layout/picture.py -rd gds=$(OUT)/layout/pump_core.gds -rd png=doc/pump_core_layout.png

# ---------------------------------------------------------------- crossings
# Each block's shortest bench at the corner crossings and at the sign-off
# corners, outside CI: one run folder each, two runs at once. Give
# CROSSING_BENCHES to run some of them, and a fresh OUT for each round.
CROSSINGS         := benches/crossings.toml
CROSSING_BENCHES  ?= comparator_tb pump pump_core_device_tb divider filter clk_driver_tb light_start
CROSSING_CORNERS  := tt slow_cold fast_hot ss_cold_low ff_hot_low ff_passives_wcs ss_passives_bcs ss_hot_low ff_cold_high
CROSSING_RUNS     := $(foreach b,$(CROSSING_BENCHES),$(foreach c,$(CROSSING_CORNERS),crossing/$(b)/$(c)))

crossings:
	$(MAKE) -j2 -k -Otarget --no-print-directory $(CROSSING_RUNS)

$(CROSSING_RUNS): crossing/%:
	/usr/bin/time -f "$*: %U s of CPU" \
	    signoff sim $(CROSSINGS) $(word 1,$(subst /, ,$*)) --corner $(word 2,$(subst /, ,$*)) \
	    --out $(OUT)/crossings/$(subst /,_,$*)

.PHONY: $(CROSSING_RUNS)

# ---------------------------------------------------------------- datasheet
# The rail bench at four supplies at tt, outside CI; its figures are committed
# in doc/records. make datasheet then reads them with the last sign-off run.
SWEEP_SUPPLIES := 1.14,1.20,1.26,1.32
RUN_NAME       ?= the sign-off run in $(OUT)/signoff (make signoff)
SWEEP_RUN      ?= make supply_sweep

# signoff sim exits 1 on any missed row (stress_lv at 1.32 V is listed);
# collect still fails on a run that printed no figures.
supply_sweep:
	-signoff sim $(CONFIG) rail --corner tt --at vdd=$(SWEEP_SUPPLIES) -j 2 --out $(OUT)/supply_sweep
	@mkdir -p doc/records
	python3 doc/datasheet.py collect $(OUT)/supply_sweep > doc/records/supply_sweep.csv

datasheet:
	python3 doc/datasheet.py build --run $(OUT)/signoff/bugle_rail --core-run $(OUT)/signoff/pump_core \
	    --run-name "$(RUN_NAME)" --sweep-run "$(SWEEP_RUN)"

# ---------------------------------------------------------------- logic
# rail_ctrl's bench and reset test in Icarus; MODEL names the model's source.
logic:
	python3 logic/run_logic.py --model $(MODEL) --out $(OUT)/logic

# rail_ctrl through the kit's OpenROAD flow; work folder build/flow.
flow:
	python3 flow/run_flow.py

# rail_ctrl compiled for ngspice's d_cosim, as benches/control.inc loads it.
cosim:
	@mkdir -p build/cosim
	iverilog -g2012 -o build/cosim/rail_ctrl.vvp logic/rail_ctrl.sv

# ---------------------------------------------------------------- model
MODEL_BLOCKS  := benches/model/blocks.toml
MODEL_NOMINAL := $(OUT)/model_blocks/spec/model_blocks/tt/model.params
MODEL_CORES   ?= 3

model:
	signoff sim $(CONFIG) model --corner tt --out $(OUT)/model

# Long records outside CI (doc/model.rst): the blocks' fit at tt and over
# five mismatch samples, then the model alone in Icarus.
$(MODEL_NOMINAL):
	signoff sim $(MODEL_BLOCKS) model_blocks --corner tt --out $(OUT)/model_blocks

# A sample whose fit fails fails the signoff sim step; the record goes on
# with the samples that fitted, prints the count and names of those that did
# not, and stops below three.
model_trim: $(MODEL_NOMINAL)
	-signoff sim $(MODEL_BLOCKS) model_blocks --corner tt --samples $(SAMPLES) -j $(MODEL_CORES) --out $(OUT)/model_samples
	python3 model/records.py trim --nominal $(MODEL_NOMINAL) --samples $(OUT)/model_samples \
	    --histogram doc/model_trim_histogram.png --out $(OUT)/model_trim

model_startup: $(MODEL_NOMINAL)
	python3 model/records.py startup --nominal $(MODEL_NOMINAL) --out $(OUT)/model_startup

clean:
	rm -rf $(OUT)
