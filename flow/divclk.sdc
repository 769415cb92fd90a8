# Clocks of clamod_logic for the div_clk report

# div_clk falls 3 ns after it rises, its shortest measured high time
create_clock -name ref_clk -period 20 [get_ports ref_clk]
create_clock -name div_clk -period 10 -waveform {0 3} [get_ports div_clk]
create_clock -name dtc_clk -period 10 [get_ports dtc_clk]
create_clock -name mon_clk -period 10 [get_ports mon_clk]

# The crossings are synchronised in the RTL, and the code path into the dtc_clk
# register gets its own 2.5 ns limit in the flow, so only paths within a
# domain are timed here.
set_clock_groups -asynchronous -group ref_clk -group div_clk -group dtc_clk -group mon_clk
