v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -1400 0 0 {name=p1 lab=vctrl}
C {ipin.sym} -600 -1370 0 0 {name=p2 lab=vhold}
C {ipin.sym} -600 -1340 0 0 {name=p3 lab=vref}
C {ipin.sym} -600 -1310 0 0 {name=p4 lab=vtrack}
C {ipin.sym} -600 -1280 0 0 {name=p5 lab=band0}
C {ipin.sym} -600 -1250 0 0 {name=p6 lab=band1}
C {ipin.sym} -600 -1220 0 0 {name=p7 lab=band2}
C {ipin.sym} -600 -1190 0 0 {name=p8 lab=band3}
C {ipin.sym} -600 -1160 0 0 {name=p9 lab=en}
C {iopin.sym} -600 -1130 0 0 {name=p10 lab=ivco}
C {opin.sym} -600 -1100 0 0 {name=p11 lab=out}
C {iopin.sym} -600 -1070 0 0 {name=p12 lab=vdd}
C {iopin.sym} -600 -1040 0 0 {name=p13 lab=vss}
T {ivco mirror} -60 -1640 0 0 0.4 0.4 {}
T {2/2 units, long for flicker} -20 -1395 0 0 0.2 0.2 {}
T {7 units, above the N path peak} 180 -1395 0 0 0.2 0.2 {}
T {20 centre units plus 4 x MPF} 380 -1395 0 0 0.2 0.2 {}
T {7/8 of MPS} 580 -1395 0 0 0.2 0.2 {}
T {V-to-I} 40 -1360 0 0 0.4 0.4 {}
T {The N pair takes over above vref and the P pair below it.} 40 -1325 0 0 0.2 0.2 {}
T {keeps the pairs' kick off the bias divider} 20 -960 0 0 0.2 0.2 {}
T {weak inversion, light load on vctrl} 360 -1255 0 0 0.2 0.2 {}
T {sets Gm} 490 -975 0 0 0.2 0.2 {}
T {folds the N path into y, sets no current} 760 -1255 0 0 0.2 0.2 {}
T {longer than RN, flattens Kvco at the bottom} 1210 -1340 0 0 0.2 0.2 {}
T {x4 into s0} 1700 -850 0 0 0.2 0.2 {}
T {x3.5 into q} 1900 -850 0 0 0.2 0.2 {}
T {replica V-to-I at vhold} -40 -820 0 0 0.4 0.4 {}
T {Cancels the V-to-I output at vctrl = vhold.} -40 -780 0 0 0.2 0.2 {}
T {tracking scale} 1340 -800 0 0 0.4 0.4 {}
T {wide, tp stays above tb} 2040 -770 0 0 0.2 0.2 {}
T {short L keeps ta up at ss, -40 C} 1520 -520 0 0 0.2 0.2 {}
T {spreads the steering over about 0.3 V} 2060 -350 0 0 0.2 0.2 {}
T {tail copy, 7/8 of the sum} 1310 -160 0 0 0.2 0.2 {}
T {sum and starver bias} -60 -190 0 0 0.4 0.4 {}
T {MPB and MNB are one starver unit each} 160 280 0 0 0.2 0.2 {}
T {own diode for nb, Vsd close to MPN} 380 -155 0 0 0.2 0.2 {}
T {stage 1} 40 315 0 0 0.4 0.4 {}
T {band bank} 520 315 0 0 0.4 0.4 {}
T {wide, stage 1 keeps its swing} 240 870 0 0 0.2 0.2 {}
T {The starvers run at high Vov, which flattens the temperature slope.} 40 355 0 0 0.2 0.2 {}
T {The inverters use minimum L because L 0.3 left band 0 short at ss.} 40 372 0 0 0.2 0.2 {}
T {parks the ring with n1 high} 380 560 0 0 0.2 0.2 {}
T {Each switch sits between its ring node and its MIM, whose other plate is on vss, so an off unit's} 520 460 0 0 0.2 0.2 {}
T {node hangs between a quiet plate and an off switch and the band holds still.} 520 478 0 0 0.2 0.2 {}
T {stage 2} 40 995 0 0 0.4 0.4 {}
T {band bank} 520 995 0 0 0.4 0.4 {}
T {n2 and n3 held too, for a bias block that is off} 250 1230 0 0 0.2 0.2 {}
T {stage 3} 40 1675 0 0 0.4 0.4 {}
T {band bank} 520 1675 0 0 0.4 0.4 {}
T {enable} 1740 350 0 0 0.4 0.4 {}
T {output buffer} 1740 1030 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1500 0 0 {name=MPC W=2 L=2 nf=1 mult=5 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 200 -1500 0 0 {name=MPF W=2 L=2 nf=1 mult=7 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 400 -1500 0 0 {name=MPS W=2 L=2 nf=1 mult=48 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 600 -1500 0 0 {name=MPQ W=2 L=2 nf=1 mult=42 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 320 -1150 0 0 {name=MNV1 W=10 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 580 -1150 0 0 {name=MNV2 W=10 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po.sym} 470 -1020 0 0 {name=RN W=0.35 L=180 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -1150 0 0 {name=MPV1 W=15 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -1150 0 0 {name=MPV2 W=15 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po.sym} 1190 -1280 0 0 {name=RP W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 820 -1150 0 0 {name=MPX W=4 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po.sym} 100 -1150 0 0 {name=RREF W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -1050 0 0 {name=CREF model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1520 -930 0 0 {name=MNY W=2 L=0.5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1720 -930 0 0 {name=MNYM W=2 L=0.5 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1920 -930 0 0 {name=MNYQ W=2 L=0.5 nf=1 mult=7 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 0 -480 0 0 {name=MNR1 W=10 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 260 -480 0 0 {name=MNR2 W=10 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po.sym} 150 -360 0 0 {name=RNR W=0.35 L=180 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 260 -690 0 0 {name=MPRD W=2 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 460 -690 0 0 {name=MPRM W=2 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 660 -600 0 0 {name=MPR1 W=15 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 880 -600 0 0 {name=MPR2 W=15 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po.sym} 780 -720 0 0 {name=RPR W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 880 -450 0 0 {name=MNRD W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -450 0 0 {name=MNRM W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 1 {name=MNS0 W=8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -250 0 1 {name=MNQ W=8 L=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -250 0 0 {name=MNTA W=8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -250 0 0 {name=MNTB W=8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -450 0 0 {name=MNPA W=20 L=0.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -450 0 0 {name=MNPB W=20 L=0.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po.sym} 1820 -350 0 0 {name=RT W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -690 0 0 {name=MPT W=24 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -690 0 0 {name=MPTM W=24 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 200 150 0 0 {name=MNM W=8 L=1 nf=1 mult=3 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 200 -50 0 0 {name=MPB W=8 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 440 150 0 0 {name=MNM2 W=8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 480 -50 0 1 {name=MPB2 W=16 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 700 -50 0 0 {name=MPN W=16 L=1 nf=1 mult=3 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 700 150 0 0 {name=MNB W=2.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {capa.sym} 900 -20 0 0 {name=cwire_pb m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {capa.sym} 1040 -20 0 0 {name=cwire_nb m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {sky130_fd_pr/pfet_01v8.sym} 100 460 0 0 {name=MPS1 W=8 L=0.3 nf=1 mult=6 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 100 560 0 0 {name=MP1 W=24 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 100 660 0 0 {name=MN1 W=12 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 100 760 0 0 {name=MNS1 W=2.5 L=0.5 nf=1 mult=6 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 540 670 0 0 {name=MS10 W=1.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 760 0 0 {name=CB10 model=cap_mim_m3_1 W=2.7 L=2.7 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 760 670 0 0 {name=MS11 W=1.6 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 760 0 0 {name=CB11 model=cap_mim_m3_1 W=2.7 L=2.7 MF=2 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 980 670 0 0 {name=MS12 W=1.6 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 760 0 0 {name=CB12 model=cap_mim_m3_1 W=2.7 L=2.7 MF=4 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 670 0 0 {name=MS13 W=1.6 L=0.15 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 760 0 0 {name=CB13 model=cap_mim_m3_1 W=2.7 L=2.7 MF=8 spiceprefix=X}
C {capa.sym} 1420 700 0 0 {name=cwire_n1 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {sky130_fd_pr/pfet_01v8.sym} 100 1140 0 0 {name=MPS2 W=8 L=0.3 nf=1 mult=6 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 100 1240 0 0 {name=MP2 W=24 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 100 1340 0 0 {name=MN2 W=12 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 100 1440 0 0 {name=MNS2 W=2.5 L=0.5 nf=1 mult=6 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 540 1350 0 0 {name=MS20 W=1.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 1440 0 0 {name=CB20 model=cap_mim_m3_1 W=2.7 L=2.7 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 760 1350 0 0 {name=MS21 W=1.6 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 1440 0 0 {name=CB21 model=cap_mim_m3_1 W=2.7 L=2.7 MF=2 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 980 1350 0 0 {name=MS22 W=1.6 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1440 0 0 {name=CB22 model=cap_mim_m3_1 W=2.7 L=2.7 MF=4 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1350 0 0 {name=MS23 W=1.6 L=0.15 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 1440 0 0 {name=CB23 model=cap_mim_m3_1 W=2.7 L=2.7 MF=8 spiceprefix=X}
C {capa.sym} 1420 1380 0 0 {name=cwire_n2 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {sky130_fd_pr/pfet_01v8.sym} 100 1820 0 0 {name=MPS3 W=8 L=0.3 nf=1 mult=6 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 100 1920 0 0 {name=MP3 W=24 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 100 2020 0 0 {name=MN3 W=12 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 100 2120 0 0 {name=MNS3 W=2.5 L=0.5 nf=1 mult=6 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 540 2030 0 0 {name=MS30 W=1.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 2120 0 0 {name=CB30 model=cap_mim_m3_1 W=2.7 L=2.7 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 760 2030 0 0 {name=MS31 W=1.6 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 2120 0 0 {name=CB31 model=cap_mim_m3_1 W=2.7 L=2.7 MF=2 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 980 2030 0 0 {name=MS32 W=1.6 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 2120 0 0 {name=CB32 model=cap_mim_m3_1 W=2.7 L=2.7 MF=4 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2030 0 0 {name=MS33 W=1.6 L=0.15 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 2120 0 0 {name=CB33 model=cap_mim_m3_1 W=2.7 L=2.7 MF=8 spiceprefix=X}
C {capa.sym} 1420 2060 0 0 {name=cwire_n3 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {sky130_fd_pr/nfet_01v8.sym} 100 860 0 0 {name=MNE W=20 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 340 520 0 0 {name=MPE W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 340 1380 0 0 {name=MNE2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 340 1880 0 0 {name=MPE3 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1800 460 0 0 {name=MENP W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1800 560 0 0 {name=MENN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1140 0 0 {name=MB1P W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1240 0 0 {name=MB1N W=0.75 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1140 0 0 {name=MB2P W=4.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1240 0 0 {name=MB2N W=2.25 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {capa.sym} 1960 1250 0 0 {name=cwire_nbuf m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {capa.sym} 2260 1250 0 0 {name=cwire_out m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -60 -1560 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -60 -1410 0 0 {name=l2 lab=ivco}
C {lab_pin.sym} 220 -1440 0 1 {name=l3 lab=x}
C {lab_pin.sym} 420 -1440 0 1 {name=l4 lab=s0}
C {lab_pin.sym} 620 -1440 0 1 {name=l5 lab=q}
C {lab_pin.sym} 100 -1200 0 0 {name=l6 lab=vref}
C {lab_pin.sym} 100 -1100 0 1 {name=l7 lab=vrefm}
C {lab_pin.sym} 100 -990 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 60 -1150 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 300 -1150 0 0 {name=l10 lab=vctrl}
C {lab_pin.sym} 560 -1150 0 0 {name=l11 lab=vrefm}
C {lab_pin.sym} 300 -1220 0 0 {name=l12 lab=x}
C {lab_wire.sym} 420 -1080 0 0 {name=l13 lab=sn}
C {lab_pin.sym} 470 -970 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 430 -1020 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 430 -1150 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 690 -1150 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 800 -1150 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 1020 -1150 0 0 {name=l19 lab=vctrl}
C {lab_pin.sym} 1280 -1150 0 0 {name=l20 lab=vrefm}
C {lab_pin.sym} 1030 -1220 0 0 {name=l21 lab=sp}
C {lab_pin.sym} 1190 -1330 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 1150 -1280 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 800 -1020 0 0 {name=l24 lab=y}
C {lab_pin.sym} 1480 -870 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 1740 -980 0 1 {name=l26 lab=s0}
C {lab_pin.sym} 1940 -980 0 1 {name=l27 lab=q}
C {lab_pin.sym} 160 -750 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} -20 -600 0 0 {name=l29 lab=dnr}
C {lab_pin.sym} 480 -640 0 1 {name=l30 lab=y}
C {lab_pin.sym} 740 -720 0 0 {name=l31 lab=vss}
C {lab_pin.sym} -20 -480 0 0 {name=l32 lab=vhold}
C {lab_pin.sym} 240 -480 0 0 {name=l33 lab=vref}
C {lab_pin.sym} -20 -420 0 0 {name=l34 lab=snr}
C {lab_pin.sym} 150 -310 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 110 -360 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 110 -480 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 370 -480 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 640 -600 0 0 {name=l39 lab=vhold}
C {lab_pin.sym} 860 -600 0 0 {name=l40 lab=vref}
C {lab_pin.sym} 640 -660 0 0 {name=l41 lab=spr}
C {lab_pin.sym} 640 -540 0 0 {name=l42 lab=dpr}
C {lab_pin.sym} 840 -390 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1100 -500 0 1 {name=l44 lab=y}
C {lab_pin.sym} 1960 -750 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1960 -600 0 0 {name=l46 lab=tp}
C {lab_pin.sym} 2220 -640 0 1 {name=l47 lab=s0}
C {lab_pin.sym} 1620 -500 0 1 {name=l48 lab=s0}
C {lab_pin.sym} 1580 -450 0 0 {name=l49 lab=vhold}
C {lab_pin.sym} 1980 -450 0 0 {name=l50 lab=vtrack}
C {lab_pin.sym} 1710 -450 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 2110 -450 0 1 {name=l52 lab=vss}
C {lab_wire.sym} 1720 -380 0 0 {name=l53 lab=ta}
C {lab_wire.sym} 1960 -320 0 0 {name=l54 lab=tb}
C {lab_pin.sym} 1780 -350 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1340 -310 0 0 {name=l56 lab=q}
C {lab_pin.sym} 1380 -190 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1620 -190 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 2020 -190 0 1 {name=l59 lab=vss}
C {lab_pin.sym} -60 90 0 0 {name=l60 lab=s0}
C {lab_pin.sym} -20 210 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 220 210 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 460 210 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 160 -110 0 0 {name=l64 lab=vdd}
C {lab_pin.sym} 80 50 0 0 {name=l65 lab=pb}
C {lab_wire.sym} 660 -50 0 0 {name=l66 lab=pb2}
C {lab_pin.sym} 640 50 0 0 {name=l67 lab=nb}
C {lab_pin.sym} 720 210 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 900 -70 0 0 {name=l69 lab=pb}
C {lab_pin.sym} 900 30 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 1040 -70 0 0 {name=l71 lab=nb}
C {lab_pin.sym} 1040 30 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 60 400 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 60 920 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 80 460 0 0 {name=l75 lab=pb}
C {lab_pin.sym} 120 510 0 1 {name=l76 lab=ps1}
C {lab_pin.sym} 40 610 0 0 {name=l77 lab=n3}
C {lab_pin.sym} 120 710 0 1 {name=l78 lab=ns1}
C {lab_pin.sym} 80 760 0 0 {name=l79 lab=nb}
C {lab_pin.sym} 120 810 0 1 {name=l80 lab=nen}
C {lab_pin.sym} 80 860 0 0 {name=l81 lab=en}
C {lab_pin.sym} 1460 610 0 1 {name=l82 lab=n1}
C {lab_pin.sym} 320 520 0 0 {name=l83 lab=en}
C {lab_pin.sym} 520 670 0 0 {name=l84 lab=band0}
C {lab_pin.sym} 560 715 0 0 {name=l85 lab=bank10}
C {lab_pin.sym} 740 670 0 0 {name=l86 lab=band1}
C {lab_pin.sym} 780 715 0 0 {name=l87 lab=bank11}
C {lab_pin.sym} 960 670 0 0 {name=l88 lab=band2}
C {lab_pin.sym} 1000 715 0 0 {name=l89 lab=bank12}
C {lab_pin.sym} 1180 670 0 0 {name=l90 lab=band3}
C {lab_pin.sym} 1220 715 0 0 {name=l91 lab=bank13}
C {lab_pin.sym} 60 1080 0 0 {name=l92 lab=vdd}
C {lab_pin.sym} 60 1600 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 80 1140 0 0 {name=l94 lab=pb}
C {lab_pin.sym} 120 1190 0 1 {name=l95 lab=ps2}
C {lab_pin.sym} 40 1290 0 0 {name=l96 lab=n1}
C {lab_pin.sym} 120 1390 0 1 {name=l97 lab=ns2}
C {lab_pin.sym} 80 1440 0 0 {name=l98 lab=nb}
C {lab_pin.sym} 1460 1290 0 1 {name=l99 lab=n2}
C {lab_pin.sym} 320 1380 0 0 {name=l100 lab=enb}
C {lab_pin.sym} 520 1350 0 0 {name=l101 lab=band0}
C {lab_pin.sym} 560 1395 0 0 {name=l102 lab=bank20}
C {lab_pin.sym} 740 1350 0 0 {name=l103 lab=band1}
C {lab_pin.sym} 780 1395 0 0 {name=l104 lab=bank21}
C {lab_pin.sym} 960 1350 0 0 {name=l105 lab=band2}
C {lab_pin.sym} 1000 1395 0 0 {name=l106 lab=bank22}
C {lab_pin.sym} 1180 1350 0 0 {name=l107 lab=band3}
C {lab_pin.sym} 1220 1395 0 0 {name=l108 lab=bank23}
C {lab_pin.sym} 60 1760 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 60 2280 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 80 1820 0 0 {name=l111 lab=pb}
C {lab_pin.sym} 120 1870 0 1 {name=l112 lab=ps3}
C {lab_pin.sym} 40 1970 0 0 {name=l113 lab=n2}
C {lab_pin.sym} 120 2070 0 1 {name=l114 lab=ns3}
C {lab_pin.sym} 80 2120 0 0 {name=l115 lab=nb}
C {lab_pin.sym} 1460 1970 0 1 {name=l116 lab=n3}
C {lab_pin.sym} 320 1880 0 0 {name=l117 lab=en}
C {lab_pin.sym} 520 2030 0 0 {name=l118 lab=band0}
C {lab_pin.sym} 560 2075 0 0 {name=l119 lab=bank30}
C {lab_pin.sym} 740 2030 0 0 {name=l120 lab=band1}
C {lab_pin.sym} 780 2075 0 0 {name=l121 lab=bank31}
C {lab_pin.sym} 960 2030 0 0 {name=l122 lab=band2}
C {lab_pin.sym} 1000 2075 0 0 {name=l123 lab=bank32}
C {lab_pin.sym} 1180 2030 0 0 {name=l124 lab=band3}
C {lab_pin.sym} 1220 2075 0 0 {name=l125 lab=bank33}
C {lab_pin.sym} 1760 400 0 0 {name=l126 lab=vdd}
C {lab_pin.sym} 1880 510 0 1 {name=l127 lab=enb}
C {lab_pin.sym} 1740 510 0 0 {name=l128 lab=en}
C {lab_pin.sym} 1820 620 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 1760 1080 0 0 {name=l130 lab=vdd}
C {lab_pin.sym} 1760 1300 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 1740 1190 0 0 {name=l132 lab=n2}
C {lab_wire.sym} 2060 1190 0 0 {name=l133 lab=nbuf}
C {lab_pin.sym} 2320 1190 0 1 {name=l134 lab=out}
N -60 -1560 20 -1560 {lab=vdd}
N 20 -1560 220 -1560 {lab=vdd}
N 220 -1560 420 -1560 {lab=vdd}
N 420 -1560 620 -1560 {lab=vdd}
N 20 -1560 20 -1530 {lab=vdd}
N 20 -1530 20 -1500 {lab=vdd}
N -20 -1500 -20 -1410 {lab=ivco}
N 220 -1560 220 -1530 {lab=vdd}
N 220 -1530 220 -1500 {lab=vdd}
N 180 -1500 180 -1410 {lab=ivco}
N 420 -1560 420 -1530 {lab=vdd}
N 420 -1530 420 -1500 {lab=vdd}
N 380 -1500 380 -1410 {lab=ivco}
N 620 -1560 620 -1530 {lab=vdd}
N 620 -1530 620 -1500 {lab=vdd}
N 580 -1500 580 -1410 {lab=ivco}
N -60 -1410 -20 -1410 {lab=ivco}
N -20 -1410 20 -1410 {lab=ivco}
N 20 -1410 180 -1410 {lab=ivco}
N 180 -1410 380 -1410 {lab=ivco}
N 380 -1410 580 -1410 {lab=ivco}
N 20 -1470 20 -1410 {lab=ivco}
N 220 -1470 220 -1440 {lab=x}
N 420 -1470 420 -1440 {lab=s0}
N 620 -1470 620 -1440 {lab=q}
N 100 -1200 100 -1180 {lab=vref}
N 100 -1120 100 -1100 {lab=vrefm}
N 100 -1100 100 -1080 {lab=vrefm}
N 100 -1020 100 -990 {lab=vss}
N 60 -1150 80 -1150 {lab=vss}
N 300 -1220 340 -1220 {lab=x}
N 340 -1220 600 -1220 {lab=x}
N 600 -1220 840 -1220 {lab=x}
N 340 -1220 340 -1180 {lab=x}
N 600 -1220 600 -1180 {lab=x}
N 340 -1120 340 -1080 {lab=sn}
N 340 -1080 420 -1080 {lab=sn}
N 420 -1080 470 -1080 {lab=sn}
N 470 -1080 600 -1080 {lab=sn}
N 600 -1120 600 -1080 {lab=sn}
N 470 -1080 470 -1050 {lab=sn}
N 470 -990 470 -970 {lab=vss}
N 430 -1020 450 -1020 {lab=vss}
N 340 -1150 430 -1150 {lab=vss}
N 600 -1150 690 -1150 {lab=vss}
N 840 -1220 840 -1180 {lab=x}
N 840 -1180 840 -1150 {lab=x}
N 1030 -1220 1060 -1220 {lab=sp}
N 1060 -1220 1190 -1220 {lab=sp}
N 1190 -1220 1320 -1220 {lab=sp}
N 1060 -1220 1060 -1180 {lab=sp}
N 1320 -1220 1320 -1180 {lab=sp}
N 1190 -1250 1190 -1220 {lab=sp}
N 1190 -1330 1190 -1310 {lab=vdd}
N 1150 -1280 1170 -1280 {lab=vss}
N 1060 -1180 1060 -1150 {lab=sp}
N 1320 -1180 1320 -1150 {lab=sp}
N 800 -1020 840 -1020 {lab=y}
N 840 -1020 1060 -1020 {lab=y}
N 1060 -1020 1320 -1020 {lab=y}
N 1320 -1020 1500 -1020 {lab=y}
N 1500 -1020 1540 -1020 {lab=y}
N 1540 -1020 1700 -1020 {lab=y}
N 1700 -1020 1900 -1020 {lab=y}
N 840 -1120 840 -1020 {lab=y}
N 1060 -1120 1060 -1020 {lab=y}
N 1320 -1120 1320 -1020 {lab=y}
N 1540 -1020 1540 -960 {lab=y}
N 1480 -870 1540 -870 {lab=vss}
N 1540 -870 1740 -870 {lab=vss}
N 1740 -870 1940 -870 {lab=vss}
N 1500 -1020 1500 -930 {lab=y}
N 1540 -900 1540 -870 {lab=vss}
N 1540 -930 1540 -900 {lab=vss}
N 1700 -1020 1700 -930 {lab=y}
N 1740 -900 1740 -870 {lab=vss}
N 1740 -930 1740 -900 {lab=vss}
N 1900 -1020 1900 -930 {lab=y}
N 1940 -900 1940 -870 {lab=vss}
N 1940 -930 1940 -900 {lab=vss}
N 1740 -980 1740 -960 {lab=s0}
N 1940 -980 1940 -960 {lab=q}
N 160 -750 280 -750 {lab=vdd}
N 280 -750 480 -750 {lab=vdd}
N 480 -750 780 -750 {lab=vdd}
N 280 -750 280 -720 {lab=vdd}
N 280 -720 280 -690 {lab=vdd}
N 240 -690 240 -600 {lab=dnr}
N 480 -750 480 -720 {lab=vdd}
N 480 -720 480 -690 {lab=vdd}
N 440 -690 440 -600 {lab=dnr}
N -20 -600 20 -600 {lab=dnr}
N 20 -600 240 -600 {lab=dnr}
N 240 -600 280 -600 {lab=dnr}
N 280 -600 440 -600 {lab=dnr}
N 280 -660 280 -600 {lab=dnr}
N 480 -660 480 -640 {lab=y}
N 740 -720 760 -720 {lab=vss}
N 20 -600 20 -510 {lab=dnr}
N 280 -600 280 -510 {lab=dnr}
N -20 -420 20 -420 {lab=snr}
N 20 -420 150 -420 {lab=snr}
N 150 -420 280 -420 {lab=snr}
N 20 -450 20 -420 {lab=snr}
N 280 -450 280 -420 {lab=snr}
N 150 -420 150 -390 {lab=snr}
N 150 -330 150 -310 {lab=vss}
N 110 -360 130 -360 {lab=vss}
N 20 -480 110 -480 {lab=vss}
N 280 -480 370 -480 {lab=vss}
N 640 -660 680 -660 {lab=spr}
N 680 -660 780 -660 {lab=spr}
N 780 -660 900 -660 {lab=spr}
N 780 -690 780 -660 {lab=spr}
N 680 -660 680 -630 {lab=spr}
N 680 -630 680 -600 {lab=spr}
N 900 -660 900 -630 {lab=spr}
N 900 -630 900 -600 {lab=spr}
N 640 -540 680 -540 {lab=dpr}
N 680 -540 860 -540 {lab=dpr}
N 860 -540 900 -540 {lab=dpr}
N 900 -540 1060 -540 {lab=dpr}
N 680 -570 680 -540 {lab=dpr}
N 900 -570 900 -540 {lab=dpr}
N 900 -540 900 -480 {lab=dpr}
N 840 -390 900 -390 {lab=vss}
N 900 -390 1100 -390 {lab=vss}
N 860 -540 860 -450 {lab=dpr}
N 900 -420 900 -390 {lab=vss}
N 900 -450 900 -420 {lab=vss}
N 1060 -540 1060 -450 {lab=dpr}
N 1100 -420 1100 -390 {lab=vss}
N 1100 -450 1100 -420 {lab=vss}
N 1100 -500 1100 -480 {lab=y}
N 1960 -750 2020 -750 {lab=vdd}
N 2020 -750 2220 -750 {lab=vdd}
N 2020 -750 2020 -720 {lab=vdd}
N 2020 -720 2020 -690 {lab=vdd}
N 1980 -690 1980 -600 {lab=tp}
N 2220 -750 2220 -720 {lab=vdd}
N 2220 -720 2220 -690 {lab=vdd}
N 2180 -690 2180 -600 {lab=tp}
N 1960 -600 1980 -600 {lab=tp}
N 1980 -600 2020 -600 {lab=tp}
N 2020 -600 2180 -600 {lab=tp}
N 2220 -660 2220 -640 {lab=s0}
N 2020 -660 2020 -600 {lab=tp}
N 2020 -600 2020 -480 {lab=tp}
N 1620 -500 1620 -480 {lab=s0}
N 1620 -450 1710 -450 {lab=vss}
N 2020 -450 2110 -450 {lab=vss}
N 1620 -420 1620 -380 {lab=ta}
N 1620 -380 1620 -280 {lab=ta}
N 1620 -380 1720 -380 {lab=ta}
N 1720 -380 1820 -380 {lab=ta}
N 2020 -420 2020 -320 {lab=tb}
N 2020 -320 2020 -280 {lab=tb}
N 1820 -320 1960 -320 {lab=tb}
N 1960 -320 2020 -320 {lab=tb}
N 1780 -350 1800 -350 {lab=vss}
N 1380 -310 1380 -280 {lab=q}
N 1380 -310 1500 -310 {lab=q}
N 1500 -310 1500 -250 {lab=q}
N 1340 -310 1380 -310 {lab=q}
N 1420 -250 1500 -250 {lab=q}
N 1500 -250 1580 -250 {lab=q}
N 1500 -250 1500 -150 {lab=q}
N 1500 -150 1980 -150 {lab=q}
N 1980 -250 1980 -150 {lab=q}
N 1380 -220 1380 -190 {lab=vss}
N 1380 -250 1380 -220 {lab=vss}
N 1620 -220 1620 -190 {lab=vss}
N 1620 -250 1620 -220 {lab=vss}
N 2020 -220 2020 -190 {lab=vss}
N 2020 -250 2020 -220 {lab=vss}
N -20 90 -20 120 {lab=s0}
N -20 90 100 90 {lab=s0}
N 100 90 100 150 {lab=s0}
N -60 90 -20 90 {lab=s0}
N 20 150 100 150 {lab=s0}
N 100 150 180 150 {lab=s0}
N 100 150 100 250 {lab=s0}
N 100 250 420 250 {lab=s0}
N 420 150 420 250 {lab=s0}
N -20 180 -20 210 {lab=vss}
N -20 150 -20 180 {lab=vss}
N 220 180 220 210 {lab=vss}
N 220 150 220 180 {lab=vss}
N 460 180 460 210 {lab=vss}
N 460 150 460 180 {lab=vss}
N 160 -110 220 -110 {lab=vdd}
N 220 -110 460 -110 {lab=vdd}
N 460 -110 720 -110 {lab=vdd}
N 220 -110 220 -80 {lab=vdd}
N 220 -80 220 -50 {lab=vdd}
N 460 -110 460 -80 {lab=vdd}
N 460 -80 460 -50 {lab=vdd}
N 720 -110 720 -80 {lab=vdd}
N 720 -80 720 -50 {lab=vdd}
N 220 -20 220 50 {lab=pb}
N 220 50 220 120 {lab=pb}
N 180 -50 180 50 {lab=pb}
N 180 50 220 50 {lab=pb}
N 80 50 180 50 {lab=pb}
N 460 -20 460 50 {lab=pb2}
N 460 50 460 120 {lab=pb2}
N 500 -50 580 -50 {lab=pb2}
N 580 -50 660 -50 {lab=pb2}
N 660 -50 680 -50 {lab=pb2}
N 580 -50 580 50 {lab=pb2}
N 460 50 580 50 {lab=pb2}
N 720 -20 720 50 {lab=nb}
N 720 50 720 120 {lab=nb}
N 680 50 680 150 {lab=nb}
N 680 50 720 50 {lab=nb}
N 640 50 680 50 {lab=nb}
N 720 180 720 210 {lab=vss}
N 720 150 720 180 {lab=vss}
N 900 -70 900 -50 {lab=pb}
N 900 10 900 30 {lab=vss}
N 1040 -70 1040 -50 {lab=nb}
N 1040 10 1040 30 {lab=vss}
N 60 400 120 400 {lab=vdd}
N 120 400 220 400 {lab=vdd}
N 220 400 360 400 {lab=vdd}
N 60 920 120 920 {lab=vss}
N 120 920 220 920 {lab=vss}
N 220 920 560 920 {lab=vss}
N 560 920 660 920 {lab=vss}
N 660 920 780 920 {lab=vss}
N 780 920 880 920 {lab=vss}
N 880 920 1000 920 {lab=vss}
N 1000 920 1100 920 {lab=vss}
N 1100 920 1220 920 {lab=vss}
N 1220 920 1320 920 {lab=vss}
N 1320 920 1420 920 {lab=vss}
N 120 400 120 430 {lab=vdd}
N 120 430 120 460 {lab=vdd}
N 120 490 120 510 {lab=ps1}
N 120 510 120 530 {lab=ps1}
N 120 590 120 610 {lab=n1}
N 120 610 120 630 {lab=n1}
N 80 560 80 610 {lab=n3}
N 80 610 80 660 {lab=n3}
N 40 610 80 610 {lab=n3}
N 120 560 220 560 {lab=vdd}
N 220 400 220 560 {lab=vdd}
N 120 660 220 660 {lab=vss}
N 220 660 220 760 {lab=vss}
N 220 760 220 920 {lab=vss}
N 120 690 120 710 {lab=ns1}
N 120 710 120 730 {lab=ns1}
N 120 760 220 760 {lab=vss}
N 120 790 120 810 {lab=nen}
N 120 810 120 830 {lab=nen}
N 120 860 120 890 {lab=vss}
N 120 890 120 920 {lab=vss}
N 120 610 360 610 {lab=n1}
N 360 610 560 610 {lab=n1}
N 560 610 780 610 {lab=n1}
N 780 610 1000 610 {lab=n1}
N 1000 610 1220 610 {lab=n1}
N 1220 610 1420 610 {lab=n1}
N 1420 610 1460 610 {lab=n1}
N 360 400 360 490 {lab=vdd}
N 360 490 360 520 {lab=vdd}
N 360 550 360 610 {lab=n1}
N 560 610 560 640 {lab=n1}
N 560 700 560 715 {lab=bank10}
N 560 715 560 730 {lab=bank10}
N 560 790 560 920 {lab=vss}
N 560 670 660 670 {lab=vss}
N 660 670 660 920 {lab=vss}
N 780 610 780 640 {lab=n1}
N 780 700 780 715 {lab=bank11}
N 780 715 780 730 {lab=bank11}
N 780 790 780 920 {lab=vss}
N 780 670 880 670 {lab=vss}
N 880 670 880 920 {lab=vss}
N 1000 610 1000 640 {lab=n1}
N 1000 700 1000 715 {lab=bank12}
N 1000 715 1000 730 {lab=bank12}
N 1000 790 1000 920 {lab=vss}
N 1000 670 1100 670 {lab=vss}
N 1100 670 1100 920 {lab=vss}
N 1220 610 1220 640 {lab=n1}
N 1220 700 1220 715 {lab=bank13}
N 1220 715 1220 730 {lab=bank13}
N 1220 790 1220 920 {lab=vss}
N 1220 670 1320 670 {lab=vss}
N 1320 670 1320 920 {lab=vss}
N 1420 610 1420 670 {lab=n1}
N 1420 730 1420 920 {lab=vss}
N 60 1080 120 1080 {lab=vdd}
N 120 1080 220 1080 {lab=vdd}
N 60 1600 120 1600 {lab=vss}
N 120 1600 220 1600 {lab=vss}
N 220 1600 360 1600 {lab=vss}
N 360 1600 560 1600 {lab=vss}
N 560 1600 660 1600 {lab=vss}
N 660 1600 780 1600 {lab=vss}
N 780 1600 880 1600 {lab=vss}
N 880 1600 1000 1600 {lab=vss}
N 1000 1600 1100 1600 {lab=vss}
N 1100 1600 1220 1600 {lab=vss}
N 1220 1600 1320 1600 {lab=vss}
N 1320 1600 1420 1600 {lab=vss}
N 120 1080 120 1110 {lab=vdd}
N 120 1110 120 1140 {lab=vdd}
N 120 1170 120 1190 {lab=ps2}
N 120 1190 120 1210 {lab=ps2}
N 120 1270 120 1290 {lab=n2}
N 120 1290 120 1310 {lab=n2}
N 80 1240 80 1290 {lab=n1}
N 80 1290 80 1340 {lab=n1}
N 40 1290 80 1290 {lab=n1}
N 120 1240 220 1240 {lab=vdd}
N 220 1080 220 1240 {lab=vdd}
N 120 1340 220 1340 {lab=vss}
N 220 1340 220 1600 {lab=vss}
N 120 1370 120 1390 {lab=ns2}
N 120 1390 120 1410 {lab=ns2}
N 120 1440 120 1470 {lab=vss}
N 120 1470 120 1600 {lab=vss}
N 120 1290 360 1290 {lab=n2}
N 360 1290 560 1290 {lab=n2}
N 560 1290 780 1290 {lab=n2}
N 780 1290 1000 1290 {lab=n2}
N 1000 1290 1220 1290 {lab=n2}
N 1220 1290 1420 1290 {lab=n2}
N 1420 1290 1460 1290 {lab=n2}
N 360 1290 360 1350 {lab=n2}
N 360 1410 360 1600 {lab=vss}
N 360 1380 360 1410 {lab=vss}
N 560 1290 560 1320 {lab=n2}
N 560 1380 560 1395 {lab=bank20}
N 560 1395 560 1410 {lab=bank20}
N 560 1470 560 1600 {lab=vss}
N 560 1350 660 1350 {lab=vss}
N 660 1350 660 1600 {lab=vss}
N 780 1290 780 1320 {lab=n2}
N 780 1380 780 1395 {lab=bank21}
N 780 1395 780 1410 {lab=bank21}
N 780 1470 780 1600 {lab=vss}
N 780 1350 880 1350 {lab=vss}
N 880 1350 880 1600 {lab=vss}
N 1000 1290 1000 1320 {lab=n2}
N 1000 1380 1000 1395 {lab=bank22}
N 1000 1395 1000 1410 {lab=bank22}
N 1000 1470 1000 1600 {lab=vss}
N 1000 1350 1100 1350 {lab=vss}
N 1100 1350 1100 1600 {lab=vss}
N 1220 1290 1220 1320 {lab=n2}
N 1220 1380 1220 1395 {lab=bank23}
N 1220 1395 1220 1410 {lab=bank23}
N 1220 1470 1220 1600 {lab=vss}
N 1220 1350 1320 1350 {lab=vss}
N 1320 1350 1320 1600 {lab=vss}
N 1420 1290 1420 1350 {lab=n2}
N 1420 1410 1420 1600 {lab=vss}
N 60 1760 120 1760 {lab=vdd}
N 120 1760 220 1760 {lab=vdd}
N 220 1760 360 1760 {lab=vdd}
N 60 2280 120 2280 {lab=vss}
N 120 2280 220 2280 {lab=vss}
N 220 2280 560 2280 {lab=vss}
N 560 2280 660 2280 {lab=vss}
N 660 2280 780 2280 {lab=vss}
N 780 2280 880 2280 {lab=vss}
N 880 2280 1000 2280 {lab=vss}
N 1000 2280 1100 2280 {lab=vss}
N 1100 2280 1220 2280 {lab=vss}
N 1220 2280 1320 2280 {lab=vss}
N 1320 2280 1420 2280 {lab=vss}
N 120 1760 120 1790 {lab=vdd}
N 120 1790 120 1820 {lab=vdd}
N 120 1850 120 1870 {lab=ps3}
N 120 1870 120 1890 {lab=ps3}
N 120 1950 120 1970 {lab=n3}
N 120 1970 120 1990 {lab=n3}
N 80 1920 80 1970 {lab=n2}
N 80 1970 80 2020 {lab=n2}
N 40 1970 80 1970 {lab=n2}
N 120 1920 220 1920 {lab=vdd}
N 220 1760 220 1920 {lab=vdd}
N 120 2020 220 2020 {lab=vss}
N 220 2020 220 2280 {lab=vss}
N 120 2050 120 2070 {lab=ns3}
N 120 2070 120 2090 {lab=ns3}
N 120 2120 120 2150 {lab=vss}
N 120 2150 120 2280 {lab=vss}
N 120 1970 360 1970 {lab=n3}
N 360 1970 560 1970 {lab=n3}
N 560 1970 780 1970 {lab=n3}
N 780 1970 1000 1970 {lab=n3}
N 1000 1970 1220 1970 {lab=n3}
N 1220 1970 1420 1970 {lab=n3}
N 1420 1970 1460 1970 {lab=n3}
N 360 1760 360 1850 {lab=vdd}
N 360 1850 360 1880 {lab=vdd}
N 360 1910 360 1970 {lab=n3}
N 560 1970 560 2000 {lab=n3}
N 560 2060 560 2075 {lab=bank30}
N 560 2075 560 2090 {lab=bank30}
N 560 2150 560 2280 {lab=vss}
N 560 2030 660 2030 {lab=vss}
N 660 2030 660 2280 {lab=vss}
N 780 1970 780 2000 {lab=n3}
N 780 2060 780 2075 {lab=bank31}
N 780 2075 780 2090 {lab=bank31}
N 780 2150 780 2280 {lab=vss}
N 780 2030 880 2030 {lab=vss}
N 880 2030 880 2280 {lab=vss}
N 1000 1970 1000 2000 {lab=n3}
N 1000 2060 1000 2075 {lab=bank32}
N 1000 2075 1000 2090 {lab=bank32}
N 1000 2150 1000 2280 {lab=vss}
N 1000 2030 1100 2030 {lab=vss}
N 1100 2030 1100 2280 {lab=vss}
N 1220 1970 1220 2000 {lab=n3}
N 1220 2060 1220 2075 {lab=bank33}
N 1220 2075 1220 2090 {lab=bank33}
N 1220 2150 1220 2280 {lab=vss}
N 1220 2030 1320 2030 {lab=vss}
N 1320 2030 1320 2280 {lab=vss}
N 1420 1970 1420 2030 {lab=n3}
N 1420 2090 1420 2280 {lab=vss}
N 1760 400 1820 400 {lab=vdd}
N 1820 400 1820 430 {lab=vdd}
N 1820 430 1820 460 {lab=vdd}
N 1820 490 1820 510 {lab=enb}
N 1820 510 1820 530 {lab=enb}
N 1820 510 1880 510 {lab=enb}
N 1780 460 1780 510 {lab=en}
N 1780 510 1780 560 {lab=en}
N 1740 510 1780 510 {lab=en}
N 1820 590 1820 620 {lab=vss}
N 1820 560 1820 590 {lab=vss}
N 1760 1080 1820 1080 {lab=vdd}
N 1820 1080 2120 1080 {lab=vdd}
N 1760 1300 1820 1300 {lab=vss}
N 1820 1300 1960 1300 {lab=vss}
N 1960 1300 2120 1300 {lab=vss}
N 2120 1300 2260 1300 {lab=vss}
N 1820 1080 1820 1110 {lab=vdd}
N 1820 1110 1820 1140 {lab=vdd}
N 1820 1270 1820 1300 {lab=vss}
N 1820 1240 1820 1270 {lab=vss}
N 1780 1140 1780 1190 {lab=n2}
N 1780 1190 1780 1240 {lab=n2}
N 1820 1170 1820 1190 {lab=nbuf}
N 1820 1190 1820 1210 {lab=nbuf}
N 2120 1080 2120 1110 {lab=vdd}
N 2120 1110 2120 1140 {lab=vdd}
N 2120 1270 2120 1300 {lab=vss}
N 2120 1240 2120 1270 {lab=vss}
N 2080 1140 2080 1190 {lab=nbuf}
N 2080 1190 2080 1240 {lab=nbuf}
N 2120 1170 2120 1190 {lab=out}
N 2120 1190 2120 1210 {lab=out}
N 1740 1190 1780 1190 {lab=n2}
N 1820 1190 1960 1190 {lab=nbuf}
N 1960 1190 2060 1190 {lab=nbuf}
N 2060 1190 2080 1190 {lab=nbuf}
N 1960 1190 1960 1220 {lab=nbuf}
N 1960 1280 1960 1300 {lab=vss}
N 2120 1190 2260 1190 {lab=out}
N 2260 1190 2320 1190 {lab=out}
N 2260 1190 2260 1220 {lab=out}
N 2260 1280 2260 1300 {lab=vss}
