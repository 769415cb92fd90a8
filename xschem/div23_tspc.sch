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
T {parallel pull-up, light} 40 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=out}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=lp1_x}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 320 0 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {parallel pull-up, light} 360 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 0 0 0 {name=l5 lab=qn2b}
C {lab_pin.sym} 340 -30 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=lp1_x}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=M3 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {clock next to output node} 680 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 0 0 0 {name=l9 lab=clk}
C {lab_pin.sym} 660 -30 0 0 {name=l10 lab=lp1_x}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=lp1_n1}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=M4 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {three-high stack, wide} 1000 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 940 0 0 0 {name=l13 lab=out}
C {lab_pin.sym} 980 -30 0 0 {name=l14 lab=lp1_n1}
C {lab_pin.sym} 980 30 0 0 {name=l15 lab=lp1_n2}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=M5 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {three-high stack, wide} 1320 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1260 0 0 0 {name=l17 lab=qn2b}
C {lab_pin.sym} 1300 -30 0 0 {name=l18 lab=lp1_n2}
C {lab_pin.sym} 1300 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1300 0 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M6 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {output pull-up} 1640 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 0 0 0 {name=l21 lab=lp1_x}
C {lab_pin.sym} 1620 -30 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 1620 30 0 0 {name=l23 lab=qp1}
C {lab_pin.sym} 1620 0 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1920 0 0 0 {name=M7 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {clocked pull-down} 1960 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1900 0 0 0 {name=l25 lab=clk}
C {lab_pin.sym} 1940 -30 0 0 {name=l26 lab=qp1}
C {lab_pin.sym} 1940 30 0 0 {name=l27 lab=lp1_m}
C {lab_pin.sym} 1940 0 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2240 0 0 0 {name=M8 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pull-down} 2280 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 2220 0 0 0 {name=l29 lab=lp1_x}
C {lab_pin.sym} 2260 -30 0 0 {name=l30 lab=lp1_m}
C {lab_pin.sym} 2260 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 2260 0 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=M9 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {series pmos, wide} 40 240 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 320 0 0 {name=l33 lab=qp1}
C {lab_pin.sym} 20 290 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 20 350 0 0 {name=l35 lab=ln1_a}
C {lab_pin.sym} 20 320 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 320 320 0 0 {name=M10 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {clock next to output node} 360 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 320 0 0 {name=l37 lab=clk}
C {lab_pin.sym} 340 290 0 0 {name=l38 lab=ln1_a}
C {lab_pin.sym} 340 350 0 0 {name=l39 lab=ln1_x}
C {lab_pin.sym} 340 320 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 640 320 0 0 {name=M11 W=0.75 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pull-down} 680 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 320 0 0 {name=l41 lab=qp1}
C {lab_pin.sym} 660 290 0 0 {name=l42 lab=ln1_x}
C {lab_pin.sym} 660 350 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 660 320 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 320 0 0 {name=M12 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {series pmos, wide} 1000 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 940 320 0 0 {name=l45 lab=ln1_x}
C {lab_pin.sym} 980 290 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 980 350 0 0 {name=l47 lab=ln1_b}
C {lab_pin.sym} 980 320 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1280 320 0 0 {name=M13 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {clock next to output node} 1320 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1260 320 0 0 {name=l49 lab=clk}
C {lab_pin.sym} 1300 290 0 0 {name=l50 lab=ln1_b}
C {lab_pin.sym} 1300 350 0 0 {name=l51 lab=qn1}
C {lab_pin.sym} 1300 320 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 320 0 0 {name=M14 W=0.75 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pull-down} 1640 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 320 0 0 {name=l53 lab=ln1_x}
C {lab_pin.sym} 1620 290 0 0 {name=l54 lab=qn1}
C {lab_pin.sym} 1620 350 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1620 320 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1920 320 0 0 {name=M15 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {drives next cell clock} 1960 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1900 320 0 0 {name=l57 lab=qn1}
C {lab_pin.sym} 1940 290 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 1940 350 0 0 {name=l59 lab=out}
C {lab_pin.sym} 1940 320 0 0 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2240 320 0 0 {name=M16 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {drives next cell clock} 2280 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 2220 320 0 0 {name=l61 lab=qn1}
C {lab_pin.sym} 2260 290 0 0 {name=l62 lab=out}
C {lab_pin.sym} 2260 350 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 2260 320 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=M17 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {parallel pull-up, light} 40 560 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 640 0 0 {name=l65 lab=qn1}
C {lab_pin.sym} 20 610 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 20 670 0 0 {name=l67 lab=lp2_x}
C {lab_pin.sym} 20 640 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 320 640 0 0 {name=M18 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {parallel pull-up, light} 360 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 640 0 0 {name=l69 lab=mod_in}
C {lab_pin.sym} 340 610 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 340 670 0 0 {name=l71 lab=lp2_x}
C {lab_pin.sym} 340 640 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 640 640 0 0 {name=M19 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {clock next to output node} 680 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 640 0 0 {name=l73 lab=clk}
C {lab_pin.sym} 660 610 0 0 {name=l74 lab=lp2_x}
C {lab_pin.sym} 660 670 0 0 {name=l75 lab=lp2_n1}
C {lab_pin.sym} 660 640 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 640 0 0 {name=M20 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {three-high stack, wide} 1000 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 940 640 0 0 {name=l77 lab=qn1}
C {lab_pin.sym} 980 610 0 0 {name=l78 lab=lp2_n1}
C {lab_pin.sym} 980 670 0 0 {name=l79 lab=lp2_n2}
C {lab_pin.sym} 980 640 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1280 640 0 0 {name=M21 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {three-high stack, wide} 1320 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 1260 640 0 0 {name=l81 lab=mod_in}
C {lab_pin.sym} 1300 610 0 0 {name=l82 lab=lp2_n2}
C {lab_pin.sym} 1300 670 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1300 640 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 640 0 0 {name=M22 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {drives retimer and LN2} 1640 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 640 0 0 {name=l85 lab=lp2_x}
C {lab_pin.sym} 1620 610 0 0 {name=l86 lab=vdd}
C {lab_pin.sym} 1620 670 0 0 {name=l87 lab=mod_out}
C {lab_pin.sym} 1620 640 0 0 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1920 640 0 0 {name=M23 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {clocked pull-down} 1960 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 1900 640 0 0 {name=l89 lab=clk}
C {lab_pin.sym} 1940 610 0 0 {name=l90 lab=mod_out}
C {lab_pin.sym} 1940 670 0 0 {name=l91 lab=lp2_m}
C {lab_pin.sym} 1940 640 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2240 640 0 0 {name=M24 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pull-down} 2280 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 2220 640 0 0 {name=l93 lab=lp2_x}
C {lab_pin.sym} 2260 610 0 0 {name=l94 lab=lp2_m}
C {lab_pin.sym} 2260 670 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 2260 640 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=M25 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {parallel pull-up} 40 880 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 960 0 0 {name=l97 lab=mod_out}
C {lab_pin.sym} 20 930 0 0 {name=l98 lab=vdd}
C {lab_pin.sym} 20 990 0 0 {name=l99 lab=ln2_a}
C {lab_pin.sym} 20 960 0 0 {name=l100 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 320 960 0 0 {name=M26 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {parallel pull-up} 360 880 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 960 0 0 {name=l101 lab=p}
C {lab_pin.sym} 340 930 0 0 {name=l102 lab=vdd}
C {lab_pin.sym} 340 990 0 0 {name=l103 lab=ln2_a}
C {lab_pin.sym} 340 960 0 0 {name=l104 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 640 960 0 0 {name=M27 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {clock next to output node} 680 880 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 960 0 0 {name=l105 lab=clk}
C {lab_pin.sym} 660 930 0 0 {name=l106 lab=ln2_a}
C {lab_pin.sym} 660 990 0 0 {name=l107 lab=ln2_x}
C {lab_pin.sym} 660 960 0 0 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 960 960 0 0 {name=M28 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {two-high stack} 1000 880 0 0 0.2 0.2 {}
C {lab_pin.sym} 940 960 0 0 {name=l109 lab=mod_out}
C {lab_pin.sym} 980 930 0 0 {name=l110 lab=ln2_x}
C {lab_pin.sym} 980 990 0 0 {name=l111 lab=ln2_n}
C {lab_pin.sym} 980 960 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1280 960 0 0 {name=M29 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {two-high stack} 1320 880 0 0 0.2 0.2 {}
C {lab_pin.sym} 1260 960 0 0 {name=l113 lab=p}
C {lab_pin.sym} 1300 930 0 0 {name=l114 lab=ln2_n}
C {lab_pin.sym} 1300 990 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1300 960 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 960 0 0 {name=M30 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {series pmos, wide} 1640 880 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 960 0 0 {name=l117 lab=ln2_x}
C {lab_pin.sym} 1620 930 0 0 {name=l118 lab=vdd}
C {lab_pin.sym} 1620 990 0 0 {name=l119 lab=ln2_b}
C {lab_pin.sym} 1620 960 0 0 {name=l120 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1920 960 0 0 {name=M31 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {clock next to output node} 1960 880 0 0 0.2 0.2 {}
C {lab_pin.sym} 1900 960 0 0 {name=l121 lab=clk}
C {lab_pin.sym} 1940 930 0 0 {name=l122 lab=ln2_b}
C {lab_pin.sym} 1940 990 0 0 {name=l123 lab=qn2}
C {lab_pin.sym} 1940 960 0 0 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2240 960 0 0 {name=M32 W=0.75 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pull-down} 2280 880 0 0 0.2 0.2 {}
C {lab_pin.sym} 2220 960 0 0 {name=l125 lab=ln2_x}
C {lab_pin.sym} 2260 930 0 0 {name=l126 lab=qn2}
C {lab_pin.sym} 2260 990 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 2260 960 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1280 0 0 {name=M33 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {local inverter} 40 1200 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 1280 0 0 {name=l129 lab=qn2}
C {lab_pin.sym} 20 1250 0 0 {name=l130 lab=vdd}
C {lab_pin.sym} 20 1310 0 0 {name=l131 lab=qn2b}
C {lab_pin.sym} 20 1280 0 0 {name=l132 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 320 1280 0 0 {name=M34 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {local inverter} 360 1200 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 1280 0 0 {name=l133 lab=qn2}
C {lab_pin.sym} 340 1250 0 0 {name=l134 lab=qn2b}
C {lab_pin.sym} 340 1310 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 340 1280 0 0 {name=l136 lab=vss}
