* clamod charge pump: Icp, up/down mismatch, locked-cycle charge, bleed and hold
.include "$ROOT/spice/pfd.spice"
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

.param vpre=0.85 tper=20n thold=1 pfd_on=0 tr=100p
.param o1=-40p o2=-20p o3=0 o4=20p o5=40p
.ic v(vctrl)={vpre} v(xlpf.mid)={vpre}

vdd vdd 0 {vdd}

* bias block feeds the pump through ammeters
xbias vdd icp_ref_b iota_b ivco itrk vhold vref vdd 0 bias
xitrk_load itrk itrk vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
vmeas_ref icp_ref icp_ref_b 0
vmeas_iota iota iota_b 0
xvco_load ivco ivco vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1

* The balance with the PFD runs in benches/cp_balance.sp. The PFD and its input
* drivers stay here unpowered on vpfd, behind 1e12 ohm links: a copy of this
* deck without them gave 6.35% of locked-cycle mismatch at ss where this one
* gives 3.24%, and the cause is not found yet.
.param vpfd_on={vdd*pfd_on} rlink={1+1e12*(1-pfd_on)} rdrive={1+1e12*pfd_on}
vpfd vpfd 0 {vpfd_on}

* ref: 1 kohm, 100 ps edges, kit inverter
vrefsrc refsrc 0 pulse({vpfd_on} 0 5n {tr} {tr} 9.9n {tper})
rrefsrc refsrc refin 1k
xrefinv refin 0 0 vpfd vpfd ref sky130_fd_sc_hd__inv_1

* fb: two inverters standing in for the DTC output stage, late by o1 to o5,
* each held for two periods after one period at zero
vfbsrc fbsrc 0 pwl(0 0
+ 5n 0 {5n+tr} {vpfd_on} 15n {vpfd_on} {15n+tr} 0
+ {25n+o1} 0 {25n+o1+tr} {vpfd_on} {35n+o1} {vpfd_on} {35n+o1+tr} 0
+ {45n+o1} 0 {45n+o1+tr} {vpfd_on} {55n+o1} {vpfd_on} {55n+o1+tr} 0
+ {65n+o2} 0 {65n+o2+tr} {vpfd_on} {75n+o2} {vpfd_on} {75n+o2+tr} 0
+ {85n+o2} 0 {85n+o2+tr} {vpfd_on} {95n+o2} {vpfd_on} {95n+o2+tr} 0
+ {105n+o3} 0 {105n+o3+tr} {vpfd_on} {115n+o3} {vpfd_on} {115n+o3+tr} 0
+ {125n+o3} 0 {125n+o3+tr} {vpfd_on} {135n+o3} {vpfd_on} {135n+o3+tr} 0
+ {145n+o4} 0 {145n+o4+tr} {vpfd_on} {155n+o4} {vpfd_on} {155n+o4+tr} 0
+ {165n+o4} 0 {165n+o4+tr} {vpfd_on} {175n+o4} {vpfd_on} {175n+o4+tr} 0
+ {185n+o5} 0 {185n+o5+tr} {vpfd_on} {195n+o5} {vpfd_on} {195n+o5+tr} 0
+ {205n+o5} 0 {205n+o5+tr} {vpfd_on} {215n+o5} {vpfd_on} {215n+o5+tr} 0)
xfbn1 fbmid fbsrc 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xfbp1 fbmid fbsrc vpfd vpfd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
xfbn2 fb fbmid 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfbp2 fb fbmid vpfd vpfd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwire_fb fb 0 2f

xpfd ref fb pfd_up pfd_upb pfd_dn pfd_dnb vpfd 0 pfd
.ic v(xpfd.r1)=0 v(xpfd.upc)={vpfd_on} v(xpfd.f1)=0 v(xpfd.dnc)={vpfd_on}
rlink_up pfd_up up {rlink}
rlink_upb pfd_upb upb {rlink}
rlink_dn pfd_dn dn {rlink}
rlink_dnb pfd_dnb dnb {rlink}

* PFD outputs: pulse, DC offset for the held-on sweeps, 1 kohm, kit inverter
vup_p up_a 0 pulse({vdd} 0 5n 50p 50p 150p {tper})
vup_o up_in up_a 0
rup up_in up_g 1k
xup_p up_drv up_g vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
xup_n up_drv up_g 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15

