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
