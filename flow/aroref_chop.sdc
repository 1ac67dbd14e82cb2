# the oscillator runs near 4 MHz, so a 10 ns period leaves a wide margin
set period 10
create_clock -name clock -period $period [get_ports clock]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.01 [all_outputs]
set_max_transition 1.5 [current_design]

set inputs [get_ports {chop reset_n}]
set outputs [get_ports {chop_clock chop_enable}]
set_input_delay 0 -clock clock $inputs
set_output_delay -max [expr {0.2 * $period}] -clock clock $outputs
set_output_delay -min 0 -clock clock $outputs

# CHOP and the always-on reset are asynchronous and enter only through their
# synchronisers, so they keep a bound on their delay and lose the hold check
set_max_delay [expr {0.5 * $period}] -ignore_clock_latency -from $inputs
set_false_path -hold -from $inputs
