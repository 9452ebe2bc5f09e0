# ==============================================================================
# Makefile: netlists, main simulation and tests
# ==============================================================================

CELLS     := atten sw_driver bias lna_core buffer
BENCHES   := sparam noise steps compress power startup function
CONFIGS   := $(wildcard signoff/*.toml)
CONFIGS   := $(filter-out %.limits.toml,$(CONFIGS))
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS  := $(CELLS:%=build/xschem/%.spice)
PYTHON    ?= python3
JOBS      ?= $(shell nproc)

.PHONY: all deps netlists sim test unit signoff pending target clean

all: netlists

# ------------------------------------------------------------------------------
# Python packages of the budget code
# ------------------------------------------------------------------------------

deps: build/.deps

build/.deps: requirements.txt | build/xschem
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

netlists: $(NETLISTS)

# undo_type memory keeps parallel xschem runs from colliding on their undo files
build/xschem/%.spice: xschem/%.sch xschem/%.sym | build/xschem
	mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

build/xschem:
	mkdir -p $@

# ------------------------------------------------------------------------------
# Main job: whole chain at the typical corner
# ------------------------------------------------------------------------------

sim: deps netlists
	signoff sim signoff/eskarn.toml $(BENCHES) --corner tt --samples 0 -j $(JOBS) --out build/sim
	cat build/sim/spec/table.md

# LNA target input impedance from the attenuator's own two-port, every corner
target: deps netlists
	signoff sim signoff/eskarn.toml atten -j $(JOBS) --out build/target

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test: unit signoff pending

unit: deps
	$(PYTHON) -m pytest -q tests

signoff: deps netlists
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build spec
