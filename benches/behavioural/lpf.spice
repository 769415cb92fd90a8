* Loop filter as plain R and C, for runs before the kit's resistor and MIM cells are drawn
.subckt lpf vctrl vss
R1 vctrl mid 25k
C1 mid vss 18p
C2 vctrl vss 0.2p
.ends lpf
