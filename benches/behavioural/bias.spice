* Behavioural stand-in for bias: three 10 uA sinks, a 1 uA sink, and hold and reference levels
.subckt bias en icp_ref iota ivco itrk vhold vref vdd vss
.func lv(x) {0.5*(1+tanh(40*(x-0.5)))}

Bref icp_ref vss I = 10u*lv(v(en,vss)/max(v(vdd,vss), 0.1))*tanh(max(v(icp_ref,vss), 0)/0.1)
Biota iota vss I = 10u*lv(v(en,vss)/max(v(vdd,vss), 0.1))*tanh(max(v(iota,vss), 0)/0.1)
Bivco ivco vss I = 10u*lv(v(en,vss)/max(v(vdd,vss), 0.1))*tanh(max(v(ivco,vss), 0)/0.1)
Bitrk itrk vss I = 1u*lv(v(en,vss)/max(v(vdd,vss), 0.1))*tanh(max(v(itrk,vss), 0)/0.1)
Bhold vh vss V = 0.47*v(vdd,vss)*lv(v(en,vss)/max(v(vdd,vss), 0.1))
Rhold vh vhold 10k
Bref_tap vr vss V = 0.40*v(vdd,vss)*lv(v(en,vss)/max(v(vdd,vss), 0.1))
Rref_tap vr vref 10k
Cen en vss 2f
.ends bias
