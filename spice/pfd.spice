* clamod phase-frequency detector on symmetric NAND gates
.subckt pfd ref fb up upb dn dnb vdd vss

* The NAND core triggers on falling edges, so both inputs are inverted first.
* One input of each input gate is tied high, which lowers its threshold and
* halves the load on ref and fb.
xinref ref vdd refn vdd vss nand2_sym
xinfb fb vdd fbn vdd vss nand2_sym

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
* fully on before both sides are cleared.
xdelay1 rst rst rsti vdd vss nand2_sym
xdelay2 rsti vdd rstd vdd vss nand2_sym

* outputs
* upc and dnc each drive one light gate. A heavier load there made the reset
* edge depend on how long the output had been high.
xup upc upc up vdd vss nand2_sym
xupb up vdd upb vdd vss nand2_sym
xdn dnc dnc dn vdd vss nand2_sym
xdnb dn vdd dnb vdd vss nand2_sym
.ends
