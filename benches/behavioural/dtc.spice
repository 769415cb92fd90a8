* Behavioural stand-in for dtc: slew delay of 200 ps plus 10 ps a code on both edges
.subckt dtc in code0 code1 code2 code3 code4 code5 code6 code7 out vdd vss
.func lv(x) {0.5*(1+tanh(40*(x-0.5)))}
.param d0=200p lsb=10p gon=5m

Bcode code vss V = lv(v(code0,vss)/max(v(vdd,vss), 0.1)) + 2*lv(v(code1,vss)/max(v(vdd,vss), 0.1)) + 4*lv(v(code2,vss)/max(v(vdd,vss), 0.1)) + 8*lv(v(code3,vss)/max(v(vdd,vss), 0.1)) + 16*lv(v(code4,vss)/max(v(vdd,vss), 0.1))
+ + 32*lv(v(code5,vss)/max(v(vdd,vss), 0.1)) + 64*lv(v(code6,vss)/max(v(vdd,vss), 0.1)) + 128*lv(v(code7,vss)/max(v(vdd,vss), 0.1))

* ramp up while in is high and down while it is low, so both edges are delayed; the falling
* edge must leave after div_clk falls because the logic loads the next code on it
Cr r vss 1p
Br vss r I = 1p*0.5/(d0 + lsb*v(code,vss))*(lv(v(in,vss)/max(v(vdd,vss), 0.1))*tanh(max(1 - v(r,vss), 0)/0.02)
+ - (1 - lv(v(in,vss)/max(v(vdd,vss), 0.1)))*tanh(max(v(r,vss), 0)/0.02))
Rleak r vss 1g

Bpu vdd out I = (v(vdd)-v(out))*gon*lv(v(r,vss))
Bpd out vss I = v(out,vss)*gon*(1 - lv(v(r,vss)))
Cout out vss 20f
Cin in vss 5f
.ends dtc
