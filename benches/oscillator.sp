oscillator: tuning curves of the 16 vco bands across 0.4 to 1.3 V and the tracking factor's reach, fed by the bias block

* Every copy takes ivco, vhold and vref from its own bias block, as in clamod_top. Band 0 carries
* every block that sits on vco_out in the loop (as benches/outbuf.sp places them); those cost about
* 300 transistors, so the other bands drive a 20 fF inverter, and a twin of band 0 on that inverter
* shows how little the difference moves the ring (load_shift_pct).
* One supply feeds every block through ammeters, so each vco's power is its own and the supply runs
* move every block together.
* vtrack reaches each copy from its own vhold through 20 kohm onto 10 pF, for hold's park switch and
* the track cell's capacitor. Vtrk offsets it by -0.3 and +0.3 V in two runs after the staircase.

.include "$ROOT/spice/divider.spice"
.include "$ROOT/spice/mon_div16.spice"
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

* vctrl staircase, 0.1 V a step and 16 ns a level (the first 20 ns). The ring's frequency overshoots
* a step by about a fifth and settles within 1% of it in about 8 ns, so the post script reads the last
* 8 ns of each level.
* vctrl reaches each copy through 2 kohm and the loop filter's 0.2 pF.
Vstair stair 0 PWL(0 0.4 2e-08 0.4 2.001e-08 0.5 3.6e-08 0.5 3.601e-08 0.6 5.2e-08 0.6 5.201e-08 0.7 6.8e-08 0.7 6.801e-08 0.8 8.4e-08 0.8 8.401e-08 0.9 1e-07 0.9 1.0001e-07 1.0 1.16e-07 1.0 1.1601e-07 1.1 1.32e-07 1.1 1.3201e-07 1.2 1.48e-07 1.2 1.4801e-07 1.3)

Vsup vsup 0 {vdd}
Vbias vddb vsup 0
Vload vddl vsup 0

* en rises at 2 ns so that every ring starts from its parked state; the bias blocks run from the start.
* Band 0 has its own, so that its loaded copy can rest in the runs after the staircase.
Ven enp 0 PWL(0 0 2n 0 2.1n {vdd})
Ren enp en 1k
Ven0 en0p 0 PWL(0 0 2n 0 2.1n {vdd})
Ren0 en0p en0 1k

* band 0 with the real loads
Vdd0 vdd0 vsup 0
Rf0 stair vctrl0 2k
Cf0 vctrl0 0 0.2p
xbias0 vddb icp0 iota0 ivcob0 itrkb0 vhold0 vref0 vddb 0 bias
xitrkb0_load itrkb0 itrkb0 vddb vddb sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xlcp0 icp0 icp0 vddb vddb sky130_fd_pr__pfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
xlota0 iota0 iota0 vddb vddb sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.073 nrs=0.073 sa=0 sb=0 sd=0
cvhold0 vhold0 0 10f
Vivco0 ivco0 ivcob0 0
Vtrk0 trk0 vhold0 0
Rtrk0 trk0 vtrack0 20k
Ctrk0 vtrack0 0 10p
Xvco0 vctrl0 vhold0 vref0 vtrack0 0 0 0 0 en0 ivco0 out0 vdd0 0 vco
xdivider0 out0 0 0 vddl 0 mod1_0 vddl 0 divider
xretime0 mod1_0 out0 div_clk0 vddl 0 retime_ff
xmon0 out0 mon_clk0 vddl 0 mon_div16
xdiv_l0 div_clk0 0 0 vddl vddl div_clk_l0 sky130_fd_sc_hd__buf_1
cdiv_clk0 div_clk0 0 5f
cdiv_l0 div_clk_l0 0 5f
cmon0 mon_clk0 0 2f
xoutbuf0 out0 clk_out0 vddl 0 outbuf
cclk_out0 clk_out0 0 100f

