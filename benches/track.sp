* clamod tracking path: park time, integration rate, offset, range flag and supply current
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

.param vhold_nominal={0.473*vdd} edge=100p
.param thold=0.5u ten=0.1u toff=3u tplus=4u tminus=44u
.param offset=10m drive=0.3 flag_start=20m

* The ring's tracking input as a load on vtrack and vhold: a degenerated pair of gates. It stands
* in until the vco cell carries its vtrack port.
.subckt ring_vtrack_input vtrack vhold vdd vss
xa da vtrack src vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xb db vhold src vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xpa da da vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xpb db db vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xr vss src vss sky130_fd_pr__res_high_po W=0.5 L=100 mult=1
.ends

* One tracking path with its own bias block. en and hold come from the logic through kit
* buffers, vctrl through 20 kohm onto the loop filter, and track_end drives a kit buffer.
.subckt slice vset hold_src en_src vtrack vhold flag vdd vdd_track
xen_buf en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xhold_buf hold_src 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2
xbias en icp_ref iota ivco itrk vhold vref vdd 0 bias
xicp_load icp_ref icp_ref vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
xiota_load iota iota vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.073 nrs=0.073 sa=0 sb=0 sd=0
xivco_load ivco ivco vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.073 nrs=0.073 sa=0 sb=0 sd=0
rsource vset vctrl 20k
xlpf vctrl 0 lpf
xtrack vctrl vhold hold en itrk vtrack track_end vdd_track 0 track
xring vtrack vhold vdd 0 ring_vtrack_input
xflag_buf track_end 0 0 vdd vdd flag sky130_fd_sc_hd__buf_1
.ends

vdd vdd 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0
vmid mid 0 {vdd/2}
iprobe 0 vtrack_c dc 0 ac 1

* Every vctrl source starts 50 mV above vhold, so that no integrator sits in its linear range at
* the operating point, which then fails to converge under mismatch. The long run resets them.

* park from the top (a) and the bottom (b) of the range
vbase_a base_a 0 {vhold_nominal+0.05}
vhold_a hold_a 0 pwl(0 0 {thold} 0 {thold+edge} {vdd})
vmeas_a vdd vdd_a 0
xa base_a hold_a high vtrack_a vhold_a flag_a vdd vdd_a slice
vbase_b base_b 0 {vhold_nominal+0.05}
vmeas_b vdd vdd_b 0
xb base_b hold_a high vtrack_b vhold_b flag_b vdd vdd_b slice
.ic v(vtrack_a)={vhold_nominal+drive} v(vtrack_b)={vhold_nominal-drive} v(vtrack_i)={vhold_nominal}

* (c) disabled, then enabled with hold high, so it parks from vdd
vbase_c base_c 0 {vhold_nominal+0.05}
ven_c en_c 0 pwl(0 0 {ten} 0 {ten+edge} {vdd})
vmeas_c vdd vdd_c 0
xc base_c high en_c vtrack_c vhold_c flag_c vdd vdd_c slice

* (i) parked, then integrating at vhold + offset and at vhold - offset
vbase_i base_i 0 {vhold_nominal+0.05}
voffset_i set_i base_i pwl(0 0 {tplus} 0 {tplus+edge} {offset} {tminus} {offset} {tminus+edge} {-offset})
vhold_i hold_i 0 pwl(0 0 {thold} 0 {thold+edge} {vdd} {toff} {vdd} {toff+edge} 0)
vmeas_i vdd vdd_i 0
xi set_i hold_i high vtrack_i vhold_i flag_i vdd vdd_i slice

* range flag: (d) and (e) run outwards into the high and low thresholds, (f) and (g) inwards from beyond them
vbase_d base_d 0 {vhold_nominal+0.05}
vdrive_d set_d base_d {drive}
vmeas_d vdd vdd_d 0
xd set_d low high vtrack_d vhold_d flag_d vdd vdd_d slice
vbase_e base_e 0 {vhold_nominal+0.05}
vdrive_e set_e base_e {-drive}
vmeas_e vdd vdd_e 0
xe set_e low high vtrack_e vhold_e flag_e vdd vdd_e slice
vbase_f base_f 0 {vhold_nominal+0.05}
vdrive_f set_f base_f {-drive}
vmeas_f vdd vdd_f 0
xf set_f low high vtrack_f vhold_f flag_f vdd vdd_f slice
vbase_g base_g 0 {vhold_nominal+0.05}
vdrive_g set_g base_g {drive}
vmeas_g vdd vdd_g 0
xg set_g low high vtrack_g vhold_g flag_g vdd vdd_g slice
.ic v(vtrack_d)={vhold_nominal+0.15*vdd-flag_start} v(vtrack_e)={vhold_nominal-0.15*vdd+flag_start}
.ic v(vtrack_f)={vhold_nominal+0.15*vdd+flag_start} v(vtrack_g)={vhold_nominal-0.15*vdd-flag_start}

