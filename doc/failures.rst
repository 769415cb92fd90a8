Design failures
===============

Each entry is a circuit or piece of logic that did not work the first time, with what caused it and what fixed it.

Oscillator
----------

The first V-to-I stopped tuning above about 0.9 V. The diode-connected PMOS on ivco was 2 um by 1 um, and with the 10 uA floor plus the tuning current its source-gate drop reached 1.36 V, which left the drain of the vctrl transistor at 0.44 V and pushed it into triode, so the tuning current stalled near 20 uA. The diode is now 16 um by 0.5 um, which holds that drain near 0.7 V across the window.

With the V-to-I fixed, the bands still flattened over the top third of the window, worst at ss (1.7% from 1.0 to 1.3 V). The NMOS diode that biases the starving devices was the same size as each of them and carried the whole tuning current, so nbias rose to about 1.2 V and the PMOS mirror feeding it ran out of headroom. The starving devices are now 4.7 times the diode's width (and the PMOS side 4 times), with the mirror ratio cut to match, which keeps nbias low and the curves straight to 1.3 V.

Sized in scratch decks whose transistors had no junction areas, the ring came out 20% slower in the first signoff run, and at ss no band reached 1005 MHz. The kit symbols write ad, as, pd and ps, and the drain junctions of the 9 um PMOS and the starving devices added several fF to every ring node. Scratch sizing now runs on the xschem netlist of a generated schematic, and the fixed and tuning currents and the bank unit were raised to bring the bands back.

The oscillator bench showed every band still creeping up by about 0.4% between the halves of a step's measuring window, long after vctrl and the bias nodes had settled. In the faster bands the bottom plates of the switched-off MIM units float, and the ring swing of about 1.4 V peak to peak takes them down to -0.5 V every cycle, so the switch drain junctions conduct and the plates' mean level moves over tens of nanoseconds. A fix considered first was a weak mid-rail bias on each bottom plate while its switch is off (a long PMOS to vdd gated by the band bit against a long, always-on NMOS to vss), at the cost of 24 more transistors. The bench prints the creep as settle_drift_pct. It was mended later, as the next entry says.

The floating bottom plates of the band bank are now mended. Each bank switch was moved to the ring side of its MIM, and the MIM's other plate now sits on vss. The device count did not change. An off unit's node now hangs between a quiet plate and an off switch, so it sits still (0.03 V for the unit, 0.12 V for the 8x cap at tt). The ring node sees only the switch's drain, which is driven. In a 300 ns scratch run at tt (band 4, vctrl 0.84 V) the frequency from 5 to 55 ns was within 0.013% of the last 50 ns, where the old bank in the same deck was 0.31% below it. We first tried a weak resistive path from each plate to a mid-rail instead. That fails with the kit's res_high_po model, which puts half of the poly-to-substrate capacitance (0.106 fF/um2) on each terminal, so every kohm at W=0.35 adds 0.018 fF at the plate. A 1 Mohm plate resistor took band 0 at 0.85 V from 1404 to 715 MHz, and 100 kohm still cost 16% and let the plates of band 4 walk, because the on plates loaded the mid-rail divider. The bench's settle_drift_pct now reads 0.32, 0.37 and 0.27% at tt, ss and ff. That residue shows the same pattern in every band, including those whose switches are all on, and it is largest right after each vctrl step. At a fixed vctrl it is gone after 5 ns, so it looks like the step response of the VCO's own bias chain (ivco, nbias, pbias) rather than anything in the bank.

The oscillator bench first read each level 3 ns after a 0.05 V step, before the bias chain had settled, which scrambled the Kvco secants of the slow bands by 0.3 to 0.4%. It now steps 0.1 V and reads 5 ns after the step, and the first level waits 5 ns after en, because the rings were still starting and the first Kvco interval read 1.2 to 1.9 times its vhold value.

A PMOS source follower that lifts vctrl into the V-to-I lagged each 12 ns level by tens of nanoseconds when only 1.3 µA pulled its output up into about 0.5 pF, which showed as a Kvco ratio of 0.27 to 0.39 at ss and −40 °C where a DC sweep gave 0.6 to 1.0. With about 10 µA and a smaller device behind it the ratio there rose to 0.85. That design is recorded with the oscillator attempts and was not taken in.

The mirrored ring (every stage current a mirror of a centre share and a tuning share) took several passes. The V-to-I pairs' gate charge kicked vref at every cycle, and through the shared divider it moved vhold, so vref now reaches the pairs through an RC of about 100 kohm and 1.8 pF. The P pair's degeneration had to be longer than the N pair's to keep Kvco flat at the bottom of the window. With the tracking devices at longer lengths the tracking factor sagged at ss and -40 C, so they are short. A ring whose bias block is off left n2 and n3 floating, and the enable now parks all three nodes. The first oscillator bench stepped vtrack inside the main run, where the V-to-I's 8 ns settling spilled into the next level, so the tracking ends and the temperature and supply runs now stand in runs of their own.

