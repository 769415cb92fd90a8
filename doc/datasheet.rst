clamod datasheet
================

clamod multiplies a 50 MHz reference to 900 to 1100 MHz for the command clock of a DRAM controller. It is a type II, third-order charge-pump loop around a three-stage current-starved ring, divided by four 2/3 cells under a MASH 1-1. An 8-bit DTC delays each retimed divided edge by the modulator's phase residue, so the PFD sees only what the DTC leaves of the fractional error.

Conditions
----------

Every bench runs at the three corners below. A corner sets the kit's transistor models, its resistor and MIM capacitor models, the supply and the temperature together. ss puts slow transistors, high resistance and capacitance, the low supply and the hot end in one run, and ff the reverse.

.. list-table:: Corners of ``signoff run`` and ``signoff sim``
   :header-rows: 1

   * - Corner
     - MOSFET models
     - Resistors and MIM capacitors
     - vdd (V)
     - Temperature (°C)
   * - tt
     - tt
     - typical
     - 1.80
     - 25
   * - ss
     - ss
     - high R, high C
     - 1.71
     - 125
   * - ff
     - ff
     - low R, low C
     - 1.89
     - −40

signoff writes each corner as a header that every deck includes (``header.spice`` in the run folder). It loads the kit's continuous models with the corner's FET, resistor and capacitor parameter files and its rescap library (for example ``res_high__cap_high.spice`` at ss), sets ``.temp`` and the parameter vdd, and leaves Monte Carlo off. The DTC bench also runs five mismatch samples at tt for ``dtc_inl``, with the mismatch switch on and the sample number as the seed.

The specification's ranges (1.71 to 1.89 V, −40 to 125 °C) have four more crossings, which ``make crossings`` runs from ``benches/crossings.toml`` with the shortest bench of each block (bias, cp, pfd, bbpd, outbuf, mon_div16, oscillator, divider, dtc and dtc_timing) outside CI.

.. list-table:: Crossings of ``make crossings``
   :header-rows: 1

   * - Crossing
     - MOSFET models
     - Resistors and MIM capacitors
     - vdd (V)
     - Temperature (°C)
   * - ss_cold
     - ss
     - high R, high C
     - 1.71
     - −40
   * - ff_hot_low
     - ff
     - low R, low C
     - 1.71
     - 125
   * - ss_rc_low
     - ss
     - low R, low C
     - 1.71
     - 125
   * - ff_rc_high
     - ff
     - high R, high C
     - 1.89
     - −40

The block sections quote ss_cold and ff_hot_low as "ss, 1.71 V, −40 °C" and "ff, 1.71 V, 125 °C". The last full ``make crossings`` run predates the mirrored ring, the present pump and the tracking cell. Since then the oscillator bench has run at ss_cold and ff_hot_low (commit 48292ad) and the pump bench at ss_cold (commit cadd3f9), and ss_rc_low and ff_rc_high have no current figure. What the crossings miss is listed in ``signoff/pending`` under ``corner_crossings``.

Every figure below names the run that made it and says whether it comes from the schematic, an extracted layout or the model. The divider's four 2/3 cells and the retiming flop are drawn, and every bench that holds them (the divider bench and the transistor loop) simulates their extracted netlists. Every other block is simulated from its schematic. The loop model is fitted at each corner by the blocks bench from the blocks' own decks, and its figures say so. Figures from ``signoff sim`` runs come from the same benches that ``signoff run`` judges in CI. The clean-clone CI run of commit 843d9ab, which the README also quotes, is called the CI run below.

Operation
---------

The reference passes a kit inverter and reaches the PFD and the bang-bang flop. The PFD steers the charge pump into the filter (25 kΩ in series with 18 pF, and about 0.2 pF on vctrl), and vctrl tunes the ring inside its band. The ring's buffered output clocks the divider, the retiming flop, the monitor divider and the output buffer. The divider's mod1 pulse is sampled on the falling VCO edge in its middle and stretched over four VCO periods into div_clk, which clocks the MASH and enters the DTC. The DTC output (fb) goes to the PFD and the flop and back to the logic, which loads the next DTC code on its falling edge.

The word that the MASH registers on the falling edge after div_clk edge k sets the divider interval from edge k+1 to k+2, and the code for the edge that ends an interval carries the residue of every modulus up to and including that interval. The code is g·(residue + 1) with first-order error feedback on the dropped bits, where g is the DTC gain in codes per VCO period (unsigned 8.8).

Ports of the loop top
---------------------

``spice/clamod_top.spice`` holds every analog block. Its digital pins swing from vss to vdd and are meant to face the kit's standard cells. The loop bench drives the reference through a sky130_fd_sc_hd__inv_1 and every logic output into the top through a sky130_fd_sc_hd__buf_1, and it takes div_clk, fb, early and track_end into the logic through one sky130_fd_sc_hd__buf_1 each. The logic's outputs change a kit flop's clock-to-output after their clock.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - ref
     - in
     - CMOS
     - 50 MHz reference to the PFD and the BB flop, from a kit inverter
   * - en
     - in
     - CMOS
     - bias and oscillator enable
   * - band0 to band3
     - in
     - CMOS
     - oscillator band, 0 is the fastest
   * - icode0 to icode3
     - in
     - CMOS
     - pump current, Icp = 40 µA + 8 µA·icode
   * - bleed0 to bleed4
     - in
     - CMOS
     - bleed DAC, bleed4 the sign (1 sinks from vctrl), LSB 0.02% of Icp
   * - hold
     - in
     - CMOS
     - parks vctrl and vtrack at vhold
   * - p0 to p3
     - in
     - CMOS
     - divider modulus, N = 16 + 8·p3 + 4·p2 + 2·p1 + p0, changed on div_clk's falling edge
   * - code0 to code7
     - in
     - CMOS
     - DTC code, changed on fb's falling edge
   * - div_clk
     - out
     - CMOS
     - retimed divider output, 3 to 5 ns high
   * - fb
     - out
     - CMOS
     - DTC output, also the logic's dtc_clk
   * - early
     - out
     - CMOS
     - bang-bang sign, 1 when fb came first
   * - track_end
     - out
     - CMOS, asynchronous
     - tracking path near the end of its range (vtrack more than 0.15 of vdd from vhold)
   * - mon_clk
     - out
     - CMOS
     - oscillator divided by 16
   * - clk_out
     - out
     - CMOS
     - output clock, into 100 fF in every bench
   * - vctrl
     - inout
     - analog
     - control voltage on the loop filter, brought out to preset and probe it
   * - vdd
     - supply
     - 1.71 to 1.89 V
     - every block
   * - vss
     - supply
     - 0 V
     - every block

Registers
---------

The logic (``rtl/clamod_logic.sv``) is an APB3 slave on ref_clk with no wait states. Addresses are byte addresses, and every register is 32 bits wide with its unlisted bits reading 0. Sticky flags are cleared by writing one to them (W1C). Every register can be written in every state. How the sequencer, the LMS and the monitor use them is described under "Logic and registers".

.. list-table:: Register map (``rtl/clamod_regs.sv``)
   :header-rows: 1

   * - Address
     - Register
     - Bits
     - Field
     - Access
     - Reset
     - Meaning
   * - 0x00
     - CTRL
     - 0
     - enable
     - RW
     - 0
     - starts the sequencer from BIAS, 0 returns it to OFF
   * - 0x00
     - CTRL
     - 1
     - band_override
     - RW
     - 0
     - SEARCH takes band_value without counting
   * - 0x00
     - CTRL
     - 5:2
     - band_value
     - RW
     - 0
     - band used with band_override
   * - 0x00
     - CTRL
     - 6
     - lms_enable
     - RW
     - 1
     - lets the LMS trim the DTC gain and the bleed in TRACK and LOCKED
   * - 0x00
     - CTRL
     - 7
     - gain_override
     - RW
     - 0
     - the DTC gain is taken from the GAIN register
   * - 0x00
     - CTRL
     - 8
     - irq_enable
     - RW
     - 0
     - raises irq while any sticky flag is set
   * - 0x04
     - NF
     - 20:16
     - nint
     - RW
     - 20
     - integer part of N.F
   * - 0x04
     - NF
     - 15:0
     - frac
     - RW
     - 0
     - fractional part of N.F in 1/65536. N.F must lie in 18.0 to 22.0, and a valid write restarts the sequencer from BIAS.
   * - 0x08
     - STATUS
     - 0
     - locked
     - RO
     - 0
     - the lock detector holds lock
   * - 0x08
     - STATUS
     - 1
     - lock_lost
     - W1C
     - 0
     - lock was lost
   * - 0x08
     - STATUS
     - 2
     - band_fail
     - W1C
     - 0
     - an end band missed the target by more than REACH + 1 counts
   * - 0x08
     - STATUS
     - 3
     - cal_fail
     - W1C
     - 0
     - the LMS sat at a bound or its gain wandered while locked
   * - 0x08
     - STATUS
     - 4
     - monitor_error
     - W1C
     - 0
     - the monitor count missed its target by more than 4
   * - 0x08
     - STATUS
     - 5
     - bad_nf
     - W1C
     - 0
     - an N.F write outside 18.0 to 22.0 was refused
   * - 0x08
     - STATUS
     - 6
     - bad_band
     - W1C
     - 0
     - band_override or band_value changed while running
   * - 0x08
     - STATUS
     - 10:8
     - state
     - RO
     - 0
     - 0 OFF, 1 BIAS, 2 SEARCH, 3 ACQUIRE, 4 TRACK, 5 LOCKED
   * - 0x08
     - STATUS
     - 11
     - track_end
     - W1C
     - 0
     - the tracking path reached the end of its range, reads 0 before ACQUIRE
   * - 0x08
     - STATUS
     - 12
     - track_end_live
     - RO
     - 0
     - the tracking path's flag now, reads 0 before ACQUIRE
   * - 0x0C
     - BAND
     - 3:0
     - band
     - RO
     - 8
     - band in use
   * - 0x10
     - GAIN
     - 15:0
     - gain
     - RW
     - 0x5000
     - reads the DTC gain in use and writes the override gain, unsigned 8.8 codes a VCO period (0x5000 is 80.0)
   * - 0x14
     - BLEED
     - 4:0
     - bleed
     - RO
     - 0
     - bleed in use, sign and magnitude, bit 4 sinks from vctrl
   * - 0x18
     - REACH
     - 7:0
     - reach
     - RW
     - 6
     - end-band reach in 128-cycle counts (6.25 MHz a count)
   * - 0x1C
     - ICODE_LO
     - 31:0
     - icode of bands 0 to 7
     - RW
     - 0x22222222
     - 4 bits a band, band 0 in bits 3:0
   * - 0x20
     - ICODE_HI
     - 31:0
     - icode of bands 8 to 15
     - RW
     - 0x22222222
     - 4 bits a band, band 8 in bits 3:0
   * - 0x24
     - MON_COUNT
     - 15:0
     - count
     - RO
     - 0
     - sum of the last four 512-cycle reads of mon_clk
   * - 0x28
     - MON_TARGET
     - 15:0
     - target
     - RO
     - 2560
     - floor(N.F × 128)
   * - 0x2C
     - SIGN_BALANCE
     - 15:0
     - balance
     - RO
     - 0
     - early minus late over the same reads, two's complement

.. list-table:: Responses to bad register input
   :header-rows: 1

   * - Input
     - Response
   * - N.F below 18.0 or above 22.0, in any state
     - not taken, bad_nf set, pslverr, the sequencer runs on
   * - a change of band_override or band_value while running
     - taken at the next SEARCH, bad_band set, no pslverr
   * - a write to a read-only register
     - ignored, pslverr
   * - an unmapped or unaligned address
     - reads 0, writes ignored, pslverr

Results
-------

The table gives every row of the specification from the CI run, at tt, ss and ff in that order, except where a row names a later run of its own bench. "Model" marks a figure of the edge model fitted by the blocks bench, and every other figure comes from transistors. The plan's budgets that a bench measures are the project's own rows in ``signoff/clamod.toml``, and the block sections give them.

