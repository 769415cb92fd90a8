"""Oscillator tuning curves and tracking reach from the oscillator bench's transient output."""

import sys

import numpy as np

BANDS = 16
LOCK_MHZ = 1005.0
HOLD_V = 0.85
WINDOW_V = (0.4, 1.3)
RANGE_MHZ = (900.0, 1100.0)
COUNT_MHZ = 6.25
DRIFT_PCT = 3.0
MEASURE_S = 8e-9
EN_S = 2e-9
LEVELS = 10
TRACK_OFFSET_V = 0.3
SUPPLY_V = (1.71, 1.89)
TEMPS_C = (-40, 125)
RUN_SETTLE_S = 10e-9
HOLD_TOLERANCE_V = 5e-3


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
    if not np.all(np.isfinite(rows)):
        raise TuningError(f"{path} holds a value that is not a number")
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


def last_part(start, stop, length, enable=EN_S):
    """The last length of a stretch from start to stop, kept clear of the rings' start at enable."""
    begin = max(start, stop - length)
    if begin < enable + length:
        raise TuningError(f"the stretch {start:.3e} to {stop:.3e} s leaves no {length:.1e} s after the rings start")
    return begin, stop


def windows(time, stair, length=MEASURE_S, enable=EN_S, levels=LEVELS):
    """Measuring windows of the staircase: the last length of each level.

    Only the first levels count, because the run goes on at vhold after the staircase.
    """
    steps = plateaus(time, stair, 0.0)
    if len(steps) < levels:
        raise TuningError(f"the staircase has {len(steps)} levels, not {levels}")
    steps = steps[:levels]
    if np.any(np.diff([level for _, _, level in steps]) <= 0):
        raise TuningError("the staircase does not rise from level to level")
    return [(*last_part(start, stop, length, enable), level) for start, stop, level in steps]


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


def value_at(volts, curve, point):
    """Curve value at point, linearly interpolated between the measured levels."""
    volts = np.asarray(volts, dtype=float)
    curve = np.asarray(curve, dtype=float)
    if not volts[0] <= point <= volts[-1]:
        raise TuningError(f"{point} V lies outside the measured {volts[0]:.3f} to {volts[-1]:.3f} V")
    return float(np.interp(point, volts, curve))


def reach_pct(volts, curve, hold):
    """Reach of one band from hold to the top and to the bottom of the run, as % of its hold frequency."""
    centre = value_at(volts, curve, hold)
    return 100.0 * (curve[-1] / centre - 1.0), 100.0 * (1.0 - curve[0] / centre)


def needs_pct(volts, curves, hold, count_mhz=COUNT_MHZ, drift_pct=DRIFT_PCT):
    """Reach that each band needs upward and downward from hold, as % of its hold frequency.

    Half the step to the neighbour on that side, one search count and the drift allowance.
    The end bands have no outer neighbour, so their outer need takes the inner step.
    """
    centres = [value_at(volts, curve, hold) for curve in curves]
    if len(centres) < 2:
        raise TuningError("the band step needs at least two bands")
    if any(faster <= slower for faster, slower in zip(centres[:-1], centres[1:])):
        raise TuningError("band frequencies at hold do not fall from band to band")
    last = len(centres) - 1
    result = []
    for band, centre in enumerate(centres):
        faster = centres[band - 1] - centre if band > 0 else centre - centres[1]
        slower = centre - centres[band + 1] if band < last else centres[last - 1] - centre
        fixed = 100.0 * count_mhz / centre + drift_pct
        result.append((50.0 * faster / centre + fixed, 50.0 * slower / centre + fixed))
    return result


def occupied_range(volts, curve, hold, need_up, need_down):
    """Control range that a locked loop can occupy in one band, clipped to the run."""
    volts = np.asarray(volts, dtype=float)
    centre = value_at(volts, curve, hold)
    low = control_for(volts, curve, centre * (1.0 - need_down / 100.0))
    high = control_for(volts, curve, centre * (1.0 + need_up / 100.0))
    return (volts[0] if low is None else low), (volts[-1] if high is None else high)


