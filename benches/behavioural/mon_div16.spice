* Behavioural stand-in for mon_div16
.subckt mon_div16 clk mon_clk vdd vss
.model mon_adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=5p fall_delay=5p)
.model mon_div d_fdiv(div_factor=16 high_cycles=8 i_count=0 rise_delay=20p fall_delay=20p)
.model mon_dac dac_bridge(out_low=0 out_high=1.8 t_rise=50p t_fall=50p input_load=1f)
Aadc [clk] [dclk] mon_adc
Adiv dclk dout mon_div
Adac [dout] [mon0] mon_dac
Rmon mon0 mon_clk 300
Cmon mon_clk vss 10f
Cclk clk vss 2f
.ends mon_div16
