# ==============================================================================
# Makefile: netlists, main simulation and tests
# ==============================================================================

CELLS     := atten sw_driver bias lna_core buffer
BENCHES   := sparam noise steps compress power startup function protect receive_off
CONFIGS   := $(wildcard signoff/*.toml)
CONFIGS   := $(filter-out %.limits.toml,$(CONFIGS))
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS  := $(CELLS:%=build/xschem/%.spice)
LAYOUTS   := bias lna_core atten buffer sw_driver eskarn_core
MAGICRC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON    ?= python3
PYTHON_EXE ?= python3
JOBS      ?= $(shell nproc)

.PHONY: all deps netlists layout model layout-png sim test unit signoff pending target grounds crossings \
        touchstone plots model-records lg-q junctions strong-input powerdown protect long-forms datasheet clean

all: netlists layout model

# ------------------------------------------------------------------------------
# Verilog-A model
# ------------------------------------------------------------------------------

model: build/model/eskarn.osdi

build/model/eskarn.osdi: model/eskarn.va
	mkdir -p build/model
	openvaf $< -o $@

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

# the attenuator's script draws from the section table
build/layout/atten.gds: xschem/atten_values.json layout/draw.tcl
build/layout/bias.gds build/layout/lna_core.gds build/layout/buffer.gds build/layout/sw_driver.gds: layout/draw.tcl

# The macro reads every leaf's GDS, so a change of a leaf's script or table
# reaches it.
build/layout/eskarn_core.gds: layout/draw.tcl $(CELLS:%=build/layout/%.gds)

# Macro abstract, CLASS BLOCK, each pin on its own net's metal. The macro's
# configuration checks it, so layout writes it too.
.PHONY: lef
lef: build/layout/eskarn_core.lef
layout: build/layout/eskarn_core.lef

build/layout/eskarn_core.lef: build/layout/eskarn_core.gds
	rm -f $@
	printf 'drc off\ngds read %s\nload eskarn_core\nlef write %s -hide\nquit -noprompt\n' $< $@ \
	  | magic -dnull -noconsole -rcfile $(MAGICRC) > build/layout/eskarn_core.lef.log 2>&1
	@test -s $@ || { echo "magic wrote no LEF, see build/layout/eskarn_core.lef.log"; exit 1; }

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

grounds: deps netlists layout
	@mkdir -p build/grounds
	@for pin in vss vssa vssb vssc; do \
	  signoff sim signoff/eskarn.toml sparam steps --corner $(ALL_CORNERS) --samples 0 -j $(JOBS) \
	    --at bond_$$pin=$(GROUND_VALUES) --out build/grounds/$$pin > build/grounds/$$pin.log || true; \
	done
	@{ echo "# Ground inductance sweep"; echo; \
	  echo "Written by \`make grounds\` through scripts/sweep_note.py, at commit $$(git describe --always --dirty)"; \
	  echo "on $$(date -u +%Y-%m-%d), from \`signoff sim\` of the sparam and steps benches at the four corners,"; \
	  echo "with the chain on the macro's extraction."; \
	  echo "Each ground bond is swept alone from 0 to 0.5 nH with the others at the benches' package"; \
	  echo "(VSS 0.1 nH, VSSA, VSSB and VSSC 0.3 nH each). Each cell is the worst over the six states;"; \
	  echo "a miss of the specification's limit is marked."; \
	  for pin in vss vssa vssb vssc; do \
	    echo; echo "## $$(echo $$pin | tr a-z A-Z) swept"; echo; \
	    $(PYTHON) scripts/sweep_note.py build/grounds/$$pin/spec/values.csv --rows $(GROUND_ROWS) || exit 1; \
	    echo; echo "Runs that gave no figure:"; \
	    grep -E "ngspice|exited|no value|not measured" build/grounds/$$pin.log | sed 's/^/- /' | grep . || echo "none"; \
	  done; } > $(GROUND_NOTE).new && mv $(GROUND_NOTE).new $(GROUND_NOTE)
	@cat $(GROUND_NOTE)

# ------------------------------------------------------------------------------
# Crossings of the ranges
# ------------------------------------------------------------------------------
# Each block's shortest bench once at every corner of signoff/crossings.toml,
# named here because the configuration's transient rows name only two.

CROSSING_ROWS := atten_step_db,atten_total_db,atten_monotonic,nf_db,p1db_dbm,bias_settle_pct
CROSSING_NOTE := doc/notes/crossings.md
CROSSING_CORNERS := ss_cold_low_rc,ff_hot_high_rc,ss_hot_low_rc_ret100p,ss_hot_low_rc_ret500p,ff_cold_high_rc_ret100p,ff_cold_high_rc_ret500p

crossings: deps netlists layout
	@mkdir -p build
	@signoff sim signoff/crossings.toml steps noise compress startup --corner $(CROSSING_CORNERS) \
	  --samples 0 -j $(JOBS) --out build/crossings > build/crossings.log || true
	@{ echo "# Crossings of the ranges"; echo; \
	  echo "Written by \`make crossings\` through scripts/sweep_note.py, at commit $$(git describe --always --dirty)"; \
	  echo "on $$(date -u +%Y-%m-%d), from \`signoff sim signoff/crossings.toml\`, with the chain on"; \
	  echo "the macro's extraction. Each block's shortest bench ran once at every crossing: steps"; \
	  echo "for the attenuator and its drivers, noise for the LNA core, compress for the buffer and"; \
	  echo "startup for the bias. ss_cold_low_rc is ss at 1.62 V and -40 C with low resistors and"; \
	  echo "capacitors, and ff_hot_high_rc is ff at 1.62 V and 85 C with high ones. ss_hot_low_rc is"; \
	  echo "ss at 1.62 V and 85 C with low passives, and ff_cold_high_rc is ff at 1.98 V and -40 C"; \
	  echo "with high ones, each with VSSA, VSSB and VSSC at 0.1 nH (ret100p) and at 0.5 nH"; \
	  echo "(ret500p). CI judges the compress and startup rows at the first two only. A miss of the"; \
	  echo "specification's limit is marked."; echo; \
	  $(PYTHON) scripts/sweep_note.py build/crossings/spec/values.csv \
	    --limits signoff/crossings.toml --rows $(CROSSING_ROWS) || exit 1; \
	  echo; echo "Runs that gave no figure:"; \
	  grep -E "ngspice|exited|no value|not measured" build/crossings.log | sed 's/^/- /' | grep . || echo "none"; \
	} > $(CROSSING_NOTE).new && mv $(CROSSING_NOTE).new $(CROSSING_NOTE)
	@cat $(CROSSING_NOTE)

# ------------------------------------------------------------------------------
# Touchstone files and datasheet plots
# ------------------------------------------------------------------------------
# signoff sim exits non-zero whenever a row misses, and the state-0 rows miss in
# the other states, so its exit status is only reported. A run that left no
# data stops the writers below. signoff names a run folder by the state as a
# real number (tt_state_0.0), so both spellings are looked for.

ALL_CORNERS    := tt,ss_hot,ss_cold,ff_cold
ALL_STATES     := 0,1,2,3,4,5
TOUCHSTONE_DIR := build/touchstone
PLOTS_DIR      := build/plots

touchstone: deps netlists layout
	@mkdir -p $(TOUCHSTONE_DIR)
	@rm -f $(TOUCHSTONE_DIR)/*.s2p
	signoff sim signoff/eskarn.toml sparam --corner $(ALL_CORNERS) --samples 0 -j $(JOBS) \
	  --at state=$(ALL_STATES) --out $(TOUCHSTONE_DIR)/sim > $(TOUCHSTONE_DIR)/sim.log 2>&1 \
	  || echo "touchstone: signoff sim exited non-zero, see $(TOUCHSTONE_DIR)/sim.log"
	@commit=$$(git describe --always --dirty); \
	for corner in $$(echo $(ALL_CORNERS) | tr , ' '); do \
	  for state in $$(echo $(ALL_STATES) | tr , ' '); do \
	    run=$(TOUCHSTONE_DIR)/sim/spec/sparam/$${corner}_state_$${state}; \
	    [ -d $$run ] || run=$$run.0; \
	    $(PYTHON) -m budget touchstone $$run $(TOUCHSTONE_DIR)/eskarn_$${corner}_state$${state}.s2p \
	      --corner $$corner --state $$state --commit $$commit || exit 1; \
	  done; \
	done

plots: deps netlists layout
	@mkdir -p $(PLOTS_DIR)
	signoff sim signoff/eskarn.toml sparam --corner tt,ff_cold --samples 0 -j $(JOBS) \
	  --at state=$(ALL_STATES) --out $(PLOTS_DIR)/sparam > $(PLOTS_DIR)/sparam.log 2>&1 \
	  || echo "plots: signoff sim exited non-zero, see $(PLOTS_DIR)/sparam.log"
	signoff sim signoff/eskarn.toml noise_sweep compress --corner $(ALL_CORNERS) --samples 0 -j $(JOBS) \
	  --at state=0 --out $(PLOTS_DIR)/state0 > $(PLOTS_DIR)/state0.log 2>&1 \
	  || echo "plots: signoff sim exited non-zero, see $(PLOTS_DIR)/state0.log"
	signoff sim signoff/eskarn.toml steps --corner $(ALL_CORNERS) --samples 0 -j $(JOBS) \
	  --out $(PLOTS_DIR)/steps > $(PLOTS_DIR)/steps.log 2>&1 \
	  || echo "plots: signoff sim exited non-zero, see $(PLOTS_DIR)/steps.log"
	$(PYTHON) scripts/plots.py $(PLOTS_DIR) doc/plots

# ------------------------------------------------------------------------------
# Model records
# ------------------------------------------------------------------------------
# The model bench at every corner, then the full compression curve and a
# two-tone sweep on the model with each corner's cards.

MODEL_NOTE := doc/notes/model-records.md

model-records: deps netlists layout model
	@mkdir -p build/model
	signoff sim signoff/eskarn.toml model --corner $(ALL_CORNERS) --samples 0 -j $(JOBS) \
	  --out build/model/sim > build/model/sim.log 2>&1 \
	  || echo "model-records: signoff sim exited non-zero, see build/model/sim.log"
	$(PYTHON) scripts/model_records.py build/model/sim doc/plots $(MODEL_NOTE)

# ------------------------------------------------------------------------------
# What the integrator's parts buy
# ------------------------------------------------------------------------------
# Lg is the integrator's inductor, so its Q is swept in state 0, then Ls is
# swept where a higher Q moves S11. The well diodes count the junctions that
# Magic's area capacitance already holds, so one run halves them.

LG_Q_NOTE     := doc/notes/lg-q.md
LG_Q_CORNERS  := tt,ss_hot
JUNCTION_NOTE := doc/notes/junction-share.md

lg-q: deps netlists layout
	@mkdir -p build/lg-q
	@signoff sim signoff/eskarn.toml sparam noise --corner $(LG_Q_CORNERS) --samples 0 -j $(JOBS) \
	  --at state=0 --at q_lg=10,20,40 --out build/lg-q/q > build/lg-q/q.log || true
	@signoff sim signoff/eskarn.toml sparam noise --corner $(LG_Q_CORNERS) --samples 0 -j $(JOBS) \
	  --at state=0 --at q_lg=20,40 --at l_s=0.25n,0.3n,0.35n --out build/lg-q/ls > build/lg-q/ls.log || true
	@{ echo "# Lg's quality factor"; echo; \
	  echo "Written by \`make lg-q\` through scripts/sweep_note.py, at commit $$(git describe --always --dirty)"; \
	  echo "on $$(date -u +%Y-%m-%d), from \`signoff sim signoff/eskarn.toml\` of the sparam and noise benches"; \
	  echo "in state 0 at tt and ss_hot, with the chain on the macro's extraction. q_lg is Lg's Q at"; \
	  echo "2.45 GHz (10 in every other run), and l_s is Ls (0.2 nH in every other run). A miss of"; \
	  echo "the specification's limit is marked."; \
	  echo; echo "## Lg's Q, Ls at 0.2 nH"; echo; \
	  $(PYTHON) scripts/sweep_note.py build/lg-q/q/spec/values.csv --rows nf_db,s21_db,s11_db || exit 1; \
	  echo; echo "## Ls at a higher Q"; echo; \
	  $(PYTHON) scripts/sweep_note.py build/lg-q/ls/spec/values.csv --rows nf_db,s21_db,s11_db || exit 1; \
	  echo; echo "Runs that gave no figure:"; \
	  grep -hE "ngspice|exited|no value|not measured" build/lg-q/q.log build/lg-q/ls.log | sed 's/^/- /' | grep . || echo "none"; \
	} > $(LG_Q_NOTE).new && mv $(LG_Q_NOTE).new $(LG_Q_NOTE)
	@cat $(LG_Q_NOTE)

junctions: deps netlists layout
	@mkdir -p build/junctions
	@signoff sim signoff/eskarn.toml sparam noise --corner $(ALL_CORNERS) --samples 0 -j $(JOBS) \
	  --at state=0 --at junction_share=1,0.5 --out build/junctions > build/junctions.log || true
	@{ echo "# Well junctions counted twice"; echo; \
	  echo "Written by \`make junctions\` through scripts/sweep_note.py, at commit $$(git describe --always --dirty)"; \
	  echo "on $$(date -u +%Y-%m-%d), from \`signoff sim signoff/eskarn.toml\` of the sparam and noise benches"; \
	  echo "in state 0 at the four corners, with the chain on the macro's extraction. junction_share"; \
	  echo "scales the area and perimeter of every well diode in the top netlist: 1 as signed, 0.5"; \
	  echo "halved. S11 is the worst over 2.4 to 2.5 GHz. A miss of the specification's limit is marked."; echo; \
	  $(PYTHON) scripts/sweep_note.py build/junctions/spec/values.csv --rows nf_db,s21_db,s11_db,rollett_k || exit 1; \
	  echo; echo "Runs that gave no figure:"; \
	  grep -E "ngspice|exited|no value|not measured" build/junctions.log | sed 's/^/- /' | grep . || echo "none"; \
	} > $(JUNCTION_NOTE).new && mv $(JUNCTION_NOTE).new $(JUNCTION_NOTE)
	@cat $(JUNCTION_NOTE)

# ------------------------------------------------------------------------------
# Strong input and power-down current
# ------------------------------------------------------------------------------
# Benches that no row uses leave values.csv empty, so the notes are read from
# the figures that signoff sim prints. The compress bench's tone can't be moved
# by --at, because its deck uses the levels outside braces, so strong_input.sp
# carries the raised range.

STRONG_NOTE   := doc/notes/strong-input.md
STRONG_ESD_FIGURES := p1db_dbm,gain_db,rfin_high_10dbm_v,rfin_low_10dbm_v,esd_peak_10dbm_ma,rfin_high_16dbm_v,rfin_low_16dbm_v,esd_peak_16dbm_ma
POWER_NOTE    := doc/notes/powerdown.md

strong-input: deps netlists layout
	@mkdir -p build
	@signoff sim signoff/eskarn.toml strong_input --corner $(ALL_CORNERS) --samples 0 -j $(JOBS) \
	  --at state=5 --out build/strong-input > build/strong-input.log || true
	@signoff sim signoff/eskarn.toml strong_input --corner $(ALL_CORNERS) --samples 0 -j $(JOBS) \
	  --at state=5 --at esd=1 --out build/strong-input-esd > build/strong-input-esd.log || true
	@{ echo "# Strong input"; echo; \
	  echo "Written by \`make strong-input\` through scripts/sweep_note.py, at commit $$(git describe --always --dirty)"; \
	  echo "on $$(date -u +%Y-%m-%d), from \`signoff sim\` of the strong_input bench in state 5 at the four"; \
	  echo "corners, with the chain on the macro's extraction. The bench is the compress"; \
	  echo "bench's stepped tone, 1 dB every 10 ns from -6 to +16 dBm available at RFIN. p1db_dbm is"; \
	  echo "the available input power at which the gain first falls 1 dB below gain_db, the mean of"; \
	  echo "the two lowest steps. The rfin columns are the extremes of RFIN's voltage over the"; \
	  echo "steps at +10 and +16 dBm. No row of the specification covers these figures, so only"; \
	  echo "runs without a figure are marked."; echo; \
	  $(PYTHON) scripts/sweep_note.py build/strong-input.log --printed strong_input \
	    --rows p1db_dbm,gain_db,rfin_high_10dbm_v,rfin_low_10dbm_v,rfin_high_16dbm_v,rfin_low_16dbm_v \
	    || exit 1; \
	  echo; echo "## With ESD diode strings at RFIN"; echo; \
	  echo "The same bench with the fixture's two strings of three p+ to n-well ESD diodes from"; \
	  echo "RFIN to VSS (esd=1). esd_peak is the largest current through the strings, whose"; \
	  echo "junction capacitance carries most of it."; echo; \
	  $(PYTHON) scripts/sweep_note.py build/strong-input-esd.log --printed strong_input \
	    --rows $(STRONG_ESD_FIGURES) || exit 1; \
	} > $(STRONG_NOTE).new && mv $(STRONG_NOTE).new $(STRONG_NOTE)
	@cat $(STRONG_NOTE)

powerdown: deps netlists layout
	@mkdir -p build
	@signoff sim signoff/eskarn.toml powerdown --corner $(ALL_CORNERS) --samples 0 -j $(JOBS) \
	  --out build/powerdown > build/powerdown.log || true
	@{ echo "# Power-down current"; echo; \
	  echo "Written by \`make powerdown\` through scripts/sweep_note.py, at commit $$(git describe --always --dirty)"; \
	  echo "on $$(date -u +%Y-%m-%d), from \`signoff sim\` of the powerdown bench in state 0 at the four"; \
	  echo "corners, with the chain on the macro's extraction. The supply ramps to the"; \
	  echo "corner's VDD in 1 us with EN low, and the supply current is averaged in a transient"; \
	  echo "over 0.4 to 0.5 s (disabled_early_na) and 0.9 to 1 s (disabled_na). EN then rises,"; \
	  echo "and enabled_ma is the average 0.1 to 0.2 ms later. No row of the specification covers"; \
	  echo "these figures, so only runs without a figure are marked."; echo; \
	  $(PYTHON) scripts/sweep_note.py build/powerdown.log --printed powerdown \
	    --rows disabled_na,disabled_early_na,enabled_ma || exit 1; \
	} > $(POWER_NOTE).new && mv $(POWER_NOTE).new $(POWER_NOTE)
	@cat $(POWER_NOTE)

# ------------------------------------------------------------------------------
# Receive-off records
# ------------------------------------------------------------------------------
# The protect bench with the pins at state 0 and at state 5, and receive_off,
# at the four corners. The +16 dBm peaks and the supply currents are judged by
# no row, so the note reads the printed figures of every run.

PROTECT_NOTE    := doc/notes/protect.md
PROTECT_FIGURES := vgs_peak_10dbm_v,vgd_peak_10dbm_v,vgs_peak_16dbm_v,vgd_peak_16dbm_v,vdd_current_10dbm_ma,vdd_current_16dbm_ma
SWITCH_FIGURES  := bypass_vgd_10dbm_v,bypass_vgs_10dbm_v,series_vgd_10dbm_v,series_vgs_10dbm_v,shunt_vgd_10dbm_v,shunt_vgs_10dbm_v,bypass_vgd_16dbm_v,bypass_vgs_16dbm_v,series_vgd_16dbm_v,series_vgs_16dbm_v,shunt_vgd_16dbm_v,shunt_vgs_16dbm_v
ESD_FIGURES     := rfin_high_10dbm_v,rfin_low_10dbm_v,esd_peak_10dbm_ma,vgs_peak_10dbm_v,vgd_peak_10dbm_v,rfin_high_16dbm_v,rfin_low_16dbm_v,esd_peak_16dbm_ma,vgs_peak_16dbm_v,vgd_peak_16dbm_v

protect: deps netlists layout
	@mkdir -p build/protect
	@for state in 0 5; do \
	  signoff sim signoff/eskarn.toml protect --corner $(ALL_CORNERS) --samples 0 -j $(JOBS) \
	    --at state=$$state --out build/protect/state$$state > build/protect/state$$state.log || true; \
	  signoff sim signoff/eskarn.toml protect --corner $(ALL_CORNERS) --samples 0 -j $(JOBS) \
	    --at state=$$state --at esd=1 --out build/protect/esd$$state > build/protect/esd$$state.log || true; \
	done
	@signoff sim signoff/eskarn.toml receive_off --corner $(ALL_CORNERS) --samples 0 -j $(JOBS) \
	  --out build/protect/receive_off > build/protect/receive_off.log || true
	@{ echo "# Receive-off records"; echo; \
	  echo "Written by \`make protect\` through scripts/sweep_note.py, at commit $$(git describe --always --dirty)"; \
	  echo "on $$(date -u +%Y-%m-%d), from \`signoff sim signoff/eskarn.toml\` of the protect and receive_off"; \
	  echo "benches at the four corners, with the chain on the macro's extraction. EN is low. The protect"; \
	  echo "bench steps a 2.45 GHz tone from +10 to +16 dBm available at RFIN, and each peak is the"; \
	  echo "largest magnitude of M1's gate-to-source or gate-to-drain voltage over the last 8 periods"; \
	  echo "of its level, beside the supply current averaged over the same periods. A miss of a"; \
	  echo "row's limit is marked, and the +16 dBm figures and the currents are judged by no row."; \
	  for state in 0 5; do \
	    echo; echo "## Pins at state $$state"; echo; \
	    $(PYTHON) scripts/sweep_note.py build/protect/state$$state.log --printed protect \
	      --limits signoff/eskarn.toml --rows $(PROTECT_FIGURES) || exit 1; \
	  done; \
	  for state in 0 5; do \
	    echo; echo "## Switches at RFIN, pins at state $$state"; echo; \
	    echo "Peak gate-to-drain and gate-to-source voltages of the bypass's input half (bypass),"; \
	    echo "section 1's series switch (series) and its input shunt (shunt), drain on RFIN's side."; echo; \
	    $(PYTHON) scripts/sweep_note.py build/protect/state$$state.log --printed protect \
	      --limits signoff/eskarn.toml --rows $(SWITCH_FIGURES) || exit 1; \
	  done; \
	  for state in 0 5; do \
	    echo; echo "## With ESD diode strings at RFIN, pins at state $$state"; echo; \
	    echo "The fixture's two strings of three p+ to n-well ESD diodes from RFIN to VSS (esd=1)."; \
	    echo "esd_peak is the largest current through the strings, most of it their junctions'"; \
	    echo "charging current."; echo; \
	    $(PYTHON) scripts/sweep_note.py build/protect/esd$$state.log --printed protect \
	      --limits signoff/eskarn.toml --rows $(ESD_FIGURES) || exit 1; \
	  done; \
	  echo; echo "## Gain to the LNA input, pins at state 0 against state 5"; echo; \
	  $(PYTHON) scripts/sweep_note.py build/protect/receive_off.log --printed receive_off \
	    --limits signoff/eskarn.toml --rows off_gain_state0_db,off_gain_state5_db,off_error_db || exit 1; \
	} > $(PROTECT_NOTE).new && mv $(PROTECT_NOTE).new $(PROTECT_NOTE)
	@cat $(PROTECT_NOTE)

# ------------------------------------------------------------------------------
# Long forms of the shortened transients
# ------------------------------------------------------------------------------
# compress, function and the model bench once in their long form and once as
# CI runs them, at one corner, with the differences into a note.

LONG_CORNER := tt
LONG_NOTE   := doc/notes/long-forms.md

long-forms: deps netlists layout model
	@mkdir -p build/long-forms
	@{ echo "# Long forms of the transient benches"; echo; \
	  echo "Written by \`make long-forms\` through scripts/long_forms.py, at commit $$(git describe --always --dirty)"; \
	  echo "on $$(date -u +%Y-%m-%d), from \`signoff sim signoff/eskarn.toml\` at $(LONG_CORNER), with the chain"; \
	  echo "on the macro's extraction, one core a run."; echo; \
	  $(PYTHON) scripts/long_forms.py --corner $(LONG_CORNER) --jobs $(JOBS) --out build/long-forms || exit 1; \
	} > $(LONG_NOTE).new && mv $(LONG_NOTE).new $(LONG_NOTE)
	@cat $(LONG_NOTE)

# ------------------------------------------------------------------------------
# Datasheet tables
# ------------------------------------------------------------------------------
# The label takes the checked-out commit and the date of the run's values, so a
# run made at another commit must be named by RUN_LABEL.

RUN       ?= build/signoff/eskarn
RUN_LABEL ?= signoff run signoff/eskarn.toml at commit $(shell git describe --always --dirty), \
             $(shell date -u -r $(RUN)/spec/values.csv +%Y-%m-%d 2>/dev/null)

PACKAGE_RUN       ?= $(dir $(RUN))package
PACKAGE_RUN_LABEL ?= $(subst signoff/eskarn.toml,signoff/package.toml,$(RUN_LABEL))

datasheet:
	$(PYTHON) scripts/datasheet_tables.py $(RUN)/spec/values.csv --model $(RUN)/spec/model --run "$(strip $(RUN_LABEL))"
	$(PYTHON) scripts/datasheet_tables.py $(PACKAGE_RUN)/spec/values.csv --package --limits signoff/package.toml \
	  --run "$(strip $(PACKAGE_RUN_LABEL))"

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------
# Two lanes share the configurations. The main lane runs the chain and then
# the package range, whose many short runs fill every core, and the side lane
# starts with the configurations whose single runs are longest (bias over
# temperature, crossings). Each lane then claims the next configuration left.
# Each run's whole output is printed when it ends, then every configuration's
# verdict, and any failed run fails the target. signoff gives each of the
# chain's four faults a quarter of the chain's cores, and two of them rerun
# long benches, so the chain takes every core and the side lane's quarter
# shares them.

MAIN_CONFIGS := $(filter $(CONFIGS),signoff/eskarn.toml signoff/package.toml)
SIDE_FIRST   := $(filter $(CONFIGS),signoff/bias_temp.toml signoff/crossings.toml)
SIDE_CONFIGS := $(SIDE_FIRST) $(filter-out $(MAIN_CONFIGS) $(SIDE_FIRST),$(CONFIGS))
SIDE_JOBS    ?= $(shell j=$$(( $(JOBS) / 4 )); echo $$(( j > 0 ? j : 1 )))
MAIN_JOBS    ?= $(JOBS)
TEST_LOGS    := build/test

test: unit signoff pending

unit: deps
	$(PYTHON) -m pytest -q tests

# mkdir claims a configuration, since it fails for the second lane to try
signoff: deps netlists layout model
	@rm -rf $(TEST_LOGS) && mkdir -p $(TEST_LOGS)
	@lane() { \
	  cores=$$1; shift; \
	  for config in "$$@"; do \
	    name=$$(basename $$config .toml); \
	    mkdir $(TEST_LOGS)/$$name.claimed 2>/dev/null || continue; \
	    signoff run $$config -j $$cores > $(TEST_LOGS)/$$name.log 2>&1; \
	    echo $$? > $(TEST_LOGS)/$$name.status; \
	    flock $(TEST_LOGS)/.print sh -c "echo '== signoff run $$config -j $$cores'; cat $(TEST_LOGS)/$$name.log"; \
	  done; \
	}; \
	lane $(MAIN_JOBS) $(MAIN_CONFIGS) $(SIDE_CONFIGS) & \
	lane $(SIDE_JOBS) $(SIDE_CONFIGS) & \
	wait; \
	echo "== verdicts"; \
	failed=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "$$config: $$(tail -n 1 $(TEST_LOGS)/$$name.log 2>/dev/null)"; \
	  [ "$$(cat $(TEST_LOGS)/$$name.status 2>/dev/null)" = 0 ] || failed=1; \
	done; \
	exit $$failed

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build spec
