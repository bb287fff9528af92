# ==============================================================================
# Makefile : build, simulate and sign off the Olavex modulator
# ==============================================================================
SHELL   := /bin/bash
PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CELLS   := $(wildcard cells/*.spice)
CORNER  ?= tt

export PDK ?= ihp-sg13g2

.PHONY: all build signoff pending unit test sim reset input-branch blocks clean

all: build

# ------------------------------------------------------------------------------
# Build: every netlist is read by ngspice with the kit's models
# ------------------------------------------------------------------------------
build: build/netlists.ok

build/netlists.ok: $(CELLS) benches/netlist_check.sh
	@mkdir -p build
	bash benches/netlist_check.sh $(CELLS)
	@touch $@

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
sim: build
	signoff sim benches/design_runs.toml modulator --corner $(CORNER)
	$(PYTHON) benches/plot_spectrum.py build/signoff/olavex_design_runs.sim.modulator/spec/modulator/$(CORNER)/dout.txt doc/spectrum_$(CORNER).png

reset: build
	signoff sim benches/design_runs.toml reset --corner ss_cold
	signoff sim benches/design_runs.toml reset --corner ff_hot

input-branch: build
	signoff sim benches/design_runs.toml input_branch --corner tt --samples 10

blocks: build
	for corner in tt ss_cold ss_hot ff_hot; do \
	  signoff sim benches/design_runs.toml clkgen --corner $$corner; \
	  signoff sim benches/design_runs.toml comp --corner $$corner; \
	done
	signoff sim benches/design_runs.toml clkgen --corner ff_hot --at vdd=1.32 --at vddd=1.08
	signoff sim benches/design_runs.toml clkgen --corner ff_hot --at vdd=1.08 --at vddd=1.32
	signoff sim benches/design_runs.toml clkgen --corner ss_cold --at vdd=1.32 --at vddd=1.08
	signoff sim benches/design_runs.toml clkgen --corner ss_cold --at vdd=1.08 --at vddd=1.32

clean:
	rm -rf build