vupb_p upb_a 0 pulse(0 {vdd} 5n 50p 50p 150p {tper})
vupb_o upb_in upb_a 0
rupb upb_in upb_g 1k
xupb_p upb_drv upb_g vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
xupb_n upb_drv upb_g 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15

vdn_p dn_a 0 pulse({vdd} 0 5n 50p 50p 150p {tper})
vdn_o dn_in dn_a 0
rdn dn_in dn_g 1k
xdn_p dn_drv dn_g vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
xdn_n dn_drv dn_g 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15

vdnb_p dnb_a 0 pulse(0 {vdd} 5n 50p 50p 150p {tper})
vdnb_o dnb_in dnb_a 0
rdnb dnb_in dnb_g 1k
xdnb_p dnb_drv dnb_g vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
xdnb_n dnb_drv dnb_g 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15

rdrive_up up_drv up {rdrive}
rdrive_upb upb_drv upb {rdrive}
rdrive_dn dn_drv dn {rdrive}
rdrive_dnb dnb_drv dnb {rdrive}

* hold through two kit inverters
vhold_p hold_a 0 pulse(0 {vdd} {thold} 100p 100p 1 2)
rhold hold_a hold_g 1k
xhold1_p hold_m hold_g vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
xhold1_n hold_m hold_g 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15
xhold2_p hold hold_m vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
xhold2_n hold hold_m 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15

* static codes tied at the rails
vic0 icode0 0 0
vic1 icode1 0 0
vic2 icode2 0 0
vic3 icode3 0 0
vbl0 bleed0 0 0
vbl1 bleed1 0 0
vbl2 bleed2 0 0
vbl3 bleed3 0 0
vbl4 bleed4 0 0

xdut up upb dn dnb icode0 icode1 icode2 icode3 bleed0 bleed1 bleed2 bleed3 bleed4 hold vhold
+ icp_ref iota vctrl vdd 0 cp

* the real filter, an ammeter into it, and a forcing source for the DC sweeps
* Every transient except the lone-pulse runs first raises rforce to 1e12 ohm, so that the
* filter alone loads the pump.
vmeas_lpf vctrl vctrl_f 0
xlpf vctrl_f 0 lpf
vforce force 0 dc 0.85 ac 1
rforce force vctrl 1

.control
set num_threads=1
option method=trap

op
let vsupply = v(vdd)
set vs = "$&vsupply"
let vhold_op = v(vhold)
set vho = "$&vhold_op"

* held-on sweeps, four a code: up on, dn on, both on, both idle (dc1 to dc12)
* A positive i(vforce) is current sourced by the pump.
foreach code 0 5 15
  if $code = 5
    alter vic0 dc=$vs
    alter vic2 dc=$vs
  end
  if $code = 15
    alter vic1 dc=$vs
    alter vic3 dc=$vs
  end

  alter vup_o dc=-$vs
  alter vupb_o dc=$vs
  dc vforce 0.4 1.3 0.05
  let iout = i(vforce)

  alter vup_o dc=0
  alter vupb_o dc=0
  alter vdn_o dc=-$vs
  alter vdnb_o dc=$vs
  dc vforce 0.4 1.3 0.05
  let iout = -i(vforce)

  alter vup_o dc=-$vs
  alter vupb_o dc=$vs
  dc vforce 0.4 1.3 0.05
  let iout = i(vforce)

  alter vup_o dc=0
  alter vupb_o dc=0
  alter vdn_o dc=0
  alter vdnb_o dc=0
  dc vforce 0.4 1.3 0.05
  let iout = i(vforce)
  let iref = i(vmeas_ref)
end

* bleed codes +15 and -15 at icode 15 (dc13, dc14)
alter vbl0 dc=$vs
alter vbl1 dc=$vs
alter vbl2 dc=$vs
alter vbl3 dc=$vs
dc vforce 0.85 0.85 0.1
let iout = i(vforce)
alter vbl4 dc=$vs
dc vforce 0.85 0.85 0.1
let iout = i(vforce)

* the same two bleed codes at icode 0 (dc15, dc16)
alter vic0 dc=0
alter vic1 dc=0
alter vic2 dc=0
alter vic3 dc=0
alter vbl4 dc=0
dc vforce 0.85 0.85 0.1
let iout = i(vforce)
alter vbl4 dc=$vs
dc vforce 0.85 0.85 0.1
let iout = i(vforce)