def kvco_ratios(volts, curve, hold, low=None, high=None):
    """Least and largest slope between neighbouring levels over low to high, relative to the slope at hold.

    Every interval that overlaps the range counts, so a range that ends inside an interval
    is judged on the whole of it.
    """
    volts = np.asarray(volts, dtype=float)
    curve = np.asarray(curve, dtype=float)
    low = volts[0] if low is None else low
    high = volts[-1] if high is None else high
    reference = slope_at(volts, curve, hold)
    if not reference > 0:
        raise TuningError(f"Kvco at {hold:.3f} V is {reference:.4g}, not positive")
    slopes = np.diff(curve) / np.diff(volts)
    inside = (volts[1:] > low) & (volts[:-1] < high)
    if not np.any(inside):
        raise TuningError(f"no measured interval between {low:.3f} and {high:.3f} V")
    return float(np.min(slopes[inside]) / reference), float(np.max(slopes[inside]) / reference)


def bands_in_use(volts, curves, hold, needs, low_mhz=RANGE_MHZ[0], high_mhz=RANGE_MHZ[1]):
    """Bands whose occupied frequencies, hold frequency less and plus its needs, touch the output range."""
    used = []
    for band, (curve, (need_up, need_down)) in enumerate(zip(curves, needs)):
        centre = value_at(volts, curve, hold)
        if centre * (1.0 + need_up / 100.0) >= low_mhz and centre * (1.0 - need_down / 100.0) <= high_mhz:
            used.append(band)
    if not used:
        raise TuningError(f"no band serves {low_mhz} to {high_mhz} MHz from vhold")
    return used


def range_margins_pct(curves, low_mhz=RANGE_MHZ[0], high_mhz=RANGE_MHZ[1]):
    """Room below the low end and above the high end of the output range, as % of each end."""
    bottom = min(min(curve) for curve in curves)
    top = max(max(curve) for curve in curves)
    return 100.0 * (1.0 - bottom / low_mhz), 100.0 * (top / high_mhz - 1.0)


def end_reach_counts(volts, curves, hold, count_mhz=COUNT_MHZ):
    """Smaller of band 0's reach upward and the last band's reach downward from hold, in search counts."""
    top = curves[0][-1] - value_at(volts, curves[0], hold)
    bottom = value_at(volts, curves[-1], hold) - curves[-1][0]
    return min(top, bottom) / count_mhz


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


# tracking factor and the ring's move at vhold

def search_offsets_pct(volts, curves, hold, count_mhz=COUNT_MHZ):
    """Largest offset from vhold that the band search leaves in each band: half its larger step and one count."""
    return [max(need) for need in needs_pct(volts, curves, hold, count_mhz, drift_pct=0.0)]


def track_reach_pct(centre, low, high):
    """Reach of the tracking factor upward and downward from its middle, per band, as % of the middle."""
    centre, low, high = (np.asarray(values, dtype=float) for values in (centre, low, high))
    if np.any(low >= centre) or np.any(high <= centre):
        raise TuningError("the tracking factor does not raise the frequency with vtrack in every band")
    return 100.0 * (high / centre - 1.0), 100.0 * (1.0 - low / centre)


def move_pct(first, second):
    """Signed move from first to second, per band, as % of first."""
    first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
    return 100.0 * (second / first - 1.0)


def track_needs_pct(temperature_move, supply_move, search):
    """Range the tracking factor needs each way: the ring's whole move over temperature and supply and the search offset."""
    return np.abs(temperature_move) + np.abs(supply_move) + np.asarray(search, dtype=float)


def track_margins_pct(up, down, needs):
    """Smaller of the two tracking reaches less the need, per band."""
    return np.minimum(up, down) - np.asarray(needs, dtype=float)


# bench post-processing

def measure(data, length=MEASURE_S, bands=BANDS):
    """Tuning table of the bench run: control volts, frequencies in MHz and supply power in mW."""
    time = data["time"]
    supply = float(np.mean(data["v(vsup)"]))
    steps = windows(time, data["v(stair)"], length)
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
            frequencies[band, column] = frequency(time, out, start, stop, 0.5 * supply, least_cycles=1) / 1e6
            power[band, column] = -1e3 * supply * mean_over(time, current, start, stop)
    return np.array(volts), frequencies, power


