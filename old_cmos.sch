v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=p}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=mod_in}
C {opin.sym} -400 -480 0 0 {name=p4 lab=mod_out}
C {opin.sym} -400 -440 0 0 {name=p5 lab=out}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {local clock inverter} 40 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=clkb}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=M2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {local clock inverter} 360 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 0 0 0 {name=l5 lab=clk}
C {lab_pin.sym} 340 -30 0 0 {name=l6 lab=clkb}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 640 0 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {parallel pull-up} 680 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 0 0 0 {name=l9 lab=out}
C {lab_pin.sym} 660 -30 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=lp1_u}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=M4 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {parallel pull-up} 1000 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 940 0 0 0 {name=l13 lab=qn2b}
C {lab_pin.sym} 980 -30 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 980 30 0 0 {name=l15 lab=lp1_u}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1280 0 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {clocked pull-up} 1320 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1260 0 0 0 {name=l17 lab=clkb}
C {lab_pin.sym} 1300 -30 0 0 {name=l18 lab=lp1_u}
C {lab_pin.sym} 1300 30 0 0 {name=l19 lab=lp1_s}
C {lab_pin.sym} 1300 0 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M6 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {clocked pull-down} 1640 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 0 0 0 {name=l21 lab=clk}
C {lab_pin.sym} 1620 -30 0 0 {name=l22 lab=lp1_s}
C {lab_pin.sym} 1620 30 0 0 {name=l23 lab=lp1_d1}
C {lab_pin.sym} 1620 0 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1920 0 0 0 {name=M7 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {stacked pull-down} 1960 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1900 0 0 0 {name=l25 lab=out}
C {lab_pin.sym} 1940 -30 0 0 {name=l26 lab=lp1_d1}
C {lab_pin.sym} 1940 30 0 0 {name=l27 lab=lp1_d2}
C {lab_pin.sym} 1940 0 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2240 0 0 0 {name=M8 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {stacked pull-down} 2280 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 2220 0 0 0 {name=l29 lab=qn2b}
C {lab_pin.sym} 2260 -30 0 0 {name=l30 lab=lp1_d2}
C {lab_pin.sym} 2260 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 2260 0 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {output inverter} 40 240 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 320 0 0 {name=l33 lab=lp1_s}
C {lab_pin.sym} 20 290 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 20 350 0 0 {name=l35 lab=qp1}
C {lab_pin.sym} 20 320 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 320 320 0 0 {name=M10 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {output inverter} 360 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 320 0 0 {name=l37 lab=lp1_s}
C {lab_pin.sym} 340 290 0 0 {name=l38 lab=qp1}
C {lab_pin.sym} 340 350 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 340 320 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 640 320 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum keeper} 680 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 320 0 0 {name=l41 lab=qp1}
C {lab_pin.sym} 660 290 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 660 350 0 0 {name=l43 lab=lp1_fu}
C {lab_pin.sym} 660 320 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 960 320 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum keeper} 1000 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 940 320 0 0 {name=l45 lab=clk}
C {lab_pin.sym} 980 290 0 0 {name=l46 lab=lp1_fu}
C {lab_pin.sym} 980 350 0 0 {name=l47 lab=lp1_s}
C {lab_pin.sym} 980 320 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1280 320 0 0 {name=M13 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum keeper} 1320 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1260 320 0 0 {name=l49 lab=clkb}
C {lab_pin.sym} 1300 290 0 0 {name=l50 lab=lp1_s}
C {lab_pin.sym} 1300 350 0 0 {name=l51 lab=lp1_fd}
C {lab_pin.sym} 1300 320 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 320 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum keeper} 1640 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 320 0 0 {name=l53 lab=qp1}
C {lab_pin.sym} 1620 290 0 0 {name=l54 lab=lp1_fd}
C {lab_pin.sym} 1620 350 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1620 320 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1920 320 0 0 {name=M15 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pull-up} 1960 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1900 320 0 0 {name=l57 lab=qp1}
C {lab_pin.sym} 1940 290 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 1940 350 0 0 {name=l59 lab=ln1_u}
C {lab_pin.sym} 1940 320 0 0 {name=l60 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2240 320 0 0 {name=M16 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {clocked pull-up} 2280 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 2220 320 0 0 {name=l61 lab=clk}
C {lab_pin.sym} 2260 290 0 0 {name=l62 lab=ln1_u}
C {lab_pin.sym} 2260 350 0 0 {name=l63 lab=ln1_s}
C {lab_pin.sym} 2260 320 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=M17 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {clocked pull-down} 40 560 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 640 0 0 {name=l65 lab=clkb}
C {lab_pin.sym} 20 610 0 0 {name=l66 lab=ln1_s}
C {lab_pin.sym} 20 670 0 0 {name=l67 lab=ln1_d1}
C {lab_pin.sym} 20 640 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 640 0 0 {name=M18 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pull-down} 360 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 640 0 0 {name=l69 lab=qp1}
C {lab_pin.sym} 340 610 0 0 {name=l70 lab=ln1_d1}
C {lab_pin.sym} 340 670 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 340 640 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 640 640 0 0 {name=M19 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {output inverter} 680 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 640 0 0 {name=l73 lab=ln1_s}
C {lab_pin.sym} 660 610 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 660 670 0 0 {name=l75 lab=qn1}
C {lab_pin.sym} 660 640 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 960 640 0 0 {name=M20 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {output inverter} 1000 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 940 640 0 0 {name=l77 lab=ln1_s}
C {lab_pin.sym} 980 610 0 0 {name=l78 lab=qn1}
C {lab_pin.sym} 980 670 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 980 640 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1280 640 0 0 {name=M21 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum keeper} 1320 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 1260 640 0 0 {name=l81 lab=qn1}
C {lab_pin.sym} 1300 610 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 1300 670 0 0 {name=l83 lab=ln1_fu}
C {lab_pin.sym} 1300 640 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 640 0 0 {name=M22 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum keeper} 1640 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 640 0 0 {name=l85 lab=clkb}
C {lab_pin.sym} 1620 610 0 0 {name=l86 lab=ln1_fu}
C {lab_pin.sym} 1620 670 0 0 {name=l87 lab=ln1_s}
C {lab_pin.sym} 1620 640 0 0 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1920 640 0 0 {name=M23 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum keeper} 1960 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 1900 640 0 0 {name=l89 lab=clk}
C {lab_pin.sym} 1940 610 0 0 {name=l90 lab=ln1_s}
C {lab_pin.sym} 1940 670 0 0 {name=l91 lab=ln1_fd}
C {lab_pin.sym} 1940 640 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2240 640 0 0 {name=M24 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum keeper} 2280 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 2220 640 0 0 {name=l93 lab=qn1}
C {lab_pin.sym} 2260 610 0 0 {name=l94 lab=ln1_fd}
C {lab_pin.sym} 2260 670 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 2260 640 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=M25 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {drives next cell clock} 40 880 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 960 0 0 {name=l97 lab=qn1}
C {lab_pin.sym} 20 930 0 0 {name=l98 lab=vdd}
C {lab_pin.sym} 20 990 0 0 {name=l99 lab=out}
C {lab_pin.sym} 20 960 0 0 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 320 960 0 0 {name=M26 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {drives next cell clock} 360 880 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 960 0 0 {name=l101 lab=qn1}
C {lab_pin.sym} 340 930 0 0 {name=l102 lab=out}
C {lab_pin.sym} 340 990 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 340 960 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 640 960 0 0 {name=M27 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {parallel pull-up} 680 880 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 960 0 0 {name=l105 lab=qn1}
C {lab_pin.sym} 660 930 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} 660 990 0 0 {name=l107 lab=lp2_u}
C {lab_pin.sym} 660 960 0 0 {name=l108 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 960 960 0 0 {name=M28 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {parallel pull-up} 1000 880 0 0 0.2 0.2 {}
C {lab_pin.sym} 940 960 0 0 {name=l109 lab=mod_in}
C {lab_pin.sym} 980 930 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} 980 990 0 0 {name=l111 lab=lp2_u}
C {lab_pin.sym} 980 960 0 0 {name=l112 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1280 960 0 0 {name=M29 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {clocked pull-up} 1320 880 0 0 0.2 0.2 {}
C {lab_pin.sym} 1260 960 0 0 {name=l113 lab=clkb}
C {lab_pin.sym} 1300 930 0 0 {name=l114 lab=lp2_u}
C {lab_pin.sym} 1300 990 0 0 {name=l115 lab=lp2_s}
C {lab_pin.sym} 1300 960 0 0 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 960 0 0 {name=M30 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {clocked pull-down} 1640 880 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 960 0 0 {name=l117 lab=clk}
C {lab_pin.sym} 1620 930 0 0 {name=l118 lab=lp2_s}
C {lab_pin.sym} 1620 990 0 0 {name=l119 lab=lp2_d1}
C {lab_pin.sym} 1620 960 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1920 960 0 0 {name=M31 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {stacked pull-down} 1960 880 0 0 0.2 0.2 {}
C {lab_pin.sym} 1900 960 0 0 {name=l121 lab=qn1}
C {lab_pin.sym} 1940 930 0 0 {name=l122 lab=lp2_d1}
C {lab_pin.sym} 1940 990 0 0 {name=l123 lab=lp2_d2}
C {lab_pin.sym} 1940 960 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2240 960 0 0 {name=M32 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {stacked pull-down} 2280 880 0 0 0.2 0.2 {}
C {lab_pin.sym} 2220 960 0 0 {name=l125 lab=mod_in}
C {lab_pin.sym} 2260 930 0 0 {name=l126 lab=lp2_d2}
C {lab_pin.sym} 2260 990 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 2260 960 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1280 0 0 {name=M33 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {output inverter} 40 1200 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 1280 0 0 {name=l129 lab=lp2_s}
C {lab_pin.sym} 20 1250 0 0 {name=l130 lab=vdd}
C {lab_pin.sym} 20 1310 0 0 {name=l131 lab=mod_out}
C {lab_pin.sym} 20 1280 0 0 {name=l132 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 320 1280 0 0 {name=M34 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {output inverter} 360 1200 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 1280 0 0 {name=l133 lab=lp2_s}
C {lab_pin.sym} 340 1250 0 0 {name=l134 lab=mod_out}
C {lab_pin.sym} 340 1310 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 340 1280 0 0 {name=l136 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 640 1280 0 0 {name=M35 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum keeper} 680 1200 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1280 0 0 {name=l137 lab=mod_out}
C {lab_pin.sym} 660 1250 0 0 {name=l138 lab=vdd}
C {lab_pin.sym} 660 1310 0 0 {name=l139 lab=lp2_fu}
C {lab_pin.sym} 660 1280 0 0 {name=l140 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 960 1280 0 0 {name=M36 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum keeper} 1000 1200 0 0 0.2 0.2 {}
C {lab_pin.sym} 940 1280 0 0 {name=l141 lab=clk}
C {lab_pin.sym} 980 1250 0 0 {name=l142 lab=lp2_fu}
C {lab_pin.sym} 980 1310 0 0 {name=l143 lab=lp2_s}
C {lab_pin.sym} 980 1280 0 0 {name=l144 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1280 0 0 {name=M37 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum keeper} 1320 1200 0 0 0.2 0.2 {}
C {lab_pin.sym} 1260 1280 0 0 {name=l145 lab=clkb}
C {lab_pin.sym} 1300 1250 0 0 {name=l146 lab=lp2_s}
C {lab_pin.sym} 1300 1310 0 0 {name=l147 lab=lp2_fd}
C {lab_pin.sym} 1300 1280 0 0 {name=l148 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1280 0 0 {name=M38 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum keeper} 1640 1200 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 1280 0 0 {name=l149 lab=mod_out}
C {lab_pin.sym} 1620 1250 0 0 {name=l150 lab=lp2_fd}
C {lab_pin.sym} 1620 1310 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 1620 1280 0 0 {name=l152 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1920 1280 0 0 {name=M39 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {parallel pull-up} 1960 1200 0 0 0.2 0.2 {}
C {lab_pin.sym} 1900 1280 0 0 {name=l153 lab=mod_out}
C {lab_pin.sym} 1940 1250 0 0 {name=l154 lab=vdd}
C {lab_pin.sym} 1940 1310 0 0 {name=l155 lab=ln2_u}
C {lab_pin.sym} 1940 1280 0 0 {name=l156 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2240 1280 0 0 {name=M40 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {parallel pull-up} 2280 1200 0 0 0.2 0.2 {}
C {lab_pin.sym} 2220 1280 0 0 {name=l157 lab=p}
C {lab_pin.sym} 2260 1250 0 0 {name=l158 lab=vdd}
C {lab_pin.sym} 2260 1310 0 0 {name=l159 lab=ln2_u}
C {lab_pin.sym} 2260 1280 0 0 {name=l160 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=M41 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {clocked pull-up} 40 1520 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 1600 0 0 {name=l161 lab=clk}
C {lab_pin.sym} 20 1570 0 0 {name=l162 lab=ln2_u}
C {lab_pin.sym} 20 1630 0 0 {name=l163 lab=qn2b}
C {lab_pin.sym} 20 1600 0 0 {name=l164 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 320 1600 0 0 {name=M42 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {clocked pull-down} 360 1520 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 1600 0 0 {name=l165 lab=clkb}
C {lab_pin.sym} 340 1570 0 0 {name=l166 lab=qn2b}
C {lab_pin.sym} 340 1630 0 0 {name=l167 lab=ln2_d1}
C {lab_pin.sym} 340 1600 0 0 {name=l168 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 1600 0 0 {name=M43 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {stacked pull-down} 680 1520 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1600 0 0 {name=l169 lab=mod_out}
C {lab_pin.sym} 660 1570 0 0 {name=l170 lab=ln2_d1}
C {lab_pin.sym} 660 1630 0 0 {name=l171 lab=ln2_d2}
C {lab_pin.sym} 660 1600 0 0 {name=l172 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 1600 0 0 {name=M44 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {stacked pull-down} 1000 1520 0 0 0.2 0.2 {}
C {lab_pin.sym} 940 1600 0 0 {name=l173 lab=p}
C {lab_pin.sym} 980 1570 0 0 {name=l174 lab=ln2_d2}
C {lab_pin.sym} 980 1630 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 980 1600 0 0 {name=l176 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1600 0 0 {name=M45 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {output inverter} 1320 1520 0 0 0.2 0.2 {}
C {lab_pin.sym} 1260 1600 0 0 {name=l177 lab=qn2b}
C {lab_pin.sym} 1300 1570 0 0 {name=l178 lab=vdd}
C {lab_pin.sym} 1300 1630 0 0 {name=l179 lab=qn2}
C {lab_pin.sym} 1300 1600 0 0 {name=l180 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1600 0 0 {name=M46 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {output inverter} 1640 1520 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 1600 0 0 {name=l181 lab=qn2b}
C {lab_pin.sym} 1620 1570 0 0 {name=l182 lab=qn2}
C {lab_pin.sym} 1620 1630 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 1620 1600 0 0 {name=l184 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1920 1600 0 0 {name=M47 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum keeper} 1960 1520 0 0 0.2 0.2 {}
C {lab_pin.sym} 1900 1600 0 0 {name=l185 lab=qn2}
C {lab_pin.sym} 1940 1570 0 0 {name=l186 lab=vdd}
C {lab_pin.sym} 1940 1630 0 0 {name=l187 lab=ln2_fu}
C {lab_pin.sym} 1940 1600 0 0 {name=l188 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2240 1600 0 0 {name=M48 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum keeper} 2280 1520 0 0 0.2 0.2 {}
C {lab_pin.sym} 2220 1600 0 0 {name=l189 lab=clkb}
C {lab_pin.sym} 2260 1570 0 0 {name=l190 lab=ln2_fu}
C {lab_pin.sym} 2260 1630 0 0 {name=l191 lab=qn2b}
C {lab_pin.sym} 2260 1600 0 0 {name=l192 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1920 0 0 {name=M49 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum keeper} 40 1840 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 1920 0 0 {name=l193 lab=clk}
C {lab_pin.sym} 20 1890 0 0 {name=l194 lab=qn2b}
C {lab_pin.sym} 20 1950 0 0 {name=l195 lab=ln2_fd}
C {lab_pin.sym} 20 1920 0 0 {name=l196 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 1920 0 0 {name=M50 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum keeper} 360 1840 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 1920 0 0 {name=l197 lab=qn2}
C {lab_pin.sym} 340 1890 0 0 {name=l198 lab=ln2_fd}
C {lab_pin.sym} 340 1950 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 340 1920 0 0 {name=l200 lab=vss}
C {capa.sym} 0 2440 0 0 {name=Cwire_clkb m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 2410 0 0 {name=l201 lab=clkb}
C {lab_pin.sym} 0 2470 0 0 {name=l202 lab=vss}
C {capa.sym} 200 2440 0 0 {name=Cwire_lp1_s m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 2410 0 0 {name=l203 lab=lp1_s}
C {lab_pin.sym} 200 2470 0 0 {name=l204 lab=vss}
C {capa.sym} 400 2440 0 0 {name=Cwire_qp1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 2410 0 0 {name=l205 lab=qp1}
C {lab_pin.sym} 400 2470 0 0 {name=l206 lab=vss}
C {capa.sym} 600 2440 0 0 {name=Cwire_ln1_s m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 2410 0 0 {name=l207 lab=ln1_s}
C {lab_pin.sym} 600 2470 0 0 {name=l208 lab=vss}
C {capa.sym} 800 2440 0 0 {name=Cwire_qn1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 2410 0 0 {name=l209 lab=qn1}
C {lab_pin.sym} 800 2470 0 0 {name=l210 lab=vss}
C {capa.sym} 1000 2440 0 0 {name=Cwire_lp2_s m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 2410 0 0 {name=l211 lab=lp2_s}
C {lab_pin.sym} 1000 2470 0 0 {name=l212 lab=vss}
C {capa.sym} 1200 2440 0 0 {name=Cwire_qn2b m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 2410 0 0 {name=l213 lab=qn2b}
C {lab_pin.sym} 1200 2470 0 0 {name=l214 lab=vss}
C {capa.sym} 1400 2440 0 0 {name=Cwire_qn2 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1400 2410 0 0 {name=l215 lab=qn2}
C {lab_pin.sym} 1400 2470 0 0 {name=l216 lab=vss}
C {capa.sym} 1600 2440 0 0 {name=Cwire_out m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 2410 0 0 {name=l217 lab=out}
C {lab_pin.sym} 1600 2470 0 0 {name=l218 lab=vss}
C {capa.sym} 1800 2440 0 0 {name=Cwire_mod_out m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 2410 0 0 {name=l219 lab=mod_out}
C {lab_pin.sym} 1800 2470 0 0 {name=l220 lab=vss}
