set liberty $::env(LIBERTY)
set out $::env(OUT)

yosys read_liberty -lib $liberty
yosys read_slang rtl/eggdoc_sequencer.sv --top eggdoc_sequencer
yosys synth -top eggdoc_sequencer -flatten
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys opt_clean
yosys check -assert
yosys tee -o $out/eggdoc_sequencer.stat stat -liberty $liberty
yosys write_json $out/eggdoc_sequencer.json
yosys write_verilog -noattr $out/eggdoc_sequencer.v
