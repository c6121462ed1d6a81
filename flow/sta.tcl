set results $::env(FLOW_RESULTS)
set reports $::env(STA_REPORTS)
set corner $::env(STA_CORNER)
set libraries {
    slow sg13g2_stdcell_slow_1p08V_125C.lib
    fast sg13g2_stdcell_fast_1p32V_m40C.lib
    typ sg13g2_stdcell_typ_1p20V_25C.lib
}

# one corner a session, as sign-off times it
read_liberty $::env(PLATFORM_DIR)/lib/[dict get $libraries $corner]
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# the flow's OpenRCX extraction, one nominal set for every corner
read_spef $results/6_final.spef
report_parasitic_annotation -report_unannotated

puts "section constraints"
check_setup -verbose
puts "end constraints"

puts "section timing $corner"
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
puts "end timing $corner"
report_checks -path_delay max -group_path_count 5 -digits 3 -fields {slew cap fanout} \
    > $reports/setup_$corner.rpt
report_checks -path_delay min -group_path_count 5 -digits 3 -fields {slew cap fanout} \
    > $reports/hold_$corner.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $reports/electrical_$corner.rpt

# the tool's own counts, which the report's rows must repeat
puts "section electrical $corner"
puts "max slew violations [sta::max_slew_violation_count]"
puts "max capacitance violations [sta::max_capacitance_violation_count]"
puts "max fanout violations [sta::max_fanout_violation_count]"
puts "end electrical $corner"

if {$corner == "typ"} {
    puts "section antennas"
    check_antennas -report_file $reports/antennas.rpt
    puts "end antennas"

    puts "section area"
    report_design_area
    report_cell_usage
    puts "end area"

    # activity of the routed netlist running conversions
    puts "section power"
    read_vcd -scope activity_tb/dut $::env(ACTIVITY_VCD)
    report_activity_annotation
    report_power -digits 9
    puts "end power"
}
