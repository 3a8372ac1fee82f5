# ============================================================================
# rail_ctrl.sdc -- 25 MHz clock, ports and derates of rail_ctrl
# ============================================================================

set period 40.0

# ---------------------------------------------------------------- clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# ---------------------------------------------------------------- drive and load
set inputs  [get_ports {rst_n en_in trim_load trim_data nv_code* nv_valid pump_req}]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_load 0.01 $outputs

# ---------------------------------------------------------------- derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- test port
set test_inputs [get_ports {trim_load trim_data}]
set_input_delay -clock clk -max [expr {0.2 * $period}] $test_inputs
set_input_delay -clock clk -min 0.0                    $test_inputs

# ---------------------------------------------------------------- asynchronous inputs
# rst_n, en_in and pump_req enter through two-flop synchronisers, and the
# store's word is static from before reset ends: bound their delay and
# leave out hold, which metastability settles.
set async_inputs [get_ports {rst_n en_in pump_req nv_code* nv_valid}]
set_input_delay -clock clk 0.0 $async_inputs
set_max_delay [expr {0.5 * $period}] -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# ---------------------------------------------------------------- outputs
set_output_delay -clock clk -max [expr {0.2 * $period}] $outputs
set_output_delay -clock clk -min 0.0                    $outputs
