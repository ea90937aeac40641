# Band-select search constraints

# Clocks
# count_clock is f0/4 at the top of the divider's range (2.75 GHz / 4).
create_clock -name reference_clock -period 25 [get_ports reference_clock]
create_clock -name count_clock -period 1.4545 [get_ports count_clock]

# The gate and its acknowledge cross through synchronisers, and the count is
# read in the reference domain only after the counter has stopped.
set_clock_groups -asynchronous -group reference_clock -group count_clock

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Asynchronous inputs
# reset_n only clears the two reset synchronisers, whose outputs are timed
# as each domain's reset.
set_false_path -from [get_ports reset_n]
# vco_enable enters through a two-stage synchroniser on the reference clock.
set_false_path -from [get_ports vco_enable]

# Inputs from the radio
set radio_inputs [get_ports {start target[*] window_cycles[*]}]
# The radio's registers launch these on the reference clock, and we leave
# them 10 ns for their clock-to-output and the route to the macro.
set_input_delay -clock reference_clock -max 10 $radio_inputs
# Hold assumes no clock-to-output at all on the radio's side.
set_input_delay -clock reference_clock -min 0 $radio_inputs

# Outputs
# The bank switches and the loop filter's switches only need to settle
# within the cycle, and half of it is left for their wires and drivers.
set_output_delay -clock reference_clock -max 12.5 [get_ports {band[*] tune_high hold_tune}]
# The radio captures these on the next edge, with 10 ns for its route and setup.
set_output_delay -clock reference_clock -max 10 [get_ports {busy done no_code margin[*]}]
# No hold time is assumed at the far ends.
set_output_delay -clock reference_clock -min 0 [all_outputs]
