"""Short preset runs at the bench's corner: band, vctrl and DTC step for the loop deck."""

import numpy as np

from clamod import loopdeck, waveform
from clamod.runs import BenchError, log, run_ngspice

PRESET_VCTRL = 0.85
TUNING_POINTS = (0.75, PRESET_VCTRL, 0.95)


class PresetRuns:
    """Oscillator frequency at one band and vctrl, each from its own short run, kept once measured."""

    def __init__(self, directory, files, vdd, max_step, vco_kick):
        self.directory = directory
        self.vco_kick = vco_kick
        self.files = files
        self.vdd = vdd
        self.max_step = max_step
        self.frequencies = {}
        self.dtc_steps = []
        self.dtc_bases = []
        self.retime_delays = []
        self.seconds = 0.0

    def frequency(self, band, vctrl=PRESET_VCTRL, with_dtc=False):
        key = (band, round(vctrl, 4))
        if key in self.frequencies and not with_dtc:
            return self.frequencies[key]
        label = f"band{band}_{vctrl:.3f}"
        run_time = 45e-9 if with_dtc else 20e-9
        deck = self.directory / f"preset_{label}.sp"
        deck.write_text(loopdeck.preset_deck(self.files, self.vdd, [(label, band, vctrl)],
                                             f"clamod loop preset, band {band} at {vctrl:.3f} V",
                                             run_time=run_time, max_step=self.max_step,
                                             vco_kick=self.vco_kick))
        self.seconds += run_ngspice(deck, self.directory, f"preset_{label}")
        data = waveform.read_raw(self.directory / f"preset_{label}.raw")
        timebase = waveform.vector(data, "time")
        half, hysteresis = self.vdd / 2, 0.2 * self.vdd

        def edges(name):
            return waveform.crossings(timebase, waveform.vector(data, name), half, True, hysteresis)

        self.frequencies[key] = waveform.mean_frequency(edges("v(vco_out)"), 8e-9, timebase[-1])
        if with_dtc:
            low, high = edges("v(fb_low)"), edges("v(fb_high)")
            vco = edges("v(vco_out)")
            for edge in edges("v(div_clk)"):
                after_low, after_high = low[low > edge], high[high > edge]
                if after_low.size and after_high.size:
                    self.dtc_steps.append((after_high[0] - after_low[0]) / 255)
                    self.dtc_bases.append(after_low[0] - edge)
                before = vco[vco < edge]
                if before.size:
                    self.retime_delays.append(edge - before[-1])
        return self.frequencies[key]


def measure_presets(directory, files, setup, vdd, band=None, vctrl=None, step=None, runs=None):
    """Band nearest the target at 0.85 V (a binary search, as the sequencer does), vctrl for the
    target in that band, and the DTC step, each unless given. runs keeps what was measured."""
    if runs is None:
        runs = PresetRuns(directory, files, vdd, setup.max_step, setup.vco_kick)
    target = setup.target_hz
    if step is None:
        runs.frequency(8 if band is None else band, with_dtc=True)
        if not runs.dtc_steps:
            raise BenchError("the preset run gave no DTC delay")
        step = float(np.median(runs.dtc_steps))
        if step <= 0:
            raise BenchError(f"DTC delay falls with code ({step * 1e12:.2f} ps a code)")
        log(f"DTC step {step * 1e12:.3f} ps from {len(runs.dtc_steps)} edges")
    if band is not None and vctrl is not None:
        return band, vctrl, step

    # band 0 is the fastest: find the last band still at or above the target
    if band is not None:
        low = high = band
    else:
        low, high = 0, 15
    while low < high:
        middle = (low + high + 1) // 2
        if runs.frequency(middle) >= target:
            low = middle
        else:
            high = middle - 1
    if band is None:
        candidates = [band for band in (low, low + 1) if band <= 15]
        band = min(candidates, key=lambda band: abs(runs.frequency(band) - target))

    if vctrl is not None:
        return band, vctrl, step
    points = sorted((voltage, runs.frequency(band, voltage)) for voltage in TUNING_POINTS)
    voltages = np.array([voltage for voltage, _ in points])
    tuned = np.array([frequency for _, frequency in points])
    if np.any(np.diff(tuned) <= 0):
        raise BenchError("oscillator frequency does not rise with vctrl in the preset band")
    gain = (tuned[-1] - tuned[0]) / (voltages[-1] - voltages[0])
    if tuned[0] <= target <= tuned[-1]:
        vctrl = float(np.interp(target, tuned, voltages))
    else:
        anchor = 0 if target < tuned[0] else -1
        vctrl = float(voltages[anchor] + (target - tuned[anchor]) / gain)
    if not 0.4 <= vctrl <= 1.3:
        raise BenchError(f"band {band} needs vctrl = {vctrl:.3f} V, outside the control window")
    measured = ", ".join(f"{key[0]}@{key[1]:.2f}V {value / 1e6:.1f}" for key, value in sorted(runs.frequencies.items()))
    log(f"preset runs took {runs.seconds:.0f} s: {measured} MHz")
    log(f"preset band {band}, Kvco {gain / 1e6:.0f} MHz/V, vctrl {vctrl:.4f} V, DTC step {step * 1e12:.2f} ps")
    return band, vctrl, step
