v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -960 0 0 {name=p1 lab=vctrl}
C {iopin.sym} -400 -920 0 0 {name=p2 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RZ W=1 L=76.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vctrl}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=mid}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {zero resistor, 25 kohm} 40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 0 0 0 {name=C1 model=cap_mim_m3_1 W=94.8 L=94.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l4 lab=mid}
C {lab_pin.sym} 320 30 0 0 {name=l5 lab=vss}
T {integrating cap, 18 pF} 360 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 0 0 0 {name=C2 model=cap_mim_m3_1 W=6.0 L=6.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 640 -30 0 0 {name=l6 lab=vctrl}
C {lab_pin.sym} 640 30 0 0 {name=l7 lab=vss}
T {with pump and VCO about 0.2 pF} 680 -70 0 0 0.2 0.2 {}
C {capa.sym} 960 0 0 0 {name=Cwire_mid m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 960 -30 0 0 {name=l8 lab=mid}
C {lab_pin.sym} 960 30 0 0 {name=l9 lab=vss}
