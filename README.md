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

## Blocks

Each block has its schematic, its bench and a section of `doc/datasheet.rst`. A bench in parentheses is its name in `signoff/clamod.toml`, run alone as `signoff sim signoff/clamod.toml NAME --corner C`. `make schematics` exports every leaf cell's schematic as a picture in `doc/schematics`, which the datasheet shows in the block's section.

| Block | Schematic | Bench | Datasheet section |
|---|---|---|---|
| Bias | `xschem/bias.sch` | `benches/bias.sp` (bias) | Phase detector, charge pump, filter and bias |
| PFD | `spice/pfd.spice` on `xschem/nand2_sym.sch`, `nand3_sym.sch` and `nand4_sym.sch` | `benches/pfd.sp` (pfd) | Phase detector, charge pump, filter and bias |
| Charge pump | `xschem/cp.sch` | `benches/cp.sp` (cp), `benches/cp_balance.sp` (cp_balance) | Phase detector, charge pump, filter and bias |
| Loop filter | `xschem/lpf.sch` | `python3 -m clamod.bench blocks` (blocks) | Phase detector, charge pump, filter and bias |
| Oscillator | `xschem/vco.sch` | `benches/oscillator.sp` (oscillator) | Oscillator |
| Tracking path | `xschem/track.sch` | `benches/track.sp` (track), blocks | Tracking path |
| Divider | `spice/divider.spice` on `xschem/div23_tspc.sch` and `div23_cmos.sch` (drawn) | `benches/divider.sp` (divider) | Divider and retiming flop, Divider layout |
| Retiming flop | `xschem/retime_ff.sch` (drawn) | `benches/divider.sp` (divider) | Divider and retiming flop, Divider layout |
| DTC | `xschem/dtc.sch` | `benches/dtc.sp` (dtc), `benches/dtc_timing.sp` (dtc_timing) | DTC, DTC gain before and after trim |
| Bang-bang flop | `xschem/bbpd.sch` | `benches/bbpd.sp` (bbpd) | Phase detector, charge pump, filter and bias |
| Monitor divider | `spice/mon_div16.spice` on `xschem/tspc_div2.sch` | `benches/mon_div16.sp` (mon_div16) | Monitor divider and output buffer |
| Output buffer | `xschem/outbuf.sch` | `benches/outbuf.sp` (outbuf) | Monitor divider and output buffer |
| Logic | `rtl/clamod_logic.sv` and its modules | `python3 -m clamod.logic_bench` (logic) | Registers, Logic and registers |
| Loop | `spice/clamod_top.spice` | `python3 -m clamod.bench loop` (loop), `python3 -m clamod.bench blocks` (blocks) | Closed loop on transistors, Loop model and the blocks bench |

## Results

The divider's four 2/3 cells and the retiming flop are simulated from their extracted layouts wherever they appear, and every other block from its schematic netlist. Rows marked "model" come from the edge-by-edge loop model fitted at each corner by the blocks bench; every other row comes from transistors. The loop rows below come from the clean-clone CI run of commit 8f76f5f (`bash .ci/run` with an empty HOME, exit 0 after 81 minutes: SIGNOFF OPEN clamod, 79 of 85 spec items with every miss on the pending list and 3 of 3 faults caught, SIGNOFF PASS frontend). The loop starts in lock; ff uses the two-run form, so its figures come from the settling run on stand-ins fitted at ff, beside ten cycles of the whole deck.

