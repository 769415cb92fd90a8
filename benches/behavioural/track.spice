* Behavioural stand-in for track: 40 nS into 10 pF, slewing at 1 V/ms, parked at vhold by hold
.subckt track vctrl vhold hold en itrk vtrack track_end vdd vss
.func lv(x) {0.5*(1+tanh(40*(x-0.5)))}

* bias pin load
Ritrk vdd itrk 400k

Bint vss vtrack I = lv(v(en,vss)/max(v(vdd,vss), 0.1))*(1 - lv(v(hold,vss)/max(v(vdd,vss), 0.1)))
+ *10n*tanh(4*v(vctrl,vhold))
Bpark vtrack vss I = lv(v(hold,vss)/max(v(vdd,vss), 0.1))*v(vtrack,vhold)/15k
Ctrack vtrack vss 10p
Rleak vtrack vhold 100g
Bend track_end vss V = v(vdd,vss)*0.5*(1 + tanh((abs(v(vtrack,vhold)) - 0.27)/0.005))
.ends track
