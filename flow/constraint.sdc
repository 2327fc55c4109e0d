# FIGDUO controller constraints

current_design figduo_ctrl

set clk_period 25.0
set io_budget [expr {0.2 * $clk_period}]

# Clock
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# Ports
# en, mode_fm and rst_n are asynchronous to clk. They still get a fifth of the period, so the
# wire into the first synchroniser stage stays short.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {en mode_fm rst_n}]
set_load 0.01 [all_outputs]
set_input_delay $io_budget -clock clk [get_ports {en mode_fm rst_n}]
set_output_delay $io_budget -clock clk [all_outputs]

# Derate early and late paths by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05
