source /opt/signoff/sdc.tcl

set clock_period 100.0
set port_budget [expr {0.2 * $clock_period}]

create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

set inputs [all_inputs -no_clocks]
set outputs [all_outputs]

# pins of the macro, driven by and driving kit cells
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_load 0.01 $outputs

# rst_n is asynchronous, and its release is held to the same budget as
# the other inputs so that recovery and removal are timed
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max $port_budget $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max $port_budget $outputs
set_output_delay {*}$outside -min 0 $outputs

set_timing_derate -early 0.95
set_timing_derate -late 1.05
