"""Divider bench measurements: modulus counts, P timing and the retimed pulse."""

import math
import os
import sys
from pathlib import Path

import numpy as np

# Words in the order the bench's ring hands them out, one per div_clk fall. The 17 to 23
# moduli are counted in the steps part, so the sweep only adds 16 and 24 to 31.
LEAD_IN = [20] * 6
SWEEP = [m for m in range(24, 32) for _ in range(2)] + [16, 16]
STEPS = [17, 23, 17, 23, 23, 17, 17, 22, 18, 23, 19, 17,
         21, 23, 20, 17, 23, 18, 22, 19, 20, 21, 23, 17]
SEQUENCE = LEAD_IN + SWEEP + STEPS

# The divider starts from its power-up state, so the first edges are not judged
SKIP_EDGES = 3
MIN_COUNTS = 2

SHORT_RUNS = {900: "divider_900.dat", 1100: "divider_1100.dat"}
COLUMNS = ["clk", "mod1", "div_clk", "p0", "p1", "p2", "p3",
           "clk2", "clk3", "clk4", "mod2", "mod3", "mod4",
           "sample_clock", "sample_node"]


class MeasureError(Exception):
    pass


def load(path, columns=None):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    with path.open() as handle:
        header = handle.readline().split()
        rows = np.loadtxt(handle, ndmin=2)
    if rows.shape[0] < 100 or rows.shape[1] != len(header):
        raise MeasureError(f"{path} holds {rows.shape} values under {len(header)} names")
    data = {"time": rows[:, 0]}
    names = [name.lower() for name in header[1:]]
    names = [name[2:-1] if name.startswith("v(") and name.endswith(")") else name for name in names]
    for column, name in zip(rows[:, 1:].T, names):
        data[name] = column
    missing = [name for name in (COLUMNS if columns is None else columns) if name not in data]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    return data