.control
set num_threads=1
option method=trap

* The park run takes 5 ns steps, because trap rings on the stiff logic nodes at the long run's 0.2 us.
tran 1n 4u 0 5n
let big = 1e99
let park_ns = big
let park_from_en_ns = big

* park from either end, against each slice's own vhold before hold rose
meas tran vr_a find v(vhold_a) at=0.49u
meas tran vr_b find v(vhold_b) at=0.49u
meas tran t_hold when v(xa.hold)=v(mid) rise=1
let dev_a = v(vtrack_a) - vr_a
let dev_b = v(vtrack_b) - vr_b
let adev_a = abs(dev_a)
let adev_b = abs(dev_b)
meas tran start_a find dev_a at=0.49u
meas tran start_b find dev_b at=0.49u
meas tran end_a find adev_a at=3u
meas tran end_b find adev_b at=3u
meas tran last_a when adev_a=1m fall=last from=0.5u to=3u
meas tran last_b when adev_b=1m fall=last from=0.5u to=3u
if (start_a > 0.29) & (start_b < -0.29) & (end_a < 1m) & (end_b < 1m)
  let park_top_ns = (last_a - t_hold)*1e9
  let park_bottom_ns = (last_b - t_hold)*1e9
  let park_ns = park_top_ns
  if park_bottom_ns > park_ns
    let park_ns = park_bottom_ns
  end
end
meas tran final_a find dev_a at=3u
meas tran final_b find dev_b at=3u
let park_offset_mv = final_a*1e3
if abs(final_b) > abs(final_a)
  let park_offset_mv = final_b*1e3
end

* vhold's largest move while slice a parks
let dip_a = v(vhold_a) - vr_a
meas tran dip_lo min dip_a from=0.5u to=3u
meas tran dip_hi max dip_a from=0.5u to=3u
let vhold_dip_mv = abs(dip_lo)*1e3
if abs(dip_hi) > abs(dip_lo)
  let vhold_dip_mv = abs(dip_hi)*1e3
end

* buffer phase, from hold to the handover onto vhold
meas tran t_handover when v(xa.xtrack.pbuf)=v(mid) fall=1
let handover_ns = (t_handover - t_hold)*1e9
meas tran ibuf avg i(vmeas_a) from=0.52u to={t_handover}
let idd_buffer_ua = ibuf*1e6

* park from vdd after en rises with hold high
meas tran vr_c find v(vhold_c) at=3.9u
meas tran t_en when v(xc.en)=v(mid) rise=1
let adev_c = abs(v(vtrack_c) - vr_c)
meas tran end_c find adev_c at=3.9u
meas tran last_c when adev_c=1m fall=last from=0.2u to=3.9u
if end_c < 1m
  let park_from_en_ns = (last_c - t_en)*1e9
end

* vctrl's largest move within 1 us of each hold edge of slice i
meas tran vc_rise find v(xi.vctrl) at=0.49u
meas tran vc_fall find v(xi.vctrl) at=2.99u
let kick_rise = abs(v(xi.vctrl) - vc_rise)
let kick_fall = abs(v(xi.vctrl) - vc_fall)
meas tran kick_rise_max max kick_rise from=0.5u to=1.5u
meas tran kick_fall_max max kick_fall from=3u to=4u
let vctrl_kick_rise_uv = kick_rise_max*1e6
let vctrl_kick_fall_uv = kick_fall_max*1e6

* slice c while disabled
meas tran idd_off find i(vmeas_c) at=50n
meas tran vtrack_off find v(vtrack_c) at=50n
let disabled_na = idd_off*1e9
let vtrack_disabled_mv = vtrack_off*1e3

