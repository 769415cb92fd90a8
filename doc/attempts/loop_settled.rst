Settled loop and repeatable start
=================================

The loop bench judges how settled the last 50 reference cycles of its run are. ``loop_settled_frequency`` holds the ring's mean frequency over the last two windows of ten cycles to within 20 ppm of each other, and ``loop_settled_phase`` the mean phase error of the first and last ten of those cycles to 20 ps. ``loop_start_repeat`` holds the first 13 phase errors of two ss runs started from different divider states to within 5 ps of each other. Each run below is ``signoff sim signoff/clamod.toml loop --corner ss`` on the schematic netlists with the extracted divider and retiming flop.

Attempt 1: the windows as first built
-------------------------------------

The clean-clone CI runs of commits 4653e21 and 843d9ab gave 81.7 ppm at ss, 29.7 ppm at tt and 27.6 ppm at ff (settling run), with the settled phase met at every corner (12.9 to 15.3 ps) and the start repeat at 6.16 ps. Sliding the ten-cycle window one cycle at a time over the last 60 cycles of the ss run read anywhere from −80 to +57 ppm from one window to the next, with vctrl's mean steady to 1 mV, so the loop was not ringing. The phase error dithered by 16 ps rms and carried a gain error of 2.2 to 3.3% against the delay each edge needed.

Attempt 2: the DTC started at rest, its step taken over the codes used
----------------------------------------------------------------------

Scratch runs found that the gain error came from the DTC's floating plates, which the state and preset decks left at about −0.6 V and which crept back during the run (see the failure notes). The decks now start every plate and loaded node of the DTC at 0 V, and the preset run takes the step over codes 0 to 2g, the codes the channel uses, in place of 0 to 255. In the ss run of commit 95ed21b the DTC's delay followed its code within 1.9 ps rms over 64 of the last 67 edges (fitted against the MASH's codes for the run's gain word of 11923), and the gain error fell to 0.7%. Yet the phase error still dithered by 13.7 ps rms, ``loop_settled_frequency`` read 94.4 ppm (−51.5 and +42.9 ppm over the two windows), ``loop_start_repeat`` 5.39 ps and ``loop_settled_phase`` 13.7 ps. The lock rows read 7.7 ppm and 37.7 ps.

What is left is the code's own quantization. At ss the DTC step is 21.4 ps, and the first-order error feedback on the code moves the quantization error to high frequencies, where it reaches the PFD as a dither of about one step each way (8.7 ps rms for white quantization error). The pump answers each cycle's error, and the ring's phase over a window of ten cycles (200 ns) moves by a few picoseconds with the pattern, which is 20 to 50 ppm of frequency. The 20 ppm limit was set at a fifth of ``lock_frequency`` to catch a loop that still rings, as the review's ss run did at 236 ppm, and it sits inside this dither at ss. A finer DTC step at ss would need more than 8 bits or a smaller full scale, which ``dtc_range`` at ff does not allow, so no third attempt was made in the time. The row stays pending with its best figure.

Attempt 3: the DTC with series resistors
----------------------------------------

The DTC's switch groups now have poly resistors in series (commit 14b147f, for its linearity when hot), and its INL over the codes the channel uses fell to 1.52 ps at tt. The tt run of commit c32e9b4 (the ring before its noise sizing, DTC started at rest) gave ``loop_settled_frequency`` 3.7 ppm (−1.3 and +2.4 ppm over the two windows), ``loop_settled_phase`` 14.3 ps, the lock rows 17.2 ppm and 16.2 ps, a start error of 21.9 ps and ``model_agreement`` 10.7%, so every loop row at tt is met there. The DTC step at tt is 13.9 ps, against 21.4 ps at ss. In the clean-clone CI run of commit c946a40, which also carries the ring's noise sizing (its mirrors longer and degenerated, for the jitter row), tt read 61.8 ppm (−37.1 and +24.7 ppm over the two windows) with the lock rows at 12.7 ppm and 19.5 ps, a settled phase of 14.3 ps and ``model_agreement`` 9.4%, and ss read 81.4 ppm, a start repeat of 6.16 ps and a settled phase of 14.9 ps, with the model comparison refused at edge 6 (−32.4 ps). The ff bench stopped at its second state run in that run (see the failure notes). So the tt figure of 3.7 ppm did not hold with the resized ring; whether the ring's slower tuning path (its stage current lags vctrl by 4.0° at 2.5 MHz at ss, against 1.9° before) or the dither alone moves the windows was not worked out. The row stays pending with three attempts.
