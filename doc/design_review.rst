Design review
=============

The plan was reviewed against the specification before any circuit work, by reviewers who had not written it, and a second set of cases came later from a reading of the plan and the specification. Each finding below was worked through with the plan's own numbers. The plan was then changed and no requirement was eased. The last column names the bench, run or test that covers the finding. Where that part is not built yet, the row says so, and the item stays on the pending list (``signoff/pending``) until it is.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Each 2/3 cell takes its P bit about half a VCO period after mod1 (cell 1) or later (the others), so a word written at div_clk edge k sets the interval from k+1 to k+2. With a later alignment the PFD sees r(k+1) minus r(k) at N.F = 20.1 and sign-LMS runs to its lower bound. At ff a P update that races the sampling edge turns 17 to 22 into a division by 16.
     - high
     - P is registered on the falling edge of div_clk, at least 0.5 ns after every cell's measured sampling instant. The MASH, the DTC code, the LMS pairing and the model all carry the two-edge latency.
     - Divider bench (``divider_sequence``, sampling instants and the P update instant printed at tt, ss and ff). On the extracted divider in the clean-clone run of commit c028531 every cell samples 0.77 to 2.63 ns before div_clk rises, cell 1 last, and P moves 3.33 to 3.44 ns after it, so the least margin is 4.11 ns. The own rows ``p_margin_after_sampling`` and ``p_margin_before_sampling`` hold it at 0.5 ns. Also the transistor loop rows ``lock_typical_frequency`` and ``lock_typical_phase``, and the MASH known-answer test, which fails for an off-by-one latency.
   * - R2
     - mod1 is one VCO period wide. Retimed on the first edge after it, the flop has only the cell's clock-to-output as hold margin, and a 1 ns pulse dies in a DTC stage that adds 1.1 ns at ss.
     - high
     - mod1 is sampled on the VCO edge nearest its middle, div_clk is stretched to 3 to 5 ns, and no DTC stage adds more than 1.5 ns.
     - Divider bench on the extracted divider and retimer, with own rows on the retimer's setup and hold margins (at least 25% of a period at 1.3 GHz, least 34% at ss) and the div_clk high time (3 to 5 ns) at every corner; the DTC bench, driven by a div_clk-like pulse at every code.
   * - R3
     - At one corner the bands must span about 2.44:1, but a 4-bit bank at 10.5% span per band with 5% overlap covers only 1.95:1, so ``osc_low`` fails at ff or ``osc_high`` at ss.
     - high
     - Control window 0.4 to 1.3 V, at least 15% span per band through a degenerated V-to-I, first bank step at most 10%, bank ratio at least 2.4:1.
     - Oscillator bench (``osc_low``, ``osc_high``, ``band_overlap`` at tt, ss and ff, and at the two crossings by ``signoff sim --at``, where all three were met: 1113.5 MHz high and 6.0% overlap at ss, 1.71 V, −40 °C).
   * - R4
     - A search that keeps the slowest band above the target can end a full step plus one count above it. At ss and N.F = 20.8 vctrl must then go below the window, and at ff and N.F = 18.0 band_fail rises on a valid channel.
     - high
     - A count of the neighbouring band after the four binary steps keeps the nearer band. band_fail is raised only beyond an end band's reach from vhold.
     - The blocks bench's cold start over all 257 channels with random count phase at each corner (``cold_start``), with the sequencer mirror, and the logic bench's band_fail cases at both channel ends.
   * - R5
     - Hold was applied only on entering SEARCH, 160 ns before the first count, while it needs up to 1 µs to park vctrl, so the search could end 61 MHz from the target.
     - medium
     - Hold is applied from the start of BIAS.
     - The sequencer holds the pump from the start of BIAS, and an N.F write while running goes back through BIAS. The logic bench's cold start starts from vctrl at 0 V with hold's time constant of 0.3 µs in the model; no case holds it at exactly its 1 µs limit.
   * - R6
     - The kit's corners move an inverter DTC about 2.4:1, not 1.96:1, so a DTC sized for one end fails the other: 1.8 ns at ff clips the residue, or the gain at ss leaves the LMS range.
     - medium
     - Full scale at most 6 ns at ss, gain 36 to 130 codes a period with LMS bounds 32 and 160, and the 22 ps LSB at ss carried into the jitter budget.
     - DTC bench (``dtc_range`` at tt, ss and ff), and the blocks bench's DTC gain error after the LMS mirror converges at each corner (``dtc_gain_trimmed``). ``spur`` is not built yet.
   * - R7
     - The code multiply and the error-feedback add in one 10 ns div_clk period take 10.7 to 12.9 ns at the slow Liberty corner with the 5% derate.
     - high
     - The code is computed over two div_clk stages, the MASH runs one cycle further ahead and P is delayed to match.
     - The MASH RTL and its bit-true comparison with the Python mirror in Icarus; the LMS pairing test, which fails with the residue one edge early or late, and the logic fault that plants that slip. The flow row ``flow_setup_slow`` is not built yet.
   * - R8
     - 2.5 µs of loop at 50 steps a VCO cycle cost 19 to 29 minutes a corner on top of a refit, past the 30 minutes allowed before the two-run form.
     - medium
     - A 1.5 µs run, static codes tied at the rails, a 0.1 µs slice timed first, and the two-run form kept ready with the behavioural stand-ins.
     - The loop bench logs its MOSFET count, the slice estimate and its run time at every corner.
   * - R9
     - After N.F steps from 20.0 to 20.1 the lock detector stays in LOCKED, but the monitor's stored reads still hold cycles at the old frequency and flag 12.8 and then 6.4 counts after the loop has relocked.
     - high
     - The monitor's reads are cleared on an N.F write and compared only once four whole reads follow, and an N.F write returns to SEARCH. The second review below changes when the reads restart.
     - ``monitor_quiet`` (the RTL in cocotb around the model fitted at each corner, channel steps of 1/64 to 4 while locked), and the logic bench's channel-step cases.
   * - R10
     - Charge-pump mismatch during the reset pulse, PFD skew and the bang-bang offset put the flop's threshold up to 25 ps from the loop's mean phase. Once the gain error is small every sign is alike and sign-LMS stops at 2.75% error, about -38 dBc. A flop whose sign carries nothing leaves the gain at reset with no flag.
     - medium
     - A second coefficient drives the bleed DAC from the early/late balance, cal_fail is raised when either coefficient sits at a bound for 1024 updates, and the residual gain error has a spur budget line.
     - The LMS drives the bleed from the early/late balance, and cal_fail is raised after 1024 updates with either coefficient within a step of its bound. The logic bench's stuck-sign case raises cal_fail, and its BB-offset case settles the bleed where the offset predicts. The spur sweep (``spur``) is not built yet.

