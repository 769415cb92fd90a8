Transistor loop at the slow and fast corners
============================================

The loop bench closes the whole transistor loop at N.F = 20.1 from preset band, icode, bleed, vctrl and DTC gain, with a 300 ps step of the reference early in the 1.5 µs run. The rows ``lock_frequency`` and ``lock_phase`` hold its last 50 and 20 reference cycles to 100 ppm and 100 ps at every corner. Every run below is ``python3 -m clamod.bench loop --corner C --out FOLDER`` on the schematic netlists, which builds the same deck as the command bench under ``signoff run``.

Attempt 1: the first transistor loop
------------------------------------

With the first oscillator, whose off band capacitors left their plates floating, and with ngspice not yet in the HSPICE mode that signoff uses for its own decks, the ss run gave 218.8 ppm and 265.4 ps, and the tt run 110.9 ppm and 135.6 ps. The phase error was still creeping towards zero when the run ended. The oscillator ran about 0.45% faster in the loop than in the bench's short preset runs, because its floating plates drifted over hundreds of nanoseconds, so vctrl had to move about 20 mV on the 18 pF capacitor and left a slow tail.

Attempt 2: plates held and ngspice in HSPICE mode
-------------------------------------------------

The band switches were moved to the ring side of their capacitors, so that no plate floats, and the bench now writes signoff's own ngspice options. At tt the loop settled within about 0.3 µs to 15.1 ppm and 71.6 ps. At ss it gave 58.1 ppm and 107.2 ps, so ``lock_phase`` is still missed there by 7 ps. At ff it gave 279.3 ppm and 47.6 ps. The phase error there was still settling towards its static offset, so ``lock_frequency`` is missed at ff.

The remaining error at both corners is mostly a static offset with fb early (about 55 ps at tt and 100 ps at ss), with the fractional residue of about 20 ps peak to peak on top. Its cause is not found yet. The pump's net charge over a locked cycle accounts for about 6 ps and the PFD's balance point for 8 to 12 ps. The bleed DAC, preset to zero in these runs, spans only 60 ps and cannot take the whole offset at ss.

Attempt 3: the DTC with its bits spread over five nodes
-------------------------------------------------------

The DTC that spreads bits 7 to 4 evenly over five nodes (for ``dtc_inl``) went into the deck next, and the loop ran in ``signoff run`` on a clean clone. At ss the loop run stopped at 964 ns with "time reversal in Icarus Shim VPI": ngspice cut back a time step after it had already passed that time to the Icarus process behind d_cosim, which cannot go back. At ff the operating point failed by gmin and source stepping, ngspice fell back to its transient operating point, and the 0.1 µs timing slice had not ended when signoff gave up on the run at the bench's limit of 50 minutes. The previous DTC at ff had also needed the transient operating point, but got through the slice in 147 s. At tt the same deck met both rows in that run, at 6.1 ppm and 73.3 ps.

Neither stop is a lock failure, but neither run gives a figure, so both rows stay open at ss and ff. The next steps are a DC path that makes the operating point converge at ff (the DTC and divider hold dynamic nodes that only a preset defines), and bridge timing in the deck that keeps ngspice from cutting a step back across an event sent to Icarus.

Attempt 4: the extracted divider and a bounded transient operating point
------------------------------------------------------------------------

The divider cells and the retiming flop were drawn, and the loop deck took their extracted netlists. In the clean-clone ``signoff run`` of commit 7d23aaf the ss run got through its whole 1.5 µs with no time reversal and gave 67.48 ppm and 113.0 ps. The deck changed in its divider and retimer only, so the d_cosim event that had stopped the earlier run no longer fell where ngspice cut a step back; the bridge timing itself is unchanged, so this is not a fix of that hazard. At ff one preset run (band 10 at 0.95 V) failed gmin and source stepping and sat in ngspice's default 10 µs transient operating point until signoff gave up at 50 minutes. The same preset with the schematic divider converged by gmin stepping.

