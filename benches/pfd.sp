* clamod pfd characterisation: reset pulse, up/dn skew, complement skew and response near zero phase
.include "$ROOT/spice/pfd.spice"
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

* Cycle 0 settles the state, cycle 1 is at zero phase, cycles 2 to 5 are at +5, -5, +50 and -50 ps.
* A positive error means ref leads fb. cal removes the skew of the two input paths.
.param cal=0
.param e1=0 e2=5p e3=-5p e4=50p e5=-50p
.param tr=100p

* supply
vdd vdd 0 {vdd}
vss vss 0 0

* reference: 1 kohm, 100 ps edges, kit inverter
vrefsrc refsrc 0 pulse({vdd} 0 10n {tr} {tr} 9.9n 20n)
rrefsrc refsrc refin 1k
xrefinv refin vss vss vdd vdd ref sky130_fd_sc_hd__inv_1

* div_clk: 1 kohm, 100 ps edges, kit inverter near the retiming flop's output stage
vdivsrc divsrc 0 pwl(0 {vdd}
+ {10n+cal} {vdd} {10n+cal+tr} 0 {20n+cal} 0 {20n+cal+tr} {vdd}
+ {30n+cal+e1} {vdd} {30n+cal+e1+tr} 0 {40n+cal+e1} 0 {40n+cal+e1+tr} {vdd}
+ {50n+cal+e2} {vdd} {50n+cal+e2+tr} 0 {60n+cal+e2} 0 {60n+cal+e2+tr} {vdd}
+ {70n+cal+e3} {vdd} {70n+cal+e3+tr} 0 {80n+cal+e3} 0 {80n+cal+e3+tr} {vdd}
+ {90n+cal+e4} {vdd} {90n+cal+e4+tr} 0 {100n+cal+e4} 0 {100n+cal+e4+tr} {vdd}
+ {110n+cal+e5} {vdd} {110n+cal+e5+tr} 0 {120n+cal+e5} 0 {120n+cal+e5+tr} {vdd})
rdivsrc divsrc divin 1k
xdivinv divin vss vss vdd vdd div_clk sky130_fd_sc_hd__inv_2
xdivload div_clk vss vss vdd vdd div_clk_l sky130_fd_sc_hd__buf_1

* fb: the DTC at code 128, loaded as in the loop
xdtc div_clk vss vss vss vss vss vss vss vdd fb vdd vss dtc
xfbload fb vss vss vdd vdd fb_l sky130_fd_sc_hd__buf_1
xbbpd ref fb early vdd vss bbpd
xearlyload early vss vss vdd vdd early_l sky130_fd_sc_hd__buf_1

xdut ref fb up upb dn dnb vdd vss pfd

* the real pump at icode 4 as load, vctrl held at vhold
xbias vdd icp_ref iota ivco itrk vhold vref vdd vss bias
xitrk_load itrk itrk vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xivco ivco ivco vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcp up upb dn dnb vss vss vdd vss vss vss vss vss vss vss vhold icp_ref iota vctrl vdd vss cp
evctrl vctrl vss vhold vss 1

* The operating point can leave the PFD and BB latches undecided, so their idle states are preset.
.ic v(xdut.r1)=0 v(xdut.upc)={vdd} v(xdut.f1)=0 v(xdut.dnc)={vdd} v(early)=0 v(xbbpd.earlyb)={vdd}

.tran 1p 114n 0 5p

.control
set num_threads=1
set failed = 0

* calibration run, first edges only, long enough for the DTC's delay at ss
tran 1p 19n 0 5p
let vh = v(vdd)[0]/2

* ngspice ignores a preset on a missing node with a warning alone, and a missing
* vector leaves start at its opposite value, so either case fails the run
foreach node xdut.r1 xdut.f1 early
  let start = v(vdd)[0]
  let start = v($node)[0]
  if start > vh
    echo "pfd: preset of $node not applied"
    set failed = 1
  end
end
foreach node xdut.upc xdut.dnc xbbpd.earlyb
  let start = 0
  let start = v($node)[0]
  if start < vh
    echo "pfd: preset of $node not applied"
    set failed = 1
  end
