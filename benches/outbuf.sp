outbuf: duty, edges and power into 100 fF, driven by the loaded VCO near 900 and 1100 MHz

* The band and vctrl of each copy come from the oscillator bench, and the corner is known
* here only by its supply (1.71 V ss, 1.8 V tt, 1.89 V ff). Each copy prints its frequency,
* so a copy that runs off its end of the range shows in the figures.

.include "$ROOT/spice/divider.spice"
.include "$ROOT/spice/mon_div16.spice"
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

* band (0 fastest) and vctrl of each copy at each corner
.param is_ss={vdd < 1.755 ? 1 : 0}
.param is_ff={vdd > 1.845 ? 1 : 0}
.param band_lo={is_ss ? 4 : (is_ff ? 9 : 5)}
.param vc_lo={is_ss ? 0.93 : (is_ff ? 0.985 : 0.75)}
.param band_hi={is_ss ? 1 : (is_ff ? 6 : 3)}
.param vc_hi={is_ss ? 0.77 : (is_ff ? 0.96 : 0.87)}

* The oscillator and every block on vco_out but the output buffer
.subckt vco_loaded vc_src b0 b1 b2 b3 en vco_out vdd vss
* bias block; the charge pump's and the OTA's reference inputs as diode loads (benches/bias.sp)
xbias vdd icp_ref iota ivco itrk vhold vref vdd vss bias
xitrk_load itrk itrk vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xload_cp icp_ref icp_ref vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
xload_ota iota iota vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.073 nrs=0.073 sa=0 sb=0 sd=0
cvhold vhold vss 10f
* vctrl through the loop filter's shunt path: 0.2 pF behind 5 kohm, so it settles in 5 ns
rf vc_src vctrl 5k
cf vctrl vss 0.2p
* vtrack on vhold, where hold parks it
xvco vctrl vhold vref vhold b0 b1 b2 b3 en ivco vco_out vdd vss vco
* divider at N = 16 + 4 = 20, the retiming flop and the monitor divider
xdivider vco_out vss vss vdd vss mod1 vdd vss divider
xretime mod1 vco_out div_clk vdd vss retime_ff
xmon vco_out mon_clk vdd vss mon_div16
* div_clk into the logic's kit buffer and the DTC input; mon_clk into the logic
xdiv_l div_clk vss vss vdd vdd div_clk_l sky130_fd_sc_hd__buf_1
cdiv_clk div_clk vss 5f
cdiv_l div_clk_l vss 5f
cmon mon_clk vss 2f
.ends

vdd vdd 0 {vdd}
* the ring is released at 1 ns (bias enabled from the start)
ven en 0 pwl(0 0 1n 0 1.1n {vdd})

* copy lo: slow band near 900 MHz
vclo vclo 0 {vc_lo}
vlob0 lob0 0 {vdd*(band_lo - 2*floor(band_lo/2))}
vlob1 lob1 0 {vdd*(floor(band_lo/2) - 2*floor(band_lo/4))}
vlob2 lob2 0 {vdd*(floor(band_lo/4) - 2*floor(band_lo/8))}
vlob3 lob3 0 {vdd*floor(band_lo/8)}
xlo vclo lob0 lob1 lob2 lob3 en vcolo vdd 0 vco_loaded
vprobelo vcolo inlo 0
vbuflo vbuflo 0 {vdd}
xbuflo inlo outlo vbuflo 0 outbuf
cloadlo outlo 0 100f

* copy hi: fast band near 1100 MHz
vchi vchi 0 {vc_hi}
vhib0 hib0 0 {vdd*(band_hi - 2*floor(band_hi/2))}
vhib1 hib1 0 {vdd*(floor(band_hi/2) - 2*floor(band_hi/4))}
vhib2 hib2 0 {vdd*(floor(band_hi/4) - 2*floor(band_hi/8))}
vhib3 hib3 0 {vdd*floor(band_hi/8)}
xhi vchi hib0 hib1 hib2 hib3 en vcohi vdd 0 vco_loaded
vprobehi vcohi inhi 0
vbufhi vbufhi 0 {vdd}
xbufhi inhi outhi vbufhi 0 outbuf
cloadhi outhi 0 100f

.ic v(xlo.vctrl)={vc_lo} v(xhi.vctrl)={vc_hi}
.save v(vdd) v(vcolo) v(outlo) v(vcohi) v(outhi) i(vbuflo) i(vbufhi) i(vprobelo) i(vprobehi)

.control
set num_threads=1
option method=trap
* Where gmin and source stepping fail (seen at ff), the transient
* operating point runs 200 ns with the ring held off by en, not ngspice's default 10 us.
optran 1 1 1 1n 200n 0
* at least 200 steps a cycle at 1.25 GHz; the ring's frequency and duty are settled by 8 ns
tran 2p 25n 0 4p