Second review
-------------

These cases were found by reading the plan, without simulation.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A band chosen at -40 °C with the target midway between two bands 10% apart sits up to 62 MHz from vhold's frequency, against 76 MHz of reach (60 MHz with vhold at 0.95 V). As the die warms to 125 °C the locked ring slows by more than what is left, vctrl leaves its window and the clock goes off frequency, because the sequencer searches again only on an N.F write. Every row searches afresh at its own temperature, so none of them shows it.
     - high
     - The reach budget must add the locked ring's drift over temperature and supply and the vhold tolerance; the band span and icode table follow from it.
     - Not met at ss. The blocks bench locks every channel at −40 °C in the model and warms it to 125 °C on tuning curves it simulates at both temperatures (``drift_ok``). It passes at tt and ff, but at ss the ring speeds up 6% (band 0) to 13% (band 8) from −40 to 125 °C at vhold, over the 3% allowance, and a channel near N.F 18.97 locked cold in band 0 needs vctrl below 0.4 V when hot.
   * - S2
     - Reads cleared on entry to LOCKED leave the monitor blind: a 0.5% error 10 cycles after LOCKED is flagged after about 2550 cycles. After an N.F write at ss, four reads can include the band search (45 counts off in its first trial), so the sticky flag sets although the loop settled.
     - high
     - The reads are held cleared from an N.F write or enable until TRACK begins, and are not cleared on entry to LOCKED.
     - The monitor's reads are held cleared from an N.F write or enable until TRACK begins. ``monitor_detect`` injects the error at 16 points across the read phase at N.F 18 and 22, and ``monitor_quiet`` steps the channel while locked, both around the model fitted at each corner.
   * - S3
     - P is registered on the falling edge of div_clk from MASH state that changes on the rising edge, and div_clk is high for only 3 to 5 ns. Constrained by its 10 ns period alone, timing analysis allows 5 ns for that path, so a 4.5 ns path at the slow corner passes while P takes an unfinished sum.
     - high
     - div_clk is constrained with its shortest high time (rising at 0 ns, falling at 3 ns), and the divider bench checks the pulse width at every corner against it.
     - The divider bench prints the div_clk high time at tt, ss and ff (3.13 to 3.17 ns at 1.3 GHz, 3.69 to 3.73 ns at 1.1 GHz). The flow constraint and ``flow_setup_slow`` are not built yet.
   * - S4
     - One search count is 12.5 MHz, so the 4-count band_fail limit is 50 MHz while the reach from vhold is 76 MHz. A band 0 that reaches 1101 MHz at 1.3 V passes ``osc_high`` but runs near 1025 MHz at vhold, so N.F = 22 raises band_fail although the loop could lock.
     - medium
     - The end bands at vhold must lie within 4 counts, less the count error, of 900 and 1100 MHz at every corner, or band_fail must use the measured reach.
     - band_fail uses the REACH register, whose reset is the smallest end-band reach that the oscillator bench finds over corners and crossings (R24). The logic bench's band_fail cases at both channel ends cover it.

