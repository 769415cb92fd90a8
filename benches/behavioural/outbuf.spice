* Behavioural stand-in for outbuf
.subckt outbuf in out vdd vss
.func lv(x) {0.5*(1+tanh(40*(x-0.5)))}
.param gon=20m
Bpu vdd out I = (v(vdd)-v(out))*gon*lv(v(in,vss)/max(v(vdd,vss), 0.1))
Bpd out vss I = v(out,vss)*gon*(1 - lv(v(in,vss)/max(v(vdd,vss), 0.1)))
Cin in vss 5f
.ends outbuf
