"""Short preset runs at the bench's corner: band, vctrl, vtrack and DTC step for the loop deck."""

import numpy as np

from clamod import loopdeck, waveform
from clamod.runs import BenchError, log, run_ngspice

PRESET_VCTRL = 0.85
TUNING_OFFSETS = (-0.1, 0.0, 0.1)
TRACK_OFFSETS = (-0.1, 0.0, 0.1)
TRACK_REACH = 0.3
WINDOW = (0.4, 1.3)


class PresetRuns:
    """Oscillator frequency at one band, vctrl and vtrack, each from its own short run, kept once
    measured. vhold is the bias block's, read from the first run, and vctrl and vtrack default to it."""

    def __init__(self, directory, files, vdd, max_step, vco_kick):
        self.directory = directory
        self.vco_kick = vco_kick
        self.files = files
        self.vdd = vdd
        self.max_step = max_step
        self.frequencies = {}
        self.dtc_steps = {}
        self.dtc_bases = []
        self.retime_delays = []
        self.vhold = None
        self.bias_hint = ()
        self.seconds = 0.0

    def frequency(self, band, vctrl=None, with_dtc=False, vtrack=None, dtc_code=255):
        vctrl = self._level(vctrl)
        vtrack = self._level(vtrack)
        key = (band, round(vctrl, 4), round(vtrack, 4))
        if key in self.frequencies and not with_dtc:
            return self.frequencies[key]
        label = f"band{band}_{vctrl:.3f}_{vtrack:.3f}" + ("" if dtc_code == 255 else f"_code{dtc_code}")
        # with the DTCs: the second div_clk edge and its answers at code 255 must fall inside
        # the run at the slowest preset (about 660 MHz at ss, 30 ns a count of 20, 8.3 ns of DTC)
        run_time = 80e-9 if with_dtc else 20e-9
        deck = self.directory / f"preset_{label}.sp"
        deck.write_text(loopdeck.preset_deck(self.files, self.vdd, [(label, band, vctrl, vtrack)],
                                             f"clamod loop preset, band {band} at {vctrl:.3f} V, "
                                             f"vtrack {vtrack:.3f} V",
                                             run_time=run_time, max_step=self.max_step,
                                             vco_kick=self.vco_kick, high_code=dtc_code,
                                             bias_hint=self.bias_hint))
        self.seconds += run_ngspice(deck, self.directory, f"preset_{label}")
        data = waveform.read_raw(self.directory / f"preset_{label}.raw")
        timebase = waveform.vector(data, "time")
        half, hysteresis = self.vdd / 2, 0.2 * self.vdd

        def edges(name):
            return waveform.crossings(timebase, waveform.vector(data, name), half, True, hysteresis)

        if self.vhold is None:
            self.vhold = float(np.median(waveform.vector(data, "v(vhold)")))
        self.frequencies[key] = waveform.mean_frequency(edges("v(vco_out)"), 8e-9, timebase[-1])
        if not self.bias_hint:
            self.bias_hint = tuple((node, float(waveform.vector(data, f"v({node})")[-1]))
                                   for node in loopdeck.BIAS_HINT_NODES)
        if with_dtc:
            low, high = edges("v(fb_low)"), edges("v(fb_high)")
            vco = edges("v(vco_out)")
            divided = edges("v(div_clk)")
            for edge, low_edge, high_edge in dtc_pairs(divided, low, high, timebase[-1]):
                self.dtc_steps.setdefault(dtc_code, []).append((high_edge - low_edge) / dtc_code)
                self.dtc_bases.append(low_edge - edge)
            for edge in divided:
                before = vco[vco < edge]
                if before.size:
                    self.retime_delays.append(edge - before[-1])
        return self.frequencies[key]

    def _level(self, value):
        if value is not None:
            return float(value)
        return PRESET_VCTRL if self.vhold is None else self.vhold


def used_codes(step, target_hz):
    """The top DTC code that the channel's MASH asks for, two VCO periods in steps."""
    return int(min(255, max(1, round(2 / target_hz / step))))


def _median_step(runs, code):
    steps = runs.dtc_steps.get(code, [])
    if not steps:
        raise BenchError(f"the preset run with the DTC at code {code} gave no DTC delay")
    step = float(np.median(steps))
    if step <= 0:
        raise BenchError(f"DTC delay falls with code ({step * 1e12:.2f} ps a code up to {code})")
    return step