Vdd1 vdd1 vsup 0
Rf1 stair vctrl1 2k
Cf1 vctrl1 0 0.2p
xbias1 vddb icp1 iota1 ivcob1 itrkb1 vhold1 vref1 vddb 0 bias
xitrkb1_load itrkb1 itrkb1 vddb vddb sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xlcp1 icp1 icp1 vddb vddb sky130_fd_pr__pfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
xlota1 iota1 iota1 vddb vddb sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.073 nrs=0.073 sa=0 sb=0 sd=0
cvhold1 vhold1 0 10f
Vivco1 ivco1 ivcob1 0
Vtrk1 trk1 vhold1 0
Rtrk1 trk1 vtrack1 20k
Ctrk1 vtrack1 0 10p
Xvco1 vctrl1 vhold1 vref1 vtrack1 vsup 0 0 0 en ivco1 out1 vdd1 0 vco
XLP1 load1 out1 vddl vddl sky130_fd_pr__pfet_01v8 W=7 L=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.041 nrs=0.041
XLN1 load1 out1 0 0 sky130_fd_pr__nfet_01v8 W=3.5 L=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.083 nrs=0.083
Cload1 load1 0 2f

Vdd2 vdd2 vsup 0
Rf2 stair vctrl2 2k
Cf2 vctrl2 0 0.2p
xbias2 vddb icp2 iota2 ivcob2 itrkb2 vhold2 vref2 vddb 0 bias
xitrkb2_load itrkb2 itrkb2 vddb vddb sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xlcp2 icp2 icp2 vddb vddb sky130_fd_pr__pfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
xlota2 iota2 iota2 vddb vddb sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.073 nrs=0.073 sa=0 sb=0 sd=0
cvhold2 vhold2 0 10f
Vivco2 ivco2 ivcob2 0
Vtrk2 trk2 vhold2 0
Rtrk2 trk2 vtrack2 20k
Ctrk2 vtrack2 0 10p
Xvco2 vctrl2 vhold2 vref2 vtrack2 0 vsup 0 0 en ivco2 out2 vdd2 0 vco
XLP2 load2 out2 vddl vddl sky130_fd_pr__pfet_01v8 W=7 L=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.041 nrs=0.041
XLN2 load2 out2 0 0 sky130_fd_pr__nfet_01v8 W=3.5 L=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.083 nrs=0.083
Cload2 load2 0 2f

Vdd3 vdd3 vsup 0
Rf3 stair vctrl3 2k
Cf3 vctrl3 0 0.2p
xbias3 vddb icp3 iota3 ivcob3 itrkb3 vhold3 vref3 vddb 0 bias
xitrkb3_load itrkb3 itrkb3 vddb vddb sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xlcp3 icp3 icp3 vddb vddb sky130_fd_pr__pfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
xlota3 iota3 iota3 vddb vddb sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.073 nrs=0.073 sa=0 sb=0 sd=0
cvhold3 vhold3 0 10f
Vivco3 ivco3 ivcob3 0
Vtrk3 trk3 vhold3 0
Rtrk3 trk3 vtrack3 20k
Ctrk3 vtrack3 0 10p
Xvco3 vctrl3 vhold3 vref3 vtrack3 vsup vsup 0 0 en ivco3 out3 vdd3 0 vco
XLP3 load3 out3 vddl vddl sky130_fd_pr__pfet_01v8 W=7 L=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.041 nrs=0.041
XLN3 load3 out3 0 0 sky130_fd_pr__nfet_01v8 W=3.5 L=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.083 nrs=0.083
Cload3 load3 0 2f