.. list-table:: Specification rows (CI run)
   :header-rows: 1

   * - Row
     - Figure at tt, ss, ff
     - Limit
     - Status
     - Bench
   * - osc_low, osc_high
     - 432, 394, 524 MHz and 1608, 1327, 2068 MHz
     - at most 900, at least 1100 MHz
     - met
     - oscillator
   * - band_overlap
     - 12.1, 11.5, 13.4%
     - at least 5%
     - met
     - oscillator
   * - divider_moduli, divider_sequence
     - 0 miscounted (moduli at ss only)
     - 0
     - met
     - divider, extracted
   * - dtc_range
     - 3.54, 5.26, 2.40 ns (dtc bench runs of commits 14b147f and fad51a7)
     - at least 2.3 ns
     - met
     - dtc
   * - dtc_inl
     - 5.26, 3.74, 2.75, 3.85 and 3.26 ps over five mismatch samples at tt (dtc bench, commit 14b147f)
     - at most 5 ps
     - missed at one sample
     - dtc
   * - bandwidth_low, bandwidth_high
     - 2.66 to 3.11, 2.26 to 3.07, 3.01 to 3.43 MHz
     - 1.5 to 4.5 MHz
     - met
     - blocks, model
   * - phase_margin
     - 72.1, 72.8, 69.9°
     - at least 55°
     - met
     - blocks, model
   * - jitter
     - 65.5 ps at ss (blocks bench on the circuits of c6e031b; 65.3 ps at commit 2c60822), an estimate from simulated sensitivities and device noise
     - at most 15 ps rms at ss (stretch 12 ps)
     - missed
     - blocks, model
   * - spur
     - −38.16 dBc at ss on the committed circuits (blocks bench on the circuits of c6e031b); −38.02 and −37.67 dBc at tt and ff in the clean-clone run of c946a40, whose ss read −34.51 dBc with a ring sizing since reverted; −39.90, −36.53, −38.48 dBc at commit 9389539, before the DTC's series resistors
     - at most −35 dBc
     - met
     - blocks, model
   * - cold_start
     - 17.84, 18.56, 17.84 µs
     - at most 20 µs
     - met
     - blocks, model
   * - monitor_detect, monitor_quiet
     - 1216, 1344, 1216 cycles and 0 false flags
     - at most 2048 cycles, 0
     - met
     - blocks, model and RTL
   * - dtc_gain_untrimmed, dtc_gain_trimmed
     - +17.6, +72.0, −20.0% and +0.21, +0.05, −0.05%
     - reported
     -
     - blocks, model
   * - area
     - 23,321 µm² of devices
     - reported
     -
     - blocks
   * - lock_frequency, lock_phase
     - 16.3, 18.4, 13.2 ppm and 19.3, 28.6, 16.2 ps (clean-clone CI run of 8f76f5f)
     - at most 100 ppm, 100 ps
     - met at tt and ss, which settled (1.3 and 18.5 ppm between the last two ten-cycle windows); not counted at ff while ``loop_settled_frequency`` is missed there (71.9 ppm)
     - loop (ff from the settling run)
   * - model_agreement
     - 10.2% at tt, refused at ss (the cycle before the step at −32.8 ps against ±30), 19.4% at ff (CI run of 8f76f5f)
     - at most 20%
     - open at ss
     - loop and blocks, model
   * - power
     - 4.385 mW at tt
     - at most 20 mW
     - met
     - loop
   * - logic_bench, logic_reset
     - 0 failed cases, 0 unknown outputs
     - 0
     - met
     - logic
   * - flow_routing, flow_setup_slow, flow_hold_slow, flow_setup_fast, flow_hold_fast
     - 0 violations; setup 0.440 and 2.178 ns, hold 0.190 and 0.124 ns at the slow and fast corners (flow bench, commit 93721d9)
     - 0 routing violations, setup and hold slack at least 0
     - met
     - flow, routed logic

At tt the model comparison is refused because edges 6 to 9, just before the step, reach 33.6 ps against ±30 ps. Every open row is listed in ``signoff/pending`` with its reason.

Power by block
--------------

The loop bench gives the supply power of the whole deck, and the block benches give the power of the blocks that they measure on a supply of their own. The pump, the PFD, the DTC and the BB flop have no power figure of their own.

.. list-table:: Power at tt (schematic, extracted where the divider is drawn)
   :header-rows: 1

   * - Block
     - Power (mW)
     - Condition
     - Run
   * - whole loop
     - 4.385
     - N.F = 20.1 (1005 MHz), outbuf into 100 fF, of which 0.011 mW is the kit cells at the logic interface
     - loop bench, CI run
   * - oscillator
     - 2.24
     - 1 GHz, the ring and its output stage into a 20 fF inverter, from the tuning curves
     - oscillator bench, CI run
   * - divider and retiming flop
     - 0.86
     - 1.3 GHz input, extracted cells
     - divider bench, CI run
   * - output buffer
     - 0.52, 0.64
     - 901.5 and 1103.0 MHz, into 100 fF
     - outbuf bench, CI run
   * - bias
     - 0.166
     - its own supply current
     - bias bench, CI run
   * - monitor divider
     - 0.071
     - 1 GHz
     - ``signoff sim signoff/clamod.toml mon_div16 --corner tt`` at commit 9b6715a
   * - tracking path
     - 0.008
     - 4.39 µA while it integrates, and 24.5 µA while hold parks vtrack through its buffer
     - track bench, CI run

Scaled to 1005 MHz (the divider's share in proportion to its clock, the output buffer's between its two points), the blocks above take about 3.7 mW of the loop's 4.374 mW. The remaining 0.6 mW is the pump's always-on sources and buffers, the PFD, the DTC and the BB flop together. At ss the loop bench gives 3.727 mW in the CI run, and the ff settling run has no power figure, because its stand-ins draw none. The logic is not in these figures, since the benches run it in Icarus.

Area
----

Only the divider's two 2/3 cell types and the retiming flop are drawn. For the other blocks the table gives the summed device area of the schematic netlists (W·L of every MOSFET, MIM capacitor and resistor, counted per instance), which the blocks bench also sums for its ``device_area_um2`` figure. It is a floor for the layout, because it leaves out wiring, spacing and the wells.

.. list-table:: Area (µm²) from the drawn cells and the schematic netlists at commit 9b6715a
   :header-rows: 1

   * - Block
     - MOSFET W·L
     - MIM
     - Resistor
     - Drawn or synthesised
   * - bias
     - 257
     - 1600
     - 181
     -
   * - PFD
     - 52
     -
     -
     -
   * - charge pump
     - 741
     - 2464
     - 490
     -
   * - loop filter
     -
     - 9023
     - 76
     -
   * - oscillator
     - 214
     - 1228
     - 308
     -
   * - tracking path
     - 444
     - 5035
     - 455
     -
   * - divider, four 2/3 cells
     - 26
     -
     -
     - 1048 (two div23_tspc of 236, two div23_cmos of 288)
   * - retiming flop
     - 13
     -
     -
     - 610
   * - DTC
     - 57
     - 641
     -
     -
   * - bang-bang flop
     - 6
     -
     -
     -
   * - monitor divider
     - 5
     -
     -
     -
   * - output buffer
     - 5
     -
     -
     -
   * - all analog blocks
     - 1819
     - 19991
     - 1510
     - 1658
   * - logic, synthesised
     -
     -
     -
     - 54,297 of standard cells, 5591 cells (``make synth`` at commit 9b6715a, tt Liberty, not placed)

The drawn areas come from ``signoff run signoff/frontend.toml`` (see "Divider layout"). The device sums were taken with ``clamod.fit.device_area`` over ``build/xschem`` and ``spice/``, the same count as the blocks bench's. The loop filter and the tracking path take 70% of the MIM.

DTC gain before and after trim
------------------------------

The DTC gain g is the number of codes that delays fb by one VCO period. The logic starts from its reset gain of 80.0 codes a period, and the sign-LMS trims it to the DTC at hand. The gain the loop needs is the period divided by the slope of the least-squares line through the DTC's delays over the codes the loop uses at N.F = 20.1. The blocks bench builds the DTC's 256-code table from its deck at each corner, runs the bit-true mirror of the RTL's LMS (``clamod/logic_mirror.py``) in the edge model for 6000 reference cycles at N.F = 20.1 from the reset gain, and averages the gain over the last 1000.

.. list-table:: DTC gain at N.F = 20.1 (blocks bench, model fitted to the schematic and extracted blocks, CI run)
   :header-rows: 1

   * - Corner
     - DTC step (ps)
     - Needed (codes a period)
     - Before trim, reset gain (error)
     - After trim in the model (error)
   * - tt
     - 14.59
     - 68.02
     - 80.00 (+17.6%)
     - 68.16 (+0.21%)
   * - ss
     - 21.45
     - 46.52
     - 80.00 (+72.0%)
     - 46.54 (+0.05%)
   * - ff
     - 9.93
     - 100.04
     - 80.00 (−20.0%)
     - 99.99 (−0.05%)

The RTL's LMS converges the same way in the logic bench, which runs the logic in Icarus around the edge model at nominal values. At N.F = 18.3 it took the gain from 80.00 to 91.10 codes a period against 91.07 needed (+0.03%), within 1% for eight monitor reads 139 µs after enable (logic bench, CI run). The transistor loop runs only 1.5 µs, far shorter than the LMS needs, so the loop bench sets the gain from the DTC step of its own preset run (69.29, 47.04 and 101.94 codes a period at tt, ss and ff in the CI run) and holds it.

Blocks
------

The block figures below come from ``signoff sim signoff/clamod.toml BENCH --corner C`` on the schematic netlists, except where a table names the extracted divider or a scratch run. Every block bench holds rows in ``signoff run`` except the monitor divider and bang-bang flop benches, which characterise their blocks only. Each block section ends with the schematics of its leaf cells, which ``make schematics`` exports from xschem into ``doc/schematics``.

Oscillator
~~~~~~~~~~

The ring has three current-starved stages, and every stage current is a mirror. The centre share is a copy of ivco, the bias block's Vgs/R current. The tuning share comes from a V-to-I built from two degenerated pairs: the N pair takes the larger of vctrl and vref and the P pair the smaller, so the N side tunes above vref and the P side below it, and the hand-over sits at vref alone (0.40 of vdd, from the bias block's divider, through about 100 kΩ and 1.8 pF so that the pairs' kick stays off vhold). A replica V-to-I driven from vhold is subtracted, so the tuning share is Gm·(vctrl − vhold) and is zero at vhold at every temperature. The sum then passes the tracking scale, which multiplies the centre and tuning shares together by a factor set by vtrack (see the tracking path below), so Kvco/f does not depend on where the tracking path sits. A binary bank of MIM units sits on every ring node behind an NMOS switch, band 0 fastest. Only n2 drives the ring's two-inverter output buffer.

.. list-table:: Oscillator bench, schematic, each ring on its own bias block, tracking path parked (``signoff sim signoff/clamod.toml oscillator --corner C``, crossings with ``--at``, at commit 48292ad)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - ss, 1.71 V, −40 °C
     - ff, 1.71 V, 125 °C
     - Limit
   * - lowest and highest frequency in the window (MHz)
     - 432, 1608
     - 394, 1327
     - 524, 2069
     - 322, 1233
     - 637, 1891
     - at most 900, at least 1100
   * - margin below 900 and above 1100 MHz (%)
     - 52.0, 46.2
     - 56.2, 20.7
     - 41.7, 88.1
     - 64.2, 12.1
     - 29.2, 71.9
     - at least 2 (plan)
   * - least adjacent overlap (%)
     - 12.1
     - 11.5
     - 13.4
     - 11.3
     - 12.2
     - at least 5
   * - first step, bank ratio
     - 10.3%, 2.89
     - 8.6%, 2.68
     - 11.2%, 2.99
     - 11.5%, 3.00
     - 6.9%, 2.38
     - 10 to 12%, at least 2.4 (plan)
   * - bands in use
     - 3 to 6
     - 1 to 4
     - 5 to 9
     - 0 to 2
     - 6 to 11
     -
   * - least reach from vhold, up and down, and the need (%)
     - 11.6, 12.5, 8.3
     - 10.6, 10.1, 7.9
     - 11.8, 15.3, 7.9
     - 12.2, 10.4, 9.4
     - 11.3, 11.0, 6.7
     -
   * - least reach margin (%)
     - 3.28
     - 2.58
     - 3.91
     - 1.71
     - 4.51
     - at least 0 (plan)
   * - Kvco over the occupied range against vhold, least and greatest
     - 0.918, 1.006
     - 0.898, 1.125
     - 0.937, 1.000
     - 0.918, 1.139
     - 0.894, 1.040
     - 0.85 to 1.18 (plan)
   * - least Kvco in the window against vhold
     - 0.901
     - 0.871
     - 0.914
     - 0.906
     - 0.832
     - at least 0.6 (plan)
   * - Kvco/f at vhold over the bands in use (1/V)
     - 0.277 to 0.292
     - 0.232 to 0.253
     - 0.305 to 0.323
     - 0.254 to 0.264
     - 0.255 to 0.272
     - 0.225 to 0.275 (plan)
   * - tracking reach at vhold ± 0.3 V, up and down (%)
     - 36.8, 50.8
     - 28.4, 45.7
     - 44.5, 57.1
     - 37.3, 33.8
     - 29.1, 53.8
     - at least 23 (plan)
   * - ring's move at vhold over −40 to 125 °C (%)
     - 13.0 to 15.7
     - 12.7 to 18.4
     - 4.7 to 5.4
     - 9.6 to 14.9
     - 14.8 to 17.3
     -
   * - ring's move at vhold over 1.71 to 1.89 V (%)
     - 4.8 to 7.5
     - 3.9 to 7.4
     - 4.6 to 7.3
     - 10.2 to 12.7
     - −7.0 to −2.5
     -
   * - tracking need and margin (%)
     - 25.8, 11.1
     - 27.0, 3.3
     - 16.9, 27.5
     - 31.2, 4.0
     - 27.6, 3.7
     - margin at least 2 (plan)
   * - smallest end-band reach from vhold (128-cycle counts)
     - 11.4
     - 8.7
     - 16.5
     - 7.0
     - 14.0
     -
   * - lock band, vctrl (V) and Kvco (MHz/V) at 1005 MHz
     - 4, 0.851, 283
     - 2, 0.742, 262
     - 7, 0.902, 303
     - 1, 0.886, 254
     - 8, 0.709, 281
     -
   * - vhold (V), ivco (µA), ring power at 1 GHz (mW)
     - 0.852, 10.2, 2.24
     - 0.809, 8.59, 1.79
     - 0.895, 12.0, 2.83
     - 0.809, 9.55, 1.75
     - 0.810, 10.7, 2.47
     -
   * - bench CPU (min)
     - 11.5
     - 7.7
     - 12.7
     - 7.9
     - 8.1
     - 30 (bench limit)

