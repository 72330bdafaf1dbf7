current_design eggdoc_sequencer

set period 50.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk pd}]
set_load 0.005 [get_ports {cancel_en cancel_fast}]

# pd sets and clears the flops asynchronously and comes from outside the clock domain, so its paths are
# bounded by a max delay in place of setup and have no hold or removal check. Without the zero input
# delay the wake gate's enable is left unconstrained.
set_input_delay 0.0 -clock clk [get_ports pd]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]

# outputs drive the canceller's inverters, which have no clock
set_output_delay -max 10.0 -clock clk [get_ports {cancel_en cancel_fast}]
set_output_delay -min 0.0 -clock clk [get_ports {cancel_en cancel_fast}]