def crossings(time, value, level, rising):
    """Times where value crosses level in one direction, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal arrays of two points or more")
    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def level_at(time, value, when, vdd):
    """Logic level of a waveform at the given instants."""
    return (np.interp(when, time, value) > vdd / 2).astype(int)


def word_of(bits):
    return 16 + bits[0] + 2 * bits[1] + 4 * bits[2] + 8 * bits[3]


def before(edges, when):
    """Latest edge at or before each instant, nan where there is none."""
    index = np.searchsorted(edges, when, side="right") - 1
    out = np.full(len(when), np.nan)
    ok = index >= 0
    out[ok] = np.asarray(edges)[index[ok]]
    return out


def after(edges, when):
    """Earliest edge after each instant, nan where there is none."""
    index = np.searchsorted(edges, when, side="right")
    out = np.full(len(when), np.nan)
    ok = index < len(edges)
    out[ok] = np.asarray(edges)[index[ok]]
    return out


def nearest(edges, when):
    """Signed distance from each instant to the nearest edge."""
    early = when - before(edges, when)
    late = when - after(edges, when)
    return np.where(np.isnan(late) | (early < -late), early, late)


def sampling_instants(clock_rise, mod_fall):
    """Each cell closes its P latch on the clock rise that ends its mod_out pulse."""
    return before(clock_rise, np.asarray(mod_fall) - 1e-15)


def align(words, sequence):
    """Offset into the cyclic sequence that best explains the applied words."""
    best, best_hits = None, -1
    n = len(sequence)
    for offset in range(n):
        hits = sum(1 for k, w in enumerate(words) if sequence[(offset + k) % n] == w)
        if hits > best_hits:
            best, best_hits = offset, hits
    return best, len(words) - best_hits


def analyse(data, vdd, sequence=SEQUENCE):
    if not vdd or vdd <= 0:
        raise MeasureError(f"bad supply {vdd!r}")
    t = data["time"]
    half = vdd / 2

    clock_rise = crossings(t, data["clk"], half, True)
    clock_fall = crossings(t, data["clk"], half, False)
    if len(clock_rise) < 50:
        raise MeasureError("the input clock hardly runs")
    period = float(np.median(np.diff(clock_rise)))

    div_rise = crossings(t, data["div_clk"], half, True)
    div_fall = crossings(t, data["div_clk"], half, False)
    div_fall = div_fall[div_fall > div_rise[0]] if len(div_rise) else div_fall
    if len(div_rise) < SKIP_EDGES + 4 or len(div_fall) < SKIP_EDGES + 3:
        raise MeasureError(f"only {len(div_rise)} div_clk edges")
    div_rise = div_rise[SKIP_EDGES:]
    div_fall = after(div_fall, div_rise)
    count = len(div_rise) - 2

    # applied words and interval counts, word k sets the interval from edge k+1 to k+2
    bits = [level_at(t, data[f"p{b}"], div_rise[1:count + 1], vdd) for b in range(4)]
    words = [word_of([bits[b][k] for b in range(4)]) for k in range(count)]
    intervals = (div_rise[2:count + 2] - div_rise[1:count + 1]) / period
    counted = np.rint(intervals).astype(int)
    clean = np.abs(intervals - counted) < 0.25
    right = clean & (counted == np.asarray(words))

    offset, mismatch = align(words, sequence)
    steps_part = set(range(len(sequence) - len(STEPS), len(sequence)))
    in_steps = np.array([(offset + k) % len(sequence) in steps_part for k in range(count)])
    bad_cycles = int(np.sum(~right & in_steps))
    if not np.any(in_steps):
        raise MeasureError("no interval of the 17 to 23 sequence was simulated")

    bad_moduli = 0
    for modulus in range(16, 32):
        seen = [bool(r) for w, r in zip(words, right) if w == modulus]
        if len(seen) < MIN_COUNTS or not all(seen):
            bad_moduli += 1

    # P timing against every cell's latch closing
    closing = []
    cell_clocks = [clock_rise] + [crossings(t, data[f"clk{c}"], half, True) for c in (2, 3, 4)]
    for cell, clock in enumerate(cell_clocks, start=1):
        mod_fall = crossings(t, data[f"mod{cell}"], half, False)
        instants = sampling_instants(clock, mod_fall)
        closing.append(instants[~np.isnan(instants)])

    changes = []
    for b in range(4):
        changes.extend(crossings(t, data[f"p{b}"], half, True))
        changes.extend(crossings(t, data[f"p{b}"], half, False))
    changes = np.sort(np.asarray(changes))
    first_change = after(changes, div_fall[:count])
    last_change = before(changes, div_rise[1:count + 1])
    valid = (~np.isnan(first_change) & (first_change < div_rise[1:count + 1])
             & (last_change > div_fall[:count]))
    if not np.any(valid):
        raise MeasureError("P never changed between div_clk edges")
    update_first = first_change[valid] - div_fall[:count][valid]
    update_from_rise = first_change[valid] - div_rise[:count][valid]
    update_last = last_change[valid] - div_fall[:count][valid]

    after_margin = []
    before_margin = []
    relative = []
    for instants in closing:
        previous = before(instants, first_change[valid])
        upcoming = after(instants, last_change[valid])
        ok_prev = ~np.isnan(previous)
        ok_next = ~np.isnan(upcoming)
        if not np.any(ok_prev) or not np.any(ok_next):
            raise MeasureError("a cell never closed its P latch around an update")
        after_margin.append(float(np.min(first_change[valid][ok_prev] - previous[ok_prev])))
        before_margin.append(float(np.min(upcoming[ok_next] - last_change[valid][ok_next])))
        relative.append(float(np.median(nearest(div_rise, previous[ok_prev]))))

    # retimer margins at the sampling flop
    sample_clock = crossings(t, data["sample_clock"], half, True)
    mod1_fall = crossings(t, data["mod1"], half, False)
    node_fall = crossings(t, data["sample_node"], half, False)
    node_fall = node_fall[node_fall > div_rise[0] - 3 * period]
    sample = after(sample_clock, node_fall)
    setup = sample - node_fall
    hold = after(mod1_fall, sample) - sample
    setup, hold = setup[~np.isnan(setup)], hold[~np.isnan(hold)]
    if len(setup) < 3 or len(hold) < 3:
        raise MeasureError("mod1 was sampled fewer than three times")

    # div_clk rise against the VCO fall that sampled mod1
    vco_edge = before(clock_fall, div_rise)
    delay = div_rise - vco_edge
    width = div_fall - div_rise
    width = width[~np.isnan(width)]

    figures = {
        "bad_moduli": bad_moduli,
        "bad_cycles": bad_cycles,
        "bad_cycles_all": int(np.sum(~right)),
        "intervals_checked": int(count),
        "sequence_mismatch": int(mismatch),
        "period_ps": period * 1e12,
        "sample_cell1_ns": relative[0] * 1e9,
        "sample_cell2_ns": relative[1] * 1e9,
        "sample_cell3_ns": relative[2] * 1e9,
        "sample_cell4_ns": relative[3] * 1e9,
        "p_update_min_ns": float(np.min(update_first)) * 1e9,
        "p_update_max_ns": float(np.max(update_last)) * 1e9,
        "p_update_from_rise_ns": float(np.min(update_from_rise)) * 1e9,
        "p_margin_after_ns": min(after_margin) * 1e9,
        "p_margin_before_next_ns": min(before_margin) * 1e9,
        "setup_margin_ps": float(np.min(setup)) * 1e12,
        "hold_margin_ps": float(np.min(hold)) * 1e12,
        "setup_margin_pct": float(np.min(setup)) / period * 100,
        "hold_margin_pct": float(np.min(hold)) / period * 100,
        "pulse_min_ns": float(np.min(width)) * 1e9,
        "pulse_max_ns": float(np.max(width)) * 1e9,
        "div_clk_delay_ps": float(np.median(delay)) * 1e12,
        "div_clk_delay_spread_ps": float(np.max(delay) - np.min(delay)) * 1e12,
    }
    if "i(vdut)" in data:
        late = t > 50e-9
        current = np.trapezoid(data["i(vdut)"][late], t[late]) / (t[late][-1] - t[late][0])
        figures["power_mw"] = -current * vdd * 1e3
    return figures


def pulse_widths(data, vdd, skip=1):
    """div_clk high times of a short run, the first pulse left out."""
    rise = crossings(data["time"], data["div_clk"], vdd / 2, True)[skip:]
    fall = after(crossings(data["time"], data["div_clk"], vdd / 2, False), rise)
    width = (fall - rise)[~np.isnan(fall)]
    if len(width) < 1:
        raise MeasureError("no whole div_clk pulse in the short run")
    return width


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        print("SIGNOFF_DIR and SIGNOFF_VDD must be set", file=sys.stderr)
        return 2
    try:
        figures = analyse(load(Path(folder) / "divider.dat"), float(vdd))
        for mhz, name in SHORT_RUNS.items():
            width = pulse_widths(load(Path(folder) / name, ["clk", "div_clk"]), float(vdd))
            figures[f"pulse_{mhz}_min_ns"] = float(np.min(width)) * 1e9
            figures[f"pulse_{mhz}_max_ns"] = float(np.max(width)) * 1e9
    except MeasureError as error:
        print(f"divider: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if isinstance(value, float) and not math.isfinite(value):
            print(f"divider: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
