* clamod bias: output currents, vhold, vref, power, start-up, supply sensitivity and ivco over temperature

.param tstep_en=100n
* second copy: its supply holds 1.71, 1.80 and 1.89 V for 2 us each; .control reads
* the last 0.4 us of each level (1.5-1.9, 3.5-3.9, 5.5-5.9 us) and tran runs to 6 us
.param tsup1=2u tsup2=4u tsup_edge=10n

* supply with ammeters on each consumer
vdd vdd 0 {vdd}
vmeas_cp vdd vdd_cp 0
vmeas_ota vdd vdd_ota 0
vmeas_vco vdd vdd_vco 0
vmeas_core vdd vdd_core 0
vmeas_trk vdd vdd_trk 0

* en through two kit inverters
ven en_src 0 pwl 0 0 {tstep_en} 0 {tstep_en+100p} {vdd}
ren en_src en_a 1k
xen1p en_b en_a vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
xen1n en_b en_a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
xen2p en en_b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
xen2n en en_b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15

xdut en icp_ref iota ivco itrk vhold vref vdd_core 0 bias
xitrk_load itrk itrk vdd_trk vdd_trk sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

* consumer diodes: charge pump reference, OTA reference, oscillator reference
xload_cp icp_ref icp_ref vdd_cp vdd_cp sky130_fd_pr__pfet_01v8 W=8 L=1 nf=2
xload_ota iota iota vdd_ota vdd_ota sky130_fd_pr__pfet_01v8 W=4 L=1
xload_vco ivco ivco vdd_vco vdd_vco sky130_fd_pr__pfet_01v8 W=4 L=1

* vhold feeds the hold select switch and a buffer input
xvh_sel vhold_sel 0 vhold 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
xvh_in 0 vhold_sel 0 0 sky130_fd_pr__nfet_01v8 W=10 L=0.5
cvh_wire vhold 0 10f

* second copy with its own en inverters and loads, on a supply stepped after start-up
vdd2 vdd2 0 pwl 0 1.71 {tsup1} 1.71 {tsup1+tsup_edge} 1.80 {tsup2} 1.80 {tsup2+tsup_edge} 1.89
vmeas2_cp vdd2 vdd2_cp 0
ren2 en_src en2_a 1k
xen21p en2_b en2_a vdd2 vdd2 sky130_fd_pr__pfet_01v8 W=2 L=0.15
xen21n en2_b en2_a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
xen22p en2 en2_b vdd2 vdd2 sky130_fd_pr__pfet_01v8 W=2 L=0.15
xen22n en2 en2_b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
xdut2 en2 icp2 iota2 ivco2 itrk2 vhold2 vref2 vdd2 0 bias
xitrk2_load itrk2 itrk2 vdd2 vdd2 sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xload2_cp icp2 icp2 vdd2_cp vdd2_cp sky130_fd_pr__pfet_01v8 W=8 L=1 nf=2
xload2_ota iota2 iota2 vdd2 vdd2 sky130_fd_pr__pfet_01v8 W=4 L=1
xload2_vco ivco2 ivco2 vdd2 vdd2 sky130_fd_pr__pfet_01v8 W=4 L=1
xvh2_sel vhold2_sel 0 vhold2 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
xvh2_in 0 vhold2_sel 0 0 sky130_fd_pr__nfet_01v8 W=10 L=0.5
cvh2_wire vhold2 0 10f

* third copy, enabled from the start, for ivco at -40, 25 and 125 C
vdd3 vdd3 0 {vdd}
vmeas3_vco vdd3 vdd3_vco 0
ven3 en3_src 0 {vdd}
xen31p en3_b en3_src vdd3 vdd3 sky130_fd_pr__pfet_01v8 W=2 L=0.15
xen31n en3_b en3_src 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
xen32p en3 en3_b vdd3 vdd3 sky130_fd_pr__pfet_01v8 W=2 L=0.15
xen32n en3 en3_b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
xdut3 en3 icp3 iota3 ivco3 itrk3 vhold3 vref3 vdd3 0 bias
xitrk3_load itrk3 itrk3 vdd3 vdd3 sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xload3_cp icp3 icp3 vdd3 vdd3 sky130_fd_pr__pfet_01v8 W=8 L=1 nf=2
xload3_ota iota3 iota3 vdd3 vdd3 sky130_fd_pr__pfet_01v8 W=4 L=1
xload3_vco ivco3 ivco3 vdd3_vco vdd3_vco sky130_fd_pr__pfet_01v8 W=4 L=1
cvh3_wire vhold3 0 10f

.control
set num_threads=1
option method=trap
tran 1n 6u

let icp = i(vmeas_cp)
let iot = i(vmeas_ota)
let ivc = i(vmeas_vco)
let itk = i(vmeas_trk)
let itot = i(vmeas_cp)+i(vmeas_ota)+i(vmeas_vco)+i(vmeas_core)+i(vmeas_trk)
let big = 1e99
let icp_ua = big
let iota_ua = big
let ivco_ua = big
let vhold_v = big
let itrk_ua = big
let vref_v = big
let vref_ratio = big
let itrk_startup_ns = big
let power_mw = big
let off_na = big
let startup_ns = big
let icp_171_ua = big
let icp_180_ua = big
let icp_189_ua = big
let icp_supply_pct = big

