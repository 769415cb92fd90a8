v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -360 0 0 {name=p1 lab=a}
C {ipin.sym} -400 -320 0 0 {name=p2 lab=b}
C {ipin.sym} -400 -280 0 0 {name=p3 lab=c}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=d}
C {opin.sym} -400 -200 0 0 {name=p5 lab=y}
C {iopin.sym} -400 -160 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=vss}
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
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MP4 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1.5 um for rise time} 940 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 0 0 0 {name=l13 lab=d}
C {lab_pin.sym} 920 0 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 920 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 920 30 0 0 {name=l16 lab=y}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MN11 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1.5 um sets the reset pulse} 1240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 0 0 0 {name=l17 lab=a}
C {lab_pin.sym} 1220 0 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 1220 -30 0 0 {name=l19 lab=y}
C {lab_pin.sym} 1220 30 0 0 {name=l20 lab=n11}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MN12 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1.5 um sets the reset pulse} 1540 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 0 0 0 {name=l21 lab=b}
C {lab_pin.sym} 1520 0 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1520 -30 0 0 {name=l23 lab=n11}
C {lab_pin.sym} 1520 30 0 0 {name=l24 lab=n12}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN13 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1.5 um sets the reset pulse} 40 140 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 200 0 0 {name=l25 lab=c}
C {lab_pin.sym} 20 200 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 20 170 0 0 {name=l27 lab=n12}
C {lab_pin.sym} 20 230 0 0 {name=l28 lab=n13}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MN14 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1.5 um sets the reset pulse} 340 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 200 0 0 {name=l29 lab=d}
C {lab_pin.sym} 320 200 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 320 170 0 0 {name=l31 lab=n13}
C {lab_pin.sym} 320 230 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MN21 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1.5 um sets the reset pulse} 640 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 200 0 0 {name=l33 lab=d}
C {lab_pin.sym} 620 200 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 620 170 0 0 {name=l35 lab=y}
C {lab_pin.sym} 620 230 0 0 {name=l36 lab=n21}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MN22 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1.5 um sets the reset pulse} 940 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 200 0 0 {name=l37 lab=c}
C {lab_pin.sym} 920 200 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 920 170 0 0 {name=l39 lab=n21}
C {lab_pin.sym} 920 230 0 0 {name=l40 lab=n22}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MN23 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1.5 um sets the reset pulse} 1240 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 200 0 0 {name=l41 lab=b}
C {lab_pin.sym} 1220 200 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 1220 170 0 0 {name=l43 lab=n22}
C {lab_pin.sym} 1220 230 0 0 {name=l44 lab=n23}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MN24 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1.5 um sets the reset pulse} 1540 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 200 0 0 {name=l45 lab=a}
C {lab_pin.sym} 1520 200 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1520 170 0 0 {name=l47 lab=n23}
C {lab_pin.sym} 1520 230 0 0 {name=l48 lab=vss}
C {capa.sym} 0 400 0 0 {name=Cwire_y m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 370 0 0 {name=l49 lab=y}
C {lab_pin.sym} 0 430 0 0 {name=l50 lab=vss}
