KIT := $(PDK_ROOT)/ihp-sg13g2
STDCELL := $(KIT)/libs.ref/sg13g2_stdcell
LIBERTY := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
BUILD := build
PYTHON := python3
VENV := $(BUILD)/venv
# a Python with the klayout module, for the GDS step of the layout
KPYTHON := $(or $(PYTHON_EXE),python3)

SEQ := $(BUILD)/seq/eggdoc_sequencer.spice
# logic view of the same gates, for the stage's long transients
SEQ_LOGIC := $(BUILD)/seq/eggdoc_sequencer_logic.spice $(BUILD)/seq/eggdoc_sequencer.vvp

.PHONY: all sequencer layout wakeup test unit signoff crossings results-schematic results clean

all: sequencer

sequencer: $(SEQ) $(SEQ_LOGIC)

$(BUILD)/seq/eggdoc_sequencer.json: rtl/eggdoc_sequencer.sv synth/eggdoc_sequencer.tcl
	mkdir -p $(BUILD)/seq
	TMPDIR=/tmp LIBERTY=$(LIBERTY) OUT=$(BUILD)/seq yosys -q -l $(BUILD)/seq/yosys.log -c synth/eggdoc_sequencer.tcl

$(SEQ): $(BUILD)/seq/eggdoc_sequencer.json scripts/gate_spice.py
	$(PYTHON) scripts/gate_spice.py $< eggdoc_sequencer --kit-spice $(STDCELL)/spice/sg13g2_stdcell.spice > $@.tmp
	mv $@.tmp $@

# icarus needs -gspecify for the kit's specify blocks, and warns that it leaves their timing checks out
$(BUILD)/seq/eggdoc_sequencer.vvp: $(BUILD)/seq/eggdoc_sequencer.json
	iverilog -g2012 -gspecify -s eggdoc_sequencer -o $@ $(BUILD)/seq/eggdoc_sequencer.v \
	    $(STDCELL)/verilog/sg13g2_stdcell.v $(STDCELL)/verilog/sg13g2_udp.v > $(BUILD)/seq/iverilog.log 2>&1 \
	    || { cat $(BUILD)/seq/iverilog.log; exit 1; }

$(BUILD)/seq/eggdoc_sequencer_logic.spice: $(BUILD)/seq/eggdoc_sequencer.json scripts/gate_spice.py
	$(PYTHON) scripts/gate_spice.py $< eggdoc_sequencer --kit-spice $(STDCELL)/spice/sg13g2_stdcell.spice \
	    --liberty $(LIBERTY) --logic '$$ROOT/$(BUILD)/seq/eggdoc_sequencer.vvp' > $@.tmp
	mv $@.tmp $@

