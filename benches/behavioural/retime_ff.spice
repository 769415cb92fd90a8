* Behavioural stand-in for retime_ff: falling-edge flop and a 3 ns pulse stretcher
.subckt retime_ff d clk q vdd vss
.func lv(x) {0.5*(1+tanh(40*(x-0.5)))}
.param tau=5p gon=5m

* master open while clk is high, slave while clk is low
Cm m vss 1p
Bm vss m I = 1p/tau*lv(v(clk,vss)/max(v(vdd,vss), 0.1))*(lv(v(d,vss)/max(v(vdd,vss), 0.1)) - v(m,vss))
Cs s vss 1p
Bs vss s I = 1p/tau*(1 - lv(v(clk,vss)/max(v(vdd,vss), 0.1)))*(v(m,vss) - v(s,vss))

* stretcher: fast charge, then 3 ns linear discharge
Cst st vss 1p
Bst vss st I = 1p/tau*lv(v(s,vss))*(1 - v(st,vss)) - 1p*0.3e9*(1 - lv(v(s,vss)))*tanh(v(st,vss)/0.02)

Bpu vdd q I = (v(vdd)-v(q))*gon*lv(v(st,vss)/0.2)
Bpd q vss I = v(q,vss)*gon*(1 - lv(v(st,vss)/0.2))
Cq q vss 20f
Cd d vss 2f
Cclk clk vss 2f
* leaks that give the state nodes a DC path
Rleak_m m vss 1g
Rleak_s s vss 1g
Rleak_st st vss 1g
.ends retime_ff