The reach need is half the step to the neighbour, one 128-cycle count and 3% of drift. With the tracking path holding vctrl at vhold, the loop needs only half the step, one count and 1.5%, so the row is judged against more than acquisition needs. The tracking need is the ring's larger move over temperature plus its move over supply plus the search offset (half the larger step and one count). Kvco/f at vhold is above the plan's ±10% band at tt and ff, where the V-to-I's Gm runs higher against the centre current than at ss; it is listed as a miss. The bank's first step at ff, 1.71 V, 125 °C is 6.9% and the ratio 2.38, below the plan's 10 to 12% and 2.4, but the coverage rows that they stand for (margins, overlap, reach) are met there. The reach register's reset of 6 counts is the smallest end-band reach above (7.0 at ss, 1.71 V, −40 °C), rounded down.

The tuning curves at tt, from the same run, are in ``doc/plots/tuning.png`` (``make plots`` draws them again). At tt, 1005 MHz lies in band 4 at 0.851 V, where Kvco is 283 MHz/V.

The crossing runs stand outside CI. A first bias with 0.375 of its ΔVgs/R current in ivco widened the ring's rise over temperature to 25.5 to 35.8% at the crossings and took the tracking margin to −10.6 and −16.9%, so ivco is a plain Vgs/R copy (see the design failures).

.. figure:: schematics/vco.png
   :width: 100%

   The oscillator cell (``xschem/vco.sch``)

Tracking path
~~~~~~~~~~~~~

The ring's frequency at vhold still moves by 5 to 18% from −40 to 125 °C and by up to 13% over the supply, and no bias shape removes that at every corner. The main loop therefore does not carry it. A slow second loop, the tracking path, does.

``track`` compares vctrl with vhold in a small transconductor (about 22 nS at tt, from itrk/720) and integrates the difference onto a 10 pF MIM capacitor. Its output vtrack drives the ring's tracking scale. When the chip warms and the ring speeds up, the main loop first pulls vctrl below vhold, the integrator then walks vtrack down until vctrl is back at vhold, and the main loop ends where it started, with its Kvco, bandwidth and margin taken at vhold. Because vtrack scales the whole stage current, Kvco/f stays as it was.

The path is about a thousand times slower than the main loop (a time constant of 55 to 163 µs in the locked loop, 99 µs at tt), so the two loops hardly interact. Its slew is only about 0.15 V/ms, so during the 20 µs of a cold start vtrack moves by a few millivolts and the search and acquisition see a fixed ring. During BIAS and SEARCH the sequencer holds hold high, and ``track`` parks vtrack at vhold, first through a buffer and then through a direct switch, within 1 mV in under 0.5 µs. A window comparator with about 9 mV of hysteresis raises track_end when vtrack is more than 0.15 of vdd from vhold, which the logic keeps as a sticky status bit (STATUS bit 11, with the live level at bit 12).

.. list-table:: Tracking path, schematic (``signoff sim signoff/clamod.toml track`` and ``blocks --corner C``, at commit c63b1f6)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - transconductance (nS)
     - 22.1
     - 17.2
     - 31.5
     - 15 to 80 (plan)
   * - offset, vctrl − vhold where vtrack stands still (mV)
     - 0.29
     - 2.09
     - 0.34
     - within ±3 (plan)
   * - park time from either end of the range (ns)
     - 271
     - 416
     - 375
     - at most 1000 (plan)
   * - range flag, up and down from vhold (mV)
     - 268, −271
     - 255, −257
     - 281, −284
     - 240 to 300 (plan)
   * - supply current disabled (nA)
     - 0.11
     - 2.83
     - 0.11
     - at most 20 (plan)
   * - ring frequency at vtrack = vhold − 0.25 V and + 0.25 V, against vhold
     - 0.543, 1.330
     - 0.580, 1.265
     - 0.489, 1.401
     -
   * - time constant in the locked loop (µs)
     - 98.6
     - 162.9
     - 55.1
     - 50 to 200 (plan)
   * - warm-up from −40 to 125 °C: vtrack's largest offset, room to the flag (mV)
     - 76, 192
     - 86, 169
     - 35, 247
     - room at least 0 (plan)
   * - warm-up: vctrl − vhold at the end, largest search offset of each sign (V)
     - 4e-5
     - 0.0018
     - 6e-6
     - within ±0.05 (plan)

The first five rows come from the track bench, where each copy of the cell has its own bias block and vctrl reaches it through 20 kΩ onto the loop filter. Its load on vtrack is a pair of gates that stands in for the ring's tracking input, which is a single gate of a few tens of femtofarads against 10 pF. The other rows come from the blocks bench, which measures the ring against vtrack in three bands in use and the cell's rate, slew, park and flag in a deck of its own, and runs the edge model locked at −40 °C, warmed to 125 °C and given five time constants to settle, on the channels with the largest search offset of each sign.

.. figure:: schematics/track.png
   :width: 100%

   The tracking path (``xschem/track.sch``)

Divider and retiming flop
~~~~~~~~~~~~~~~~~~~~~~~~~

The 2/3 cells follow the divide-by-2/3 cell and its cascade in "Circuit-level Design of Clock Frequency Divider (Lecture 57)". Cells 1 and 2 use TSPC latches and cells 3 and 4 static latches with clocked keepers. Each cell takes its P bit when its P latch closes, before div_clk rises. The retiming flop samples mod1 on the falling VCO edge in its middle and holds div_clk high for four VCO periods.

.. list-table:: Divider bench at a 1.3 GHz input, extracted divider and retimer
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - moduli 16 to 31 miscounted
     - 0
     - 0
     - 0
   * - miscounted cycles in the 17 to 23 sequence
     - 0
     - 0
     - 0
   * - P sampling of cells 1, 2, 3, 4 against div_clk rising (ns)
     - -0.86, -0.93, -1.44, -2.52
     - -0.99, -0.99, -1.41, -2.36
     - -0.77, -0.90, -1.46, -2.63
   * - P update after div_clk rising, through the kit buffer (ns)
     - 3.38
     - 3.44
     - 3.33
   * - least margin from sampling to update (ns, at least 0.5)
     - 4.24
     - 4.42
     - 4.11
   * - retimer setup and hold margin (ps)
     - 320, 324
     - 262, 345
     - 357, 316
   * - div_clk rise after the sampling VCO edge (ps)
     - 470
     - 596
     - 376
   * - div_clk high time at 1.3, 1.1, 0.9 GHz (ns)
     - 3.17, 3.74, 4.55
     - 3.20, 3.77, 4.58
     - 3.15, 3.71, 4.52
   * - divider and retimer power at 1.3 GHz (mW)
     - 0.87
     - 0.79
     - 0.96

These figures come from the divider bench under ``signoff run signoff/clamod.toml`` in the clean-clone run that the README names. The divider layout section below sets them beside the schematic's.

The divider bench and the monitor divider bench now clock their cells from the VCO cell on its own bias block, with every other block that sits on vco_out in the loop as its load, and each case finds its band and vctrl in short probes of the same deck. At the ring's real duty (46 to 49% near these frequencies) the retimer's margins at 1.3 GHz are 38.8 and 44.9% of a period at tt, 32.1 and 46.4% at ss and 43.9 and 43.6% at ff (``signoff sim signoff/clamod.toml divider --corner C`` on the branch that made the change, commit d2ddb69, with ss from ``signoff/frontend.toml``), against 34.1 and 44.8% at ss with the old 50% pulse drive. The monitor divider's 1.6 GHz case stays on the old pulse drive at ss, where the ring reaches only 1463 MHz (band 0 at vdd), and the deck says so. At ss, 1.71 V, −40 °C a scratch deck gave band 0 a top near 1160 MHz, so the divider bench's 1.3 GHz case would run there at that frequency; the crossing was not run under signoff. The two benches now take 5 to 7.6 minutes of CPU a corner each, against 4 and 1.4 before.

.. figure:: schematics/div23_tspc.png
   :width: 100%

   The 2/3 cell with TSPC latches, cells 1 and 2 (``xschem/div23_tspc.sch``)

.. figure:: schematics/div23_cmos.png
   :width: 100%

   The 2/3 cell with static latches, cells 3 and 4 (``xschem/div23_cmos.sch``)

.. figure:: schematics/retime_ff.png
   :width: 100%

   The retiming flop (``xschem/retime_ff.sch``)

Divider layout
~~~~~~~~~~~~~~

The two 2/3 cell types and the retiming flop are drawn in Magic by ``layout/frontend.py`` (``make layout``), which reads each cell's xschem netlist and a plan written out for that cell. The plan lists the PMOS devices of the upper row and the NMOS devices of the lower row from left to right, each with the terminal that comes first, and marks a gap wherever a diffusion ends. It gives the shift of the lower row against the upper one and the nets of every met2 track in the channel between the rows, from the upper row down. Every device is one finger, and a node that only joins two devices in series gets no contact. Each gate and each remaining signal contact drops a met1 stub onto its net's track. The supplies are met1 rails over continuous tap rows.

The script places and routes nothing itself. Before it draws a cell it checks the plan and stops with an error where neighbours on one diffusion do not share the node between them, where a net with a stub has no track or two, where two nets on one track overlap, or where a stub from the upper row would land on a track that is not above a stub from the lower row in the same column. The unit tests in ``tests/test_frontend_layout.py`` hold the check to each of these cases.

In div23_tspc the dynamic nodes are the latch outputs lp1_x, qp1, ln1_x, qn1, lp2_x, mod_out, ln2_x and qn2, which float for half a clock cycle. clk takes the top track, and qn2b, which is static and spans the cell, runs on the track under it as a shield, so every dynamic node is two or more tracks from clk. Each latch's PMOS and NMOS devices are lined up so that its node stays within its own stage (qn1, the longest, spans 13 columns). The lower row sits one column to the left, so every NMOS clk gate lies under a vdd contact or a gap of the upper row, which clk on the top track needs. div23_cmos and retime_ff keep the placement and tracks that the earlier channel router had chosen, now written out. In retime_ff clk enters at the left edge, where the VCO output arrives, and drives only the clkb inverter, so its track is under 3 µm long. The flop's six TSPC stages have no static net that spans the cell, so clkb has no shield there.

The cells are extracted with capacitance only, and both configurations simulate the extracted netlists, so the loop deck and the divider bench no longer see the schematic's estimated wire loads.

Cells 3 and 4 (``div23_cmos``) were drawn as well, although only the front end had to be, because ``signoff run`` holds the extracted divider row only where every cell of the divider bench is laid out.

.. list-table:: Divider layouts, from ``signoff run signoff/frontend.toml --only drc,lvs`` and ``--only pex`` at commit a606f9b
   :header-rows: 1

   * - Cell
     - Transistors
     - Tracks
     - Area (µm²)
     - Extracted wiring (fF)
     - Estimated wire load of the schematic (fF)
   * - div23_tspc
     - 34
     - 7
     - 236
     - 43.1
     - 12
   * - div23_cmos
     - 50
     - 9
     - 288
     - 62.0
     - 12
   * - retime_ff
     - 66
     - 10
     - 610
     - 93.6
     - 14

