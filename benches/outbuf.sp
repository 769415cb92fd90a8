outbuf characterisation: duty, edges and power at 1 GHz into 100 fF

.param fin=1e9
.param tper={1/fin}

vsupply vdd 0 {vdd}
vdut vddbuf 0 {vdd}

* VCO stand-in: pulse through two inverters of kit devices
vsource src 0 pulse(0 {vdd} 0 50p 50p {tper/2-50p} {tper})
xsp1 mid src vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
xsn1 mid src 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xsp2 vco mid vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15
xsn2 vco mid 0 0 sky130_fd_pr__nfet_01v8 w=1.3 l=0.15

* divider cell 1, retime_ff and mon_div16 on the same VCO net
cothers vco 0 12f

vprobe vco in 0
xdut in out vddbuf 0 outbuf
cload out 0 100f

.control
set num_threads=1
option method=trap
tran 10p 40n 0 10p

let npts = length(time)
let vsup = v(vdd)[npts-1]
let half = vsup/2
let low = 0.1*vsup
let high = 0.9*vsup

* one output cycle after 20 ns
let trise = 0
let tfall = 0
let tnext = 0
let rise = 0
let fall = 0
let tinrise = 0
let tinfall = 0
let tinnext = 0
meas tran trise when v(out)=half rise=1 td=20n
meas tran tfall when v(out)=half fall=1 td=trise
meas tran tnext when v(out)=half rise=1 td=tfall
meas tran rise trig v(out) val=low rise=1 td=tfall targ v(out) val=high rise=1 td=tfall
meas tran fall trig v(out) val=high fall=1 td=trise targ v(out) val=low fall=1 td=trise
meas tran tinrise when v(in)=half rise=1 td=20n
meas tran tinfall when v(in)=half fall=1 td=tinrise
meas tran tinnext when v(in)=half rise=1 td=tinfall

if (tnext > tfall) and (tfall > trise) and (trise > 0)
  let duty = 100*(tfall - trise)/(tnext - trise)
  echo "duty_pct = $&duty"
end
if (tinnext > tinfall) and (tinfall > tinrise) and (tinrise > 0)
  let duty_in = 100*(tinfall - tinrise)/(tinnext - tinrise)
  echo "duty_in_pct = $&duty_in"
end
if rise > 0
  let rise_ps = rise*1e12
  echo "rise_ps = $&rise_ps"
end
if fall > 0
  let fall_ps = fall*1e12
  echo "fall_ps = $&fall_ps"
end

* buffer supply over 20 whole cycles, load included
let ibuf = 0
meas tran ibuf avg i(vdut) from=20n to=40n
if ibuf < 0
  let power_mw = -ibuf*vsup*1e3
  echo "power_mw = $&power_mw"
end

* input charge over one rising edge
let qin = 0
meas tran qin integ i(vprobe) from=30.75n to=31.25n
if qin > 0
  let cin_ff = qin/vsup*1e15
  echo "cin_ff = $&cin_ff"
end
.endc
.end
