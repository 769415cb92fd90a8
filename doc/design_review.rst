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
     - DTC bench (``dtc_range`` at tt, ss and ff), and the blocks bench's DTC gain error after the LMS mirror converges at each corner (``dtc_gain_trimmed``). The spur sweep's LMS trims the gain to within 0.05 to 0.21% at every channel (blocks bench, model, commit 9389539).
   * - R7
     - The code multiply and the error-feedback add in one 10 ns div_clk period take 10.7 to 12.9 ns at the slow Liberty corner with the 5% derate.
     - high
     - The code is computed over two div_clk stages, the MASH runs one cycle further ahead and P is delayed to match.
     - The MASH RTL and its bit-true comparison with the Python mirror in Icarus; the LMS pairing test, which fails with the residue one edge early or late, and the logic fault that plants that slip. The flow's setup slack at the slow corner is 0.440 ns (``flow_setup_slow``, flow bench, commit 93721d9).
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
     - The LMS drives the bleed from the early/late balance, and cal_fail is raised after 1024 updates with either coefficient within a step of its bound. The logic bench's stuck-sign case raises cal_fail, and its BB-offset case settles the bleed where the offset predicts. The spur sweep runs this LMS and bleed bit for bit on every channel; at tt and ff its worst spurs are limit cycles of the bleed on channels whose pattern repeats every few cycles (pending row ``spur_limit_cycles``).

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
     - The divider bench prints the div_clk high time at tt, ss and ff (3.13 to 3.17 ns at 1.3 GHz, 3.69 to 3.73 ns at 1.1 GHz). The flow's SDC declares div_clk with a 3 ns high time, and ``flow_setup_slow`` reads 0.440 ns (flow bench, commit 93721d9).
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
     - Met. The V-to-I is two degenerated pairs that hand over at vref, so it stays on across the window. The least Kvco in the window against vhold (own row ``kvco_floor``) is 0.901, 0.871 and 0.914 at tt, ss and ff and 0.906 and 0.832 at the two crossings, in the oscillator bench at commit 48292ad (``signoff sim signoff/clamod.toml oscillator``, crossings with ``--at``).
   * - R14
     - An icode table scaled by 1/Kvco of the tt tuning curves gives 1.51 times the tt bandwidth at ff and N = 18, over the 4.5 MHz row.
     - medium
     - The table is filled from Kvco at each band's lock point, which comes out nearly flat.
     - Built, and the table changed with R49. The blocks bench logs the table that its corner's Kvco at vhold would give for 61 µA at 250 MHz/V and N = 20 (2 in every band at tt, with 3 in bands 0 and 1), and the logic's reset table is the tt one, 2 in every band, which the blocks and loop benches use at every corner.
   * - R15
     - At ss, 1.71 V and -40 °C only band 0 reaches 1100 MHz, and with the bias block's own ivco (7.0 µA) it has 0.3% to spare.
     - medium
     - The oscillator bench feeds ivco from the bias block, with 2% to spare at each end at the corners and crossings.
     - Met. Each ring runs from its own bias block. The end margins are 52.0 and 46.2% at tt, 56.2 and 20.7% at ss, 41.7 and 88.1% at ff, 64.2 and 12.1% at ss, 1.71 V, −40 °C and 29.2 and 71.9% at ff, 1.71 V, 125 °C (own rows ``osc_margin_low`` and ``osc_margin_high``), in the oscillator bench at commit 48292ad (``signoff sim signoff/clamod.toml oscillator``, crossings with ``--at``).
   * - R16
     - The bias current moves 29% between 1.71 and 1.89 V (8.7, 10.2 and 11.8 µA at tt), and +35% at ff, 1.89 V and 125 °C, outside the ±30% budget.
     - medium
     - Long or cascoded mirrors, ±5% over the supply range.
     - Bias bench, with own rows ``bias_supply`` (at most 5% over 1.71 to 1.89 V at the corner's process and temperature) and ``bias_current`` (10 µA within 30%) at tt, ss and ff: 0.61, 0.48 and 0.73%, and 10.23, 8.62 and 11.99 µA. The crossings (``make crossings``) gave 0.75% and 9.59 µA at ss, −40 °C and 1.71 V, and 0.73% and 8.57 µA with ff devices and high passives.
   * - R17
     - The DTC's nominal INL doubles when hot: 3.5 ps at tt and 25 °C, 10.4 ps at tt and 125 °C, 12.3 ps at ss.
     - medium
     - Each corner's INL table is carried into the model's spur and jitter, and the DTC's hot linearity is improved.
     - Built. The blocks bench's DTC table at each corner feeds the spur sweep and the jitter estimate, and the DTC's series poly resistors hold its nominal INL over the codes used to 1.52, 3.40 and 3.01 ps at tt, ss and ff and to 3.54 and 3.59 ps at tt and ff at 125 °C (own rows ``dtc_used_inl`` and ``dtc_used_inl_hot``, dtc bench, commit fad51a7).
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
     - Met, with the ratio band narrowed to 0.85 to 1.18 by R49. Own rows ``kvco_ratio_low`` and ``kvco_ratio_high``: 0.918 to 1.006 at tt, 0.898 to 1.125 at ss, 0.937 to 1.000 at ff, 0.918 to 1.139 and 0.894 to 1.040 at the crossings (the oscillator bench at commit 48292ad (``signoff sim signoff/clamod.toml oscillator``, crossings with ``--at``)). The blocks bench judges bandwidth and margin at vhold and at both ends of the acquisition range (R48).
   * - R21
     - Half a 10% step, one 12.5 MHz count and vhold's ±0.1 V need 8.75% of reach before any drift, but a band of 15% span reaches about 7.5% each way, so a channel can fall between bands with no band_fail.
     - high
     - The last two bands compared over 128 cycles, vhold within ±0.05 V, and each band reaching half its step, one count and 3% of drift from vhold each way.
     - Met. The logic compares the last two bands over 128 cycles (logic bench and mirror tests), vhold sits at 0.809 to 0.895 V, and the least reach margin (own row ``osc_reach``, still judged with 3% of drift) is 3.28, 2.58 and 3.91% at tt, ss and ff and 1.71 and 4.51% at the crossings (the oscillator bench at commit 48292ad (``signoff sim signoff/clamod.toml oscillator``, crossings with ``--at``)). The drift itself is now the tracking path's (R47).
   * - R22
     - The DTC's INL of 12.3 ps at ss and 10.4 ps at tt and 125 °C gives about -32 to -34 dBc, over the -35 dBc spur row before the other terms.
     - high
     - Nominal INL at most 5 ps at every corner and at 125 °C over the codes used there, against the line that the LMS fits.
     - Met. Own rows ``dtc_used_inl`` (1.52, 3.40 and 3.01 ps at tt, ss and ff) and ``dtc_used_inl_hot`` (3.54 and 3.59 ps at tt and ff at 125 °C; ss is already at 125 °C), dtc bench at commit fad51a7, and ``spur`` in the model at −39.90, −36.53 and −38.48 dBc (blocks bench, commit 9389539). With a ring noise sizing since reverted, the clean-clone run of commit d956590 read −34.51 dBc at ss, a slow cycle of the LMS's gain and bleed at N.F = 20.75; on the committed circuits ss reads −38.16 dBc (blocks bench on the circuits of c6e031b).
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

Review of the calibrating loop
------------------------------

The calibrating loop was simulated block by block at the corners and crossings, and a study of the bare ring at constant current followed. Two more readings of the changed plan added R42 to R53.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R25
     - Most of the ring's current came from devices with their gates at a rail, and the bias block's current rose with temperature, so the ring moved with temperature and the drift row failed at ss.
     - high
     - Every stage current a mirror of a centre share and a tuning share, the tuning share zero at vhold through a replica V-to-I driven from vhold, ivco a mix of Vgs/R and ΔVgs/R currents at the ratio that leaves the least drift.
     - Built, with one change. Every stage current of ``vco`` is a mirror, and the replica V-to-I runs from vhold. With 0.375 of ΔVgs/R in ivco the ring's rise at vhold over −40 to 125 °C reached 25.5 to 35.8% at the crossings, against 9.6 to 17.3% with none, so ivco is a plain Vgs/R copy (the least drift for this ring). Oscillator bench rows at every corner and both crossings (commit 48292ad).
   * - R26
     - The V-to-I was a single nfet that turns off at the bottom of the window, so Kvco varied 6.8:1 inside one band's occupied range.
     - high
     - A V-to-I that reaches the acquisition range with Kvco within 0.85 to 1.18 of its vhold value and at least 0.6 of it elsewhere in 0.4 to 1.3 V, the hand-over set by one element.
     - Met. See R13 and R20. The blocks bench samples the tuning curves every 50 mV from 0.4 to 0.6 V.
   * - R27
     - The pump's 61 kΩ hold-sense resistor and its dummy buffer loaded vctrl with 16 µS and a resonance near 8 to 10 MHz, so the filter fit missed vctrl's admittance by 48 to 54%.
     - high
     - A sense resistor of at least 1 MΩ and a dummy buffer that does not peak.
     - Met. The sense resistor is 0.35/1400 (1.2 to 1.6 MΩ). The peak came from the replica loop's current through MDN into the dummy node, not from the buffer's bandwidth, and a smaller CRX removed it. Own rows ``vctrl_admittance`` (blocks bench: 1.72, 1.75 and 1.82% at tt, ss and ff) and ``pump_conductance`` (pump bench: 0.715, 0.610 and 0.834 µS at 10 MHz at tt, ss and ff at commit cadd3f9).
   * - R28
     - The blocks bench fitted with an icode table built from each corner's own tables, while the chip holds its reset table.
     - medium
     - The model and every bench use the reset table at every corner.
     - Built. The blocks and loop benches take the logic's reset table at every corner (2 in every band), and a test compares the model's copy with the RTL's parameters.
   * - R29
     - The blocks bench took about 14 minutes of ngspice on a loaded machine, against signoff's 15-minute limit.
     - medium
     - Temperature decks only for the bands in use, the model part after the decks, limits by count.
     - Met. The blocks bench prints its CPU in its log: 8.3, 7.0 and 7.9 minutes at tt, ss and ff with up to eight simulations on the machine; its limit is 15 minutes.
   * - R30
     - An N.F write during SEARCH was refused with pslverr and a busy flag, so 23.5 was not flagged as out of range, 18.0 was dropped and the loop locked on the old 20.1.
     - medium
     - N.F range-checked in every state, a bad value refused with a flag and nothing else changed; a valid write in any state from SEARCH on restarts from BIAS.
     - Built. The busy flag is gone, and every write outside OFF restarts from BIAS. Logic bench case ``nf_writes_in_search`` (``signoff sim signoff/clamod.toml logic`` at commit 7d1c9b3): 23.5 refused with pslverr and bad_nf while the search ran on, 18.0 restarted from BIAS and ended LOCKED on 18.0 at +0.8 ppm with bad_nf set. The register testbench (``tests/test_logic_regs.py``) and the sequencer and status mirrors (``tests/test_logic_mirror.py``) check the same in Icarus.
   * - R31
     - A BB sign that carries nothing (random) left the gain wandering from 80 to 90.5 codes a period over 20,000 cycles with LOCKED high and no cal_fail, because cal_fail came only from a bound.
     - medium
     - cal_fail also when the gain spreads by more than one code over the last eight monitor reads.
     - Built. Logic bench case ``cal_fail_random_early`` at commit 7d1c9b3: LOCKED at 56 µs and cal_fail at 150 µs, with the gain between 86.8 and 88.4 codes a period and the bleed at −1, far from both bounds. The clean cases, converged on the model without jitter, held spreads of 0.41 to 0.69 code, not the 0.1 code that the finding expected, and a scratch run of the LMS mirror with 10 ps of white edge jitter raised a false cal_fail within 22,000 to 88,000 updates (see the datasheet's logic bench section). The margin is on the pending list.
   * - R32
     - The LMS's div_clk path from ``gear_updates`` through the step select, the 30-bit gain sum, the clamp and the bound compares into ``bound_updates`` was 25 ns at ss_100C_1v60 on the unbuffered synthesis netlist, against div_clk's 10 ns.
     - high
     - The bound compares taken from the registered accumulators; slack shown by the flow at both corners.
     - Met. The compares read the registered accumulators and the signed step is formed a stage ahead into a register. ``make sta-divclk`` (OpenSTA, ss_100C_1v60, unbuffered netlist, commit 7d1c9b3) gave ``bound_updates`` 2.87 ns of slack, but the worst div_clk path, the gain's own add and clamp, was 19.15 ns (−9.57 ns), and the MASH's code pipeline was at −8.87 ns. At commit 6c7b265 the same script gave 24.75 ns (−15.06 ns). After the MASH's product was split into partial products and the gain registered into the MASH (commit 0c61ccb), the routed logic has 0.440 ns of setup slack at the slow corner and 2.178 ns at the fast one with the 5% derate (flow bench, commit 93721d9).
   * - R33
     - The reference-domain modules took the raw rst_n, and ``bleed`` reached the DAC through an adder and a negation, so it glitched at every div_clk edge.
     - low
     - A two-flop reset synchroniser on ref_clk; bleed registered.
     - Built. The logic reset test counts two clock edges from the release of rst_n to the release of every domain's modules (ref_clk, div_clk and mon_clk) and fails a copy whose ref_clk modules take rst_n directly (``tests/test_logic_bench.py``). bleed leaves through a register, which the LMS mirror test holds bit for bit. The routed netlist with the slow corner's SDF passes the logic bench's cold start in Icarus (flow bench, commit 93721d9).
   * - R34
     - The layout script ordered each row's diffusion by a search and routed every net with a left-edge channel router and a search over the row shift. That is a small router and cell generator, and it left the nets beside clk to the algorithm: in div23_tspc the latch nodes lp1_x, qn1 and mod_out ran next to clk with 1.19, 1.28 and 1.09 fF to it.
     - medium
     - Each cell's row order with every device's orientation, the row shift and the nets of every track are written out in ``layout/frontend.py``, and a check holds them to the vertical constraints, to one net at a time on a track and to the shared diffusions that the rows claim. In div23_tspc clk takes the top track with the static qn2b under it, so no dynamic node has a track next to clk.
     - Built. The frontend configuration's DRC and LVS pass on all three cells, and ``divider_moduli_extracted`` is met at ss (0 miscounted moduli, ``signoff sim signoff/frontend.toml divider --corner ss`` on the layout of commit a606f9b, extracted). The own row ``tspc_clk_coupling`` holds the largest capacitance from clk to a dynamic node of the extracted div23_tspc to 0.8 fF; it reads 0.64 fF (lp2_x). The fault ``dynamic_nodes_beside_clk`` writes the two tracks under clk the wrong way round, which passes the table check, DRC and LVS, and the row catches it at 1.11 fF. The table check has its own unit tests.
   * - R35
     - The loop bench placed the reference from a timing slice whose first divider count the loop run never made, so at ss the reference met fb 2.79 ns out at edge 1 and the run ended 236 ppm off.
     - high
     - The deck starts in lock, every 2/3 cell preset just after a div_clk edge with P at its preset word, and the reference answers the deck's own first edges, then runs at 20 ns.
     - Built. A state run of the feedback path with its real loads (ring, divider, retiming flop, DTC, monitor divider, output buffer, with the PFD and BB flop on fb) gives every node of those blocks 30 ps after a div_clk edge, and the loop deck presets them. The reference answers the predicted fb edges until the MASH's codes reach the DTC, then runs at 20 ns on their mean. Own rows ``loop_start_error`` (first five edges within ±50 ps) and ``loop_start_repeat`` (two divider states, ss). At ss: −5.6, −7.4, −16.8, −14.6 and 3.0 ps over the first five edges, and 1.04 ps between the runs from two divider states over 13 edges (standalone loop runs at commit c8a738c; 9.9 ps at tt and 41.4 ps at ff's settling run, commit 19fa244).
   * - R36
     - The transistor loop at ss rang at 5.76 MHz with a damping of about 0.08.
     - high
     - R27; the model fitted with vctrl's measured admittance if any of it stays.
     - Met at ss. After the step the ss error reads 316.5, 178.2, 127.7, 49.9, 1.4, 22.6 and −12.2 ps and stays settled (``loop_settled_phase`` 10.2 ps, ``loop_settled_frequency`` 7.6 ppm), and ``model_agreement`` is 19.4% (commit c8a738c; 11.5% at tt and 10.1% at ff's settling run).
   * - R37
     - Nothing checked that the loop had settled, so the lock rows depended on where the run stopped.
     - medium
     - The bench prints the mean phase error of the first and last ten of the last 50 cycles, and the frequency of two windows ten cycles apart, as own rows.
     - Built. Own rows ``loop_settled_phase`` (20 ps) and ``loop_settled_frequency`` (20 ppm), a fifth of the lock rows' limits; the frequency windows are the last two ten-cycle windows, shorter than the 8.7-cycle period of the review's ringing, so that a ringing loop shows as frequency. A ringing of 73 ps at 173.5 ns, as the review's ss run ended, fails them at stops of 1.3, 1.4 and 1.5 µs (``tests/test_lockmeasure.py``), but passes at 1.2 µs, where the two windows happen to straddle the ringing evenly. In the clean-clone CI run of commit 4653e21 the frequency row is missed at ss (81.7 ppm) and ff (27.6 ppm), where the DTC's dither on the phase already moves ten-cycle windows by more than 20 ppm; it is on the pending list.
   * - R38
     - The step landed in the start transient, so ``model_agreement`` compared a disturbed response with the model's clean step.
     - medium
     - The step at cycle 10 of a run started in lock, the comparison refused unless the four cycles before it lie within ±30 ps.
     - Built. The step moves the reference at div_clk edge 10, and the bench gives no ``model_error_pct`` (so the row fails) when any of edges 6 to 9 is beyond ±30 ps (within 13.5 ps at tt and 29.6 ps at ss).
   * - R39
     - The BB flop's preset was silently dropped, because ``early`` is a port.
     - medium
     - Presets on the latches' internal nodes; the bench fails on any ignored initial condition.
     - Built. Every preset is checked against the flattened deck's nodes before the run (``early`` is preset at the top-level net and ``earlyb`` inside), and the bench fails on ngspice's "IC on non-existent node" (unit tests in ``tests/test_loopdeck.py``).
   * - R40
     - The ff loop run took over 30 minutes of CPU, and a loaded machine stretches CPU time.
     - medium
     - The two-run form fixed for ff in the bench.
     - Built. At ff the bench runs ten cycles of the whole deck started in lock with the reference 50 ps late (own rows ``loop_ten_cycle_moduli`` and ``loop_ten_cycle_correction``), and a settling run with the oscillator, divider, retiming flop and monitor divider as stand-ins fitted at ff, whose figures stand for the corner's lock, settled and model rows (commit 19fa244: the ten cycles counted the MASH's modulus in every cycle and fb moved 29.0 ps towards the late reference; the settling run took 12.8 minutes of CPU against more than 30 for the full run).
   * - R41
     - The PFD bench drove fb through a stronger inverter pair than the loop has, so the 9.47 ps up/dn skew at ss was measured on edges that the loop does not give.
     - medium
     - fb from the DTC's output stage with the BB flop's load, ref through the kit inverter; identical local inverters if the skew remains.
     - Met. The PFD bench drives fb from the DTC at code 128 behind a kit inverter, loaded by the BB flop and the logic buffer. With fb's sharper edge, dn rose 13 to 22 ps ahead of up, and identical inverter pairs on both inputs did not help, because the difference arises in each input's first gate; a dummy load on fbn and one and a half loads on dnx against one on upx null it. ``pfd_updn_skew`` reads 2.67, 3.35 and 2.55 ps at tt, ss and ff (``signoff sim signoff/clamod.toml pfd --corner C``, schematic, commit 9ebe300).
   * - R42
     - Two V-to-I paths whose hand-over depends on two unrelated thresholds leave a dead band or an overlap at a crossing.
     - high
     - The hand-over set by one element.
     - Met. The N pair takes the larger of vctrl and vref and the P pair the smaller, so only vref (0.40 of vdd from the bias divider) sets the hand-over. Kvco rows at the crossings as in R20.
   * - R43
     - The reach need was charged with drift and supply on top of half a step and one count.
     - high
     - With the tracking path, half a step, one count and 1.5%.
     - Met, judged against more than needed. ``osc_reach`` still charges 3% of drift and is met with 1.71% or more at the corners and crossings.
   * - R44
     - Kvco, Icp·R and the Kvco ratio stack to more than the bandwidth row's 3:1.
     - high
     - Kvco at vhold within ±10% over corners (about 25% of the frequency per volt).
     - Not met. Own rows ``kvco_spread_low`` and ``kvco_spread_high`` (0.225 to 0.275 per volt): 0.277 to 0.292 at tt, 0.232 to 0.253 at ss and 0.305 to 0.323 at ff (commit 48292ad); the V-to-I's Gm runs higher against the centre current at tt and ff than at ss. The bandwidth rows that it protects are met at every corner (R48).
   * - R45
     - A cal_fail on a gain spread over one code in 4096 cycles fired on a healthy converging loop, since the gain must move at least 47 codes from its reset value at some corner, and a channel change from 18 to 22 moves it 18%.
     - medium
     - The wander test armed only once the gain has reversed direction several times since TRACK, and re-armed on each N.F write.
     - Built, with four reversals between monitor reads. Logic bench at commit 7d1c9b3: cold starts at 20.1, 18 + 1/64 and 22 − 1/64, channel steps of 1/64 to 4 and from 18 + 1/64 to 22 − 1/64, and the LMS convergence from 80 to 91.1 codes a period raised no flag in 16 reads after lock, with the test armed in each case whose gain moves. At 18.0 and 22.0 the gain stands still and the test never arms. ``tests/test_logic_lms.py`` holds a gain that moves 44 or 50 codes from 80 unarmed, and a random sign armed and raising cal_fail within 12,000 updates.
   * - R46
     - Temperature decks of every band pushed the blocks bench past its limit.
     - medium
     - Full curves for the bands in use, vhold points for the rest, the deck count fixed.
     - Built. The bench runs every band at vhold, then full curves and the −40 and 125 °C decks for seven bands around those that channels use (bands 1 to 7 at tt, 0 to 6 at ss, 4 to 10 at ff); the others take the nearest measured curve scaled to their vhold point.
   * - R47
     - No bias shape holds the ring within 3% over temperature at every corner.
     - high
     - A slow centre-tracking path that brings vctrl back to vhold, with at least ±21% of range.
     - Met. ``track`` integrates vctrl − vhold onto 10 pF and scales the whole stage current. Own rows ``track_reach_up``, ``track_reach_down`` and ``track_margin`` (11.1, 3.3 and 27.5% of margin at tt, ss and ff, 4.0 and 3.7% at the crossings, commit 48292ad), and the blocks bench's warm-up, which ends with vctrl at most 1.8 mV from vhold and vtrack 169 mV or more inside its flag (own rows ``drift_vctrl`` and ``drift_track_room``).
   * - R48
     - The plan's nominal crossover was 2.6 MHz against the specification's 3 MHz.
     - medium
     - 3 MHz nominal, bandwidth and margin judged at vhold and at both ends of the acquisition range.
     - Met. The blocks bench takes every channel locked at vhold with its tracking factor and both ends of each band's acquisition range: 2.66 to 3.11 MHz and 72.1° at tt, 2.26 to 3.07 MHz and 72.8° at ss, 3.01 to 3.43 MHz and 69.9° at ff (own rows ``bandwidth_low``, ``bandwidth_high`` and ``phase_margin``).
   * - R49
     - At the acquisition end with Kvco and Icp·R high the loop reached 4.7 to 5.75 MHz, and a tracking path on the centre share alone changes Kvco/f.
     - high
     - icode reset for about 61 µA, Kvco within 0.85 to 1.18 over the acquisition range, the tracking factor on the summed current.
     - Met. See R20, R28 and R48. The ring's tracking scale multiplies the summed centre and tuning current.
   * - R50
     - The tracking range left out the search offset, and nothing flagged the end of the range.
     - high
     - At least ±21% of range, the drift run on the channels with the largest search offset of each sign, an end-of-range flag into the status register.
     - Met. See R47. track_end reaches STATUS bits 11 (sticky) and 12 (live), covered by the logic bench's cases ``track_end_upper`` and ``track_end_lower`` and the register testbench.
   * - R51
     - With the tracking path parked, the bank must cover the ring's whole temperature move at the crossings.
     - high
     - The bank's first step and ratio set from the measured coverage at the crossings with 2% to spare.
     - Met as coverage, not as the plan's step. The margins at the crossings are 64.2 and 12.1% (ss, 1.71 V, −40 °C) and 29.2 and 71.9% (ff, 1.71 V, 125 °C), but the first step there is 11.5 and 6.9% and the ratio 3.00 and 2.38 (plan 10 to 12% and 2.4). The model's cold start at the crossings was not run.
   * - R52
     - From SEARCH, hold came only 8 cycles before the first count while the tracking node might be far from mid-range.
     - medium
     - Every N.F write restarts from BIAS; hold parks the tracking path within 0.1% of mid-range in 1 µs.
     - Built. Own row ``track_park`` (vtrack within 1 mV of vhold): 271, 416 and 375 ns at tt, ss and ff. Every N.F write outside OFF restarts from BIAS (R30), and the logic bench's channel steps and ``nf_writes_in_search`` check that the state reads BIAS just after the write and that the loop relocks on the new channel (commit 7d1c9b3).
   * - R53
     - A 30 µs tracking time constant makes the pump carry 56 ps of static phase while vctrl returns.
     - low
     - A time constant near 100 µs; the loop deck presets the tracking capacitor.
     - Met. Own row ``track_time_constant`` (50 to 200 µs): 98.6, 162.9 and 55.1 µs at tt, ss and ff. The loop deck presets vtrack where the preset runs put the channel at vhold.
