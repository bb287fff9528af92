# ==============================================================================
# Makefile : build, simulate and sign off the Olavex modulator
# ==============================================================================
SHELL   := /bin/bash
PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CELLS   := $(wildcard cells/*.spice)
CORNER  ?= tt

export PDK ?= ihp-sg13g2

.PHONY: all build layout layout-png signoff pending unit test sim accuracy sim-system model overload reset input-branch leakage crossings levels datasheet-plots clean

all: build

# ------------------------------------------------------------------------------
# Build: every netlist is read by ngspice with the kit's models
# ------------------------------------------------------------------------------
build: build/netlists.ok layout

build/netlists.ok: $(CELLS) benches/netlist_check.sh
	@mkdir -p build
	bash benches/netlist_check.sh $(CELLS)
	@touch $@

# ------------------------------------------------------------------------------
# Layout: the opamp drawn by its Magic script
# ------------------------------------------------------------------------------
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

LAYOUT := build/layout/olavex_opamp.gds build/layout/olavex_opamp.spice build/layout/olavex_opamp.extracted.spice

layout: $(LAYOUT)

# The opamp's LVS netlist: its schematic without the estimated wire loads,
# which the extraction replaces.
build/layout/olavex_opamp.spice: cells/olavex_opamp.spice
	@mkdir -p build/layout
	sed '/^\* Wire load estimates/,/^\.ends/{/^\.ends/!d}' $< > $@
	@grep -q '^\.ends olavex_opamp' $@
	@! grep -q cparasitic $@

# The simulated opamp: Magic's flat extraction with the fingers of each device
# merged, which every bench of the modulator's sign-off simulates.
build/layout/olavex_opamp.extracted.spice: build/layout/olavex_opamp.gds build/layout/olavex_opamp.spice \
  layout/extract_opamp.tcl layout/merged_netlist.py
	cd build/layout && rm -f *.ext && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/extract_opamp.tcl > extract.log 2>&1 \
	  || { tail -20 extract.log; exit 1; }
	@grep -q "exttospice finished" build/layout/extract.log
	$(PYTHON) layout/merged_netlist.py olavex_opamp build/layout/olavex_opamp.merged.spice \
	  build/layout/olavex_opamp.fingers.spice build/layout/olavex_opamp.spice $@

build/layout/olavex_opamp.gds: layout/olavex_opamp.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/olavex_opamp.tcl > olavex_opamp.log 2>&1 \
	  || { tail -20 olavex_opamp.log; exit 1; }
	@grep "Magic DRC errors" build/layout/olavex_opamp.log
	@test -s $@

layout-png: layout
	klayout -zz -r layout/plot_layout.py -rd gds=build/layout/olavex_opamp.gds -rd png=doc/olavex_opamp_layout.png

# ------------------------------------------------------------------------------
# Sign-off and tests
# ------------------------------------------------------------------------------
signoff: build
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

unit:
	$(PYTHON) -m pytest -q tests

test: build signoff pending unit

# ------------------------------------------------------------------------------
# Design runs outside CI
# ------------------------------------------------------------------------------
SLOWEST ?= ss_cold

sim: build
	signoff sim signoff/olavex.toml modulator --corner $(CORNER)
	$(PYTHON) benches/plot_spectrum.py build/signoff/olavex.sim.modulator/spec/modulator/$(CORNER)/dout.txt \
	  doc/spectrum_$(CORNER).png --skip 40

accuracy: build
	signoff sim signoff/olavex.toml modulator --corner tt,$(SLOWEST) --samples 0 --out build/accuracy/bench
	signoff sim benches/design_runs.toml modulator_reference --corner tt,$(SLOWEST) --out build/accuracy/reference
	for corner in tt $(SLOWEST); do \
	  echo "accuracy at $$corner:"; \
	  $(PYTHON) benches/accuracy.py build/accuracy/bench/spec/modulator/$$corner \
	    build/accuracy/reference/spec/modulator_reference/$$corner; \
	done

sim-system: build
	signoff sim benches/design_runs.toml modulator_companion --corner tt

# block fit and the real-number model at one corner
model: build
	signoff sim signoff/olavex.toml model --corner $(CORNER) --out build/model/$(CORNER)

# overload burst on transistors at the headroom corner
overload: build
	signoff sim benches/design_runs.toml overload --corner ss_cold --out build/overload

# ss_cold and ff_hot with vddd 0.24 V away from vdd
# signoff reports a stopped first attempt even where the deck's own repeat at
# a tighter reltol finished, so every corner runs and the status comes last.
reset: build
	@status=0; \
	signoff sim benches/design_runs.toml reset --corner tt --out build/reset/tt || status=1; \
	signoff sim benches/design_runs.toml reset --corner ss_cold --at vddd=1.32 --out build/reset/ss_cold || status=1; \
	signoff sim benches/design_runs.toml reset --corner ff_hot --at vddd=1.08 --out build/reset/ff_hot || status=1; \
	exit $$status

input-branch: build
	signoff sim benches/design_runs.toml input_branch --corner tt --samples 10

# ff_hot is the leakage corner, tt is for comparison
leakage: build
	signoff sim benches/design_runs.toml leakage --corner ff_hot,tt --samples 0 -j 2 --out build/leakage

# Block benches at the corner crossings, and at ss_cold for comparison. A missed
# row makes signoff sim fail, so every corner runs and the status comes last.
CROSSINGS        := ss_cold ff_low ff_wcs ss_bcs
CROSSING_BENCHES := opamp_step opamp_dc opamp_loop comp bias_startup clkgen input_branch

crossings: build
	@status=0; \
	for corner in $(CROSSINGS); do \
	  signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 -j 2 \
	    --out build/crossings/$$corner || status=1; \
	done; \
	exit $$status

# The whole modulator at four tone levels, for the datasheet's SNDR curve
LEVEL_BENCHES := modulator_level_m20 modulator_level_m12 modulator_level_m6 modulator_level_m3

levels: build
	signoff sim benches/design_runs.toml $(LEVEL_BENCHES) --corner tt --samples 0 -j 4 --out build/levels

# Datasheet plots from the level runs (make levels), and from the opamp step
# at tt and the model bench's sweep of the sign-off run (make signoff), so that
# the plots show the runs of the datasheet's table. LEVEL_CURVE=--ideal-loop
# draws the ideal loop's difference equations in place of the model.
LEVEL_RUNS  := build/levels/spec
STEP_RUN    ?= build/signoff/olavex/spec/opamp_step/tt
MODEL_SWEEP ?= build/signoff/olavex/spec/model/tt/sweep.txt
LEVEL_CURVE ?= --sweep $(MODEL_SWEEP)

datasheet-plots:
	$(PYTHON) benches/plot_spectrum.py $(LEVEL_RUNS)/modulator_level_m6/tt/dout.txt doc/datasheet_spectrum.png --skip 40
	$(PYTHON) benches/plot_levels.py doc/datasheet_levels.png $(LEVEL_CURVE) \
	  --point=-20:$(LEVEL_RUNS)/modulator_level_m20/tt/figures.txt \
	  --point=-12:$(LEVEL_RUNS)/modulator_level_m12/tt/figures.txt \
	  --point=-6:$(LEVEL_RUNS)/modulator_level_m6/tt/figures.txt \
	  --point=-3:$(LEVEL_RUNS)/modulator_level_m3/tt/figures.txt
	$(PYTHON) benches/plot_step.py $(STEP_RUN)/step_outputs.txt doc/datasheet_step.png

# ------------------------------------------------------------------------------
# Decimator: Icarus testbench, reset test and OpenROAD flow
# ------------------------------------------------------------------------------
.PHONY: decimator decimator-reset flow

decimator:
	signoff sim signoff/olavex.toml decimator_bench --corner tt --out build/decimator/bench

decimator-reset:
	signoff sim signoff/olavex.toml decimator_reset --corner tt --out build/decimator/reset

flow:
	signoff sim signoff/olavex.toml decimator_flow --corner tt --out build/decimator/flow

clean:
	rm -rf build
