* divider bench: moduli 16 to 31 and a 17 to 23 sequence at 1.3 GHz, clocked by the loaded VCO cell

.include "$ROOT/spice/divider.spice"
.include "$ROOT/spice/mon_div16.spice"
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

* The VCO side is included here for signoff/frontend.toml, whose library holds only the front end.
* Under signoff/clamod.toml these copies are dropped for the library's own.
.include "$ROOT/build/xschem/bias.spice"
.include "$ROOT/build/xschem/vco.spice"
.include "$ROOT/build/xschem/tspc_div2.spice"
.include "$ROOT/build/xschem/outbuf.spice"

* inverter of kit devices in place of the DTC's input stage
.subckt bench_inv in out vdd vss wp=2 wn=1
xp out in vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nrd={0.29/wp} nrs={0.29/wp}
xn out in vss vss sky130_fd_pr__nfet_01v8 l=0.15 w={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nrd={0.29/wn} nrs={0.29/wn}
.ends

* supplies, the divider and retimer on their own
vsupply vdd 0 {vdd}
vdut vdd_dut 0 {vdd}

* bias block, with diode loads on the pump's and the OTA's reference outputs
xbias vdd icp_ref iota ivco itrk vhold vref vdd 0 bias
xitrk_load itrk itrk vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xicp_load icp_ref icp_ref vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
xiota_load iota iota vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.073 nrs=0.073 sa=0 sb=0 sd=0
cvhold vhold 0 10f

* VCO cell, released at 1 ns, with vtrack on vhold where hold parks it.
* vctrl is a plain DC source at the node, and the search below sets it and the band pins.
.param vctrl_set=0.85 band_bit0=0 band_bit1=0 band_bit2=0 band_bit3=0
vvctrl vctrl 0 {vctrl_set}
vband0 band0 0 {vdd*band_bit0}
vband1 band1 0 {vdd*band_bit1}
vband2 band2 0 {vdd*band_bit2}
vband3 band3 0 {vdd*band_bit3}
ven enp 0 pwl(0 0 1n 0 1.1n {vdd})
ren enp en 1k
xvco vctrl vhold vref vhold band0 band1 band2 band3 en ivco clk vdd 0 vco

* the other blocks on vco_out in the loop
xmon clk mon_clk vdd 0 mon_div16
cmon mon_clk 0 2f
xoutbuf clk clk_out vdd 0 outbuf
cclk_out clk_out 0 100f

* device under test
xdiv clk p0 p1 p2 p3 mod1 vdd_dut 0 divider
xret mod1 clk div_clk vdd_dut 0 retime_ff
cmod1 mod1 0 3f

* div_clk loads: DTC input stage and the logic's kit buffer
xdtc_load div_clk dtc_load vdd 0 bench_inv wp=4 wn=2
xlogic_clock div_clk 0 0 vdd vdd logic_clock sky130_fd_sc_hd__buf_2
cdiv_clk div_clk 0 5f
clogic_clock logic_clock 0 5f

* P word register on the falling div_clk edge, a ring of words in XSPICE
* The flop delay is kept at 10 ps so the update is the earliest the logic can make.
aclock [div_clk] [div_digital] clock_bridge
ainvert div_digital advance clock_invert
.model clock_bridge adc_bridge(in_low={vdd/2-0.01} in_high={vdd/2+0.01} rise_delay=1p fall_delay=1p)
.model clock_invert d_inverter(rise_delay=10p fall_delay=10p input_load=1f)
.model ring_ic0 d_dff(clk_delay=10p set_delay=10p reset_delay=10p ic=0 rise_delay=10p fall_delay=10p data_load=1f clk_load=1f set_load=1f reset_load=1f)
.model ring_ic1 d_dff(clk_delay=10p set_delay=10p reset_delay=10p ic=1 rise_delay=10p fall_delay=10p data_load=1f clk_load=1f set_load=1f reset_load=1f)

* one ring a bit, loaded with clamod.divider.SEQUENCE, stage 0 drives the bridge
aring0_0 ring0_1 advance null null word0 null ring_ic0
aring0_1 ring0_2 advance null null ring0_1 null ring_ic0
aring0_2 ring0_3 advance null null ring0_2 null ring_ic0
aring0_3 ring0_4 advance null null ring0_3 null ring_ic0
aring0_4 ring0_5 advance null null ring0_4 null ring_ic0
aring0_5 ring0_6 advance null null ring0_5 null ring_ic0
aring0_6 ring0_7 advance null null ring0_6 null ring_ic0
aring0_7 ring0_8 advance null null ring0_7 null ring_ic0
aring0_8 ring0_9 advance null null ring0_8 null ring_ic1
aring0_9 ring0_10 advance null null ring0_9 null ring_ic1
aring0_10 ring0_11 advance null null ring0_10 null ring_ic0
aring0_11 ring0_12 advance null null ring0_11 null ring_ic0
aring0_12 ring0_13 advance null null ring0_12 null ring_ic1
aring0_13 ring0_14 advance null null ring0_13 null ring_ic1
aring0_14 ring0_15 advance null null ring0_14 null ring_ic0
aring0_15 ring0_16 advance null null ring0_15 null ring_ic0
aring0_16 ring0_17 advance null null ring0_16 null ring_ic1
aring0_17 ring0_18 advance null null ring0_17 null ring_ic1
aring0_18 ring0_19 advance null null ring0_18 null ring_ic0
aring0_19 ring0_20 advance null null ring0_19 null ring_ic0
aring0_20 ring0_21 advance null null ring0_20 null ring_ic1
aring0_21 ring0_22 advance null null ring0_21 null ring_ic1
aring0_22 ring0_23 advance null null ring0_22 null ring_ic0
aring0_23 ring0_24 advance null null ring0_23 null ring_ic0
aring0_24 ring0_25 advance null null ring0_24 null ring_ic1
aring0_25 ring0_26 advance null null ring0_25 null ring_ic1
aring0_26 ring0_27 advance null null ring0_26 null ring_ic1
aring0_27 ring0_28 advance null null ring0_27 null ring_ic1
aring0_28 ring0_29 advance null null ring0_28 null ring_ic1
aring0_29 ring0_30 advance null null ring0_29 null ring_ic1
aring0_30 ring0_31 advance null null ring0_30 null ring_ic1
aring0_31 ring0_32 advance null null ring0_31 null ring_ic0
aring0_32 ring0_33 advance null null ring0_32 null ring_ic0
aring0_33 ring0_34 advance null null ring0_33 null ring_ic1
aring0_34 ring0_35 advance null null ring0_34 null ring_ic1
aring0_35 ring0_36 advance null null ring0_35 null ring_ic1
aring0_36 ring0_37 advance null null ring0_36 null ring_ic1
aring0_37 ring0_38 advance null null ring0_37 null ring_ic1
aring0_38 ring0_39 advance null null ring0_38 null ring_ic0
aring0_39 ring0_40 advance null null ring0_39 null ring_ic1
aring0_40 ring0_41 advance null null ring0_40 null ring_ic1
aring0_41 ring0_42 advance null null ring0_41 null ring_ic0
aring0_42 ring0_43 advance null null ring0_42 null ring_ic0
aring0_43 ring0_44 advance null null ring0_43 null ring_ic1
aring0_44 ring0_45 advance null null ring0_44 null ring_ic0
aring0_45 ring0_46 advance null null ring0_45 null ring_ic1
aring0_46 ring0_47 advance null null ring0_46 null ring_ic1
aring0_47 word0 advance null null ring0_47 null ring_ic1
aring1_0 ring1_1 advance null null word1 null ring_ic0
aring1_1 ring1_2 advance null null ring1_1 null ring_ic0
aring1_2 ring1_3 advance null null ring1_2 null ring_ic0
aring1_3 ring1_4 advance null null ring1_3 null ring_ic0
aring1_4 ring1_5 advance null null ring1_4 null ring_ic0
aring1_5 ring1_6 advance null null ring1_5 null ring_ic0
aring1_6 ring1_7 advance null null ring1_6 null ring_ic0
aring1_7 ring1_8 advance null null ring1_7 null ring_ic0
aring1_8 ring1_9 advance null null ring1_8 null ring_ic0
aring1_9 ring1_10 advance null null ring1_9 null ring_ic0
aring1_10 ring1_11 advance null null ring1_10 null ring_ic1
aring1_11 ring1_12 advance null null ring1_11 null ring_ic1
aring1_12 ring1_13 advance null null ring1_12 null ring_ic1
aring1_13 ring1_14 advance null null ring1_13 null ring_ic1
aring1_14 ring1_15 advance null null ring1_14 null ring_ic0
aring1_15 ring1_16 advance null null ring1_15 null ring_ic0
aring1_16 ring1_17 advance null null ring1_16 null ring_ic0
aring1_17 ring1_18 advance null null ring1_17 null ring_ic0
aring1_18 ring1_19 advance null null ring1_18 null ring_ic1
aring1_19 ring1_20 advance null null ring1_19 null ring_ic1
aring1_20 ring1_21 advance null null ring1_20 null ring_ic1
aring1_21 ring1_22 advance null null ring1_21 null ring_ic1
aring1_22 ring1_23 advance null null ring1_22 null ring_ic0
aring1_23 ring1_24 advance null null ring1_23 null ring_ic0
aring1_24 ring1_25 advance null null ring1_24 null ring_ic0
aring1_25 ring1_26 advance null null ring1_25 null ring_ic1
aring1_26 ring1_27 advance null null ring1_26 null ring_ic0
aring1_27 ring1_28 advance null null ring1_27 null ring_ic1
aring1_28 ring1_29 advance null null ring1_28 null ring_ic1
aring1_29 ring1_30 advance null null ring1_29 null ring_ic0
aring1_30 ring1_31 advance null null ring1_30 null ring_ic0
aring1_31 ring1_32 advance null null ring1_31 null ring_ic1
aring1_32 ring1_33 advance null null ring1_32 null ring_ic1
aring1_33 ring1_34 advance null null ring1_33 null ring_ic1
aring1_34 ring1_35 advance null null ring1_34 null ring_ic1
aring1_35 ring1_36 advance null null ring1_35 null ring_ic0
aring1_36 ring1_37 advance null null ring1_36 null ring_ic0
aring1_37 ring1_38 advance null null ring1_37 null ring_ic1
aring1_38 ring1_39 advance null null ring1_38 null ring_ic0
aring1_39 ring1_40 advance null null ring1_39 null ring_ic0
aring1_40 ring1_41 advance null null ring1_40 null ring_ic1
aring1_41 ring1_42 advance null null ring1_41 null ring_ic1
aring1_42 ring1_43 advance null null ring1_42 null ring_ic1
aring1_43 ring1_44 advance null null ring1_43 null ring_ic1
aring1_44 ring1_45 advance null null ring1_44 null ring_ic0
aring1_45 ring1_46 advance null null ring1_45 null ring_ic0
aring1_46 ring1_47 advance null null ring1_46 null ring_ic1
aring1_47 word1 advance null null ring1_47 null ring_ic0
aring2_0 ring2_1 advance null null word2 null ring_ic1
aring2_1 ring2_2 advance null null ring2_1 null ring_ic1
aring2_2 ring2_3 advance null null ring2_2 null ring_ic1
aring2_3 ring2_4 advance null null ring2_3 null ring_ic1
aring2_4 ring2_5 advance null null ring2_4 null ring_ic1
aring2_5 ring2_6 advance null null ring2_5 null ring_ic1
aring2_6 ring2_7 advance null null ring2_6 null ring_ic0
aring2_7 ring2_8 advance null null ring2_7 null ring_ic0
aring2_8 ring2_9 advance null null ring2_8 null ring_ic0
aring2_9 ring2_10 advance null null ring2_9 null ring_ic0
aring2_10 ring2_11 advance null null ring2_10 null ring_ic0
aring2_11 ring2_12 advance null null ring2_11 null ring_ic0
aring2_12 ring2_13 advance null null ring2_12 null ring_ic0
aring2_13 ring2_14 advance null null ring2_13 null ring_ic0
aring2_14 ring2_15 advance null null ring2_14 null ring_ic1
aring2_15 ring2_16 advance null null ring2_15 null ring_ic1
aring2_16 ring2_17 advance null null ring2_16 null ring_ic1
aring2_17 ring2_18 advance null null ring2_17 null ring_ic1
aring2_18 ring2_19 advance null null ring2_18 null ring_ic1
aring2_19 ring2_20 advance null null ring2_19 null ring_ic1
aring2_20 ring2_21 advance null null ring2_20 null ring_ic1
aring2_21 ring2_22 advance null null ring2_21 null ring_ic1
aring2_22 ring2_23 advance null null ring2_22 null ring_ic0
aring2_23 ring2_24 advance null null ring2_23 null ring_ic0
aring2_24 ring2_25 advance null null ring2_24 null ring_ic0
aring2_25 ring2_26 advance null null ring2_25 null ring_ic1
aring2_26 ring2_27 advance null null ring2_26 null ring_ic0
aring2_27 ring2_28 advance null null ring2_27 null ring_ic1
aring2_28 ring2_29 advance null null ring2_28 null ring_ic1
aring2_29 ring2_30 advance null null ring2_29 null ring_ic0
aring2_30 ring2_31 advance null null ring2_30 null ring_ic0
aring2_31 ring2_32 advance null null ring2_31 null ring_ic1
aring2_32 ring2_33 advance null null ring2_32 null ring_ic0
aring2_33 ring2_34 advance null null ring2_33 null ring_ic1
aring2_34 ring2_35 advance null null ring2_34 null ring_ic0
aring2_35 ring2_36 advance null null ring2_35 null ring_ic0
aring2_36 ring2_37 advance null null ring2_36 null ring_ic1
aring2_37 ring2_38 advance null null ring2_37 null ring_ic1
aring2_38 ring2_39 advance null null ring2_38 null ring_ic1
aring2_39 ring2_40 advance null null ring2_39 null ring_ic0
aring2_40 ring2_41 advance null null ring2_40 null ring_ic1
aring2_41 ring2_42 advance null null ring2_41 null ring_ic0
aring2_42 ring2_43 advance null null ring2_42 null ring_ic1
aring2_43 ring2_44 advance null null ring2_43 null ring_ic0
aring2_44 ring2_45 advance null null ring2_44 null ring_ic1
aring2_45 ring2_46 advance null null ring2_45 null ring_ic1
aring2_46 ring2_47 advance null null ring2_46 null ring_ic1
aring2_47 word2 advance null null ring2_47 null ring_ic0
aring3_0 ring3_1 advance null null word3 null ring_ic0
aring3_1 ring3_2 advance null null ring3_1 null ring_ic0
aring3_2 ring3_3 advance null null ring3_2 null ring_ic0
aring3_3 ring3_4 advance null null ring3_3 null ring_ic0
aring3_4 ring3_5 advance null null ring3_4 null ring_ic0
aring3_5 ring3_6 advance null null ring3_5 null ring_ic0
aring3_6 ring3_7 advance null null ring3_6 null ring_ic1
aring3_7 ring3_8 advance null null ring3_7 null ring_ic1
aring3_8 ring3_9 advance null null ring3_8 null ring_ic1
aring3_9 ring3_10 advance null null ring3_9 null ring_ic1
aring3_10 ring3_11 advance null null ring3_10 null ring_ic1
aring3_11 ring3_12 advance null null ring3_11 null ring_ic1
aring3_12 ring3_13 advance null null ring3_12 null ring_ic1
aring3_13 ring3_14 advance null null ring3_13 null ring_ic1
aring3_14 ring3_15 advance null null ring3_14 null ring_ic1
aring3_15 ring3_16 advance null null ring3_15 null ring_ic1
aring3_16 ring3_17 advance null null ring3_16 null ring_ic1
aring3_17 ring3_18 advance null null ring3_17 null ring_ic1
aring3_18 ring3_19 advance null null ring3_18 null ring_ic1
aring3_19 ring3_20 advance null null ring3_19 null ring_ic1
aring3_20 ring3_21 advance null null ring3_20 null ring_ic1
aring3_21 ring3_22 advance null null ring3_21 null ring_ic1
aring3_22 ring3_23 advance null null ring3_22 null ring_ic0
aring3_23 ring3_24 advance null null ring3_23 null ring_ic0
aring3_24 ring3_25 advance null null ring3_24 null ring_ic0
aring3_25 ring3_26 advance null null ring3_25 null ring_ic0
aring3_26 ring3_27 advance null null ring3_26 null ring_ic0
aring3_27 ring3_28 advance null null ring3_27 null ring_ic0
aring3_28 ring3_29 advance null null ring3_28 null ring_ic0
aring3_29 ring3_30 advance null null ring3_29 null ring_ic0
aring3_30 ring3_31 advance null null ring3_30 null ring_ic0
aring3_31 ring3_32 advance null null ring3_31 null ring_ic0
aring3_32 ring3_33 advance null null ring3_32 null ring_ic0
aring3_33 ring3_34 advance null null ring3_33 null ring_ic0
aring3_34 ring3_35 advance null null ring3_34 null ring_ic0
aring3_35 ring3_36 advance null null ring3_35 null ring_ic0
aring3_36 ring3_37 advance null null ring3_36 null ring_ic0
aring3_37 ring3_38 advance null null ring3_37 null ring_ic0
aring3_38 ring3_39 advance null null ring3_38 null ring_ic0
aring3_39 ring3_40 advance null null ring3_39 null ring_ic0
aring3_40 ring3_41 advance null null ring3_40 null ring_ic0
aring3_41 ring3_42 advance null null ring3_41 null ring_ic0
aring3_42 ring3_43 advance null null ring3_42 null ring_ic0
aring3_43 ring3_44 advance null null ring3_43 null ring_ic0
aring3_44 ring3_45 advance null null ring3_44 null ring_ic0
aring3_45 ring3_46 advance null null ring3_45 null ring_ic0
aring3_46 ring3_47 advance null null ring3_46 null ring_ic0
aring3_47 word3 advance null null ring3_47 null ring_ic0

aword [word0 word1 word2 word3] [pin0 pin1 pin2 pin3] word_bridge
.model word_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=80p t_fall=80p)

