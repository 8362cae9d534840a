# ------------------------------------------------------------------------------
# constraint.sdc
# Timing constraints of the sinc3 decimator
# ------------------------------------------------------------------------------

current_design sinc3_decimator

# ---------------------------------------------------------------- clock
set clk_period 3906.25
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 1.0  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
set_clock_transition         0.5  [get_clocks clk]

# ---------------------------------------------------------------- inputs and outputs
# A fifth of a period at each port. The bitstream is valid soon after the
# modulator's rising edge, and the host has a whole 8 kHz word to read dout.
set input_budget  [expr {$clk_period * 0.2}]
set output_budget [expr {$clk_period * 0.2}]

set_input_delay  $input_budget  -clock clk [get_ports {din rst_n}]
set_output_delay $output_budget -clock clk [get_ports {dout[*] dvalid}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {din rst_n}]
set_load 0.01 [all_outputs]
