# port budgets from the mean clock arrival
source /opt/signoff/sdc.tcl

create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
# sourced again once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

set outside [at_mean_arrival clk]
set clocked_inputs [get_ports {test count[*]}]
set_input_delay {*}$outside -max 20 $clocked_inputs
set_input_delay {*}$outside -min 0 $clocked_inputs
set_output_delay {*}$outside -max 20 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# pk and stop go only to two-stage synchronisers, and rst_n is released
# without one because the first clock after release can change only timer[0]
# and the synchronisers' first stages. Each keeps a bound and no hold check.
set asynchronous_inputs [get_ports {pk stop rst_n}]
set_input_delay 0 -clock clk $asynchronous_inputs
set_max_delay 10 -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs
