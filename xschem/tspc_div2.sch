v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -440 0 0 {name=p1 lab=clk}
C {opin.sym} -400 -480 0 0 {name=p2 lab=q}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -560 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {series pair, sized for 1.6 GHz} 40 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=qb}
C {lab_pin.sym} 20 -230 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=n1}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {series pair, sized for 1.6 GHz} 40 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -100 0 0 {name=l5 lab=clk}
C {lab_pin.sym} 20 -130 0 0 {name=l6 lab=n1}
C {lab_pin.sym} 20 -70 0 0 {name=l7 lab=b}
C {lab_pin.sym} 20 -100 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum, light feedback load} 40 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 0 0 0 {name=l9 lab=qb}
C {lab_pin.sym} 20 -30 0 0 {name=l10 lab=b}
C {lab_pin.sym} 20 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=M4 W=0.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {precharge only} 340 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 -200 0 0 {name=l13 lab=clk}
C {lab_pin.sym} 320 -230 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 320 -170 0 0 {name=l15 lab=a}
C {lab_pin.sym} 320 -200 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=M5 W=0.7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {evaluate stack within half period} 340 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 -100 0 0 {name=l17 lab=b}
C {lab_pin.sym} 320 -130 0 0 {name=l18 lab=a}
C {lab_pin.sym} 320 -70 0 0 {name=l19 lab=n2}
C {lab_pin.sym} 320 -100 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M6 W=0.7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {evaluate stack within half period} 340 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 0 0 0 {name=l21 lab=clk}
C {lab_pin.sym} 320 -30 0 0 {name=l22 lab=n2}
C {lab_pin.sym} 320 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=M7 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {rise of qb at 1.6 GHz} 640 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 -200 0 0 {name=l25 lab=a}
C {lab_pin.sym} 620 -230 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 620 -170 0 0 {name=l27 lab=qb}
C {lab_pin.sym} 620 -200 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=M8 W=0.7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {evaluate stack within half period} 640 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 -100 0 0 {name=l29 lab=clk}
C {lab_pin.sym} 620 -130 0 0 {name=l30 lab=qb}
C {lab_pin.sym} 620 -70 0 0 {name=l31 lab=n3}
C {lab_pin.sym} 620 -100 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M9 W=0.7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {evaluate stack within half period} 640 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 0 0 0 {name=l33 lab=a}
C {lab_pin.sym} 620 -30 0 0 {name=l34 lab=n3}
C {lab_pin.sym} 620 30 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -100 0 0 {name=M10 W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {drives next stage clock} 940 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 -100 0 0 {name=l37 lab=qb}
C {lab_pin.sym} 920 -130 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 920 -70 0 0 {name=l39 lab=q}
C {lab_pin.sym} 920 -100 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M11 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {drives next stage clock} 940 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 0 0 0 {name=l41 lab=qb}
C {lab_pin.sym} 920 -30 0 0 {name=l42 lab=q}
C {lab_pin.sym} 920 30 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l44 lab=vss}
C {capa.sym} 1200 -50 0 0 {name=Cwire_b m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 -80 0 0 {name=l45 lab=b}
C {lab_pin.sym} 1200 -20 0 0 {name=l46 lab=vss}
C {capa.sym} 1350 -50 0 0 {name=Cwire_a m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1350 -80 0 0 {name=l47 lab=a}
C {lab_pin.sym} 1350 -20 0 0 {name=l48 lab=vss}
C {capa.sym} 1500 -50 0 0 {name=Cwire_qb m=1 value=1.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 -80 0 0 {name=l49 lab=qb}
C {lab_pin.sym} 1500 -20 0 0 {name=l50 lab=vss}
C {capa.sym} 1650 -50 0 0 {name=Cwire_q m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1650 -80 0 0 {name=l51 lab=q}
C {lab_pin.sym} 1650 -20 0 0 {name=l52 lab=vss}
