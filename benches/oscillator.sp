oscillator: tuning curves of the 16 vco bands across 0.4 to 1.3 V

* vctrl staircase, 0.1 V a step, each step held 16 ns
Vstair stair 0 PWL(0 0.4 1.55e-08 0.4 1.6e-08 0.5 3.15e-08 0.5 3.2e-08 0.6 4.75e-08 0.6 4.8e-08 0.7 6.35e-08 0.7 6.4e-08 0.8 7.95e-08 0.8 8e-08 0.9 9.55e-08 0.9 9.6e-08 1.0 1.115e-07 1.0 1.12e-07 1.1 1.275e-07 1.1 1.28e-07 1.2 1.435e-07 1.2 1.44e-07 1.3)

* en rises at 2 ns so that every ring starts from its parked state
Ven enp 0 PWL(0 0 2n 0 2.1n {vdd})
Ren enp en 1k
Vload vddl 0 {vdd}

* One vco per band, each on its own supply. vctrl reaches each through 5 kohm and 0.2 pF,
* the loop filter's shunt capacitance with a smaller series R so that vctrl settles in 5 ns.
* The 10 uA sinks on ivco stand in for the bias block. The load inverter on out is about
* 20 fF, the clock inputs of divider cell 1, retime_ff, tspc_div2 and outbuf together.
Vdd0 vdd0 0 {vdd}
Rf0 stair vctrl0 5k
Cf0 vctrl0 0 0.2p
Iivco0 ivco0 0 10u
Xvco0 vctrl0 0 0 0 0 en ivco0 out0 vdd0 0 vco
XLP0 load0 out0 vddl vddl sky130_fd_pr__pfet_01v8 W=7 L=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.041 nrs=0.041
XLN0 load0 out0 0 0 sky130_fd_pr__nfet_01v8 W=3.5 L=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.083 nrs=0.083
Cload0 load0 0 2f

Vdd1 vdd1 0 {vdd}
Rf1 stair vctrl1 5k
Cf1 vctrl1 0 0.2p
Iivco1 ivco1 0 10u
Xvco1 vctrl1 vdd1 0 0 0 en ivco1 out1 vdd1 0 vco
XLP1 load1 out1 vddl vddl sky130_fd_pr__pfet_01v8 W=7 L=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.041 nrs=0.041
XLN1 load1 out1 0 0 sky130_fd_pr__nfet_01v8 W=3.5 L=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.083 nrs=0.083
Cload1 load1 0 2f

Vdd2 vdd2 0 {vdd}
Rf2 stair vctrl2 5k
Cf2 vctrl2 0 0.2p
Iivco2 ivco2 0 10u
Xvco2 vctrl2 0 vdd2 0 0 en ivco2 out2 vdd2 0 vco
XLP2 load2 out2 vddl vddl sky130_fd_pr__pfet_01v8 W=7 L=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.041 nrs=0.041
XLN2 load2 out2 0 0 sky130_fd_pr__nfet_01v8 W=3.5 L=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.083 nrs=0.083
Cload2 load2 0 2f

Vdd3 vdd3 0 {vdd}
Rf3 stair vctrl3 5k
Cf3 vctrl3 0 0.2p
Iivco3 ivco3 0 10u
Xvco3 vctrl3 vdd3 vdd3 0 0 en ivco3 out3 vdd3 0 vco
XLP3 load3 out3 vddl vddl sky130_fd_pr__pfet_01v8 W=7 L=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.041 nrs=0.041
XLN3 load3 out3 0 0 sky130_fd_pr__nfet_01v8 W=3.5 L=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.083 nrs=0.083
Cload3 load3 0 2f

Vdd4 vdd4 0 {vdd}
Rf4 stair vctrl4 5k
Cf4 vctrl4 0 0.2p
Iivco4 ivco4 0 10u
Xvco4 vctrl4 0 0 vdd4 0 en ivco4 out4 vdd4 0 vco
XLP4 load4 out4 vddl vddl sky130_fd_pr__pfet_01v8 W=7 L=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.041 nrs=0.041
XLN4 load4 out4 0 0 sky130_fd_pr__nfet_01v8 W=3.5 L=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.083 nrs=0.083
Cload4 load4 0 2f

Vdd5 vdd5 0 {vdd}
Rf5 stair vctrl5 5k
Cf5 vctrl5 0 0.2p
Iivco5 ivco5 0 10u
Xvco5 vctrl5 vdd5 0 vdd5 0 en ivco5 out5 vdd5 0 vco
XLP5 load5 out5 vddl vddl sky130_fd_pr__pfet_01v8 W=7 L=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.041 nrs=0.041
XLN5 load5 out5 0 0 sky130_fd_pr__nfet_01v8 W=3.5 L=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.083 nrs=0.083
Cload5 load5 0 2f

Vdd6 vdd6 0 {vdd}
Rf6 stair vctrl6 5k
Cf6 vctrl6 0 0.2p
Iivco6 ivco6 0 10u
Xvco6 vctrl6 0 vdd6 vdd6 0 en ivco6 out6 vdd6 0 vco
XLP6 load6 out6 vddl vddl sky130_fd_pr__pfet_01v8 W=7 L=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.041 nrs=0.041
XLN6 load6 out6 0 0 sky130_fd_pr__nfet_01v8 W=3.5 L=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.083 nrs=0.083
Cload6 load6 0 2f

Vdd7 vdd7 0 {vdd}
Rf7 stair vctrl7 5k
Cf7 vctrl7 0 0.2p
Iivco7 ivco7 0 10u
Xvco7 vctrl7 vdd7 vdd7 vdd7 0 en ivco7 out7 vdd7 0 vco
XLP7 load7 out7 vddl vddl sky130_fd_pr__pfet_01v8 W=7 L=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.041 nrs=0.041
XLN7 load7 out7 0 0 sky130_fd_pr__nfet_01v8 W=3.5 L=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.083 nrs=0.083
Cload7 load7 0 2f

