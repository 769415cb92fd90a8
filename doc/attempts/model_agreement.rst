Model against the transistor loop
=================================

The loop bench applies a 300 ps step to the reference 5.5 cycles after the loop deck's reference starts, measures the step from the reference edges of its own run, fits the model at the same corner from what the step needs (the pump by icode and vctrl's admittance from the blocks bench's decks, the band's curve, the DTC step and delay and the retiming delay from the loop's own preset runs), runs the model on the same step from lock, and prints ``model_error_pct``: the largest difference between the two phase-error responses, each taken from its settled value over the last 20 cycles, cycle by cycle over the run, as a share of the step. The limit is 20%.

Attempt 1: the model from lock against the whole transistor response
--------------------------------------------------------------------

Runs of ``python3 -m clamod.bench loop --corner C`` with the matched PFD outputs, before the step was read from the reference edges (the step was then the jump of the phase error itself), gave 158.6% at tt (icode 4), 134 to 148% at ss and 57.2% at ff (icode 4). With the step read from the reference edges, ss gave 145.4% (icode 3).

Two things make up the difference, and the bench does not separate them. First, the transistor loop has not settled from its start when the step comes: at ss the divider's first count is long and the phase error swings by ±450 ps for about a microsecond, which the model, started in lock, does not have. Second, where the start is quiet the transistor loop is slower than the model: at ff the transistor error after the step fell 357, 347, 262, 175, 169 ps over the first cycles where the model fell 294, 176, 91, 39, 7 ps. The blocks bench finds that vctrl's admittance with the pump and the oscillator on it does not fit R, C1 and C2 (about 16 µS more with hold off, and a resonance near 8 to 12 MHz), which the model leaves out, and we expect that to account for much of the slower response, but it has not been shown.

The next attempts are to step later in the run, after the start has settled, which costs run time that ff cannot spare under 30 minutes, or to start the model from the deck's measured state at the step, and to fit the vctrl node with the pump's extra branch.

Attempt 2: the loop started in lock, the step at edge 10
--------------------------------------------------------

The loop deck now starts from a state run of its feedback path, and the reference answers the deck's own first fb edges, so the loop is in lock when the step comes at div_clk edge 10. The bench refuses the comparison unless edges 6 to 9 lie within ±30 ps. In standalone runs (tt and ss at commit c8a738c, ff's settling run at commit 19fa244) the four edges before the step lay within 13.5, 29.6 and 20.4 ps, and the model met the transistor response within 11.5% at tt, 19.4% at ss and 10.1% at ff. The earlier gap was the start transient, not the model: vctrl's admittance now fits R, C1 and C2 within 1.72 to 1.82% (blocks bench, R27), so it explains little of what was left, and the row is met at every corner in these runs. The margin at ss is small (19.4% against 20%).

The clean-clone CI run of commit 4653e21, whose PFD carries the dummy loads that R41 retuned for fb from the DTC, gave 22.5% at ff. The model takes the PFD's reset pulse and skew from the blocks bench's own PFD deck, so the retuned loads should reach it too; why the ff settling run moved from 10.1 to 22.5% was not worked out before this record was written. The row stays pending at ff.

Attempt 3: the DTC started at rest
----------------------------------

With the DTC's plates started at 0 V and its step taken over the codes the channel uses (commit 95ed21b, see the record on the settled loop), the ss run refused the comparison, because edge 7 before the step read −35.9 ps against ±30 ps. The four cycles before the step now carry the code's quantization dither of about one DTC step each way (21.4 ps at ss) around a static offset of about −15 ps, so at ss they can reach the refusal limit whatever the model does. The row stays pending at ss and ff; tt was refused for the same reason in a standalone run of commit c537fdd.

The tt run of commit c32e9b4, with the DTC's series resistors and the DTC started at rest, kept edges 6 to 9 within 19.1 ps and met the row with 10.7%.
