v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=vctrl}
C {ipin.sym} -400 -570 0 0 {name=p2 lab=band0}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=band1}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=band2}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=band3}
C {ipin.sym} -400 -450 0 0 {name=p6 lab=en}
C {iopin.sym} -400 -420 0 0 {name=p7 lab=ivco}
C {opin.sym} -400 -390 0 0 {name=p8 lab=out}
C {iopin.sym} -400 -360 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 -330 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -600 0 0 {name=MVI W=16 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 -600 0 0 {name=l1 lab=vctrl}
C {lab_pin.sym} 20 -630 0 0 {name=l2 lab=ivco}
C {lab_pin.sym} 20 -570 0 0 {name=l3 lab=vdeg}
C {lab_pin.sym} 20 -600 0 0 {name=l4 lab=vss}
T {wide, Vgs near threshold} 60 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 20 -480 0 0 {name=RDEG W=1 L=36 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 20 -510 0 0 {name=l5 lab=vdeg}
C {lab_pin.sym} 20 -450 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 0 -480 0 0 {name=l7 lab=vss}
T {degeneration sets Kvco} 50 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 -600 0 0 {name=MPD W=16 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 230 -600 0 0 {name=l8 lab=ivco}
C {lab_pin.sym} 270 -630 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 270 -570 0 0 {name=l10 lab=ivco}
C {lab_pin.sym} 270 -600 0 0 {name=l11 lab=vdd}
T {wide, keeps MVI saturated} 310 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -600 0 0 {name=MPM W=9.6 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 -600 0 0 {name=l12 lab=ivco}
C {lab_pin.sym} 520 -630 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 520 -570 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} 520 -600 0 0 {name=l15 lab=vdd}
T {light tuning share} 560 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 -600 0 0 {name=MNB W=3 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 730 -600 0 0 {name=l16 lab=nbias}
C {lab_pin.sym} 770 -630 0 0 {name=l17 lab=nbias}
C {lab_pin.sym} 770 -570 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 770 -600 0 0 {name=l19 lab=vss}
T {diode, 1 to 2.3 mirror} 810 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -600 0 0 {name=MNM W=3 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 -600 0 0 {name=l20 lab=nbias}
C {lab_pin.sym} 1020 -630 0 0 {name=l21 lab=pbias}
C {lab_pin.sym} 1020 -570 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1020 -600 0 0 {name=l23 lab=vss}
T {matches MNB} 1060 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 -600 0 0 {name=MPB W=7 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1230 -600 0 0 {name=l24 lab=pbias}
C {lab_pin.sym} 1270 -630 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1270 -570 0 0 {name=l26 lab=pbias}
C {lab_pin.sym} 1270 -600 0 0 {name=l27 lab=vdd}
T {diode, 1 to 2 mirror} 1310 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -600 0 0 {name=CN model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 -630 0 0 {name=l28 lab=nbias}
C {lab_pin.sym} 1500 -570 0 0 {name=l29 lab=vss}
T {holds nbias against kickback} 1530 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -600 0 0 {name=CP model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 -630 0 0 {name=l30 lab=pbias}
C {lab_pin.sym} 1700 -570 0 0 {name=l31 lab=vdd}
T {holds pbias against kickback} 1730 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MP1 W=9.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 -200 0 0 {name=l32 lab=n3}
C {lab_pin.sym} 20 -230 0 0 {name=l33 lab=ps1}
C {lab_pin.sym} 20 -170 0 0 {name=l34 lab=n1}
C {lab_pin.sym} 20 -200 0 0 {name=l35 lab=vdd}
T {min L, speed for band 0} 60 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -50 0 0 {name=MN1 W=4.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 -50 0 0 {name=l36 lab=n3}
C {lab_pin.sym} 20 -80 0 0 {name=l37 lab=n1}
C {lab_pin.sym} 20 -20 0 0 {name=l38 lab=ns1}
C {lab_pin.sym} 20 -50 0 0 {name=l39 lab=vss}
T {min L, speed for band 0} 60 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 -200 0 0 {name=MPS1 W=14 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 230 -200 0 0 {name=l40 lab=pbias}
C {lab_pin.sym} 270 -230 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 270 -170 0 0 {name=l42 lab=ps1}
C {lab_pin.sym} 270 -200 0 0 {name=l43 lab=vdd}
T {long L for flicker} 310 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=MPF1 W=3.4 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 -200 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 520 -230 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 520 -170 0 0 {name=l46 lab=ps1}
C {lab_pin.sym} 520 -200 0 0 {name=l47 lab=vdd}
T {fixed share, 2x min L} 560 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 -50 0 0 {name=MNS1 W=7 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 230 -50 0 0 {name=l48 lab=nbias}
C {lab_pin.sym} 270 -80 0 0 {name=l49 lab=ns1}
C {lab_pin.sym} 270 -20 0 0 {name=l50 lab=nen}
C {lab_pin.sym} 270 -50 0 0 {name=l51 lab=vss}
T {long L for flicker} 310 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -50 0 0 {name=MNF1 W=1.7 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 -50 0 0 {name=l52 lab=vdd}
C {lab_pin.sym} 520 -80 0 0 {name=l53 lab=ns1}
C {lab_pin.sym} 520 -20 0 0 {name=l54 lab=nen}
C {lab_pin.sym} 520 -50 0 0 {name=l55 lab=vss}
T {fixed share, 2x min L} 560 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -200 0 0 {name=CB10 model=cap_mim_m3_1 W=1.15 L=1.15 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -230 0 0 {name=l56 lab=bank10}
C {lab_pin.sym} 800 -170 0 0 {name=l57 lab=vss}
T {1 unit of 3.4 fF} 830 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 -50 0 0 {name=MS10 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 760 -50 0 0 {name=l58 lab=band0}
C {lab_pin.sym} 800 -80 0 0 {name=l59 lab=n1}
C {lab_pin.sym} 800 -20 0 0 {name=l60 lab=bank10}
C {lab_pin.sym} 800 -50 0 0 {name=l61 lab=vss}
T {Ron well below stage delay} 840 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 -200 0 0 {name=CB11 model=cap_mim_m3_1 W=1.15 L=2.45 MF=1 spiceprefix=X}
C {lab_pin.sym} 1050 -230 0 0 {name=l62 lab=bank11}
C {lab_pin.sym} 1050 -170 0 0 {name=l63 lab=vss}
T {2 units of 3.4 fF} 1080 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1030 -50 0 0 {name=MS11 W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1010 -50 0 0 {name=l64 lab=band1}
C {lab_pin.sym} 1050 -80 0 0 {name=l65 lab=n1}
C {lab_pin.sym} 1050 -20 0 0 {name=l66 lab=bank11}
C {lab_pin.sym} 1050 -50 0 0 {name=l67 lab=vss}
T {Ron well below stage delay} 1090 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -200 0 0 {name=CB12 model=cap_mim_m3_1 W=2.45 L=2.45 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 -230 0 0 {name=l68 lab=bank12}
C {lab_pin.sym} 1300 -170 0 0 {name=l69 lab=vss}
T {4 units of 3.4 fF} 1330 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -50 0 0 {name=MS12 W=2.4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1260 -50 0 0 {name=l70 lab=band2}
C {lab_pin.sym} 1300 -80 0 0 {name=l71 lab=n1}
C {lab_pin.sym} 1300 -20 0 0 {name=l72 lab=bank12}
C {lab_pin.sym} 1300 -50 0 0 {name=l73 lab=vss}
T {Ron well below stage delay} 1340 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1550 -200 0 0 {name=CB13 model=cap_mim_m3_1 W=2.45 L=5.05 MF=1 spiceprefix=X}
C {lab_pin.sym} 1550 -230 0 0 {name=l74 lab=bank13}
C {lab_pin.sym} 1550 -170 0 0 {name=l75 lab=vss}
T {8 units of 3.4 fF} 1580 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1530 -50 0 0 {name=MS13 W=4.8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1510 -50 0 0 {name=l76 lab=band3}
C {lab_pin.sym} 1550 -80 0 0 {name=l77 lab=n1}
C {lab_pin.sym} 1550 -20 0 0 {name=l78 lab=bank13}
C {lab_pin.sym} 1550 -50 0 0 {name=l79 lab=vss}
T {Ron well below stage delay} 1590 -70 0 0 0.2 0.2 {}
T {Each switch sits between its ring node and its MIM, whose other plate is on vss. An off unit's
node then barely moves, so its junction never rectifies the ring swing and the band holds still.} 800 -320 0 0 0.2 0.2 {}
C {capa.sym} 1900 -200 0 0 {name=Cwire_n1 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1900 -230 0 0 {name=l80 lab=n1}
C {lab_pin.sym} 1900 -170 0 0 {name=l81 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MP2 W=9.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 300 0 0 {name=l82 lab=n1}
C {lab_pin.sym} 20 270 0 0 {name=l83 lab=ps2}
C {lab_pin.sym} 20 330 0 0 {name=l84 lab=n2}
C {lab_pin.sym} 20 300 0 0 {name=l85 lab=vdd}
T {min L, speed for band 0} 60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=MN2 W=4.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 450 0 0 {name=l86 lab=n1}
C {lab_pin.sym} 20 420 0 0 {name=l87 lab=n2}
C {lab_pin.sym} 20 480 0 0 {name=l88 lab=ns2}
C {lab_pin.sym} 20 450 0 0 {name=l89 lab=vss}
T {min L, speed for band 0} 60 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 300 0 0 {name=MPS2 W=14 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 230 300 0 0 {name=l90 lab=pbias}
C {lab_pin.sym} 270 270 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 270 330 0 0 {name=l92 lab=ps2}
C {lab_pin.sym} 270 300 0 0 {name=l93 lab=vdd}
T {long L for flicker} 310 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 300 0 0 {name=MPF2 W=3.4 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 300 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 520 270 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 520 330 0 0 {name=l96 lab=ps2}
C {lab_pin.sym} 520 300 0 0 {name=l97 lab=vdd}
T {fixed share, 2x min L} 560 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 450 0 0 {name=MNS2 W=7 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 230 450 0 0 {name=l98 lab=nbias}
C {lab_pin.sym} 270 420 0 0 {name=l99 lab=ns2}
C {lab_pin.sym} 270 480 0 0 {name=l100 lab=vss}
C {lab_pin.sym} 270 450 0 0 {name=l101 lab=vss}
T {long L for flicker} 310 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 450 0 0 {name=MNF2 W=1.7 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 450 0 0 {name=l102 lab=vdd}
C {lab_pin.sym} 520 420 0 0 {name=l103 lab=ns2}
C {lab_pin.sym} 520 480 0 0 {name=l104 lab=vss}
C {lab_pin.sym} 520 450 0 0 {name=l105 lab=vss}
T {fixed share, 2x min L} 560 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 300 0 0 {name=CB20 model=cap_mim_m3_1 W=1.15 L=1.15 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 270 0 0 {name=l106 lab=bank20}
C {lab_pin.sym} 800 330 0 0 {name=l107 lab=vss}
T {1 unit of 3.4 fF} 830 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 450 0 0 {name=MS20 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 760 450 0 0 {name=l108 lab=band0}
C {lab_pin.sym} 800 420 0 0 {name=l109 lab=n2}
C {lab_pin.sym} 800 480 0 0 {name=l110 lab=bank20}
C {lab_pin.sym} 800 450 0 0 {name=l111 lab=vss}
T {Ron well below stage delay} 840 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 300 0 0 {name=CB21 model=cap_mim_m3_1 W=1.15 L=2.45 MF=1 spiceprefix=X}
C {lab_pin.sym} 1050 270 0 0 {name=l112 lab=bank21}
C {lab_pin.sym} 1050 330 0 0 {name=l113 lab=vss}
T {2 units of 3.4 fF} 1080 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1030 450 0 0 {name=MS21 W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1010 450 0 0 {name=l114 lab=band1}
C {lab_pin.sym} 1050 420 0 0 {name=l115 lab=n2}
C {lab_pin.sym} 1050 480 0 0 {name=l116 lab=bank21}
C {lab_pin.sym} 1050 450 0 0 {name=l117 lab=vss}
T {Ron well below stage delay} 1090 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 300 0 0 {name=CB22 model=cap_mim_m3_1 W=2.45 L=2.45 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 270 0 0 {name=l118 lab=bank22}
C {lab_pin.sym} 1300 330 0 0 {name=l119 lab=vss}
T {4 units of 3.4 fF} 1330 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 450 0 0 {name=MS22 W=2.4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1260 450 0 0 {name=l120 lab=band2}
C {lab_pin.sym} 1300 420 0 0 {name=l121 lab=n2}
C {lab_pin.sym} 1300 480 0 0 {name=l122 lab=bank22}
C {lab_pin.sym} 1300 450 0 0 {name=l123 lab=vss}
T {Ron well below stage delay} 1340 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1550 300 0 0 {name=CB23 model=cap_mim_m3_1 W=2.45 L=5.05 MF=1 spiceprefix=X}
C {lab_pin.sym} 1550 270 0 0 {name=l124 lab=bank23}
C {lab_pin.sym} 1550 330 0 0 {name=l125 lab=vss}
T {8 units of 3.4 fF} 1580 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1530 450 0 0 {name=MS23 W=4.8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1510 450 0 0 {name=l126 lab=band3}
C {lab_pin.sym} 1550 420 0 0 {name=l127 lab=n2}
C {lab_pin.sym} 1550 480 0 0 {name=l128 lab=bank23}
C {lab_pin.sym} 1550 450 0 0 {name=l129 lab=vss}
T {Ron well below stage delay} 1590 430 0 0 0.2 0.2 {}
C {capa.sym} 1900 300 0 0 {name=Cwire_n2 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1900 270 0 0 {name=l130 lab=n2}
C {lab_pin.sym} 1900 330 0 0 {name=l131 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MP3 W=9.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 800 0 0 {name=l132 lab=n2}
C {lab_pin.sym} 20 770 0 0 {name=l133 lab=ps3}
C {lab_pin.sym} 20 830 0 0 {name=l134 lab=n3}
C {lab_pin.sym} 20 800 0 0 {name=l135 lab=vdd}
T {min L, speed for band 0} 60 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 950 0 0 {name=MN3 W=4.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 950 0 0 {name=l136 lab=n2}
C {lab_pin.sym} 20 920 0 0 {name=l137 lab=n3}
C {lab_pin.sym} 20 980 0 0 {name=l138 lab=ns3}
C {lab_pin.sym} 20 950 0 0 {name=l139 lab=vss}
T {min L, speed for band 0} 60 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 800 0 0 {name=MPS3 W=14 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 230 800 0 0 {name=l140 lab=pbias}
C {lab_pin.sym} 270 770 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 270 830 0 0 {name=l142 lab=ps3}
C {lab_pin.sym} 270 800 0 0 {name=l143 lab=vdd}
T {long L for flicker} 310 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 800 0 0 {name=MPF3 W=3.4 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 800 0 0 {name=l144 lab=vss}
C {lab_pin.sym} 520 770 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 520 830 0 0 {name=l146 lab=ps3}
C {lab_pin.sym} 520 800 0 0 {name=l147 lab=vdd}
T {fixed share, 2x min L} 560 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 950 0 0 {name=MNS3 W=7 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 230 950 0 0 {name=l148 lab=nbias}
C {lab_pin.sym} 270 920 0 0 {name=l149 lab=ns3}
C {lab_pin.sym} 270 980 0 0 {name=l150 lab=vss}
C {lab_pin.sym} 270 950 0 0 {name=l151 lab=vss}
T {long L for flicker} 310 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 950 0 0 {name=MNF3 W=1.7 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 950 0 0 {name=l152 lab=vdd}
C {lab_pin.sym} 520 920 0 0 {name=l153 lab=ns3}
C {lab_pin.sym} 520 980 0 0 {name=l154 lab=vss}
C {lab_pin.sym} 520 950 0 0 {name=l155 lab=vss}
T {fixed share, 2x min L} 560 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 800 0 0 {name=CB30 model=cap_mim_m3_1 W=1.15 L=1.15 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 770 0 0 {name=l156 lab=bank30}
C {lab_pin.sym} 800 830 0 0 {name=l157 lab=vss}
T {1 unit of 3.4 fF} 830 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 950 0 0 {name=MS30 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 760 950 0 0 {name=l158 lab=band0}
C {lab_pin.sym} 800 920 0 0 {name=l159 lab=n3}
C {lab_pin.sym} 800 980 0 0 {name=l160 lab=bank30}
C {lab_pin.sym} 800 950 0 0 {name=l161 lab=vss}
T {Ron well below stage delay} 840 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 800 0 0 {name=CB31 model=cap_mim_m3_1 W=1.15 L=2.45 MF=1 spiceprefix=X}
C {lab_pin.sym} 1050 770 0 0 {name=l162 lab=bank31}
C {lab_pin.sym} 1050 830 0 0 {name=l163 lab=vss}
T {2 units of 3.4 fF} 1080 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1030 950 0 0 {name=MS31 W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1010 950 0 0 {name=l164 lab=band1}
C {lab_pin.sym} 1050 920 0 0 {name=l165 lab=n3}
C {lab_pin.sym} 1050 980 0 0 {name=l166 lab=bank31}
C {lab_pin.sym} 1050 950 0 0 {name=l167 lab=vss}
T {Ron well below stage delay} 1090 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 800 0 0 {name=CB32 model=cap_mim_m3_1 W=2.45 L=2.45 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 770 0 0 {name=l168 lab=bank32}
C {lab_pin.sym} 1300 830 0 0 {name=l169 lab=vss}
T {4 units of 3.4 fF} 1330 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 950 0 0 {name=MS32 W=2.4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1260 950 0 0 {name=l170 lab=band2}
C {lab_pin.sym} 1300 920 0 0 {name=l171 lab=n3}
C {lab_pin.sym} 1300 980 0 0 {name=l172 lab=bank32}
C {lab_pin.sym} 1300 950 0 0 {name=l173 lab=vss}
T {Ron well below stage delay} 1340 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1550 800 0 0 {name=CB33 model=cap_mim_m3_1 W=2.45 L=5.05 MF=1 spiceprefix=X}
C {lab_pin.sym} 1550 770 0 0 {name=l174 lab=bank33}
C {lab_pin.sym} 1550 830 0 0 {name=l175 lab=vss}
T {8 units of 3.4 fF} 1580 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1530 950 0 0 {name=MS33 W=4.8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1510 950 0 0 {name=l176 lab=band3}
C {lab_pin.sym} 1550 920 0 0 {name=l177 lab=n3}
C {lab_pin.sym} 1550 980 0 0 {name=l178 lab=bank33}
C {lab_pin.sym} 1550 950 0 0 {name=l179 lab=vss}
T {Ron well below stage delay} 1590 930 0 0 0.2 0.2 {}
C {capa.sym} 1900 800 0 0 {name=Cwire_n3 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1900 770 0 0 {name=l180 lab=n3}
C {lab_pin.sym} 1900 830 0 0 {name=l181 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1350 0 0 {name=MNE W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 1350 0 0 {name=l182 lab=en}
C {lab_pin.sym} 20 1320 0 0 {name=l183 lab=nen}
C {lab_pin.sym} 20 1380 0 0 {name=l184 lab=vss}
C {lab_pin.sym} 20 1350 0 0 {name=l185 lab=vss}
T {wide, little series drop} 60 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 1350 0 0 {name=MPE W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 230 1350 0 0 {name=l186 lab=en}
C {lab_pin.sym} 270 1320 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 270 1380 0 0 {name=l188 lab=n1}
C {lab_pin.sym} 270 1350 0 0 {name=l189 lab=vdd}
T {parks n1 high, out low} 310 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1350 0 0 {name=MB1P W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 1350 0 0 {name=l190 lab=n2}
C {lab_pin.sym} 520 1320 0 0 {name=l191 lab=vdd}
C {lab_pin.sym} 520 1380 0 0 {name=l192 lab=nbuf}
C {lab_pin.sym} 520 1350 0 0 {name=l193 lab=vdd}
T {small, light tap on n2} 560 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1500 0 0 {name=MB1N W=0.75 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 1500 0 0 {name=l194 lab=n2}
C {lab_pin.sym} 520 1470 0 0 {name=l195 lab=nbuf}
C {lab_pin.sym} 520 1530 0 0 {name=l196 lab=vss}
C {lab_pin.sym} 520 1500 0 0 {name=l197 lab=vss}
T {small, light tap on n2} 560 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 1350 0 0 {name=MB2P W=4.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 730 1350 0 0 {name=l198 lab=nbuf}
C {lab_pin.sym} 770 1320 0 0 {name=l199 lab=vdd}
C {lab_pin.sym} 770 1380 0 0 {name=l200 lab=out}
C {lab_pin.sym} 770 1350 0 0 {name=l201 lab=vdd}
T {drives about 20 fF} 810 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 1500 0 0 {name=MB2N W=2.25 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 730 1500 0 0 {name=l202 lab=nbuf}
C {lab_pin.sym} 770 1470 0 0 {name=l203 lab=out}
C {lab_pin.sym} 770 1530 0 0 {name=l204 lab=vss}
C {lab_pin.sym} 770 1500 0 0 {name=l205 lab=vss}
T {drives about 20 fF} 810 1480 0 0 0.2 0.2 {}
C {capa.sym} 1000 1350 0 0 {name=Cwire_nbuf m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 1320 0 0 {name=l206 lab=nbuf}
C {lab_pin.sym} 1000 1380 0 0 {name=l207 lab=vss}
C {capa.sym} 1150 1350 0 0 {name=Cwire_out m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1150 1320 0 0 {name=l208 lab=out}
C {lab_pin.sym} 1150 1380 0 0 {name=l209 lab=vss}
