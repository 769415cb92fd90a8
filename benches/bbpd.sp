* clamod bbpd characterisation: offset, resolution of a 1 ps input, clk-to-early delay
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

* Each run has two clk edges. The first (2 ns) presets early to the side given by pre
* (d 300 ps early for pre=1, late for pre=-1), the second (22 ns) tests d at skew plus cal.
* A positive skew means d rises after clk. The offset is the mean of the thresholds
* found after each preset, and the hysteresis their difference.
.param cal=0
.param skew=0
.param pre=-1
.param tr=100p
.param tstop=40n

* supply
vdd vdd 0 {vdd}
vss vss 0 0

* clk: 1 kohm, 100 ps edges, kit inverter, as the reference input
vclksrc clksrc 0 pulse({vdd} 0 2n {tr} {tr} 9.9n 20n)
rclksrc clksrc clkin 1k
xclkinv clkin vss vss vdd vdd clk sky130_fd_sc_hd__inv_1

* d: two inverters standing in for the DTC output stage
vdsrc dsrc 0 pwl(0 0
+ {2n+cal+pre*(-300p)} 0 {2n+cal+pre*(-300p)+tr} {vdd} {6n+cal+pre*(-300p)} {vdd} {6n+cal+pre*(-300p)+tr} 0
+ {22n+cal+skew} 0 {22n+cal+skew+tr} {vdd} {26n+cal+skew} {vdd} {26n+cal+skew+tr} 0)
xdn1 dmid dsrc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xdp1 dmid dsrc vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
xdn2 d dmid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp2 d dmid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwire_d d vss 2f

xdut clk d early vdd vss bbpd

* logic input
xearlybuf early vss vss vdd vdd earlybuf sky130_fd_sc_hd__buf_1

.tran 1p {tstop} 0 2p

.control
set num_threads=1
set failed = 0

* aligned sources, to find the skew of the two input paths
alterparam pre = -1
alterparam skew = 0
rusage time
reset
run
let vh = v(vdd)[0]/2
let tclk = -1
let td = -1
meas tran tclk when v(clk)=$&vh rise=2
meas tran td when v(d)=$&vh rise=2
if tclk < 0 | td < 0
  set failed = 1
end
let pathskew = td - tclk
set calvalue = "$&pathskew"
alterparam cal = -$calvalue

* Bisection of the skew at which the decision flips, once after each preset,
* since the latch state can move the threshold.
* after a late decision
alterparam pre = -1
set low = -150e-12
set high = 150e-12
repeat 16
  let mid = ($low + $high)/2
  set middle = "$&mid"
  alterparam skew = $middle
  rusage time
  reset
  run
  let vlast = v(early)[length(v(early)) - 1]
  if vlast > v(vdd)[0]/2
    set low = "$middle"
  else
    set high = "$middle"
  end
end
let threshold = ($low + $high)/2
set threshold_late = "$&threshold"
alterparam skew = $threshold_late
rusage time
reset
run
let vh = v(vdd)[0]/2
let tclk = -1
let td = -1
meas tran tclk when v(clk)=$&vh rise=2
meas tran td when v(d)=$&vh rise=2
if tclk < 0 | td < 0
  set failed = 1
end
let offset = (td - tclk)*1e12
set threshold_late_pin = "$&offset"

* after an early decision
alterparam pre = 1
set low = -150e-12
set high = 150e-12
repeat 16
  let mid = ($low + $high)/2
  set middle = "$&mid"
  alterparam skew = $middle
  rusage time
  reset
  run
  let vlast = v(early)[length(v(early)) - 1]
  if vlast > v(vdd)[0]/2
    set low = "$middle"
  else
    set high = "$middle"
  end
end
let threshold = ($low + $high)/2
set threshold_early = "$&threshold"
alterparam skew = $threshold_early
rusage time
reset
run
let vh = v(vdd)[0]/2
let tclk = -1
let td = -1
meas tran tclk when v(clk)=$&vh rise=2
meas tran td when v(d)=$&vh rise=2
if tclk < 0 | td < 0
  set failed = 1
end
let offset = (td - tclk)*1e12
set threshold_early_pin = "$&offset"

* 1 ps early input after a late decision
let trial = $threshold_late - 1e-12
set trialvalue = "$&trial"
alterparam pre = -1
alterparam skew = $trialvalue
rusage time
reset
run
let vh = v(vdd)[0]/2
let tclk = -1
let tresolve = -1
meas tran tclk when v(clk)=$&vh rise=2
meas tran tresolve when v(early)=$&vh rise=1 td=20n
if tclk < 0 | tresolve < 0
  set failed = 1
end
let resolve_early = tresolve - tclk
set resolveearly = "$&resolve_early"

* 1 ps late input after an early decision
let trial = $threshold_early + 1e-12
set trialvalue = "$&trial"
alterparam pre = 1
alterparam skew = $trialvalue
rusage time
reset
run
let vh = v(vdd)[0]/2
let tclk = -1
let tresolve = -1
meas tran tclk when v(clk)=$&vh rise=2
meas tran tresolve when v(early)=$&vh fall=1 td=20n
if tclk < 0 | tresolve < 0
  set failed = 1
end
let resolve_late = tresolve - tclk
set resolvelate = "$&resolve_late"

* full-swing inputs, 300 ps away: delay, then the level held until just before the next clk edge
alterparam pre = -1
alterparam skew = -300p
rusage time
reset
run
let vh = v(vdd)[0]/2
let tclk = -1
let tearly = -1
meas tran tclk when v(clk)=$&vh rise=2
meas tran tearly when v(early)=$&vh rise=1 td=20n
if tclk < 0 | tearly < 0
  set failed = 1
end
let delay_rise = tearly - tclk
set delayrise = "$&delay_rise"
let hold_from = max(tclk + 0.3n, tearly + 50p)
let lowest = -1
meas tran lowest min v(early) from=$&hold_from to=40n
set lowestvalue = "$&lowest"

alterparam pre = 1
alterparam skew = 300p
rusage time
reset
run
let vh = v(vdd)[0]/2
let tclk = -1
let tearly = -1
meas tran tclk when v(clk)=$&vh rise=2
meas tran tearly when v(early)=$&vh fall=1 td=20n
if tclk < 0 | tearly < 0
  set failed = 1
end
let delay_fall = tearly - tclk
set delayfall = "$&delay_fall"
let hold_from = max(tclk + 0.3n, tearly + 50p)
let highest = -1
meas tran highest max v(early) from=$&hold_from to=40n
set highestvalue = "$&highest"

if $failed > 0
  echo "bbpd: a measure failed, no figures printed"
  quit 1
end

let bb_offset = ($threshold_late_pin + $threshold_early_pin)/2
let bb_hysteresis = $threshold_early_pin - $threshold_late_pin
let bb_resolve = max($resolveearly, $resolvelate)*1e9
let clk_to_early = max($delayrise, $delayfall)*1e12
let hold_low = $lowestvalue
let hold_high = $highestvalue
let vddvalue = v(vdd)[0]
echo "bb_offset_ps = $&bb_offset"
echo "bb_hysteresis_ps = $&bb_hysteresis"
echo "bb_threshold_after_late_ps = $threshold_late_pin"
echo "bb_threshold_after_early_ps = $threshold_early_pin"
echo "bb_resolve_ns = $&bb_resolve"
echo "bb_clk_to_early_ps = $&clk_to_early"
echo "bb_hold_min_after_early_v = $&hold_low"
echo "bb_hold_max_after_late_v = $&hold_high"
echo "bb_vdd_v = $&vddvalue"
rusage time
.endc
.end