def outputs(bands=BANDS):
    """Output columns of the runs at vhold: band 0's light twin stands for band 0, whose loaded copy rests."""
    return ["v(outlight)"] + [f"v(out{band})" for band in range(1, bands)]


def band_frequencies(data, start, stop, names):
    """Frequency of each named output between start and stop, in MHz, with vctrl checked against vhold."""
    time = data["time"]
    if not time[0] <= start < stop <= time[-1]:
        raise TuningError(f"window {start:.3e} to {stop:.3e} s lies outside the run")
    offset = mean_over(time, data["v(vctrl0)"] - data["v(vhold0)"], start, stop)
    if abs(offset) > HOLD_TOLERANCE_V:
        raise TuningError(f"vctrl sits {1e3 * offset:.1f} mV from vhold")
    level = 0.5 * mean_over(time, data["v(vsup)"], start, stop)
    return np.array([frequency(time, data[name], start, stop, level, least_cycles=1) / 1e6 for name in names])


def condition_frequencies(data, supply=None, offset=0.0, settle=RUN_SETTLE_S, bands=BANDS):
    """Band frequencies of one run at vhold after the rings have settled, with its supply and vtrack checked."""
    time = data["time"]
    if supply is not None:
        applied = float(np.mean(data["v(vsup)"]))
        if abs(applied - supply) > 1e-3:
            raise TuningError(f"the run sits at {applied:.3f} V, not {supply} V")
    applied = data["v(vtrack0)"] - data["v(vhold0)"]
    if np.max(np.abs(applied[time >= settle] - offset)) > 2e-3:
        raise TuningError(f"vtrack is not at vhold {offset:+.2f} V in its run")
    return band_frequencies(data, settle, time[-1], outputs(bands))


def light_curve(data, length=MEASURE_S, levels=LEVELS):
    """Staircase curve of band 0's light twin, in MHz."""
    time = data["time"]
    level = 0.5 * float(np.mean(data["v(vsup)"]))
    return np.array([frequency(time, data["v(outlight)"], start, stop, level, least_cycles=1) / 1e6
                     for start, stop, _ in windows(time, data["v(stair)"], length, levels=levels)])


def hold_reference(volts, frequencies, light, hold):
    """Each band's frequency at vhold from the staircase, band 0 from its light twin like the runs at vhold."""
    rows = [light] + [row for row in np.asarray(frequencies)[1:]]
    return np.array([value_at(volts, row, hold) for row in rows])


def settle_drift_pct(data, length=MEASURE_S, band=0, levels=LEVELS):
    """Largest change of one band's frequency between the halves of a measuring window."""
    time = data["time"]
    out = data[f"v(out{band})"]
    level = 0.5 * float(np.mean(data["v(vsup)"]))
    drift = 0.0
    for start, stop, _ in windows(time, data["v(stair)"], length, levels=levels):
        middle = 0.5 * (start + stop)
        early = frequency(time, out, start, middle, level, least_cycles=2)
        late = frequency(time, out, middle, stop, level, least_cycles=2)
        drift = max(drift, 100.0 * abs(late - early) / late)
    return drift


# bias block, loads and window

def hold_level(data, window=WINDOW_V, steady=5e-3, levels=LEVELS):
    """vhold of the bias block over the staircase, which must hold still inside the window."""
    time = data["time"]
    steps = plateaus(time, data["v(stair)"], 0.0)
    if len(steps) < levels:
        raise TuningError(f"the staircase has {len(steps)} levels, not {levels}")
    inside = (time >= steps[0][0]) & (time <= steps[levels - 1][1])
    level = data["v(vhold0)"][inside]
    if not np.all(np.isfinite(level)) or np.ptp(level) > steady:
        raise TuningError("vhold moves during the run")
    hold = float(np.mean(level))
    if not window[0] < hold < window[1]:
        raise TuningError(f"vhold sits at {hold:.3f} V, outside the control window")
    return hold


