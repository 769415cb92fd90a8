mon_div16 characterisation: division at 0.6, 1.0 and 1.6 GHz
.include "$ROOT/spice/mon_div16.spice"
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

.param fin=1e9
.param tper={1/fin}

vsupply vdd 0 {vdd}
vdut vdddiv 0 {vdd}

* VCO stand-in: pulse through two inverters of kit devices
vsource src 0 pulse(0 {vdd} 0 50p 50p {tper/2-50p} {tper})
xsp1 mid src vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
xsn1 mid src 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xsp2 vco mid vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15
xsn2 vco mid 0 0 sky130_fd_pr__nfet_01v8 w=1.3 l=0.15

* divider cell 1, retime_ff and outbuf on the same VCO net
cothers vco 0 12f

vprobe vco clk 0
xdut clk mon_clk vdddiv 0 mon_div16

* logic input: one kit buffer
xlogic mon_clk 0 0 vdd vdd logic_in sky130_fd_sc_hd__buf_1
clogic logic_in 0 2f

.control
set num_threads=1
option method=trap
foreach tag 6 10 16
  let fin = $tag*1e8
  alterparam fin=$&fin
  reset
  let period = 1/fin
  let tstep = period/60
  let tstop = 1.2u
  tran $&tstep $&tstop 0 $&tstep
  let npts = length(time)
  let vsup = v(vdd)[npts-1]
  let half = vsup/2

  * input charge over one rising edge, run at 1 GHz only
  if $tag = 10
    let qin = 0
    meas tran qin integ i(vprobe) from=300.75n to=301.25n
    if qin > 0
      let cin_ff = qin/vsup*1e15
      echo "cin_ff = $&cin_ff"
    end

    * 60 whole output periods
    let idiv = 0
    meas tran idiv avg i(vdut) from=176n to=1136n
    if idiv < 0
      let power_mw = -idiv*vsup*1e3
      echo "power_mw = $&power_mw"
    end
  end

  * count edges between the second and the last output rise
  let tfirst = 0
  let tlast = 0
  meas tran tfirst when v(mon_clk)=half rise=2 td=100n
  meas tran tlast when v(mon_clk)=half rise=last
  let din = v(clk) gt half
  let dout = v(mon_clk) gt half
  let rin = (din[1,npts-1] - din[0,npts-2]) gt 0
  let rout = (dout[1,npts-1] - dout[0,npts-2]) gt 0
  let tend = time[1,npts-1]
  let window = (tend gt tfirst) and (tend le tlast)
  let nin = mean(rin * window) * length(window)
  let nout = mean(rout * window) * length(window)
  let ok = (nout ge 20) and (abs(nin - 16*nout) lt 0.5)
  echo "edges at $tag x 100 MHz: in $&nin out $&nout"
  if $tag = 6
    echo "div_ok_0p6 = $&ok"
  end
  if $tag = 10
    echo "div_ok_1p0 = $&ok"
  end
  if $tag = 16
    echo "div_ok_1p6 = $&ok"
  end
end
.endc
.end
