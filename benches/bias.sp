* clamod bias: output currents, vhold, power and start-up from en

.param tstep_en=100n

* supply with ammeters on each consumer
vdd vdd 0 {vdd}
vmeas_cp vdd vdd_cp 0
vmeas_ota vdd vdd_ota 0
vmeas_vco vdd vdd_vco 0
vmeas_core vdd vdd_core 0

* en through two kit inverters
ven en_src 0 pwl 0 0 {tstep_en} 0 {tstep_en+100p} {vdd}
ren en_src en_a 1k
xen1p en_b en_a vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
xen1n en_b en_a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
xen2p en en_b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
xen2n en en_b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15

xdut en icp_ref iota ivco vhold vdd_core 0 bias

* consumer diodes: charge pump reference, OTA reference, oscillator reference
xload_cp icp_ref icp_ref vdd_cp vdd_cp sky130_fd_pr__pfet_01v8 W=8 L=1 nf=2
xload_ota iota iota vdd_ota vdd_ota sky130_fd_pr__pfet_01v8 W=4 L=1
xload_vco ivco ivco vdd_vco vdd_vco sky130_fd_pr__pfet_01v8 W=4 L=1

* vhold feeds the hold select switch and a buffer input
xvh_sel vhold_sel 0 vhold 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
xvh_in 0 vhold_sel 0 0 sky130_fd_pr__nfet_01v8 W=10 L=0.5
cvh_wire vhold 0 10f

.control
set num_threads=1
option method=trap
tran 1n 3u

let icp = i(vmeas_cp)
let iot = i(vmeas_ota)
let ivc = i(vmeas_vco)
let itot = i(vmeas_cp)+i(vmeas_ota)+i(vmeas_vco)+i(vmeas_core)
let big = 1e99
let icp_ua = big
let iota_ua = big
let ivco_ua = big
let vhold_v = big
let power_mw = big
let off_na = big
let startup_ns = big

meas tran icp_end find icp at=2.9u
meas tran iota_end find iot at=2.9u
meas tran ivco_end find ivc at=2.9u
meas tran vhold_end find v(vhold) at=2.9u
meas tran itot_end find itot at=2.9u
meas tran vdd_end find v(vdd) at=2.9u
meas tran icp_off find icp at=90n
let icp_ua = icp_end*1e6
let iota_ua = iota_end*1e6
let ivco_ua = ivco_end*1e6
let vhold_v = vhold_end
let power_mw = itot_end*vdd_end*1e3
let off_na = icp_off*1e9

* start-up: icp_ref inside 5% of its final value and staying there
let err = abs(icp/icp_end - 1)
meas tran t_settle when err=0.05 fall=last
meas tran t_en when v(en)=0.9 rise=1
let startup_ns = (t_settle - t_en)*1e9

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
if power_mw < 1e98
  echo "power_mw = $&power_mw"
end
if off_na < 1e98
  echo "disabled_icp_na = $&off_na"
end
if startup_ns < 1e98
  echo "startup_ns = $&startup_ns"
end
.endc
.end