* each P bit through its kit buffer, as from the logic
xpbuf0 pin0 0 0 vdd vdd p0 sky130_fd_sc_hd__buf_2
xpbuf1 pin1 0 0 vdd vdd p1 sky130_fd_sc_hd__buf_2
xpbuf2 pin2 0 0 vdd vdd p2 sky130_fd_sc_hd__buf_2
xpbuf3 pin3 0 0 vdd vdd p3 sky130_fd_sc_hd__buf_2
cp0 p0 0 10f
cp1 p1 0 10f
cp2 p2 0 10f
cp3 p3 0 10f

.options method=trap klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let supply = @vsupply[dc]
set vsup = $&supply
let level = supply/2
set half = $&level
let fcache = vector(16)*0

* At ff with the extracted front end, gmin and source stepping fail for some band settings. The
* transient operating point then runs 5 us in 5 ns steps with the ring held off by en, long enough
* for the VCO's vref filter to settle; ngspice's default 100 ns steps ended in runs that aborted.
optran 1 1 1 5n 5u 0

* Each case first finds its band and vctrl in short probes of the same deck. Probes at 0.85 V
* (near vhold at every corner) pick the fastest band that is not above the target, and are kept
* for the later cases. Secant steps on vctrl (0 V to vdd) then stop within 0.25%. Where the ring
* can't get there (ss at -40 C tops out near 1160 MHz), the case runs at the closest probe's
* setting, and vco_mhz_* shows the frequency it ran at.
foreach mhz 1300 900 1100
  let target = $mhz*1e6
  set lo = 0
  set hi = 15
  set fhi = 0
  set stage = 0
  set vnow = 0.85
  set vprev = 0
  set fprev = 0
  set vbest = 0.85
  set fbest = 0
  set probes = 0
  set final = 0
  repeat 12
    if $final < 2