The bias block first fed the ring 0.375 of its dVgs/R current mixed into the Vgs/R copy, the share that a study of an earlier ring at constant current had suggested. With the mirrored ring, whose narrow starvers already make it faster when hot, that widened the ring's rise at vhold from -40 to 125 C to 25.5 to 29.5% at ss, 1.71 V, -40 C and 32.8 to 35.8% at ff, 1.71 V, 125 C, and the tracking path's reach fell 10.6 and 16.9% short. ivco is again a plain Vgs/R copy, which leaves 9.6 to 17.3% over both crossings and at least 3.7% of tracking margin.

The first jitter estimate at ss gave 65.3 ps against 15. The ring's mirrors had been sized for headroom and matching, not noise. The y mirror's diode was 2 by 0.5 µm a unit at 12 µA and fed s0 four times over, while the V-to-I moves only 3.7 µA/V at y, so its flicker and thermal noise alone came to 1.55 µV/√Hz at vctrl at 1 MHz. The bias block, led by its 4 by 2 µm ivco output mirror, gave 30.6 ps more. A second attempt degenerated the y and replica mirrors with res_high_po and made the ring's ivco mirror 4 by 8 µm a unit, the s0 and q mirrors 8 by 2 µm and the bias block's output mirror 8 by 8 µm, all at the old ratios. Its first degeneration, 25 µm of resistor a unit, lifted y by 0.18 V at ss, which left the P pair too little headroom at low vctrl and took Kvco's least ratio over the occupied range to 0.851 against 0.85, so the resistors went to 12 µm. The estimate fell to 34.2 ps, still missing the row, and the sizing was then reverted because it let the ff operating point settle with the ring stopped (the note on the ff state run below, and ``doc/attempts/jitter.rst``).

Divider and retiming flop
-------------------------

The first full divider bench at tt reported modulus 16 as not counted, although every interval it checked was right. The SR latch in ``retime_ff`` powers up set, so div_clk gives one runt pulse in the first 5 ns, and together with the three edges that the check skips this advanced the bench's word ring past both 16s at its start. The ring now opens with six words of 20, which only the start-up consumes. The loop bench will see the same runt edge at power-up, so the logic should be held in reset for the first few div_clk cycles.

Driving the divider and monitor benches from the VCO cell took four tries. With the bias block enabled together with the ring at 1 ns, its start-up held band 0 at ss to 540 to 620 MHz and band 15 did not oscillate in 20 ns, so the bias is now enabled from t = 0 and only the ring's en is released. Freeing plots with ``destroy all`` between runs left the XSPICE word ring and its bridges dead in the next run, so P stayed at 0; the decks now use ``setplot const`` and start each run with ``alterparam`` and ``reset``. At ff, gmin and source stepping failed for some band settings, and a 200 ns transient operating point left the V-to-I's vref filter (about 0.6 us) unsettled, so the 0.6 GHz case ran at 621 MHz; the benches now bound the transient operating point at 5 us. Fixed ``.meas`` windows failed when the ring ran slower than they assumed, so frequency, duty and edge counts now come from interpolated crossings computed as vectors.

Divider layout
--------------

The first run of the layout script left 224 errors in Magic's rule check of div23_tspc. The li1 strips over the diffusion contacts ended flush with the last contact at one end, where li1 must pass a contact by 0.08 µm in one direction, and the n-tap row sat 0.1 µm inside the n-well edge against 0.18 µm. The strips now pass their end contacts by 0.08 µm at both ends and the well reaches 0.2 µm past the tap row.

The next run reported 147 errors in a cell that had just come out clean. Magic's load command had read the previous run's file, and the script painted the new cell over the old one. The script now deletes a cell's files before Magic starts.

The retiming flop's first floorplan could not be routed. The script then shifted only the lower row, by 0 to 5 columns, and every one of those shifts left a cycle in the channel's vertical constraints, each running through clkb, which has a stub in almost every stage of the flop. The script now tries shifts of either row by up to 12 columns, and shifting the upper row by six gives ten tracks.

DTC
---

The first chain, one small inverter between loaded nodes, bowed by 25 to 60 ps against its best line at tt. The node itself charged in proportion to its load, but the inverter after it switches later on a slow edge than a fast one in a way that grows less than linearly with the edge time, so bits that share or follow a node lost weight together. Three inverters now sit between loaded nodes (a large first one with almost no load, a small one, and a strong one that gives the load driver a sharp edge), every loaded node carries a fixed load of four unit caps, and the switch on-resistance (L = 0.3) adds a small opposite curvature. INL at tt fell to 3.5 ps over all 256 codes.

Switches drawn with nf above 1 and 0.42 um fingers stopped the simulator with negative u0, Pclm or Dsub. The kit picks its model bin from the total width, and the narrow fingers then fall far outside that bin. Mixing nf = 1 and nf = 2 or 4 also left bit 5 short of its binary weight, because the drain area per unit cap differed. Every switch is now one finger, 0.42 um wide per unit cap, so each unit sees the same drain area and on-resistance.

With mismatch on, bit 5 (alone on its node) came out about 2% short and INL rose from 3 to 7 ps at one seed, even with a four times larger load driver. The offset of the first inverter after a node moves the point where that node's ramp is sensed, which acts as a gain error of every bit on that node. Bits 7 and 6 average this over four nodes, but bit 5 and the low group each take one node's error. Doubling that inverter (12/6 um) reduced it. A longer gate (L = 0.35 to 0.5) would match better, but it slowed the inverter and brought back a 20 to 35 ps bow, so it was dropped.