* capacitance at vctrl at the loop's pole frequency, pump and filter without the VCO
alter vbl0 dc=0
alter vbl1 dc=0
alter vbl2 dc=0
alter vbl3 dc=0
alter vbl4 dc=0
ac lin 1 30meg 30meg
let cv = imag(-i(vforce))/(2*pi*30e6)*1e15
let vctrl_cap_ff = real(cv)
echo "vctrl_cap_ff = $&vctrl_cap_ff"

* the pump's own conductance on vctrl, filter current taken out
ac lin 1 10meg 10meg
let gpump = real(-i(vforce) - i(vmeas_lpf))*1e6
echo "pump_conductance_10mhz_us = $&gpump"

* icode 0
setplot dc1
meas dc up0 find iout at=0.85
setplot dc2
meas dc dn0 find iout at=0.85
setplot dc4
meas dc ref0 find iref at=0.85
meas dc idle0 find iout at=0.85
setplot dc3
let mm = 100*iout/((dc1.iout + dc2.iout)/2)
let amm = abs(mm)
meas dc mm_in0 max amm from=0.5 to=1.2
meas dc mm_out0 max amm from=0.4 to=1.3
let icp_up_ua = dc1.up0*1e6
let icp_dn_ua = dc2.dn0*1e6
let icp_norm_ua = (dc1.up0 + dc2.dn0)/2*10e-6/dc4.ref0*1e6
let idle_na = dc4.idle0*1e9
echo "icp_up_c0_ua = $&icp_up_ua"
echo "icp_dn_c0_ua = $&icp_dn_ua"
echo "icp_c0_at_10ua_ref_ua = $&icp_norm_ua"
echo "mismatch_dc_c0_05_12_pct = $&mm_in0"
echo "mismatch_dc_c0_04_13_pct = $&mm_out0"
echo "idle_out_c0_na = $&idle_na"

* icode 5
setplot dc5
meas dc up5 find iout at=0.85
setplot dc6
meas dc dn5 find iout at=0.85
setplot dc8
meas dc ref5 find iref at=0.85
meas dc idle5 find iout at=0.85
setplot dc7
let mm = 100*iout/((dc5.iout + dc6.iout)/2)
let amm = abs(mm)
meas dc mm_in5 max amm from=0.5 to=1.2
meas dc mm_out5 max amm from=0.4 to=1.3
let icp_up_ua = dc5.up5*1e6
let icp_dn_ua = dc6.dn5*1e6
let icp_norm_ua = (dc5.up5 + dc6.dn5)/2*10e-6/dc8.ref5*1e6
let idle_na = dc8.idle5*1e9
echo "icp_up_c5_ua = $&icp_up_ua"
echo "icp_dn_c5_ua = $&icp_dn_ua"
echo "icp_c5_at_10ua_ref_ua = $&icp_norm_ua"
echo "mismatch_dc_c5_05_12_pct = $&mm_in5"
echo "mismatch_dc_c5_04_13_pct = $&mm_out5"
echo "idle_out_c5_na = $&idle_na"

* icode 15
setplot dc9
meas dc up15 find iout at=0.85
setplot dc10
meas dc dn15 find iout at=0.85
setplot dc12
meas dc ref15 find iref at=0.85
meas dc idle15 find iout at=0.85
setplot dc11
let mm = 100*iout/((dc9.iout + dc10.iout)/2)
let amm = abs(mm)
meas dc mm_in15 max amm from=0.5 to=1.2
meas dc mm_out15 max amm from=0.4 to=1.3
let icp_up_ua = dc9.up15*1e6
let icp_dn_ua = dc10.dn15*1e6
let icp_norm_ua = (dc9.up15 + dc10.dn15)/2*10e-6/dc12.ref15*1e6
let idle_na = dc12.idle15*1e9
echo "icp_up_c15_ua = $&icp_up_ua"
echo "icp_dn_c15_ua = $&icp_dn_ua"
echo "icp_c15_at_10ua_ref_ua = $&icp_norm_ua"
echo "mismatch_dc_c15_05_12_pct = $&mm_in15"
echo "mismatch_dc_c15_04_13_pct = $&mm_out15"
echo "idle_out_c15_na = $&idle_na"

