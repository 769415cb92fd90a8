"""Oscillator tuning curves from the oscillator bench's transient output."""

import sys

import numpy as np

BANDS = 16
LOCK_MHZ = 1005.0
HOLD_V = 0.85


class TuningError(ValueError):
    pass


# wrdata reader

def read_wrdata(path):
    """Return {name: array} from an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise TuningError(f"cannot read {path}: {error}") from error
    if not header or rows.size == 0:
        raise TuningError(f"{path} holds no data")
    if rows.shape[1] != len(header):
        raise TuningError(f"{path}: {len(header)} names but {rows.shape[1]} columns")
    return {name: rows[:, column] for column, name in enumerate(header)}


# edges and averages

def rising_crossings(time, value, level):
    """Times where value rises through level, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    below = value[:-1] < level
    above = value[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(time, value, start, stop, level, least_cycles=5):
    """Mean frequency over whole cycles between start and stop, from interpolated rising crossings."""
    edges = rising_crossings(time, value, level)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < least_cycles + 1:
        raise TuningError(f"only {len(edges)} rising edges between {start:.3e} and {stop:.3e} s")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def mean_over(time, value, start, stop):
    """Time average of a piecewise-linear waveform between start and stop."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise TuningError(f"window {start:.3e} to {stop:.3e} s lies outside the run")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    samples = np.interp(grid, time, value)
    return np.trapezoid(samples, grid) / (stop - start)


# staircase steps

def plateaus(time, stair, settle):
    """(start, stop, level) of every flat step of the staircase, each start moved on by settle."""
    time = np.asarray(time, dtype=float)
    stair = np.asarray(stair, dtype=float)
    moving = np.abs(np.diff(stair)) > 1e-6
    steps = []
    begin = 0
    for index in range(len(moving) + 1):
        if index == len(moving) or moving[index]:
            if index > begin:
                steps.append((time[begin] + settle, time[index], float(stair[begin])))
            begin = index + 1
    steps = [step for step in steps if step[1] - step[0] > 0]
    if not steps:
        raise TuningError("the control staircase has no flat steps")
    return steps


# curve figures

def span_pct(curve):
    """Tuning span of one band as a share of its centre."""
    low, high = min(curve), max(curve)
    return 100.0 * (high - low) / (0.5 * (high + low))


def overlaps_pct(curves):
    """Overlap of each pair of neighbouring bands as a share of the faster band's centre.

    curves[b] holds the frequencies of band b; band 0 is the fastest, and the overlap is the
    slower band's top less the faster band's bottom (negative for a gap).
    """
    if len(curves) < 2:
        raise TuningError("overlap needs at least two bands")
    result = []
    for faster, slower in zip(curves[:-1], curves[1:]):
        centre = 0.5 * (min(faster) + max(faster))
        result.append(100.0 * (max(slower) - min(faster)) / centre)
    return result


def slope_at(volts, values, point):
    """Slope of values against volts at point, from the two samples on either side."""
    volts = np.asarray(volts, dtype=float)
    values = np.asarray(values, dtype=float)
    order = np.argsort(volts)
    volts, values = volts[order], values[order]
    if not volts[0] < point < volts[-1]:
        raise TuningError(f"{point} V lies outside the measured {volts[0]:.3f} to {volts[-1]:.3f} V")
    upper = int(np.searchsorted(volts, point))
    lower = upper - 1
    if upper < len(volts) - 1 and abs(volts[upper] - point) < 1e-9:
        upper += 1
    return (values[upper] - values[lower]) / (volts[upper] - volts[lower])


def control_for(volts, curve, target):
    """Control voltage where a rising curve first reaches target, or None outside it.

    A flat stretch below the V-to-I threshold can dip by a few kHz in simulation, so only
    a fall of more than 1% counts as a broken curve.
    """
    volts = np.asarray(volts, dtype=float)
    curve = np.asarray(curve, dtype=float)
    if np.any(curve[1:] < 0.99 * np.maximum.accumulate(curve)[:-1]):
        raise TuningError("tuning curve falls as vctrl rises")
    for index in range(len(curve) - 1):
        low, high = curve[index], curve[index + 1]
        if low <= target <= high and high > low:
            fraction = (target - low) / (high - low)
            return float(volts[index] + fraction * (volts[index + 1] - volts[index]))
    return None


def pick_band(volts, curves, target=LOCK_MHZ, hold=HOLD_V):
    """Band whose control voltage for target lies nearest hold, with that voltage."""
    best = None
    for band, curve in enumerate(curves):
        control = control_for(volts, curve, target)
        if control is None:
            continue
        if best is None or abs(control - hold) < abs(best[1] - hold):
            best = (band, control)
    if best is None:
        raise TuningError(f"no band reaches {target} MHz")
    return best


# bench post-processing

def measure(data, settle=5e-9, bands=BANDS):
    """Tuning table of the bench run: control volts, frequencies in MHz and supply power in mW."""
    time = data["time"]
    supply = float(np.mean(data["v(vdd0)"]))
    steps = plateaus(time, data["v(stair)"], settle)
    volts = []
    for start, stop, level in steps:
        applied = mean_over(time, data["v(vctrl0)"], start, stop)
        if abs(applied - level) > 2e-3:
            raise TuningError(f"vctrl sits at {applied:.4f} V on the {level:.3f} V step: not settled")
        volts.append(applied)
    frequencies = np.zeros((bands, len(steps)))
    power = np.zeros((bands, len(steps)))
    for band in range(bands):
        out = data[f"v(out{band})"]
        current = data[f"i(vdd{band})"]
        for column, (start, stop, level) in enumerate(steps):
            frequencies[band, column] = frequency(time, out, start, stop, 0.5 * supply, least_cycles=3) / 1e6
            power[band, column] = -1e3 * supply * mean_over(time, current, start, stop)
    return np.array(volts), frequencies, power


def settle_drift_pct(data, settle=5e-9, band=0):
    """Largest change of one band's frequency between the halves of a measuring window."""
    time = data["time"]
    out = data[f"v(out{band})"]
    level = 0.5 * float(np.mean(data["v(vdd0)"]))
    drift = 0.0
    for start, stop, _ in plateaus(time, data["v(stair)"], settle):
        middle = 0.5 * (start + stop)
        early = frequency(time, out, start, middle, level, least_cycles=3)
        late = frequency(time, out, middle, stop, level, least_cycles=3)
        drift = max(drift, 100.0 * abs(late - early) / late)
    return drift


def report(volts, frequencies, power):
    """Figures of one corner as (name, value) pairs, the judged ones first."""
    curves = [list(row) for row in frequencies]
    centres = [0.5 * (min(row) + max(row)) for row in curves]
    figures = [
        ("fmin_mhz", float(np.min(frequencies))),
        ("fmax_mhz", float(np.max(frequencies))),
        ("overlap_min_pct", min(overlaps_pct(curves))),
        ("span_min_pct", min(span_pct(row) for row in curves)),
        ("first_step_pct", 100.0 * (centres[0] / centres[1] - 1.0)),
        ("bank_ratio", centres[0] / centres[-1]),
    ]
    for band, row in enumerate(curves):
        figures.append((f"kvco_band{band}_mhz_per_v", float(slope_at(volts, row, HOLD_V))))
    # Lock point and power are informational, and a corner whose bands miss 1 GHz only loses them.
    try:
        band, control = pick_band(volts, curves, LOCK_MHZ, HOLD_V)
        figures += [
            ("lock_band", band),
            ("lock_vctrl_v", control),
            ("lock_kvco_mhz_per_v", float(slope_at(volts, curves[band], control))),
        ]
        band, control = pick_band(volts, curves, 1000.0, HOLD_V)
        figures.append(("power_1ghz_mw", float(np.interp(control, volts, power[band]))))
    except TuningError as error:
        print(f"oscillator post: {error}", file=sys.stderr)
    return figures


def write_table(path, volts, frequencies, power):
    with open(path, "w") as handle:
        handle.write("band,vctrl_v,f_mhz,power_mw\n")
        for band in range(frequencies.shape[0]):
            for column, volt in enumerate(volts):
                handle.write(f"{band},{volt:.5f},{frequencies[band, column]:.3f},{power[band, column]:.4f}\n")


def read_table(path):
    """Return volts, frequencies and power from a table written by write_table."""
    try:
        rows = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise TuningError(f"cannot read {path}: {error}") from error
    if rows.size == 0 or rows.shape[1] != 4:
        raise TuningError(f"{path} is not a tuning table")
    bands = int(rows[:, 0].max()) + 1
    if rows.shape[0] % bands:
        raise TuningError(f"{path} has unequal bands")
    shape = (bands, rows.shape[0] // bands)
    return rows[: shape[1], 1], rows[:, 2].reshape(shape), rows[:, 3].reshape(shape)


def main():
    import os

    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        data = read_wrdata(os.path.join(folder, "tuning.txt"))
        volts, frequencies, power = measure(data)
        figures = report(volts, frequencies, power)
        parked = float(np.max(data["v(outoff)"]))
        drift = settle_drift_pct(data)
    except (TuningError, KeyError) as error:
        print(f"oscillator post: {error}", file=sys.stderr)
        return 1
    write_table(os.path.join(folder, "tuning.csv"), volts, frequencies, power)
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    print(f"en_low_out_max_v = {parked:.4g}")
    print(f"settle_drift_pct = {drift:.3g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
