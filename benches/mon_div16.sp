mon_div16 characterisation: division at 0.6, 1.0 and 1.6 GHz, clocked by the loaded VCO cell
.include "$ROOT/spice/mon_div16.spice"
.include "$ROOT/spice/divider.spice"
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

vsupply vdd 0 {vdd}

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
ven enp 0 pwl(0 0 1n 0 1.1n {vdd*ring_on})
ren enp en 1k
xvco vctrl vhold vref vhold band0 band1 band2 band3 en ivco vco vdd 0 vco

* the other blocks on vco_out in the loop: divider at N = 20, retiming flop, output buffer
xdivider vco 0 0 vdd 0 mod1 vdd 0 divider
xretime mod1 vco div_clk vdd 0 retime_ff
xdiv_l div_clk 0 0 vdd vdd div_clk_l sky130_fd_sc_hd__buf_1
cdiv_clk div_clk 0 5f
cdiv_l div_clk_l 0 5f
xoutbuf vco clk_out vdd 0 outbuf
cclk_out clk_out 0 100f

* device under test on the ring, into the logic's kit buffer
vdut_ring vdd_ring 0 {vdd}
vprobe_ring vco clk_ring 0
xdut_ring clk_ring mon_ring vdd_ring 0 mon_div16
xlogic_ring mon_ring 0 0 vdd vdd logic_ring sky130_fd_sc_hd__buf_1
clogic_ring logic_ring 0 2f

* A second copy keeps the old drive, a pulse through two kit inverters with 12 fF for the other
* loads, for a case the ring can't reach: 1.6 GHz at ss, where band 0 tops out near 1460 MHz with
* vctrl at vdd. Its pulse stays flat unless that happens.
.param ring_on=1 pulse_on=0 pulse_period=1n
vsource src 0 pulse(0 {vdd*pulse_on} 0 50p 50p {pulse_period/2-50p} {pulse_period})
xsp1 mid src vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
xsn1 mid src 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xsp2 pulse mid vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15
xsn2 pulse mid 0 0 sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
cothers pulse 0 12f
vdut_pulse vdd_pulse 0 {vdd}
vprobe_pulse pulse clk_pulse 0
xdut_pulse clk_pulse mon_pulse vdd_pulse 0 mon_div16
xlogic_pulse mon_pulse 0 0 vdd vdd logic_pulse sky130_fd_sc_hd__buf_1
clogic_pulse logic_pulse 0 2f

.options method=trap klu

.control
set num_threads=1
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
* for the later cases. Secant steps on vctrl (0 V to vdd) then stop within 0.25%. A case whose
* closest probe is more than 1% off runs on the pulse copy, and vco_mhz_* then gives the
* frequency of that probe, the nearest the ring gets.
foreach tag 6 10 16
  let target = $tag*1e8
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
      set drive = ring
      set pulse_drive = 0
      if $final = 1
        let miss = abs($fbest - target)
        if miss > 0.01*target
          set drive = pulse
          set pulse_drive = 1
        end
      end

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
        if $pulse_drive = 1
          let period = 1/target
          alterparam pulse_period=$&period
          alterparam pulse_on=1
          alterparam ring_on=0
        end
        rusage time
        reset
* 60 steps an input period; a case runs 20 ns and 24 output periods
        let step = 1/(60*target)
        let stop = 4n + 8/target
        if $final = 1
          let stop = 20n + 384/target
        end
        tran 5p $&stop 0 $&step

* ring frequency and duty from the interpolated vdd/2 crossings after 4 ns
        let npts = length(time)
        let wave = v(vco)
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
        let mhz = $tag*100
        set mhz = $&mhz
        if $pulse_drive = 0
          let fmhz = freq/1e6
          echo "vco_mhz_{$mhz} = $&fmhz"
          echo "vco_duty_{$mhz}_pct = $&duty"
          echo "vco_band_{$mhz} = $band"
          echo "vco_vctrl_{$mhz}_v = $control"
          echo "ring_drive_{$mhz} = 1"
        else
          let fmhz = $fbest/1e6
          echo "vco_mhz_{$mhz} = $&fmhz"
          echo "vco_band_{$mhz} = $lo"
          echo "vco_vctrl_{$mhz}_v = $vbest"
          echo "ring_drive_{$mhz} = 0"
        end

* input and output crossings of the copy under test
        let npts = length(time)
        let din = v(clk_$drive) gt $half
        let dout = v(mon_$drive) gt $half
        let t0 = time[0,npts-2]
        let t1 = time[1,npts-1]
        let a0 = v(clk_$drive)[0,npts-2]
        let a1 = v(clk_$drive)[1,npts-1]
        let b0 = v(mon_$drive)[0,npts-2]
        let b1 = v(mon_$drive)[1,npts-1]
        let rin = (din[1,npts-1] - din[0,npts-2]) gt 0
        let rout = (dout[1,npts-1] - dout[0,npts-2]) gt 0
        let tin = t0 + ($half - a0)*(t1 - t0)/(a1 - a0 + 10*(1 - rin))
        let tout = t0 + ($half - b0)*(t1 - t0)/(b1 - b0 + 10*(1 - rout))

* count input edges between the second output rise after 20 ns and the last
        let late = rout*(t0 gt 20n)
        let nlate = floor(mean(late)*length(late) + 0.5)
        let ok = 0
        if nlate >= 3
          let tfirst = vecmin(tout*late + (1 - late))
          let second = late*(tout gt tfirst)
          let tfirst = vecmin(tout*second + (1 - second))
          let tlast = vecmax(tout*late)
          let window = (t1 gt tfirst) and (t1 le tlast)
          let nin = floor(mean(rin*window)*length(window) + 0.5)
          let nout = floor(mean(rout*window)*length(window) + 0.5)
          let ok = (nout ge 20) and (abs(nin - 16*nout) lt 0.5)
          echo "edges at $tag x 100 MHz: in $&nin out $&nout"
        end
        if $tag = 6
          echo "div_ok_0p6 = $&ok"
        end
        if $tag = 16
          echo "div_ok_1p6 = $&ok"
        end

* at 1 GHz: input charge over one rising edge, and power over 20 whole output periods
        if $tag = 10
          echo "div_ok_1p0 = $&ok"
          let after = rin*(tin gt 200n)
          let tedge = vecmin(tin*after + (1 - after))
          let quarter = 0.25/target
          let tq0 = tedge - quarter
          let tq1 = tedge + quarter
          let qin = 0
          meas tran qin integ i(vprobe_$drive) from=$&tq0 to=$&tq1
          if qin > 0
            let cin_ff = qin/$vsup*1e15
            echo "cin_ff = $&cin_ff"
          end
          if nlate >= 22
            let t20 = tfirst + 20/(target/16)
            let ends = late*(tout gt t20 - 0.5/(target/16))
            let tend = vecmin(tout*ends + (1 - ends))
            let idiv = 0
            meas tran idiv avg i(vdut_$drive) from=$&tfirst to=$&tend
            if idiv < 0
              let power_mw = -idiv*$vsup*1e3
              echo "power_mw = $&power_mw"
            end
          end
        end
        if $pulse_drive = 1
          alterparam pulse_on=0
          alterparam ring_on=1
        end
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
