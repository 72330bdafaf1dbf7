KIT := $(PDK_ROOT)/ihp-sg13g2
STDCELL := $(KIT)/libs.ref/sg13g2_stdcell
LIBERTY := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
BUILD := build
PYTHON := python3
VENV := $(BUILD)/venv

SEQ := $(BUILD)/seq/eggdoc_sequencer.spice

.PHONY: all sequencer layout wakeup test unit signoff clean

all: sequencer

sequencer: $(SEQ)

$(BUILD)/seq/eggdoc_sequencer.json: rtl/eggdoc_sequencer.sv synth/eggdoc_sequencer.tcl
	mkdir -p $(BUILD)/seq
	TMPDIR=/tmp LIBERTY=$(LIBERTY) OUT=$(BUILD)/seq yosys -q -l $(BUILD)/seq/yosys.log -c synth/eggdoc_sequencer.tcl

$(SEQ): $(BUILD)/seq/eggdoc_sequencer.json scripts/gate_spice.py
	$(PYTHON) scripts/gate_spice.py $< eggdoc_sequencer --kit-spice $(STDCELL)/spice/sg13g2_stdcell.spice > $@.tmp
	mv $@.tmp $@

# drawn analog blocks: layout/CELL.tcl draws CELL in Magic, in build/layout
LAYOUTS := $(patsubst layout/%.tcl,$(BUILD)/layout/%.gds,$(filter-out layout/draw.tcl,$(wildcard layout/*.tcl)))

layout: $(LAYOUTS)

$(BUILD)/layout/%.gds: layout/%.tcl layout/draw.tcl scripts/gds_extblock.py
	mkdir -p $(@D)
	rm -f $@ $(@D)/$*.mag
	cd $(@D) && magic -dnull -noconsole -rcfile $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc $(CURDIR)/$< < /dev/null > $*.log 2>&1
	$(PYTHON) scripts/gds_extblock.py $@

# the core loads the other blocks as subcells
$(BUILD)/layout/eggdoc_core.gds: $(BUILD)/layout/eggdoc_cmfb.gds $(BUILD)/layout/eggdoc_opamp.gds $(BUILD)/layout/eggdoc_canceller.gds

$(VENV)/ok: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# wake-up of the whole stage at tt, sequencer at transistor level
wakeup: $(SEQ) $(VENV)/ok
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/eggdoc.toml wakeup --corner tt

unit: $(SEQ) $(VENV)/ok
	$(VENV)/bin/python -m pytest -q tests

signoff: $(SEQ) $(VENV)/ok
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run signoff/eggdoc.toml

test: unit signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
