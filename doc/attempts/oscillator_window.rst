Oscillator window, reach and Kvco ratios
========================================

The oscillator bench feeds each ring's ivco from its own bias block, steps vctrl from 0.4 to 1.3 V in 0.1 V levels of 12 ns, and reads each level 5 ns after its step. It prints the least reach of a band in use from vhold, each way, against the need (half the step to the next band, one 128-cycle count of 6.25 MHz and 3% of drift), the Kvco ratios over the occupied range and the least ratio over the window, all against Kvco at vhold. The targets are a reach margin of at least 0, ratios of 0.8 to 1.25 over the occupied range, at least 0.6 over the window, and 2% to spare at each end of 900 to 1100 MHz, at tt, ss, ff and the crossings (ss, 1.71 V, −40 °C; ff, 1.71 V, 125 °C). Every run below is ``signoff sim signoff/clamod.toml oscillator --corner C`` (with ``--at`` for the crossings) on the schematic netlists.

The committed oscillator
------------------------

The V-to-I is an nfet_01v8 (W 8, L 0.5) with 12 kΩ of res_high_po in its source. It is off at the bottom of the window where its threshold is high. The bench as committed gave a reach margin of −0.77% at tt and −0.47% at ss, and least Kvco ratios over the occupied range of 0.133 at tt and 0.308 at ss. The new post script on the old bench's waveforms (ideal 10 µA ivco) gave a high-end margin of only 1.37% at ss, 1.71 V, −40 °C.

Attempt 1: a native V-to-I device
---------------------------------

With the vctrl device a native nfet_03v3_nvt, a PMOS level shift on ivco and the ring's fixed share halved, every target was met at all five corners and crossings (reach margin 1.30 to 4.36%, ratios 0.88 to 1.20, floor at least 0.81, high-end margin at least 5.4%). The specification allows only nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po, so this was dropped.

Attempts 2 to 4: two V-to-I paths with the allowed devices
----------------------------------------------------------

At 1.71 V both ends of the window lie about 0.41 V from a rail, less than either device's threshold, so the bottom of the window can only reach the ring through a PMOS gate and the top only through an NMOS gate. A PMOS source follower (W 40, L 0.5, body on source) lifts vctrl into an nfet_01v8 with its own degeneration for the bottom, and a second nfet_01v8 driven straight from vctrl covers the top.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Sizes
     - Corner
     - High-end margin (%)
     - Reach margin (%)
     - Ratio min / max
     - Floor
   * - 2
     - follower load 1500 µm of res_high_po, bottom device W 100 with L 120 µm degeneration, top W 40 with L 100 µm
     - tt
     - 42.3
     - +2.61
     - 0.865 / 1.038
     - 0.465
   * - 2
     -
     - ss, 1.71 V, −40 °C
     - 1.44
     - −2.18
     - 0.267 / 1.033
     - 0.261
   * - 3
     - bottom degeneration L 80, top L 120
     - ss, 1.71 V, −40 °C
     - 6.45
     - −2.30
     - 0.391 / 1.019
     - 0.360
   * - 4
     - follower load L 200 (about 10 µA), bottom device W 20, top degeneration L 80
     - tt
     - 55.6
     - +2.59
     - 0.636 / 1.106
     - 0.568
   * - 4
     -
     - ss
     - 19.4
     - +4.85
     - 0.792 / 1.108
     - 0.586
   * - 4
     -
     - ff
     - 132.1
     - +2.64
     - 0.624 / 1.104
     - 0.590
   * - 4
     -
     - ss, 1.71 V, −40 °C
     - 10.1
     - +0.68
     - 0.875 / 1.359
     - 0.847
   * - 4
     -
     - ff, 1.71 V, 125 °C
     - 83.9
     - +9.04
     - 0.917 / 1.094
     - 0.547

In attempts 2 and 3 only the follower's 1.3 µA pulled its output up into about 0.5 pF, so it lagged each 12 ns level by tens of nanoseconds (in the loop this would be a pole near 1 MHz). Attempt 4 meets range, overlap and reach everywhere, but Kvco falls to 0.55 to 0.64 of its vhold value over 1.1 to 1.3 V, where the follower has clipped and the top path alone is too weak, and the two paths overlap at ss, −40 °C near 0.65 V to give a ratio of 1.36. A stronger top path (degeneration near L 60) is the next step and is untested.

Attempt 4 was not taken into the design for this landing, because it changes the tuning gain that every transistor loop run and model fit rests on, and there was no time left to run the loop at the three corners on it. The committed oscillator keeps the single nfet_01v8 V-to-I, and the rows stay open.

Attempt 5: a mirrored ring with a min and max V-to-I and a tracking path
-------------------------------------------------------------------------

Every stage current is now a mirror of a centre share (a copy of the bias block's Vgs/R current) and a tuning share. The V-to-I is two degenerated pairs: the N pair takes the larger of vctrl and vref and the P pair the smaller, so that their hand-over is set by vref alone (0.40 of vdd), and a replica driven from vhold is subtracted, so the tuning share is zero at vhold. The tracking path's scale multiplies the summed current. The bench reads each 16 ns level over its last 8 ns, because the V-to-I and its replica take about 8 ns to settle.

.. list-table:: Oscillator bench at commit 48292ad, schematic, tracking path parked
   :header-rows: 1

   * - Condition
     - Reach margin (%)
     - Kvco ratio over the occupied range
     - Kvco floor in the window
     - Margins below 900 and above 1100 MHz (%)
   * - tt
     - 3.28
     - 0.918 to 1.006
     - 0.901
     - 52.0, 46.2
   * - ss
     - 2.58
     - 0.898 to 1.125
     - 0.871
     - 56.2, 20.7
   * - ff
     - 3.91
     - 0.937 to 1.000
     - 0.914
     - 41.7, 88.1
   * - ss, 1.71 V, −40 °C
     - 1.71
     - 0.918 to 1.139
     - 0.906
     - 64.2, 12.1
   * - ff, 1.71 V, 125 °C
     - 4.51
     - 0.894 to 1.040
     - 0.832
     - 29.2, 71.9

Every row of the window is met at every corner and crossing, with the narrower 0.85 to 1.18 ratio band. This attempt was taken into the design, and the loop runs at tt and ss on it meet the lock rows. What it leaves is Kvco/f at vhold, 0.277 to 0.292 per volt at tt and 0.305 to 0.323 at ff against the plan's 0.225 to 0.275, because the pairs' Gm moves against the centre current from corner to corner.