At ss the falling edge at code 255 left the DTC after the 12 ns transient ended, so the falling measure failed. The input pulse now starts at 0.3 ns instead of 1 ns.

Under ``signoff sim`` with five mismatch seeds, INL came out at 4.1, 8.1, 10.1, 10.9 and 12.4 ps against the 5 ps row, while the nominal tt run gives 3.5 ps. The errors sit at the carries between node groups (codes 32, 64, 128, 192) and reach 14 to 19 ps at code 32. Bit 5 is alone on stage 5 and bits 4 to 0 are alone on stage 6, so each of these groups takes the full gain error of its own stage (driver current and the trip point of the inverter that follows). A scratch variant spread bits 7 to 3 evenly over eight stages and kept bits 2 to 0 on a ninth, so that every large bit sees the same average stage gain. On 14 codes at seed 1 its carries moved by at most 1.7 ps from nominal, and its delay at code 0 rose by 0.6 ns at tt. Its nominal carries are still 3 to 7 ps long, so it needed its switch length and fixed load tuned. The five-node split in the next entry replaced the six-stage arrangement.

Spreading bits 7 to 4 over five nodes (attempt 2 in ``doc/attempts/dtc_inl.rst``) cut the INL over the mismatch samples at tt to at most 6.75 ps, but the nominal INL at ss rose from 5.78 to 13.03 ps. Every node now takes its first few units at its lightest load, where the ramp is fastest and the switch on-resistance (L = 0.3) takes the largest share of each unit. At 125 C the switches are weaker, so the first step of bit 4 came out 0.65 LSB short. The old arrangement hid this because its top nodes stepped by 16 units at a time. Five fixed units a node reduced it only a little (12.32 ps). Switches at L = 0.25 nearly halved it in a scratch run but made the bow at tt worse, so it is left open as a trade between the two corners.

The nominal INL over the codes that the loop uses at 900 MHz was 8.95 ps at tt and 125 C and 10.22 ps at ss, against 3.37 ps at tt and 25 C (finding R17). Almost all of it was the first step of each node from its lightest load, which came out up to 0.55 LSB short. The switch on-resistance set the convex curvature that balanced the node's concave bow at 25 C, but an NMOS switch with its gate at vdd loses about a third of its conductance by 125 C, while the PMOS load driver at low overdrive hardly slows. The series resistance now comes mostly from a res_high_po resistor behind each switch group (2.45 kohm a unit at tt), which drifts by less than 5% over temperature, and the switches are strong (0.84 um a unit at L = 0.15, two fingers). The attempts are in ``doc/attempts/dtc_hot_inl.rst``.

PFD
---

The first PFD had both inputs of every inverting gate tied together, and at tt its up output came 18 ps later than dn for edges that crossed vdd/2 at the same time. ref comes from the kit inverter with a 160 ps rise while the fb stand-in rises in 77 ps, and the tied gates switch well above vdd/2, so the slower edge was seen later. The input gates now have one input tied high, which lowers their threshold and halves the load on ref, and the skew came down to about 8 ps. The rest is still the difference in input edges. With a kit inverter driving fb as well (fb carries 2 fF more wire), the skew is -4.4 ps at tt, -5.9 ps at ss and -2.9 ps at ff, so the slower input is seen later in both cases.