def ivco_ua(data, length=MEASURE_S, levels=LEVELS):
    """Mean current that the bias block sinks from the band 0 oscillator's ivco."""
    time = data["time"]
    steps = windows(time, data["v(stair)"], length, levels=levels)
    current = 1e6 * mean_over(time, data["i(vivco0)"], steps[0][0], steps[-1][1])
    if not current > 1.0:
        raise TuningError(f"the bias block sinks {current:.3g} uA from ivco: not running")
    return current


def load_shift_pct(data, length=MEASURE_S, levels=LEVELS):
    """Largest frequency change that the real loads on band 0 make against the light load, over the levels."""
    time = data["time"]
    level = 0.5 * float(np.mean(data["v(vsup)"]))
    shift = 0.0
    for start, stop, _ in windows(time, data["v(stair)"], length, levels=levels):
        loaded = frequency(time, data["v(out0)"], start, stop, level, least_cycles=2)
        light = frequency(time, data["v(outlight)"], start, stop, level, least_cycles=2)
        shift = max(shift, 100.0 * abs(loaded / light - 1.0))
    return shift


def covers_window(volts, window=WINDOW_V, tolerance=2e-3):
    """Raise unless the measured levels run from the bottom to the top of the control window."""
    if volts[0] > window[0] + tolerance or volts[-1] < window[1] - tolerance:
        raise TuningError(f"levels {volts[0]:.3f} to {volts[-1]:.3f} V do not cover the "
                          f"{window[0]} to {window[1]} V window")


def report(volts, frequencies, power, hold=HOLD_V):
    """Figures of one corner as (name, value) pairs, the judged ones first."""
    volts = np.asarray(volts, dtype=float)
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(frequencies))):
        raise TuningError("the tuning table holds a value that is not a number")
    covers_window(volts)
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

    # reach, its need and Kvco over the occupied range, from the bias block's vhold
    needs = needs_pct(volts, curves, hold)
    used = bands_in_use(volts, curves, hold, needs)
    reaches = {band: reach_pct(volts, curves[band], hold) for band in used}
    inner = [kvco_ratios(volts, curves[band], hold, *occupied_range(volts, curves[band], hold, *needs[band]))
             for band in used]
    floors = [kvco_ratios(volts, row, hold)[0] for row in curves]
    margin_low, margin_high = range_margins_pct(curves)
    relative = [float(slope_at(volts, row, hold)) / value_at(volts, row, hold) for row in curves]
    figures += [
        ("use_band_first", used[0]),
        ("use_band_last", used[-1]),
        ("reach_up_min_pct", min(reaches[band][0] for band in used)),
        ("reach_down_min_pct", min(reaches[band][1] for band in used)),
        ("reach_need_pct", max(max(needs[band]) for band in used)),
        ("reach_margin_min_pct", min(min(reaches[band][0] - needs[band][0], reaches[band][1] - needs[band][1])
                                     for band in used)),
        ("kvco_ratio_min", min(low for low, _ in inner)),
        ("kvco_ratio_max", max(high for _, high in inner)),
        ("kvco_floor_ratio", min(floors)),
        ("kvco_rel_min_per_v", min(relative[band] for band in used)),
        ("kvco_rel_max_per_v", max(relative[band] for band in used)),
        ("margin_low_pct", margin_low),
        ("margin_high_pct", margin_high),
        ("end_reach_counts_min", end_reach_counts(volts, curves, hold)),
    ]
    for band, row in enumerate(curves):
        figures.append((f"kvco_lock_b{band}_mhz_per_v", float(slope_at(volts, row, hold))))
    for band in range(len(curves)):
        figures.append((f"kvco_rel_b{band}_per_v", relative[band]))

    # Lock point and power are informational, and a corner whose bands miss 1 GHz only loses them.
    try:
        band, control = pick_band(volts, curves, LOCK_MHZ, hold)
        figures += [
            ("lock_band", band),
            ("lock_vctrl_v", control),
            ("lock_kvco_mhz_per_v", float(slope_at(volts, curves[band], control))),
        ]
        band, control = pick_band(volts, curves, 1000.0, hold)
        figures.append(("power_1ghz_mw", float(np.interp(control, volts, power[band]))))
    except TuningError as error:
        print(f"oscillator post: {error}", file=sys.stderr)
    return figures


