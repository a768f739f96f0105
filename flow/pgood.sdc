# Power-good logic: clock, port budgets and derates

# The always-on clock runs at 1 MHz. We constrain it at fifty times that rate
# to keep a wide margin.
create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# drivers and loads
set inputs [get_ports {rst_n pgok}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n pgok}]
set_load 0.010 [get_ports pg]

# derates as at sign-off
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port budgets count from the mean clock arrival at the registers once the
# tree is built. rst_n and pgok reach only the asynchronous clears, so their
# budgets are checked as recovery and removal.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 4.0 $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max 4.0 [get_ports pg]
set_output_delay {*}$outside -min 0.0 [get_ports pg]
