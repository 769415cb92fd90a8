* Behavioural stand-in for bias: three 10 uA sinks and a 0.85 V hold level
.subckt bias en icp_ref iota ivco vhold vdd vss
.func lv(x) {0.5*(1+tanh(40*(x-0.5)))}

Bref icp_ref vss I = 10u*lv(v(en,vss)/max(v(vdd,vss), 0.1))*tanh(max(v(icp_ref,vss), 0)/0.1)
Biota iota vss I = 10u*lv(v(en,vss)/max(v(vdd,vss), 0.1))*tanh(max(v(iota,vss), 0)/0.1)
Bivco ivco vss I = 10u*lv(v(en,vss)/max(v(vdd,vss), 0.1))*tanh(max(v(ivco,vss), 0)/0.1)
Bhold vh vss V = 0.85*lv(v(en,vss)/max(v(vdd,vss), 0.1))
Rhold vh vhold 10k
Cen en vss 2f
.ends bias