| Row | Figure at tt, ss, ff | Limit | Bench |
|---|---|---|---|
| lock_frequency | 16.3, 18.4, 13.2 ppm; met at tt and ss, where the run settled (last two ten-cycle windows 1.3 and 18.5 ppm apart against 20); not counted at ff, whose settling run moved 71.9 ppm | at most 100 ppm | loop |
| lock_phase | 19.3, 28.6, 16.2 ps; met at tt and ss, not counted at ff for the same reason | at most 100 ps | loop |
| power | 4.39 mW at tt (1005 MHz, outbuf into 100 fF) | at most 20 mW | loop |
| model_agreement | 10.2% at tt, refused at ss (the cycle before the step at −32.8 ps against ±30), 19.4% at ff, so it is open | at most 20% | loop, model |
| bandwidth_low, bandwidth_high | 2.26 to 3.43 MHz | 1.5 to 4.5 MHz | blocks, model |
| phase_margin | 72.1, 72.8, 69.9° | at least 55° | blocks, model |
| cold_start | 17.8, 18.6, 17.8 µs | at most 20 µs | blocks, model |
| monitor_detect, monitor_quiet | 1216 to 1344 cycles, 0 false flags | at most 2048, 0 | blocks, model and RTL |
| logic_bench, logic_reset | 0 failed cases, 0 unknown outputs | 0, 0 | logic |
| osc_low, osc_high | 432, 394, 524 MHz; 1608, 1327, 2069 MHz | at most 900, at least 1100 MHz | oscillator |
| band_overlap | 12.1, 11.5, 13.4% | at least 5% | oscillator |
| divider_moduli, divider_sequence | 0 miscounted, extracted cells clocked by the VCO cell | 0 | divider |
| dtc_range | 3.54, 5.26, 2.40 ns | at least 2.3 ns | dtc |
| dtc_inl | 5.26, 3.74, 2.75, 3.85, 3.26 ps over five mismatch samples at tt, so it is open | at most 5 ps | dtc |
| dtc_used_inl | 1.52, 3.40, 3.01 ps over codes 0 to 2g at 900 MHz | at most 5 ps | dtc |
| dtc_used_inl_hot | 3.54 ps at tt, 3.59 ps at ff, both at 125 °C | at most 5 ps | dtc |
| flow_routing, flow_setup_slow, flow_hold_slow, flow_setup_fast, flow_hold_fast | 0 violations; setup 0.440 and 2.178 ns, hold 0.190 and 0.124 ns at the slow and fast corners | 0, at least 0 | flow |
| jitter | 65.5 ps at ss (model: an estimate from simulated sensitivities and device noise, blocks bench on the circuits of c6e031b; 34.2 ps with the mirrors sized for noise, which was reverted), so it is open | at most 15 ps | blocks, model |
| spur | −38.16 dBc at ss on the committed circuits (model, blocks bench on the circuits of c6e031b); −38.02 and −37.67 dBc at tt and ff in the clean-clone run of c946a40, whose ss read −34.51 dBc with a ring sizing since reverted | at most −35 dBc | blocks, model |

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

The loop deck holds 962 MOSFETs in the blocks and 62 in the kit buffers at the logic interface. It starts in lock, from a state run of its feedback path, with the reference answering the deck's own first fb edges. Its 1.5 µs run took 46.1 and 41.9 minutes of CPU at tt and ss on a loaded machine, so ff, whose run took over 30 minutes, uses the specification's two-run form: ten cycles of the whole deck (7.75 minutes) and a settling run with the oscillator and dividers as stand-ins fitted at ff (12.8 minutes). `make crossings` runs each block's shortest bench at the crossings of the specification's ranges; its figures are in the datasheet.

The tuning curves at tt (`make plots`):

![tuning curves](doc/plots/tuning.png)

The lock transient at tt (an older run, with the previous ring, the previous DTC and the schematic divider):

![lock transient](doc/plots/lock_transient.png)

The drawn divider cells (`make plots`):

![divider layout](doc/plots/divider_layout.png)

## CI time

`make test` must fit in 2 CPU-hours on a machine with two cores. Every deck prints ngspice's `Total analysis time` before each `reset` and at its end (the count starts again at each reset), and the blocks and loop benches print their CPU in their logs. A bench's `minutes` in `signoff/clamod.toml` is wall time, so it is set to at least twice the bench's CPU time at its slowest corner, with 5 minutes as the least.

In the clean-clone CI run of commit 843d9ab signoff started the benches in the order of their `[[bench]]` entries, eight runs at a time, and `signoff help settings` lists no key for the number of jobs or for priorities. The loop, then listed fifth, started 12 to 15 minutes into the spec check and its slowest corner ended it about 62 minutes later. The loop is now listed first, so its three corners start at once, and the other benches follow longest first: oscillator, blocks, mon_div16, divider, cp, dtc, cp_balance, dtc_timing, bbpd, pfd, track, outbuf and bias. The logic bench, which is listed further down, comes last.

The table gives the CPU time (user and system, from `/usr/bin/time -v` around `signoff sim signoff/clamod.toml BENCH --corner C`) of one run of each block bench. The runs were made one or two at a time, but beside other simulations on the same eight cores (load average 7 to 10), so they may read 10 to 30% high and a difference under about 10% is noise (the pump bench read 438 s before its shorter balance run and 463 s after). "Before" is commit 6c7b265 and "after" is commit cd79ddb, except that the oscillator and blocks rows' "after" figures come from commit 92291e1. The DTC bench runs six times at tt (nominal and five mismatch samples). `signoff sim` at ss started five samples there too, so `dtc_inl` may cost six runs at every corner in `signoff run`, which was not checked. `signoff sim` runs a bench's samples side by side on every core unless it is given `-j`.

