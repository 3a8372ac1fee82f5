# ============================================================================
# corner_sta.tcl -- routed rail_ctrl timed at one library corner
# ============================================================================

read_liberty $::env(CORNER_LIBERTY)
read_verilog $::env(ROUTED_NETLIST)
link_design rail_ctrl

set ::clock_tree_built 1
read_sdc $::env(RAIL_CTRL_SDC)
read_spef $::env(ROUTED_SPEF)

# ---------------------------------------------------------------- checks
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

# ---------------------------------------------------------------- figures
puts "corner.setup_ns = [format %.4f [worst_slack -max]]"
puts "corner.hold_ns = [format %.4f [worst_slack -min]]"
