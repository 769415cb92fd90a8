# clamod

clamod is a fractional-N clock PLL on SKY130 that makes the 900 to 1100 MHz command clock of a DRAM controller from a 50 MHz reference. A three-stage current-starved ring with a 4-bit MIM band bank runs inside a third-order charge-pump loop. A chain of four 2/3 cells, dithered by a MASH 1-1 between moduli 17 and 23, divides the ring down to the reference. An 8-bit digital-to-time converter (DTC) delays every divided edge by the modulator's phase residue, so the phase detector sees almost none of the fractional error. A sampling bang-bang flop gives the sign of what is left, for a sign-LMS trim of the DTC gain in the logic.

```
ref ─► inv ─┬─────────────────────► PFD ─► CP ─► vctrl ─► VCO ─┬─► outbuf ─► clk_out (100 fF)
            │                        ▲ fb        │ LPF          ├─► mon_div16 ─► mon_clk ─► logic
            └─► BB flop ◄── fb ──────┤           ▲ hold, icode  └─► 2/3 x4 ─ mod1 ─► retime_ff ─► div_clk
                  │ early          DTC ◄── code ─┤                      ▲ p[3:0]                   │
                  ▼                 ▲ div_clk    │                      │                          │
                logic ──────────────┴────────────┴─────── MASH, DTC code (div_clk) ◄───────────────┘
```

Leaf cells are xschem schematics in `xschem/`, the hierarchy above them is SPICE in `spice/`, the logic is SystemVerilog in `rtl/`, and the benches are ngspice decks in `benches/` or Python command benches in the `clamod` package. The divider's 2/3 cells and the retiming flop are drawn in Magic by `layout/frontend.py` (`make layout`).

## Results

The divider's four 2/3 cells and the retiming flop are simulated from their extracted layouts wherever they appear, and every other block from its schematic netlist. Rows marked "model" come from the edge-by-edge loop model fitted at each corner by the blocks bench; every other row comes from transistors. The loop rows below come from the clean-clone CI run of commit 843d9ab (`bash .ci/run` with an empty HOME, exit 0 after about 90 minutes: SIGNOFF OPEN clamod, 71 of 83 spec items with every miss on the pending list and 3 of 3 faults caught, SIGNOFF PASS frontend). The loop starts in lock; ff uses the two-run form, so its figures come from the settling run on stand-ins fitted at ff, beside ten cycles of the whole deck.

| Row | Figure at tt, ss, ff | Limit | Bench |
|---|---|---|---|
| lock_frequency | 15.7, 14.8, 23.8 ppm, inside the limit, but not counted as met while the runs miss the settled frequency row (29.7, 81.7, 27.6 ppm against 20) | at most 100 ppm | loop |
| lock_phase | 40.4, 39.8, 37.1 ps, not counted yet for the same reason | at most 100 ps | loop |
| power | 4.39 mW at tt (1005 MHz, outbuf into 100 fF) | at most 20 mW | loop |
| model_agreement | refused at tt (edge 9 before the step at 33.6 ps against ±30), 14.5% at ss, 22.5% at ff, so it is open | at most 20% | loop, model |
| bandwidth_low, bandwidth_high | 2.26 to 3.43 MHz | 1.5 to 4.5 MHz | blocks, model |
| phase_margin | 72.1, 72.8, 69.9° | at least 55° | blocks, model |
| cold_start | 17.8, 18.6, 17.8 µs | at most 20 µs | blocks, model |
| monitor_detect, monitor_quiet | 1216 to 1344 cycles, 0 false flags | at most 2048, 0 | blocks, model and RTL |
| logic_bench, logic_reset | 0 failed cases, 0 unknown outputs | 0, 0 | logic |
| osc_low, osc_high | 432, 394, 524 MHz; 1608, 1327, 2069 MHz | at most 900, at least 1100 MHz | oscillator |
| band_overlap | 12.1, 11.5, 13.4% | at least 5% | oscillator |
| divider_moduli, divider_sequence | 0 miscounted, extracted cells clocked by the VCO cell | 0 | divider |
| dtc_range | 3.72, 5.47, 2.53 ns | at least 2.3 ns | dtc |
| dtc_inl | 6.43, 3.98, 5.24, 3.99, 3.99 ps over five mismatch samples at tt, so it is open | at most 5 ps | dtc |
| flow_routing, flow_setup_slow, flow_hold_slow, flow_setup_fast, flow_hold_fast | 0 violations; setup 0.440 and 2.178 ns, hold 0.190 and 0.124 ns at the slow and fast corners | 0, at least 0 | flow |
| jitter, spur | not built yet | | |