* worst held-on mismatch of the three codes
setplot dc12
let wmm_in = max(dc3.mm_in0, max(dc7.mm_in5, dc11.mm_in15))
let wmm_out = max(dc3.mm_out0, max(dc7.mm_out5, dc11.mm_out15))
let icp_ref_ua = dc8.ref5*1e6
echo "mismatch_dc_05_12_pct = $&wmm_in"
echo "mismatch_dc_04_13_pct = $&wmm_out"
echo "icp_ref_ua = $&icp_ref_ua"

setplot dc13
let bleed_p15_na = (iout - dc12.idle15)*1e9
let bleed_p15_pct = 100*(iout - dc12.idle15)/dc9.up15
echo "bleed_p15_na = $&bleed_p15_na"
echo "bleed_p15_pct = $&bleed_p15_pct"
setplot dc14
let bleed_m15_na = (iout - dc12.idle15)*1e9
let bleed_m15_pct = 100*(iout - dc12.idle15)/dc9.up15
echo "bleed_m15_na = $&bleed_m15_na"
echo "bleed_m15_pct = $&bleed_m15_pct"
setplot dc15
let bleed_p15_c0_pct = 100*(iout - dc4.idle0)/dc1.up0
echo "bleed_p15_c0_pct = $&bleed_p15_c0_pct"
setplot dc16
let bleed_m15_c0_pct = 100*(iout - dc4.idle0)/dc1.up0
echo "bleed_m15_c0_pct = $&bleed_m15_c0_pct"
set icp0 = "$&dc1.up0"
set icp5 = "$&dc5.up5"
set icp15 = "$&dc9.up15"

* locked-like cycles: equal up and dn pulses every 20 ns, filter preset to the test voltage
set wq_in = 0
set wq_out = 0
foreach vtest 0.4 0.5 0.85 1.2 1.3
    alterparam vpre=$vtest
    rusage time
    reset
    alter rforce 1e12
    tran 2p 65n 0 20p
    meas tran qnet integ i(vmeas_lpf) from=44n to=64n
    meas tran tw_on when v(up)=0.9 rise=3
    meas tran tw_off when v(up)=0.9 fall=3
    let q_fc = qnet*1e15
    let q_pct = 100*qnet/($icp0*(tw_off - tw_on))
    let tw_ps = (tw_off - tw_on)*1e12
    let aq = abs(q_pct)
    let lab = $vtest*100
    set labs = "$&lab"
    echo "locked_c0_q_fc_v$labs = $&q_fc"
    echo "locked_c0_q_pct_v$labs = $&q_pct"
    echo "locked_c0_up_width_ps_v$labs = $&tw_ps"
    if aq > $wq_out
      set wq_out = "$&aq"
    end
    if (aq > $wq_in) & ($vtest > 0.45) & ($vtest < 1.25)
      set wq_in = "$&aq"
    end
end
foreach vtest 0.4 0.5 0.85 1.2 1.3
    alterparam vpre=$vtest
    rusage time
    reset
    alter rforce 1e12
    alter vic0 dc=$vs
    alter vic2 dc=$vs
    tran 2p 65n 0 20p
    meas tran qnet integ i(vmeas_lpf) from=44n to=64n
    meas tran tw_on when v(up)=0.9 rise=3
    meas tran tw_off when v(up)=0.9 fall=3
    let q_fc = qnet*1e15
    let q_pct = 100*qnet/($icp5*(tw_off - tw_on))
    let tw_ps = (tw_off - tw_on)*1e12
    let aq = abs(q_pct)
    let lab = $vtest*100
    set labs = "$&lab"
    echo "locked_c5_q_fc_v$labs = $&q_fc"
    echo "locked_c5_q_pct_v$labs = $&q_pct"
    echo "locked_c5_up_width_ps_v$labs = $&tw_ps"
    if aq > $wq_out
      set wq_out = "$&aq"
    end
    if (aq > $wq_in) & ($vtest > 0.45) & ($vtest < 1.25)
      set wq_in = "$&aq"
    end
