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

SOURCES := benches/rail.sp spice/clk_driver.spice spice/pump_core.spice \
           spice/comparator.spice spice/divider.spice spice/filter.spice

KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

.PHONY: sim trim test probes signoff layout lvs picture model datasheet clean

# ---------------------------------------------------------------- simulation
sim:
	signoff sim $(CONFIG) rail --corner $(corner) $(mismatch) --out $(OUT)/sim_$(CORNER)

trim:
	signoff sim $(CONFIG) trim --corner tt $(mismatch) --out $(OUT)/trim

# ---------------------------------------------------------------- checks
test:
	python3 -m pytest -q tests

signoff:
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

# ---------------------------------------------------------------- not built yet
model datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)"; exit 1

clean:
	rm -rf $(OUT)