def track_report(volts, frequencies, hold, reference, track_runs, supply_runs, temperature_runs):
    """Tracking figures: reach each way at the corner, the ring's move over temperature and supply, and the margin.

    reference holds the band frequencies at vhold with vtrack at vhold; track_runs the same at vtrack = vhold
    - 0.3 V and + 0.3 V, supply_runs at the low and high supply and temperature_runs at -40 and 125 C.
    """
    curves = [list(row) for row in frequencies]
    used = bands_in_use(volts, curves, hold, needs_pct(volts, curves, hold))
    low, high = track_runs
    up, down = track_reach_pct(reference, low, high)
    temperature = move_pct(*temperature_runs)
    supply = move_pct(*supply_runs)
    search = search_offsets_pct(volts, curves, hold)
    needs = track_needs_pct(temperature, supply, search)
    margins = track_margins_pct(up, down, needs)
    gain = (np.asarray(high) - np.asarray(low)) / (2 * TRACK_OFFSET_V * np.asarray(reference))
    figures = [
        ("track_margin_pct", float(np.min(margins[used]))),
        ("track_up_min_pct", float(np.min(up[used]))),
        ("track_down_min_pct", float(np.min(down[used]))),
        ("track_need_max_pct", float(np.max(needs[used]))),
        ("drift_temp_min_pct", float(np.min(temperature[used]))),
        ("drift_temp_max_pct", float(np.max(temperature[used]))),
        ("drift_supply_min_pct", float(np.min(supply[used]))),
        ("drift_supply_max_pct", float(np.max(supply[used]))),
        ("track_gain_per_v", float(np.mean(gain[used]))),
    ]
    for name, values in (("track_up", up), ("track_down", down), ("drift_temp", temperature), ("drift_supply", supply)):
        figures += [(f"{name}_b{band}_pct", float(value)) for band, value in enumerate(values)]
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


def condition_runs(folder, reference, corner_vdd, corner_temp):
    """Band frequencies at both supply ends and both temperature ends; the corner's own end comes from reference.

    The bench skips the run whose condition is the corner's. Without corner_temp both temperature runs must be there.
    """
    import os

    def run(name, **checks):
        return condition_frequencies(read_wrdata(os.path.join(folder, name)), **checks)

    supply = [reference if abs(volts - corner_vdd) < 1e-3 else run(f"supply_{volts:g}.txt", supply=volts)
              for volts in SUPPLY_V]
    temperature = [reference if corner_temp is not None and abs(celsius - corner_temp) < 0.5
                   else run(f"temp_{celsius}.txt") for celsius in TEMPS_C]
    track = [run(f"track_{offset:g}.txt", offset=offset) for offset in (-TRACK_OFFSET_V, TRACK_OFFSET_V)]
    return track, supply, temperature


def main():
    import os

    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        corner_temp = float(os.environ["SIGNOFF_TEMP"]) if "SIGNOFF_TEMP" in os.environ else None
        data = read_wrdata(os.path.join(folder, "tuning.txt"))
        hold = hold_level(data)
        volts, frequencies, power = measure(data)
        figures = report(volts, frequencies, power, hold)
        reference = hold_reference(volts, frequencies, light_curve(data), hold)
        track, supply, temperature = condition_runs(folder, reference, float(np.mean(data["v(vsup)"])), corner_temp)
        figures += track_report(volts, frequencies, hold, reference, track, supply, temperature)
        figures += [
            ("vhold_v", hold),
            ("ivco_ua", ivco_ua(data)),
            ("load_shift_pct", load_shift_pct(data)),
            ("en_low_out_max_v", float(np.max(data["v(outoff)"]))),
            ("settle_drift_pct", settle_drift_pct(data)),
        ]
    except (TuningError, KeyError, ValueError) as error:
        print(f"oscillator post: {error}", file=sys.stderr)
        return 1
    write_table(os.path.join(folder, "tuning.csv"), volts, frequencies, power)
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