A version that lined up upb with up by driving up from a slow three-stack gate with an extra gate load on it gave an up-minus-dn width that moved 1.9 ps for every picosecond of phase error at tt. upc carried about 30 fF, so it was still settling when the reset came, and the side that had risen last reset first. upc and dnc now drive one light gate each, which brought the slope to 1.2. The price is that upb lags up by one gate (see the bench's up_upb_skew_ps).

To make up the complement's extra inversion we first slowed the true path with one weak or heavily loaded gate. It narrowed short pulses at ss, so dnb came 24.5 ps early with fb 52 ps late, and one version lost the pulse altogether. Three- and four-input NANDs as the slow stage tracked the corners differently from the two-input gates (about 25 ps of width error at ss), and a weak cross-coupled latch on the pre-driver nodes loaded them unevenly (about 30 ps). The one-gate difference is now spread over the four stages of the true path as small dummy loads, all two-input NANDs.

ngspice's ``.if`` fails in a deck that includes the kit's parameter files ("Undefined parameter [rrdl]"), although it works in a bare deck, so the pump bench could not leave the PFD out of its other runs that way.

Charge pump
-----------

In the first pump the replica amplifier compared its node with vctrl. With hold asserted the dummy node is tied to vctrl, so a rise in vbn pulled vctrl down through the main down source, which widened the amplifier's error and raised vbn further. vctrl ran down to 0.12 V in 50 ns. The amplifier now compares with the buffer's input (vctrl in normal operation, vhold in hold), which takes the main branch out of the replica loop.

The first hold took 1.7 us to bring vctrl within 10 mV of vhold at tt. Only the n half of the dummy buffer works at 0.85 V, and with its 20 uA tail and a 1 kohm hold switch the output resistance came to about 2.7 kohm against the filter's 34 uA starting current. The buffer now gets an extra 160 uA tail and a wider n pair while hold is high, and the hold switch is a single 16 um NMOS, which brought the output resistance under 1 kohm.

The first bleed DAC gave +0.13% and -0.53% of Icp at tt instead of +-0.3%. The sign switch for sourcing was a PMOS whose source sat at about 0.8 V, below the PMOS threshold, so it starved the mirror. It is now an NMOS driven from an inverted bleed4. The scaled reference device also tracked Icp poorly across corners because a narrow mirror device in a different inversion level moves differently from the 5 um fingers it copies, so it is sized for at least 0.3% at ss and reads up to 0.5% at ff.

Scratch decks for the pump read the bleed DAC at 0.30 to 0.45% of Icp, but the same netlist under ``signoff sim`` gave 0.46 to 0.62%. The scratch decks ran without the ``set ngbehavior=hsa`` line that signoff puts in its ``.spiceinit``, and that mode changes how multi-finger devices are evaluated, so ratios between devices with different finger counts moved. Scratch runs now copy signoff's ``.spiceinit``, and the reference device was resized from runs made that way.

At the slow and cold crossing (ss, -40 C, 1.71 V) the net charge of a locked-like cycle reached -14% of Icp times the pulse width at vctrl 1.2 V and -30% at 1.3 V, and hold from 1.8 V took 1.2 us. A trial that lifted the dummy buffer's pair drains by 0.3 V left the charge unchanged, and half-size charge-cancelling switches on vctrl made every corner worse. With the present buffer it is 8.5% over 0.5 to 1.2 V and 17.8% out to 0.4 and 1.3 V. The cause is the dummy buffer's DC offset: dummy sits 5 to 13 mV below vctrl over 0.5 to 1.2 V and about 33 mV below at 1.3 V, and each switch edge shares about 55 fF of source-node charge through it. Part of the offset is the up and down currents' difference over the buffer's gm, so more tail current helps in mid-range, but above 1.1 V the n half of the buffer runs out of headroom and more tail makes it worse. A buffer whose offset does not follow its input level (for example with cascoded mirrors) was not tried. This case is listed as a miss.

The 0.42 um replica down switch (MRDNS) has a higher threshold than the 1.5 um main switches, and at the slow and cold crossing its node sat 59 mV below the main one, so the down current ran 2% high. It is now 0.5 um wide, which brought the held-on mismatch there from 1.96 to 1.33%.

The pump loaded vctrl through its hold-sense path. The 61 kohm sense resistor fed about 0.5 pF of buffer gates, which added 16 uS at 100 MHz, and the dummy node rang near 8 to 10 MHz. The review's cure, a buffer of lower bandwidth, made the peak worse: a smaller input pair left dummy/oin peaking at 2.5 to 2.7, and a quarter of the tail current raised it to 3.2 at 5 MHz. With the replica loop's bias held at AC ground the response was flat. The replica loop charges CRX through MRDN, MDN copies four times that current into dummy, and the buffer's output impedance turns it into voltage, so a weaker buffer peaks more. CRX is now 22 um square instead of 44.5 um, which leaves a peak of 1.11. The sense resistor first became 0.35/1080, but high-poly resistance is lowest at ff and -40 C (about 0.93 Mohm), which left 1.08 uS there, so it is 0.35/1400. The hold buffer's pair is 80/0.5 instead of 160/1, for a lighter gate on oin. vctrl's admittance now misses R, C1 and C2 by 1.75 to 1.96% from 100 kHz to 25 MHz in scratch .ac decks at tt, ss and ff, where it missed by 46 to 54%.

The first pump bench with the real PFD turned the pulse drivers of its other runs off by swapping their rails. The driver's source and drain then swapped too, it conducted, and the balance read −25.7 ps. The drivers now reach the pump through series links that the balance run opens.

Tracking path
-------------

The first tracking integrator ran its transconductor from itrk/400, which gave 39 nS at tt. The ring's tracking gain is about 1.9 per volt at mid-range, far more than the plus and minus 21% that the range needs, so the path's time constant in the locked loop came to 48 us at tt against the plan's 100 us. A tail of itrk/560 gave 72 us at tt but 41 us at ff, where both the transconductance and the ring's tracking gain run high. The tail is now itrk/720 (22 nS at tt), for 99, 163 and 55 us at tt, ss and ff.

Bias
----

The first start-up circuit left the beta multiplier stuck at 0.16 uA at ss and -40 C. Its sense transistor had its gate on nb, and at that corner nb never rose above the NMOS threshold, so the kick device stayed on and held pb and nb together at a second operating point. The start-up now senses a PMOS copy of the bias current against a weak pull-down and kicks current into nb from vdd, so the kick turns off only once the loop carries current. The bench is run at the crossings as well.

The beta multiplier moved its current 29% between 1.71 and 1.89 V at tt. At 1.8 V its nb node sat at 1.50 V and pb at 0.50 V, so the PMOS that fed nb had 0.30 V across it and the K = 4 NMOS 0.19 V, both in triode, and every supply step moved the balance of the core. There was no headroom to stack cascodes on it. A resized beta multiplier with saturated mirrors, run against an ideal 1:1 mirror to see what cascodes could at best give, still moved from -29% at ss and -40 C to +55% at ff and 125 C, because its current goes as 1/(µR²) and rises with temperature and with a low R. The core is now a Vgs/R loop. The current in RB is the gate-source voltage of a long NMOS (MN1) over RB, and the PMOS devices that feed RB and the outputs have their drains near 0.75 to 1.05 V above ground, so a supply step moves them all alike. The supply sensitivity fell from 12.6 to 16.6% to under 0.8% at the corners and crossings, and the corner spread to -14 to +20%.

The first sizing of the Vgs/R loop (MN1 2/2 at 5 uA, no compensation) settled at DC but oscillated in the transient, with 57 dB of loop gain, a crossover near 180 MHz and no phase margin. MN1 now runs at about 2 uA, the NMOS that turns ng into pb (MN2) is 0.5 um wide, and a 1.15 pF MIM on ng is the dominant pole, for 43 to 52 dB of gain and 64 to 85 degrees of margin. A narrower MN1 (1/4) let the loop latch at a second point near 38 uA at ss and at ff and 125 C, where MN1 could not sink the current of the PMOS that feeds it. MN1 is now 0.5/4 with a 1/2 feed device, and DC runs forced to zero and to a high current return to the normal point at every corner and crossing, at 1.71 and 1.89 V. A 4 um start-up sense device kept the kick on at three conditions and raised the ff current by 30%, so it stayed at 16 um. With the ideal compensation capacitor replaced by the kit's MIM, the margin at ff with low capacitance fell to 56 degrees because RB's own capacitance loads the gate node. RB is now 0.5 um wide, which brought the margin to 64 degrees or more.

Bang-bang flop
--------------

The first bang-bang flop compared d with vdd/2 from a resistor divider, clocked straight from ref. It called d early up to 121 ps after the clk edge at tt, because the kit inverter's slow edge and the latch's integration put the decision well after clk crossed vdd/2. Delaying d by four inverters cancelled this at tt but left +31 ps at ss and -29 ps at ff, since the latch and the inverters scale differently. The latch now compares d with clk itself, both through the same two-inverter buffer, and its tail turns on from a third inverter before the inputs ramp. The threshold then sits within 1.5 ps of zero at every corner.

With the NAND SR latch driven straight from the strong-arm outputs, the threshold moved by 2 to 3 ps with the previous decision. The latch input that sees a low output presents a different gate load than the one that sees a high output, and near balance that was enough to tip the strong-arm. Two inverters on each side now keep the latch state off the strong-arm outputs, and the two thresholds agree within 0.01 ps. They add about 50 ps to the clk-to-early delay.

Output buffer
-------------

The first outbuf bench lost its fall time in a scratch run at ss, 125 C and 1.62 V. Both ends of the 10-90% measure started at a fixed 20 ns, and at that supply the output was already partway down at 20 ns, so the 10% point was found on that edge and the 90% point on the next one, which gave a negative time. The bench now starts the fall measure at the measured output rise and the rise measure at the measured output fall, so both ends always land on the same edge.

clk_out ran at 41.8% duty with the real VCO driving it, while the buffer's own bench read 49.9%. That bench drove the buffer from an ideal 50% pulse through two inverters, but the ring's output is high for only 41 to 44% of a period and the balanced buffer passed that on. The bench now drives the buffer from the VCO cell with all of its real loads, and the third stage carries a weak pull-up.

Skew in the first stage was tried first. Swapping its sizes (0.42/0.9) overcorrected to 57 to 61% at ss, and a milder 0.42/0.42 left 45.9% at ff and 900 MHz, 0.9 points inside the limit, with 7.4 points of spread. Skewing the first two stages together swallowed clk_out's pulses at ss and 1.1 GHz. A weak NMOS in the third stage moved the duty the wrong way (33 to 37%), because that stage's output is inverted from clk_out. A skewed last stage gave only 4 to 8 points before its fall time passed 150 ps at ss. A PMOS of 2.5 µm in the third stage (p/n 0.9) gives 47.5 to 52.2% at every corner with the edges unchanged.

The first run of the new bench at ff spent over 17 minutes of CPU in ngspice's default transient operating point after gmin and source stepping failed. The bench now bounds it to 200 ns with the ring held off by en, as the loop bench does.

With the mirrored ring the VCO's output is high for 46 to 48% of a period, not 41 to 44%, and the third stage's weak pull-up, sized for the old ring, put clk_out at 55.7% at tt and 1.09 GHz against 55%. The pull-up is now 4 um (p/n 1.4), which gives 48.5 to 50.7% at tt, ss and ff.

MASH logic
----------

The first Icarus run read x on p and code in every cycle, although the logic was right. The testbench declared ``rst_n`` with an initial value of 0, so it never fell and the asynchronous reset never fired. The testbench now starts ``rst_n`` unknown and drives it to 0 at 1 ns, which is an edge the reset sees. Benches of the other modules will need the same start.

Loop bench
----------

The first loop on behavioural blocks kept a fractional error of about 2 ns peak, because every DTC code reached the edge after the one it was computed for. The stand-in DTC let the falling edge through at once, so fb fell in the same time step as div_clk and the logic loaded the code before its pipeline had moved. The stand-in now delays both edges by its ramp, as an inverter chain does, and the loop cancels the fraction. The transistor DTC must likewise let fb fall well after div_clk falls.

The first behavioural oscillator was a triangle with a hysteresis comparator. Its turn-around landed wherever the time step fell, so the frequency was 3% off its formula and moved from cycle to cycle. It was replaced by an amplitude-limited quadrature oscillator, which runs within 0.2% of its formula at 50 steps a cycle.

With transistor blocks in the deck the operating point failed to converge by gmin stepping, and ngspice fell back to its transient operating point, which ran for over 10 minutes. The behavioural blocks divided by v(vdd), which source stepping takes to zero. Their denominators are now held at 0.1 V or more, and source stepping converges in a few seconds.

The first run with the MASH logic started with a 4.7 ns phase error and vctrl at the rail. The reference had been aligned to the first fb edge, but the code pipeline leaves reset at code 0, so the next edges move later by about one VCO period once the codes arrive. Also, the first reference edge came 19 ns before the first fb edge, which gave a 19 ns up pulse. The bench now runs its timing slice with the reference taken from fb, aligns the reference to the last fb edge of the slice, and starts the reference at the edge paired with the first fb edge.

With the Vgs/R bias block in the deck, the ff run missed ``lock_frequency`` at 282 ppm, where it had given 8 ppm. The bias was not at fault: it sat at its working point from the operating point on. The operating point now left the divider in a state that sent fb edges at 5.9 and 10.0 ns, the second from a 1 ns runt on div_clk, and the reference was placed from the first of them alone. The PFD then held dn from 10.0 ns to the next reference edge at 27.0 ns, vctrl fell to 0.05 V, and by our estimate about 85 mV landed on the 18 pF capacitor, which the loop had not worked off by the end of the 1.5 µs run. We first let the reference follow fb through the kit inverter for the start-up cycles, in the slice and in the loop run alike. That made things worse (tt 87 ppm and 116 ps, ss 495 ppm and 224 ps). At tt the slice's fb cycles came out at 19.15 ns instead of about 19.9 ns, so vctrl had walked while the reference followed and the reference took over from a VCO running 4% fast. We expect the pump's balance point, tens of picoseconds away from aligned edges (finding R11), to be the reason, but did not check it, and the ss run was not analysed. The slice again parks the reference, and the loop's reference now repeats the slice's fb edges that end short cycles (shorter than 90% of a reference period), then runs at its own period from the edge that starts the first whole cycle, corrected for the reset code as before. A slice with no short cycle gives the same reference as before.

With the DTC that spreads its bits over five nodes, the loop run at ss stopped at 964 ns with "time reversal in Icarus Shim VPI". ngspice had passed that time to the Icarus process behind d_cosim and then cut the analog step back, which the Icarus side cannot follow. The same run at ff never got through its 0.1 µs timing slice, because the operating point failed by gmin and source stepping and ngspice fell back to its slow transient operating point. Neither is mended. Both corners are open rows, and the fixes to try are a DC path for the dynamic nodes that only the presets define, and bridge timing that keeps the analog steps from crossing an event already sent to Icarus.

The hazard came back at ss (352 and 752 ns) once the output buffer changed. The d_cosim instance now delays its outputs by 300 ps, a kit flop's clock-to-output and longer than the largest time step, and the loop deck refuses a delay that is not. The ss run then finished without the message.

Once the retiming flop, the BB flop and the DTC plates were preset as well, the ss timing slice opened with a 26 ns divider count. The slice rule counted only short cycles as power-up, so the reference was placed on the first edge and met the second 3.6 ns out, and the loop ended 277 ppm off. Counting a long first cycle as power-up too placed the reference on the second edge, but that edge comes about 2 ns earlier in the loop run than in the slice, where the parked reference lets dn pull vctrl down after the first edge, so the loop still ended 236 ppm off. This is not mended; ``lock_frequency`` at ss is open (attempt 6 of the corner lock).

The loop deck's hierarchy scan refused every ``mult=`` above 1, on kit devices too, so once the mirrored ring used ``mult=`` on its kit transistors every loop run stopped with "multiplier other than 1" and the last CI run lost all loop rows. ``mult=`` on a kit device is one device of scaled width, which the rule against multipliers does not cover; the scan now refuses it only on a subcircuit of our own, where the instance must be repeated.

The settling run's counter stand-in first placed its first div_clk edge 1.0 ns early in a scratch deck with 5 cycles left in a count of 20. The operating point held each integrator at its start value through a 1 mS conductance added to the integrating current, and at 1.1 GHz that current (35 µA) pulled the node 35 mV, about 1.1 cycles, past its start value. The sources now switch to the clamp alone while time is 0, and the edge lands within 3 ps of 5/f plus the retiming delay. In the same deck, with a 50 ps largest step, the intervals scattered by ±0.005 cycles about exactly 20. The count itself held, but the linear interpolation of a 60 ps tanh edge over 50 ps steps moved each crossing. With 10 ps steps the scatter fell below 0.0004 cycles, so the test decks run at 10 ps.

Blocks bench
------------

Plain superposition of the DTC's eight bit weights missed the measured codes by 8.7 ps at tt and 36 ps at ss, because a bit's delay depends on the load already switched in on its node. The bench now measures the six low bits and both ends of each 64-code segment (19 codes in all) and scales the low-bit weights inside each segment, which misses its five check codes by 2.4, 8.4 and 1.2 ps at tt, ss and ff.

With the gain's reset of 80 codes a period and the plain LMS step, the model's cold start took 47.3 µs at ss and 25.0 µs at ff, where the gain must reach 46.5 and 100. Eight times the step for the first 1024 updates gave 21.1 and 19.0 µs, and a coarser gear (16 or 32 times for 1024 updates) left the gain too noisy and took 36 µs at ss. Sixteen times for the first 127 updates gives 17.8, 18.5 and 17.9 µs at tt, ss and ff.

The filter's admittance at vctrl does not fit R, C1 and C2 once the pump and the oscillator sit on the node: with hold off the pump adds about 16 µS at high frequency, and with the oscillator there is a resonance near 8 to 12 MHz. The tables carry the cell's own R, C1 and C2 plus the node's high-frequency capacitance, and the bench prints the miss. The cause was the pump's hold-sense path, mended in the pump (see Charge pump).

The tuning decks first read each level 3.5 ns after the step. The mirrored ring's V-to-I and its replica take about 8 ns to settle, and band 10 gave a single edge in its window at vtrack 0.3 V below vhold. Levels now dwell 14 ns and are read over their last 6 ns.

The first tracking deck looked for the range flag within 3 us of a start 40 mV inside it. The integrator slews at only about 0.3 V/ms, so the flag never came. The flag slices now start 12 mV inside the threshold, just past the comparator's hysteresis, and run 120 us.

DTC code timing
---------------

The settle bench first compared each trial against a code held since power-up. Bits switched off leave their bottom plates floating at −31 to −59 mV, which added 2.97 ps to the code-0 delay, so no trial could pass. The reference now switches the same bits long before its edge, and the old code comes from presets on the register's latches at t = 0.

Logic
-----

The register testbench first passed by chance. After an N.F write it waited only 100 cycles for ACQUIRE and then read BAND in the middle of the search, where band 4 happened to be both the search's current step and the expected result, and a time-out made no noise. It now waits up to 1000 cycles, and a time-out prints a line that fails the test.

With rst_n low from time 0, Icarus saw no falling edge on it, so the flops of a domain whose clock had not started (mon_clk before bias_en) stayed unknown, and the band read X after the search. This is a simulation artefact, not a fault of the logic. The testbenches now start rst_n unknown and then drive it low, and the cocotb bench does the same.

Yosys's ``check -assert`` reported 62 nets with no driver after mapping, because the cells' port directions were unknown. The synthesis script now reads the Liberty with ``read_liberty -lib`` first.

The first cal_fail counted only updates in a row with a coefficient exactly at its bound. With the LMS sign planted the wrong way round, the gain sat at 32 for 20,000 cycles with no cal_fail, because each update that stepped it a fraction of a code inside the bound cleared the count. A coefficient within a code a period (gain) or a DAC step (bleed) of its bound now counts as at it.

``python3 -m clamod.logic_bench --out`` with a relative folder failed, because vvp runs inside the folder and was handed a path relative to the project. The image path is now made absolute, and a test covers a relative folder.

Run as ``python3 -m clamod.logic_cases``, the cocotb runner was handed the case module as ``__main__``, so no case ran and the bench exited 1. The module is now named ``clamod.logic_cases`` explicitly.

The cocotb loop bench first read X on STATUS bits 11 and 12, because track_end was left undriven and its Z passed through the synchroniser. The harness now drives track_end from the start. The first stimulus of the lower flag case moved the ring by a fixed 2%, which left vtrack 0.266 V from vhold, short of the 0.27 V flag, and the stimulus is now computed from the tracking factor to end 0.02 V past the flag.

Loop model
----------

The plan computes the sampled loop's phase margin as the continuous loop's less ω_c·T/2. For a charge pump with short pulses that overstates the loss. The exact impulse-invariant loop at the plan's values gives 71.8° at 3.0 MHz with 3.5 ns of loop delay, where the plan's estimate gives 63.6° and the continuous loop 74.2°, because only the proportional part of the pump's correction is held for half a period, not its integral. The model's ``sampled_loop`` uses the exact loop, and the edge model agrees with it to 0.04 ps on a 300 ps step. The plan's figures of 67° and 61° are conservative.

The first reset release check counted the edges until each domain's synchroniser flop rose. A copy whose ref_clk modules took rst_n directly still passed, because the flops were there even though nothing used them. The testbench now watches the reset inputs of the modules themselves, and a test plants that copy.

The first cold starts at the channel ends (18.0 and 22.0) passed with the gain wander test never armed. At an integer channel the residue never leaves its mean, so the gain stands still and never reverses. The cold starts now run at 18 + 1/64 and 22 − 1/64, each case prints whether the test armed and the widest spread it held, and the step from 18 + 1/64 to 22 − 1/64 was added beside the one from 18.0 to 22.0.

With fb from the DTC's output stage in the PFD bench (finding R41), the PFD's up/dn skew rose to 6.70, 11.9 and 3.58 ps at tt, ss and ff, because fb's sharper edge passes the first input gate sooner than ref's edge from the kit inverter. Identical inverter pairs behind both input gates gave 12.4 ps at ss and three tied-input gates 26.7 ps, since the difference arises in each input's first gate. A dummy load on fbn and one and a half gate loads on dnx against one on upx brought the skew to 2.67, 3.35 and 2.55 ps.

That PFD moved the pump bench's balance to −6.50 and −11.17 ps at tt and ss, because the pump bench still drove fb from two hand inverters. Putting the DTC into the pump deck made each of its seventeen other runs about three times slower and timed it out, so the balance run moved to a deck of its own with the PFD bench's drivers, where it reads −3.03, −5.92 and −2.52 ps.

Loop start
----------

The first state runs at ss left the ring 0.18% fast, because the short preset runs had put vtrack where their 12 ns windows, with the bias still settling, read 1005 MHz. A loop started there walks 36 ps a cycle off the reference grid. The bench now moves vtrack along the measured tracking gain until the state run's ring is within 50 ppm of the target, at most three runs.

At ff the third state run read the same period as the second, and the bench gave up 50 ppm off the target. The decks wrote vtrack to 0.1 mV, which moves the ring by about 180 ppm, so the correction of 0.02 mV never reached the deck. vctrl and vtrack are now written to the microvolt.

The settling run's figures were first read from mon_clk's edges, which the stand-in makes with a tanh window on 40 ps steps. The interpolated edges put 28 ppm of move between two ten-cycle windows where the stand-in's own frequency level, which is exact, gives 64 ppm. The bench now reads the level.

In the clean-clone CI run of commit 4653e21 the tt loop ran at a third of its DTC gain and missed ``lock_phase`` (565.9 ps). Its preset run's divider had left a short power-up count, whose div_clk pulse the code-255 DTC swallowed, and the step measure paired that pulse's code-0 edge with the next pulse's code-255 edge, which read 79 ps a code and a median of 46.7 ps against 14.4. The measure now pairs a div_clk edge only with DTC edges that come before the next one (``presets.dtc_pairs``, with a test on that run's edges).

