* mon_div16: four TSPC divide-by-two stages in ripple
.subckt mon_div16 clk mon_clk vdd vss
x1 clk div2 vdd vss tspc_div2
x2 div2 div4 vdd vss tspc_div2
x3 div4 div8 vdd vss tspc_div2
x4 div8 mon_clk vdd vss tspc_div2
.ends