The bench's ``.spiceinit`` now bounds the transient operating point (``optran 1 1 1 1n 200n 0``). A bound of 2 ns was tried first and left the bias block still starting, so that preset read 957 to 972 MHz instead of 1015 MHz and the bench stopped because the frequency did not rise with vctrl. With 200 ns the preset read 1015.1 MHz, as the schematic divider did. ``signoff sim signoff/clamod.toml loop --corner ff`` then ran the whole loop and gave 8.15 ppm and 65.8 ps, and the clean-clone ``signoff run`` of commit c028531 gave the same figures at all three corners. tt and ss need no transient operating point, so their runs did not change.

So ``lock_frequency`` is met at every corner (14.78, 67.48 and 8.15 ppm at tt, ss and ff), and ``lock_phase`` at tt (88.4 ps) and ff (65.8 ps). At ss the phase error over the last 20 cycles is -82 ps on average, with fb early, and 58 ps peak to peak on top, so the worst is 113.0 ps.

The extracted divider moved the tt phase error from 73.3 to 88.4 ps. Its mean stayed at -56 to -57 ps, and the spread grew from 34 to 51 ps peak to peak. Fitting each cycle's error against its DTC delay shows why: the error grows with the DTC delay by 1.9% of that delay with the schematic divider and by 2.8% with the extracted one, and what is left after the fit is 23 to 24 ps peak to peak in both. The DTC gain is preset from the step between codes 0 and 255 and is not trimmed, because the sign-LMS logic is not built yet. The part that grew is the one that the trim is meant to remove. We have not separated how much of it is DTC gain and how much is ring pulling by the divider, which also follows the modulus.

Attempt 5: the Vgs/R bias, the corrected output buffer and the divider's power-up cycles
-----------------------------------------------------------------------------------------

The bias block's core became a Vgs/R loop (finding R16) and the output buffer's third stage got a weak pull-up (R18). A run of ``python3 -m clamod.bench loop --corner C`` with the new bias and the old buffer gave 13.39 ppm and 73.15 ps at tt and 53.57 ppm and 104.8 ps at ss, but 282.1 ppm and 50.2 ps at ff. At ff the operating point now left the divider in a state that sends short cycles first (fb at 5.9, 10.0 and 23.7 ns, the second after a 1 ns runt on div_clk), and the bench placed the reference from the first fb edge alone. The PFD held dn through the whole second cycle, vctrl fell to 0.05 V, and the loop had not recovered from the charge this left on the 18 pF capacitor by the end of the run.

Letting the reference follow fb through the start-up cycles, in the slice and in the loop run, made tt and ss worse in a clean-clone run (87.3 ppm and 115.9 ps at tt, 495.2 ppm and 223.6 ps at ss). At tt the slice's fb cycles were 19.15 ns long instead of about 19.9 ns, so vctrl had walked while the reference followed. That version was not kept. The bench now parks the reference in the slice as before and repeats the fb edges that end the slice's short power-up cycles, then runs the reference at its period from the edge that starts the first whole cycle. Where the slice shows no short cycle the reference is the same as before. Run outside signoff with this bench and the new buffer, tt gave 7.10 ppm and 83.6 ps and ff 10.36 ppm and 53.6 ps.

The first clean-clone run with this bench then stopped at ss on "time reversal in Icarus Shim VPI" at 352 and 752 ns, the hazard of attempt 3, which the changed output buffer had brought back. The d_cosim instance's output delay went from 10 ps to 300 ps, a kit flop's clock-to-output, which is longer than the largest time step (18.2 ps). In the clean-clone run of commit 2590fd9 the loop gave 9.43, 50.12 and 11.38 ppm and 83.8, 102.5 and 54.2 ps at tt, ss and ff. So ``lock_frequency`` is met at every corner and ``lock_phase`` at tt and ff. At ss the phase error over the last 20 cycles is -80.7 ps on average, with fb early, and 41.6 ps peak to peak on top.


Attempt 6: the PFD's matched outputs and every bistable node preset
-------------------------------------------------------------------

