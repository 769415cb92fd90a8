* Behavioural stand-in for vco: amplitude-limited quadrature oscillator, 200 MHz/V, 50 MHz a band code,
* scaled by 1 + 0.77/V (vtrack - vhold) within +-23%
.subckt vco vctrl vhold vref vtrack band0 band1 band2 band3 en ivco out vdd vss
.func lv(x) {0.5*(1+tanh(40*(x-0.5)))}
.param kvco=200e6 fband0=1.4e9 fstep=50e6 vmid=0.85 gon=5m

* bias pin load
Rivco vdd ivco 40k

* angular frequency
Bw w vss V = 6.2831853*(1 + 0.23*tanh(v(vtrack,vhold)/0.3))*max(100e6, fband0 + kvco*(v(vctrl,vss)-vmid)
+ - fstep*(lv(v(band0,vss)/max(v(vdd,vss), 0.1)) + 2*lv(v(band1,vss)/max(v(vdd,vss), 0.1))
+ + 4*lv(v(band2,vss)/max(v(vdd,vss), 0.1)) + 8*lv(v(band3,vss)/max(v(vdd,vss), 0.1))))
Ben ena vss V = lv(v(en,vss)/max(v(vdd,vss), 0.1))

* out enters x weakly so that a preset on out starts the oscillator
Cx x vss 1p
Bx vss x I = 1p*v(ena,vss)*(-v(w,vss)*v(y,vss) + 0.1*v(w,vss)*(1 - v(x,vss)^2 - v(y,vss)^2)*v(x,vss)
+ + 1e8*(v(out,vss)/max(v(vdd,vss), 0.1) - 0.5)) - 1p*1e10*(1 - v(ena,vss))*v(x,vss)
Cy y vss 1p
By vss y I = 1p*v(ena,vss)*(v(w,vss)*v(x,vss) + 0.1*v(w,vss)*(1 - v(x,vss)^2 - v(y,vss)^2)*v(y,vss))
+ - 1p*1e10*(1 - v(ena,vss))*v(y,vss)
Rleak_x x vss 1g
Rleak_y y vss 1g

* output stage
Bpu vdd out I = (v(vdd)-v(out))*gon*v(ena,vss)*0.5*(1 + tanh(v(x,vss)/0.05))
Bpd out vss I = v(out,vss)*gon*(1 - v(ena,vss)*0.5*(1 + tanh(v(x,vss)/0.05)))
Cout out vss 50f
.ends vco