The plan's budgets that a bench measures are the project's own rows in `signoff/clamod.toml`.

| Row | Figure (least and greatest over tt, ss, ff) | Limit | Bench |
|---|---|---|---|
| retimer_setup, retimer_hold | 32.1 to 43.9%, 43.6 to 46.4% of a period | at least 25% | divider |
| p_margin_after_sampling, p_margin_before_sampling | 4.09 to 4.43 ns, 6.35 to 6.48 ns | at least 0.5 ns | divider |
| div_clk_width_min, div_clk_width_max | 3.15 to 3.20 ns at 1.3 GHz, 4.52 to 4.58 ns at 900 MHz | 3 to 5 ns | divider |
| dtc_code_settle | 2.18 to 7.20 ns | at least 0.5 ns | dtc_timing |
| pfd_complement_up, pfd_complement_down | 2.0 to 4.1 ps, 3.8 to 4.6 ps | at most 10 ps | pfd |
| pfd_updn_skew | 2.55 to 3.35 ps | at most 5 ps | pfd |
| pfd_reset_pulse_short, pfd_reset_pulse_long | 152 to 252 ps, 177 to 284 ps | 150 to 300 ps | pfd |
| pump_balance | −3.03, −5.92, −2.52 ps | within ±10 ps | cp_balance |
| pump_hold_from_low, pump_hold_from_high | 341 to 739 ns, 146 to 656 ns | at most 1000 ns | cp |
| pump_mismatch, pump_mismatch_ends | 1.68 to 3.24%, 1.68 to 3.33% | at most 5%, 10% | cp |
| pump_conductance | 0.61 to 0.83 µS at 10 MHz | at most 1 µS | cp |
| osc_margin_low, osc_margin_high | 41.7 to 56.2%, 20.7 to 88.1% | at least 2% | oscillator |
| osc_reach | 2.58 to 3.91% | at least 0 | oscillator |
| kvco_ratio_low, kvco_ratio_high | 0.898 to 0.937; 1.000 to 1.125 | 0.85 to 1.18 | oscillator |
| kvco_floor | 0.871 to 0.914 | at least 0.6 | oscillator |
| kvco_spread_low, kvco_spread_high | 0.232 to 0.305; 0.253 to 0.323 per volt, open at tt and ff | 0.225 to 0.275 per volt | oscillator |
| track_reach_up, track_reach_down, track_margin | 28.4 to 44.5%, 45.7 to 57.1%, 3.3 to 27.5% | at least 23, 23, 2% | oscillator |
| track_park, track_gm, track_offset | 271 to 416 ns, 17.2 to 31.5 nS, 0.29 to 2.09 mV | at most 1000 ns, 15 to 80 nS, ±3 mV | track |
| track_flag_high, track_flag_low, track_disabled | 255 to 281 mV, −257 to −284 mV, at most 2.8 nA | 240 to 300 mV, at most 20 nA | track |
| track_time_constant | 55.1 to 162.9 µs | 50 to 200 µs | blocks, model |
| drift_vctrl, drift_track_room | at most 1.8 mV, at least 169 mV | at most 50 mV, at least 0 | blocks, model |
| vctrl_admittance | 1.72 to 1.82% | at most 5% | blocks |
| bias_supply, bias_current | 0.48 to 0.73%, 8.62 to 11.99 µA | at most 5%, 7 to 13 µA | bias |
| bias_startup, vhold_centre, vref_ratio | 234 to 513 ns, 0.809 to 0.894 V, 0.400 | at most 1000 ns, 0.8 to 0.9 V, 0.39 to 0.41 | bias |
| output_duty_low, output_duty_high | 48.3 to 50.5% | 45 to 55% | outbuf |
| output_rise, output_fall | at most 114.9 and 106.8 ps | at most 150 ps | outbuf |