def dtc_pairs(divided, low, high, stop):
    """(div_clk edge, code-0 fb edge, code-255 fb edge) for each div_clk edge after the first whose
    two DTCs both answer it before the next one. A short power-up pulse that the slower DTC swallows
    would otherwise be paired with the next pulse's edge. The first div_clk edge is not judged:
    the DTCs start from rest, and at ss the code-97 DTC answered an edge 6.7 ns into the run
    667 ps early, which read the step as 17.2 ps a code where the later edge gave 20.6."""
    pairs = []
    for index, edge in enumerate(divided):
        if index == 0:
            continue
        following = divided[index + 1] if index + 1 < len(divided) else stop
        after_low = low[(low > edge) & (low < following)]
        after_high = high[(high > edge) & (high < following)]
        if after_low.size and after_high.size:
            pairs.append((edge, after_low[0], after_high[0]))
    return pairs


def _line_through(points, target, name):
    """x where the straight line through (x, f) points meets target, from its end segment outside."""
    xs = np.array([x for x, _ in points])
    fs = np.array([f for _, f in points])
    if np.any(np.diff(fs) <= 0):
        raise BenchError(f"oscillator frequency does not rise with {name} in the preset band")
    if fs[0] <= target <= fs[-1]:
        return float(np.interp(target, fs, xs)), (fs[-1] - fs[0]) / (xs[-1] - xs[0])
    anchor = 0 if target < fs[0] else -1
    gain = (fs[-1] - fs[0]) / (xs[-1] - xs[0])
    return float(xs[anchor] + (target - fs[anchor]) / gain), gain


def measure_presets(directory, files, setup, vdd, band=None, vctrl=None, step=None, runs=None):
    """Band nearest the target with vctrl and vtrack at vhold (a binary search, as the sequencer
    does with both parked), then the vtrack that holds the target with vctrl at vhold, which is
    where the tracking path leaves a locked loop, and the DTC step, each unless given. A given
    vctrl keeps vtrack at vhold. runs keeps what was measured.

    Returns band, vctrl, vtrack and the DTC step."""
    if runs is None:
        runs = PresetRuns(directory, files, vdd, setup.max_step, setup.vco_kick)
    target = setup.target_hz
    runs.frequency(8 if band is None else band, with_dtc=True)
    if step is None:
        step = _median_step(runs, 255)
        used = used_codes(step, target)
        runs.frequency(8 if band is None else band, with_dtc=True, dtc_code=used)
        full, step = step, _median_step(runs, used)
        log(f"DTC step {step * 1e12:.3f} ps over codes 0 to {used}, the codes the channel uses, "
            f"from {len(runs.dtc_steps[used])} edges ({full * 1e12:.3f} ps over 0 to 255)")
    vhold = runs.vhold
    if not WINDOW[0] < vhold < WINDOW[1]:
        raise BenchError(f"vhold of {vhold:.3f} V lies outside the control window")
    if band is not None and vctrl is not None:
        return band, vctrl, vhold, step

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
        return band, vctrl, vhold, step
    points = [(vhold + offset, runs.frequency(band, vtrack=vhold + offset)) for offset in TRACK_OFFSETS]
    vtrack, track_gain = _line_through(points, target, "vtrack")
    if abs(vtrack - vhold) > TRACK_REACH:
        raise BenchError(f"band {band} needs vtrack {vtrack - vhold:+.3f} V from vhold, beyond the tracking range")
    measured = ", ".join(f"{key[0]}@{key[1]:.3f}/{key[2]:.3f}V {value / 1e6:.1f}"
                         for key, value in sorted(runs.frequencies.items()))
    log(f"preset runs took {runs.seconds:.0f} s: {measured} MHz (band@vctrl/vtrack)")
    log(f"preset band {band}, vctrl at vhold {vhold:.4f} V, vtrack {vtrack:.4f} V "
        f"({track_gain / 1e6:.0f} MHz/V there), DTC step {step * 1e12:.2f} ps")
    return band, vhold, vtrack, step


def tuning_points(vhold):
    """vctrl levels of the curve that the model comparison takes, around vhold."""
    return tuple(vhold + offset for offset in TUNING_OFFSETS)