Vdd4 vdd4 vsup 0
Rf4 stair vctrl4 2k
Cf4 vctrl4 0 0.2p
xbias4 vddb icp4 iota4 ivcob4 itrkb4 vhold4 vref4 vddb 0 bias
xitrkb4_load itrkb4 itrkb4 vddb vddb sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xlcp4 icp4 icp4 vddb vddb sky130_fd_pr__pfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
xlota4 iota4 iota4 vddb vddb sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.073 nrs=0.073 sa=0 sb=0 sd=0
cvhold4 vhold4 0 10f
Vivco4 ivco4 ivcob4 0
Vtrk4 trk4 vhold4 0
Rtrk4 trk4 vtrack4 20k
Ctrk4 vtrack4 0 10p
Xvco4 vctrl4 vhold4 vref4 vtrack4 0 0 vsup 0 en ivco4 out4 vdd4 0 vco
XLP4 load4 out4 vddl vddl sky130_fd_pr__pfet_01v8 W=7 L=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.041 nrs=0.041
XLN4 load4 out4 0 0 sky130_fd_pr__nfet_01v8 W=3.5 L=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.083 nrs=0.083
Cload4 load4 0 2f

Vdd5 vdd5 vsup 0
Rf5 stair vctrl5 2k
Cf5 vctrl5 0 0.2p
xbias5 vddb icp5 iota5 ivcob5 itrkb5 vhold5 vref5 vddb 0 bias
xitrkb5_load itrkb5 itrkb5 vddb vddb sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xlcp5 icp5 icp5 vddb vddb sky130_fd_pr__pfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
xlota5 iota5 iota5 vddb vddb sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.073 nrs=0.073 sa=0 sb=0 sd=0
cvhold5 vhold5 0 10f
Vivco5 ivco5 ivcob5 0
Vtrk5 trk5 vhold5 0
Rtrk5 trk5 vtrack5 20k
Ctrk5 vtrack5 0 10p
Xvco5 vctrl5 vhold5 vref5 vtrack5 vsup 0 vsup 0 en ivco5 out5 vdd5 0 vco
XLP5 load5 out5 vddl vddl sky130_fd_pr__pfet_01v8 W=7 L=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.041 nrs=0.041
XLN5 load5 out5 0 0 sky130_fd_pr__nfet_01v8 W=3.5 L=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.083 nrs=0.083
Cload5 load5 0 2f

Vdd6 vdd6 vsup 0
Rf6 stair vctrl6 2k
Cf6 vctrl6 0 0.2p
xbias6 vddb icp6 iota6 ivcob6 itrkb6 vhold6 vref6 vddb 0 bias
xitrkb6_load itrkb6 itrkb6 vddb vddb sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xlcp6 icp6 icp6 vddb vddb sky130_fd_pr__pfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
xlota6 iota6 iota6 vddb vddb sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.073 nrs=0.073 sa=0 sb=0 sd=0
cvhold6 vhold6 0 10f
Vivco6 ivco6 ivcob6 0
Vtrk6 trk6 vhold6 0
Rtrk6 trk6 vtrack6 20k
Ctrk6 vtrack6 0 10p
Xvco6 vctrl6 vhold6 vref6 vtrack6 0 vsup vsup 0 en ivco6 out6 vdd6 0 vco
XLP6 load6 out6 vddl vddl sky130_fd_pr__pfet_01v8 W=7 L=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.041 nrs=0.041
XLN6 load6 out6 0 0 sky130_fd_pr__nfet_01v8 W=3.5 L=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.083 nrs=0.083
Cload6 load6 0 2f

Vdd7 vdd7 vsup 0
Rf7 stair vctrl7 2k
Cf7 vctrl7 0 0.2p
xbias7 vddb icp7 iota7 ivcob7 itrkb7 vhold7 vref7 vddb 0 bias
xitrkb7_load itrkb7 itrkb7 vddb vddb sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xlcp7 icp7 icp7 vddb vddb sky130_fd_pr__pfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
xlota7 iota7 iota7 vddb vddb sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.073 nrs=0.073 sa=0 sb=0 sd=0
cvhold7 vhold7 0 10f
Vivco7 ivco7 ivcob7 0
Vtrk7 trk7 vhold7 0
Rtrk7 trk7 vtrack7 20k
Ctrk7 vtrack7 0 10p
Xvco7 vctrl7 vhold7 vref7 vtrack7 vsup vsup vsup 0 en ivco7 out7 vdd7 0 vco
XLP7 load7 out7 vddl vddl sky130_fd_pr__pfet_01v8 W=7 L=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.041 nrs=0.041
XLN7 load7 out7 0 0 sky130_fd_pr__nfet_01v8 W=3.5 L=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.083 nrs=0.083
Cload7 load7 0 2f