Three planted slips, each a patch that a `[[fault]]` entry applies to a copy, must be caught in the same run: the bias resistor drawn ten times wide (bias bench, `bias_current`), the filter resistor drawn half as wide (blocks bench, `bandwidth_high`, 5.86 to 7.02 MHz), and the LMS pairing each sign with the residue one edge early (logic bench). The frontend configuration plants a layout fault of its own: the two tracks under clk in div23_tspc written the wrong way round, so that three latch nodes run beside clk, which its clock coupling row (`tspc_clk_coupling`, at most 0.8 fF) catches.

| Block | Schematic | Bench | Datasheet section |
|---|---|---|---|
| Bias | `xschem/bias.sch` | `benches/bias.sp` | Phase detector, charge pump, filter and bias |
| PFD | `spice/pfd.spice` on `xschem/nand*_sym.sch` | `benches/pfd.sp` | same |
| Charge pump | `xschem/cp.sch` | `benches/cp.sp`, `benches/cp_balance.sp` | same |
| Loop filter | `xschem/lpf.sch` | blocks bench | Loop model and the blocks bench |
| Oscillator | `xschem/vco.sch` | `benches/oscillator.sp` | Oscillator |
| Tracking path | `xschem/track.sch` | `benches/track.sp`, blocks bench | Tracking path |
| Divider | `spice/divider.spice` on `xschem/div23_*.sch` (drawn) | `benches/divider.sp` | Divider and retiming flop |
| Retiming flop | `xschem/retime_ff.sch` (drawn) | `benches/divider.sp` | same |
| DTC | `xschem/dtc.sch` | `benches/dtc.sp`, `benches/dtc_timing.sp` | DTC |
| Bang-bang flop | `xschem/bbpd.sch` | `benches/bbpd.sp` | Phase detector, charge pump, filter and bias |
| Monitor divider | `spice/mon_div16.spice` on `xschem/tspc_div2.sch` | `benches/mon_div16.sp` | Monitor divider and output buffer |
| Output buffer | `xschem/outbuf.sch` | `benches/outbuf.sp` | same |
| Logic | `rtl/clamod_logic.sv` and its modules | logic bench (`python3 -m clamod.logic_bench`) | Logic and registers |
| Loop | `spice/clamod_top.spice` | loop and blocks benches (`python3 -m clamod.bench`) | Closed loop on transistors |

The loop deck holds 962 MOSFETs in the blocks and 62 in the kit buffers at the logic interface. It starts in lock, from a state run of its feedback path, with the reference answering the deck's own first fb edges. Its 1.5 µs run took 46.1 and 41.9 minutes of CPU at tt and ss on a loaded machine, so ff, whose run took over 30 minutes, uses the specification's two-run form: ten cycles of the whole deck (7.75 minutes) and a settling run with the oscillator and dividers as stand-ins fitted at ff (12.8 minutes). `make crossings` runs each block's shortest bench at the crossings of the specification's ranges; its figures are in the datasheet.

The tuning curves at tt (`make plots`):

![tuning curves](doc/plots/tuning.png)

The lock transient at tt (an older run, with the previous ring, the previous DTC and the schematic divider):

![lock transient](doc/plots/lock_transient.png)

The drawn divider cells (`make plots`):

![divider layout](doc/plots/divider_layout.png)

## CI time

`make test` must fit in 2 CPU-hours on a machine with two cores. Every deck prints ngspice's `Total analysis time` before each `reset` and at its end (the count starts again at each reset), and the blocks and loop benches print their CPU in their logs. A bench's `minutes` in `signoff/clamod.toml` is wall time, so it is set to at least twice the bench's CPU time at its slowest corner, with 5 minutes as the least.

