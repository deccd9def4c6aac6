current_design haber_lume_ctrl

source /opt/signoff/sdc.tcl

# CLOCK
set clk_period 5.0
set clk_io_pct 0.2

create_clock -name clk -period $clk_period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# The port delays count from the registers' mean clock arrival once the tree is built.
set io_delay [expr {$clk_period * $clk_io_pct}]
set outside [at_mean_arrival clk]

# dout keeps a plain input delay, not a false path: its two-flop synchroniser takes the asynchronous edges.
set_input_delay {*}$outside $io_delay [all_inputs -no_clocks]
set_output_delay {*}$outside $io_delay [all_outputs]
