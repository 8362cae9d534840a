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
# The comparator strobes after P1 falls, so DOUT changes a few to some tens of
# ns after the falling CLK edge. din therefore gets half a period as its least
# delay and 100 ns more as its largest, several times the strobe and latch delay.
# rst_n keeps a fifth of a period, and the host has a whole 8 kHz word to read dout.
set din_min       [expr {$clk_period * 0.5}]
set din_max       [expr {$clk_period * 0.5 + 100.0}]
set input_budget  [expr {$clk_period * 0.2}]
set output_budget [expr {$clk_period * 0.2}]

set_input_delay  -min $din_min      -clock clk [get_ports din]
set_input_delay  -max $din_max      -clock clk [get_ports din]
set_input_delay  $input_budget      -clock clk [get_ports rst_n]
set_output_delay $output_budget -clock clk [get_ports {dout[*] dvalid}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {din rst_n}]
set_load 0.01 [all_outputs]