Vdd8 vdd8 vsup 0
Rf8 stair vctrl8 2k
Cf8 vctrl8 0 0.2p
xbias8 vddb icp8 iota8 ivcob8 itrkb8 vhold8 vref8 vddb 0 bias
xitrkb8_load itrkb8 itrkb8 vddb vddb sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xlcp8 icp8 icp8 vddb vddb sky130_fd_pr__pfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
xlota8 iota8 iota8 vddb vddb sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.073 nrs=0.073 sa=0 sb=0 sd=0
cvhold8 vhold8 0 10f
Vivco8 ivco8 ivcob8 0
Vtrk8 trk8 vhold8 0
Rtrk8 trk8 vtrack8 20k
Ctrk8 vtrack8 0 10p
Xvco8 vctrl8 vhold8 vref8 vtrack8 0 0 0 vsup en ivco8 out8 vdd8 0 vco
XLP8 load8 out8 vddl vddl sky130_fd_pr__pfet_01v8 W=7 L=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.041 nrs=0.041
XLN8 load8 out8 0 0 sky130_fd_pr__nfet_01v8 W=3.5 L=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.083 nrs=0.083
Cload8 load8 0 2f

Vdd9 vdd9 vsup 0
Rf9 stair vctrl9 2k
Cf9 vctrl9 0 0.2p
xbias9 vddb icp9 iota9 ivcob9 itrkb9 vhold9 vref9 vddb 0 bias
xitrkb9_load itrkb9 itrkb9 vddb vddb sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xlcp9 icp9 icp9 vddb vddb sky130_fd_pr__pfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
xlota9 iota9 iota9 vddb vddb sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.073 nrs=0.073 sa=0 sb=0 sd=0
cvhold9 vhold9 0 10f
Vivco9 ivco9 ivcob9 0
Vtrk9 trk9 vhold9 0
Rtrk9 trk9 vtrack9 20k
Ctrk9 vtrack9 0 10p
Xvco9 vctrl9 vhold9 vref9 vtrack9 vsup 0 0 vsup en ivco9 out9 vdd9 0 vco
XLP9 load9 out9 vddl vddl sky130_fd_pr__pfet_01v8 W=7 L=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.041 nrs=0.041
XLN9 load9 out9 0 0 sky130_fd_pr__nfet_01v8 W=3.5 L=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.083 nrs=0.083
Cload9 load9 0 2f

Vdd10 vdd10 vsup 0
Rf10 stair vctrl10 2k
Cf10 vctrl10 0 0.2p
xbias10 vddb icp10 iota10 ivcob10 itrkb10 vhold10 vref10 vddb 0 bias
xitrkb10_load itrkb10 itrkb10 vddb vddb sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xlcp10 icp10 icp10 vddb vddb sky130_fd_pr__pfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
xlota10 iota10 iota10 vddb vddb sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.073 nrs=0.073 sa=0 sb=0 sd=0
cvhold10 vhold10 0 10f
Vivco10 ivco10 ivcob10 0
Vtrk10 trk10 vhold10 0
Rtrk10 trk10 vtrack10 20k
Ctrk10 vtrack10 0 10p
Xvco10 vctrl10 vhold10 vref10 vtrack10 0 vsup 0 vsup en ivco10 out10 vdd10 0 vco
XLP10 load10 out10 vddl vddl sky130_fd_pr__pfet_01v8 W=7 L=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.041 nrs=0.041
XLN10 load10 out10 0 0 sky130_fd_pr__nfet_01v8 W=3.5 L=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.083 nrs=0.083
Cload10 load10 0 2f

