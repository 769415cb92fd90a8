* clamod phase-frequency detector on symmetric NAND gates
.subckt pfd ref fb up upb dn dnb vdd vss

* The NAND core triggers on falling edges, so both inputs are inverted first.
* One input of each input gate is tied high, which lowers its threshold and
* halves the load on ref and fb.
xinref ref vdd refn vdd vss nand2_sym
xinfb fb vdd fbn vdd vss nand2_sym

* In the loop fb comes from the DTC's output stage with a sharper edge than the
* kit inverter gives ref, and the input gate's delay grows with the edge time,
* so without dummy loads dn rose 13 to 22 ps ahead of up. The dummy load on fbn
* holds back mostly dn's rising edge. Identical inverter pairs on both inputs
* did not help, because the difference arises in the first gate of each input.
xfbnl fbn vss fbnl vdd vss nand2_sym

* reference side
xr1 refn upc r1 vdd vss nand2_sym
xr2 r1 r3 r2 vdd vss nand2_sym
xr3 r2 rstd r3 vdd vss nand2_sym
xu r1 r2 rstd upc vdd vss nand3_sym

* feedback side
xf1 fbn dnc f1 vdd vss nand2_sym
xf2 f1 f3 f2 vdd vss nand2_sym
xf3 f2 rstd f3 vdd vss nand2_sym
xd f1 f2 rstd dnc vdd vss nand3_sym

* reset, with mirrored pins so that either side triggers it alike
xrst r1 r2 f2 f1 rst vdd vss nand4_sym

* The two-gate delay stretches the reset pulse so that the pump switches turn
* fully on before both sides are cleared. The gate load on rsti keeps the
* pulse above 150 ps at ff after the longer output paths below.
xdelay1 rst rst rsti vdd vss nand2_sym
xdelay2 rsti vdd rstd vdd vss nand2_sym
xrstload rsti vss rstload vdd vss nand2_sym

* Output paths. upc and dnc each drive one light gate, because a heavier load
* there made the reset edge depend on how long the output had been high.
* Each true output comes through four gates and its complement through five,
* and the four are slowed by one gate in all with dummy loads (NAND gates with
* one input at vss), so that each complement crosses within a few ps of its
* true signal on both edges. Spreading that gate over the four stages keeps
* every node fast enough to pass the bare reset pulse whole at ss.

* up, upb
xupbuf upc upc upx vdd vss nand2_sym
xupt1 upx upx upt1 vdd vss nand2_sym
xupt2 upt1 upt1 upt2 vdd vss nand2_sym
xupt3 upt2 upt2 upt3 vdd vss nand2_sym
xupt4 upt3 upt3 up vdd vss nand2_sym
xupc1 upx upx upc1 vdd vss nand2_sym
xupc2 upc1 upc1 upc2 vdd vss nand2_sym
xupc3 upc2 upc2 upc3 vdd vss nand2_sym
xupc4 upc3 upc3 upc4 vdd vss nand2_sym
xupc5 upc4 upc4 upb vdd vss nand2_sym
xuplt1a upt1 vss upl1a vdd vss nand2_sym
xuplt1b upt1 vss upl1b vdd vss nand2_sym
xuplt2 upt2 vss upl2 vdd vss nand2_sym
xuplt3 upt3 vss upl3 vdd vss nand2_sym
xuplx upx vss uplx vdd vss nand2_sym

* dn, dnb
* With the fbn load, dn still leads up by about 5 ps on both edges, which half
* a gate load on dnx would null. So dnx carries a nand4 input (one and a half
* loads) and upx one nand2 input, and dn and dnb move against up and upb alike.
xdnbuf dnc dnc dnx vdd vss nand2_sym
xdnt1 dnx dnx dnt1 vdd vss nand2_sym
xdnt2 dnt1 dnt1 dnt2 vdd vss nand2_sym
xdnt3 dnt2 dnt2 dnt3 vdd vss nand2_sym
xdnt4 dnt3 dnt3 dn vdd vss nand2_sym
xdnc1 dnx dnx dnc1 vdd vss nand2_sym
xdnc2 dnc1 dnc1 dnc2 vdd vss nand2_sym
xdnc3 dnc2 dnc2 dnc3 vdd vss nand2_sym
xdnc4 dnc3 dnc3 dnc4 vdd vss nand2_sym
xdnc5 dnc4 dnc4 dnb vdd vss nand2_sym
xdnlt1a dnt1 vss dnl1a vdd vss nand2_sym
xdnlt1b dnt1 vss dnl1b vdd vss nand2_sym
xdnlt2 dnt2 vss dnl2 vdd vss nand2_sym
xdnlt3 dnt3 vss dnl3 vdd vss nand2_sym
xdnlx dnx vss vss vss dnlx vdd vss nand4_sym
.ends
