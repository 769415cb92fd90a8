v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -440 0 0 {name=p1 lab=in}
C {opin.sym} -400 -480 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -560 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M1 W=0.9 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {small load on VCO out} 40 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -100 0 0 {name=l1 lab=in}
C {lab_pin.sym} 20 -130 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=s1}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {p/n near 2.2, balanced edges} 40 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 0 0 0 {name=l5 lab=in}
C {lab_pin.sym} 20 -30 0 0 {name=l6 lab=s1}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=M3 W=2.4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {taper about 2.6} 340 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 -100 0 0 {name=l9 lab=s1}
C {lab_pin.sym} 320 -130 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 320 -70 0 0 {name=l11 lab=s2}
C {lab_pin.sym} 320 -100 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M4 W=1.1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {p/n near 2.2, balanced edges} 340 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 0 0 0 {name=l13 lab=s1}
C {lab_pin.sym} 320 -30 0 0 {name=l14 lab=s2}
C {lab_pin.sym} 320 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=M5 W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {weaker pull-up than pull-down: s3 rises late, which lengthens the VCO's 46 to 48% high phase} 640 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 -100 0 0 {name=l17 lab=s2}
C {lab_pin.sym} 620 -130 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 620 -70 0 0 {name=l19 lab=s3}
C {lab_pin.sym} 620 -100 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M6 W=2.8 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {p/n 1.4 sets the duty correction} 640 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 0 0 0 {name=l21 lab=s2}
C {lab_pin.sym} 620 -30 0 0 {name=l22 lab=s3}
C {lab_pin.sym} 620 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -100 0 0 {name=M7 W=16 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {150 ps edges into 100 fF at ss} 940 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 -100 0 0 {name=l25 lab=s3}
C {lab_pin.sym} 920 -130 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 920 -70 0 0 {name=l27 lab=out}
C {lab_pin.sym} 920 -100 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M8 W=7.2 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {p/n near 2.2, balanced edges} 940 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 0 0 0 {name=l29 lab=s3}
C {lab_pin.sym} 920 -30 0 0 {name=l30 lab=out}
C {lab_pin.sym} 920 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l32 lab=vss}
C {capa.sym} 1300 -50 0 0 {name=Cwire_s1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 -80 0 0 {name=l33 lab=s1}
C {lab_pin.sym} 1300 -20 0 0 {name=l34 lab=vss}
C {capa.sym} 1450 -50 0 0 {name=Cwire_s2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1450 -80 0 0 {name=l35 lab=s2}
C {lab_pin.sym} 1450 -20 0 0 {name=l36 lab=vss}
C {capa.sym} 1600 -50 0 0 {name=Cwire_s3 m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 -80 0 0 {name=l37 lab=s3}
C {lab_pin.sym} 1600 -20 0 0 {name=l38 lab=vss}
C {capa.sym} 1750 -50 0 0 {name=Cwire_out m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1750 -80 0 0 {name=l39 lab=out}
C {lab_pin.sym} 1750 -20 0 0 {name=l40 lab=vss}
T {stage 1} 0 -200 0 0 0.3 0.3 {}
T {stage 2} 300 -200 0 0 0.3 0.3 {}
T {stage 3} 600 -200 0 0 0.3 0.3 {}
T {stage 4} 900 -200 0 0 0.3 0.3 {}
