* Behavioural stand-in for divider: 5-bit down counter reloaded with 16+P
.subckt divider clk p0 p1 p2 p3 mod1 vdd vss
.model div_adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=5p fall_delay=5p)
.model div_dac dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p input_load=1f)
.model div_dff d_dff(clk_delay=20p set_delay=20p reset_delay=20p ic=0 rise_delay=5p fall_delay=5p)
.model div_inv d_inverter(rise_delay=2p fall_delay=2p input_load=1f)
.model div_and d_and(rise_delay=2p fall_delay=2p input_load=1f)
.model div_or d_or(rise_delay=2p fall_delay=2p input_load=1f)
.model div_xor d_xor(rise_delay=2p fall_delay=2p input_load=1f)

Aadc [clk p0 p1 p2 p3] [dclk l0 l1 l2 l3] div_adc
Ahigh one div_high
.model div_high d_pullup(load=1f)

* state
Ac0 n0 dclk nul nul c0 c0b div_dff
Ac1 n1 dclk nul nul c1 c1b div_dff
Ac2 n2 dclk nul nul c2 c2b div_dff
Ac3 n3 dclk nul nul c3 c3b div_dff
Ac4 n4 dclk nul nul c4 c4b div_dff
Alow nul div_low
.model div_low d_pulldown(load=1f)

* decrement
Ab2 [c0b c1b] b2 div_and
Ab3 [b2 c2b] b3 div_and
Ab4 [b3 c3b] b4 div_and
Ad1 [c1 c0b] d1 div_xor
Ad2 [c2 b2] d2 div_xor
Ad3 [c3 b3] d3 div_xor
Ad4 [c4 b4] d4 div_xor

* terminal count at 1, reload with 16+P
Atc [c0 c1b c2b c3b c4b] tc div_and
Atcb tc tcb div_inv
Al0 [tc l0] x0 div_and
Al1 [tc l1] x1 div_and
Al2 [tc l2] x2 div_and
Al3 [tc l3] x3 div_and
Ak0 [tcb c0b] y0 div_and
Ak1 [tcb d1] y1 div_and
Ak2 [tcb d2] y2 div_and
Ak3 [tcb d3] y3 div_and
Ak4 [tcb d4] y4 div_and
An0 [x0 y0] n0 div_or
An1 [x1 y1] n1 div_or
An2 [x2 y2] n2 div_or
An3 [x3 y3] n3 div_or
An4 [tc y4] n4 div_or

* one clock period wide
Amod tc dclk nul nul m m_b div_dff
Adac [m] [mod0] div_dac
Rmod mod0 mod1 300
Cmod mod1 vss 10f
Cclk clk vss 2f
.ends divider