Vdd11 vdd11 vsup 0
Rf11 stair vctrl11 2k
Cf11 vctrl11 0 0.2p
xbias11 vddb icp11 iota11 ivcob11 itrkb11 vhold11 vref11 vddb 0 bias
xitrkb11_load itrkb11 itrkb11 vddb vddb sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xlcp11 icp11 icp11 vddb vddb sky130_fd_pr__pfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
xlota11 iota11 iota11 vddb vddb sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.073 nrs=0.073 sa=0 sb=0 sd=0
cvhold11 vhold11 0 10f
Vivco11 ivco11 ivcob11 0
Vtrk11 trk11 vhold11 0
Rtrk11 trk11 vtrack11 20k
Ctrk11 vtrack11 0 10p
Xvco11 vctrl11 vhold11 vref11 vtrack11 vsup vsup 0 vsup en ivco11 out11 vdd11 0 vco
XLP11 load11 out11 vddl vddl sky130_fd_pr__pfet_01v8 W=7 L=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.041 nrs=0.041
XLN11 load11 out11 0 0 sky130_fd_pr__nfet_01v8 W=3.5 L=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.083 nrs=0.083
Cload11 load11 0 2f

Vdd12 vdd12 vsup 0
Rf12 stair vctrl12 2k
Cf12 vctrl12 0 0.2p
xbias12 vddb icp12 iota12 ivcob12 itrkb12 vhold12 vref12 vddb 0 bias
xitrkb12_load itrkb12 itrkb12 vddb vddb sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xlcp12 icp12 icp12 vddb vddb sky130_fd_pr__pfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
xlota12 iota12 iota12 vddb vddb sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.073 nrs=0.073 sa=0 sb=0 sd=0
cvhold12 vhold12 0 10f
Vivco12 ivco12 ivcob12 0
Vtrk12 trk12 vhold12 0
Rtrk12 trk12 vtrack12 20k
Ctrk12 vtrack12 0 10p
Xvco12 vctrl12 vhold12 vref12 vtrack12 0 0 vsup vsup en ivco12 out12 vdd12 0 vco
XLP12 load12 out12 vddl vddl sky130_fd_pr__pfet_01v8 W=7 L=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.041 nrs=0.041
XLN12 load12 out12 0 0 sky130_fd_pr__nfet_01v8 W=3.5 L=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.083 nrs=0.083
Cload12 load12 0 2f

Vdd13 vdd13 vsup 0
Rf13 stair vctrl13 2k
Cf13 vctrl13 0 0.2p
xbias13 vddb icp13 iota13 ivcob13 itrkb13 vhold13 vref13 vddb 0 bias
xitrkb13_load itrkb13 itrkb13 vddb vddb sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xlcp13 icp13 icp13 vddb vddb sky130_fd_pr__pfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
xlota13 iota13 iota13 vddb vddb sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.073 nrs=0.073 sa=0 sb=0 sd=0
cvhold13 vhold13 0 10f
Vivco13 ivco13 ivcob13 0
Vtrk13 trk13 vhold13 0
Rtrk13 trk13 vtrack13 20k
Ctrk13 vtrack13 0 10p
Xvco13 vctrl13 vhold13 vref13 vtrack13 vsup 0 vsup vsup en ivco13 out13 vdd13 0 vco
XLP13 load13 out13 vddl vddl sky130_fd_pr__pfet_01v8 W=7 L=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.041 nrs=0.041
XLN13 load13 out13 0 0 sky130_fd_pr__nfet_01v8 W=3.5 L=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.083 nrs=0.083
Cload13 load13 0 2f