DRC and LVS pass on all three cells. The extracted wiring is three and a half to seven times what the schematics carried. The clocks take the most: clkb in the retiming flop spans the whole 45 µm cell and carries 22.8 fF, and clk in each TSPC cell carries 8.7 fF (9.7 fF with the router's tracks).

The largest capacitance from clk to a dynamic node of the extracted div23_tspc is 0.64 fF (lp2_x, mostly where clk's stubs cross its track), against 1.19, 1.28 and 1.09 fF on lp1_x, qn1 and mod_out in the router's layout, where they ran beside clk. The own row ``tspc_clk_coupling`` of ``signoff/frontend.toml`` holds it to 0.8 fF, from a command bench (``python3 -m clamod.coupling``) that sums the capacitors between clk and each dynamic node in the extracted netlist.


The table sets the divider bench on the schematic netlists beside the same bench on the extracted ones, at a 1.3 GHz input, with the router's layout and the bench's earlier 50% pulse drive. The schematic columns come from ``signoff sim signoff/clamod.toml divider --corner C --schematic`` at commit bc55843, where the drawn cells have no estimated wire loads any more, and the extracted columns from ``signoff sim`` without ``--schematic`` at the same commit, which gave the same figures as the clean-clone run of commit c028531.

.. list-table:: Divider bench at 1.3 GHz, schematic (sch) and extracted (ext)
   :header-rows: 1

   * - Figure
     - tt sch
     - tt ext
     - ss sch
     - ss ext
     - ff sch
     - ff ext
   * - div_clk rise after the sampling VCO edge (ps)
     - 309
     - 470
     - 390
     - 596
     - 250
     - 376
   * - retimer setup margin (ps)
     - 346
     - 320
     - 310
     - 262
     - 370
     - 357
   * - retimer hold margin (ps)
     - 334
     - 324
     - 343
     - 345
     - 329
     - 316
   * - P sampling of cell 1 against div_clk rising (ns)
     - -0.70
     - -0.86
     - -0.78
     - -0.99
     - -0.65
     - -0.77
   * - P sampling of cell 4 against div_clk rising (ns)
     - -2.86
     - -2.52
     - -2.80
     - -2.36
     - -2.90
     - -2.63
   * - least margin from sampling to P update (ns)
     - 4.04
     - 4.24
     - 4.17
     - 4.42
     - 3.94
     - 4.11
   * - div_clk high time (ns)
     - 3.14
     - 3.17
     - 3.16
     - 3.20
     - 3.13
     - 3.15
   * - divider and retimer power (mW)
     - 0.49
     - 0.87
     - 0.46
     - 0.79
     - 0.53
     - 0.96

The wiring delays div_clk by 126 to 206 ps and costs the ss setup margin 48 ps, which still leaves 34% of a period against the 25% that the retimer must keep. Measured from div_clk, cell 1 samples 0.12 to 0.21 ns earlier and cell 4 0.27 to 0.44 ns later than on the schematic, and the least margin from sampling to the P update grows. The wiring raises the power by 72 to 81%. Before the cells were drawn the schematics carried estimated wire loads of 12 to 14 fF a cell, and with those the bench gave setup and hold margins of 339 and 332 ps at tt, 299 and 342 ps at ss, and 367 and 326 ps at ff.

With the hand-placed div23_tspc and the VCO cell as the clock, the divider bench on the extracted front end gives the figures below at a 1.3 GHz input (``signoff sim signoff/frontend.toml divider --corner C`` on the layout of commit a606f9b, extracted; 8.0, 5.9 and 11.2 minutes of CPU at tt, ss and ff on a shared machine). Every divider row holds at every corner. The retimer's setup and hold margins are within 1.3 points of the router's layout on the same bench (38.8 and 44.9% at tt, 32.1 and 46.4% at ss, 43.9 and 43.6% at ff).

.. list-table:: Divider bench at 1.3 GHz on the hand-placed front end, extracted
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - moduli 16 to 31 miscounted
     - 0
     - 0
     - 0
   * - retimer setup margin (ps and % of a period)
     - 296, 38.5
     - 245, 31.8
     - 331, 43.1
   * - retimer hold margin (ps and % of a period)
     - 339, 44.1
     - 348, 45.2
     - 335, 43.6
   * - div_clk rise after the sampling VCO edge (ps)
     - 472
     - 595
     - 380
   * - P sampling of cell 1 and cell 4 against div_clk rising (ns)
     - -0.84, -2.55
     - -0.97, -2.41
     - -0.75, -2.65
   * - least margin from sampling to P update (ns)
     - 4.22
     - 4.44
     - 4.09
   * - div_clk high time at 1.3 GHz and 900 MHz (ns)
     - 3.17, 4.55
     - 3.21, 4.58
     - 3.15, 4.52
   * - divider and retimer power (mW)
     - 0.86
     - 0.77
     - 0.94

The frontend configuration also plants a layout fault (``tests/faults/dynamic_nodes_beside_clk.patch``), which writes the two tracks under clk in div23_tspc the wrong way round, so ln1_x, lp2_x and ln2_x run next to clk and qn2b one track lower. That plan still passes the script's check, DRC and LVS. The ``tspc_clk_coupling`` row catches it at 1.11 fF (lp2_x) in ``signoff run signoff/frontend.toml --only faults``.

.. image:: plots/divider_layout.png

DTC
~~~

Six loaded nodes in an inverter chain carry groups of 1.5 µm by 1.5 µm MIM units, and only nodes that rise with the input are loaded. Each group's bottom plates reach vss through a poly resistor of about 2.45 kΩ a unit (res_high_po, 0.35 µm by 1.25 µm, repeated once per unit) and an NMOS switch (0.84 µm a unit at L = 0.15, two fingers). Bits 7 to 4 are split evenly over the first five nodes and bits 3 to 0 sit on the sixth. A gain error of one node then scales every large bit alike, and the loop's LMS trims a pure gain error.

The series resistance makes a unit count slightly less on a fast edge than on a slow one, which bends a node's delay upwards against its load and balances the concave bow of the node and the inverter that senses it. The switch used to supply all of it, but its on-resistance grows by half from 25 to 125 °C, and the nominal INL over the codes in use then reached 8.95 ps at tt and 125 °C and 10.22 ps at ss. The poly resistor drifts by less than 5% over temperature, and the strong switch adds only a small share. The DTC keeps its 76 MOSFETs and 285 MIM units and adds 24 resistor instances. The attempts are kept in ``doc/attempts/dtc_hot_inl.rst``.

The loop uses codes 0 to 2g at 900 MHz, where g is one VCO period in DTC steps, and the bench takes the step from codes 0 and 255 as the presets do. For example, at tt the step is 13.9 ps, so g is 80 and the codes in use run to 160. The rows ``dtc_used_inl`` (every corner) and ``dtc_used_inl_hot`` (tt and ff at 125 °C, since the ss corner already sits there) hold the peak deviation over those codes from their own least-squares line to at most 5 ps, because the spur budget's −40 dBc rests on 5 ps.

.. list-table:: DTC bench, schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - tt, 125 °C
     - ff, 125 °C
     - Limit
   * - delay at code 0 and 255 (ns)
     - 2.349, 5.893
     - 3.054, 8.313
     - 1.815, 4.210
     - 2.322, 5.802
     - 1.892, 4.361
     -
   * - range (ns)
     - 3.543
     - 5.259
     - 2.396
     - 3.480
     - 2.469
     - at least 2.3, at most 6 at ss (plan)
   * - LSB (ps)
     - 13.90
     - 20.65
     - 9.41
     - 13.67
     - 9.70
     -
   * - INL over all codes, nominal (ps)
     - 3.27
     - 6.18
     - 2.94
     - 3.07
     - 3.56
     - at most 5 at tt, every sample
   * - highest code in use
     - 160
     - 108
     - 237
     - 163
     - 230
     -
   * - INL over the codes in use (ps)
     - 1.52
     - 3.40
     - 3.01
     - 3.54
     - 3.59
     - at most 5
   * - the same before the poly resistors (ps)
     - 3.37
     - 10.22
     - 2.16
     - 8.95
     - 7.78
     -

The figures come from ``signoff sim signoff/clamod.toml dtc --corner C --at temp=T --samples 0`` (the tt column with ``--samples`` left at 5). The tt runs are of commit 14b147f and the others of commit fad51a7, which only rounds the bench's stop times. Each run took 270 to 380 s of CPU on a machine shared with other simulations, about 12% more than the previous design beside it. The last row comes from the same command on the previous design for tt at 125 °C and ss, and from scratch runs of the bench on 32 codes for tt, ff and ff at 125 °C (see the attempts). Over five mismatch samples at tt the INL over all codes was 5.26, 3.74, 2.75, 3.85 and 3.26 ps, against 6.43, 3.98, 5.24, 3.99 and 3.99 ps before, so ``dtc_inl`` is still missed at sample 1. There bits 3 to 0 on node 6 came out about 1.7% heavier than the rest, which adds a sawtooth of 3.6 ps to the bow near code 241. The stage with all its units on adds 1.497 ns at ss (1.492 ns before), inside the plan's 1.5 ns, from a scratch run at code 255. In a scratch run of the bench deck at tt with the DTC on a supply of its own, one 4 ns pulse every 20 ns drew 0.12, 0.24 and 0.36 mW at codes 0, 128 and 255 (0.11, 0.24 and 0.36 mW before the resistors), so at tt the plan's 0.3 mW holds up to about code 190, above the 160 codes in use there. Each run stops 1.5 ns after the previous code's falling output, rounded up to 10 ps, and is run again to 12 ns if a measure fails there. The earlier arrangements are kept in ``doc/attempts/dtc_inl.rst``.

The code register loads on the falling edge of the DTC's own output, after both edges of a pulse have left it, and the next edge must not enter before the new code has settled. The DTC timing bench (``benches/dtc_timing.sp``) drives the DTC from the extracted retiming flop, clocked at 1.1 GHz, loads it as the loop does, and loads the code through kit flops (sky130_fd_sc_hd__dfrtn_1, the cell that synthesis uses) and the logic's kit buffers after a code-255 pulse. It measures the time until the last bit has settled at the DTC, and how early a bit may settle before an edge and leave that edge's delay within 1 ps of a static code. The least margin to the next edge at modulus 17 is 5.13, 2.18 and 7.20 ns at tt, ss and ff (own row ``dtc_code_settle``, at least 0.5 ns; ``signoff sim ... dtc_timing`` at commit 9e02a58). That run predates the poly resistors, which lengthen the delay at code 255 at ss by 30 ps, and it was not repeated. At ss the last bit settles 12.10 ns after div_clk rises, of which 10.75 ns is the DTC's delay at code 255 and its pulse, and it needs 1.18 ns more before the next edge passes unchanged. At the crossing of ss, 1.71 V and −40 °C the DTC bench and this bench gave no figure: from code 240 up the rising delay (9.3 ns at code 239) outgrows the falling delay by more than the 4 ns pulse, so the pulse dies in the chain. The loop only reaches such codes with a gain above 120 codes a period, which that corner's slow DTC does not give, but the case is listed as open.

.. figure:: schematics/dtc.png
   :width: 100%

   The DTC (``xschem/dtc.sch``)

Phase detector, charge pump, filter and bias
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The PFD is the nine-NAND core of "Circuit-level Design of PFD: Part III (Lecture 50)", built from symmetric two-branch gates and inverted at its inputs so that it acts on rising edges. The pump steers always-on sources between vctrl and a dummy node held at vctrl by a unity buffer, with a replica branch that trims the down source to match. The bias current is the gate-source voltage of a long NMOS across a res_high_po resistor, held by a loop whose PMOS devices all have their drains a volt or less above ground, so a supply step moves them alike. A 1.15 pF MIM is the loop's dominant pole, and a start-up branch kicks it out of its zero-current state. Like a beta multiplier's, its current falls as the resistor rises, and the loop filter's resistor is of the same kind, so Icp·R moves less over the corners than either alone. A second core sets a ΔVgs/R current (two nfet_01v8 of 1:8 in weak inversion over res_high_po), of which 1 µA leaves as itrk for the tracking path, so that its transconductance holds over temperature. A divider gives vhold (0.47 of vdd) and vref (0.40 of vdd).

.. list-table:: Characterisation benches, schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Plan
   * - PFD reset pulse at zero phase, shortest at ±50 ps (ps)
     - 221.9, 193.9
     - 284.5, 252.1
     - 177.5, 151.9
     - 150 to 300
   * - PFD up/dn skew (ps)
     - 2.67
     - 3.35
     - 2.55
     - at most 5
   * - upb after up, dnb after dn, worst edge (ps)
     - 2.0, 3.9
     - 4.1, 3.8
     - 3.02, 4.6
     - at most 10
   * - PFD and pump balance, fb minus ref (ps)
     - −6.50
     - −11.17
     - not run
     - within ±10
   * - Icp at icode 5, up and down (µA)
     - 77.5, 77.8
     - 66.7, 67.5
     - 89.7, 89.4
     -
   * - pump mismatch held on, 0.5 to 1.2 V (%)
     - 0.29
     - 0.79
     - 0.84
     - at most 5
   * - pump net charge of a locked cycle, 0.5 to 1.2 V and 0.4 to 1.3 V (%)
     - 1.68, 1.68
     - 3.24, 3.33
     - 1.72, 1.94
     - at most 5 and 10
   * - hold settling from 0 V and from 1.8 V (ns)
     - 529, 345
     - 739, 656
     - 341, 146
     - at most 1000
   * - pump conductance on vctrl at 10 MHz, hold off (µS)
     - 0.715
     - 0.610
     - 0.834
     - at most 1 (plan)
   * - vctrl admittance against R, C1 and C2, 100 kHz to 25 MHz (%)
     - 1.75
     - 1.76
     - 1.96
     - at most 5 (plan)
   * - icp_ref (µA)
     - 10.23
     - 8.62
     - 11.99
     - 10 within 30%
   * - ivco and itrk (µA)
     - 10.17, 1.00
     - 8.57, 1.11
     - 11.93, 0.97
     -
   * - icp_ref change over 1.71 to 1.89 V (%)
     - 0.61
     - 0.48
     - 0.73
     - at most 5
   * - vhold (V), vref over vdd
     - 0.852, 0.400
     - 0.809, 0.400
     - 0.894, 0.400
     - 0.85 within 0.05, 0.39 to 0.41
   * - bias start-up (ns)
     - 318
     - 513
     - 234
     - at most 1000
   * - bias power (mW)
     - 0.166
     - 0.129
     - 0.213
     - about 0.2
   * - bang-bang offset (ps)
     - 0.52
     - 0.40
     - 1.11
     - at most 5
   * - bang-bang resolution of 1 ps (ns)
     - 0.37
     - 0.52
     - 0.28
     - at most 5
   * - bang-bang clk to early (ps)
     - 317
     - 431
     - 244
     - at most 300

Each output of the PFD now leaves its NAND core through one buffer gate and then two matched paths, four two-input NANDs for the true signal and five for its complement. The true path is slowed by one gate's worth of small dummy loads spread over its four stages, so that upb and dnb cross within a few picoseconds of up and dn on both edges. Before this the complements came one gate late (58 to 85 ps), and the pump, which steers vctrl from upb on one side and from dn on the other, balanced with fb 48 to 84 ps early. The pump bench now drives the pump from ``pfd.spice``, with ref through its kit inverter and fb through two inverters, steps fb against ref by −40 to +40 ps and prints the offset at which the net charge a cycle is zero. The bias rows come from ``signoff sim signoff/clamod.toml bias --corner C`` at commit c63b1f6, and the bang-bang rows from earlier runs of their bench, which the PFD does not feed. The matched paths cost 156 MOSFETs, and the pump bench takes 6 to 7 minutes of CPU a corner. The old beta-multiplier core gave 10.24, 8.77 and 11.99 µA with 14.8, 12.6 and 16.3% over the supply range.

The PFD bench (``benches/pfd.sp``) drives the PFD as the loop does. ref comes from a 1 kΩ source with 100 ps edges through the kit inverter (sky130_fd_sc_hd__inv_1). fb comes from the DTC cell at code 128, whose input is div_clk from a like source through sky130_fd_sc_hd__inv_2 (close to the retiming flop's output stage) with the logic's kit buffer on it. ref and fb both load the BB flop, fb also loads the logic's kit buffer, and the pump at icode 4 loads the outputs. A first run measures the two paths' delay difference (4.0 ns at tt and 5.5 ns at ss, mostly the DTC) and shifts the div_clk source by it, so that the edges meet at the PFD pins. The bench then steps fb against ref by 0, +5, −5, +50 and −50 ps, one reference period each. The PFD rows above come from ``signoff sim signoff/clamod.toml pfd --corner C`` at tt, ss and ff at commit 9ebe300, schematic, and took 136, 161 and 110 s of CPU.

The DTC's output stage gives fb a sharper edge than the kit inverter gives ref, and the delay of each input gate grows with its edge time. With fb from the DTC, the PFD's earlier loads (one dummy on dnx) gave 6.70, 11.9 and 3.58 ps of up/dn skew at tt, ss and ff on this bench, against 4.56, 9.46 and 2.79 ps with the bench's former fb driver (two inverters and 2 fF). At ss, up rose 6.1 ps after dn and fell 11.9 ps before it. The PFD now has a dummy load on fbn, which holds back mostly dn's rising edge, and a nand4 input on dnx against a nand2 input on upx, which together delay dn and dnb against up and upb by about half a gate load on both edges. This takes 18 more MOSFETs. Identical inverter pairs behind both input gates gave 12.4 ps at ss in scratch runs of the bench's zero-phase cycle, and three gates with tied inputs in place of each input gate gave 26.7 ps, because the difference arises in the first gate that each edge meets and a heavier first gate slows ref's edge further. The shortest reset pulse at ff is now 151.9 ps, against 157.6 ps before.

The pump's balance with the PFD has a deck of its own (``benches/cp_balance.sp``), where fb comes from the DTC at code 128 behind the kit inverter, loaded by the BB flop and the logic buffer, as in the PFD bench, and a short first run measures the DTC's delay so that the five offsets of −40 to +40 ps land at the PFD's pins. It gives −3.03, −5.92 and −2.52 ps at tt, ss and ff (``signoff sim signoff/clamod.toml cp_balance --corner C``, schematic, commit 1a00c3c with this deck). In the pump bench's own deck, with fb from two inverters with 2 fF, the retuned PFD had moved the balance to −6.50 and −11.17 ps at tt and ss, and the DTC in that deck made each of its other seventeen runs about three times slower, hence the separate deck.

The pump's hold-sense resistor is 0.35/1400 of res_high_po (1.2 to 1.6 MΩ over the corners), its replica capacitor CRX 22 µm square and the hold buffer's pair 80/0.5, so that the dummy node follows vctrl without peaking (finding R27). The other pump rows above come from ``signoff sim signoff/clamod.toml cp --corner C`` at commit cadd3f9, and the admittance row from scratch .ac decks with the pump, the filter and one oscillator on vctrl at the same commit. The blocks bench's own fit, which CI judges, is in the loop model section. At ss, 1.71 V, −40 °C the pump still nets 8.5% of a locked cycle's charge over 0.5 to 1.2 V and 17.8% out to 0.4 and 1.3 V, against 5 and 10%, and hold from 0 V takes 1005 ns. The cause is the dummy buffer's offset, which follows its input level, and it is listed as a miss.

.. figure:: schematics/nand2_sym.png
   :width: 100%

   The PFD's symmetric two-input NAND (``xschem/nand2_sym.sch``)

.. figure:: schematics/nand3_sym.png
   :width: 100%

   The PFD's symmetric three-input NAND (``xschem/nand3_sym.sch``)

.. figure:: schematics/nand4_sym.png
   :width: 100%

   The PFD's symmetric four-input NAND (``xschem/nand4_sym.sch``)

.. figure:: schematics/cp.png
   :width: 100%

   The charge pump (``xschem/cp.sch``)

.. figure:: schematics/lpf.png
   :width: 100%

   The loop filter (``xschem/lpf.sch``)

.. figure:: schematics/bias.png
   :width: 100%

   The bias block (``xschem/bias.sch``)

.. figure:: schematics/bbpd.png
   :width: 100%

   The bang-bang flop (``xschem/bbpd.sch``)

Monitor divider and output buffer
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The monitor divider is four TSPC divide-by-two stages. It divided correctly at 0.6, 1.0 and 1.6 GHz at tt, ss and ff. The output buffer is four tapered inverters into 100 fF. The ring's own output is high for only 46 to 48% of a period, so the third stage has a weaker pull-up than pull-down (p/n 1.4), which delays the rise of its output and so the fall of clk_out. Its bench drives the buffer from the VCO cell with the real bias block on ivco and every block that sits on vco_out in the loop (the extracted divider at N = 20, the retiming flop and the monitor divider), with one copy near 900 MHz and one near 1100 MHz.

.. list-table:: Output buffer bench, schematic buffer on the loaded VCO (``signoff sim signoff/clamod.toml outbuf --corner C`` at commit 48292ad)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - copies' VCO frequency (MHz)
     - 901.5, 1103.0
     - 901.1, 1101.4
     - 900.9, 1103.0
     -
   * - VCO output duty (%)
     - 46.6 to 47.6
     - 46.6 to 48.3
     - 46.3 to 47.4
     -
   * - clk_out duty (%)
     - 48.9 to 50.4
     - 48.3 to 50.5
     - 48.8 to 50.4
     - 45 to 55
   * - clk_out rise and fall, 10 to 90% (ps)
     - 98, 80
     - 115, 107
     - 83, 64
     - at most 150
   * - buffer power with its load, faster copy (mW)
     - 0.64
     - 0.59
     - 0.70
     -
   * - input capacitance (fF)
     - 1.67
     - 1.65
     - 1.69
     -

With the pull-up sized for the previous ring (2.5 µm, whose output was high for 41 to 44%), clk_out read 55.7% at tt. The earlier bench, which drove the buffer from an ideal 50% pulse through two inverters, had read 49.9% at tt and hid the ring's own duty.

.. figure:: schematics/tspc_div2.png
   :width: 100%

   The monitor divider's TSPC divide-by-two stage (``xschem/tspc_div2.sch``)

.. figure:: schematics/outbuf.png
   :width: 100%

   The output buffer (``xschem/outbuf.sch``)

Closed loop on transistors
--------------------------

The loop bench (``python3 -m clamod.bench loop``, the command bench ``loop``) writes one deck with every analog block as transistors, from the xschem netlists (extracted where a cell is drawn) and the SPICE hierarchy, and runs the MASH and DTC code logic in Icarus through d_cosim. Every logic output that moves reaches the analog through a sky130_fd_sc_hd buffer at transistor level, and the static codes are tied at the rails. The reference is a 50 MHz source through 1 kΩ with 100 ps edges into a kit inverter. Before the loop run the bench measures its presets at the corner with short runs of the same blocks: the band nearest 1005 MHz with vctrl and vtrack at vhold (a binary search, as the sequencer makes it), the vtrack that holds 1005 MHz there, and the DTC step, from which it sets the DTC gain. The icode is the logic's reset value for the band.

Start in lock
~~~~~~~~~~~~~

The deck starts in a state that it defines. A state run of the feedback path (ring, divider, retiming flop, DTC at code 0, monitor divider and output buffer, with the PFD and BB flop on fb and P at the MASH's reset word, all under their loop instance names and with vctrl and vtrack held) runs 80 ns, and every node of those blocks is read 30 ps after its second div_clk edge past 20 ns. The loop deck presets those nodes, the PFD's and BB flop's latches on their inner nodes, vctrl at vhold and the tracking capacitor at the preset vtrack. Every preset is checked against the nodes of the flattened deck before the run, and the bench fails if ngspice reports an initial condition that it ignored. The short preset runs can leave the ring up to 0.2% off the target (ss), which would start the loop with a frequency error, so the bench moves vtrack along the measured tracking gain until the state run's ring is within 50 ppm of 1005 MHz (at most three state runs).

From that state the deck's own fb edges are known. The first div_clk edge comes where the state run shows it, each later one a modulus of VCO periods on, with the moduli and codes of the bit-true MASH mirror from reset, and each fb edge follows its div_clk edge by the DTC delay at its code. The reference answers the fb edge still inside the DTC and the first four edges one by one, because their codes are still the pipeline's reset values, and then runs at 20 ns on the mean position of the next eight predicted edges, less the kit inverter's delay measured in the state run. The 300 ps step moves the reference at div_clk edge 10. At ss the prediction placed the first fb edge within 3.9 ps of the state run's.

The bench prints the phase error of every edge from the first, and holds the start and the end of the run as own rows: ``loop_start_error`` (the first five edges within ±50 ps), ``loop_start_repeat`` (at ss, a second run of 14 edges from a state 12 VCO periods into the count must give the same errors within 5 ps), and ``loop_settled_phase`` and ``loop_settled_frequency``. The settled rows take the mean phase error of the first and of the last ten of the last 50 cycles, and the mean frequency over the last two ten-cycle windows, and hold their moves to 20 ps and 20 ppm, a fifth of the lock rows' limits. Windows of ten cycles are shorter than the 8.7-cycle period at which the earlier ss deck rang, so a ringing loop shows as frequency. The model comparison is refused, and ``model_agreement`` fails, unless edges 6 to 9, just before the step, lie within ±30 ps.

Two-run form at ff
~~~~~~~~~~~~~~~~~~

The ff loop run took over 30 minutes of CPU, so ff uses the specification's two-run form, fixed in the bench. The first run is ten reference cycles of the whole transistor deck, started in lock as above with the reference 50 ps late. It must show the MASH's modulus in every cycle (the VCO edges between successive div_clk edges, own row ``loop_ten_cycle_moduli``) and fb moving towards the late reference (the mean error of the last three cycles less that of the first two, at least 10 ps, own row ``loop_ten_cycle_correction``). The second is the settling run, whose lock, settled and model figures stand for the corner's rows. In it the ring, the divider, the retiming flop and the monitor divider are stand-ins written by ``clamod/standins.py`` and fitted at ff from the bench's own preset runs, and every other block stays on transistors.

The oscillator stand-in interpolates the preset band's frequency linearly through its three tuning points around vhold and scales it by the frequency measured against vtrack at vhold. It puts the frequency on vco_out as a voltage (0.1 V a GHz, below the output buffer's threshold) rather than as edges, so the time step is set by the DTC, PFD and pump, and it draws no supply current, so the settling run's power is not a figure of the chip. The divider stand-in integrates that frequency into cycles on two integrators that take turns, so a count never holds more than 31 cycles (below 1 V at 1/32 V a cycle, which keeps reltol from eating into the phase). Each count's modulus is 16 + P, sampled 0.3 to 1 cycle into the count, where the first 2/3 cell takes its P bit, and div_clk rises the measured retiming delay after the count's end with the measured width and rise. The monitor stand-in is the same counter at 16, and the bench reads the frequency as the mean of vco_out's level, which is exact where mon_clk's edges would be interpolated on the run's 40 ps steps (at ff they gave 27.9 ppm of settled move where the level gives 63.9). At t = 0 the divider is 8 cycles from the end of a count of the reset modulus, so the settling run's first div_clk edge is known without a state run, and its vtrack is set where the stand-in gives 1005 MHz at vhold. ``tests/test_standins.py`` runs the stand-ins in ngspice at a fixed vctrl and P = 4 and checks every div_clk interval against 20 periods of the hand-computed frequency within 0.1%, the first edge within 5 ps, and a P change from the next count on.

Results
~~~~~~~

.. list-table:: Loop bench at N.F = 20.1, extracted divider and retimer, the reset icode of the band (standalone runs of ``python3 -m clamod.bench loop --corner C``: tt and ss at commit c8a738c, ff at commit 19fa244 with its frequency figures read again from that run's raw file as the stand-in oscillator's level, all before the PFD's dummy loads of R41; the machine was shared with up to eight simulations)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff (settling run)
     - Limit
   * - frequency error over the last 50 reference cycles (ppm)
     - 22.7
     - 27.0
     - 14.8
     - at most 100
   * - largest phase error at the PFD over the last 20 cycles (ps)
     - 22.2
     - 35.5
     - 30.8
     - at most 100
   * - largest phase error over the first five edges (ps)
     - 9.9
     - 16.8
     - 41.4
     - at most 50
   * - largest difference between runs from two divider states (ps)
     -
     - 1.04
     -
     - at most 5 (ss)
   * - move of the mean phase error over the last 50 cycles (ps)
     - 15.7
     - 10.2
     - 14.5
     - at most 20
   * - move of the frequency between the last two ten-cycle windows (ppm)
     - 1.9
     - 7.6
     - 63.9 (27.9 from mon_clk)
     - at most 20
   * - model against transistors on the step (%)
     - 11.5
     - 19.4
     - 10.1
     - at most 20
   * - supply power with outbuf into 100 fF (mW)
     - 4.40
     - 3.74
     - (stand-ins draw none)
     - at most 20 at tt
   * - preset band, vtrack (V), DTC gain (codes a period)
     - 4, 0.8516, 69.3
     - 2, 0.7981, 46.9
     - 7, 0.8957, 101.9
     -
   * - CPU of the loop run (min), loaded machine
     - 46.1
     - 41.9, and 7.4 for the second state
     - 12.8, and 7.75 for the ten cycles
     - 30 before the two-run form

The ten-cycle run at ff (the whole deck, the reference 50 ps late) counted 20, 20, 20, 20, 20, 21, 19, 21, 19 and 21 VCO periods between its div_clk edges, the MASH's moduli in every cycle, and its error went −35.8, −23.4, −13.1, −7.5, −7.3, −20.0, −20.1, 4.4, −15.7 and 9.4 ps, a move of 29.2 ps towards the reference (7.75 minutes of CPU).

At ss the errors after the step at edge 10 read 316.5, 178.2, 127.7, 49.9, 1.4, 22.6 and −12.2 ps, and at tt 309.4, 169.1, 94.4, 61.6, 7.5, −8.3 and −30.0 ps. Neither rings, where the earlier ss deck swung by ±437 ps with a period of 8.7 cycles (finding R36). The second ss state, 12 VCO periods into the divider's count and so with no edge in the DTC at t = 0, gave −6.7, −7.1, −16.6, −14.1 and 3.3 ps over its first five edges against −5.6, −7.4, −16.8, −14.6 and 3.0 ps from the first. Every CPU time here comes from a machine shared with other simulations, which stretches it (the tt loop run took 25.9 minutes standalone on an earlier design and 46.1 here), so none is the quiet figure that the plan asks for.

The clean-clone CI run of commit 4653e21, whose PFD carries the dummy loads retuned for the DTC's fb edge (finding R41), gave at ff 23.8 ppm, 37.1 ps, 40.1 ps over the first five edges, settled moves of 12.9 ps and 27.6 ppm, 22.5% against the model, and in its ten cycles the MASH's modulus every time and 29.0 ps of correction. At ss it gave 14.8 ppm, 39.8 ps, 30.0 ps over the first five edges, 6.16 ps between the two divider states (against 1.04 before the retune), settled moves of 13.2 ps and 81.7 ppm, and 14.5% against the model. So ``loop_settled_frequency`` is missed at ss and ff and stays on the pending list with ``model_agreement`` at ff and ``loop_start_repeat`` at ss. Its tt run read a wrong DTC step from its preset run (see the design failures) and is not quoted. The ten-cycle frequency windows sit inside the dither that the DTC's quantization and gain error leave on the phase (20 to 35 ps), which the limit of 20 ppm did not allow for. Until the settled frequency row is met, the lock figures above and in CI, though inside their limits, do not count as met, because those runs have not been shown to have settled.

The power is the whole deck's supply current, loop and interface buffers, and leaves out the logic, which runs in Icarus. The deck holds 962 MOSFETs in the blocks (944 before the PFD's dummy loads) and 62 in the kit buffers at the logic interface, against the plan's 900, and the settling run's deck 598 outside its stand-ins. The MASH runs in Icarus behind d_cosim with a 300 ps output delay, a kit flop's clock-to-output, which is longer than the largest time step. When gmin and source stepping both fail, the bench bounds ngspice's transient operating point to 200 ns.

With the previous DTC and the DTC code held at zero (``make loop-dtc-off``), the fractional error reached the PFD whole and the phase error rose from 71.6 to 909.9 ps at tt. The lock transient in ``doc/plots/lock_transient.png`` is an older run, with the previous ring, the previous DTC and the schematic divider.


Logic and registers
-------------------

The logic (``rtl/clamod_logic.sv``) holds the sequencer, the MASH and DTC code pipeline, the sign-LMS, the lock detector, the monitor and an APB3 register block. It runs on ref_clk, except the MASH and the LMS, which run on div_clk, and the monitor's counter, which runs on mon_clk. ``make synth`` maps it to sky130_fd_sc_hd at the tt Liberty with Yosys: 5591 cells, 905 of them flops, and about 54,300 µm² of cell area, with no latch (commit 7d1c9b3). Most of the growth from the earlier 4652 cells is the gain wander test below, which keeps seven 16-bit gain samples and compares each new one with all of them.

rst_n is asserted at once in every domain and released through two flops clocked by that domain's own clock (ref_clk, div_clk and mon_clk). The MASH's reset also follows the sequencer, so the MASH holds p = nint − 16 and code 0 until ACQUIRE. The reset test counts exactly two clock edges from the release of rst_n to the release of the reset that each domain's modules take.

After enable the sequencer holds the pump on vhold for 64 reference cycles (BIAS), then searches the band (SEARCH). Each of four binary steps settles 8 cycles and counts mon_clk for 64 cycles against N.F × 4, and the band it ends on and its neighbour across the target are then counted again for 128 cycles against N.F × 8, and the nearer is kept. The whole search takes 752 cycles (15 µs). ACQUIRE releases hold and starts the MASH, TRACK starts the LMS 128 cycles later, and LOCKED follows the lock detector (four 512-cycle counts within ±2 of N.F × 32; two beyond ±8 lose lock and return to TRACK). band_fail is raised only when an end band's counted miss exceeds the REACH register by more than one count.

Every register can be written in every state. N.F is checked against 18.0 to 22.0 on each write, and a value outside is refused with pslverr and bad_nf and changes nothing, so a search under way runs on. A valid N.F written in any state but OFF restarts the sequencer from the first cycle of BIAS, which clears the monitor, the lock detector and the LMS's wander test and gives hold its full 64 cycles to park vctrl and the tracking voltage before the first count. For example, a write of 23.5 during a search at 20.1 is refused and the search goes on, and a write of 18.0 after it restarts from BIAS and the loop locks on 18.0 with bad_nf still set.

The LMS steps the DTC gain by the residue's offset from its mean (exactly 1, since E2[k] − E2[k−1] telescopes) times the early sign, at 2^−20 codes a period a unit, and steps a bleed integrator by 1/128 of a DAC step a sign, towards the BB flop's balance. The gain is bounded to 32 and 160 codes a period and the bleed to ±15 steps. The gain's clamp compares the registered gain beside the add, so a sum past a bound stands for one update, at most a code beyond it, before it is pulled back. The MASH takes the gain from a register of its own, one div_clk cycle after the LMS. Each early sign is paired with the residue that its edge used, five div_clk stages back. The signed step of each update is formed one stage ahead into a register, so the gain's add starts from two registers, and the bleed word reaches the pump through a register, so its rounding and negation never show at the DAC.

cal_fail has two causes. The first is 1024 updates in a row with the gain within a code a period of its bound or the bleed within a DAC step of its bound. These compares read the registered coefficients, so the count runs one update behind the clamp. The second is a gain that wanders while the loop holds lock, as it does when the BB sign carries nothing. The LMS samples its gain at each monitor read, and the test arms once the gain has reversed its direction between reads four times since the LMS started. A converging gain moves one way, often by tens of codes, and a random sign reverses at once. Once armed, any two of the last eight samples taken while armed that lie more than one code apart raise cal_fail, which holds until the LMS stops. The LMS stops on every N.F write and outside TRACK and LOCKED, which re-arms the test from zero reversals. At 18.0 and 22.0 the residue never leaves its mean, the gain stands still and the test never arms.

track_end from the tracking path passes a two-flop synchroniser on ref_clk. Its rising edge sets STATUS bit 11, which stays set until written with one and raises irq when enabled, and bit 12 shows the live level. Both are masked until ACQUIRE, because hold parks the path during BIAS and SEARCH.

The reset values of REACH and of the icode table are the chip's own calibration from simulation. REACH holds the smallest end-band reach that the oscillator bench finds over the corners and crossings (7.0 counts at ss, 1.71 V, −40 °C, rounded down to 6). The icode table holds 2 in every band, which the tt blocks bench gives from Kvco at vhold for 61 µA at 250 MHz/V and N = 20, the specification's 3 MHz nominal.

The monitor counts mon_clk in a 12-bit Gray counter, takes it into ref_clk through two flops and a register after the Gray decode, reads it every 512 cycles, and compares the sum of the last four reads with N.F × 128. It flags monitor_error beyond 4 counts. Its reads are held cleared from an N.F write or enable until TRACK begins, and it compares only once four reads lie wholly after that.

The register map and the responses to bad register input are given under "Registers" above.

Logic bench
~~~~~~~~~~~

The logic bench (``python3 -m clamod.logic_bench``, the command bench ``logic``) first runs the reset test in Icarus and then closes the logic's loops around the edge model at nominal values in cocotb, each case on a logic fresh from reset. The figures below come from ``signoff sim signoff/clamod.toml logic`` at commit 7d1c9b3, which met ``logic_bench`` (0 failed cases) and ``logic_reset`` (0 unknown outputs). The cases took 142.8 s of CPU in all, against the bench's 10 minutes. The cases that must raise no flag watch 16 monitor reads (8192 cycles) after lock, so that the wander test has time to arm and look, and they print the widest spread that it held armed.

.. list-table:: Logic bench cases (model at nominal values, logic in Icarus)
   :header-rows: 1

   * - Case
     - Result
   * - reset test
     - no output unknown in or after reset with every input at 0 and at 1; each domain released two edges after rst_n
   * - cold start at 20.1, 18 + 1/64 and 22 − 1/64
     - within 100 ppm 14.64, 16.50 and 15.82 µs after enable, LOCKED at 56.5 µs, no flag; wander test armed, widest spread 0.53, 0.57 and 0.44 code
   * - channel steps of 1/64, 1/4 and 1 from 20.1
     - relocked 58.6 µs after the write, −0.1, −1.2 and +0.1 ppm, no flag; widest spread 0.56, 0.51 and 0.41 code
   * - channel steps from 18.0 to 22.0 and from 18 + 1/64 to 22 − 1/64
     - relocked after 58.6 µs, 0.0 and +0.9 ppm, no flag; the first leaves the test unarmed (the gain stands still at 22.0), the second spreads 0.69 code
   * - N.F = 23.5 and then 18.0 written during SEARCH at 20.1
     - 23.5 refused with pslverr and bad_nf while the search ran on, 18.0 restarted from BIAS, LOCKED on 18.0 56.5 µs after its write, +0.8 ppm, bad_nf the only flag
   * - LMS convergence at 18.3, without and with a 20 ps BB offset
     - gain 80 to 91.10 and 90.94 codes a period against 91.07, within 1% for 8 reads 139 µs after enable, bleed at 0 to 1 and −4 to −3 steps against 0 and −4.5; no cal_fail in 8192 more cycles, widest spread 0.59 and 0.48 code
   * - random BB sign at 20.1
     - LOCKED at 56 µs and cal_fail from the wander test at 150 µs, still LOCKED, gain between 86.8 and 88.4 codes a period, bleed −1
   * - BB sign stuck at 1
     - cal_fail from the bleed bound 72 µs after enable
   * - lock loss and return, band_fail at both ends, bad register input, track_end at both ends
     - pass, as before the changes above

The widest spread in the clean cases (0.69 code) is closer to the one-code limit than the plan's 0.1 code of dither suggests. In a scratch run of the LMS mirror's closed loop from ``tests/test_logic_lms.py`` with a read every 512 updates, a converged gain of 91 or 130 codes a period raised the wander cal_fail within 22,000 to 88,000 updates with 10 ps rms of white jitter on each edge, and none in 100,000 updates with 3 ps. The model in the bench has no jitter, so the bench does not show how close a noisy loop comes to the limit. The point is listed in ``signoff/pending``.

Logic flow and timing
~~~~~~~~~~~~~~~~~~~~~

``python3 -m clamod.logic_flow`` (``make flow``, and the command bench ``flow``) takes the logic through the stock OpenROAD flow on sky130hd, from Yosys to the routed and filled layout, in a folder of its own (``build/flow``, or the bench's folder under ``signoff``). ``flow/config.mk`` holds the flow's settings: read_slang with ``-noabc`` in synthesis (without it the adders come out as ripple chains), 30% core utilisation at a placement density of 0.45, the slow and fast Liberty as the flow's two corners so that it repairs both, 0.1 ns of setup and hold margin, two cores, a fixed seed, and at most 64 detailed-routing iterations. The script then times the routed netlist with its extracted SPEF in OpenSTA one corner at a time (``flow/sta_corner.tcl``) against ``flow/clamod_logic.sdc``, and prints the route violations and the worst setup and hold slack at each corner. It fails when the flow stops, or a report or a figure is missing.

The slow corner is the kit's ss_100C_1v60 Liberty and the fast one ff_n40C_1v95. Every path is derated by 0.95 early and 1.05 late.

.. list-table:: Clocks and crossings in ``flow/clamod_logic.sdc``
   :header-rows: 1

   * - Clock or path
     - Constraint
   * - ref_clk
     - 20 ns; APB inputs and outputs 4 ns
   * - div_clk
     - 10 ns, falling at 3 ns (its shortest measured high time), because P is taken on the falling edge
   * - mon_clk
     - 10 ns
   * - dtc_clk
     - 10 ns; it clocks only the code register
   * - code_next (div_clk) into code (dtc_clk)
     - at most 2.5 ns of data path and no hold check, because code_next moves again only at the next div_clk edge, after dtc_clk has fallen
   * - MASH reset into the code register
     - false path, because the register leaves reset while code_next is still zero
   * - ref_clk to and from div_clk and dtc_clk
     - false paths: two-flop synchronisers, toggle handshakes whose data holds still, and N.F, which never moves while the MASH runs
   * - mon_clk into ref_clk (the Gray count)
     - at most 10 ns of data path, so that its bits arrive within a mon_clk period of each other
   * - rst_n
     - false path, since every domain releases it through two flops of its own

The outputs to the analog blocks carry no output delay. Their timing against the divider and the DTC is measured by the divider and DTC timing benches.

.. list-table:: Routed logic (``signoff sim signoff/clamod.toml flow --corner tt`` at commit 93721d9, two cores; all five rows met)
   :header-rows: 1

   * - Figure
     - Slow corner
     - Fast corner
   * - Route violations
     - 0
     -
   * - Worst setup slack (ns)
     - 0.440, mash_gain into product_middle (div_clk)
     - 2.178, code_next into code (the 2.5 ns transfer)
   * - Worst hold slack (ns)
     - 0.190, reset release in the mon_clk domain
     - 0.124, the same path
   * - Worst setup slack in ref_clk (ns)
     - 1.068, first_miss into band_fail
     - 9.961, paddr into prdata
   * - Setup slack of the code transfer (ns)
     - 1.333
     - 2.178

The routed block holds 10,018 cells, 2,854 of them tap cells, with 76,316 µm² of cell area in a core of 217,806 µm² (synthesis gave 6,697 cells and 66,010 µm²). The bench took 2137 s of CPU and 21.4 minutes of wall time on two cores: 1947 s of CPU and 1095 s of wall time for the flow, 1380 s of it in detailed routing, and 181 s for the gate-level cold start. A run of ``python3 -m clamod.logic_flow --cores 1`` on the same RTL and flow files gave the same figures with 1854 s of CPU and 1922 s of wall time for the flow. An earlier run at 40% utilisation on two cores, before the monitor's count was registered, took 2010 s of CPU for the flow, so the lower utilisation bought no routing time.

The stock flow's buffering and sizing cannot close a path of twice the period, and the first synthesis netlist had several (``make sta-divclk`` at commit 7d1c9b3 gave the gain's add and clamp 19.15 ns at ss and the MASH's error feedback −8.87 ns of slack, unbuffered). The RTL was changed as follows, and the logic bench, the mirrors' tests and the d_cosim deck's MASH tests pass on it.

- The MASH keeps gain × residue as three partial products over 6, 6 and 5 bits of the residue, and the next stage reduces them and the error with two carry-save rows to a single add. The code is the same bit for bit.
- The MASH's two accumulators add side by side (the second adds acc1 and frac itself, which changes only its carry), and the modulus offset is formed from the registered carries in the stage that holds it for the falling edge. The MASH's outputs are the same cycle for cycle.
- The MASH takes the gain from a register of its own, one div_clk cycle after the LMS, so the override select stays out of the multiply.
- The LMS clamps the gain by comparing the registered gain beside the add, so a gain that passes a bound stands for one update, at most a code beyond it.
- The monitor registers the Gray-decoded count, so every sample comes a ref_clk cycle later alike and the sequencer's band compare starts from a register. Before this, the path from gray_sync into band_fail took 21.2 ns at ss after the clock tree was built.

``make sta-divclk`` still times the unbuffered synthesis netlist at ss for a quick look, and gates nothing. On the RTL of commit 8ab6024 it gives −5.51 ns of div_clk slack (5722 cells), against −9.57 ns before these changes. The netlist has no buffering or sizing, so the routed figures above are the ones that count.

Gate-level cold start
~~~~~~~~~~~~~~~~~~~~~

The command bench ``flow`` (and ``make gls``, on the folder of the last ``make flow``) runs the logic bench's cold start at N.F = 20.1 in cocotb on Icarus, with the routed netlist, the kit's cell models (``primitives.v`` and ``sky130_fd_sc_hd.v`` with their specify blocks) and the slow corner's SDF, written by OpenSTA with the SPEF. Icarus applies the cell and wire delays but not the timing checks, which OpenSTA covers. Icarus's SDF reader splits a path at every dot, escaped or not, so copies of the netlist and the SDF are given plain instance names (``u_mash.code[0]$_DFF_NN0_`` becomes ``u_mash_code_0___DFF_NN0_``). The wires to port pins, of a picosecond or two, are dropped from the copy, because Icarus finds no net for a bit of a port bus. The bench reads the APB's answers 5 ns into the access phase, so that the netlist has settled.

In the run above, the cold start passed on the routed netlist: within 100 ppm 14.68 µs after enable (14.64 µs on the RTL), LOCKED at 56.5 µs, and no flag in the 8192 cycles after lock, in 181 s of CPU. The wander test's registers keep no names in the netlist, so the case reports no spread there.

Loop model and the blocks bench
-------------------------------

The model (``clamod/model.py``) advances the loop one reference cycle at a time. Between charge events vctrl follows the filter's exact response (R in series with C1, C2 across them), and the VCO phase is integrated over it from the tuning curve of the band in use. The divider counts VCO edges for the modulus that the MASH mirror gives, and fb leaves one retiming delay and one DTC delay (from the code's table) after the edge that ends the count. The PFD turns each edge pair into a pump pulse of Icp·Δt, with the reset pulse as equal up and down currents and the up/down mismatch on top, and the bleed flows all cycle. The BB flop reports fb early when it rose before the reference edge plus the flop's offset. The sampled loop's crossover and phase margin come from the exact impulse-invariant loop with the loop delay, which the edge model follows to 0.04 ps on a 300 ps step at the plan's values.

The blocks bench (``python3 -m clamod.bench blocks``) runs the blocks' own short decks at its corner through the corner header and netlists that signoff gives it. Every band first runs at its own vhold, each ring on its own bias block. Full tuning curves (every 50 mV from 0.4 to 0.6 V, wider steps above) and the −40 and 125 °C decks then run for seven bands around those that some channel uses at the corner, and every other band takes the nearest measured curve scaled to its vhold point. The ring against vtrack comes from the first, middle and last band in use, and the tracking cell's rate, slew, park time and flag from a deck of four copies. The pump is measured by icode at vhold, the PFD and the BB flop driven by ref through its kit inverter and by fb from the DTC, the DTC driven by the retiming flop at 19 codes from which the 256-code table is built, and vctrl's admittance with the pump and an oscillator on it. The bench fits the model's tables from these decks and prints the rows below. The icode table is the logic's reset table (2 in every band) at every corner, as the chip has it, and the table that the corner's own Kvco at vhold would give is logged beside it. Bandwidth and margin are taken for every channel from 18 to 22 in steps of 1/64, locked at vhold in the band that the search leaves it in with the tracking factor that holds it there, and at both ends of each such band's acquisition range (half the step to the neighbour, one search count and 1.5%) with the tracking path parked. The cold start runs the sequencer and LMS mirrors with the edge model from enable over all 257 channels, each with a random phase of the monitor count, and reports the end of the first 50-cycle window after which the mean frequency stays within 100 ppm. The warm-up runs the edge model locked at −40 °C, warms the curves to 125 °C and gives the tracking path five time constants, on the channels with the largest search offset of each sign. The monitor rows run the RTL in cocotb around the model fitted at the corner.

.. list-table:: Blocks bench (model fitted to the schematic and extracted blocks), ``signoff sim signoff/clamod.toml blocks --corner C`` at commit c63b1f6
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - least and greatest bandwidth (MHz)
     - 2.66, 3.11
     - 2.26, 3.07
     - 3.01, 3.43
     - 1.5 to 4.5
   * - least sampled phase margin (°)
     - 72.1
     - 72.8
     - 69.9
     - at least 55
   * - cold start, longest over 257 channels (µs)
     - 17.76
     - 18.58
     - 17.84
     - at most 20
   * - monitor detection (reference cycles)
     - 1216
     - 1344
     - 1216
     - at most 2048
   * - monitor flags over channel steps while locked
     - 0
     - 0
     - 0
     - 0
   * - DTC gain error at the reset gain / after trim (%)
     - 17.6 / 0.00
     - 72.0 / 0.12
     - −20.0 / −0.11
     - reported
   * - vctrl admittance against R, C1 and C2, 100 kHz to 25 MHz (%)
     - 1.72
     - 1.75
     - 1.82
     - at most 5 (plan)
   * - tracking time constant in the locked loop (µs)
     - 98.6
     - 162.9
     - 55.1
     - 50 to 200 (plan)
   * - warm-up: vctrl − vhold at the end (mV), room to the flag (mV)
     - 0.04, 192
     - 1.8, 169
     - 0.01, 247
     - within ±50, at least 0 (plan)
   * - Icp at icode 4 (µA)
     - 70.8
     - 61.0
     - 81.7
     -
   * - Kvco at vhold over the bands (MHz/V)
     - 148 to 381
     - 120 to 277
     - 201 to 559
     -
   * - filter R (kΩ), C1 (pF), C2 with vctrl's own (pF)
     - 25.0, 18.0, 0.156
     - 29.9, 20.2, 0.177
     - 21.0, 16.0, 0.137
     -
   * - reset pulse, PFD skew (dn − up), BB offset (ps)
     - 202, −5.2, 13.5
     - 250, −9.1, 17.3
     - 166, −2.6, 11.2
     -
   * - DTC step, table error at the check codes (ps)
     - 14.6, 2.4
     - 21.5, 8.4
     - 9.9, 1.2
     -
   * - bench CPU (min)
     - 8.3
     - 7.0
     - 7.9
     - 15 (bench limit)

The summed device area of the analog blocks is 23,300 µm², of which 20,000 µm² is MIM. The CPU figures were taken with up to eight simulations on the machine, against the plan's 10 minutes a corner on a quiet one. The cold start and the warm-up take the tracking path into account: hold parks vtrack during BIAS and SEARCH, and the warm-up's largest tracking offset stays 169 mV or more inside the flag at every corner.

Jitter estimate
~~~~~~~~~~~~~~~

At ss the blocks bench estimates the integrated jitter at N.F = 20.1 in the band that the search leaves the channel in (band 2 at ss), with the tracking factor that holds it at vhold, the reset icode and the DTC gain at its ideal value, which the LMS reaches within 0.05% at ss. The figure is a model: an estimate from simulated sensitivities and device noise, not a noisy transient. ngspice has no periodic noise analysis and its devices are silent in transient, so every source is first found as a spectrum of edge time and then summed through the sampled loop fitted at the same corner (the model's impulse-invariant loop with the fitted R, C1, C2, Icp and Kvco). Sources on the VCO side see 1 − H and time errors at the PFD see H, where H = G/(1 + G), and the sum is integrated from 10 kHz to 25 MHz. The row is at ss only, so tt and ff skip the estimate and say so in the log.

The ring's impulse sensitivity function comes from one transient of the vco cell on its own bias block, at vhold and the preset vtrack, loaded by the divider, retiming flop, monitor divider and output buffer as in the loop. Current pulses of 2 fC (11 ps long) go into n1, 24 of them, each four cycles and 1/24 of a cycle after the one before. Every output edge is compared with the same edge of a second run without kicks, which takes out the period-two pattern that the dividers' loads leave on the ring (about 5 ps at ss) and any drift. The change in that difference across a kick gives Γ(x)/qmax directly. We then hold n1, n2 and n3 with DC sources at 16 points of one cycle of the run without kicks and read the noise current into n1 through a noiseless current sense (``.noise`` with the default solver, since KLU breaks it). For the table below, qmax is n1's capacitance from an AC run at the last of those points, times vdd. White noise enters as the cycle's mean of Γ² times each device's noise, and flicker as the square of each device's mean of Γ times its noise amplitude, because only its baseband part is converted. The three stages are taken as equal and independent.

The ring's mirrors, V-to-I and replica and the bias block set the current of every stage at once, so their noise is referred to vctrl instead. At each held point their noise current into n1 is compared with the current that an AC signal on vctrl drives there, summed over the points (at some points the pull-up and pull-down paths nearly cancel), and the result reaches the ring through the band's Kvco at vhold. A scratch check of this step on the ring's y node, with a DC current into it in a transient, agreed within 1.1% (``doc/attempts/jitter.rst``). vref gets a line of its own: the bias block's vref noise times its gain into n1 over vctrl's, which covers the replica's direct vref input.

With vctrl held at vhold over the pump, its bias block and the filter, ``.noise`` gives the current into vctrl with the pump idle and with up and dn both on. In lock both are on for the PFD's reset pulse (1.26% of a cycle at ss), so the white noise of that state is weighted by this share and its flicker, slow against the cycle, by the share squared. The fitted filter impedance turns the current into vctrl voltage. The DTC terms come from the bit-true MASH mirror run for 32,768 cycles with the trimmed gain, each product quantized with the code pipeline's error feedback. The quantization error times the DTC's slope, and the table's INL at each code against the line through the codes in use, are two sequences of fb time errors whose spectra pass through H.

Some noise is not in the estimate yet: the devices of the DTC, the reference's kit inverter, the divider and the retiming flop, and the tracking cell (vtrack is held by a source here). The bleed DAC is at word 0 and the gain error left after trim is not included.

.. list-table:: Jitter at ss, N.F = 20.1, 10 kHz to 25 MHz (model: an estimate from simulated sensitivities and device noise, from the blocks bench's decks on the schematic and extracted blocks, ``signoff sim signoff/clamod.toml blocks --corner ss`` at commit 2c60822)
   :header-rows: 1

   * - Source
     - Estimate (ps rms)
     - Plan's budget (ps rms)
   * - ring stages
     - 3.13
     - 7 for the ring
   * - ring mirrors, V-to-I and replica
     - 57.59
     -
   * - bias block (of which the vref line 0.25)
     - 30.55
     - 6 for pump, filter and bias
   * - charge pump
     - 1.64
     -
   * - filter resistor
     - 0.80
     -
   * - DTC quantization with error feedback
     - 2.25
     - 5 for the DTC
   * - DTC INL against the trimmed line
     - 1.42
     -
   * - reference, divider and retiming devices
     - not estimated
     - 3
   * - total
     - 65.3
     - 11

The estimate misses the row (at most 15 ps) and the stretch row (at most 12 ps) by a wide margin, and ``clamod:spec:jitter`` stays in ``signoff/pending``. Flicker noise of the ring's current mirrors and of the bias block's ivco output sets it, as the figure shows. The record is in ``doc/attempts/jitter.rst``. A second attempt sized and degenerated those mirrors and reached 34.2 ps, but it let the ff operating point settle with the ring stopped, so it was reverted. The vref line gives 0.25 ps, so the replica's direct vref input costs little.

.. list-table:: Ring impulse sensitivity at ss, band 2, from the same run
   :header-rows: 1

   * - Figure
     - Value
   * - period (ps)
     - 994.1
   * - n1 capacitance (fF), qmax (fC)
     - 142.5, 243.7
   * - Γrms, Γdc, largest magnitude of Γ
     - 2.698, −0.504, 4.642
   * - free-running phase noise at 1 MHz: ring stages, mirrors and V-to-I, bias block (dBc/Hz)
     - −94.3, −68.4, −73.4

Γ is well above 1 here because each node spends a large part of the period in transition (n1 takes about a quarter of a cycle to rise from mid-swing to within 0.1 V of vdd), and it changes sign twice a cycle, so Γdc is small beside Γrms. The kick runs took 192 s of CPU and the noise decks 3 s, and the whole blocks bench at ss took 14.2 minutes of CPU in that run.

.. figure:: plots/phase_noise.png

   Phase noise by source at ss, N.F = 20.1 (model: an estimate from simulated sensitivities and device noise, blocks bench at commit 2c60822, ``make phase-noise``).

Fractional spurs
~~~~~~~~~~~~~~~~

The blocks bench sweeps every channel from 18 to 22 in steps of 1/64 (257 channels) with ``clamod/spur.py`` and prints the worst sideband over all of them as ``spur_dbc``, followed by a comment line that names its channel and offset. The sweep runs all channels together in numpy arrays, one reference cycle a step. The MASH, the code pipeline with its error feedback and clamp, and the LMS's gain and bleed integrators follow the RTL mirrors bit for bit, and the tests compare them step by step. Each divider edge comes after the counted moduli on the ideal VCO period, and fb follows it by the DTC's delay at its code, from the 256-code table that the bench builds from its own DTC deck. The PFD turns fb's phase error, with the PFD skew added, into charge with the pump's measured up and down currents at icode 2 (the reset table) and its reset pulse, and the bleed current flows on top. The BB sign is taken against the measured BB offset, and it drives both LMS integrators. The oscillator's answer to each cycle's charge is the sampled loop's impulse response h(kT − delay), the one behind the bandwidth and margin figures, with Kvco taken at vhold in the band that the search leaves the channel in.

Each channel starts from the LMS's reset gain and runs 12,288 cycles. The fast gear ends after 127 updates, and on the channels we looked at the gain stays within a tenth of a code of its final value after about 4,000 cycles. The next 16,384 cycles give the spectrum of the oscillator's phase at the divider edges, taken with a flat-top window, whose scalloping is under 0.01 dB, so a tone reads at its true level wherever it falls between bins. Each bin is scaled by the continuous loop's gain over the sampled one, which turns the phase at the samples into the output's phase and is 1 well inside the loop's band. A phase tone of A seconds at offset f gives sidebands of 20·log10(π·f_out·A) dBc, with f_out = N.F × 50 MHz. The channel's spur is the largest bin from 36 kHz to 25 MHz. The twelve bins below 36 kHz hold the carrier, the window's main lobe and the slow wander of the LMS. If the gain word moves by more than half a code between the two halves of the spectrum's cycles on any channel, the bench prints no ``spur_dbc``, so the row fails.

The sweep leaves out device noise, because the model is noiseless. It also leaves out the tracking path (it only holds vctrl at vhold), the change of Kvco over the few millivolts that vctrl moves in lock, the pump pulse's own width, the retiming flop's data-dependent delay, coupling through the supply and substrate, and the reference spur at 50 MHz, which lies past 25 MHz.

.. list-table:: Worst spur over 257 channels (model fitted to the schematic and extracted blocks), ``signoff sim signoff/clamod.toml blocks --corner C`` at commit 9389539
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - worst spur (dBc)
     - −39.90
     - −36.53
     - −38.48
     - at most −35
   * - its channel and offset
     - 19.5, 2.084 MHz
     - 21 + 63/64, 0.781 MHz
     - 21.5, 1.389 MHz
     -
   * - the same channel with the DTC table on its straight line (dBc)
     - −46.29
     - −45.12
     - −36.94
     -
   * - with the pump's up and down currents made equal (dBc)
     - −43.97
     - −36.19
     - −48.85
     -
   * - with no BB offset (dBc)
     - −43.19
     - −36.70
     - −47.65
     -
   * - with the bleed word held after settling (dBc)
     - −51.24
     - −36.89
     - −49.99
     -
   * - channels above −40 dBc
     - 2
     - 7
     - 5
     -
   * - CPU of the sweep with its four variants in the bench (s)
     - 22.6
     - 22.9
     - 25.5
     -

A single sweep takes about 5 s of CPU. The bench runs it again four times, each time with one term taken out, and logs each variant's result on the worst channel and its own worst channel. Only the full sweep's figure is judged.

At ss the worst spur is a true fractional spur. The channels one step of 1/64 from an integer put their tone at 781 kHz, inside the loop, and the DTC's INL sets it. With the table on its straight line the same channel falls to −45.1 dBc, and the pump mismatch and the BB offset move it by under 0.4 dB. The table at ss misses the codes measured only to check it by up to 8.4 ps (2.4 ps at tt, 1.2 ps at ff), so the INL that the sweep sees there may be smaller than the circuit's. That caveat, and the 1.5 dB of margin, are listed in ``signoff/pending``.

At tt and ff the worst spurs do not come from the fraction. They come from the bleed integrator. On channels whose pattern repeats every few cycles (the integers, the halves and some eighths), the phase error is periodic, so the BB sign is too, and the bleed word toggles in a limit cycle. One bleed step (13 nA at tt) moves the locked phase by about 4.7 ps. On the integers and halves the leading tones reach −39.9 dBc at tt and −38.5 dBc at ff, at 1.4 to 2.3 MHz. With the bleed word held after settling, 22.0 at tt falls from −40.9 to −130 dBc. Taking the INL, mismatch or BB offset out changes the cycle on the worst channel, and another channel then leads at about the same level (the worst moves by at most 1.5 dB). At ff the straight-line table even makes the worst 1.5 dB worse. Holding the bleed word at ss lets a slow wander near 40 kHz through on other channels (−33.3 dBc at 20 + 7/8), which we did not look into further. These cycles belong to a noiseless model. A few picoseconds of jitter at the BB flop would break them up into noise, but we have not shown that here.

We checked the sweep against the edge model with the LMS mirror on the same tables over the same cycles (``python3 -m clamod.spur TABLES --terms --edge 4`` reruns the variants and runs the edge model on the four worst channels). On the worst channel of each corner the two agree within 0.1 dB: −39.90 against −39.96 dBc at tt, −36.53 against −36.59 dBc at ss and −38.48 against −38.55 dBc at ff. On the other two channels at 781 kHz at ss they agree within 0.6 dB. ``tests/test_spur.py`` repeats the check on one channel of the nominal tables.

The limit cycles are where the two models part. On the 33 channels whose fraction is a multiple of 1/8, the two differ by a median of 0.13 dB or less at each corner, but single channels differ by −9.2 to +12.6 dB (19.125 at tt reads −39.9 dBc in the sweep and −52.5 dBc in the edge model). The worst over those channels agrees within 0.8 dB at every corner: −39.90 against −39.96 dBc at tt, −39.81 against −39.03 dBc at ss and −38.48 against −38.55 dBc at ff. At N.F 20.5 on the nominal tables the LMS settled a quarter of a code apart in the two models, and the bleed's cycle came out 3.5 dB apart. Where a channel's pattern repeats every few cycles, the sweep's figure for that channel is therefore only a rough one, though its worst over such channels holds.

With the DTC's series resistors and the ring's noise sizing, the clean-clone CI run of commit d956590 (stopped after the blocks bench, to list the miss) gave −38.02, −34.51 and −37.67 dBc at tt, ss and ff. At ss the worst channel moved to N.F = 20.75, with a tone 0.125 MHz from the carrier. That is a slow cycle of the LMS's gain and bleed in the noiseless model, not the fraction's tone: taking out the DTC's INL moves it to −36.45 dBc there, the pump mismatch to −42.10, the BB offset to −41.86 and the bleed steps to −46.07. That ring sizing was reverted for a start-up hazard (see the oscillator's jitter attempts), and on the committed circuits the ss sweep reads −38.16 dBc, at N.F = 19.875 with a tone 0.049 MHz from the carrier.

The plan's spur budget gave −40 dBc to the DTC's INL at 5 ps, −46 dBc to a residual gain error of 1% and −45 dBc to the pump mismatch. The sweep finds the INL term near −37 dBc at ss, in line with the 7.9 ps peak of the ss table over codes 0 to 2g at 900 MHz (−40 dBc scaled by 7.9/5 is −36 dBc). The gain error after the LMS is 0.05 to 0.21% at N.F 20.1 (the DTC gain row), far below the budget's 1%. Taking the mismatch out moves the worst channel at ss by 0.3 dB, and at tt and ff it changes the bleed's cycle rather than removing a tone of its own. The bleed's limit cycle, which the budget did not have, is the largest term at tt and ff.

