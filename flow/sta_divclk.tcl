# Worst div_clk setup path of the synthesis netlist at one Liberty corner

foreach name {STA_LIBERTY STA_NETLIST STA_SDC} {
    if {![info exists ::env($name)] || ![file isfile $::env($name)]} {
        puts "sta_divclk: $name does not name a file"
        exit 1
    }
}

read_liberty $::env(STA_LIBERTY)
read_verilog $::env(STA_NETLIST)
link_design clamod_logic
read_sdc $::env(STA_SDC)

report_checks -path_delay max -group_path_count 1 -path_group div_clk -format full_clock_expanded \
    -fields {fanout cap slew} -digits 3

# The twenty worst div_clk endpoints, one line each
report_checks -path_delay max -group_path_count 20 -endpoint_path_count 1 -path_group div_clk -format end \
    -digits 3

# The figures that the datasheet quotes
set path [lindex [find_timing_paths -path_delay max -path_group div_clk] 0]
if {$path eq ""} {
    puts "sta_divclk: no div_clk path was found"
    exit 1
}
set start [get_full_name [get_property $path startpoint]]
set end [get_full_name [get_property $path endpoint]]
set slack [get_property $path slack]
set arrival [get_property [lindex [get_property $path points] end] arrival]
set required [expr {$arrival + $slack}]
puts [format "div_clk worst path %s -> %s" $start $end]
puts [format "div_clk_arrival_ns = %.3f" $arrival]
puts [format "div_clk_required_ns = %.3f" $required]
puts [format "div_clk_slack_ns = %.3f" $slack]
