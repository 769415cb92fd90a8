* Four-cell 2/3 modulus divider, N = 16 + 8*p3 + 4*p2 + 2*p1 + p0

.subckt divider clk p0 p1 p2 p3 mod1 vdd vss
* cells 1 and 2 run at VCO and VCO/2 rates, so they get the TSPC latches
x1 clk p0 mod2 mod1 clk2 vdd vss div23_tspc
x2 clk2 p1 mod3 mod2 clk3 vdd vss div23_tspc
x3 clk3 p2 mod4 mod3 clk4 vdd vss div23_cmos
* last cell: mod_in tied high, its output clock is left open
x4 clk4 p3 vdd mod4 clk5 vdd vss div23_cmos
.ends
