# Worst setup and hold slack of the routed logic at one Liberty corner

foreach name {FLOW_LIBERTY FLOW_NETLIST FLOW_SPEF FLOW_SDC} {
    if {![info exists ::env($name)] || ![file isfile $::env($name)]} {
        puts "sta_corner: $name does not name a file"
        exit 1
    }
}

read_liberty $::env(FLOW_LIBERTY)
read_verilog $::env(FLOW_NETLIST)
link_design clamod_logic
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

report_checks -path_delay max -group_path_count 1 -fields {fanout cap slew} -digits 3
report_checks -path_delay min -group_path_count 1 -fields {fanout cap slew} -digits 3

report_check_types -max_slew -max_capacitance -violators

# A slack of 1e30 means that no path was timed
foreach {name check} {setup_slack_ns -max hold_slack_ns -min} {
    set slack [sta::worst_slack $check]
    if {abs($slack) > 1000} {
        puts "sta_corner: no path was timed for $name"
        exit 1
    }
    puts [format "%s = %.3f" $name $slack]
}

# Icarus reads only the typical value of a triple
if {[info exists ::env(FLOW_SDF)]} {
    write_sdf -divider . -digits 4 -include_typ $::env(FLOW_SDF)
}