let npts = length(time)
let vsup = v(vdd)[npts-1]
let half = vsup/2
let low = 0.1*vsup
let high = 0.9*vsup
* ten whole cycles from the first rising edge after t0
let t0 = 11n
let ncyc = 10
let ncyc1 = ncyc + 1

let big = 1e99
let duty_min = big
let duty_max = -big
let vduty_min = big
let vduty_max = -big
let rise_worst = -big
let fall_worst = -big
let pwr_worst = -big
let cin_worst = -big
let allok = 1

foreach c lo hi
  let isout = 0
  foreach n vco out
* rising edges 1 and ncyc+1, and the high time summed over the ncyc cycles between
    let ta = -1
    let tb = -1
    meas tran ta when v($n$c)=half rise=1 td=t0
    meas tran tb when v($n$c)=half rise=$&ncyc1 td=t0
    let ok = 0
    if (ta > 0) and (tb > ta)
      let ok = 1
    end
    let sumhi = 0
    let k = 1
    while k <= ncyc
      let tr = -1
      let tf = -1
      meas tran tr when v($n$c)=half rise=$&k td=t0
      if tr > 0
        meas tran tf when v($n$c)=half fall=1 td=tr
      end
      if (tr > 0) and (tf > tr)
        let sumhi = sumhi + tf - tr
      else
        let ok = 0
      end
      let k = k + 1
    end
    if ok = 0
      let allok = 0
      echo "outbuf bench: no $&ncyc whole cycles at $n$c"
    else
      let duty = 100*sumhi/(tb - ta)
      let fmhz = ncyc/(tb - ta)/1e6
      echo "duty_{$n}_{$c}_pct = $&duty"
      echo "f_{$n}_{$c}_mhz = $&fmhz"
      if isout = 1
        if duty < duty_min
          let duty_min = duty
        end
        if duty > duty_max
          let duty_max = duty
        end
      else
        if duty < vduty_min
          let vduty_min = duty
        end
        if duty > vduty_max
          let vduty_max = duty
        end
      end
    end
    if isout = 0
      let tva = ta
      let tvb = tb
    else
      let toa = ta
      let tob = tb
    end
    let isout = isout + 1
  end

* edges at clk_out, 10 to 90%: one cycle, each measured from a 50% crossing of the other edge
  let tf1 = -1
  let rise = -1
  let fall = -1
  if toa > 0
    meas tran tf1 when v(out$c)=half fall=1 td=toa
    meas tran fall trig v(out$c) val=high fall=1 td=toa targ v(out$c) val=low fall=1 td=toa
  end
  if tf1 > toa
    meas tran rise trig v(out$c) val=low rise=1 td=tf1 targ v(out$c) val=high rise=1 td=tf1
  end
  if (rise > 0) and (fall > 0)
    let rise_ps = rise*1e12
    let fall_ps = fall*1e12
    echo "rise_{$c}_ps = $&rise_ps"
    echo "fall_{$c}_ps = $&fall_ps"
    if rise_ps > rise_worst
      let rise_worst = rise_ps
    end
    if fall_ps > fall_worst
      let fall_worst = fall_ps
    end
  else
    let allok = 0
  end

* buffer supply over the ncyc whole clk_out cycles, load included
  let ibuf = 0
  if tob > toa
    meas tran ibuf avg i(vbuf$c) from=toa to=tob
  end
  if ibuf < 0
    let pwr = -ibuf*vsup*1e3
    echo "power_{$c}_mw = $&pwr"
    if pwr > pwr_worst
      let pwr_worst = pwr
    end
  else
    let allok = 0
  end

* input charge over one rising edge of vco_out, a quarter period either side of its midpoint
  let qin = 0
  if tvb > tva
    let tper = (tvb - tva)/ncyc
    let tq0 = tva + 5*tper - tper/4
    let tq1 = tva + 5*tper + tper/4
    meas tran qin integ i(vprobe$c) from=tq0 to=tq1
  end
  if qin > 0
    let cin = qin/vsup*1e15
    echo "cin_{$c}_ff = $&cin"
    if cin > cin_worst
      let cin_worst = cin
    end
  else
    let allok = 0
  end
end

* over the copies; nothing is printed unless every copy measured
if allok = 1
  echo "duty_min_pct = $&duty_min"
  echo "duty_max_pct = $&duty_max"
  echo "vco_duty_min_pct = $&vduty_min"
  echo "vco_duty_max_pct = $&vduty_max"
  echo "rise_ps = $&rise_worst"
  echo "fall_ps = $&fall_worst"
  echo "power_mw = $&pwr_worst"
  echo "cin_ff = $&cin_worst"
end
rusage time
.endc
.end
