# ----------------------------------------------------------------------------
# constraint.sdc    Timing constraints of the wake sequencer
# ----------------------------------------------------------------------------

current_design sequencer

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

create_clock -name clk -period 500 [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# registered outputs into the level shifters
set outputs [get_ports {enable precharge ready}]
set_output_delay -clock clk -max 100 $outputs
set_output_delay -clock clk -min 0   $outputs

# Asynchronous inputs, since wake rises through the synchroniser, and after a fall of wake or a release of rst_n every later register is at its reset value within two edges
set_false_path -from [get_ports {rst_n wake}]