The clean-clone runs of commits 4653e21 and 843d9ab left the phase error dithering by 15 to 16 ps rms in the last 60 cycles, with a gain error of 2.2 to 3.3% against the needed delay. The DTC's switched plates float while their unit is off, and the state and preset decks started with div_clk high at the operating point, so the first fall drove every plate to about −0.6 V. The loop deck inherited −0.3 V from the state run. The plates creep back over microseconds, so the code-0 delay drifted by about 20 ps over six cycles in a scratch run at ss, a bit that turned on reset its plates to 0 V at once, and the preset step and the state run's delay came from plates that the running loop no longer had. Starting each DTC's loaded nodes and plates at 0 V, where they sit at rest, held the code-0 delay within 0.6 ps over seven cycles (2816.8 ps against a drifting 2884 to 2863 ps) in the same scratch run. The blocks bench already started its DTC deck that way.

In the clean-clone run of commit c946a40 the ff loop bench stopped at its second state run, which gave no div_clk edge. Its operating point had settled with the ring's mirrors starved (ivco at 0.82 V against 0.44 V in the first state run, s0 at 0.18 V against 0.85 V, the stage current lines pb and nb nearly off), so the kick on the ring's first node did not start it. The first state run, whose vtrack differed by 0.3 mV, had found the working point. This came with the noise sizing of the ring's mirrors, whose longer devices and degeneration resistors changed where the operating point lands. The later state runs now start ivco, pb, nb and s0 where the first one found them. Whether the ring's bias has a second stable point that a real power-up could reach was not looked into; the bias bench's start-up row starts the bias block alone.