echo "disabled_na = $&disabled_na"
echo "vtrack_disabled_mv = $&vtrack_disabled_mv"
if park_ns < 1e98
  echo "park_top_ns = $&park_top_ns"
  echo "park_bottom_ns = $&park_bottom_ns"
  echo "park_ns = $&park_ns"
  echo "park_offset_mv = $&park_offset_mv"
end
if park_from_en_ns < 1e98
  echo "park_from_en_ns = $&park_from_en_ns"
end
echo "vhold_dip_mv = $&vhold_dip_mv"
echo "handover_ns = $&handover_ns"
echo "idd_buffer_ua = $&idd_buffer_ua"
echo "vctrl_kick_rise_uv = $&vctrl_kick_rise_uv"
echo "vctrl_kick_fall_uv = $&vctrl_kick_fall_uv"

* the integrating slices' vctrl sources are set to their own vhold, read before any hold edge
meas tran vh_i find v(vhold_i) at=0.45u
meas tran vh_d find v(vhold_d) at=0.45u
meas tran vh_e find v(vhold_e) at=0.45u
meas tran vh_f find v(vhold_f) at=0.45u
meas tran vh_g find v(vhold_g) at=0.45u
alter vbase_i dc = vh_i
alter vbase_d dc = vh_d
alter vbase_e dc = vh_e
alter vbase_f dc = vh_f
alter vbase_g dc = vh_g

* total capacitance on vtrack at 1 MHz, from slice c, disabled at DC with vtrack at vdd
ac lin 1 1meg 1meg
let ctrack = imag(1/v(vtrack_c))/(2*pi*1meg)
let ctrack_pf = ctrack*1e12
set ctrack_pf = "$&ctrack_pf"
echo "ctrack_pf = $ctrack_pf"

tran 10n 250u 0 0.2u
let big = 1e99
let gm_ns = big

* integration rate and offset from the slopes at vhold +- offset, 20 us after each step
meas tran vp1 find v(vtrack_i) at=24u
meas tran vp2 find v(vtrack_i) at=44u
meas tran vm1 find v(vtrack_i) at=64u
meas tran vm2 find v(vtrack_i) at=84u
let slope_plus = (vp2 - vp1)/20u
let slope_minus = (vm2 - vm1)/20u
let cfarad = $ctrack_pf*1e-12
if (slope_plus > 0) & (slope_minus < 0) & (cfarad > 5p) & (cfarad < 20p)
  let gm_ns = cfarad*(slope_plus - slope_minus)/(2*10m)*1e9
  let offset_mv = -10*(slope_plus + slope_minus)/(slope_plus - slope_minus)
end
meas tran itrack avg i(vmeas_i) from=24u to=44u
let idd_track_ua = itrack*1e6

* range flag, as vtrack - vhold where track_end switches
meas tran vh_d find v(vhold_d) at=1u
meas tran vh_e find v(vhold_e) at=1u
meas tran vh_f find v(vhold_f) at=1u
meas tran vh_g find v(vhold_g) at=1u
meas tran t_rise_d when v(flag_d)=v(mid) rise=1
meas tran t_rise_e when v(flag_e)=v(mid) rise=1
meas tran t_fall_f when v(flag_f)=v(mid) fall=1
meas tran t_fall_g when v(flag_g)=v(mid) fall=1
meas tran v_rise_d find v(vtrack_d) at=t_rise_d
meas tran v_rise_e find v(vtrack_e) at=t_rise_e
meas tran v_fall_f find v(vtrack_f) at=t_fall_f
meas tran v_fall_g find v(vtrack_g) at=t_fall_g
let flag_high_mv = (v_rise_d - vh_d)*1e3
let flag_low_mv = (v_rise_e - vh_e)*1e3
let flag_high_release_mv = (v_fall_f - vh_f)*1e3
let flag_low_release_mv = (v_fall_g - vh_g)*1e3

if gm_ns < 1e98
  echo "gm_ns = $&gm_ns"
  echo "offset_mv = $&offset_mv"
end
echo "idd_track_ua = $&idd_track_ua"
echo "flag_high_mv = $&flag_high_mv"
echo "flag_low_mv = $&flag_low_mv"
echo "flag_high_release_mv = $&flag_high_release_mv"
echo "flag_low_release_mv = $&flag_low_release_mv"
rusage time
.endc
.end
