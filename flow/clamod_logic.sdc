# Clocks and crossings of clamod_logic

create_clock -name ref_clk -period 20 [get_ports ref_clk]
create_clock -name mon_clk -period 10 [get_ports mon_clk]

# div_clk falls 3 ns after it rises, its shortest measured high time, because
# the P word is taken on the falling edge and a 50% waveform would give it 5 ns
create_clock -name div_clk -period 10 -waveform {0 3} [get_ports div_clk]
create_clock -name dtc_clk -period 10 [get_ports dtc_clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# APB
set apb_inputs [get_ports {psel penable pwrite paddr* pwdata*}]
set_input_delay 4 -clock ref_clk $apb_inputs
set_output_delay 4 -clock ref_clk [get_ports {prdata* pready pslverr}]

# Resets are released through two flops in each domain
set_false_path -from [get_ports rst_n]

# The code register takes code_next on the falling edge of dtc_clk, the DTC
# output of the same div_clk pulse, so the transfer gets 2.5 ns of its own.
# code_next moves again only at the next div_clk edge, after dtc_clk has
# fallen, so there is no hold check.
set_max_delay 2.5 -ignore_clock_latency -from [get_clocks div_clk] -to [get_clocks dtc_clk]
set_false_path -hold -from [get_clocks div_clk] -to [get_clocks dtc_clk]

# The code register leaves reset while code_next is still zero, so the
# release needs no recovery check against dtc_clk
set_false_path -from [get_cells mash_reset_chain*] -to [get_clocks dtc_clk]

# ref_clk and div_clk cross only through two-flop synchronisers, toggle
# handshakes whose data holds still, and N.F, which never moves while the
# MASH runs
set_false_path -from [get_clocks ref_clk] -to [get_clocks {div_clk dtc_clk}]
set_false_path -from [get_clocks {div_clk dtc_clk}] -to [get_clocks ref_clk]

# The Gray count of mon_clk is read in ref_clk, so its bits must arrive within
# a mon_clk period of each other
set_max_delay 10 -ignore_clock_latency -from [get_clocks mon_clk] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks mon_clk] -to [get_clocks ref_clk]
set_false_path -from [get_clocks ref_clk] -to [get_clocks mon_clk]