meas tran icp_end find icp at=2.9u
meas tran iota_end find iot at=2.9u
meas tran ivco_end find ivc at=2.9u
meas tran vhold_end find v(vhold) at=2.9u
meas tran itrk_end find itk at=2.9u
meas tran vref_end find v(vref) at=2.9u
* power as a mean, because trap leaves a small ringing on the supply current
meas tran itot_end avg itot from=2.5u to=2.9u
meas tran vdd_end find v(vdd) at=2.9u
meas tran icp_off find icp at=90n
let icp_ua = icp_end*1e6
let iota_ua = iota_end*1e6
let ivco_ua = ivco_end*1e6
let vhold_v = vhold_end
let itrk_ua = itrk_end*1e6
let vref_v = vref_end
let vref_ratio = vref_end/vdd_end
let power_mw = itot_end*vdd_end*1e3
let off_na = icp_off*1e9

* start-up: icp_ref inside 5% of its final value and staying there
let err = abs(icp/icp_end - 1)
meas tran t_settle when err=0.05 fall=last
meas tran t_en when v(en)=0.9 rise=1
let startup_ns = (t_settle - t_en)*1e9
let err_trk = abs(itk/itrk_end - 1)
meas tran t_settle_trk when err_trk=0.05 fall=last
let itrk_startup_ns = (t_settle_trk - t_en)*1e9

* supply sensitivity of the second copy: the mean of the last 0.4 us of each level,
* taken only where the supply sits at that level and the current has settled
* (peak to peak within 1% of the mean), else the figure is not printed
let icp2 = i(vmeas2_cp)
meas tran icp2_171 avg icp2 from=1.5u to=1.9u
meas tran icp2_180 avg icp2 from=3.5u to=3.9u
meas tran icp2_189 avg icp2 from=5.5u to=5.9u
meas tran icp2_171_pp pp icp2 from=1.5u to=1.9u
meas tran icp2_180_pp pp icp2 from=3.5u to=3.9u
meas tran icp2_189_pp pp icp2 from=5.5u to=5.9u
meas tran vdd2_171 avg v(vdd2) from=1.5u to=1.9u
meas tran vdd2_180 avg v(vdd2) from=3.5u to=3.9u
meas tran vdd2_189 avg v(vdd2) from=5.5u to=5.9u
if (abs(vdd2_171 - 1.71) < 1m) & (icp2_171 > 0) & (icp2_171_pp < 0.01*icp2_171)
  let icp_171_ua = icp2_171*1e6
end
if (abs(vdd2_180 - 1.80) < 1m) & (icp2_180 > 0) & (icp2_180_pp < 0.01*icp2_180)
  let icp_180_ua = icp2_180*1e6
end
if (abs(vdd2_189 - 1.89) < 1m) & (icp2_189 > 0) & (icp2_189_pp < 0.01*icp2_189)
  let icp_189_ua = icp2_189*1e6
end
if (icp_171_ua < 1e98) & (icp_180_ua < 1e98) & (icp_189_ua < 1e98)
  let dev_lo = abs(icp_171_ua/icp_180_ua - 1)*100
  let dev_hi = abs(icp_189_ua/icp_180_ua - 1)*100
  let icp_supply_pct = dev_lo
  if dev_hi > dev_lo
    let icp_supply_pct = dev_hi
  end
end

if icp_ua < 1e98
  echo "icp_ref_ua = $&icp_ua"
end
if iota_ua < 1e98
  echo "iota_ua = $&iota_ua"
end
if ivco_ua < 1e98
  echo "ivco_ua = $&ivco_ua"
end
if vhold_v < 1e98
  echo "vhold_v = $&vhold_v"
end
if itrk_ua < 1e98
  echo "itrk_ua = $&itrk_ua"
end
if vref_v < 1e98
  echo "vref_v = $&vref_v"
  echo "vref_ratio = $&vref_ratio"
end
if itrk_startup_ns < 1e98
  echo "itrk_startup_ns = $&itrk_startup_ns"
end
if power_mw < 1e98
  echo "power_mw = $&power_mw"
end
if off_na < 1e98
  echo "disabled_icp_na = $&off_na"
end
if startup_ns < 1e98
  echo "startup_ns = $&startup_ns"
end
if icp_171_ua < 1e98
  echo "icp_171_ua = $&icp_171_ua"
end
if icp_180_ua < 1e98
  echo "icp_180_ua = $&icp_180_ua"
end
if icp_189_ua < 1e98
  echo "icp_189_ua = $&icp_189_ua"
end
if icp_supply_pct < 1e98
  echo "icp_supply_pct = $&icp_supply_pct"
end

* ivco of the third copy at three temperatures, at this corner's process and supply
option temp=-40
op
let ivco_now = i(vmeas3_vco)*1e6
set ivco_m40 = "$&ivco_now"
option temp=25
op
let ivco_now = i(vmeas3_vco)*1e6
set ivco_25 = "$&ivco_now"
option temp=125
op
let ivco_now = i(vmeas3_vco)*1e6
set ivco_125 = "$&ivco_now"
echo "ivco_m40_ua = $ivco_m40"
echo "ivco_25_ua = $ivco_25"
echo "ivco_125_ua = $ivco_125"
rusage time
.endc
.end