Vdd14 vdd14 vsup 0
Rf14 stair vctrl14 2k
Cf14 vctrl14 0 0.2p
xbias14 vddb icp14 iota14 ivcob14 itrkb14 vhold14 vref14 vddb 0 bias
xitrkb14_load itrkb14 itrkb14 vddb vddb sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xlcp14 icp14 icp14 vddb vddb sky130_fd_pr__pfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
xlota14 iota14 iota14 vddb vddb sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.073 nrs=0.073 sa=0 sb=0 sd=0
cvhold14 vhold14 0 10f
Vivco14 ivco14 ivcob14 0
Vtrk14 trk14 vhold14 0
Rtrk14 trk14 vtrack14 20k
Ctrk14 vtrack14 0 10p
Xvco14 vctrl14 vhold14 vref14 vtrack14 0 vsup vsup vsup en ivco14 out14 vdd14 0 vco
XLP14 load14 out14 vddl vddl sky130_fd_pr__pfet_01v8 W=7 L=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.041 nrs=0.041
XLN14 load14 out14 0 0 sky130_fd_pr__nfet_01v8 W=3.5 L=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.083 nrs=0.083
Cload14 load14 0 2f

Vdd15 vdd15 vsup 0
Rf15 stair vctrl15 2k
Cf15 vctrl15 0 0.2p
xbias15 vddb icp15 iota15 ivcob15 itrkb15 vhold15 vref15 vddb 0 bias
xitrkb15_load itrkb15 itrkb15 vddb vddb sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xlcp15 icp15 icp15 vddb vddb sky130_fd_pr__pfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
xlota15 iota15 iota15 vddb vddb sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.073 nrs=0.073 sa=0 sb=0 sd=0
cvhold15 vhold15 0 10f
Vivco15 ivco15 ivcob15 0
Vtrk15 trk15 vhold15 0
Rtrk15 trk15 vtrack15 20k
Ctrk15 vtrack15 0 10p
Xvco15 vctrl15 vhold15 vref15 vtrack15 vsup vsup vsup vsup en ivco15 out15 vdd15 0 vco
XLP15 load15 out15 vddl vddl sky130_fd_pr__pfet_01v8 W=7 L=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.041 nrs=0.041
XLN15 load15 out15 0 0 sky130_fd_pr__nfet_01v8 W=3.5 L=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.083 nrs=0.083
Cload15 load15 0 2f

* twin of band 0 on the light load
Vddlight vddlight vsup 0
xbiaslight vddb icplight iotalight ivcoblight itrkblight vholdlight vreflight vddb 0 bias
xitrkblight_load itrkblight itrkblight vddb vddb sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xlcplight icplight icplight vddb vddb sky130_fd_pr__pfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
xlotalight iotalight iotalight vddb vddb sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.073 nrs=0.073 sa=0 sb=0 sd=0
cvholdlight vholdlight 0 10f
Vivcolight ivcolight ivcoblight 0
Vtrklight trklight vholdlight 0
Rtrklight trklight vtracklight 20k
Ctrklight vtracklight 0 10p
Xvcolight vctrl0 vholdlight vreflight vtracklight 0 0 0 0 en ivcolight outlight vddlight 0 vco
XLPlight loadlight outlight vddl vddl sky130_fd_pr__pfet_01v8 W=7 L=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.041 nrs=0.041
XLNlight loadlight outlight 0 0 sky130_fd_pr__nfet_01v8 W=3.5 L=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.083 nrs=0.083
Cloadlight loadlight 0 2f

* disabled vco and bias block, band 0: out must stay low
Vddoff vddoff vsup 0
xbiasoff 0 icpoff iotaoff ivcoboff itrkboff vholdoff vrefoff vddb 0 bias
xitrkboff_load itrkboff itrkboff vddb vddb sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xlcpoff icpoff icpoff vddb vddb sky130_fd_pr__pfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
xlotaoff iotaoff iotaoff vddb vddb sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.073 nrs=0.073 sa=0 sb=0 sd=0
cvholdoff vholdoff 0 10f
Vivcooff ivcooff ivcoboff 0
Vtrkoff trkoff vholdoff 0
Rtrkoff trkoff vtrackoff 20k
Ctrkoff vtrackoff 0 10p
Xvcooff vctrl0 vholdoff vrefoff vtrackoff 0 0 0 0 0 ivcooff outoff vddoff 0 vco

