# ----------------------------------------------------------------------------
# constraint.sdc  sequencer at 100 MHz
# ----------------------------------------------------------------------------

# The flow reads the ABC target from this line.
set clk_period 10.0

# Clock
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# Derates on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Ports
set inputs [delete_from_list [all_inputs] [get_ports clk]]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_input_delay  -clock clk -max 2.0 $inputs
set_input_delay  -clock clk -min 0.1 $inputs
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_load 0.010 [all_outputs]