* band pins and vctrl of this run
      if $stage < 4
        let band = floor(($lo + $hi)/2)
        let control = 0.85
      else
        let band = $lo
        let control = $vnow
      end
      if $final = 1
        let control = $vbest
      end
      let cached = 0
      if $stage < 4
        let cached = fcache[band]
      end
      set cached = $&cached
      set band = $&band
      set control = $&control

      if $cached = 0
        let bit0 = $band - 2*floor($band/2)
        let bit1 = floor($band/2) - 2*floor($band/4)
        let bit2 = floor($band/4) - 2*floor($band/8)
        let bit3 = floor($band/8)
        alterparam band_bit0=$&bit0
        alterparam band_bit1=$&bit1
        alterparam band_bit2=$&bit2
        alterparam band_bit3=$&bit3
        alterparam vctrl_set=$control
        rusage time
        reset
        if $final = 0
          let probe_stop = 4n + 8/target
          tran 5p $&probe_stop 0 15p
        else
          if $mhz = 1300
            tran 5p 870n 0 15p
          else
            tran 5p 70n 0 15p
          end
        end

* ring frequency and duty from the interpolated vdd/2 crossings after 4 ns
        let npts = length(time)
        let wave = v(clk)
        let above = wave gt $half
        let t0 = time[0,npts-2]
        let t1 = time[1,npts-1]
        let w0 = wave[0,npts-2]
        let w1 = wave[1,npts-1]
        let rising = (above[1,npts-1] - above[0,npts-2]) gt 0
        let falling = (above[0,npts-2] - above[1,npts-1]) gt 0
        let cross = t0 + ($half - w0)*(t1 - t0)/(w1 - w0 + 10*(1 - rising - falling))
        let counted = rising*(t0 gt 4n)
        let rises = floor(mean(counted)*length(counted) + 0.5)
        let freq = 0
        let duty = 0
        if rises >= 3
          let tfirst = vecmin(cross*counted + (1 - counted))
          let tlast = vecmax(cross*counted)
          let inside = falling*(cross gt tfirst)*(cross lt tlast)
          let high = mean(cross*inside)*length(inside) - mean(cross*counted)*length(counted) + tlast
          let freq = (rises - 1)/(tlast - tfirst)
          let duty = 100*high/(tlast - tfirst)
        end
        set fnew = $&freq
      else
        set fnew = $cached
      end

      if $final = 1
        if $mhz = 1300
          let clk2 = v(xdiv.clk2)
          let clk3 = v(xdiv.clk3)
          let clk4 = v(xdiv.clk4)
          let mod2 = v(xdiv.mod2)
          let mod3 = v(xdiv.mod3)
          let mod4 = v(xdiv.mod4)
          let sample_clock = v(xret.clkb)
          let sample_node = v(xret.fa_x)
          wrdata divider.dat v(clk) v(mod1) v(div_clk) v(p0) v(p1) v(p2) v(p3) clk2 clk3 clk4 mod2 mod3 mod4 sample_clock sample_node i(vdut)
        else
          wrdata divider_{$mhz}.dat v(clk) v(div_clk)
        end
        let fmhz = freq/1e6
        echo "vco_mhz_{$mhz} = $&fmhz"
        echo "vco_duty_{$mhz}_pct = $&duty"
        echo "vco_band_{$mhz} = $band"
        echo "vco_vctrl_{$mhz}_v = $control"
        set final = 2
      end
      setplot const