.save v(stair) v(vctrl0) v(vsup) v(vhold0) v(vtrack0) i(vivco0) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(out8) v(out9) v(out10) v(out11) v(out12) v(out13) v(out14) v(out15) i(vdd0) i(vdd1) i(vdd2) i(vdd3) i(vdd4) i(vdd5) i(vdd6) i(vdd7) i(vdd8) i(vdd9) i(vdd10) i(vdd11) i(vdd12) i(vdd13) i(vdd14) i(vdd15) v(outlight) v(outoff)

* 20 ps steps keep 50 a cycle up to 1 GHz, and 40 at band 0's top at ss and -40 C
.control
set num_threads=1
option method=trap
option klu
set wr_singlescale
set wr_vecnames

* staircase at the corner
tran 5p 1.64e-07 0 20p
wrdata tuning.txt v(stair) v(vctrl0) v(vsup) v(vhold0) v(vtrack0) i(vivco0) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(out8) v(out9) v(out10) v(out11) v(out12) v(out13) v(out14) v(out15) i(vdd0) i(vdd1) i(vdd2) i(vdd3) i(vdd4) i(vdd5) i(vdd6) i(vdd7) i(vdd8) i(vdd9) i(vdd10) i(vdd11) i(vdd12) i(vdd13) i(vdd14) i(vdd15) v(outlight) v(outoff)

* The runs below hold vctrl at the bias block's vhold, as hold does in the chip. Band 0's loaded copy
* rests, since its loads cost as much as ten copies, and its light twin stands for band 0.
let measured = v(vsup)[0]
set corner = $&measured
let measured = v(vhold0)[0] / v(vsup)[0]
set ratio = $&measured
set corner_temp = $temp
alter @ven0[pwl] = [ 0 0 1e-6 0 ]
let hold = $ratio * $corner
alter @vstair[pwl] = [ 0 $&hold 1e-6 $&hold ]

* tracking factor at both ends of its range
* The runs at vhold stop at 20 ns, 18 ns after en, and the post script reads them from 10 ns.
* The low end keeps 24 ns, because its slowest ring runs near 220 MHz at tt and each window
* must hold two rising edges.
foreach offset -0.3 0.3
  foreach copy 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 light
    alter vtrk$copy dc = $offset
  end
  let stop = 2e-08
  if $offset < 0
    let stop = 2.4e-08
  end
  tran 5p $&stop 0 20p
  wrdata track_{$offset}.txt v(stair) v(vctrl0) v(vsup) v(vhold0) v(vtrack0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(out8) v(out9) v(out10) v(out11) v(out12) v(out13) v(out14) v(out15) v(outlight)
end
foreach copy 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 light
  alter vtrk$copy dc = 0
end

* supply at both ends of its range, at the corner temperature; the corner's own end is the staircase
foreach volts 1.71 1.89
  let apart = abs($volts - $corner)
  if apart > 1e-3
    alter vsup dc = $volts
    alter @ven[pwl] = [ 0 0 2n 0 2.1n $volts ]
    let hold = $ratio * $volts
    alter @vstair[pwl] = [ 0 $&hold 1e-6 $&hold ]
    tran 5p 2e-08 0 20p
    wrdata supply_{$volts}.txt v(stair) v(vctrl0) v(vsup) v(vhold0) v(vtrack0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(out8) v(out9) v(out10) v(out11) v(out12) v(out13) v(out14) v(out15) v(outlight)
  end
end
alter vsup dc = $corner
alter @ven[pwl] = [ 0 0 2n 0 2.1n $corner ]
let hold = $ratio * $corner
alter @vstair[pwl] = [ 0 $&hold 1e-6 $&hold ]

* temperature at both ends of its range, at the corner supply
foreach celsius -40 125
  let apart = abs($celsius - $corner_temp)
  if apart > 0.5
    option temp=$celsius
    tran 5p 2e-08 0 20p
    wrdata temp_{$celsius}.txt v(stair) v(vctrl0) v(vsup) v(vhold0) v(vtrack0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(out8) v(out9) v(out10) v(out11) v(out12) v(out13) v(out14) v(out15) v(outlight)
  end
end
rusage
.endc
.end
