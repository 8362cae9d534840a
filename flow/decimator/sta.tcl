# ------------------------------------------------------------------------------
# sta.tcl
# Routed decimator timed at one corner with derate
# ------------------------------------------------------------------------------

# ---------------------------------------------------------------- design
read_liberty $::env(STA_LIBERTY)
read_verilog $::env(STA_NETLIST)
link_design  sinc3_decimator
read_spef    $::env(STA_SPEF)
read_sdc     $::env(STA_SDC)
set_propagated_clock [all_clocks]

# ---------------------------------------------------------------- derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- checks
# check_setup returns 1 when no endpoint is unconstrained and every clock is defined
set clean [check_setup -verbose]
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts [format "result %s clean %d" $::env(STA_CORNER) $clean]
puts [format "result %s setup %.4f" $::env(STA_CORNER) [worst_slack -max]]
puts [format "result %s hold %.4f"  $::env(STA_CORNER) [worst_slack -min]]
