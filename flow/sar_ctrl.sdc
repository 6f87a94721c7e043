set clk_period 14.286

create_clock -name clk -period $clk_period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# each output drives a kit buffer (sg13g2_buf_4, 3.5 fF) through a short wire
set_load 0.01 [all_outputs]

# start comes from the user's logic on the rising edge
set_input_delay -clock clk -max [expr {0.4 * $clk_period}] [get_ports start]
set_input_delay -clock clk -min 0 [get_ports start]

# the comparator evaluates on the rising edge, and the decision latches close on the falling
# edge; in the decision_chain bench, whose top nodes are driven through 2 kohm, cmp reaches the
# pin 5.93 ns after it at slow_cold (drawn comparator and clock generator extracted). With the
# top nodes floating, as in the converter, the decision arrives later and misses the latch with
# the clock high for 45% of the period, so the clock must be high for at least half of it
set cmp_arrival 6.0
set_input_delay -clock clk -max $cmp_arrival [get_ports cmp]
set_input_delay -clock clk -min 0 [get_ports cmp]

# the decision latches are open for the clock's high half, 50% of the period at the shortest;
# their borrow is held to 45% of the period less their setup of 0.32 ns
set_max_time_borrow [expr {0.45 * $clk_period - 0.32}] [get_cells -quiet -filter "ref_name =~ sg13g2_dlh*" *]

# the core's controls must reach the DAC drivers within the half cycle after their
# launching edge, less the 5.5 ns that the DAC needs to settle before the next edge
set dac_settling 5.5
set core_outputs [get_ports {comp_en up[*] dn[*]}]
set_output_delay -clock clk -max $dac_settling $core_outputs
set_output_delay -clock clk -min 0 $core_outputs
set_output_delay -clock clk -clock_fall -max $dac_settling [get_ports sample]
set_output_delay -clock clk -clock_fall -min 0 [get_ports sample]

# results go to the user's logic, read on the next rising edge
set user_outputs [get_ports {eoc ready dout[*]}]
set_output_delay -clock clk -max [expr {0.4 * $clk_period}] $user_outputs
set_output_delay -clock clk -min 0 $user_outputs

# rst_n and pd clear every register at once whenever they are asserted, and their
# release reaches the logic only through the two-stage synchroniser, so no path from
# the pins has a timing relation to clk
set_false_path -from [get_ports {rst_n pd}]

# an input delay as well, so that check_setup finds every input constrained
set_input_delay -clock clk 0 [get_ports {rst_n pd}]
