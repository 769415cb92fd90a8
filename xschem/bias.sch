v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Vgs/R core} -60 -180 0 0 0.4 0.4 {}
T {10 uA = Vgs(MN1) / RB} 60 290 0 0 0.2 0.2 {}
T {vr is MN1's Vgs at an eighth of the core current (MP1 against MP3).
The long MN1 keeps Vov high for the least corner spread.
MN2 is narrow for a low loop gain, and CC (about 1.15 pF)
sets the dominant pole.} -60 340 0 0 0.2 0.2 {}
T {Vgs/R start-up} 740 -180 0 0 0.4 0.4 {}
T {20 uA, twice MP3} 680 40 0 0 0.2 0.2 {}
T {weak pull-down, a few uA} 740 290 0 0 0.2 0.2 {}
T {output mirrors} 1420 -180 0 0 0.4 0.4 {}
T {MPO matches MP3, with its drain also one Vgs above ground.
MNO is wide for a low Vdsat and good output compliance.
icp_ref and iota are 1:1 copies of MNO (10 uA).} 1420 380 0 0 0.2 0.2 {}
T {ivco} 2040 40 0 0 0.4 0.4 {}
T {ivco is a plain Vgs/R copy. Any share of the
dVgs/R current widened the ring's rise over
-40 to 125 C at every corner.} 2040 380 0 0 0.2 0.2 {}
T {dVgs/R core} -60 580 0 0 0.4 0.4 {}
T {MQ1 runs in weak inversion at 1 uA. MQ2 is eight MQ1s with the
same finger width, and 1 uA = n Ut ln 8 / RQ.} -60 1160 0 0 0.2 0.2 {}
T {unit fingers of 0.25 uA} 440 1050 0 0 0.2 0.2 {}
T {1 uA of the dVgs/R current keeps
the Gm in track steady over temperature} 660 1080 0 0 0.2 0.2 {}
T {dVgs/R start-up} 920 580 0 0 0.4 0.4 {}
T {about 0.3 uA from the Vgs/R mirror, and st2
falls only while the dVgs/R core is off} 920 1050 0 0 0.2 0.2 {}
T {enable} -60 1380 0 0 0.4 0.4 {}
T {disable clamps} 280 1380 0 0 0.4 0.4 {}
T {vhold and vref divider} 940 1380 0 0 0.4 0.4 {}
T {vhold is about 0.47 and vref about 0.40 of vdd.
MHEN is wide to keep its drop negligible.
CVH (about 2 pF) holds vhold through the kicks
of the park buffer.} 940 2000 0 0 0.2 0.2 {}
T {estimated wire loads} 1740 1380 0 0 0.4 0.4 {}
N 20 -50 20 -30 {lab=vdd}
N 20 0 50 0 {lab=vdd}
N -20 -110 -20 0 {lab=pb}
N 260 -50 260 -30 {lab=vdd}
N 260 0 290 0 {lab=vdd}
N 220 -110 220 0 {lab=pb}
N 500 -50 500 -30 {lab=vdd}
N 500 0 530 0 {lab=vdd}
N 460 -110 460 0 {lab=pb}
N -20 -110 220 -110 {lab=pb}
N 220 -110 460 -110 {lab=pb}
N 460 -110 580 -110 {lab=pb}
N 500 30 500 70 {lab=pb}
N 460 70 500 70 {lab=pb}
N 460 0 460 70 {lab=pb}
N 20 30 20 100 {lab=vr}
N 20 100 20 220 {lab=vr}
N 20 220 220 220 {lab=vr}
N 20 280 20 300 {lab=vss}
N 260 30 260 70 {lab=ng}
N 260 70 260 110 {lab=ng}
N 260 110 260 190 {lab=ng}
N 260 110 420 110 {lab=ng}
N 420 110 420 220 {lab=ng}
N 420 220 460 220 {lab=ng}
N 140 70 260 70 {lab=ng}
N 140 70 140 100 {lab=ng}
N 140 160 140 180 {lab=vss}
N 500 70 500 190 {lab=pb}
N 260 250 260 270 {lab=vss}
N 260 220 290 220 {lab=vss}
N 500 250 500 270 {lab=vss}
N 500 220 530 220 {lab=vss}
N 820 -50 820 -30 {lab=vdd}
N 820 0 850 0 {lab=vdd}
N 1020 -50 1020 -30 {lab=vdd}
N 1020 0 1050 0 {lab=vdd}
N 1200 60 1200 80 {lab=vdd}
N 1200 110 1230 110 {lab=vdd}
N 820 250 820 270 {lab=vss}
N 820 220 850 220 {lab=vss}
N 820 30 820 110 {lab=st}
N 820 110 820 190 {lab=st}
N 1020 30 1020 110 {lab=st}
N 820 110 1020 110 {lab=st}
N 1020 110 1160 110 {lab=st}
N 1200 140 1200 170 {lab=ng}
N 1500 -50 1500 -30 {lab=vdd}
N 1500 0 1530 0 {lab=vdd}
N 1500 30 1500 130 {lab=no}
N 1500 130 1500 190 {lab=no}
N 1460 130 1500 130 {lab=no}
N 1460 130 1460 220 {lab=no}
N 1500 250 1500 270 {lab=vss}
N 1500 220 1530 220 {lab=vss}
N 1460 220 1460 320 {lab=no}
N 1700 250 1700 270 {lab=vss}
N 1700 220 1730 220 {lab=vss}
N 1660 220 1660 320 {lab=no}
N 1900 250 1900 270 {lab=vss}
N 1900 220 1930 220 {lab=vss}
N 1860 220 1860 320 {lab=no}
N 2100 250 2100 270 {lab=vss}
N 2100 220 2130 220 {lab=vss}
N 2060 220 2060 320 {lab=no}
N 1460 320 1660 320 {lab=no}
N 1660 320 1860 320 {lab=no}
N 1860 320 2060 320 {lab=no}
N 1700 150 1700 190 {lab=icp_ref}
N 1900 150 1900 190 {lab=iota}
N 2100 150 2100 190 {lab=ivco}
N 2100 150 2180 150 {lab=ivco}
N 20 710 20 730 {lab=vdd}
N 20 760 50 760 {lab=vdd}
N -20 650 -20 760 {lab=q2}
N 260 710 260 730 {lab=vdd}
N 260 760 290 760 {lab=vdd}
N 220 650 220 760 {lab=q2}
N 500 710 500 730 {lab=vdd}
N 500 760 530 760 {lab=vdd}
N 460 650 460 760 {lab=q2}
N -20 650 220 650 {lab=q2}
N 220 650 460 650 {lab=q2}
N 460 650 580 650 {lab=q2}
N 260 790 260 830 {lab=q2}
N 220 830 260 830 {lab=q2}
N 220 760 220 830 {lab=q2}
N 20 790 20 890 {lab=q1}
N 20 890 20 950 {lab=q1}
N 20 890 120 890 {lab=q1}
N 120 890 120 980 {lab=q1}
N 60 980 120 980 {lab=q1}
N 120 980 220 980 {lab=q1}
N 260 830 260 950 {lab=q2}
N 260 1010 260 1040 {lab=qr}
N 260 1100 260 1120 {lab=vss}
N 20 1010 20 1030 {lab=vss}
N -50 980 20 980 {lab=vss}
N 260 980 290 980 {lab=vss}
N 500 790 500 890 {lab=nq}
N 500 890 500 950 {lab=nq}
N 500 890 600 890 {lab=nq}
N 600 890 600 980 {lab=nq}
N 540 980 600 980 {lab=nq}
N 600 980 700 980 {lab=nq}
N 500 1010 500 1030 {lab=vss}
N 430 980 500 980 {lab=vss}
N 740 1010 740 1030 {lab=vss}
N 740 980 770 980 {lab=vss}
N 740 910 740 950 {lab=itrk}
N 1000 710 1000 730 {lab=vdd}
N 1000 760 1030 760 {lab=vdd}
N 1200 710 1200 730 {lab=vdd}
N 1200 760 1230 760 {lab=vdd}
N 1380 820 1380 840 {lab=vdd}
N 1380 870 1410 870 {lab=vdd}
N 1000 1010 1000 1030 {lab=vss}
N 1000 980 1030 980 {lab=vss}
N 1000 790 1000 870 {lab=st2}
N 1000 870 1000 950 {lab=st2}
N 1200 790 1200 870 {lab=st2}
N 1000 870 1200 870 {lab=st2}
N 1200 870 1340 870 {lab=st2}
N 1380 900 1380 930 {lab=q1}
N 20 1560 20 1640 {lab=en}
N 20 1640 20 1720 {lab=en}
N -40 1640 20 1640 {lab=en}
N 60 1590 60 1640 {lab=enb}
N 60 1640 60 1690 {lab=enb}
N 60 1640 160 1640 {lab=enb}
N 60 1510 60 1530 {lab=vdd}
N 60 1560 90 1560 {lab=vdd}
N 60 1750 60 1770 {lab=vss}
N 60 1720 90 1720 {lab=vss}
N 360 1510 360 1530 {lab=vdd}
N 360 1560 390 1560 {lab=vdd}
N 360 1590 360 1620 {lab=pb}
N 320 1450 320 1560 {lab=en}
N 560 1510 560 1530 {lab=vdd}
N 560 1560 590 1560 {lab=vdd}
N 560 1590 560 1620 {lab=q2}
N 520 1450 520 1560 {lab=en}
N 320 1450 520 1450 {lab=en}
N 360 1790 360 1810 {lab=vss}
N 360 1760 390 1760 {lab=vss}
N 360 1700 360 1730 {lab=ng}
N 320 1760 320 1870 {lab=enb}
N 560 1790 560 1810 {lab=vss}
N 560 1760 590 1760 {lab=vss}
N 560 1700 560 1730 {lab=q1}
N 520 1760 520 1870 {lab=enb}
N 760 1790 760 1810 {lab=vss}
N 760 1760 790 1760 {lab=vss}
N 760 1700 760 1730 {lab=nq}
N 720 1760 720 1870 {lab=enb}
N 320 1870 520 1870 {lab=enb}
N 520 1870 720 1870 {lab=enb}
N 1040 1450 1040 1470 {lab=vdd}
N 1040 1530 1040 1580 {lab=vhold}
N 1040 1580 1040 1630 {lab=vhold}
N 1040 1580 1220 1580 {lab=vhold}
N 1220 1580 1320 1580 {lab=vhold}
N 1220 1580 1220 1610 {lab=vhold}
N 1220 1670 1220 1690 {lab=vss}
N 1040 1690 1040 1730 {lab=vref}
N 1040 1730 1040 1770 {lab=vref}
N 1040 1730 1320 1730 {lab=vref}
N 1040 1830 1040 1850 {lab=hbot}
N 1040 1850 1040 1870 {lab=hbot}
N 1040 1930 1040 1950 {lab=vss}
N 1040 1900 1070 1900 {lab=vss}
N 1800 1450 1800 1470 {lab=no}
N 1800 1530 1800 1550 {lab=vss}
N 1960 1450 1960 1470 {lab=ng}
N 1960 1530 1960 1550 {lab=vss}
N 2120 1450 2120 1470 {lab=pb}
N 2120 1530 2120 1550 {lab=vss}
N 2280 1450 2280 1470 {lab=vr}
N 2280 1530 2280 1550 {lab=vss}
N 2440 1450 2440 1470 {lab=st}
N 2440 1530 2440 1550 {lab=vss}
N 2600 1450 2600 1470 {lab=enb}
N 2600 1530 2600 1550 {lab=vss}
N 1800 1650 1800 1670 {lab=vhold}
N 1800 1730 1800 1750 {lab=vss}
N 1960 1650 1960 1670 {lab=hbot}
N 1960 1730 1960 1750 {lab=vss}
N 2120 1650 2120 1670 {lab=q1}
N 2120 1730 2120 1750 {lab=vss}
N 2280 1650 2280 1670 {lab=q2}
N 2280 1730 2280 1750 {lab=vss}
N 2440 1650 2440 1670 {lab=nq}
N 2440 1730 2440 1750 {lab=vss}
N 2600 1650 2600 1670 {lab=st2}
N 2600 1730 2600 1750 {lab=vss}
C {ipin.sym} -360 -120 0 0 {name=p1 lab=en}
C {iopin.sym} -360 -80 0 0 {name=p2 lab=icp_ref}
C {iopin.sym} -360 -40 0 0 {name=p3 lab=iota}
C {iopin.sym} -360 0 0 0 {name=p4 lab=ivco}
C {iopin.sym} -360 40 0 0 {name=p8 lab=itrk}
C {opin.sym} -360 80 0 0 {name=p5 lab=vhold}
C {opin.sym} -360 120 0 0 {name=p9 lab=vref}
C {iopin.sym} -360 160 0 0 {name=p6 lab=vdd}
C {iopin.sym} -360 200 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP3 W=8 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 240 0 0 0 {name=MP1 W=1 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 480 0 0 0 {name=MP2 W=4 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -50 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 50 0 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 260 -50 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 290 0 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 500 -50 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 530 0 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 580 -110 0 1 {name=l7 lab=pb}
C {sky130_fd_pr/res_high_po.sym} 20 250 0 0 {name=RB W=0.5 L=136.5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 240 220 0 0 {name=MN1 W=0.5 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 480 220 0 0 {name=MN2 W=0.5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=vr}
C {lab_pin.sym} 0 250 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 420 110 0 1 {name=l11 lab=ng}
C {sky130_fd_pr/cap_mim_m3_1.sym} 140 130 0 0 {name=CC model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 140 180 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 260 270 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 290 220 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 500 270 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 530 220 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MSCOPY W=16 L=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MSOFF W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 800 220 0 0 {name=MSPD W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1180 110 0 0 {name=MSKICK W=0.42 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 780 0 0 0 {name=l17 lab=pb}
C {lab_pin.sym} 980 0 0 0 {name=l18 lab=en}
C {lab_pin.sym} 780 220 0 0 {name=l19 lab=en}
C {lab_pin.sym} 820 -50 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 850 0 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1020 -50 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 1050 0 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1200 60 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 1230 110 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 820 270 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 850 220 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 820 110 0 0 {name=l28 lab=st}
C {lab_pin.sym} 1200 170 0 1 {name=l29 lab=ng}
C {sky130_fd_pr/pfet_01v8.sym} 1480 0 0 0 {name=MPO W=8 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1460 0 0 0 {name=l30 lab=pb}
C {lab_pin.sym} 1500 -50 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1530 0 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1480 220 0 0 {name=MNO W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1680 220 0 0 {name=MOCP W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1880 220 0 0 {name=MOOTA W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2080 220 0 0 {name=MOVCO W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1460 130 0 0 {name=l33 lab=no}
C {lab_pin.sym} 1500 270 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 1530 220 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1700 270 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 1730 220 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 1900 270 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1930 220 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 2100 270 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 2130 220 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1700 150 0 1 {name=l42 lab=icp_ref}
C {lab_pin.sym} 1900 150 0 1 {name=l43 lab=iota}
C {lab_pin.sym} 2180 150 0 1 {name=l47 lab=ivco}
C {sky130_fd_pr/pfet_01v8.sym} 0 760 0 0 {name=MQP1 W=4 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 240 760 0 0 {name=MQP2 W=4 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 480 760 0 0 {name=MQPO W=4 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 710 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 50 760 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 260 710 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 290 760 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 500 710 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 530 760 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 580 650 0 1 {name=l54 lab=q2}
C {sky130_fd_pr/nfet_01v8.sym} 40 980 0 1 {name=MQ1 W=10 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 240 980 0 0 {name=MQ2 W=80 L=1 nf=16 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po.sym} 260 1070 0 0 {name=RQ W=0.5 L=106 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 120 890 0 1 {name=l55 lab=q1}
C {lab_pin.sym} 260 1040 0 0 {name=l56 lab=qr}
C {lab_pin.sym} 240 1070 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 260 1120 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 20 1030 0 1 {name=l59 lab=vss}
C {lab_pin.sym} -50 980 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 290 980 0 1 {name=l61 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 980 0 1 {name=MQN W=4 L=2 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 720 980 0 0 {name=MOTRK W=4 L=2 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 600 890 0 1 {name=l62 lab=nq}
C {lab_pin.sym} 500 1030 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 430 980 0 0 {name=l64 lab=vss}
C {lab_pin.sym} 740 1030 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 770 980 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 740 910 0 1 {name=l67 lab=itrk}
C {sky130_fd_pr/pfet_01v8.sym} 980 760 0 0 {name=MQSC W=4 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1180 760 0 0 {name=MQSOFF W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 980 980 0 0 {name=MQSN W=0.5 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1360 870 0 0 {name=MQK W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 960 760 0 0 {name=l68 lab=q2}
C {lab_pin.sym} 1160 760 0 0 {name=l69 lab=en}
C {lab_pin.sym} 960 980 0 0 {name=l70 lab=no}
C {lab_pin.sym} 1000 710 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1030 760 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 1200 710 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1230 760 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 1380 820 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1410 870 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} 1000 1030 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 1030 980 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 1000 870 0 0 {name=l79 lab=st2}
C {lab_pin.sym} 1380 930 0 1 {name=l80 lab=q1}
C {sky130_fd_pr/pfet_01v8.sym} 40 1560 0 0 {name=MENP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 40 1720 0 0 {name=MENN W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -40 1640 0 0 {name=l81 lab=en}
C {lab_pin.sym} 160 1640 0 1 {name=l82 lab=enb}
C {lab_pin.sym} 60 1510 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 90 1560 0 1 {name=l84 lab=vdd}
C {lab_pin.sym} 60 1770 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 90 1720 0 1 {name=l86 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 340 1560 0 0 {name=MOFFP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 540 1560 0 0 {name=MQOFFP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 360 1510 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 390 1560 0 1 {name=l88 lab=vdd}
C {lab_pin.sym} 360 1620 0 1 {name=l89 lab=pb}
C {lab_pin.sym} 560 1510 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 590 1560 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 560 1620 0 1 {name=l92 lab=q2}
C {lab_pin.sym} 320 1450 0 0 {name=l93 lab=en}
C {sky130_fd_pr/nfet_01v8.sym} 340 1760 0 0 {name=MOFFN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 540 1760 0 0 {name=MQOFFN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 740 1760 0 0 {name=MQNOFF W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 360 1810 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 390 1760 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 360 1700 0 1 {name=l96 lab=ng}
C {lab_pin.sym} 560 1810 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 590 1760 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 560 1700 0 1 {name=l99 lab=q1}
C {lab_pin.sym} 760 1810 0 1 {name=l100 lab=vss}
C {lab_pin.sym} 790 1760 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 760 1700 0 1 {name=l102 lab=nq}
C {lab_pin.sym} 320 1870 0 0 {name=l103 lab=enb}
C {sky130_fd_pr/res_high_po.sym} 1040 1500 0 0 {name=RHT W=0.5 L=64 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1040 1660 0 0 {name=RHM W=0.5 L=8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1040 1800 0 0 {name=RHB W=0.5 L=48 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1020 1900 0 0 {name=MHEN W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1040 1450 0 1 {name=l104 lab=vdd}
C {lab_pin.sym} 1020 1500 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 1020 1660 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 1020 1800 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1320 1580 0 1 {name=l108 lab=vhold}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 1640 0 0 {name=CVH model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 1220 1690 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 1320 1730 0 1 {name=l110 lab=vref}
C {lab_pin.sym} 1040 1850 0 0 {name=l111 lab=hbot}
C {lab_pin.sym} 1000 1900 0 0 {name=l112 lab=en}
C {lab_pin.sym} 1040 1950 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 1070 1900 0 1 {name=l114 lab=vss}
C {capa.sym} 1800 1500 0 0 {name=Cwire_no m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 1450 0 1 {name=l115 lab=no}
C {lab_pin.sym} 1800 1550 0 1 {name=l116 lab=vss}
C {capa.sym} 1960 1500 0 0 {name=Cwire_ng m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1960 1450 0 1 {name=l117 lab=ng}
C {lab_pin.sym} 1960 1550 0 1 {name=l118 lab=vss}
C {capa.sym} 2120 1500 0 0 {name=Cwire_pb m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2120 1450 0 1 {name=l119 lab=pb}
C {lab_pin.sym} 2120 1550 0 1 {name=l120 lab=vss}
C {capa.sym} 2280 1500 0 0 {name=Cwire_vr m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2280 1450 0 1 {name=l121 lab=vr}
C {lab_pin.sym} 2280 1550 0 1 {name=l122 lab=vss}
C {capa.sym} 2440 1500 0 0 {name=Cwire_st m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2440 1450 0 1 {name=l123 lab=st}
C {lab_pin.sym} 2440 1550 0 1 {name=l124 lab=vss}
C {capa.sym} 2600 1500 0 0 {name=Cwire_enb m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2600 1450 0 1 {name=l125 lab=enb}
C {lab_pin.sym} 2600 1550 0 1 {name=l126 lab=vss}
C {capa.sym} 1800 1700 0 0 {name=Cwire_vhold m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 1650 0 1 {name=l127 lab=vhold}
C {lab_pin.sym} 1800 1750 0 1 {name=l128 lab=vss}
C {capa.sym} 1960 1700 0 0 {name=Cwire_hbot m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1960 1650 0 1 {name=l129 lab=hbot}
C {lab_pin.sym} 1960 1750 0 1 {name=l130 lab=vss}
C {capa.sym} 2120 1700 0 0 {name=Cwire_q1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2120 1650 0 1 {name=l131 lab=q1}
C {lab_pin.sym} 2120 1750 0 1 {name=l132 lab=vss}
C {capa.sym} 2280 1700 0 0 {name=Cwire_q2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2280 1650 0 1 {name=l133 lab=q2}
C {lab_pin.sym} 2280 1750 0 1 {name=l134 lab=vss}
C {capa.sym} 2440 1700 0 0 {name=Cwire_nq m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2440 1650 0 1 {name=l135 lab=nq}
C {lab_pin.sym} 2440 1750 0 1 {name=l136 lab=vss}
C {capa.sym} 2600 1700 0 0 {name=Cwire_st2 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2600 1650 0 1 {name=l137 lab=st2}
C {lab_pin.sym} 2600 1750 0 1 {name=l138 lab=vss}
