current_design dac_sequencer

set period 20.0
set clock_port [get_ports clk]
set asynchronous_inputs [get_ports {pd rst_n range_mode}]

# CLOCK
create_clock -name clk -period $period $clock_port
set_clock_uncertainty 0.2 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_transition 1.5 [current_design]

# ASYNCHRONOUS INPUTS
# PD and RST_N clear the registers at any time and their release is synchronised, and RANGE passes a
# synchroniser and starts the clock gate at any time, so none of them has a hold check. A bound of half a
# period keeps their wires short.
set_input_delay 0 -clock clk $asynchronous_inputs
set_max_delay [expr {$period / 2}] -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# OUTPUTS
# The enables feed the level shifters of the macro, which sample nothing, so a fifth of the period is
# left outside.
set_output_delay [expr {$period / 5}] -clock clk [all_outputs]
