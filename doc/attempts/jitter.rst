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
