KIT := $(PDK_ROOT)/ihp-sg13g2
STDCELL := $(KIT)/libs.ref/sg13g2_stdcell
LIBERTY := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
BUILD := build

SEQ := $(BUILD)/seq/eggdoc_sequencer.spice

.PHONY: all sequencer wakeup signoff test clean

all: sequencer

sequencer: $(SEQ)

$(BUILD)/seq/eggdoc_sequencer.json: rtl/eggdoc_sequencer.sv synth/eggdoc_sequencer.tcl
	mkdir -p $(BUILD)/seq
	TMPDIR=/tmp LIBERTY=$(LIBERTY) OUT=$(BUILD)/seq yosys -q -l $(BUILD)/seq/yosys.log -c synth/eggdoc_sequencer.tcl

$(SEQ): $(BUILD)/seq/eggdoc_sequencer.json scripts/gate_spice.py
	python3 scripts/gate_spice.py $< eggdoc_sequencer --kit-spice $(STDCELL)/spice/sg13g2_stdcell.spice > $@.tmp
	mv $@.tmp $@

clean:
	rm -rf $(BUILD)