The PFD now makes each complement within 5 ps of its true signal, and the pump with the real PFD balances within 5 ps at every corner. The loop deck presets the retiming flop's and the BB flop's SR latches and the DTC's switched plates besides the PFD's latches, and the reference takes icode 3, the logic's reset table. Standalone runs (``python3 -m clamod.bench loop --corner C``) gave 12.7 ppm and 25.5 ps at tt and 24.2 ppm and 19.1 ps at ff, where the mean error over the last 20 cycles is now 5.8 and 4.4 ps. At ss the run ended 236 ppm off, with the phase error still swinging by up to ±100 ps.

With these presets the divider's first count at ss is long: 26 ns in the timing slice and 28 ns in the loop run. A first version of the slice rule, which skipped only short power-up cycles, placed the reference on that first edge and met the second fb edge 3.6 ns out (277 ppm). Counting a long first cycle as power-up too placed it on the second edge, but that edge comes about 2 ns earlier in the loop run than in the slice, where the parked reference lets dn pull vctrl down after the first edge, so the reference met it about 3 ns out (236 ppm). The same deck with the previous PFD gave 270 ppm and 93 ps, so the PFD change is not the cause; the clean-clone run of commit 2590fd9, with only the PFD preset, met 50.1 ppm at ss.

Two more ss runs left out the new presets of the retiming flop, the BB flop and the DTC plates (keeping the PFD's, now on f1, the mirror of r1, where the earlier deck had preset f2). Their timing slices opened with fb cycles of 17.7 ns, all counted as power-up, so the reference only started at 83 and 97 ns, and both runs, one with the matched PFD and one with the previous PFD, lost an fb edge pairing and gave no figure. So the start at ss is fragile with or without the new presets, and the run that met 50.1 ppm before differed from these in the PFD preset and icode 4 as well.

The loop then rings down over about a microsecond with a period near eight reference cycles, far slower than the model fitted at ss predicts. The next steps are a timing slice whose reference follows the first fb edge, so that the slice and the loop run see the same first cycle, and a look at the pump's extra branch on vctrl that the blocks bench found.

Attempt 7: the mirrored ring, the tracking path and the clean vctrl node
------------------------------------------------------------------------

The same bench on the design of commit 52249df (mirrored ring, tracking path preset, plain Vgs/R ivco, pump with the 1.4 MΩ sense resistor and the smaller replica capacitor, icode 2 from the reset table) gives 13.2, 66.3 and 187.4 ppm and 25.3, 62.4 and 37.1 ps at tt, ss and ff (``signoff sim signoff/clamod.toml loop --corner C``). ss now meets both rows and no longer rings: after the step its error falls from 139 ps without a change of sign. ff misses ``lock_frequency``. Its operating point falls back to the transient operating point, the fourth fb edge comes at 23.2 ns in the loop run against 28.1 ns in the slice that placed the reference, and the 5 ns down pulse pulls vctrl to 0.40 V. The loop works that charge off along its slow R·C1 tail and ends 187 ppm off. The start in lock of finding R35, which takes the slice out of the reference placement, is the next step and is not built.

Attempt 8: the deck started in lock, and the two-run form at ff
---------------------------------------------------------------

The loop deck starts from a state run of the feedback path, 30 ps after a div_clk edge, with every node of the ring, divider, retiming flop, DTC, monitor divider and output buffer preset, and vtrack moved until the state run's ring is within 50 ppm of the target. The reference answers the predicted fb edges until the MASH's codes reach the DTC and then runs at 20 ns. Standalone runs gave 22.7 ppm and 22.2 ps at tt and 27.0 ppm and 35.5 ps at ss (commit c8a738c). At ff the specification's two-run form serves: ten cycles of the whole deck counted the MASH's modulus in every cycle and fb moved 29.0 ps towards a reference started 50 ps late, and the settling run on stand-ins fitted at ff gave 14.8 ppm and 30.8 ps (commit 19fa244). The first five edges lay within 9.9, 16.8 and 41.4 ps. ``lock_frequency`` and ``lock_phase`` are met at every corner in these runs.
