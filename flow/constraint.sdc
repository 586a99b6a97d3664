# Decimator timing constraints

current_design dhow_decimator

# Clock at 1.024 MHz, with margins for setup and hold
set clk_period 976.6
create_clock -name clk_l -period $clk_period [get_ports clk_l]
set_clock_uncertainty -setup 1.0 [get_clocks clk_l]
set_clock_uncertainty -hold 0.1 [get_clocks clk_l]

# Propagate the clock once the flow has built its tree
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk_l]
}

# Drive every input from a unit buffer, load every output with 10 fF
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Time the bitstream, which changes half a period before the rising edge
set_input_delay -clock clk_l -max [expr {$clk_period / 2}] [get_ports bit_l]
set_input_delay -clock clk_l -min [expr {$clk_period / 2}] [get_ports bit_l]

# Time select and the integrator reset, which change a quarter period after the rising edge.
# rst_l is captured on the falling edge, so its paths have half a period less.
set_input_delay -clock clk_l -max [expr {$clk_period / 4}] [get_ports {sel_l[*] rst_l}]
set_input_delay -clock clk_l -min [expr {$clk_period / 4}] [get_ports {sel_l[*] rst_l}]

# Bound the asynchronous logic reset to its synchronizer.
# rst_n comes at any time, so it keeps a bound and gets no hold check.
set_input_delay -clock clk_l 0 [get_ports rst_n]
set_max_delay 20 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Give the column logic half a period to take the outputs on the next rising edge
set_output_delay -clock clk_l -max [expr {$clk_period / 2}] [all_outputs]
set_output_delay -clock clk_l -min 0 [all_outputs]
