* dtc_timing bench: DTC code settle margin before the next div_clk edge at 1.1 GHz and modulus 17
.include "$ROOT/spice/pfd.spice"
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

* VCO at 1.1 GHz, three mod1 pulses 17 periods apart
.param fclk=1.1e9 tclk={1/fclk}
.param modulus=17
.param pulse1=4 pulse2={pulse1+modulus} pulse3={pulse1+2*modulus}
.param tstop=42n

* inverter of kit devices for the VCO stand-in and mod1
.subckt bench_inv in out vdd vss wp=2 wn=1
xp out in vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nrd={0.29/wp} nrs={0.29/wp}
xn out in vss vss sky130_fd_pr__nfet_01v8 l=0.15 w={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nrd={0.29/wn} nrs={0.29/wn}
.ends

vsupply vdd 0 {vdd}

* VCO stand-in, high for 43% of a period like the ring's output, through two buffer stages
vsource source 0 pulse(0 {vdd} 0.2n 80p 80p {0.43*tclk-80p} {tclk})
xclk1 source clk_pre vdd 0 bench_inv wp=2 wn=1
xclk2 clk_pre clk vdd 0 bench_inv wp=6 wn=3
* other VCO loads: divider cell 1 clock (extracted, about 35 fF), monitor divider and output buffer
xvco_load clk vco_load vdd 0 bench_inv wp=4 wn=2
cdivider_clk clk 0 35f

* mod1, one VCO period wide, launched with the rising VCO edge as cell 1 does
vmod mod_source 0 pwl(0 0
+ {0.2n+pulse1*tclk} 0 {0.28n+pulse1*tclk} {vdd} {0.2n+(pulse1+1)*tclk} {vdd} {0.28n+(pulse1+1)*tclk} 0
+ {0.2n+pulse2*tclk} 0 {0.28n+pulse2*tclk} {vdd} {0.2n+(pulse2+1)*tclk} {vdd} {0.28n+(pulse2+1)*tclk} 0
+ {0.2n+pulse3*tclk} 0 {0.28n+pulse3*tclk} {vdd} {0.2n+(pulse3+1)*tclk} {vdd} {0.28n+(pulse3+1)*tclk} 0)
xmod1 mod_source mod_pre vdd 0 bench_inv wp=2 wn=1
xmod2 mod_pre mod1 vdd 0 bench_inv wp=2 wn=1
cmod1 mod1 0 3f

* retiming flop and the DTC
xretime mod1 clk div_clk vdd 0 retime_ff
xdtc div_clk code0 code1 code2 code3 code4 code5 code6 code7 fb vdd 0 dtc
xdiv_clk_in div_clk 0 0 vdd vdd div_clk_l sky130_fd_sc_hd__buf_1

* fb loads: PFD, bang-bang flop and the logic's dtc_clk input; ref parked low
vref_source ref_source 0 {vdd}
xref_inv ref_source 0 0 vdd vdd ref sky130_fd_sc_hd__inv_1
xpfd ref fb up upb dn dnb vdd 0 pfd
xbbpd ref fb early vdd 0 bbpd
xearly_in early 0 0 vdd vdd early_l sky130_fd_sc_hd__buf_1
xfb_in fb 0 0 vdd vdd dtc_clk sky130_fd_sc_hd__buf_1

* The register's clock comes from dtc_clk in the chain run. The settle sweep swaps these two
* resistors and clocks it from a source instead, whose fall the sweep moves.
rchain dtc_clk load_clk 1
vload load_clk_source 0 pwl(0 {vdd} 3n {vdd} 3.1n 0)
rsweep load_clk_source load_clk 1e9

* code register as synthesised (dfrtn_1 on dtc_clk), each bit through a kit buffer to the DTC
vreset reset_n 0 pwl(0 0 0.2n 0 0.3n {vdd})
vnext code_next 0 pwl(0 {vdd} 22n {vdd} 22.1n 0)
xreg0 load_clk code_next reset_n 0 0 vdd vdd q0 sky130_fd_sc_hd__dfrtn_1
xreg1 load_clk code_next reset_n 0 0 vdd vdd q1 sky130_fd_sc_hd__dfrtn_1
xreg2 load_clk code_next reset_n 0 0 vdd vdd q2 sky130_fd_sc_hd__dfrtn_1
xreg3 load_clk code_next reset_n 0 0 vdd vdd q3 sky130_fd_sc_hd__dfrtn_1
xreg4 load_clk code_next reset_n 0 0 vdd vdd q4 sky130_fd_sc_hd__dfrtn_1
xreg5 load_clk code_next reset_n 0 0 vdd vdd q5 sky130_fd_sc_hd__dfrtn_1
xreg6 load_clk code_next reset_n 0 0 vdd vdd q6 sky130_fd_sc_hd__dfrtn_1
xreg7 load_clk code_next reset_n 0 0 vdd vdd q7 sky130_fd_sc_hd__dfrtn_1
xout0 q0 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_1
xout1 q1 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_1
xout2 q2 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_1
xout3 q3 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_1
xout4 q4 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_1
xout5 q5 0 0 vdd vdd code5 sky130_fd_sc_hd__buf_1
xout6 q6 0 0 vdd vdd code6 sky130_fd_sc_hd__buf_1
xout7 q7 0 0 vdd vdd code7 sky130_fd_sc_hd__buf_1

* Presets: div_clk low, and each register bit's slave latch at old_state (high for Q low). The
* sweep sets old_state to start from the old code, settled, with no load before t = 0.
.param old_state={vdd}
.ic v(xretime.hold_n)={vdd} v(xretime.hold)=0
+ v(xreg0.a_1283_21#)={old_state} v(xreg1.a_1283_21#)={old_state} v(xreg2.a_1283_21#)={old_state} v(xreg3.a_1283_21#)={old_state}
+ v(xreg4.a_1283_21#)={old_state} v(xreg5.a_1283_21#)={old_state} v(xreg6.a_1283_21#)={old_state} v(xreg7.a_1283_21#)={old_state}
.options method=trap klu
.tran 10p {tstop} 0 10p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* chain run: div_clk edges 1 to 3 at codes 0, 255 and 0, the register on dtc_clk
run
wrdata dtc_timing_chain.dat v(clk) v(mod1) v(div_clk) v(fb) v(dtc_clk) v(load_clk) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
let supply = v(vdd)[0]
let level = supply / 2
let edge1 = -1
let edge2 = -1
let out2 = -1
meas tran edge1 when v(div_clk)=$&level rise=1
meas tran edge2 when v(div_clk)=$&level rise=2
meas tran out2 when v(fb)=$&level rise=2

* sweep state, kept in the const plot
* The tolerance is a fifth of the 5 ps INL limit, so a settled code adds no visible error.
setplot const
let high = tran1.supply
let half = high / 2
let tolerance = 1e-12
let tolerance_ps = tolerance * 1e12
let trials = 5
let edge = tran1.edge1
let finish = tran1.edge1 + tran1.out2 - tran1.edge2 + 0.5e-9
let direction = 0
let trial = 0
let new = 0
let reference_delay = 0
let early = 0
let late = 0
let load_at = 0
destroy all
echo "tolerance_ps $&const.tolerance_ps" > dtc_timing_settle.txt
echo "run load_ps edge_ps delay_ps a0_ps a1_ps a2_ps a3_ps a4_ps a5_ps a6_ps a7_ps" >> dtc_timing_settle.txt
if const.edge < 0 or const.finish < const.edge or const.finish > const.edge + 20e-9
  echo "failed chain" >> dtc_timing_settle.txt
  quit
end

* Settle sweep on edge 1 of the chain run. The register holds the old code from t = 0 and loads
* the new one when load_clk falls at load_at. The reference run loads it at 0.5 ns, long before
* the edge. We compare with that rather than with the new code held from t = 0, because bits
* switched off shift later edges by a few ps against bits never switched on (their MIM bottom
* plates are left floating). The trials then move load_at by bisection over code arrivals
* from 2 ns before the edge to 0.2 ns after it, keeping the edge delay within tolerance of
* the reference run's.
while const.direction < 2
  if const.direction = 0
    set sense = rise
    alterparam old_state = $&const.high
    let const.new = const.high
  else
    set sense = fall
    alterparam old_state = 0
    let const.new = 0
  end
  rusage time
  reset
  alter rchain = 1e9
  alter rsweep = 1
  alter @vreset[pwl] = [ 0 $&const.high 0.2e-9 $&const.high 0.3e-9 $&const.high ]
  alter @vnext[pwl] = [ 0 $&const.new 1e-9 $&const.new 1.1e-9 $&const.new ]
  let const.trial = -1
  while const.trial < const.trials
    if const.trial < 0
      let const.load_at = 0.5e-9
    else
      let const.load_at = (const.early + const.late) / 2
    end
    let load_end = const.load_at + 1e-10
    alter @vload[pwl] = [ 0 $&const.high $&const.load_at $&const.high $&load_end 0 ]
    tran 10p $&const.finish 0 10p
    let t_in = -1
    let t_out = -1
    let a0 = -1
    let a1 = -1
    let a2 = -1
    let a3 = -1
    let a4 = -1
    let a5 = -1
    let a6 = -1
    let a7 = -1
    meas tran t_in when v(div_clk)=$&const.half rise=1
    meas tran t_out when v(fb)=$&const.half rise=1
    meas tran a0 when v(code0)=$&const.half $sense=1
    meas tran a1 when v(code1)=$&const.half $sense=1
    meas tran a2 when v(code2)=$&const.half $sense=1
    meas tran a3 when v(code3)=$&const.half $sense=1
    meas tran a4 when v(code4)=$&const.half $sense=1
    meas tran a5 when v(code5)=$&const.half $sense=1
    meas tran a6 when v(code6)=$&const.half $sense=1
    meas tran a7 when v(code7)=$&const.half $sense=1
    let delay = t_out - t_in
    let arrival = max(max(max(a0, a1), max(a2, a3)), max(max(a4, a5), max(a6, a7)))
    let load_ps = const.load_at * 1e12
    let edge_ps = t_in * 1e12
    let delay_ps = delay * 1e12
    let a0_ps = a0 * 1e12
    let a1_ps = a1 * 1e12
    let a2_ps = a2 * 1e12
    let a3_ps = a3 * 1e12
    let a4_ps = a4 * 1e12
    let a5_ps = a5 * 1e12
    let a6_ps = a6 * 1e12
    let a7_ps = a7 * 1e12
    if const.trial < 0
      let const.reference_delay = delay
      let const.early = t_in - arrival + const.load_at - 2e-9
      let const.late = t_in - arrival + const.load_at + 0.2e-9
      if const.early < 1e-9
        let const.early = 1e-9
      end
      set label = reference_$sense
    else
      set label = $sense
      if abs(delay - const.reference_delay) <= const.tolerance
        let const.early = const.load_at
      else
        let const.late = const.load_at
      end
    end
    echo "$label $&load_ps $&edge_ps $&delay_ps $&a0_ps $&a1_ps $&a2_ps $&a3_ps $&a4_ps $&a5_ps $&a6_ps $&a7_ps" >> dtc_timing_settle.txt
    destroy all
    let const.trial = const.trial + 1
  end
  let const.direction = const.direction + 1
end
echo "end" >> dtc_timing_settle.txt
rusage time
.endc
.end