end

let tref = -1
let tfb = -1
meas tran tref when v(ref)=$&vh rise=1 td=5n
meas tran tfb when v(fb)=$&vh rise=1 td=5n
if tref < 0 | tfb < 0
  set failed = 1
end
let skew = tfb - tref
set calvalue = "$&skew"
alterparam cal = -$calvalue
reset

* measurement run
run
let vh = v(vdd)[0]/2
let phase = vector(6)
let width = vector(6)
let overlap = vector(6)
let upskew = vector(6)
let ufall = vector(6)
let upbskew = vector(6)
let dnbskew = vector(6)
foreach k 1 2 3 4 5
  let td = $k*20n + 7n
  let tref = -1
  let tfb = -1
  let tupr = -1
  let tupf = -1
  let tdnr = -1
  let tdnf = -1
  let tupbf = -1
  let tupbr = -1
  let tdnbf = -1
  let tdnbr = -1
  meas tran tref when v(ref)=$&vh rise=1 td=$&td
  meas tran tfb when v(fb)=$&vh rise=1 td=$&td
  meas tran tupr when v(up)=$&vh rise=1 td=$&td
  meas tran tupf when v(up)=$&vh fall=1 td=$&td
  meas tran tdnr when v(dn)=$&vh rise=1 td=$&td
  meas tran tdnf when v(dn)=$&vh fall=1 td=$&td
  meas tran tupbf when v(upb)=$&vh fall=1 td=$&td
  meas tran tupbr when v(upb)=$&vh rise=1 td=$&td
  meas tran tdnbf when v(dnb)=$&vh fall=1 td=$&td
  meas tran tdnbr when v(dnb)=$&vh rise=1 td=$&td
  if tref < 0 | tfb < 0 | tupr < 0 | tupf < 0 | tdnr < 0 | tdnf < 0 | tupbf < 0 | tupbr < 0 | tdnbf < 0 | tdnbr < 0
    set failed = 1
  end
  let phase[$k] = (tfb - tref)*1e12
  let width[$k] = ((tupf - tupr) - (tdnf - tdnr))*1e12
  let overlap[$k] = (min(tupf, tdnf) - max(tupr, tdnr))*1e12
  let upskew[$k] = ((tupr - tref) - (tdnr - tfb))*1e12
  let ufall[$k] = (tupf - tdnf)*1e12
  let upbskew[$k] = max(abs(tupbf - tupr), abs(tupbr - tupf))*1e12
  let dnbskew[$k] = max(abs(tdnbf - tdnr), abs(tdnbr - tdnf))*1e12
end

if $failed > 0
  echo "pfd: a measure failed, no figures printed"
  quit 1
end

let reset_pulse = overlap[1]
let reset_min = vecmin(overlap[1,5])
let updn_skew = max(abs(upskew[1]), abs(ufall[1]))
let upb_skew = vecmax(upbskew[1,5])
let dnb_skew = vecmax(dnbskew[1,5])
let p5 = width[2]
let m5 = width[3]
let p50 = width[4]
let m50 = width[5]
let ph5 = phase[2]
let phm5 = phase[3]
let ph50 = phase[4]
let phm50 = phase[5]
let balance = phm5 - m5*(ph5 - phm5)/(p5 - m5)
let gain = (p50 - m50)/(ph50 - phm50)
echo "reset_pulse_ps = $&reset_pulse"
echo "reset_pulse_min_ps = $&reset_min"
echo "updn_skew_ps = $&updn_skew"
echo "updn_p5_ps = $&p5"
echo "updn_m5_ps = $&m5"
echo "updn_p50_ps = $&p50"
echo "updn_m50_ps = $&m50"
echo "phase_p5_ps = $&ph5"
echo "phase_m5_ps = $&phm5"
echo "phase_p50_ps = $&ph50"
echo "phase_m50_ps = $&phm50"
echo "updn_balance_ps = $&balance"
echo "updn_gain = $&gain"
echo "upb_skew_ps = $&upb_skew"
echo "dnb_skew_ps = $&dnb_skew"
rusage time
.endc
.end
