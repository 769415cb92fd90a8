* area count case: two leaves under a top, one of them twice
.subckt leaf a b vdd vss
XM1 a b vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' mult=1 m=1
XC1 a vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
XR1 a b vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
Cwire_a a vss 5f m=1
.ends
.subckt drawn a vdd vss
X0 a vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=0.5 pd=2 as=0.5 ps=2 w=1.5 l=0.15
.ends
.subckt top a b vdd vss
x1 a b vdd vss leaf
x2 b a vdd vss leaf
x3 a vdd vss drawn
.ends
