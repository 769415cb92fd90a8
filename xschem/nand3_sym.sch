v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -360 0 0 {name=p1 lab=a}
C {ipin.sym} -400 -320 0 0 {name=p2 lab=b}
C {ipin.sym} -400 -280 0 0 {name=p3 lab=c}
C {opin.sym} -400 -240 0 0 {name=p4 lab=y}
C {iopin.sym} -400 -200 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1.5 um for rise time} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=a}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=y}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MP2 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1.5 um for rise time} 340 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 0 0 0 {name=l5 lab=b}
C {lab_pin.sym} 320 0 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 320 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 320 30 0 0 {name=l8 lab=y}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP3 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1.5 um for rise time} 640 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 0 0 0 {name=l9 lab=c}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 620 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 620 30 0 0 {name=l12 lab=y}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MN11 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {three-stack, reversed in branch 2} 940 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 0 0 0 {name=l13 lab=a}
C {lab_pin.sym} 920 0 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 920 -30 0 0 {name=l15 lab=y}
C {lab_pin.sym} 920 30 0 0 {name=l16 lab=n11}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MN12 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {three-stack, reversed in branch 2} 1240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 0 0 0 {name=l17 lab=b}
C {lab_pin.sym} 1220 0 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 1220 -30 0 0 {name=l19 lab=n11}
C {lab_pin.sym} 1220 30 0 0 {name=l20 lab=n12}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MN13 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {three-stack, reversed in branch 2} 1540 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 0 0 0 {name=l21 lab=c}
C {lab_pin.sym} 1520 0 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1520 -30 0 0 {name=l23 lab=n12}
C {lab_pin.sym} 1520 30 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN21 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {three-stack, reversed in branch 2} 40 140 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 200 0 0 {name=l25 lab=c}
C {lab_pin.sym} 20 200 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 20 170 0 0 {name=l27 lab=y}
C {lab_pin.sym} 20 230 0 0 {name=l28 lab=n21}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MN22 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {three-stack, reversed in branch 2} 340 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 200 0 0 {name=l29 lab=b}
C {lab_pin.sym} 320 200 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 320 170 0 0 {name=l31 lab=n21}
C {lab_pin.sym} 320 230 0 0 {name=l32 lab=n22}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MN23 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {three-stack, reversed in branch 2} 640 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 200 0 0 {name=l33 lab=a}
C {lab_pin.sym} 620 200 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 620 170 0 0 {name=l35 lab=n22}
C {lab_pin.sym} 620 230 0 0 {name=l36 lab=vss}
C {capa.sym} 900 200 0 0 {name=Cwire_y m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 170 0 0 {name=l37 lab=y}
C {lab_pin.sym} 900 230 0 0 {name=l38 lab=vss}
