# ============================================================================
# constraint.sdc
# Timing constraints of tune_fsm, 16 MHz
# ============================================================================
current_design tune_fsm

# ---------------------------------------------------------------- clock
set clk_period 62.5
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]
set_clock_transition 0.2 [get_clocks clk]

# The flow sources this file again after the clock tree is built, so the clock
# must then stay propagated.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# ---------------------------------------------------------------- ports
# start and osc arrive asynchronously into synchronisers and rst_n into the
# reset synchroniser, so a fifth of the period bounds them like the outputs.
set io_delay [expr {$clk_period * 0.2}]
set inputs   [get_ports {rst_n start osc}]
set_input_delay $io_delay -clock clk $inputs
set_output_delay $io_delay -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 [all_outputs]

# ---------------------------------------------------------------- derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
