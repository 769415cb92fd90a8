* Behavioural stand-in for bbpd: d sampled on the rising edge of clk
.subckt bbpd clk d early vdd vss
.func lv(x) {0.5*(1+tanh(40*(x-0.5)))}
.param tau=5p gon=5m

Cm m vss 1p
Bm vss m I = 1p/tau*(1 - lv(v(clk,vss)/max(v(vdd,vss), 0.1)))*(lv(v(d,vss)/max(v(vdd,vss), 0.1)) - v(m,vss))
Cs s vss 1p
Bs vss s I = 1p/tau*lv(v(clk,vss)/max(v(vdd,vss), 0.1))*(v(m,vss) - v(s,vss))

Bpu vdd early I = (v(vdd)-v(early))*gon*lv(v(s,vss))
Bpd early vss I = v(early,vss)*gon*(1 - lv(v(s,vss)))
Cearly early vss 10f
Cclk clk vss 3f
Cd d vss 3f
* leaks that give the state nodes a DC path
Rleak_m m vss 1g
Rleak_s s vss 1g
.ends bbpd