| Bench | tt before (s) | tt after (s) | ss after (s) | ff after (s) | Change |
|---|---|---|---|---|---|
| oscillator | 1189 | 1136 | 731 | 1229 | first staircase level and the runs at vhold 4 ns shorter |
| blocks | 764, without the monitor figures | 640 | 633 | 658 | vco decks at an 18 ps largest step in place of 10 ps |
| cp | 438 | 463 | 547 | 407 | balance run 325 to 225 ns |
| divider | 406 | 406 | not run | not run | none |
| mon_div16 | 464 | 464 | not run | not run | none |
| dtc, a run | 352 | 293 | 300 | 274 | each code's run stops 1.5 ns after the previous code's fall |
| dtc_timing | 138 | 138 | not run | not run | none |
| bbpd | 160 | 160 | not run | not run | none |
| outbuf | 97 | 97 | not run | not run | none |
| track | 60 | 60 | not run | not run | none |
| bias | 6 | 6 | not run | not run | none |
| these benches at tt | 5834 | 5328 | | | |
| loop, the 1.5 µs run (ff: ten cycles and the settling run) | 2076 | 2767 | 2516, and 443 for a second state | 465 and 766 | start in lock, two-run form at ff; loaded machine, so tt and ss read high |
| logic | 55 | 144 | | | five more cases |
| flow, stock OpenROAD flow and gate-level cold start | | 2137 | | | new; the flow 1947 s on two cores, the gate-level cold start 181 s |

These benches take about 89 minutes at tt alone (the blocks bench's 640 s now include its monitor figures, which the 764 s before did not), so with ss, ff and the loop `make test` is still near 4 CPU-hours, twice the target. The divider, mon_div16, cp, cp_balance and dtc_timing benches are not shortened yet.

The blocks bench's vco decks now run at the transistor loop's largest step, 18 ps or 50 a cycle at 1.1 GHz, in place of 10 ps. At tt this cut the tuning-curve deck from 414 to 240 s of ngspice and all the bench's decks from 692 to 502 s. A copy of the tt tuning-curve run read the curves 0.06 to 0.19% slower at 18 ps than at 10 ps, with the slope between neighbouring points moved by −1.5 to +0.9%. The model's figures moved by less than 1% against the CI run of commit 843d9ab (bandwidth 2.65 to 3.11 MHz, phase margin 72.1° and cold start 17.8 µs at tt, 2.25 to 3.05 MHz, 72.9° and 18.6 µs at ss, 3.00 to 3.41 MHz, 69.9° and 17.8 µs at ff), and every row of the bench that was met there is met.

The oscillator bench's first staircase level and its runs at vhold now stop 4 ns sooner, and the post script reads the runs at vhold from 10 ns, 8 ns after en. In the tt run of commit 6c7b265 every band's frequency in those windows agreed with the old 12 to 24 ns windows within 0.017%, and the first level's 12 to 20 ns window with its old 16 to 24 ns window within 0.019%. The run at vtrack = vhold − 0.3 V keeps 24 ns, because its slowest ring runs at 226 MHz at tt and 210 MHz at ss and each window must hold two rising edges. At tt, ss and ff all 150 figures are printed, and the same rows are met as in the CI run of commit 843d9ab (`kvco_spread_high` is still missed at tt and ff). The Kvco of single bands moved by up to 2.3% at tt (band 0, 369 to 360 MHz/V). Levels 2 to 10 only moved in time, so we take this as the solver's own scatter of about 0.05% in frequency.

Each planted fault already runs the shortest bench that catches it. The bias resistor is judged on `bias_current` (the bias bench, seconds a corner), the LMS slip on the logic bench, the layout slip on the coupling bench at tt, and the filter resistor on `bandwidth_high_typical`, a copy of `bandwidth_high` held at tt. The last must be a blocks run, because one circuit fault must move a row of the model, so the faults check takes about one blocks run at tt (10.7 minutes of CPU).

### Tests that need the kit

The corner-header tests in `tests/test_loopdeck.py` read the sky130A models under `PDK_ROOT` and fail with a message when they are missing. `tests/test_mash.py` and `tests/test_logic_mirror.py` need Icarus Verilog (and ngspice for the d_cosim deck) on the path and fail with a message when a tool is missing. `tests/test_schematics.py` exports the loop filter's schematic with xschem and the kit's xschemrc, and fails with a message when either is missing. No other unit test needs the kit.

## Tools

The project needs the `signoff` command, which is installed on the build machines and judges every row of the specification from the project's benches. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`. It also needs ngspice with XSPICE and d_cosim, xschem, Magic, Icarus Verilog, Yosys (for `make synth`), OpenSTA (for `make sta-divclk`), OpenROAD-flow-scripts in `FLOW_HOME` with OpenROAD (for the flow bench), the sky130A kit under `PDK_ROOT`, and Python 3 with the packages in `requirements.txt` (cocotb among them, for the logic bench). `signoff` itself runs Magic, Netgen and KLayout for the rule check, LVS and extraction of the drawn cells. `make schematics` draws its pictures with cairosvg, which needs the cairo library that xschem already links, and no display.

## Commands

Run the transistor loop at the typical corner and draw the lock transient:

    make loop

Take the logic through the stock OpenROAD flow and print its slack at the slow and fast corners, then run the cold start on the routed netlist with the slow corner's delays:

    make flow
    make gls

Build everything from source and run the tests and the sign-off (this is what CI runs):

    make test