Review of the first transistor loop
-----------------------------------

The first loop was then simulated block by block at the corners and at the crossings of the specification's ranges, each finding on the block's own bench or a short chain of the real blocks.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - The PFD makes upb and dnb one gate after up and dn, 30 to 80 ps late, and the pump steers from upb on the up side and from dn on the down side. Chained with the real PFD, the pump's net charge a cycle is zero with fb 64 ps early at tt and 84 ps early at ss, which is the loop's static offset. The bleed DAC spans only about 60 ps.
     - high
     - The complements switch within 10 ps of their true signals, and the PFD and pump together balance within ±10 ps at every corner. The pump bench is driven from ``pfd.spice`` and prints the balance phase.
     - Built. ``pfd.spice`` now makes each output through matched paths (four gates for the true signal, slowed by spread dummy loads, and five for its complement), so upb and dnb switch within 1.7 to 4.9 ps of up and dn at tt, ss and ff (own rows ``pfd_complement_up`` and ``pfd_complement_down``). The pump bench drives the pump from ``pfd.spice`` with ref and fb through their real drivers and prints the balance phase, 1.9, 4.5 and −0.4 ps at tt, ss and ff (own row ``pump_balance``, ±10 ps). In standalone loop runs the static offset fell from fb 64 ps early to under 20 ps at tt and ff (LOOP_NOTE). The up/dn skew is still 9.5 ps at ss against 5 (``pfd_updn_skew``, pending).
   * - R12
     - The loop runs at ss and ff gave no figure. The d_cosim output delay (10 ps) is shorter than the largest step, so a cut-back step can land behind Icarus's time, and at ff ngspice fell back to its default 10 µs transient operating point with the ring running.
     - high
     - A d_cosim delay longer than the largest step, presets of every bistable node, a bounded transient operating point, and the two-run form past 30 minutes of CPU.
     - Built. The transient operating point is bounded to 200 ns, the d_cosim delay is 300 ps (the deck refuses one that is not longer than the largest step), and the retiming flop's SR latch, the BB flop's SR latch, the DTC's switched plates and the PFD's latches are preset, each checked to exist in its cell. A long first divider cycle now counts as power-up in the timing slice too. No corner has needed the two-run form (RUNTIME_NOTE).
   * - R13
     - The V-to-I is barely on at the bottom of the window. Kvco over 0.4 to 0.5 V is 14 to 37 MHz/V at ff and -40 °C against a peak of 203 to 490 MHz/V, so a lock there puts the crossover under 1.5 MHz.
     - medium
     - Kvco anywhere in the window at least 60% of its value at vhold, with the V-to-I on below 0.4 V.
     - Not met. The oscillator bench prints the least Kvco ratio over the window (own row ``kvco_floor``): 0.116, 0.307 and 0.034 at tt, ss and ff. A V-to-I from the allowed devices with a PMOS follower for the bottom of the window raised it to 0.55 to 0.85 but not everywhere to 0.6, and was not taken into this landing; see the oscillator attempts.
   * - R14
     - An icode table scaled by 1/Kvco of the tt tuning curves gives 1.51 times the tt bandwidth at ff and N = 18, over the 4.5 MHz row.
     - medium
     - The table is filled from Kvco at each band's lock point, which comes out nearly flat.
     - Built. The blocks bench fills the icode table from Kvco at each band's lock point at its corner (3 in every band at tt, 2 at ff, 3 or 4 at ss), and the logic's reset table is the tt one, 3 in every band, which the loop bench also uses. The model's bandwidth and margin over every band and channel are printed by the blocks bench.
   * - R15
     - At ss, 1.71 V and -40 °C only band 0 reaches 1100 MHz, and with the bias block's own ivco (7.0 µA) it has 0.3% to spare.
     - medium
     - The oscillator bench feeds ivco from the bias block, with 2% to spare at each end at the corners and crossings.
     - Partly met. The oscillator bench feeds each ring from its own bias block. At the corners the end margins are 41.2 and 41.3% at tt, 54.6 and 7.8% at ss, and 16.8 and 106.7% at ff (own rows ``osc_margin_low`` and ``osc_margin_high``), but at ss, 1.71 V, −40 °C the high end has 1.23% to spare, short of 2%.
   * - R16
     - The bias current moves 29% between 1.71 and 1.89 V (8.7, 10.2 and 11.8 µA at tt), and +35% at ff, 1.89 V and 125 °C, outside the ±30% budget.
     - medium
     - Long or cascoded mirrors, ±5% over the supply range.
     - Bias bench, with own rows ``bias_supply`` (at most 5% over 1.71 to 1.89 V at the corner's process and temperature) and ``bias_current`` (10 µA within 30%) at tt, ss and ff: 0.61, 0.48 and 0.73%, and 10.23, 8.62 and 11.99 µA. The crossings (``make crossings``) gave 0.75% and 9.59 µA at ss, −40 °C and 1.71 V, and 0.73% and 8.57 µA with ff devices and high passives.
   * - R17
     - The DTC's nominal INL doubles when hot: 3.5 ps at tt and 25 °C, 10.4 ps at tt and 125 °C, 12.3 ps at ss.
     - medium
     - Each corner's INL table is carried into the model's spur and jitter, and the DTC's hot linearity is improved.
     - Not built yet. ``dtc_inl`` holds tt only.
   * - R18
     - clk_out into 100 fF runs at 41.8% duty at tt and 41.9% at ss with the real VCO driving it. The output buffer bench drove an ideal 50% pulse and read 49.9%.
     - medium
     - The output buffer bench is driven by the VCO cell, and the duty is corrected in the buffer.
     - Output buffer bench, driven by the VCO cell with the bias block and every real load on vco_out, near 900 and 1100 MHz, with own rows ``output_duty_low`` and ``output_duty_high`` (45 to 55%) and the edge rows at tt, ss and ff. The third stage now has a weak pull-up. In the clean-clone run of commit 2590fd9 clk_out held 48.5 to 50.4% at tt, 50.1 to 52.2% at ss and 47.5 to 49.3% at ff, against 41.1 to 41.9% with the old buffer on the same bench.
   * - R19
     - Every lock figure and the power come from the loop bench's measure step, which has no known-answer test, and a zero or negative power passes the power row. Nothing holds the divider's retimer and P margins.
     - medium
     - A synthetic raw file with known errors and currents, a cut-short copy that must fail, and the margins as own rows.
     - Built. A synthetic raw file with known frequency offset, phase errors and supply currents checks the whole measure step, with the worst taken in either order, a cut-short run that must fail, and a power that is not positive, which fails. The divider's margins are own rows, met at tt, ss and ff on the extracted divider.

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R20
     - A Kvco floor of 60% of the vhold value lets the crossover fall to 1.14 MHz where the loop locks 0.25 V from vhold, and with no ceiling a Kvco 1.5 times the vhold value gives 6.45 MHz and 51.5° of sampled margin.
     - high
     - Kvco within 0.8 to 1.25 times its vhold value over the range a locked loop can occupy, 60% only outside it, and bandwidth and margin judged at both ends of that range.
     - Not met. Own rows ``kvco_ratio_low`` (0.133, 0.308 and 0.227 at tt, ss and ff) and ``kvco_ratio_high`` (at most 1.06), and the blocks bench judges bandwidth and margin at both ends of each band's occupied range, where ``bandwidth_low`` is missed.
   * - R21
     - Half a 10% step, one 12.5 MHz count and vhold's ±0.1 V need 8.75% of reach before any drift, but a band of 15% span reaches about 7.5% each way, so a channel can fall between bands with no band_fail.
     - high
     - The last two bands compared over 128 cycles, vhold within ±0.05 V, and each band reaching half its step, one count and 3% of drift from vhold each way.
     - Partly met. The logic compares the last two bands over 128 cycles (logic bench and mirror tests), and vhold sits at 0.802 to 0.885 V. The oscillator bench's reach margin (own row ``osc_reach``) is −0.77% at tt and −0.47% at ss, and the blocks bench's warm-up run from −40 to 125 °C fails at ss, where the ring speeds up 6 to 13% when hot.
   * - R22
     - The DTC's INL of 12.3 ps at ss and 10.4 ps at tt and 125 °C gives about -32 to -34 dBc, over the -35 dBc spur row before the other terms.
     - high
     - Nominal INL at most 5 ps at every corner and at 125 °C over the codes used there, against the line that the LMS fits.
     - Not built yet. An own row on the DTC bench's INL over the used codes, and ``spur``, will cover it.
   * - R23
     - The ring, the static latches, the TSPC nodes and the MASH state are not preset, so the divider's count at t = 0 is arbitrary.
     - medium
     - The loop bench places the reference on the measured fb edges, and the model takes the phase step as applied in the deck.
     - Built. The loop bench measures the step from the reference edges of its own deck and runs the model, fitted at the same corner, on it (``model_agreement``, pending: MODEL_NOTE).
   * - R24
     - A gated count one count off makes band_fail fire on a channel that locks when an end band has 2% to spare.
     - medium
     - band_fail only when the counted miss exceeds a reach register by more than one count, with the register's reset value the smallest end-band reach over corners and crossings.
     - Built. band_fail compares the counted miss of an end band with the REACH register plus one count; its reset of 3 counts is the smallest end-band reach of the oscillator bench over the corners and crossings (3.04 at ss, 1.71 V, −40 °C). The logic bench's band_fail cases at both channel ends pass.