* clamod loop top
.subckt clamod_top ref en band0 band1 band2 band3 icode0 icode1 icode2 icode3
+ bleed0 bleed1 bleed2 bleed3 bleed4 hold p0 p1 p2 p3
+ code0 code1 code2 code3 code4 code5 code6 code7
+ div_clk fb early track_end mon_clk clk_out vctrl vdd vss

* bias
xbias en icp_ref iota ivco itrk vhold vref vdd vss bias

* phase detector and charge pump
xpfd ref fb up upb dn dnb vdd vss pfd
xcp up upb dn dnb icode0 icode1 icode2 icode3 bleed0 bleed1 bleed2 bleed3 bleed4
+ hold vhold icp_ref iota vctrl vdd vss cp
xlpf vctrl vss lpf

* oscillator and its tracking path
xvco vctrl vhold vref vtrack band0 band1 band2 band3 en ivco vco_out vdd vss vco
xtrack vctrl vhold hold en itrk vtrack track_end vdd vss track

* feedback path
xdivider vco_out p0 p1 p2 p3 mod1 vdd vss divider
xretime mod1 vco_out div_clk vdd vss retime_ff
xdtc div_clk code0 code1 code2 code3 code4 code5 code6 code7 fb vdd vss dtc

* bang-bang flop
xbbpd ref fb early vdd vss bbpd

* monitor and output
xmon vco_out mon_clk vdd vss mon_div16
xoutbuf vco_out clk_out vdd vss outbuf
.ends clamod_top