* search step
      if $final = 0
        set use = 1
        if $stage < 4
          set use = 0
          let fcache[$band] = $fnew
          if $fnew <= target
            set hi = $band
            set fhi = $fnew
          else
            let next = $band + 1
            set lo = $&next
          end
          let next = $stage + 1
          set stage = $&next
          if $stage = 4
            set vnow = 0.85
            if $lo = $hi
              if $fhi > 0
                set fnew = $fhi
                set use = 1
              end
            end
          end
        end
        if $use = 1
          let miss = abs($fnew - target)
          if miss < abs($fbest - target)
            set vbest = $vnow
            set fbest = $fnew
          end
          if miss < 0.0025*target
            set final = 1
          else
            let slope = 0.2*target
            if $fprev > 0
              if abs($vnow - $vprev) > 1e-4
                let slope = ($fnew - $fprev)/($vnow - $vprev)
              end
            end
            if slope < 0.02*target
              let slope = 0.02*target
            end
            let step = (target - $fnew)/slope
            if step > 0.4
              let step = 0.4
            end
            if step < -0.4
              let step = -0.4
            end
            let next = $vnow + step
            if next > $vsup
              let next = $vsup
            end
            if next < 0
              let next = 0
            end
            if abs(next - $vnow) < 1e-4
              set final = 1
            end
            set vprev = $vnow
            set fprev = $fnew
            set vnow = $&next
          end
        end
        if $cached = 0
          let next = $probes + 1
          set probes = $&next
        end
        if $probes >= 10
          set final = 1
        end
      end
    end
  end
end
rusage time
.endc

.end