end
foreach vtest 0.4 0.5 0.85 1.2 1.3
    alterparam vpre=$vtest
    rusage time
    reset
    alter rforce 1e12
    alter vic0 dc=$vs
    alter vic1 dc=$vs
    alter vic2 dc=$vs
    alter vic3 dc=$vs
    tran 2p 65n 0 20p
    meas tran qnet integ i(vmeas_lpf) from=44n to=64n
    meas tran tw_on when v(up)=0.9 rise=3
    meas tran tw_off when v(up)=0.9 fall=3
    let q_fc = qnet*1e15
    let q_pct = 100*qnet/($icp15*(tw_off - tw_on))
    let tw_ps = (tw_off - tw_on)*1e12
    let aq = abs(q_pct)
    let lab = $vtest*100
    set labs = "$&lab"
    echo "locked_c15_q_fc_v$labs = $&q_fc"
    echo "locked_c15_q_pct_v$labs = $&q_pct"
    echo "locked_c15_up_width_ps_v$labs = $&tw_ps"
    if aq > $wq_out
      set wq_out = "$&aq"
    end
    if (aq > $wq_in) & ($vtest > 0.45) & ($vtest < 1.25)
      set wq_in = "$&aq"
    end
end
echo "mismatch_locked_05_12_pct = $wq_in"
echo "mismatch_locked_04_13_pct = $wq_out"

* lone up and lone dn pulses at icode 5 into vctrl held at 0.85 V by vforce
alterparam vpre=0.85
rusage time
reset
alter vic0 dc=$vs
alter vic2 dc=$vs
alter @vdn_p[pulse] = [ $vs $vs 5n 50p 50p 150p 20n ]
alter @vdnb_p[pulse] = [ 0 0 5n 50p 50p 150p 20n ]
tran 2p 65n 0 20p
meas tran qnet integ i(vforce) from=44n to=64n
meas tran ipeak max i(vforce) from=44n to=64n
meas tran tw_on when v(up)=0.9 rise=3
meas tran tw_off when v(up)=0.9 fall=3
let ratio = qnet/($icp5*(tw_off - tw_on))
let peak = ipeak/$icp5
echo "up_pulse_charge_ratio = $&ratio"
echo "up_pulse_peak_ratio = $&peak"

rusage time
reset
alter vic0 dc=$vs
alter vic2 dc=$vs
alter @vup_p[pulse] = [ $vs $vs 5n 50p 50p 150p 20n ]
alter @vupb_p[pulse] = [ 0 0 5n 50p 50p 150p 20n ]
tran 2p 65n 0 20p
meas tran qnet integ i(vforce) from=44n to=64n
meas tran ipeak min i(vforce) from=44n to=64n
meas tran tw_on when v(dn)=0.9 rise=3
meas tran tw_off when v(dn)=0.9 fall=3
let ratio = -qnet/($icp5*(tw_off - tw_on))
let peak = -ipeak/$icp5
echo "dn_pulse_charge_ratio = $&ratio"
echo "dn_pulse_peak_ratio = $&peak"

* hold from 0 V and from 1.8 V at icode 5, pulses idle, hold rising at 10 ns
foreach vtest 0 1.8
  alterparam vpre=$vtest
  alterparam thold=10n
  rusage time
  reset
  alter rforce 1e12
  alter vic0 dc=$vs
  alter vic2 dc=$vs
  alter @vup_p[pulse] = [ $vs $vs 5n 50p 50p 150p 20n ]
  alter @vupb_p[pulse] = [ 0 0 5n 50p 50p 150p 20n ]
  alter @vdn_p[pulse] = [ $vs $vs 5n 50p 50p 150p 20n ]
  alter @vdnb_p[pulse] = [ 0 0 5n 50p 50p 150p 20n ]
  tran 100p 2.5u 0 2n
  let err = abs(v(vctrl) - v(vhold))
  let errmid = abs(v(xlpf.mid) - v(vhold))
  meas tran t_hold when v(hold)=0.9 rise=1
  meas tran err_end find err at=2.5u
  meas tran errm_end find errmid at=2.5u
  let lab = $vtest*10
  set labs = "$&lab"
  if err_end < 0.01
    meas tran t_in when err=0.01 fall=last
    let settle_ns = (t_in - t_hold)*1e9
    echo "hold_settle_ns_from_v$labs = $&settle_ns"
  else
    echo "vctrl not within 10 mV of vhold by 2.5 us"
  end
  if errm_end < 0.01
    meas tran tm_in when errmid=0.01 fall=last
    let settle_mid_ns = (tm_in - t_hold)*1e9
    echo "hold_settle_c1_ns_from_v$labs = $&settle_mid_ns"
  end
end

rusage time
.endc
.end
