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

The divider's four 2/3 cells and the retiming flop are simulated from their extracted layouts wherever they appear, and every other block from its schematic netlist. The loop model is not built yet. The figures come from `make test` on a clean clone of commit 2590fd9 with an empty HOME, which runs `signoff run` on `signoff/clamod.toml` (kind models, verdict OPEN) and on `signoff/frontend.toml` (kind analog, the drawn divider, verdict PASS). The commits after it changed only documents. The loop bench closes the whole loop with every analog block as transistors and the MASH and DTC code logic in d_cosim. The datasheet (`doc/datasheet.rst`) has the block characterisation, and `signoff/pending` lists every row that is not met yet, with its reason.

| Row | Figure | Limit | Bench |
|---|---|---|---|
| lock_typical_frequency | 9.4 ppm at tt | at most 100 ppm | loop |
| lock_typical_phase | 83.8 ps at tt | at most 100 ps | loop |
| lock_frequency | 9.4, 50.1, 11.4 ppm at tt, ss, ff | at most 100 ppm | loop |
| lock_phase | 83.8, 102.5, 54.2 ps, so it is open at ss | at most 100 ps | loop |
| power | 2.76 mW at tt (1005 MHz, outbuf into 100 fF) | at most 20 mW | loop |
| osc_low | 528, 412, 742 MHz | at most 900 MHz | oscillator |
| osc_high | 1555, 1194, 2268 MHz | at least 1100 MHz | oscillator |
| band_overlap | 8.2, 10.4, 6.7% | at least 5% | oscillator |
| divider_moduli | 0 miscounted at ss | 0 | divider |
| divider_moduli_extracted | 0 miscounted at ss, every cell extracted, with DRC and LVS clean | 0 | divider (frontend) |
| divider_sequence | 0 miscounted at tt, ss, ff | 0 | divider |
| dtc_range | 3.72, 5.47, 2.53 ns | at least 2.3 ns | dtc |
| dtc_inl | 6.43, 3.98, 5.24, 3.99, 3.99 ps over five mismatch samples at tt, so it is open | at most 5 ps | dtc |

The plan's budgets that a bench measures are the project's own rows in `signoff/clamod.toml`, judged in the same run at tt, ss and ff.

| Row | Figure (least and greatest over the corners) | Limit | Bench |
|---|---|---|---|
| retimer_setup, retimer_hold | 34.1 to 46.4%, 41.1 to 44.8% of a period | at least 25% | divider |
| p_margin_after_sampling, p_margin_before_sampling | 4.11 to 4.42 ns, 6.34 to 6.51 ns | at least 0.5 ns | divider |
| div_clk_width_min, div_clk_width_max | 3.15 to 3.20 ns at 1.3 GHz, 4.52 to 4.58 ns at 900 MHz | 3 to 5 ns | divider |
| bias_supply | 0.48 to 0.73% over 1.71 to 1.89 V | at most 5% | bias |
| bias_current | 8.62 to 11.99 µA | 7 to 13 µA | bias |
| bias_startup | 236 to 516 ns | at most 1000 ns | bias |
| vhold_centre | 0.802 to 0.885 V | 0.8 to 0.9 V | bias |
| output_duty_low, output_duty_high | 47.5 to 52.2% | 45 to 55% | outbuf |
| output_rise, output_fall | at most 114.6 and 123.2 ps | at most 150 ps | outbuf |

The DTC is what sets this loop apart. With its code held at zero (`make loop-dtc-off`, run with the previous DTC and the schematic divider), the tt loop shows 910 ps of phase error at the PFD over the last 20 reference cycles, against 71.6 ps from the same bench and DTC with the code running. That comparison is recorded and gates nothing. The loop deck holds 648 MOSFETs in the blocks and 62 in the kit buffers at the logic interface. Its 1.5 µs run took 21.9, 18.7 and 27.5 minutes of CPU at tt, ss and ff in the CI run above, with the other benches running beside it.

The lock transient at tt (`signoff sim signoff/clamod.toml loop --corner tt`, with the previous DTC and the schematic divider):

![lock transient](doc/plots/lock_transient.png)

The drawn divider cells (`make plots`):

![divider layout](doc/plots/divider_layout.png)

## Tools

The project needs the `signoff` command, which is installed on the build machines and judges every row of the specification from the project's benches. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`. It also needs ngspice with XSPICE and d_cosim, xschem, Magic, Icarus Verilog, the sky130A kit under `PDK_ROOT`, and Python 3 with the packages in `requirements.txt`. `signoff` itself runs Magic, Netgen and KLayout for the rule check, LVS and extraction of the drawn cells.

## Commands

Run the transistor loop at the typical corner and draw the lock transient:

    make loop

Build everything from source and run the tests and the sign-off (this is what CI runs):

    make test