After the revert, a standalone ff loop run stopped in its model comparison: the 20 ns preset run at band 7, vctrl 0.894 V and vtrack 0.889 V left the ring stopped with vco_out at vdd, while the runs at vtrack 0.894 V and vctrl 0.794 V started. The bias block sat at its working point there, but ngspice's operating point had left the ring's current lines x and q near 0 V, and x was only creeping up (0.1 V after 20 ns). The same run's first state run read the ring 1.4% slow for the same reason. The preset and state runs now start ivco, x, q, s0, pb and nb where the bench's first preset run found them running, and a rerun of the ff bench read its first state run 587 ppm from the target. Whether a powered-up chip can sit in that state for long was not looked into (pending row ``ring_bias_second_point``).

The clean-clone CI run of commit cb6fa04 missed ``lock_phase`` (197.4 ps) and ``loop_start_error`` (192.6 ps) at ss, and a standalone ss run of the same commit gave the same figures. From the third div_clk edge on, the fb edges came 68 to 441 ps away from the ones the deck had predicted for the reference to answer, with the errors following the DTC code. The bench had read the DTC step over the codes the channel uses as 17.2 ps a code where the full range gave 20.6: of the code-97 preset run's two edges, the first came 6.7 ns into the run, with the DTCs just out of rest, and its code-97 answer came 667 ps early; the second edge gave 20.6 ps a code. Earlier ss runs had seen only one edge there. The step now leaves out the first div_clk edge of a preset run, and those runs last 80 ns so that the second edge is answered at ss (``presets.dtc_pairs``, with a test on that run's edges). In the same change the ring's bias hint became a ``.nodeset`` guess instead of an ``.ic`` start value, since a start value taken at another band or vctrl holds the lines off by tens of millivolts at t = 0; the ff preset deck that had stopped its ring started at 0.45 ns with the guess (a scratch run), and without it gave no edge in 20 ns. The guess alone did not move the ss start error (178.9 ps in a standalone run).
