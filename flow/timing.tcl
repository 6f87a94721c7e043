set results $::env(FLOW_RESULTS)
read_db $results/6_final.odb
read_liberty $::env(FLOW_LIBERTY)

set ::clock_tree_built 1
source $::env(SABSAR_SDC)
read_spef $results/6_final.spef

# the check's own derate, whatever the constraints set
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# parasitics
report_parasitic_annotation -report_unannotated
# a pin without a net comes back as NULL, not as an empty list
foreach pin [get_pins -hierarchical *] {
    if {[get_property $pin direction] eq "output" && [get_nets -quiet -of_objects $pin] in {"" NULL}} {
        puts "floating [get_full_name $pin]"
    }
}

# constraints
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

# slack; a latch that data reaches while it is open borrows time and reports no slack, so each
# endpoint is listed and each decision latch is reported with its borrow
puts "setup_slack_ns [format %.4f [worst_slack -max]]"
puts "hold_slack_ns [format %.4f [worst_slack -min]]"
puts "endpoints begin"
report_checks -path_delay max -group_path_count 100000 -endpoint_path_count 1 -format end -digits 4
puts "endpoints end"
foreach cell [get_cells -filter "ref_name =~ sg13g2_dlh*"] {
    set pin [get_pins -of_objects $cell -filter "lib_pin_name == D"]
    puts "latch_check begin [get_full_name $pin]"
    report_checks -path_delay max -to $pin -format full -digits 4
    puts "latch_check end"
}
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4

# electrical limits from the liberty
# the violation counters crash openroad unless report_check_types has run first
report_check_types -max_slew -max_capacitance -max_fanout -violators
set slews [sta::max_slew_violation_count]
set loads [sta::max_capacitance_violation_count]
set fanouts [sta::max_fanout_violation_count]
puts "electrical_violations [expr {$slews + $loads + $fanouts}]"

# clock to output at the core's pins
foreach port [get_ports {sample comp_en up[*] dn[*]}] {
    report_checks -path_delay max -to $port -format full_clock_expanded -digits 4
}

# antennas
check_antennas
