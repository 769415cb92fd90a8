Jitter at the slow corner
=========================

The row ``jitter`` asks for at most 15 ps rms from 10 kHz to 25 MHz at N.F = 20.1 at ss after the DTC trim, and ``jitter_stretch`` for 12 ps. ngspice has no periodic noise analysis and its devices are silent in transient, so the figure is a model estimate from simulated sensitivities and device noise, built by ``clamod/jitter.py`` in the blocks bench (see the datasheet's jitter section for the method). It is not a noisy transient.

Attempt 1: the committed ring and bias
--------------------------------------

The blocks bench at ss (``signoff sim signoff/clamod.toml blocks --corner ss`` at commit 2c60822) gave 65.3 ps, four times the limit. The ring's own mirrors and V-to-I gave 57.59 ps of it and the bias block 30.55 ps, both from flicker noise that reaches every stage current alike. The ring stages' own devices gave 3.13 ps, the pump 1.64 ps, the filter resistor 0.80 ps and the DTC's quantization and INL 2.25 and 1.42 ps.

Referred to vctrl at 1 MHz, the loudest devices were the diode of the ring's y mirror (``xvco.xmny``, 1.55 µV/√Hz) and its mirror into s0 (``xvco.xmnym``), then the bias block's ivco mirror (``xbias.xmovco`` and ``xbias.xmno``, 4 by 2 µm each). The ring's y mirror is 2 by 0.5 µm a unit (two units in the diode, eight in the mirror), and the stage current follows its ratio directly. At about 250 MHz/V, each µV/√Hz at vctrl is 250 Hz/√Hz of frequency noise on the ring. The free-running phase noise at 1 MHz is −68.4 dBc/Hz from these mirrors against −94.3 dBc/Hz from the ring stages, and the loop, with its crossover near 2.5 MHz, removes little of it around the crossover, where most of the integral lies.

Because the result rests on referring these devices to vctrl, we checked that step on the y node in a scratch run outside the bench (plain ngspice on the same run folder's corner header and cells, ring and output buffer on their own bias block, band 2, vctrl and vtrack as in the estimate). A DC current of 0.2 µA drawn from the y node (whose diode carries 11.9 µA) moved the ring from 1007.9 to 1021.9 MHz, and 1 mV more on vctrl moved it by 0.258 MHz, so the node's current is worth 272 mV/µA at vctrl. AC runs at the 16 held points, weighted as the estimate weights them, give 275 mV/µA.

Nothing was changed in the circuits in this attempt. Two directions are open and neither was tried: larger mirror devices in the ring's current path and in the bias block's ivco output (flicker falls with gate area, so about 16 times the area gives about 12 dB), and a low-pass on the lines pb and nb between the mirrors and the stages, which the tracking path and the V-to-I's own bandwidth would have to allow.

The estimate does not hold the device noise of the DTC, the reference's kit inverter, the divider and the retiming flop, which the plan budgets at 3 ps with the reference and an unstated part of the DTC's 5 ps. They cannot bring the figure under 15 ps, since the two largest sources alone exceed it.

Attempt 2: mirrors sized and degenerated for noise
--------------------------------------------------

We changed only device sizes and added five resistors, and kept every mirror ratio, so the stage currents and the tuning stay where they were. The MOSFET count is unchanged. The changes were chosen in scratch runs of the estimate's own noise deck, with the ISF and block tables of attempt 1's run held and the new cells swapped in (about 5 s a run), and then checked in the benches.

.. list-table:: Device changes (W/L in µm, per unit)
   :header-rows: 1

   * - Devices
     - Before
     - After
   * - ``MPC``, ``MPF``, ``MPS``, ``MPQ`` (ivco mirror)
     - 2/2
     - 4/8
   * - ``MNY``, ``MNYM``, ``MNYQ`` (y mirror)
     - 2/0.5, sources on vss
     - 2/0.5, every unit on 12 µm of res_high_po (``RSY``, ``RSYM``, ``RSYQ``)
   * - ``MNRD``, ``MNRM`` (replica NMOS mirror)
     - 2/0.5
     - 2/4, each on 60 µm of res_high_po (``RSRD``, ``RSRM``)
   * - ``MPRD``, ``MPRM`` (replica PMOS mirror)
     - 2/2
     - 2/6
   * - ``MNS0``, ``MNM``, ``MNM2``, ``MNQ``, ``MNTA``, ``MNTB``
     - 8/1
     - 8/2
   * - ``xbias`` ``MNO``, ``MOCP``, ``MOOTA``, ``MOVCO``
     - 4/2
     - 8/8

Two things in the scratch runs set the approach. First, at the frequencies that count (half of the mirrors' variance lies above about 2 MHz) much of the noise is the channel's thermal noise, which does not fall with area. Sizing the y mirror up 16 times in area (8/2) cut its noise at 10 kHz by 10.7 dB but at 1 MHz by only 5 dB. Second, a larger gate area on y, s0 or q adds a pole in the tuning path. Source degeneration cuts both kinds of noise in a mirror by (1 + gm·R)², so the y mirror, whose diode was the loudest device, is degenerated and keeps its small gates. The replica and the ivco and bias output mirrors carry no tuning signal, so they are made long, and the 4/8 ivco mirror's gate load also filters the bias block's noise before it reaches the ring.

The y mirror first stood on 25 µm a unit (commit 81333c7, gm·R about 2.2 at ss). The blocks bench at ss gave 30.4 ps with it, but the oscillator bench at ss put ``kvco_ratio_low`` at 0.851 against 0.85 (0.898 before). The resistors lift y by their drop, and at low vctrl the P pair, whose drains sit on y, ran out of headroom. A DC sweep of the noise deck at ff, 1.71 V, 125 °C showed the slope of the stage current at vctrl = 0.35 V falling to 0.37 of its slope at vhold (1.07 before). With 12 µm a unit (commit 3beacff, 0.09 V across, gm·R about 1.1) the same sweep gives 1.02, and the bench's ratio is 0.871 at ss.

We did not build a low-pass. On pb and nb it would filter the tuning signal from vctrl exactly as it filters the mirrors' noise, so in the band that counts it only adds a pole to the loop. On the ivco line the resistor's own thermal noise is the problem. At the first held point of attempt 1, 1 V on the mirrors' gate line moved the current into n1 by 2.84 mA against 0.171 mA for 1 V on vctrl, so the bias block's 1.2 µV/√Hz at vctrl is about 70 nV/√Hz on that line at 1 MHz, and a 500 kΩ resistor alone gives 105 nV/√Hz. The longer ivco mirror lowers the line's corner without a resistor, because its gate load is larger and the diode's gm smaller.

The blocks bench at ss (``signoff sim signoff/clamod.toml blocks --corner ss`` at commit 3beacff, 13.5 minutes of CPU) gave 34.2 ps, against 65.3 ps before. The row is still missed.

.. list-table:: Jitter shares at ss, N.F = 20.1 (model: an estimate from simulated sensitivities and device noise)
   :header-rows: 1

   * - Source
     - Attempt 1 (ps)
     - Attempt 2 (ps)
   * - ring stages
     - 3.13
     - 3.08
   * - ring mirrors, V-to-I and replica
     - 57.59
     - 32.57
   * - bias block (of which the vref line)
     - 30.55 (0.25)
     - 9.57 (0.20)
   * - charge pump
     - 1.64
     - 1.67
   * - filter resistor
     - 0.80
     - 0.81
   * - DTC quantization and INL
     - 2.25, 1.42
     - 2.33, 1.46
   * - total
     - 65.3
     - 34.2

Referred to vctrl at 1 MHz the loudest devices are now the y mirror's diode ``xvco.xmny`` (0.67 µV/√Hz, from 1.55), its mirror into s0 ``xvco.xmnym`` (0.34), the s0 diode ``xvco.xmns0`` (0.32), ``xvco.xmpf`` (0.31) and the nb diode ``xvco.xmnb`` (0.31). About twenty devices in the y, s0, pb, nb and tracking lines give 0.1 to 0.4 µV/√Hz each, so no single change is left that would halve the figure.

The sizes cost some speed in the tuning path. In the noise deck at ss the phase of the stage current against vctrl at 2.5 MHz, the loop's crossover, went from −1.9° to −4.0° (and at 10 MHz from −8° to −16°). The blocks bench's loop model uses a static Kvco, so its phase margin row does not see this. Taken as it is, it lowers the margin of 72.6° at ss by about 2°.

Every row of the oscillator, bias and track benches that was met at tt, ss and ff is still met (the oscillator at commit 3beacff, the bias and track benches at commit 81333c7, whose bias and track cells are the same), and the blocks bench at tt and ss meets its bandwidth (2.17 to 3.14 MHz), phase margin (72.1° at tt, 72.6° at ss), cold start (17.8 and 18.6 µs) and drift rows. The least Kvco ratio fell from 0.918, 0.898 and 0.937 to 0.906, 0.871 and 0.930 at tt, ss and ff, and ``kvco_spread_high``, already missed at tt and ff, moved from 0.292 and 0.323 to 0.295 and 0.324 per volt. The oscillator bench at ff, 1.71 V, 125 °C, a crossing outside CI, now misses ``kvco_spread_high`` (0.279 per volt against 0.275, 0.272 at commit 48292ad). It is listed in ``signoff/pending``.

Pushing the same way further gains little. A scratch run on the 25 µm version that added longer s0 and q mirrors (8/3 and 8/4), wider tracking PMOS (48/1), a 2.5/0.75 y mirror on 30 µm resistors and 5/1 starvers gave 27.3 ps, with the tuning path at −8.6° at 2.5 MHz and y higher still. The rest of the gap needs a different current plan rather than larger devices. Each mirror's noise is large against its current because the s0 current (34 µA at ss) is the difference of larger ones (82 µA from ``MPS`` against 48 µA into ``MNYM``), and the V-to-I moves only 3.7 µA/V at y, which the y to s0 ratio of 4 then multiplies together with the y mirror's own noise. A V-to-I with more Gm and a smaller y to s0 ratio, or larger mirror currents, would lower the referred noise of every device at once.

Outcome of attempt 2: reverted. In the clean-clone CI run of commit c946a40, which carried this sizing, the ff operating point settled with the ring's mirrors starved (ivco at 0.82 to 0.91 V against 0.42 to 0.44 V, s0 at 0.15 to 0.18 V against 0.83 to 0.85 V) in two places: the loop bench's second state run, whose ring then never started, and the output buffer bench, whose rows at ff gave no figure. A ring bias with a second stable point where the ring stops is a start-up hazard, and there was no time to give it a start-up path and rerun every bench, so the sizing was taken out and the committed ring and bias are those of attempt 1 again (65.3 ps). A next attempt has to show that the ring starts from every corner's operating point, for example with a start-up device on the ivco line like the bias block's own, before its noise figure counts.
