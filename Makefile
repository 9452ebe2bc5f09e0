# ==============================================================================
# Makefile: netlists, main simulation and tests
# ==============================================================================

CELLS     := atten sw_driver bias lna_core buffer
BENCHES   := sparam noise steps compress power startup function
CONFIGS   := $(wildcard signoff/*.toml)
CONFIGS   := $(filter-out %.limits.toml,$(CONFIGS))
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS  := $(CELLS:%=build/xschem/%.spice)
LAYOUTS   := bias
MAGICRC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON    ?= python3
PYTHON_EXE ?= python3
JOBS      ?= $(shell nproc)

.PHONY: all deps netlists layout layout-png sim test unit signoff pending target grounds clean

all: netlists layout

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
# Layout
# ------------------------------------------------------------------------------

layout: $(LAYOUTS:%=build/layout/%.gds)

layout-png: $(LAYOUTS:%=doc/layout_%.png)

# stdin from /dev/null lets Magic quit, not wait, if the script stops on an error
build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1
	@test -s $@ || { echo "magic wrote no GDS for $<, see build/layout/$*.log"; exit 1; }

doc/layout_%.png: build/layout/%.gds layout/png.py
	$(PYTHON_EXE) layout/png.py $< $@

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
# Ground inductance sweep
# ------------------------------------------------------------------------------
# Each ground bond swept alone, the others at the package of the benches. The
# note records every figure, misses too.

GROUND_VALUES := 0,0.1n,0.2n,0.3n,0.4n,0.5n
GROUND_ROWS   := s21_db,s11_db,rollett_k,atten_step_db,atten_total_db
GROUND_NOTE   := doc/notes/grounds.md

grounds: deps netlists
	@for pin in vss vssa vssb; do \
	  signoff sim signoff/eskarn.toml sparam steps --corner tt,ff_cold --samples 0 -j $(JOBS) \
	    --at bond_$$pin=$(GROUND_VALUES) --out build/grounds/$$pin > build/grounds.$$pin.log || exit 1; \
	done
	@{ echo "# Ground inductance sweep"; echo; \
	  echo "Written by \`make grounds\` through scripts/sweep_note.py, at commit $$(git rev-parse --short HEAD)"; \
	  echo "on $$(date -u +%Y-%m-%d), from \`signoff sim\` of the sparam and steps benches at tt and ff_cold."; \
	  echo "Each ground bond is swept alone from 0 to 0.5 nH with the others at the benches' package"; \
	  echo "(VSS 0.1 nH, VSSA and VSSB 0.3 nH each). Each cell is the worst over the six states;"; \
	  echo "a miss of the specification's limit is marked."; \
	  for pin in vss vssa vssb; do \
	    echo; echo "## $$(echo $$pin | tr a-z A-Z) swept"; echo; \
	    $(PYTHON) scripts/sweep_note.py build/grounds/$$pin/spec/values.csv --rows $(GROUND_ROWS) || exit 1; \
	  done; } > $(GROUND_NOTE).new && mv $(GROUND_NOTE).new $(GROUND_NOTE)
	@cat $(GROUND_NOTE)

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test: unit signoff pending

unit: deps
	$(PYTHON) -m pytest -q tests

signoff: deps netlists layout
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build spec
