KIT := $(PDK_ROOT)/ihp-sg13g2
STDCELL := $(KIT)/libs.ref/sg13g2_stdcell
LIBERTY := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
BUILD := build
PYTHON := python3
VENV := $(BUILD)/venv

SEQ := $(BUILD)/seq/eggdoc_sequencer.spice

.PHONY: all sequencer wakeup test unit signoff clean

all: sequencer

sequencer: $(SEQ)

$(BUILD)/seq/eggdoc_sequencer.json: rtl/eggdoc_sequencer.sv synth/eggdoc_sequencer.tcl
	mkdir -p $(BUILD)/seq
	TMPDIR=/tmp LIBERTY=$(LIBERTY) OUT=$(BUILD)/seq yosys -q -l $(BUILD)/seq/yosys.log -c synth/eggdoc_sequencer.tcl

$(SEQ): $(BUILD)/seq/eggdoc_sequencer.json scripts/gate_spice.py
	$(PYTHON) scripts/gate_spice.py $< eggdoc_sequencer --kit-spice $(STDCELL)/spice/sg13g2_stdcell.spice > $@.tmp
	mv $@.tmp $@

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
