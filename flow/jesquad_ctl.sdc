current_design jesquad_ctl

# CLOCK: 32.768 kHz
set period 30517.578
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# Once the tree is built its latency is real.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# PORTS: a fifth of the period outside on each side
set inputs [list [get_ports rst_n] [get_ports range_req]]
set outputs [list [get_ports range] [get_ports ready]]
set_input_delay -clock clk -max [expr {0.2 * $period}] $inputs
set_input_delay -clock clk -min 0.0 $inputs
set_output_delay -clock clk -max [expr {0.2 * $period}] $outputs
set_output_delay -clock clk -min 0.0 $outputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat $inputs [get_ports clk]]
set_load 0.01 $outputs

# DERATE: 5 % on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
