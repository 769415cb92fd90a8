Transistor loop at the slow and fast corners
============================================

The loop bench closes the whole transistor loop at N.F = 20.1 from preset band, icode, bleed, vctrl and DTC gain, with a 300 ps step of the reference early in the 1.5 µs run. The rows ``lock_frequency`` and ``lock_phase`` hold its last 50 and 20 reference cycles to 100 ppm and 100 ps at every corner. Every run below is ``python3 -m clamod.bench loop --corner C --out FOLDER`` on the schematic netlists, which builds the same deck as the command bench under ``signoff run``.

Attempt 1: the first transistor loop
------------------------------------

With the first oscillator, whose off band capacitors left their plates floating, and with ngspice not yet in the HSPICE mode that signoff uses for its own decks, the ss run gave 218.8 ppm and 265.4 ps, and the tt run 110.9 ppm and 135.6 ps. The phase error was still creeping towards zero when the run ended. The oscillator ran about 0.45% faster in the loop than in the bench's short preset runs, because its floating plates drifted over hundreds of nanoseconds, so vctrl had to move about 20 mV on the 18 pF capacitor and left a slow tail.

Attempt 2: plates held and ngspice in HSPICE mode
-------------------------------------------------

The band switches were moved to the ring side of their capacitors, so that no plate floats, and the bench now writes signoff's own ngspice options. At tt the loop settled within about 0.3 µs to 15.1 ppm and 71.6 ps. At ss it gave 58.1 ppm and 107.2 ps, so ``lock_phase`` is still missed there by 7 ps. FF_RESULT

The remaining error at both corners is mostly a static offset with fb early (about 55 ps at tt and 100 ps at ss), with the fractional residue of about 20 ps peak to peak on top. Its cause is not found yet. The pump's net charge over a locked cycle accounts for about 6 ps and the PFD's balance point for 8 to 12 ps. The bleed DAC, preset to zero in these runs, spans only 60 ps and cannot take the whole offset at ss.