# drawn analog blocks: layout/CELL.tcl draws CELL in Magic, in build/layout
LAYOUTS := $(patsubst layout/%.tcl,$(BUILD)/layout/%.gds,$(filter-out layout/draw.tcl,$(wildcard layout/*.tcl)))

layout: $(LAYOUTS) $(BUILD)/layout/eggdoc_analog.lef

$(BUILD)/layout/%.gds: layout/%.tcl layout/draw.tcl scripts/gds_extblock.py
	mkdir -p $(@D)
	rm -f $@ $(@D)/$*.mag
	cd $(@D) && magic -dnull -noconsole -rcfile $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc $(CURDIR)/$< < /dev/null > $*.log 2>&1
	$(KPYTHON) scripts/gds_extblock.py $@

# the core loads the other blocks as subcells, and the macro loads the core, the bias and the bank
$(BUILD)/layout/eggdoc_core.gds: $(BUILD)/layout/eggdoc_cmfb.gds $(BUILD)/layout/eggdoc_opamp.gds $(BUILD)/layout/eggdoc_canceller.gds
$(BUILD)/layout/eggdoc_analog.gds: $(BUILD)/layout/eggdoc_core.gds $(BUILD)/layout/eggdoc_bias.gds $(BUILD)/layout/eggdoc_gain_bank.gds

# the macro's abstract, written by the same Magic run (lef write -hide)
$(BUILD)/layout/eggdoc_analog.lef: $(BUILD)/layout/eggdoc_analog.gds
	test -f $@ && touch $@

# the macro's outline with its blocks, pins and the sequencer's place, and the core's picture, from the
# built GDS
.PHONY: outline
outline: $(BUILD)/layout/eggdoc_analog.gds $(BUILD)/layout/eggdoc_core.gds
	$(KPYTHON) scripts/outline_png.py $(BUILD)/layout/eggdoc_analog.gds doc/eggdoc_analog_outline.png
	$(KPYTHON) scripts/layout_png.py $(BUILD)/layout/eggdoc_core.gds doc/eggdoc_core_layout.png

$(VENV)/ok: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# wake-up of the whole stage at tt, sequencer at transistor level
wakeup: $(SEQ) $(SEQ_LOGIC) $(VENV)/ok
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/eggdoc.toml wakeup --corner tt

# ngspice's stops in the sequencer-included wake-up, counted over clock phases for each corner and
# remedy; hours of simulation, so not part of make test. The remedy logic is the wakeup bench with the
# sequencer's logic view, and the others change the bench with the kit's cells. The runs end at
# STOP_UNTIL us, and 7.02 runs the whole bench, which gives the logic view's wake-up error at each phase.
STOP_REMEDIES ?= logic
STOP_CORNERS ?= tt ss_cold ff_hot
STOP_PHASES ?= 10
STOP_UNTIL ?= 7.02
STOP_FIRST ?= 0
STOP_JOBS ?= 3

.PHONY: stops
stops: $(SEQ) $(SEQ_LOGIC) layout
	signoff extract signoff/eggdoc.toml eggdoc_core --out $(BUILD)/stops.extract
	$(PYTHON) scripts/stops.py --remedies "$(STOP_REMEDIES)" --corners "$(STOP_CORNERS)" \
	    --phases $(STOP_PHASES) --first $(STOP_FIRST) --until $(STOP_UNTIL) --jobs $(STOP_JOBS)

# records too long for the transistors, on the model with the parameters that its bench extracts at
# each corner, MODEL_RECORD_JOBS corners at a time; writes doc/model_records.rst
MODEL_RECORD_JOBS ?= 2

.PHONY: model-records
model-records: layout
	$(PYTHON) scripts/model_records.py --fresh --jobs $(MODEL_RECORD_JOBS)

# the sequencer through the stock OpenROAD flow, timed at the slow and fast corners
.PHONY: flow
flow:
	bash flow/run.sh

unit: $(SEQ) $(SEQ_LOGIC) $(VENV)/ok
	$(VENV)/bin/python -m pytest -q tests

# every configuration in signoff/ (the locked limits file is included, not run)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# the stage's configuration takes every core, and the small ones run beside it on two each, to fill the
# cores that its last long runs leave idle; each log is printed when all have ended
MAIN_CONFIG := signoff/eggdoc.toml

signoff: $(SEQ) $(SEQ_LOGIC) $(VENV)/ok layout
	mkdir -p $(BUILD)/signoff-logs
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); rm -f $(BUILD)/signoff-logs/$$name.rc; \
	    if [ $$config = $(MAIN_CONFIG) ]; then jobs=$$(nproc); else jobs=2; fi; \
	    ( PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run -j $$jobs $$config > $(BUILD)/signoff-logs/$$name.log 2>&1; \
	      echo $$? > $(BUILD)/signoff-logs/$$name.rc ) & \
	done; wait; \
	status=0; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); cat $(BUILD)/signoff-logs/$$name.log; \
	    [ "$$(cat $(BUILD)/signoff-logs/$$name.rc 2>/dev/null)" = 0 ] || { echo "signoff run $$config failed"; status=1; }; \
	done; exit $$status

# each block's shortest bench at the corners of the range that the lock does not hold, and the 0 dB tone
# at tt, as BLOCK:BENCH:CORNERS
CROSSINGS := crossings/eggdoc_crossings.toml
CROSSED := ss_hot,ff_hot_low,ff_cold,ss_cold_bcs,ff_hot_wcs
CROSSING_RUNS := eggdoc:tone_0db:tt eggdoc_sequencer:sequence:$(CROSSED) eggdoc_bias:startup:$(CROSSED) eggdoc_core:offset:$(CROSSED) eggdoc_core:offset_sweep:$(CROSSED) \
    eggdoc_core:range:$(CROSSED) eggdoc_gain_bank:ac:$(CROSSED)

# one signoff sim for each bench and corner, CROSSING_JOBS at a time; every run goes on when one fails,
# and the table of signoff's verdicts then fails on any row that gave no figure
CROSSING_JOBS ?= 6

crossings: $(SEQ) $(VENV)/ok layout
	rm -rf $(BUILD)/crossings
	mkdir -p $(BUILD)/crossings
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(PYTHON) scripts/crossings.py $(CROSSINGS) $(BUILD)/crossings \
	    --runs "$(CROSSING_RUNS)" --jobs $(CROSSING_JOBS)

# M1.e and LU.b as the rules read, on the drawn macro, where the kit's deck misses shapes they cover
.PHONY: layout-rules
layout-rules: layout
	$(KPYTHON) scripts/layout_rules.py $(BUILD)/layout/eggdoc_analog.gds

test: unit layout-rules signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# the tables and curves of the README and the datasheet: every bench on the schematic, and the sign-off
# runs of the stage and of the loops on the extracted layouts, by default the last ones here (SIGNED
# names another run's build/signoff folder, and RESULTS_RUN names the runs in the tables)
BENCHES := offset offset_sweep range wakeup wakeup_analog ac ac_fast loop cm_step cancel_step psrr startup tone noise powerdown output_cm model
LOOP_BENCHES := loop_vg psrr_offset core_ac
SIGNED ?= $(BUILD)/signoff
SIGNED_SPEC := $(SIGNED)/eggdoc/spec
RESULTS_DATE := $(shell date +%Y-%m-%d)
RESULTS_RUN ?= signoff sim of every bench with --schematic (make results-schematic) and signoff run on each configuration, $(RESULTS_DATE)
RESULTS_JOBS ?= 2
PLOT_VENV := $(BUILD)/venv-plots

results-schematic: $(SEQ) $(SEQ_LOGIC) $(VENV)/ok
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/eggdoc.toml $(BENCHES) -j $(RESULTS_JOBS) --schematic --out $(BUILD)/results/schematic
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/eggdoc_loops.toml $(LOOP_BENCHES) -j $(RESULTS_JOBS) --schematic --out $(BUILD)/results/schematic_loops
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/eggdoc_analog.toml ac -j $(RESULTS_JOBS) --schematic --out $(BUILD)/results/schematic_analog

results:
	$(PYTHON) scripts/results_table.py \
	    $(BUILD)/results/schematic/spec/values.csv,$(BUILD)/results/schematic_loops/spec/values.csv,$(BUILD)/results/schematic_analog/spec/values.csv \
	    $(SIGNED_SPEC)/values.csv,$(SIGNED)/eggdoc_loops/spec/values.csv,$(SIGNED)/eggdoc_analog/spec/values.csv \
	    --config signoff/eggdoc.toml --config signoff/eggdoc_loops.toml --config signoff/eggdoc_analog.toml \
	    --run "$(RESULTS_RUN)" --readme README.md \
	    --model tt=$(SIGNED_SPEC)/model/tt/command.log ss_cold=$(SIGNED_SPEC)/model/ss_cold/command.log \
	        ff_hot=$(SIGNED_SPEC)/model/ff_hot/command.log \
	    --model-run "the model bench in the same sign-off run" --flow $(SIGNED_SPEC)/flow/tt/command.log \
	    --datasheet doc/datasheet.rst

$(PLOT_VENV)/ok: requirements-plots.txt
	$(PYTHON) -m venv $(PLOT_VENV)
	$(PLOT_VENV)/bin/pip install -q -r requirements-plots.txt
	touch $@

# the datasheet's curves, from the same sign-off run
.PHONY: plots
plots: $(PLOT_VENV)/ok
	$(PLOT_VENV)/bin/python scripts/datasheet_plots.py --out doc --offset $(SIGNED_SPEC)/offset \
	    --model $(SIGNED_SPEC)/model/tt $(SIGNED_SPEC)/model/ss_cold $(SIGNED_SPEC)/model/ff_hot

clean:
	rm -rf $(BUILD)