The table gives the CPU time (user and system, from `/usr/bin/time -v` around `signoff sim signoff/clamod.toml BENCH --corner C`) of one run of each block bench. The runs were made with at most two of them at a time, but beside other simulations on the same eight cores (load average about 7), so they may read 10 to 30% high and a difference under about 10% is noise (the pump bench read 438 s before its shorter balance run and 463 s after). "Before" is commit 6c7b265 and "after" is commit cd79ddb. The DTC bench runs six times at tt (nominal and five mismatch samples). `signoff sim` at ss started five samples there too, so `dtc_inl` may cost six runs at every corner in `signoff run`, which was not checked. `signoff sim` runs a bench's samples side by side on every core unless it is given `-j`.

| Bench | tt before (s) | tt after (s) | ss after (s) | ff after (s) | Change |
|---|---|---|---|---|---|
| oscillator | 1189 | 1189 | not run | not run | none |
| blocks | 764 | 764 | not run | not run | none; the run ended at the monitor figures, so their share is missing |
| cp | 438 | 463 | 547 | 407 | balance run 325 to 225 ns |
| divider | 406 | 406 | not run | not run | none |
| mon_div16 | 464 | 464 | not run | not run | none |
| dtc, a run | 352 | 293 | 300 | 274 | each code's run stops 1.5 ns after the previous code's fall |
| dtc_timing | 138 | 138 | not run | not run | none |
| bbpd | 160 | 160 | not run | not run | none |
| outbuf | 97 | 97 | not run | not run | none |
| track | 60 | 60 | not run | not run | none |
| bias | 6 | 6 | not run | not run | none |
| these benches at tt | 5834 | 5505 | | | |
| loop, the 1.5 µs run (ff: ten cycles and the settling run) | 2076 | 2767 | 2516, and 443 for a second state | 465 and 766 | start in lock, two-run form at ff; loaded machine, so tt and ss read high |
| logic | 55 | 144 | | | five more cases |
| flow, stock OpenROAD flow and gate-level cold start | | 2137 | | | new; the flow 1947 s on two cores, the gate-level cold start 181 s |

These benches take about 92 minutes at tt alone, so with ss, ff and the loop `make test` is still near 4 CPU-hours, twice the target. The oscillator and the blocks bench's tuning-curve deck (414 s of ngspice at tt) are the largest shares. The planted filter-resistor fault is judged on `bandwidth_high_typical`, a copy of `bandwidth_high` held at tt, so it costs one blocks run in place of three.

### Tests that need the kit

The corner-header tests in `tests/test_loopdeck.py` read the sky130A models under `PDK_ROOT` and fail with a message when they are missing. `tests/test_mash.py` and `tests/test_logic_mirror.py` need Icarus Verilog (and ngspice for the d_cosim deck) on the path and fail with a message when a tool is missing. No other unit test needs the kit.

## Tools

The project needs the `signoff` command, which is installed on the build machines and judges every row of the specification from the project's benches. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`. It also needs ngspice with XSPICE and d_cosim, xschem, Magic, Icarus Verilog, Yosys (for `make synth`), OpenSTA (for `make sta-divclk`), OpenROAD-flow-scripts in `FLOW_HOME` with OpenROAD (for the flow bench), the sky130A kit under `PDK_ROOT`, and Python 3 with the packages in `requirements.txt` (cocotb among them, for the logic bench). `signoff` itself runs Magic, Netgen and KLayout for the rule check, LVS and extraction of the drawn cells.

## Commands

Run the transistor loop at the typical corner and draw the lock transient:

    make loop

Take the logic through the stock OpenROAD flow and print its slack at the slow and fast corners, then run the cold start on the routed netlist with the slow corner's delays:

    make flow
    make gls

Build everything from source and run the tests and the sign-off (this is what CI runs):

    make test
