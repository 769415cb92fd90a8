* clamod pump balance: the fb minus ref offset at which the PFD and pump put no net charge a cycle
.include "$ROOT/spice/pfd.spice"
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

.param vpre=0.85 tper=20n thold=1 tr=100p
.param o1=-40p o2=-20p o3=0 o4=20p o5=40p
.ic v(vctrl)={vpre} v(xlpf.mid)={vpre}

vdd vdd 0 {vdd}

* bias block feeds the pump through ammeters
xbias vdd icp_ref_b iota_b ivco itrk vhold vref vdd 0 bias
xitrk_load itrk itrk vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
vmeas_ref icp_ref icp_ref_b 0
vmeas_iota iota iota_b 0
xvco_load ivco ivco vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1

* ref: 1 kohm, 100 ps edges, kit inverter
vrefsrc refsrc 0 pulse({vdd} 0 5n {tr} {tr} 9.9n {tper})
rrefsrc refsrc refin 1k
xrefinv refin 0 0 vdd vdd ref sky130_fd_sc_hd__inv_1

* fb: div_clk through 1 kohm and the kit inverter near the retiming flop's output stage
* into the DTC at code 128, loaded as in the loop, late by o1 to o5 at the PFD, each held for
* two periods after one period at zero. cal takes out the DTC's delay, measured in a short
* run first; the zero-offset edge comes no earlier than 0.5 ns.
.param cal=0
vdivsrc divsrc 0 pwl(0 {vdd}
+ {max(0.5n, 5n-cal)} {vdd} {max(0.5n, 5n-cal)+tr} 0 {15n-cal} 0 {15n-cal+tr} {vdd}
+ {25n+o1-cal} {vdd} {25n+o1-cal+tr} 0 {35n+o1-cal} 0 {35n+o1-cal+tr} {vdd}
+ {45n+o1-cal} {vdd} {45n+o1-cal+tr} 0 {55n+o1-cal} 0 {55n+o1-cal+tr} {vdd}
+ {65n+o2-cal} {vdd} {65n+o2-cal+tr} 0 {75n+o2-cal} 0 {75n+o2-cal+tr} {vdd}
+ {85n+o2-cal} {vdd} {85n+o2-cal+tr} 0 {95n+o2-cal} 0 {95n+o2-cal+tr} {vdd}
+ {105n+o3-cal} {vdd} {105n+o3-cal+tr} 0 {115n+o3-cal} 0 {115n+o3-cal+tr} {vdd}
+ {125n+o3-cal} {vdd} {125n+o3-cal+tr} 0 {135n+o3-cal} 0 {135n+o3-cal+tr} {vdd}
+ {145n+o4-cal} {vdd} {145n+o4-cal+tr} 0 {155n+o4-cal} 0 {155n+o4-cal+tr} {vdd}
+ {165n+o4-cal} {vdd} {165n+o4-cal+tr} 0 {175n+o4-cal} 0 {175n+o4-cal+tr} {vdd}
+ {185n+o5-cal} {vdd} {185n+o5-cal+tr} 0 {195n+o5-cal} 0 {195n+o5-cal+tr} {vdd}
+ {205n+o5-cal} {vdd} {205n+o5-cal+tr} 0 {215n+o5-cal} 0 {215n+o5-cal+tr} {vdd})
rdivsrc divsrc divin 1k
xdivinv divin 0 0 vdd vdd div_clk sky130_fd_sc_hd__inv_2
xdivload div_clk 0 0 vdd vdd div_clk_l sky130_fd_sc_hd__buf_1
xdtc div_clk 0 0 0 0 0 0 0 vdd fb vdd 0 dtc
xfbload fb 0 0 vdd vdd fb_l sky130_fd_sc_hd__buf_1
xbbpd ref fb early vdd 0 bbpd
xearlyload early 0 0 vdd vdd early_l sky130_fd_sc_hd__buf_1

xpfd ref fb up upb dn dnb vdd 0 pfd
.ic v(xpfd.r1)=0 v(xpfd.upc)={vdd} v(xpfd.f1)=0 v(xpfd.dnc)={vdd} v(early)=0 v(xbbpd.earlyb)={vdd}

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

* the real filter, an ammeter into it, and vctrl held at vhold through 1 ohm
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

* balance of PFD and pump at icode 4, vctrl held at vhold
* Each offset is measured at the PFD pins over the second of its two periods, and the first
* is left for the pump to settle after the step.
alterparam vpre=$vho
alterparam thold=1
rusage time
reset
alter vic2 dc=$vs
alter vforce dc=$vho
tran 2p 16n 0 5p
let vh = $vs/2
let tref = -1
let tfb = -1
meas tran tref when v(ref)=$&vh rise=1 td=2n
meas tran tfb when v(fb)=$&vh rise=1 td=2n
if tref < 0 | tfb < 0
  echo "cp_balance: the DTC delay run found no ref or fb edge, no balance figures printed"
  quit 1
end
let delay = tfb - tref
set calvalue = "$&delay"
alterparam cal = $calvalue
rusage time
reset
alter vic2 dc=$vs
alter vforce dc=$vho
tran 2p 225n 0 5p
let vh = $vs/2
let ipump = i(vforce) + i(vmeas_lpf)
let qgroup = vector(5)
let ogroup = vector(5)
set failed = 0
foreach g 0 1 2 3 4
  let cycle = 2*$g + 2
  let t0 = cycle*20n + 3n
  let t1 = t0 + 20n
  let tref = -1
  let tfb = -1
  let qk = 1
  meas tran tref when v(ref)=$&vh rise=1 td=$&t0
  meas tran tfb when v(fb)=$&vh rise=1 td=$&t0
  meas tran qk integ ipump from=$&t0 to=$&t1
  if tref < 0 | tfb < 0 | abs(qk) > 1e-12
    set failed = 1
  end
  let qg = qk
  let og = tfb - tref
  let qgroup[$g] = qg*1e15
  let ogroup[$g] = og*1e12
end
if $failed > 0
  echo "cp_balance: a balance measure failed, no balance figures printed"
  quit 1
end

* zero crossing of the net charge, linear between the two offsets around it
set found = 0
let qa = qgroup[0]
let oa = ogroup[0]
foreach g 1 2 3 4
  let qb = qgroup[$g]
  let ob = ogroup[$g]
  if ($found = 0) & (qa <= 0) & (qb > 0)
    let balance = oa - qa*(ob - oa)/(qb - qa)
    set found = 1
  end
  let qa = qb
  let oa = ob
end
if $found = 0
  echo "cp_balance: net charge does not change sign from -40 to +40 ps, no balance figure printed"
  quit 1
end
let q_m40 = qgroup[0]
let q_m20 = qgroup[1]
let q_0 = qgroup[2]
let q_p20 = qgroup[3]
let q_p40 = qgroup[4]
let o_m40 = ogroup[0]
let o_p40 = ogroup[4]
echo "balance_q_fc_m40 = $&q_m40"
echo "balance_q_fc_m20 = $&q_m20"
echo "balance_q_fc_0 = $&q_0"
echo "balance_q_fc_p20 = $&q_p20"
echo "balance_q_fc_p40 = $&q_p40"
echo "balance_offset_m40_ps = $&o_m40"
echo "balance_offset_p40_ps = $&o_p40"
echo "balance_ps = $&balance"
rusage time
.endc
.end
