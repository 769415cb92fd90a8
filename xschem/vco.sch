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
T {centre reference} -20 -1490 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1400 0 0 {name=MPC W=2 L=2 nf=1 mult=5 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 -1400 0 0 {name=l14 lab=ivco}
C {lab_pin.sym} 20 -1370 0 0 {name=l15 lab=ivco}
C {lab_pin.sym} 20 -1430 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 20 -1400 0 0 {name=l17 lab=vdd}
T {ivco diode, 2/2 units for flicker} 60 -1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -1400 0 0 {name=MPF W=2 L=2 nf=1 mult=7 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 -1400 0 0 {name=l18 lab=ivco}
C {lab_pin.sym} 520 -1370 0 0 {name=l19 lab=x}
C {lab_pin.sym} 520 -1430 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 520 -1400 0 0 {name=l21 lab=vdd}
T {fold, above the N path top} 560 -1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -1400 0 0 {name=MPS W=2 L=2 nf=1 mult=48 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 -1400 0 0 {name=l22 lab=ivco}
C {lab_pin.sym} 1020 -1370 0 0 {name=l23 lab=s0}
C {lab_pin.sym} 1020 -1430 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 1020 -1400 0 0 {name=l25 lab=vdd}
T {20 centre units and the fold copy x4} 1060 -1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -1400 0 0 {name=MPQ W=2 L=2 nf=1 mult=42 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1480 -1400 0 0 {name=l26 lab=ivco}
C {lab_pin.sym} 1520 -1370 0 0 {name=l27 lab=q}
C {lab_pin.sym} 1520 -1430 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 1520 -1400 0 0 {name=l29 lab=vdd}
T {7/8 of MPS} 1560 -1420 0 0 0.2 0.2 {}
T {V-to-I: N pair tunes above vref, P pair below} -20 -1190 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1100 0 0 {name=MNV1 W=10 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 -1100 0 0 {name=l30 lab=vctrl}
C {lab_pin.sym} 20 -1130 0 0 {name=l31 lab=x}
C {lab_pin.sym} 20 -1070 0 0 {name=l32 lab=sn}
C {lab_pin.sym} 20 -1100 0 0 {name=l33 lab=vss}
T {weak inversion, light load on vctrl} 60 -1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 -1100 0 0 {name=MNV2 W=10 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 230 -1100 0 0 {name=l34 lab=vrefm}
C {lab_pin.sym} 270 -1130 0 0 {name=l35 lab=x}
C {lab_pin.sym} 270 -1070 0 0 {name=l36 lab=sn}
C {lab_pin.sym} 270 -1100 0 0 {name=l37 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 -1070 0 0 {name=RN W=0.35 L=180 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 -1100 0 0 {name=l38 lab=sn}
C {lab_pin.sym} 500 -1040 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 480 -1070 0 0 {name=l40 lab=vss}
T {sets Gm} 540 -1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 -1100 0 0 {name=MPV1 W=15 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 730 -1100 0 0 {name=l41 lab=vctrl}
C {lab_pin.sym} 770 -1070 0 0 {name=l42 lab=y}
C {lab_pin.sym} 770 -1130 0 0 {name=l43 lab=sp}
C {lab_pin.sym} 770 -1100 0 0 {name=l44 lab=sp}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -1100 0 0 {name=MPV2 W=15 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 -1100 0 0 {name=l45 lab=vrefm}
C {lab_pin.sym} 1020 -1070 0 0 {name=l46 lab=y}
C {lab_pin.sym} 1020 -1130 0 0 {name=l47 lab=sp}
C {lab_pin.sym} 1020 -1100 0 0 {name=l48 lab=sp}
C {sky130_fd_pr/res_high_po.sym} 1250 -1130 0 0 {name=RP W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1250 -1160 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1250 -1100 0 0 {name=l50 lab=sp}
C {lab_pin.sym} 1230 -1130 0 0 {name=l51 lab=vss}
T {longer than RN, flattens Kvco at the bottom} 1290 -1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -1100 0 0 {name=MPX W=4 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1480 -1100 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 1520 -1070 0 0 {name=l53 lab=y}
C {lab_pin.sym} 1520 -1130 0 0 {name=l54 lab=x}
C {lab_pin.sym} 1520 -1100 0 0 {name=l55 lab=x}
T {gate on vss: folds the N path, sets no current} 1560 -1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1750 -1100 0 0 {name=RREF W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1750 -1130 0 0 {name=l56 lab=vref}
C {lab_pin.sym} 1750 -1070 0 0 {name=l57 lab=vrefm}
C {lab_pin.sym} 1730 -1100 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -1100 0 0 {name=CREF model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 -1130 0 0 {name=l59 lab=vrefm}
C {lab_pin.sym} 2000 -1070 0 0 {name=l60 lab=vss}
T {keeps the pairs' kick off the bias divider} 2030 -1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2250 -1100 0 0 {name=MNY W=2 L=0.5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2230 -1100 0 0 {name=l61 lab=y}
C {lab_pin.sym} 2270 -1130 0 0 {name=l62 lab=y}
C {lab_pin.sym} 2270 -1070 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 2270 -1100 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -1100 0 0 {name=MNYM W=2 L=0.5 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2480 -1100 0 0 {name=l65 lab=y}
C {lab_pin.sym} 2520 -1130 0 0 {name=l66 lab=s0}
C {lab_pin.sym} 2520 -1070 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 2520 -1100 0 0 {name=l68 lab=vss}
T {x4 into s0} 2560 -1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2750 -1100 0 0 {name=MNYQ W=2 L=0.5 nf=1 mult=7 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2730 -1100 0 0 {name=l69 lab=y}
C {lab_pin.sym} 2770 -1130 0 0 {name=l70 lab=q}
C {lab_pin.sym} 2770 -1070 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 2770 -1100 0 0 {name=l72 lab=vss}
T {x3.5 into q} 2810 -1120 0 0 0.2 0.2 {}
T {replica at vhold} -20 -890 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -800 0 0 {name=MNR1 W=10 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 -800 0 0 {name=l73 lab=vhold}
C {lab_pin.sym} 20 -830 0 0 {name=l74 lab=dnr}
C {lab_pin.sym} 20 -770 0 0 {name=l75 lab=snr}
C {lab_pin.sym} 20 -800 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 250 -800 0 0 {name=MNR2 W=10 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 230 -800 0 0 {name=l77 lab=vref}
C {lab_pin.sym} 270 -830 0 0 {name=l78 lab=dnr}
C {lab_pin.sym} 270 -770 0 0 {name=l79 lab=snr}
C {lab_pin.sym} 270 -800 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 -770 0 0 {name=RNR W=0.35 L=180 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 -800 0 0 {name=l81 lab=snr}
C {lab_pin.sym} 500 -740 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 480 -770 0 0 {name=l83 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 750 -800 0 0 {name=MPRD W=2 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 730 -800 0 0 {name=l84 lab=dnr}
C {lab_pin.sym} 770 -770 0 0 {name=l85 lab=dnr}
C {lab_pin.sym} 770 -830 0 0 {name=l86 lab=vdd}
C {lab_pin.sym} 770 -800 0 0 {name=l87 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -800 0 0 {name=MPRM W=2 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 -800 0 0 {name=l88 lab=dnr}
C {lab_pin.sym} 1020 -770 0 0 {name=l89 lab=y}
C {lab_pin.sym} 1020 -830 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 1020 -800 0 0 {name=l91 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1250 -800 0 0 {name=MPR1 W=15 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1230 -800 0 0 {name=l92 lab=vhold}
C {lab_pin.sym} 1270 -770 0 0 {name=l93 lab=dpr}
C {lab_pin.sym} 1270 -830 0 0 {name=l94 lab=spr}
C {lab_pin.sym} 1270 -800 0 0 {name=l95 lab=spr}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -800 0 0 {name=MPR2 W=15 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1480 -800 0 0 {name=l96 lab=vref}
C {lab_pin.sym} 1520 -770 0 0 {name=l97 lab=dpr}
C {lab_pin.sym} 1520 -830 0 0 {name=l98 lab=spr}
C {lab_pin.sym} 1520 -800 0 0 {name=l99 lab=spr}
C {sky130_fd_pr/res_high_po.sym} 1750 -830 0 0 {name=RPR W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1750 -860 0 0 {name=l100 lab=vdd}
C {lab_pin.sym} 1750 -800 0 0 {name=l101 lab=spr}
C {lab_pin.sym} 1730 -830 0 0 {name=l102 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -800 0 0 {name=MNRD W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1980 -800 0 0 {name=l103 lab=dpr}
C {lab_pin.sym} 2020 -830 0 0 {name=l104 lab=dpr}
C {lab_pin.sym} 2020 -770 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 2020 -800 0 0 {name=l106 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2250 -800 0 0 {name=MNRM W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2230 -800 0 0 {name=l107 lab=dpr}
C {lab_pin.sym} 2270 -830 0 0 {name=l108 lab=y}
C {lab_pin.sym} 2270 -770 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 2270 -800 0 0 {name=l110 lab=vss}
T {sum and tracking factor} -20 -590 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -500 0 0 {name=MNS0 W=8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 -500 0 0 {name=l111 lab=s0}
C {lab_pin.sym} 20 -530 0 0 {name=l112 lab=s0}
C {lab_pin.sym} 20 -470 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 20 -500 0 0 {name=l114 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 250 -500 0 0 {name=MNQ W=8 L=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 230 -500 0 0 {name=l115 lab=q}
C {lab_pin.sym} 270 -530 0 0 {name=l116 lab=q}
C {lab_pin.sym} 270 -470 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 270 -500 0 0 {name=l118 lab=vss}
T {tail copy, 7/8 of the sum} 310 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -500 0 0 {name=MNTA W=8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 -500 0 0 {name=l119 lab=q}
C {lab_pin.sym} 520 -530 0 0 {name=l120 lab=ta}
C {lab_pin.sym} 520 -470 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 520 -500 0 0 {name=l122 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 750 -500 0 0 {name=MNTB W=8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 730 -500 0 0 {name=l123 lab=q}
C {lab_pin.sym} 770 -530 0 0 {name=l124 lab=tb}
C {lab_pin.sym} 770 -470 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 770 -500 0 0 {name=l126 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -500 0 0 {name=MNPA W=20 L=0.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 -500 0 0 {name=l127 lab=vhold}
C {lab_pin.sym} 1020 -530 0 0 {name=l128 lab=s0}
C {lab_pin.sym} 1020 -470 0 0 {name=l129 lab=ta}
C {lab_pin.sym} 1020 -500 0 0 {name=l130 lab=vss}
T {short L keeps ta up at ss, -40 C} 1060 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 -500 0 0 {name=MNPB W=20 L=0.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1230 -500 0 0 {name=l131 lab=vtrack}
C {lab_pin.sym} 1270 -530 0 0 {name=l132 lab=tp}
C {lab_pin.sym} 1270 -470 0 0 {name=l133 lab=tb}
C {lab_pin.sym} 1270 -500 0 0 {name=l134 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 -500 0 0 {name=RT W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 -530 0 0 {name=l135 lab=ta}
C {lab_pin.sym} 1500 -470 0 0 {name=l136 lab=tb}
C {lab_pin.sym} 1480 -500 0 0 {name=l137 lab=vss}
T {spreads the steering over about 0.3 V} 1540 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1750 -500 0 0 {name=MPT W=24 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1730 -500 0 0 {name=l138 lab=tp}
C {lab_pin.sym} 1770 -470 0 0 {name=l139 lab=tp}
C {lab_pin.sym} 1770 -530 0 0 {name=l140 lab=vdd}
C {lab_pin.sym} 1770 -500 0 0 {name=l141 lab=vdd}
T {wide, tp stays above tb} 1810 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -500 0 0 {name=MPTM W=24 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1980 -500 0 0 {name=l142 lab=tp}
C {lab_pin.sym} 2020 -470 0 0 {name=l143 lab=s0}
C {lab_pin.sym} 2020 -530 0 0 {name=l144 lab=vdd}
C {lab_pin.sym} 2020 -500 0 0 {name=l145 lab=vdd}
T {ring bias} -20 -290 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MNM W=8 L=1 nf=1 mult=3 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 -200 0 0 {name=l146 lab=s0}
C {lab_pin.sym} 20 -230 0 0 {name=l147 lab=pb}
C {lab_pin.sym} 20 -170 0 0 {name=l148 lab=vss}
C {lab_pin.sym} 20 -200 0 0 {name=l149 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 250 -200 0 0 {name=MPB W=8 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 230 -200 0 0 {name=l150 lab=pb}
C {lab_pin.sym} 270 -170 0 0 {name=l151 lab=pb}
C {lab_pin.sym} 270 -230 0 0 {name=l152 lab=vdd}
C {lab_pin.sym} 270 -200 0 0 {name=l153 lab=vdd}
T {one starver unit} 310 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -200 0 0 {name=MNM2 W=8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 -200 0 0 {name=l154 lab=s0}
C {lab_pin.sym} 520 -230 0 0 {name=l155 lab=pb2}
C {lab_pin.sym} 520 -170 0 0 {name=l156 lab=vss}
C {lab_pin.sym} 520 -200 0 0 {name=l157 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 750 -200 0 0 {name=MPB2 W=16 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 730 -200 0 0 {name=l158 lab=pb2}
C {lab_pin.sym} 770 -170 0 0 {name=l159 lab=pb2}
C {lab_pin.sym} 770 -230 0 0 {name=l160 lab=vdd}
C {lab_pin.sym} 770 -200 0 0 {name=l161 lab=vdd}
T {own diode for nb, Vsd close to MPN} 810 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=MPN W=16 L=1 nf=1 mult=3 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 -200 0 0 {name=l162 lab=pb2}
C {lab_pin.sym} 1020 -170 0 0 {name=l163 lab=nb}
C {lab_pin.sym} 1020 -230 0 0 {name=l164 lab=vdd}
C {lab_pin.sym} 1020 -200 0 0 {name=l165 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1250 -200 0 0 {name=MNB W=2.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1230 -200 0 0 {name=l166 lab=nb}
C {lab_pin.sym} 1270 -230 0 0 {name=l167 lab=nb}
C {lab_pin.sym} 1270 -170 0 0 {name=l168 lab=vss}
C {lab_pin.sym} 1270 -200 0 0 {name=l169 lab=vss}
T {one starver unit} 1310 -220 0 0 0.2 0.2 {}
C {capa.sym} 1500 -200 0 0 {name=cwire_pb m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 -230 0 0 {name=l170 lab=pb}
C {lab_pin.sym} 1500 -170 0 0 {name=l171 lab=vss}
C {capa.sym} 1750 -200 0 0 {name=cwire_nb m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1750 -230 0 0 {name=l172 lab=nb}
C {lab_pin.sym} 1750 -170 0 0 {name=l173 lab=vss}
T {stage 1} -20 60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 150 0 0 {name=MPS1 W=8 L=0.3 nf=1 mult=6 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 150 0 0 {name=l174 lab=pb}
C {lab_pin.sym} 20 180 0 0 {name=l175 lab=ps1}
C {lab_pin.sym} 20 120 0 0 {name=l176 lab=vdd}
C {lab_pin.sym} 20 150 0 0 {name=l177 lab=vdd}
T {narrow starvers, high Vov flattens the temperature slope} 60 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 150 0 0 {name=MP1 W=24 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 230 150 0 0 {name=l178 lab=n3}
C {lab_pin.sym} 270 180 0 0 {name=l179 lab=n1}
C {lab_pin.sym} 270 120 0 0 {name=l180 lab=ps1}
C {lab_pin.sym} 270 150 0 0 {name=l181 lab=vdd}
T {min L, L 0.3 leaves band 0 short at ss} 310 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 300 0 0 {name=MN1 W=12 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 230 300 0 0 {name=l182 lab=n3}
C {lab_pin.sym} 270 270 0 0 {name=l183 lab=n1}
C {lab_pin.sym} 270 330 0 0 {name=l184 lab=ns1}
C {lab_pin.sym} 270 300 0 0 {name=l185 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MNS1 W=2.5 L=0.5 nf=1 mult=6 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 300 0 0 {name=l186 lab=nb}
C {lab_pin.sym} 20 270 0 0 {name=l187 lab=ns1}
C {lab_pin.sym} 20 330 0 0 {name=l188 lab=nen}
C {lab_pin.sym} 20 300 0 0 {name=l189 lab=vss}
T {band bank} 730 60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 300 0 0 {name=MS10 W=1.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 730 300 0 0 {name=l190 lab=band0}
C {lab_pin.sym} 770 270 0 0 {name=l191 lab=n1}
C {lab_pin.sym} 770 330 0 0 {name=l192 lab=bank10}
C {lab_pin.sym} 770 300 0 0 {name=l193 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 770 150 0 0 {name=CB10 model=cap_mim_m3_1 W=2.7 L=2.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 770 120 0 0 {name=l194 lab=bank10}
C {lab_pin.sym} 770 180 0 0 {name=l195 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=MS11 W=1.6 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 300 0 0 {name=l196 lab=band1}
C {lab_pin.sym} 1020 270 0 0 {name=l197 lab=n1}
C {lab_pin.sym} 1020 330 0 0 {name=l198 lab=bank11}
C {lab_pin.sym} 1020 300 0 0 {name=l199 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 150 0 0 {name=CB11 model=cap_mim_m3_1 W=2.7 L=2.7 MF=2 spiceprefix=X}
C {lab_pin.sym} 1020 120 0 0 {name=l200 lab=bank11}
C {lab_pin.sym} 1020 180 0 0 {name=l201 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1250 300 0 0 {name=MS12 W=1.6 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1230 300 0 0 {name=l202 lab=band2}
C {lab_pin.sym} 1270 270 0 0 {name=l203 lab=n1}
C {lab_pin.sym} 1270 330 0 0 {name=l204 lab=bank12}
C {lab_pin.sym} 1270 300 0 0 {name=l205 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1270 150 0 0 {name=CB12 model=cap_mim_m3_1 W=2.7 L=2.7 MF=4 spiceprefix=X}
C {lab_pin.sym} 1270 120 0 0 {name=l206 lab=bank12}
C {lab_pin.sym} 1270 180 0 0 {name=l207 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=MS13 W=1.6 L=0.15 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1480 300 0 0 {name=l208 lab=band3}
C {lab_pin.sym} 1520 270 0 0 {name=l209 lab=n1}
C {lab_pin.sym} 1520 330 0 0 {name=l210 lab=bank13}
C {lab_pin.sym} 1520 300 0 0 {name=l211 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1520 150 0 0 {name=CB13 model=cap_mim_m3_1 W=2.7 L=2.7 MF=8 spiceprefix=X}
C {lab_pin.sym} 1520 120 0 0 {name=l212 lab=bank13}
C {lab_pin.sym} 1520 180 0 0 {name=l213 lab=vss}
C {capa.sym} 1800 150 0 0 {name=cwire_n1 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 120 0 0 {name=l214 lab=n1}
C {lab_pin.sym} 1800 180 0 0 {name=l215 lab=vss}
T {stage 2} -20 510 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPS2 W=8 L=0.3 nf=1 mult=6 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 600 0 0 {name=l216 lab=pb}
C {lab_pin.sym} 20 630 0 0 {name=l217 lab=ps2}
C {lab_pin.sym} 20 570 0 0 {name=l218 lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l219 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 250 600 0 0 {name=MP2 W=24 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 230 600 0 0 {name=l220 lab=n1}
C {lab_pin.sym} 270 630 0 0 {name=l221 lab=n2}
C {lab_pin.sym} 270 570 0 0 {name=l222 lab=ps2}
C {lab_pin.sym} 270 600 0 0 {name=l223 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 250 750 0 0 {name=MN2 W=12 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 230 750 0 0 {name=l224 lab=n1}
C {lab_pin.sym} 270 720 0 0 {name=l225 lab=n2}
C {lab_pin.sym} 270 780 0 0 {name=l226 lab=ns2}
C {lab_pin.sym} 270 750 0 0 {name=l227 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=MNS2 W=2.5 L=0.5 nf=1 mult=6 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 750 0 0 {name=l228 lab=nb}
C {lab_pin.sym} 20 720 0 0 {name=l229 lab=ns2}
C {lab_pin.sym} 20 780 0 0 {name=l230 lab=vss}
C {lab_pin.sym} 20 750 0 0 {name=l231 lab=vss}
T {band bank} 730 510 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 750 0 0 {name=MS20 W=1.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 730 750 0 0 {name=l232 lab=band0}
C {lab_pin.sym} 770 720 0 0 {name=l233 lab=n2}
C {lab_pin.sym} 770 780 0 0 {name=l234 lab=bank20}
C {lab_pin.sym} 770 750 0 0 {name=l235 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 770 600 0 0 {name=CB20 model=cap_mim_m3_1 W=2.7 L=2.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 770 570 0 0 {name=l236 lab=bank20}
C {lab_pin.sym} 770 630 0 0 {name=l237 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 750 0 0 {name=MS21 W=1.6 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 750 0 0 {name=l238 lab=band1}
C {lab_pin.sym} 1020 720 0 0 {name=l239 lab=n2}
C {lab_pin.sym} 1020 780 0 0 {name=l240 lab=bank21}
C {lab_pin.sym} 1020 750 0 0 {name=l241 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 600 0 0 {name=CB21 model=cap_mim_m3_1 W=2.7 L=2.7 MF=2 spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l242 lab=bank21}
C {lab_pin.sym} 1020 630 0 0 {name=l243 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1250 750 0 0 {name=MS22 W=1.6 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1230 750 0 0 {name=l244 lab=band2}
C {lab_pin.sym} 1270 720 0 0 {name=l245 lab=n2}
C {lab_pin.sym} 1270 780 0 0 {name=l246 lab=bank22}
C {lab_pin.sym} 1270 750 0 0 {name=l247 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1270 600 0 0 {name=CB22 model=cap_mim_m3_1 W=2.7 L=2.7 MF=4 spiceprefix=X}
C {lab_pin.sym} 1270 570 0 0 {name=l248 lab=bank22}
C {lab_pin.sym} 1270 630 0 0 {name=l249 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 750 0 0 {name=MS23 W=1.6 L=0.15 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1480 750 0 0 {name=l250 lab=band3}
C {lab_pin.sym} 1520 720 0 0 {name=l251 lab=n2}
C {lab_pin.sym} 1520 780 0 0 {name=l252 lab=bank23}
C {lab_pin.sym} 1520 750 0 0 {name=l253 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1520 600 0 0 {name=CB23 model=cap_mim_m3_1 W=2.7 L=2.7 MF=8 spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l254 lab=bank23}
C {lab_pin.sym} 1520 630 0 0 {name=l255 lab=vss}
C {capa.sym} 1800 600 0 0 {name=cwire_n2 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 570 0 0 {name=l256 lab=n2}
C {lab_pin.sym} 1800 630 0 0 {name=l257 lab=vss}
T {stage 3} -20 960 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1050 0 0 {name=MPS3 W=8 L=0.3 nf=1 mult=6 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 1050 0 0 {name=l258 lab=pb}
C {lab_pin.sym} 20 1080 0 0 {name=l259 lab=ps3}
C {lab_pin.sym} 20 1020 0 0 {name=l260 lab=vdd}
C {lab_pin.sym} 20 1050 0 0 {name=l261 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 250 1050 0 0 {name=MP3 W=24 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 230 1050 0 0 {name=l262 lab=n2}
C {lab_pin.sym} 270 1080 0 0 {name=l263 lab=n3}
C {lab_pin.sym} 270 1020 0 0 {name=l264 lab=ps3}
C {lab_pin.sym} 270 1050 0 0 {name=l265 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 250 1200 0 0 {name=MN3 W=12 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 230 1200 0 0 {name=l266 lab=n2}
C {lab_pin.sym} 270 1170 0 0 {name=l267 lab=n3}
C {lab_pin.sym} 270 1230 0 0 {name=l268 lab=ns3}
C {lab_pin.sym} 270 1200 0 0 {name=l269 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MNS3 W=2.5 L=0.5 nf=1 mult=6 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 1200 0 0 {name=l270 lab=nb}
C {lab_pin.sym} 20 1170 0 0 {name=l271 lab=ns3}
C {lab_pin.sym} 20 1230 0 0 {name=l272 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l273 lab=vss}
T {band bank} 730 960 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 1200 0 0 {name=MS30 W=1.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 730 1200 0 0 {name=l274 lab=band0}
C {lab_pin.sym} 770 1170 0 0 {name=l275 lab=n3}
C {lab_pin.sym} 770 1230 0 0 {name=l276 lab=bank30}
C {lab_pin.sym} 770 1200 0 0 {name=l277 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 770 1050 0 0 {name=CB30 model=cap_mim_m3_1 W=2.7 L=2.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 770 1020 0 0 {name=l278 lab=bank30}
C {lab_pin.sym} 770 1080 0 0 {name=l279 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1200 0 0 {name=MS31 W=1.6 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 1200 0 0 {name=l280 lab=band1}
C {lab_pin.sym} 1020 1170 0 0 {name=l281 lab=n3}
C {lab_pin.sym} 1020 1230 0 0 {name=l282 lab=bank31}
C {lab_pin.sym} 1020 1200 0 0 {name=l283 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 1050 0 0 {name=CB31 model=cap_mim_m3_1 W=2.7 L=2.7 MF=2 spiceprefix=X}
C {lab_pin.sym} 1020 1020 0 0 {name=l284 lab=bank31}
C {lab_pin.sym} 1020 1080 0 0 {name=l285 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1250 1200 0 0 {name=MS32 W=1.6 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1230 1200 0 0 {name=l286 lab=band2}
C {lab_pin.sym} 1270 1170 0 0 {name=l287 lab=n3}
C {lab_pin.sym} 1270 1230 0 0 {name=l288 lab=bank32}
C {lab_pin.sym} 1270 1200 0 0 {name=l289 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1270 1050 0 0 {name=CB32 model=cap_mim_m3_1 W=2.7 L=2.7 MF=4 spiceprefix=X}
C {lab_pin.sym} 1270 1020 0 0 {name=l290 lab=bank32}
C {lab_pin.sym} 1270 1080 0 0 {name=l291 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1200 0 0 {name=MS33 W=1.6 L=0.15 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1480 1200 0 0 {name=l292 lab=band3}
C {lab_pin.sym} 1520 1170 0 0 {name=l293 lab=n3}
C {lab_pin.sym} 1520 1230 0 0 {name=l294 lab=bank33}
C {lab_pin.sym} 1520 1200 0 0 {name=l295 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1520 1050 0 0 {name=CB33 model=cap_mim_m3_1 W=2.7 L=2.7 MF=8 spiceprefix=X}
C {lab_pin.sym} 1520 1020 0 0 {name=l296 lab=bank33}
C {lab_pin.sym} 1520 1080 0 0 {name=l297 lab=vss}
C {capa.sym} 1800 1050 0 0 {name=cwire_n3 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 1020 0 0 {name=l298 lab=n3}
C {lab_pin.sym} 1800 1080 0 0 {name=l299 lab=vss}
T {Each switch sits between its ring node and its MIM, whose other plate is on vss, so an off unit's
node hangs between a quiet plate and an off switch and the band holds still.} 750 1480 0 0 0.2 0.2 {}
T {enable} -20 1560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1650 0 0 {name=MNE W=20 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 1650 0 0 {name=l300 lab=en}
C {lab_pin.sym} 20 1620 0 0 {name=l301 lab=nen}
C {lab_pin.sym} 20 1680 0 0 {name=l302 lab=vss}
C {lab_pin.sym} 20 1650 0 0 {name=l303 lab=vss}
T {wide, stage 1 keeps its swing} 60 1630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 1650 0 0 {name=MPE W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 230 1650 0 0 {name=l304 lab=en}
C {lab_pin.sym} 270 1680 0 0 {name=l305 lab=n1}
C {lab_pin.sym} 270 1620 0 0 {name=l306 lab=vdd}
C {lab_pin.sym} 270 1650 0 0 {name=l307 lab=vdd}
T {parks the ring with n1 high} 310 1630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1800 0 0 {name=MNE2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 1800 0 0 {name=l308 lab=enb}
C {lab_pin.sym} 520 1770 0 0 {name=l309 lab=n2}
C {lab_pin.sym} 520 1830 0 0 {name=l310 lab=vss}
C {lab_pin.sym} 520 1800 0 0 {name=l311 lab=vss}
T {n2 and n3 held too, for a bias block that is off} 560 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1650 0 0 {name=MPE3 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 1650 0 0 {name=l312 lab=en}
C {lab_pin.sym} 520 1680 0 0 {name=l313 lab=n3}
C {lab_pin.sym} 520 1620 0 0 {name=l314 lab=vdd}
C {lab_pin.sym} 520 1650 0 0 {name=l315 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 750 1350 0 0 {name=MENP W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 730 1350 0 0 {name=l316 lab=en}
C {lab_pin.sym} 770 1380 0 0 {name=l317 lab=enb}
C {lab_pin.sym} 770 1320 0 0 {name=l318 lab=vdd}
C {lab_pin.sym} 770 1350 0 0 {name=l319 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 750 1500 0 0 {name=MENN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 730 1500 0 0 {name=l320 lab=en}
C {lab_pin.sym} 770 1470 0 0 {name=l321 lab=enb}
C {lab_pin.sym} 770 1530 0 0 {name=l322 lab=vss}
C {lab_pin.sym} 770 1500 0 0 {name=l323 lab=vss}
T {output buffer} 730 1560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 1650 0 0 {name=MB1P W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 730 1650 0 0 {name=l324 lab=n2}
C {lab_pin.sym} 770 1680 0 0 {name=l325 lab=nbuf}
C {lab_pin.sym} 770 1620 0 0 {name=l326 lab=vdd}
C {lab_pin.sym} 770 1650 0 0 {name=l327 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 750 1800 0 0 {name=MB1N W=0.75 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 730 1800 0 0 {name=l328 lab=n2}
C {lab_pin.sym} 770 1770 0 0 {name=l329 lab=nbuf}
C {lab_pin.sym} 770 1830 0 0 {name=l330 lab=vss}
C {lab_pin.sym} 770 1800 0 0 {name=l331 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1650 0 0 {name=MB2P W=4.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 1650 0 0 {name=l332 lab=nbuf}
C {lab_pin.sym} 1020 1680 0 0 {name=l333 lab=out}
C {lab_pin.sym} 1020 1620 0 0 {name=l334 lab=vdd}
C {lab_pin.sym} 1020 1650 0 0 {name=l335 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1800 0 0 {name=MB2N W=2.25 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 1800 0 0 {name=l336 lab=nbuf}
C {lab_pin.sym} 1020 1770 0 0 {name=l337 lab=out}
C {lab_pin.sym} 1020 1830 0 0 {name=l338 lab=vss}
C {lab_pin.sym} 1020 1800 0 0 {name=l339 lab=vss}
C {capa.sym} 1250 1650 0 0 {name=cwire_nbuf m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1250 1620 0 0 {name=l340 lab=nbuf}
C {lab_pin.sym} 1250 1680 0 0 {name=l341 lab=vss}
C {capa.sym} 1500 1650 0 0 {name=cwire_out m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 1620 0 0 {name=l342 lab=out}
C {lab_pin.sym} 1500 1680 0 0 {name=l343 lab=vss}
