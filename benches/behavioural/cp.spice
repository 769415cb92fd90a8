* Behavioural stand-in for cp: Icp = (4 + 0.8*icode)*I(icp_ref), signed bleed, hold switch
.subckt cp up upb dn dnb icode0 icode1 icode2 icode3 bleed0 bleed1 bleed2 bleed3 bleed4 hold vhold icp_ref iota vctrl vdd vss
.func lv(x) {0.5*(1+tanh(40*(x-0.5)))}

* bias pin loads in place of the diode-connected PMOS
Rref vdd icp_ref 40k
Riota vdd iota 40k

Bicp icp vss V = (4 + 0.8*(lv(v(icode0,vss)/max(v(vdd,vss), 0.1)) + 2*lv(v(icode1,vss)/max(v(vdd,vss), 0.1)) + 4*lv(v(icode2,vss)/max(v(vdd,vss), 0.1)) + 8*lv(v(icode3,vss)/max(v(vdd,vss), 0.1))))*v(vdd,icp_ref)/40k
Bbleed bleed vss V = 0.0002*v(icp,vss)*(lv(v(bleed0,vss)/max(v(vdd,vss), 0.1)) + 2*lv(v(bleed1,vss)/max(v(vdd,vss), 0.1)) + 4*lv(v(bleed2,vss)/max(v(vdd,vss), 0.1)) + 8*lv(v(bleed3,vss)/max(v(vdd,vss), 0.1)))*(1 - 2*lv(v(bleed4,vss)/max(v(vdd,vss), 0.1)))

* up sources into vctrl, dn sinks; both fade out near the rails
Bup vdd vctrl I = (v(icp,vss)*lv(v(up,vss)/max(v(vdd,vss), 0.1)) + max(v(bleed,vss), 0))*tanh(max(v(vdd,vctrl), 0)/0.15)
Bdn vctrl vss I = (v(icp,vss)*lv(v(dn,vss)/max(v(vdd,vss), 0.1)) + max(-v(bleed,vss), 0))*tanh(max(v(vctrl,vss), 0)/0.15)

* hold parks vctrl at vhold through 10 kohm
Bhold vctrl vss I = lv(v(hold,vss)/max(v(vdd,vss), 0.1))*(v(vctrl,vss) - v(vhold,vss))/10k
Cin up vss 5f
Cinb upb vss 5f
Cdn dn vss 5f
Cdnb dnb vss 5f
.ends cp
