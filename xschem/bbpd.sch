v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -360 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 -320 0 0 {name=p2 lab=d}
C {opin.sym} -400 -280 0 0 {name=p3 lab=early}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -200 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPCLK1 W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {same as the d buffer} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=clkn}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MNCLK1 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {same as the d buffer} 340 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 0 0 0 {name=l5 lab=clk}
C {lab_pin.sym} 320 0 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 320 -30 0 0 {name=l7 lab=clkn}
C {lab_pin.sym} 320 30 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPCLK2 W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {same as the d buffer} 640 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 0 0 0 {name=l9 lab=clkn}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 620 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 620 30 0 0 {name=l12 lab=clkin}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MNCLK2 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {same as the d buffer} 940 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 0 0 0 {name=l13 lab=clkn}
C {lab_pin.sym} 920 0 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 920 -30 0 0 {name=l15 lab=clkin}
C {lab_pin.sym} 920 30 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPD1 W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {same as the clk buffer} 1240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 0 0 0 {name=l17 lab=d}
C {lab_pin.sym} 1220 0 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 1220 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1220 30 0 0 {name=l20 lab=dn}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MND1 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {same as the clk buffer} 1540 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 0 0 0 {name=l21 lab=d}
C {lab_pin.sym} 1520 0 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1520 -30 0 0 {name=l23 lab=dn}
C {lab_pin.sym} 1520 30 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPD2 W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {same as the clk buffer} 40 140 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 200 0 0 {name=l25 lab=dn}
C {lab_pin.sym} 20 200 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 20 170 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 230 0 0 {name=l28 lab=din}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MND2 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {same as the clk buffer} 340 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 200 0 0 {name=l29 lab=dn}
C {lab_pin.sym} 320 200 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 320 170 0 0 {name=l31 lab=din}
C {lab_pin.sym} 320 230 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MPCLK3 W=2.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {drives tail and precharge} 640 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 200 0 0 {name=l33 lab=clkn}
C {lab_pin.sym} 620 200 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 620 170 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 620 230 0 0 {name=l36 lab=clkeval}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MNCLK3 W=1.3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {drives tail and precharge} 940 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 200 0 0 {name=l37 lab=clkn}
C {lab_pin.sym} 920 200 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 920 170 0 0 {name=l39 lab=clkeval}
C {lab_pin.sym} 920 230 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=MPDUMMY W=2.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {balances the clkn load} 1240 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 200 0 0 {name=l41 lab=dn}
C {lab_pin.sym} 1220 200 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 1220 170 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1220 230 0 0 {name=l44 lab=dspare}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MNDUMMY W=1.3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {balances the clkn load} 1540 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 200 0 0 {name=l45 lab=dn}
C {lab_pin.sym} 1520 200 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1520 170 0 0 {name=l47 lab=dspare}
C {lab_pin.sym} 1520 230 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MTAIL W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {on before the input ramps} 40 340 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 400 0 0 {name=l49 lab=clkeval}
C {lab_pin.sym} 20 400 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 20 370 0 0 {name=l51 lab=tail}
C {lab_pin.sym} 20 430 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MINP W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {input pair} 340 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 400 0 0 {name=l53 lab=din}
C {lab_pin.sym} 320 400 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 320 370 0 0 {name=l55 lab=xp}
C {lab_pin.sym} 320 430 0 0 {name=l56 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MINN W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {input pair} 640 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 400 0 0 {name=l57 lab=clkin}
C {lab_pin.sym} 620 400 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 620 370 0 0 {name=l59 lab=xn}
C {lab_pin.sym} 620 430 0 0 {name=l60 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=MLATNP W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {regeneration} 940 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 400 0 0 {name=l61 lab=outn}
C {lab_pin.sym} 920 400 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 920 370 0 0 {name=l63 lab=outp}
C {lab_pin.sym} 920 430 0 0 {name=l64 lab=xp}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MLATNN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {regeneration} 1240 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 400 0 0 {name=l65 lab=outp}
C {lab_pin.sym} 1220 400 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 1220 370 0 0 {name=l67 lab=outn}
C {lab_pin.sym} 1220 430 0 0 {name=l68 lab=xn}
C {sky130_fd_pr/pfet_01v8.sym} 1500 400 0 0 {name=MLATPP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {regeneration} 1540 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 400 0 0 {name=l69 lab=outn}
C {lab_pin.sym} 1520 400 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 1520 370 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1520 430 0 0 {name=l72 lab=outp}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MLATPN W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {regeneration} 40 540 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 600 0 0 {name=l73 lab=outp}
C {lab_pin.sym} 20 600 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 20 570 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 20 630 0 0 {name=l76 lab=outn}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=MPREP W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {precharge in half a period} 340 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 600 0 0 {name=l77 lab=clkeval}
C {lab_pin.sym} 320 600 0 0 {name=l78 lab=vdd}
C {lab_pin.sym} 320 570 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 320 630 0 0 {name=l80 lab=outp}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MPREN W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {precharge in half a period} 640 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 600 0 0 {name=l81 lab=clkeval}
C {lab_pin.sym} 620 600 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 620 570 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 620 630 0 0 {name=l84 lab=outn}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=MPREXP W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {clears xp between decisions} 940 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 600 0 0 {name=l85 lab=clkeval}
C {lab_pin.sym} 920 600 0 0 {name=l86 lab=vdd}
C {lab_pin.sym} 920 570 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 920 630 0 0 {name=l88 lab=xp}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MPREXN W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {clears xn between decisions} 1240 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 600 0 0 {name=l89 lab=clkeval}
C {lab_pin.sym} 1220 600 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 1220 570 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1220 630 0 0 {name=l92 lab=xn}
C {sky130_fd_pr/pfet_01v8.sym} 1500 600 0 0 {name=MPSETA W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {keeps latch state off outp} 1540 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 600 0 0 {name=l93 lab=outp}
C {lab_pin.sym} 1520 600 0 0 {name=l94 lab=vdd}
C {lab_pin.sym} 1520 570 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 1520 630 0 0 {name=l96 lab=seta}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MNSETA W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {keeps latch state off outp} 40 740 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 800 0 0 {name=l97 lab=outp}
C {lab_pin.sym} 20 800 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 20 770 0 0 {name=l99 lab=seta}
C {lab_pin.sym} 20 830 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 800 0 0 {name=MPSETB W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {keeps latch state off outp} 340 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 800 0 0 {name=l101 lab=seta}
C {lab_pin.sym} 320 800 0 0 {name=l102 lab=vdd}
C {lab_pin.sym} 320 770 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 320 830 0 0 {name=l104 lab=setb}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=MNSETB W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {keeps latch state off outp} 640 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 800 0 0 {name=l105 lab=seta}
C {lab_pin.sym} 620 800 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 620 770 0 0 {name=l107 lab=setb}
C {lab_pin.sym} 620 830 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 800 0 0 {name=MPRESETA W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {keeps latch state off outn} 940 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 800 0 0 {name=l109 lab=outn}
C {lab_pin.sym} 920 800 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} 920 770 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 920 830 0 0 {name=l112 lab=reseta}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=MNRESETA W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {keeps latch state off outn} 1240 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 800 0 0 {name=l113 lab=outn}
C {lab_pin.sym} 1220 800 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 1220 770 0 0 {name=l115 lab=reseta}
C {lab_pin.sym} 1220 830 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 800 0 0 {name=MPRESETB W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {keeps latch state off outn} 1540 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 800 0 0 {name=l117 lab=reseta}
C {lab_pin.sym} 1520 800 0 0 {name=l118 lab=vdd}
C {lab_pin.sym} 1520 770 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 1520 830 0 0 {name=l120 lab=resetb}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MNRESETB W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {keeps latch state off outn} 40 940 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 1000 0 0 {name=l121 lab=reseta}
C {lab_pin.sym} 20 1000 0 0 {name=l122 lab=vss}
C {lab_pin.sym} 20 970 0 0 {name=l123 lab=resetb}
C {lab_pin.sym} 20 1030 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 1000 0 0 {name=MSRP1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum latch} 340 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 1000 0 0 {name=l125 lab=setb}
C {lab_pin.sym} 320 1000 0 0 {name=l126 lab=vdd}
C {lab_pin.sym} 320 970 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 320 1030 0 0 {name=l128 lab=early}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=MSRP2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum latch} 640 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 1000 0 0 {name=l129 lab=earlyb}
C {lab_pin.sym} 620 1000 0 0 {name=l130 lab=vdd}
C {lab_pin.sym} 620 970 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 620 1030 0 0 {name=l132 lab=early}
C {sky130_fd_pr/nfet_01v8.sym} 900 1000 0 0 {name=MSRN1 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum latch} 940 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 1000 0 0 {name=l133 lab=setb}
C {lab_pin.sym} 920 1000 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 920 970 0 0 {name=l135 lab=early}
C {lab_pin.sym} 920 1030 0 0 {name=l136 lab=sp}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=MSRN2 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum latch} 1240 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 1000 0 0 {name=l137 lab=earlyb}
C {lab_pin.sym} 1220 1000 0 0 {name=l138 lab=vss}
C {lab_pin.sym} 1220 970 0 0 {name=l139 lab=sp}
C {lab_pin.sym} 1220 1030 0 0 {name=l140 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1000 0 0 {name=MSRP3 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum latch} 1540 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 1000 0 0 {name=l141 lab=resetb}
C {lab_pin.sym} 1520 1000 0 0 {name=l142 lab=vdd}
C {lab_pin.sym} 1520 970 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 1520 1030 0 0 {name=l144 lab=earlyb}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MSRP4 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum latch} 40 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 1200 0 0 {name=l145 lab=early}
C {lab_pin.sym} 20 1200 0 0 {name=l146 lab=vdd}
C {lab_pin.sym} 20 1170 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 20 1230 0 0 {name=l148 lab=earlyb}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=MSRN3 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum latch} 340 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 1200 0 0 {name=l149 lab=resetb}
C {lab_pin.sym} 320 1200 0 0 {name=l150 lab=vss}
C {lab_pin.sym} 320 1170 0 0 {name=l151 lab=earlyb}
C {lab_pin.sym} 320 1230 0 0 {name=l152 lab=sn}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=MSRN4 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum latch} 640 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 1200 0 0 {name=l153 lab=early}
C {lab_pin.sym} 620 1200 0 0 {name=l154 lab=vss}
C {lab_pin.sym} 620 1170 0 0 {name=l155 lab=sn}
C {lab_pin.sym} 620 1230 0 0 {name=l156 lab=vss}
C {capa.sym} 900 1200 0 0 {name=Cwire_clkin m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 1170 0 0 {name=l157 lab=clkin}
C {lab_pin.sym} 900 1230 0 0 {name=l158 lab=vss}
C {capa.sym} 1200 1200 0 0 {name=Cwire_din m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 1170 0 0 {name=l159 lab=din}
C {lab_pin.sym} 1200 1230 0 0 {name=l160 lab=vss}
C {capa.sym} 1500 1200 0 0 {name=Cwire_clkeval m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 1170 0 0 {name=l161 lab=clkeval}
C {lab_pin.sym} 1500 1230 0 0 {name=l162 lab=vss}
C {capa.sym} 0 1400 0 0 {name=Cwire_outp m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1370 0 0 {name=l163 lab=outp}
C {lab_pin.sym} 0 1430 0 0 {name=l164 lab=vss}
C {capa.sym} 300 1400 0 0 {name=Cwire_outn m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 1370 0 0 {name=l165 lab=outn}
C {lab_pin.sym} 300 1430 0 0 {name=l166 lab=vss}
C {capa.sym} 600 1400 0 0 {name=Cwire_early m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 1370 0 0 {name=l167 lab=early}
C {lab_pin.sym} 600 1430 0 0 {name=l168 lab=vss}
C {capa.sym} 900 1400 0 0 {name=Cwire_earlyb m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 1370 0 0 {name=l169 lab=earlyb}
C {lab_pin.sym} 900 1430 0 0 {name=l170 lab=vss}