Vdd8 vdd8 0 {vdd}
Rf8 stair vctrl8 5k
Cf8 vctrl8 0 0.2p
Iivco8 ivco8 0 10u
Xvco8 vctrl8 0 0 0 vdd8 en ivco8 out8 vdd8 0 vco
XLP8 load8 out8 vddl vddl sky130_fd_pr__pfet_01v8 W=7 L=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.041 nrs=0.041
XLN8 load8 out8 0 0 sky130_fd_pr__nfet_01v8 W=3.5 L=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.083 nrs=0.083
Cload8 load8 0 2f

Vdd9 vdd9 0 {vdd}
Rf9 stair vctrl9 5k
Cf9 vctrl9 0 0.2p
Iivco9 ivco9 0 10u
Xvco9 vctrl9 vdd9 0 0 vdd9 en ivco9 out9 vdd9 0 vco
XLP9 load9 out9 vddl vddl sky130_fd_pr__pfet_01v8 W=7 L=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.041 nrs=0.041
XLN9 load9 out9 0 0 sky130_fd_pr__nfet_01v8 W=3.5 L=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.083 nrs=0.083
Cload9 load9 0 2f

Vdd10 vdd10 0 {vdd}
Rf10 stair vctrl10 5k
Cf10 vctrl10 0 0.2p
Iivco10 ivco10 0 10u
Xvco10 vctrl10 0 vdd10 0 vdd10 en ivco10 out10 vdd10 0 vco
XLP10 load10 out10 vddl vddl sky130_fd_pr__pfet_01v8 W=7 L=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.041 nrs=0.041
XLN10 load10 out10 0 0 sky130_fd_pr__nfet_01v8 W=3.5 L=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.083 nrs=0.083
Cload10 load10 0 2f

Vdd11 vdd11 0 {vdd}
Rf11 stair vctrl11 5k
Cf11 vctrl11 0 0.2p
Iivco11 ivco11 0 10u
Xvco11 vctrl11 vdd11 vdd11 0 vdd11 en ivco11 out11 vdd11 0 vco
XLP11 load11 out11 vddl vddl sky130_fd_pr__pfet_01v8 W=7 L=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.041 nrs=0.041
XLN11 load11 out11 0 0 sky130_fd_pr__nfet_01v8 W=3.5 L=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.083 nrs=0.083
Cload11 load11 0 2f

Vdd12 vdd12 0 {vdd}
Rf12 stair vctrl12 5k
Cf12 vctrl12 0 0.2p
Iivco12 ivco12 0 10u
Xvco12 vctrl12 0 0 vdd12 vdd12 en ivco12 out12 vdd12 0 vco
XLP12 load12 out12 vddl vddl sky130_fd_pr__pfet_01v8 W=7 L=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.041 nrs=0.041
XLN12 load12 out12 0 0 sky130_fd_pr__nfet_01v8 W=3.5 L=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.083 nrs=0.083
Cload12 load12 0 2f

Vdd13 vdd13 0 {vdd}
Rf13 stair vctrl13 5k
Cf13 vctrl13 0 0.2p
Iivco13 ivco13 0 10u
Xvco13 vctrl13 vdd13 0 vdd13 vdd13 en ivco13 out13 vdd13 0 vco
XLP13 load13 out13 vddl vddl sky130_fd_pr__pfet_01v8 W=7 L=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.041 nrs=0.041
XLN13 load13 out13 0 0 sky130_fd_pr__nfet_01v8 W=3.5 L=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.083 nrs=0.083
Cload13 load13 0 2f

Vdd14 vdd14 0 {vdd}
Rf14 stair vctrl14 5k
Cf14 vctrl14 0 0.2p
Iivco14 ivco14 0 10u
Xvco14 vctrl14 0 vdd14 vdd14 vdd14 en ivco14 out14 vdd14 0 vco
XLP14 load14 out14 vddl vddl sky130_fd_pr__pfet_01v8 W=7 L=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.041 nrs=0.041
XLN14 load14 out14 0 0 sky130_fd_pr__nfet_01v8 W=3.5 L=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.083 nrs=0.083
Cload14 load14 0 2f

Vdd15 vdd15 0 {vdd}
Rf15 stair vctrl15 5k
Cf15 vctrl15 0 0.2p
Iivco15 ivco15 0 10u
Xvco15 vctrl15 vdd15 vdd15 vdd15 vdd15 en ivco15 out15 vdd15 0 vco
XLP15 load15 out15 vddl vddl sky130_fd_pr__pfet_01v8 W=7 L=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.041 nrs=0.041
XLN15 load15 out15 0 0 sky130_fd_pr__nfet_01v8 W=3.5 L=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.083 nrs=0.083
Cload15 load15 0 2f

* disabled vco, band 0 at the top of the window: out must stay low
Vddoff vddoff 0 {vdd}
Iivcooff ivcooff 0 10u
Xvcooff vctrl0 0 0 0 0 0 ivcooff outoff vddoff 0 vco

.control
set num_threads=1
option method=trap
tran 5p 1.6e-07 0 8p
set wr_singlescale
set wr_vecnames
wrdata tuning.txt v(stair) v(vctrl0) v(vdd0) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(out8) v(out9) v(out10) v(out11) v(out12) v(out13) v(out14) v(out15) i(vdd0) i(vdd1) i(vdd2) i(vdd3) i(vdd4) i(vdd5) i(vdd6) i(vdd7) i(vdd8) i(vdd9) i(vdd10) i(vdd11) i(vdd12) i(vdd13) i(vdd14) i(vdd15) v(outoff)
.endc
.end
