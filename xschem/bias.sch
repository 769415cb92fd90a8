v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -960 0 0 {name=p1 lab=en}
C {iopin.sym} -400 -920 0 0 {name=p2 lab=icp_ref}
C {iopin.sym} -400 -880 0 0 {name=p3 lab=iota}
C {iopin.sym} -400 -840 0 0 {name=p4 lab=ivco}
C {iopin.sym} -400 -800 0 0 {name=p8 lab=itrk}
C {opin.sym} -400 -760 0 0 {name=p5 lab=vhold}
C {opin.sym} -400 -720 0 0 {name=p9 lab=vref}
C {iopin.sym} -400 -680 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -640 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 W=0.5 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=vr}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=ng}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {sets vr = Vgs at a fifth of the current; high Vov, least corner spread} 40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=MN2 W=0.5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 300 0 0 0 {name=l5 lab=ng}
C {lab_pin.sym} 340 -30 0 0 {name=l6 lab=pb}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vss}
T {inverts ng into pb; narrow, low gm for the loop} 360 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 0 0 0 {name=MP1 W=1 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 0 0 0 {name=l9 lab=pb}
C {lab_pin.sym} 660 -30 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=ng}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=vdd}
T {feeds MN1, about 2 uA; its error is divided down} 680 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=MP2 W=4 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 940 0 0 0 {name=l13 lab=pb}
C {lab_pin.sym} 980 -30 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 980 30 0 0 {name=l15 lab=pb}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=vdd}
T {diode of the mirror, half the bias current} 1000 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1280 0 0 0 {name=RB W=0.5 L=136.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1280 -30 0 0 {name=l17 lab=vr}
C {lab_pin.sym} 1280 30 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 1260 0 0 0 {name=l19 lab=vss}
T {10 uA = Vgs(MN1) / RB} 1320 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MPO W=8 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 0 0 0 {name=l20 lab=pb}
C {lab_pin.sym} 1620 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1620 30 0 0 {name=l22 lab=no}
C {lab_pin.sym} 1620 0 0 0 {name=l23 lab=vdd}
T {copy of MP3, 10 uA, drain near MP3's} 1640 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 0 0 0 {name=MNO W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1900 0 0 0 {name=l24 lab=no}
C {lab_pin.sym} 1940 -30 0 0 {name=l25 lab=no}
C {lab_pin.sym} 1940 30 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 1940 0 0 0 {name=l27 lab=vss}
T {wide, low Vdsat for compliance} 1960 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 0 0 0 {name=MOCP W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2220 0 0 0 {name=l28 lab=no}
C {lab_pin.sym} 2260 -30 0 0 {name=l29 lab=icp_ref}
C {lab_pin.sym} 2260 30 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 2260 0 0 0 {name=l31 lab=vss}
T {copy of MNO, 10 uA} 2280 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MOOTA W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 220 0 0 {name=l32 lab=no}
C {lab_pin.sym} 20 190 0 0 {name=l33 lab=iota}
C {lab_pin.sym} 20 250 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 20 220 0 0 {name=l35 lab=vss}
T {copy of MNO, 10 uA} 40 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 220 0 0 {name=MOVCO W=2.65 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 300 220 0 0 {name=l36 lab=no}
C {lab_pin.sym} 340 190 0 0 {name=l37 lab=ivco}
C {lab_pin.sym} 340 250 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 340 220 0 0 {name=l39 lab=vss}
T {Vgs/R share of ivco} 360 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 220 0 0 {name=MENP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 220 0 0 {name=l40 lab=en}
C {lab_pin.sym} 660 190 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 660 250 0 0 {name=l42 lab=enb}
C {lab_pin.sym} 660 220 0 0 {name=l43 lab=vdd}
T {static control, minimum size} 680 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 220 0 0 {name=MENN W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 940 220 0 0 {name=l44 lab=en}
C {lab_pin.sym} 980 190 0 0 {name=l45 lab=enb}
C {lab_pin.sym} 980 250 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 980 220 0 0 {name=l47 lab=vss}
T {static control, minimum size} 1000 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 220 0 0 {name=MOFFN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1260 220 0 0 {name=l48 lab=enb}
C {lab_pin.sym} 1300 190 0 0 {name=l49 lab=ng}
C {lab_pin.sym} 1300 250 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 1300 220 0 0 {name=l51 lab=vss}
T {clamps ng while disabled} 1320 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 220 0 0 {name=MOFFP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 220 0 0 {name=l52 lab=en}
C {lab_pin.sym} 1620 190 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1620 250 0 0 {name=l54 lab=pb}
C {lab_pin.sym} 1620 220 0 0 {name=l55 lab=vdd}
T {clamps pb while disabled} 1640 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 220 0 0 {name=MSCOPY W=16 L=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1900 220 0 0 {name=l56 lab=pb}
C {lab_pin.sym} 1940 190 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1940 250 0 0 {name=l58 lab=st}
C {lab_pin.sym} 1940 220 0 0 {name=l59 lab=vdd}
T {twice the bias current} 1960 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 220 0 0 {name=MSPD W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2220 220 0 0 {name=l60 lab=en}
C {lab_pin.sym} 2260 190 0 0 {name=l61 lab=st}
C {lab_pin.sym} 2260 250 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 2260 220 0 0 {name=l63 lab=vss}
T {weak pull-down, a few uA} 2280 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=MSKICK W=0.42 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 440 0 0 {name=l64 lab=st}
C {lab_pin.sym} 20 410 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 20 470 0 0 {name=l66 lab=ng}
C {lab_pin.sym} 20 440 0 0 {name=l67 lab=vdd}
T {kicks current into ng} 40 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 440 0 0 {name=MSOFF W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 300 440 0 0 {name=l68 lab=en}
C {lab_pin.sym} 340 410 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 340 470 0 0 {name=l70 lab=st}
C {lab_pin.sym} 340 440 0 0 {name=l71 lab=vdd}
T {parks start-up while disabled} 360 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 440 0 0 {name=RHT W=0.5 L=64 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 640 410 0 0 {name=l72 lab=vdd}
C {lab_pin.sym} 640 470 0 0 {name=l73 lab=vhold}
C {lab_pin.sym} 620 440 0 0 {name=l74 lab=vss}
T {top of 0.47 vdd divider} 680 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 440 0 0 {name=RHB W=0.5 L=48 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 960 410 0 0 {name=l75 lab=vref}
C {lab_pin.sym} 960 470 0 0 {name=l76 lab=hbot}
C {lab_pin.sym} 940 440 0 0 {name=l77 lab=vss}
T {bottom of divider, vref at 0.40 vdd} 1000 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 1100 0 0 {name=RHM W=0.5 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 960 1070 0 0 {name=l104 lab=vhold}
C {lab_pin.sym} 960 1130 0 0 {name=l105 lab=vref}
C {lab_pin.sym} 940 1100 0 0 {name=l106 lab=vss}
T {vhold to vref tap} 1000 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1100 0 0 {name=MOTRK W=4 L=2 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 300 1100 0 0 {name=l107 lab=nq}
C {lab_pin.sym} 340 1070 0 0 {name=l108 lab=itrk}
C {lab_pin.sym} 340 1130 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 340 1100 0 0 {name=l110 lab=vss}
T {1 uA of the dVgs/R current, so Gm in track holds over temperature} 360 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 440 0 0 {name=MHEN W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1260 440 0 0 {name=l78 lab=en}
C {lab_pin.sym} 1300 410 0 0 {name=l79 lab=hbot}
C {lab_pin.sym} 1300 470 0 0 {name=l80 lab=vss}
C {lab_pin.sym} 1300 440 0 0 {name=l81 lab=vss}
T {wide so its drop is negligible} 1320 370 0 0 0.2 0.2 {}
C {capa.sym} 1600 440 0 0 {name=Cwire_no m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 410 0 0 {name=l82 lab=no}
C {lab_pin.sym} 1600 470 0 0 {name=l83 lab=vss}
C {capa.sym} 1920 440 0 0 {name=Cwire_ng m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1920 410 0 0 {name=l84 lab=ng}
C {lab_pin.sym} 1920 470 0 0 {name=l85 lab=vss}
C {capa.sym} 2240 440 0 0 {name=Cwire_pb m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2240 410 0 0 {name=l86 lab=pb}
C {lab_pin.sym} 2240 470 0 0 {name=l87 lab=vss}
C {capa.sym} 0 660 0 0 {name=Cwire_vr m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 630 0 0 {name=l88 lab=vr}
C {lab_pin.sym} 0 690 0 0 {name=l89 lab=vss}
C {capa.sym} 320 660 0 0 {name=Cwire_st m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 320 630 0 0 {name=l90 lab=st}
C {lab_pin.sym} 320 690 0 0 {name=l91 lab=vss}
C {capa.sym} 640 660 0 0 {name=Cwire_enb m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 640 630 0 0 {name=l92 lab=enb}
C {lab_pin.sym} 640 690 0 0 {name=l93 lab=vss}
C {capa.sym} 960 660 0 0 {name=Cwire_vhold m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 960 630 0 0 {name=l94 lab=vhold}
C {lab_pin.sym} 960 690 0 0 {name=l95 lab=vss}
C {capa.sym} 1280 660 0 0 {name=Cwire_hbot m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1280 630 0 0 {name=l96 lab=hbot}
C {lab_pin.sym} 1280 690 0 0 {name=l97 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=MP3 W=8 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 880 0 0 {name=l98 lab=pb}
C {lab_pin.sym} 20 850 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 20 910 0 0 {name=l100 lab=vr}
C {lab_pin.sym} 20 880 0 0 {name=l101 lab=vdd}
T {feeds RB, 10 uA; drain ground-referenced like MPO's} 40 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 880 0 0 {name=CC model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 850 0 0 {name=l102 lab=ng}
C {lab_pin.sym} 320 910 0 0 {name=l103 lab=vss}
T {dominant pole of the loop, about 1.15 pF} 350 830 0 0 0.2 0.2 {}
T {Vgs/R core} -200 -60 0 0 0.3 0.3 {}
T {outputs, enable and start-up} -200 160 0 0 0.3 0.3 {}
T {vhold divider} -200 380 0 0 0.3 0.3 {}
T {dVgs/R core} -200 1260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1320 0 0 {name=MQ1 W=10 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 1320 0 0 {name=l201 lab=q1}
C {lab_pin.sym} 20 1290 0 0 {name=l202 lab=q1}
C {lab_pin.sym} 20 1350 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 20 1320 0 0 {name=l204 lab=vss}
T {weak inversion at 1 uA} 40 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1320 0 0 {name=MQ2 W=80 L=1 nf=16 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 300 1320 0 0 {name=l205 lab=q1}
C {lab_pin.sym} 340 1290 0 0 {name=l206 lab=q2}
C {lab_pin.sym} 340 1350 0 0 {name=l207 lab=qr}
C {lab_pin.sym} 340 1320 0 0 {name=l208 lab=vss}
T {eight times MQ1, same fingers} 360 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 1320 0 0 {name=RQ W=0.5 L=106 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 640 1290 0 0 {name=l209 lab=qr}
C {lab_pin.sym} 640 1350 0 0 {name=l210 lab=vss}
C {lab_pin.sym} 620 1320 0 0 {name=l211 lab=vss}
T {1 uA = n Ut ln 8 / RQ} 680 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1320 0 0 {name=MQP1 W=4 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 940 1320 0 0 {name=l212 lab=q2}
C {lab_pin.sym} 980 1290 0 0 {name=l213 lab=vdd}
C {lab_pin.sym} 980 1350 0 0 {name=l214 lab=q1}
C {lab_pin.sym} 980 1320 0 0 {name=l215 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1320 0 0 {name=MQP2 W=4 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1260 1320 0 0 {name=l216 lab=q2}
C {lab_pin.sym} 1300 1290 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} 1300 1350 0 0 {name=l218 lab=q2}
C {lab_pin.sym} 1300 1320 0 0 {name=l219 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1320 0 0 {name=MQPO W=4 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 1320 0 0 {name=l220 lab=q2}
C {lab_pin.sym} 1620 1290 0 0 {name=l221 lab=vdd}
C {lab_pin.sym} 1620 1350 0 0 {name=l222 lab=nq}
C {lab_pin.sym} 1620 1320 0 0 {name=l223 lab=vdd}
T {copy into MQN} 1640 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1320 0 0 {name=MQN W=4 L=2 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1900 1320 0 0 {name=l224 lab=nq}
C {lab_pin.sym} 1940 1290 0 0 {name=l225 lab=nq}
C {lab_pin.sym} 1940 1350 0 0 {name=l226 lab=vss}
C {lab_pin.sym} 1940 1320 0 0 {name=l227 lab=vss}
T {unit fingers of 0.25 uA} 1960 1250 0 0 0.2 0.2 {}
T {dVgs/R start-up} -200 1480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1540 0 0 {name=MQSC W=4 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 1540 0 0 {name=l228 lab=q2}
C {lab_pin.sym} 20 1510 0 0 {name=l229 lab=vdd}
C {lab_pin.sym} 20 1570 0 0 {name=l230 lab=st2}
C {lab_pin.sym} 20 1540 0 0 {name=l231 lab=vdd}
T {copy of the dVgs/R current} 40 1470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1540 0 0 {name=MQSN W=0.5 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 300 1540 0 0 {name=l232 lab=no}
C {lab_pin.sym} 340 1510 0 0 {name=l233 lab=st2}
C {lab_pin.sym} 340 1570 0 0 {name=l234 lab=vss}
C {lab_pin.sym} 340 1540 0 0 {name=l235 lab=vss}
T {about 0.3 uA of Vgs/R, so st2 falls only while the core is off} 360 1470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 1540 0 0 {name=MQK W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 1540 0 0 {name=l236 lab=st2}
C {lab_pin.sym} 660 1510 0 0 {name=l237 lab=vdd}
C {lab_pin.sym} 660 1570 0 0 {name=l238 lab=q1}
C {lab_pin.sym} 660 1540 0 0 {name=l239 lab=vdd}
T {kicks current into q1} 680 1470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1540 0 0 {name=MQSOFF W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 940 1540 0 0 {name=l240 lab=en}
C {lab_pin.sym} 980 1510 0 0 {name=l241 lab=vdd}
C {lab_pin.sym} 980 1570 0 0 {name=l242 lab=st2}
C {lab_pin.sym} 980 1540 0 0 {name=l243 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1540 0 0 {name=MQOFFP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1260 1540 0 0 {name=l244 lab=en}
C {lab_pin.sym} 1300 1510 0 0 {name=l245 lab=vdd}
C {lab_pin.sym} 1300 1570 0 0 {name=l246 lab=q2}
C {lab_pin.sym} 1300 1540 0 0 {name=l247 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1540 0 0 {name=MQOFFN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 1540 0 0 {name=l248 lab=enb}
C {lab_pin.sym} 1620 1510 0 0 {name=l249 lab=q1}
C {lab_pin.sym} 1620 1570 0 0 {name=l250 lab=vss}
C {lab_pin.sym} 1620 1540 0 0 {name=l251 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1540 0 0 {name=MQNOFF W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1900 1540 0 0 {name=l252 lab=enb}
C {lab_pin.sym} 1940 1510 0 0 {name=l253 lab=nq}
C {lab_pin.sym} 1940 1570 0 0 {name=l254 lab=vss}
C {lab_pin.sym} 1940 1540 0 0 {name=l255 lab=vss}
T {ivco mix} -200 1700 0 0 0.3 0.3 {}
T {dVgs/R share of ivco at 27 C: 0.325 with MOVCO W=2.84 and MOVCP nf=13, 0.35 with 2.76 and 14, 0.375 with 2.65 and 15, 0.40 with 2.55 and 16} 1700 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1760 0 0 {name=MOVCP W=15 L=2 nf=15 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 1760 0 0 {name=l256 lab=nq}
C {lab_pin.sym} 20 1730 0 0 {name=l257 lab=ivco}
C {lab_pin.sym} 20 1790 0 0 {name=l258 lab=vss}
C {lab_pin.sym} 20 1760 0 0 {name=l259 lab=vss}
T {dVgs/R share of ivco, one finger each 0.25 uA} 40 1690 0 0 0.2 0.2 {}
C {capa.sym} 320 1760 0 0 {name=Cwire_q1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 320 1730 0 0 {name=l260 lab=q1}
C {lab_pin.sym} 320 1790 0 0 {name=l261 lab=vss}
C {capa.sym} 640 1760 0 0 {name=Cwire_q2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 640 1730 0 0 {name=l262 lab=q2}
C {lab_pin.sym} 640 1790 0 0 {name=l263 lab=vss}
C {capa.sym} 960 1760 0 0 {name=Cwire_nq m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 960 1730 0 0 {name=l264 lab=nq}
C {lab_pin.sym} 960 1790 0 0 {name=l265 lab=vss}
C {capa.sym} 1280 1760 0 0 {name=Cwire_st2 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1280 1730 0 0 {name=l266 lab=st2}
C {lab_pin.sym} 1280 1790 0 0 {name=l267 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1760 0 0 {name=CVH model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 1730 0 0 {name=l268 lab=vhold}
C {lab_pin.sym} 1600 1790 0 0 {name=l269 lab=vss}
T {about 2 pF, holds vhold through the park buffer kicks} 1630 1710 0 0 0.2 0.2 {}
