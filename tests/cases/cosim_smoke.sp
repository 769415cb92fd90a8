clamod_mash d_cosim smoke test
* Build the model in the run folder first:
*   iverilog -g2012 -DCLAMOD_NINT=20 -DCLAMOD_FRAC=6554 -DCLAMOD_GAIN=25600
*     -o clamod_mash_cosim.vvp rtl/clamod_mash_cosim.v rtl/clamod_mash.sv
* N.F = 20 + 6554/65536 and g = 100 codes a period.

* Clocks and reset
vdiv div_clk 0 pulse(0 1.8 10n 100p 100p 4n 20n)
vdtc dtc_clk 0 pulse(0 1.8 13n 100p 100p 4n 20n)
vrst rst_n 0 pwl(0 0 5n 0 5.1n 1.8)

* d_cosim takes a vector MSB first, so the first node of each list is
* din[2] (rst_n) and dout[11] (code[7]).
aadc [rst_n dtc_clk div_clk] [din2 din1 din0] adcin
.model adcin adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)

amash [din2 din1 din0]
+ [dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0] mash
.model mash d_cosim(simulation="ivlng" sim_args=["./clamod_mash_cosim.vvp"])

adac [dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0]
+ [code7 code6 code5 code4 code3 code2 code1 code0 p3 p2 p1 p0] dacout
.model dacout dac_bridge(out_low=0 out_high=1.8 t_rise=50p t_fall=50p
+ input_load=1e-12)

.control
set num_threads=1
tran 50p 190n

let pword = (v(p0) gt 0.9) + 2*(v(p1) gt 0.9) + 4*(v(p2) gt 0.9) + 8*(v(p3) gt 0.9)
let cword = (v(code0) gt 0.9) + 2*(v(code1) gt 0.9) + 4*(v(code2) gt 0.9)
+ + 8*(v(code3) gt 0.9) + 16*(v(code4) gt 0.9) + 32*(v(code5) gt 0.9)
+ + 64*(v(code6) gt 0.9) + 128*(v(code7) gt 0.9)

* Reset, then the end of each div_clk period. A failed meas keeps its old
* value, so each one is preset to -1 and a failure prints -1.
let pcycle = -1
let ccycle = -1
meas tran pcycle find pword at=8n
meas tran ccycle find cword at=8n
echo "p_0 = $&pcycle"
echo "code_0 = $&ccycle"
let cycle = 1
while cycle le 9
  let tsample = 8n + 20n * cycle
  let pcycle = -1
  let ccycle = -1
  meas tran pcycle find pword at=$&tsample
  meas tran ccycle find cword at=$&tsample
  echo "p_$&cycle = $&pcycle"
  echo "code_$&cycle = $&ccycle"
  let cycle = cycle + 1
end
.endc
.end
