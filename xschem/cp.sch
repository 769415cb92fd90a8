v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -960 0 0 {name=p1 lab=up}
C {ipin.sym} -400 -920 0 0 {name=p2 lab=upb}
C {ipin.sym} -400 -880 0 0 {name=p3 lab=dn}
C {ipin.sym} -400 -840 0 0 {name=p4 lab=dnb}
C {ipin.sym} -400 -800 0 0 {name=p5 lab=icode0}
C {ipin.sym} -400 -760 0 0 {name=p6 lab=icode1}
C {ipin.sym} -400 -720 0 0 {name=p7 lab=icode2}
C {ipin.sym} -400 -680 0 0 {name=p8 lab=icode3}
C {ipin.sym} -400 -640 0 0 {name=p9 lab=bleed0}
C {ipin.sym} -400 -600 0 0 {name=p10 lab=bleed1}
C {ipin.sym} -400 -560 0 0 {name=p11 lab=bleed2}
C {ipin.sym} -400 -520 0 0 {name=p12 lab=bleed3}
C {ipin.sym} -400 -480 0 0 {name=p13 lab=bleed4}
C {ipin.sym} -400 -440 0 0 {name=p14 lab=hold}
C {ipin.sym} -400 -400 0 0 {name=p15 lab=vhold}
C {iopin.sym} -400 -360 0 0 {name=p16 lab=icp_ref}
C {iopin.sym} -400 -320 0 0 {name=p17 lab=iota}
C {iopin.sym} -400 -280 0 0 {name=p18 lab=vctrl}
C {iopin.sym} -400 -240 0 0 {name=p19 lab=vdd}
C {iopin.sym} -400 -200 0 0 {name=p20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MREF W=8 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=icp_ref}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=icp_ref}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {diode on bias pin, long L} 40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 0 0 0 {name=MREFC W=8 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 300 0 0 0 {name=l5 lab=icp_ref}
C {lab_pin.sym} 340 -30 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=nref}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vdd}
T {copy of icp_ref} 360 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=MNREF W=5 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 0 0 0 {name=l9 lab=nref}
C {lab_pin.sym} 660 -30 0 0 {name=l10 lab=nref}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=vss}
T {five units, 2 uA each} 680 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=MDBASE W=5 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 940 0 0 0 {name=l13 lab=nref}
C {lab_pin.sym} 980 -30 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 980 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=vss}
T {base 10 uA, Icp 40 uA} 1000 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=MD0 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1260 0 0 0 {name=l17 lab=nref}
C {lab_pin.sym} 1300 -30 0 0 {name=l18 lab=dac0}
C {lab_pin.sym} 1300 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1300 0 0 0 {name=l20 lab=vss}
T {one unit, LSB} 1320 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MD1 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 0 0 0 {name=l21 lab=nref}
C {lab_pin.sym} 1620 -30 0 0 {name=l22 lab=dac1}
C {lab_pin.sym} 1620 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l24 lab=vss}
T {two units} 1640 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 0 0 0 {name=MD2 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1900 0 0 0 {name=l25 lab=nref}
C {lab_pin.sym} 1940 -30 0 0 {name=l26 lab=dac2}
C {lab_pin.sym} 1940 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1940 0 0 0 {name=l28 lab=vss}
T {four units} 1960 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 0 0 0 {name=MD3 W=8 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2220 0 0 0 {name=l29 lab=nref}
C {lab_pin.sym} 2260 -30 0 0 {name=l30 lab=dac3}
C {lab_pin.sym} 2260 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 2260 0 0 0 {name=l32 lab=vss}
T {eight units} 2280 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MS0 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 220 0 0 {name=l33 lab=icode0}
C {lab_pin.sym} 20 190 0 0 {name=l34 lab=vbp}
C {lab_pin.sym} 20 250 0 0 {name=l35 lab=dac0}
C {lab_pin.sym} 20 220 0 0 {name=l36 lab=vss}
T {drain switch keeps mirror source} 40 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 220 0 0 {name=MS1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 300 220 0 0 {name=l37 lab=icode1}
C {lab_pin.sym} 340 190 0 0 {name=l38 lab=vbp}
C {lab_pin.sym} 340 250 0 0 {name=l39 lab=dac1}
C {lab_pin.sym} 340 220 0 0 {name=l40 lab=vss}
T {drain switch keeps mirror source} 360 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 220 0 0 {name=MS2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 220 0 0 {name=l41 lab=icode2}
C {lab_pin.sym} 660 190 0 0 {name=l42 lab=vbp}
C {lab_pin.sym} 660 250 0 0 {name=l43 lab=dac2}
C {lab_pin.sym} 660 220 0 0 {name=l44 lab=vss}
T {drain switch keeps mirror source} 680 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 220 0 0 {name=MS3 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 940 220 0 0 {name=l45 lab=icode3}
C {lab_pin.sym} 980 190 0 0 {name=l46 lab=vbp}
C {lab_pin.sym} 980 250 0 0 {name=l47 lab=dac3}
C {lab_pin.sym} 980 220 0 0 {name=l48 lab=vss}
T {drain switch keeps mirror source} 1000 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 220 0 0 {name=MPDAC W=20 L=0.5 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1260 220 0 0 {name=l49 lab=vbp}
C {lab_pin.sym} 1300 190 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 1300 250 0 0 {name=l51 lab=vbp}
C {lab_pin.sym} 1300 220 0 0 {name=l52 lab=vdd}
T {quarter of up source, 5 um fingers} 1320 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 220 0 0 {name=MUP W=80 L=0.5 nf=16 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 220 0 0 {name=l53 lab=vbp}
C {lab_pin.sym} 1620 190 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 1620 250 0 0 {name=l55 lab=sup}
C {lab_pin.sym} 1620 220 0 0 {name=l56 lab=vdd}
T {Vdsat under 0.3 V at 160 uA} 1640 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 220 0 0 {name=MUPO W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1900 220 0 0 {name=l57 lab=upb}
C {lab_pin.sym} 1940 190 0 0 {name=l58 lab=sup}
C {lab_pin.sym} 1940 250 0 0 {name=l59 lab=vctrl}
C {lab_pin.sym} 1940 220 0 0 {name=l60 lab=sup}
T {own well, no body effect} 1960 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 220 0 0 {name=MUPD W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2220 220 0 0 {name=l61 lab=up}
C {lab_pin.sym} 2260 190 0 0 {name=l62 lab=sup}
C {lab_pin.sym} 2260 250 0 0 {name=l63 lab=dummy}
C {lab_pin.sym} 2260 220 0 0 {name=l64 lab=sup}
T {own well, no body effect} 2280 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=MDN W=40 L=0.5 nf=16 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 440 0 0 {name=l65 lab=vbn}
C {lab_pin.sym} 20 410 0 0 {name=l66 lab=sdn}
C {lab_pin.sym} 20 470 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 20 440 0 0 {name=l68 lab=vss}
T {replica sets its gate} 40 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 440 0 0 {name=MDNO W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 300 440 0 0 {name=l69 lab=dn}
C {lab_pin.sym} 340 410 0 0 {name=l70 lab=vctrl}
C {lab_pin.sym} 340 470 0 0 {name=l71 lab=sdn}
C {lab_pin.sym} 340 440 0 0 {name=l72 lab=vss}
T {width balances switch charge} 360 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 440 0 0 {name=MDND W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 440 0 0 {name=l73 lab=dnb}
C {lab_pin.sym} 660 410 0 0 {name=l74 lab=dummy}
C {lab_pin.sym} 660 470 0 0 {name=l75 lab=sdn}
C {lab_pin.sym} 660 440 0 0 {name=l76 lab=vss}
T {width balances switch charge} 680 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 440 0 0 {name=MRUP W=20 L=0.5 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 940 440 0 0 {name=l77 lab=vbp}
C {lab_pin.sym} 980 410 0 0 {name=l78 lab=vdd}
C {lab_pin.sym} 980 470 0 0 {name=l79 lab=rsup}
C {lab_pin.sym} 980 440 0 0 {name=l80 lab=vdd}
T {quarter of up source} 1000 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 440 0 0 {name=MRUPS W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1260 440 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 1300 410 0 0 {name=l82 lab=rsup}
C {lab_pin.sym} 1300 470 0 0 {name=l83 lab=rx}
C {lab_pin.sym} 1300 440 0 0 {name=l84 lab=rsup}
T {always-on copy of up switch} 1320 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 440 0 0 {name=MRDNS W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 440 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 1620 410 0 0 {name=l86 lab=rx}
C {lab_pin.sym} 1620 470 0 0 {name=l87 lab=rsdn}
C {lab_pin.sym} 1620 440 0 0 {name=l88 lab=vss}
T {always-on copy of dn switch, over a quarter of MDNO since narrow devices run a higher Vt} 1640 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 440 0 0 {name=MRDN W=10 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1900 440 0 0 {name=l89 lab=vbn}
C {lab_pin.sym} 1940 410 0 0 {name=l90 lab=rsdn}
C {lab_pin.sym} 1940 470 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1940 440 0 0 {name=l92 lab=vss}
T {quarter of down source} 1960 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 440 0 0 {name=MVBNP W=20 L=0.5 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2220 440 0 0 {name=l93 lab=vbp}
C {lab_pin.sym} 2260 410 0 0 {name=l94 lab=vdd}
C {lab_pin.sym} 2260 470 0 0 {name=l95 lab=vbn}
C {lab_pin.sym} 2260 440 0 0 {name=l96 lab=vdd}
T {same device as MPDAC} 2280 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=MVBN W=10 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 660 0 0 {name=l97 lab=vbn}
C {lab_pin.sym} 20 630 0 0 {name=l98 lab=vbn}
C {lab_pin.sym} 20 690 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 20 660 0 0 {name=l100 lab=vss}
T {same device as MRDN} 40 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 660 0 0 {name=MRAN1 W=16 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 300 660 0 0 {name=l101 lab=rx}
C {lab_pin.sym} 340 630 0 0 {name=l102 lab=rapd}
C {lab_pin.sym} 340 690 0 0 {name=l103 lab=ratn}
C {lab_pin.sym} 340 660 0 0 {name=l104 lab=vss}
T {weak inversion for gm} 360 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 660 0 0 {name=MRAN2 W=16 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 660 0 0 {name=l105 lab=oin}
C {lab_pin.sym} 660 630 0 0 {name=l106 lab=vbn}
C {lab_pin.sym} 660 690 0 0 {name=l107 lab=ratn}
C {lab_pin.sym} 660 660 0 0 {name=l108 lab=vss}
T {weak inversion for gm} 680 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 660 0 0 {name=MRAL1 W=16 L=0.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 940 660 0 0 {name=l109 lab=rapd}
C {lab_pin.sym} 980 630 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} 980 690 0 0 {name=l111 lab=rapd}
C {lab_pin.sym} 980 660 0 0 {name=l112 lab=vdd}
T {wide for low Vsg} 1000 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 660 0 0 {name=MRAL2 W=16 L=0.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1260 660 0 0 {name=l113 lab=rapd}
C {lab_pin.sym} 1300 630 0 0 {name=l114 lab=vdd}
C {lab_pin.sym} 1300 690 0 0 {name=l115 lab=vbn}
C {lab_pin.sym} 1300 660 0 0 {name=l116 lab=vdd}
T {wide for low Vsg} 1320 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 660 0 0 {name=MRAT W=8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 660 0 0 {name=l117 lab=obn}
C {lab_pin.sym} 1620 630 0 0 {name=l118 lab=ratn}
C {lab_pin.sym} 1620 690 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1620 660 0 0 {name=l120 lab=vss}
T {tail 20 uA} 1640 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 660 0 0 {name=MRAP1 W=32 L=0.5 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1900 660 0 0 {name=l121 lab=rx}
C {lab_pin.sym} 1940 630 0 0 {name=l122 lab=ratp}
C {lab_pin.sym} 1940 690 0 0 {name=l123 lab=rand}
C {lab_pin.sym} 1940 660 0 0 {name=l124 lab=vdd}
T {input pair for low vctrl} 1960 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 660 0 0 {name=MRAP2 W=32 L=0.5 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2220 660 0 0 {name=l125 lab=oin}
C {lab_pin.sym} 2260 630 0 0 {name=l126 lab=ratp}
C {lab_pin.sym} 2260 690 0 0 {name=l127 lab=vbn}
C {lab_pin.sym} 2260 660 0 0 {name=l128 lab=vdd}
T {input pair for low vctrl} 2280 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=MRAM1 W=8 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 880 0 0 {name=l129 lab=rand}
C {lab_pin.sym} 20 850 0 0 {name=l130 lab=rand}
C {lab_pin.sym} 20 910 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 20 880 0 0 {name=l132 lab=vss}
T {short L, mirror pole stays high} 40 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 880 0 0 {name=MRAM2 W=8 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 300 880 0 0 {name=l133 lab=rand}
C {lab_pin.sym} 340 850 0 0 {name=l134 lab=vbn}
C {lab_pin.sym} 340 910 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 340 880 0 0 {name=l136 lab=vss}
T {short L, mirror pole stays high} 360 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 880 0 0 {name=MRATP W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 880 0 0 {name=l137 lab=iota}
C {lab_pin.sym} 660 850 0 0 {name=l138 lab=vdd}
C {lab_pin.sym} 660 910 0 0 {name=l139 lab=ratp}
C {lab_pin.sym} 660 880 0 0 {name=l140 lab=vdd}
T {tail 20 uA} 680 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 880 0 0 {name=MBN1 W=80 L=0.5 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 940 880 0 0 {name=l141 lab=oin}
C {lab_pin.sym} 980 850 0 0 {name=l142 lab=bpd}
C {lab_pin.sym} 980 910 0 0 {name=l143 lab=btn}
C {lab_pin.sym} 980 880 0 0 {name=l144 lab=vss}
T {low Vgs at hold current, light gate on oin} 1000 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 880 0 0 {name=MBN2 W=80 L=0.5 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1260 880 0 0 {name=l145 lab=dummy}
C {lab_pin.sym} 1300 850 0 0 {name=l146 lab=dummy}
C {lab_pin.sym} 1300 910 0 0 {name=l147 lab=btn}
C {lab_pin.sym} 1300 880 0 0 {name=l148 lab=vss}
T {low Vgs at hold current, light gate on oin} 1320 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 880 0 0 {name=MBL1 W=80 L=1 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 880 0 0 {name=l149 lab=bpd}
C {lab_pin.sym} 1620 850 0 0 {name=l150 lab=vdd}
C {lab_pin.sym} 1620 910 0 0 {name=l151 lab=bpd}
C {lab_pin.sym} 1620 880 0 0 {name=l152 lab=vdd}
T {long L for low systematic offset} 1640 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 880 0 0 {name=MBL2 W=80 L=1 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1900 880 0 0 {name=l153 lab=bpd}
C {lab_pin.sym} 1940 850 0 0 {name=l154 lab=vdd}
C {lab_pin.sym} 1940 910 0 0 {name=l155 lab=dummy}
C {lab_pin.sym} 1940 880 0 0 {name=l156 lab=vdd}
T {long L for low systematic offset} 1960 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 880 0 0 {name=MBT W=8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2220 880 0 0 {name=l157 lab=obn}
C {lab_pin.sym} 2260 850 0 0 {name=l158 lab=btn}
C {lab_pin.sym} 2260 910 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 2260 880 0 0 {name=l160 lab=vss}
T {tail 20 uA} 2280 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MBTH W=16 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 1100 0 0 {name=l161 lab=hold}
C {lab_pin.sym} 20 1070 0 0 {name=l162 lab=btn}
C {lab_pin.sym} 20 1130 0 0 {name=l163 lab=bth}
C {lab_pin.sym} 20 1100 0 0 {name=l164 lab=vss}
T {adds boost tail in hold} 40 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1100 0 0 {name=MBTB W=96 L=1 nf=12 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 300 1100 0 0 {name=l165 lab=obn}
C {lab_pin.sym} 340 1070 0 0 {name=l166 lab=bth}
C {lab_pin.sym} 340 1130 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 340 1100 0 0 {name=l168 lab=vss}
T {boost 240 uA, lowers Rout in hold} 360 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 1100 0 0 {name=MBP1 W=40 L=1 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 1100 0 0 {name=l169 lab=oin}
C {lab_pin.sym} 660 1070 0 0 {name=l170 lab=btp}
C {lab_pin.sym} 660 1130 0 0 {name=l171 lab=bnd}
C {lab_pin.sym} 660 1100 0 0 {name=l172 lab=vdd}
T {input pair for low vctrl} 680 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1100 0 0 {name=MBP2 W=40 L=1 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 940 1100 0 0 {name=l173 lab=dummy}
C {lab_pin.sym} 980 1070 0 0 {name=l174 lab=btp}
C {lab_pin.sym} 980 1130 0 0 {name=l175 lab=dummy}
C {lab_pin.sym} 980 1100 0 0 {name=l176 lab=vdd}
T {input pair for low vctrl} 1000 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1100 0 0 {name=MBM1 W=10 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1260 1100 0 0 {name=l177 lab=bnd}
C {lab_pin.sym} 1300 1070 0 0 {name=l178 lab=bnd}
C {lab_pin.sym} 1300 1130 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 1300 1100 0 0 {name=l180 lab=vss}
T {long L for low systematic offset} 1320 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1100 0 0 {name=MBM2 W=10 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 1100 0 0 {name=l181 lab=bnd}
C {lab_pin.sym} 1620 1070 0 0 {name=l182 lab=dummy}
C {lab_pin.sym} 1620 1130 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 1620 1100 0 0 {name=l184 lab=vss}
T {long L for low systematic offset} 1640 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 1100 0 0 {name=MBTP W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1900 1100 0 0 {name=l185 lab=iota}
C {lab_pin.sym} 1940 1070 0 0 {name=l186 lab=vdd}
C {lab_pin.sym} 1940 1130 0 0 {name=l187 lab=btp}
C {lab_pin.sym} 1940 1100 0 0 {name=l188 lab=vdd}
T {tail 20 uA} 1960 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 1100 0 0 {name=MIOTA W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2220 1100 0 0 {name=l189 lab=iota}
C {lab_pin.sym} 2260 1070 0 0 {name=l190 lab=vdd}
C {lab_pin.sym} 2260 1130 0 0 {name=l191 lab=iota}
C {lab_pin.sym} 2260 1100 0 0 {name=l192 lab=vdd}
T {diode on bias pin} 2280 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1320 0 0 {name=MIOTC W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 1320 0 0 {name=l193 lab=iota}
C {lab_pin.sym} 20 1290 0 0 {name=l194 lab=vdd}
C {lab_pin.sym} 20 1350 0 0 {name=l195 lab=obn}
C {lab_pin.sym} 20 1320 0 0 {name=l196 lab=vdd}
T {copy for n tails} 40 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1320 0 0 {name=MOBN W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 300 1320 0 0 {name=l197 lab=obn}
C {lab_pin.sym} 340 1290 0 0 {name=l198 lab=obn}
C {lab_pin.sym} 340 1350 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 340 1320 0 0 {name=l200 lab=vss}
T {n tail reference} 360 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 1320 0 0 {name=MHIP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 1320 0 0 {name=l201 lab=hold}
C {lab_pin.sym} 660 1290 0 0 {name=l202 lab=vdd}
C {lab_pin.sym} 660 1350 0 0 {name=l203 lab=holdb}
C {lab_pin.sym} 660 1320 0 0 {name=l204 lab=vdd}
T {static control, minimum size} 680 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1320 0 0 {name=MHIN W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 940 1320 0 0 {name=l205 lab=hold}
C {lab_pin.sym} 980 1290 0 0 {name=l206 lab=holdb}
C {lab_pin.sym} 980 1350 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 980 1320 0 0 {name=l208 lab=vss}
T {static control, minimum size} 1000 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1320 0 0 {name=MSELN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1260 1320 0 0 {name=l209 lab=holdb}
C {lab_pin.sym} 1300 1290 0 0 {name=l210 lab=oin}
C {lab_pin.sym} 1300 1350 0 0 {name=l211 lab=vsense}
C {lab_pin.sym} 1300 1320 0 0 {name=l212 lab=vss}
T {passes low vctrl} 1320 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1320 0 0 {name=MSELP W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 1320 0 0 {name=l213 lab=hold}
C {lab_pin.sym} 1620 1290 0 0 {name=l214 lab=vsense}
C {lab_pin.sym} 1620 1350 0 0 {name=l215 lab=oin}
C {lab_pin.sym} 1620 1320 0 0 {name=l216 lab=vdd}
T {passes high vctrl} 1640 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1920 1320 0 0 {name=RSENSE W=0.35 L=1400 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1920 1290 0 0 {name=l217 lab=vctrl}
C {lab_pin.sym} 1920 1350 0 0 {name=l218 lab=vsense}
C {lab_pin.sym} 1900 1320 0 0 {name=l219 lab=vss}
T {1.2 to 1.6 Mohm, hides amplifier inputs from vctrl} 1960 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1320 0 0 {name=MSELH W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2220 1320 0 0 {name=l220 lab=hold}
C {lab_pin.sym} 2260 1290 0 0 {name=l221 lab=oin}
C {lab_pin.sym} 2260 1350 0 0 {name=l222 lab=vhold}
C {lab_pin.sym} 2260 1320 0 0 {name=l223 lab=vss}
T {vhold 0.85 V passes on n} 2280 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1540 0 0 {name=MHON W=24 L=0.15 nf=3 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 1540 0 0 {name=l224 lab=hold}
C {lab_pin.sym} 20 1510 0 0 {name=l225 lab=vctrl}
C {lab_pin.sym} 20 1570 0 0 {name=l226 lab=dummy}
C {lab_pin.sym} 20 1540 0 0 {name=l227 lab=vss}
T {low R, dummy sits near 0.85 V} 40 1470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 1540 0 0 {name=MBLR W=1.25 L=2.1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 300 1540 0 0 {name=l228 lab=vbp}
C {lab_pin.sym} 340 1510 0 0 {name=l229 lab=vdd}
C {lab_pin.sym} 340 1570 0 0 {name=l230 lab=blr}
C {lab_pin.sym} 340 1540 0 0 {name=l231 lab=vdd}
T {about 16 LSB, sized for ss} 360 1470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1540 0 0 {name=MBLD W=8 L=2 nf=16 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 1540 0 0 {name=l232 lab=blr}
C {lab_pin.sym} 660 1510 0 0 {name=l233 lab=blr}
C {lab_pin.sym} 660 1570 0 0 {name=l234 lab=vss}
C {lab_pin.sym} 660 1540 0 0 {name=l235 lab=vss}
T {sixteen 0.5 um fingers} 680 1470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1540 0 0 {name=MBL0 W=0.5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 940 1540 0 0 {name=l236 lab=blr}
C {lab_pin.sym} 980 1510 0 0 {name=l237 lab=bl0}
C {lab_pin.sym} 980 1570 0 0 {name=l238 lab=vss}
C {lab_pin.sym} 980 1540 0 0 {name=l239 lab=vss}
T {one unit} 1000 1470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1540 0 0 {name=MBL1 W=1 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1260 1540 0 0 {name=l240 lab=blr}
C {lab_pin.sym} 1300 1510 0 0 {name=l241 lab=bl1}
C {lab_pin.sym} 1300 1570 0 0 {name=l242 lab=vss}
C {lab_pin.sym} 1300 1540 0 0 {name=l243 lab=vss}
T {two units} 1320 1470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1540 0 0 {name=MBL2 W=2 L=2 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 1540 0 0 {name=l244 lab=blr}
C {lab_pin.sym} 1620 1510 0 0 {name=l245 lab=bl2}
C {lab_pin.sym} 1620 1570 0 0 {name=l246 lab=vss}
C {lab_pin.sym} 1620 1540 0 0 {name=l247 lab=vss}
T {four units} 1640 1470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1540 0 0 {name=MBL3 W=4 L=2 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1900 1540 0 0 {name=l248 lab=blr}
C {lab_pin.sym} 1940 1510 0 0 {name=l249 lab=bl3}
C {lab_pin.sym} 1940 1570 0 0 {name=l250 lab=vss}
C {lab_pin.sym} 1940 1540 0 0 {name=l251 lab=vss}
T {eight units} 1960 1470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1540 0 0 {name=MBS0 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2220 1540 0 0 {name=l252 lab=bleed0}
C {lab_pin.sym} 2260 1510 0 0 {name=l253 lab=blsum}
C {lab_pin.sym} 2260 1570 0 0 {name=l254 lab=bl0}
C {lab_pin.sym} 2260 1540 0 0 {name=l255 lab=vss}
T {minimum, carries nA only} 2280 1470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1760 0 0 {name=MBS1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 1760 0 0 {name=l256 lab=bleed1}
C {lab_pin.sym} 20 1730 0 0 {name=l257 lab=blsum}
C {lab_pin.sym} 20 1790 0 0 {name=l258 lab=bl1}
C {lab_pin.sym} 20 1760 0 0 {name=l259 lab=vss}
T {minimum, carries nA only} 40 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1760 0 0 {name=MBS2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 300 1760 0 0 {name=l260 lab=bleed2}
C {lab_pin.sym} 340 1730 0 0 {name=l261 lab=blsum}
C {lab_pin.sym} 340 1790 0 0 {name=l262 lab=bl2}
C {lab_pin.sym} 340 1760 0 0 {name=l263 lab=vss}
T {minimum, carries nA only} 360 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1760 0 0 {name=MBS3 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 1760 0 0 {name=l264 lab=bleed3}
C {lab_pin.sym} 660 1730 0 0 {name=l265 lab=blsum}
C {lab_pin.sym} 660 1790 0 0 {name=l266 lab=bl3}
C {lab_pin.sym} 660 1760 0 0 {name=l267 lab=vss}
T {minimum, carries nA only} 680 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1760 0 0 {name=MBSK W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 940 1760 0 0 {name=l268 lab=bleed4}
C {lab_pin.sym} 980 1730 0 0 {name=l269 lab=vctrl}
C {lab_pin.sym} 980 1790 0 0 {name=l270 lab=blsum}
C {lab_pin.sym} 980 1760 0 0 {name=l271 lab=vss}
T {sign 1 sinks from vctrl} 1000 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1760 0 0 {name=MBIP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1260 1760 0 0 {name=l272 lab=bleed4}
C {lab_pin.sym} 1300 1730 0 0 {name=l273 lab=vdd}
C {lab_pin.sym} 1300 1790 0 0 {name=l274 lab=bleed4b}
C {lab_pin.sym} 1300 1760 0 0 {name=l275 lab=vdd}
T {static control, minimum size} 1320 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1760 0 0 {name=MBIN W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 1760 0 0 {name=l276 lab=bleed4}
C {lab_pin.sym} 1620 1730 0 0 {name=l277 lab=bleed4b}
C {lab_pin.sym} 1620 1790 0 0 {name=l278 lab=vss}
C {lab_pin.sym} 1620 1760 0 0 {name=l279 lab=vss}
T {static control, minimum size} 1640 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1760 0 0 {name=MBSR W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1900 1760 0 0 {name=l280 lab=bleed4b}
C {lab_pin.sym} 1940 1730 0 0 {name=l281 lab=bld}
C {lab_pin.sym} 1940 1790 0 0 {name=l282 lab=blsum}
C {lab_pin.sym} 1940 1760 0 0 {name=l283 lab=vss}
T {sign 0 turns current around} 1960 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 1760 0 0 {name=MBLPD W=1 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2220 1760 0 0 {name=l284 lab=bld}
C {lab_pin.sym} 2260 1730 0 0 {name=l285 lab=vdd}
C {lab_pin.sym} 2260 1790 0 0 {name=l286 lab=bld}
C {lab_pin.sym} 2260 1760 0 0 {name=l287 lab=vdd}
T {source mirror diode} 2280 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1980 0 0 {name=MBLPO W=1 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 1980 0 0 {name=l288 lab=bld}
C {lab_pin.sym} 20 1950 0 0 {name=l289 lab=vdd}
C {lab_pin.sym} 20 2010 0 0 {name=l290 lab=vctrl}
C {lab_pin.sym} 20 1980 0 0 {name=l291 lab=vdd}
T {sources bleed into vctrl} 40 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 1980 0 0 {name=CDUM model=cap_mim_m3_1 W=44.5 L=44.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 1950 0 0 {name=l292 lab=dummy}
C {lab_pin.sym} 320 2010 0 0 {name=l293 lab=vss}
T {holds dummy through pulse imbalance} 360 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 1980 0 0 {name=CRX model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 640 1950 0 0 {name=l294 lab=rx}
C {lab_pin.sym} 640 2010 0 0 {name=l295 lab=vss}
T {replica loop pole, small because MDN copies 4x its current into dummy} 680 1910 0 0 0.2 0.2 {}
C {capa.sym} 960 1980 0 0 {name=Cwire_sup m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 960 1950 0 0 {name=l296 lab=sup}
C {lab_pin.sym} 960 2010 0 0 {name=l297 lab=vss}
C {capa.sym} 1280 1980 0 0 {name=Cwire_sdn m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1280 1950 0 0 {name=l298 lab=sdn}
C {lab_pin.sym} 1280 2010 0 0 {name=l299 lab=vss}
C {capa.sym} 1600 1980 0 0 {name=Cwire_vbp m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 1950 0 0 {name=l300 lab=vbp}
C {lab_pin.sym} 1600 2010 0 0 {name=l301 lab=vss}
C {capa.sym} 1920 1980 0 0 {name=Cwire_vbn m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1920 1950 0 0 {name=l302 lab=vbn}
C {lab_pin.sym} 1920 2010 0 0 {name=l303 lab=vss}
C {capa.sym} 2240 1980 0 0 {name=Cwire_rx m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2240 1950 0 0 {name=l304 lab=rx}
C {lab_pin.sym} 2240 2010 0 0 {name=l305 lab=vss}
C {capa.sym} 0 2200 0 0 {name=Cwire_oin m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 2170 0 0 {name=l306 lab=oin}
C {lab_pin.sym} 0 2230 0 0 {name=l307 lab=vss}
C {capa.sym} 320 2200 0 0 {name=Cwire_vsense m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 320 2170 0 0 {name=l308 lab=vsense}
C {lab_pin.sym} 320 2230 0 0 {name=l309 lab=vss}
C {capa.sym} 640 2200 0 0 {name=Cwire_nref m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 640 2170 0 0 {name=l310 lab=nref}
C {lab_pin.sym} 640 2230 0 0 {name=l311 lab=vss}
C {capa.sym} 960 2200 0 0 {name=Cwire_rapd m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 960 2170 0 0 {name=l312 lab=rapd}
C {lab_pin.sym} 960 2230 0 0 {name=l313 lab=vss}
C {capa.sym} 1280 2200 0 0 {name=Cwire_rand m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1280 2170 0 0 {name=l314 lab=rand}
C {lab_pin.sym} 1280 2230 0 0 {name=l315 lab=vss}
C {capa.sym} 1600 2200 0 0 {name=Cwire_bpd m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 2170 0 0 {name=l316 lab=bpd}
C {lab_pin.sym} 1600 2230 0 0 {name=l317 lab=vss}
C {capa.sym} 1920 2200 0 0 {name=Cwire_bnd m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1920 2170 0 0 {name=l318 lab=bnd}
C {lab_pin.sym} 1920 2230 0 0 {name=l319 lab=vss}
C {capa.sym} 2240 2200 0 0 {name=Cwire_blsum m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2240 2170 0 0 {name=l320 lab=blsum}
C {lab_pin.sym} 2240 2230 0 0 {name=l321 lab=vss}
C {capa.sym} 0 2420 0 0 {name=Cwire_bld m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 2390 0 0 {name=l322 lab=bld}
C {lab_pin.sym} 0 2450 0 0 {name=l323 lab=vss}
C {capa.sym} 320 2420 0 0 {name=Cwire_holdb m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 320 2390 0 0 {name=l324 lab=holdb}
C {lab_pin.sym} 320 2450 0 0 {name=l325 lab=vss}
C {capa.sym} 640 2420 0 0 {name=Cwire_vctrl m=1 value=8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 640 2390 0 0 {name=l326 lab=vctrl}
C {lab_pin.sym} 640 2450 0 0 {name=l327 lab=vss}
C {capa.sym} 960 2420 0 0 {name=Cwire_dummy m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 960 2390 0 0 {name=l328 lab=dummy}
C {lab_pin.sym} 960 2450 0 0 {name=l329 lab=vss}
