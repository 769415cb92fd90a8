* dtc bench: rising and falling delay of every code
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

Vdd vdd 0 {vdd}

* div_clk, a 4 ns pulse through two inverters sized like a flop output
Vsrc src 0 pwl(0 0 0.3n 0 0.4n {vdd} 4.4n {vdd} 4.5n 0)
XMd1p d1 src vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XMd1n d1 src 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XMd2p in d1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XMd2n in d1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'

* code bits from the logic through kit buffers
Vc0 cs0 0 0
Vc1 cs1 0 0
Vc2 cs2 0 0
Vc3 cs3 0 0
Vc4 cs4 0 0
Vc5 cs5 0 0
Vc6 cs6 0 0
Vc7 cs7 0 0
XB0 cs0 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
XB1 cs1 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
XB2 cs2 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
XB3 cs3 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
XB4 cs4 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_2
XB5 cs5 0 0 vdd vdd code5 sky130_fd_sc_hd__buf_2
XB6 cs6 0 0 vdd vdd code6 sky130_fd_sc_hd__buf_2
XB7 cs7 0 0 vdd vdd code7 sky130_fd_sc_hd__buf_2

XDUT in code0 code1 code2 code3 code4 code5 code6 code7 out vdd 0 dtc

* fb load: the PFD input gate with its next gate, a stand-in for the
* bang-bang flop input (bbpd is not drawn yet), and the dtc_clk buffer
XPFDin out vdd fbn vdd 0 nand2_sym
XPFDnext fbn vdd fbnext vdd 0 nand2_sym
XMbbp bbn out vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XMbbn bbn out 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XBclk out 0 0 vdd vdd dtc_clk sky130_fd_sc_hd__buf_1

.control
set num_threads=1
option method=trap

op
let vsup = v(vdd)
setplot const
let vsup = op1.vsup
let half = vsup / 2
let failed = 0
let reruns = 0
let again = 0
let full = 12e-9
let stop = full
let code = 0
echo "code rise_s fall_s" > dtc_delays.txt

while code < 256
  let bit = 0
  while bit < 8
    let level = vsup * (floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1)))
    alter vc$&bit dc = $&level
    let bit = bit + 1
  end
* Each run stops 1.5 ns after the previous code's falling output, since the delay grows by about
* an LSB a code. A run whose measures fail at that stop is run again to the full 12 ns.
  let const.again = 1
  while const.again > 0
    tran 10p $&const.stop 0 10p

* A failed measure keeps its old value, so each one starts from -1.
    let tin = -1
    let tout = -1
    let fin = -1
    let fout = -1
    meas tran tin when v(in)=$&const.half rise=1
    meas tran tout when v(out)=$&const.half rise=1
    meas tran fin when v(in)=$&const.half fall=1
    meas tran fout when v(out)=$&const.half fall=1
    let const.again = 0
    if tin < 0 or tout < 0 or fin < 0 or fout < 0
      if const.stop < const.full
        let const.stop = const.full
        let const.again = 1
        let const.reruns = const.reruns + 1
        destroy all
      end
    end
  end
  if tin < 0 or tout < 0 or fin < 0 or fout < 0
    let const.failed = const.failed + 1
  end
  if fout < tout
    let const.failed = const.failed + 1
  end
  let rise = tout - tin
  let fall = fout - fin
  echo "$&code $&rise $&fall" >> dtc_delays.txt
  let const.stop = const.full
  if fout > 0
    if fout + 1.5e-9 < const.full
* The stop is rounded up to the 10 ps grid. A stop 0.04 ps past it (11.74504 ns,
* code 146 at ss) once ended in "timestep too small" at that time.
      let const.stop = 1e-11 * ceil((fout + 1.5e-9) / 1e-11)
    end
  end

  destroy all
  let code = code + 1
end

echo "failed $&failed" >> dtc_delays.txt
echo "dtc_failed_codes = $&failed"
echo "dtc_full_reruns = $&reruns"
rusage time
.endc
.end
