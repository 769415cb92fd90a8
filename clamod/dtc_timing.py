"""DTC code settle margin from the chain run and the settle sweep of benches/dtc_timing.sp."""
import math
import os
import sys
from pathlib import Path

import numpy as np

CHAIN_FILE = "dtc_timing_chain.dat"
SETTLE_FILE = "dtc_timing_settle.txt"
BITS = 8
CHAIN_COLUMNS = ["clk", "mod1", "div_clk", "fb", "dtc_clk", "load_clk"] + [f"code{bit}" for bit in range(BITS)]
SETTLE_COLUMNS = ["run", "load_ps", "edge_ps", "delay_ps"] + [f"a{bit}_ps" for bit in range(BITS)]
DIRECTIONS = ("rise", "fall")
CODE_MAX = 255

# The sweep's edge and edge 1 of the chain run come from the same sources and must agree.
EDGE_MATCH = 1e-12


class MeasureError(Exception):
    pass


# waveforms

def load_chain(path):
    """Read the chain run's wrdata file (wr_singlescale, wr_vecnames) into named arrays."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    with path.open() as handle:
        header = handle.readline().split()
        try:
            rows = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"{path} is garbled: {error}") from error
    if rows.shape[0] < 100 or rows.shape[1] != len(header):
        raise MeasureError(f"{path} holds {rows.shape} values under {len(header)} names")
    names = [name.lower() for name in header[1:]]
    names = [name[2:-1] if name.startswith("v(") and name.endswith(")") else name for name in names]
    data = {"time": rows[:, 0]}
    data.update(zip(names, rows[:, 1:].T))
    missing = [name for name in CHAIN_COLUMNS if name not in data]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    if not np.all(np.isfinite(rows)) or np.any(np.diff(data["time"]) <= 0):
        raise MeasureError(f"{path} has values that are not finite or times out of order")
    return data


def crossings(time, value, level, rising):
    """Times at which value crosses level in one direction, linearly interpolated."""
    above = np.asarray(value) >= level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def one_crossing(time, value, level, rising, name):
    found = crossings(time, value, level, rising)
    if found.size != 1:
        sense = "rising" if rising else "falling"
        raise MeasureError(f"{name} has {found.size} {sense} crossings of {level:.3g} V, not one")
    return float(found[0])


def chain_times(data, vdd):
    """Edges of the chain run: div_clk edges 1 to 3 at codes 0, 255 and 0, and the code arrivals."""
    time = data["time"]
    half = vdd / 2
    edges = crossings(time, data["div_clk"], half, True)
    falls = crossings(time, data["div_clk"], half, False)
    outputs = crossings(time, data["fb"], half, True)
    output_falls = crossings(time, data["fb"], half, False)
    loads = crossings(time, data["load_clk"], half, False)
    if edges.size != 3 or outputs.size != 3:
        raise MeasureError(f"the chain run has {edges.size} div_clk and {outputs.size} fb rising edges, not 3 and 3")
    if falls.size < 2 or output_falls.size < 2 or loads.size < 2:
        raise MeasureError("the chain run lacks the falling edges of pulses 1 and 2")
    for index in range(3):
        following = edges[index + 1] if index < 2 else time[-1]
        if not edges[index] < outputs[index] < following:
            raise MeasureError(f"fb edge {index + 1} does not follow div_clk edge {index + 1}")
    for index in range(2):
        if not falls[index] < output_falls[index] < loads[index]:
            raise MeasureError(f"dtc_clk fall {index + 1} comes before the end of pulse {index + 1}")
    if loads[0] > edges[1]:
        raise MeasureError("code 255 was loaded after edge 2")

    # Every bit goes up at load 1 (code 0 to 255) and down at load 2 (255 to 0), nothing else.
    on, off, on_tail, off_tail = [], [], [], []
    for bit in range(BITS):
        name = f"code{bit}"
        value = data[name]
        up = one_crossing(time, value, half, True, name)
        down = one_crossing(time, value, half, False, name)
        if not loads[0] < up < edges[1] or not loads[1] < down:
            raise MeasureError(f"{name} does not switch after its loads")
        on.append(up)
        off.append(down)
        on_tail.append(one_crossing(time, value, 0.9 * vdd, True, name) - up)
        off_tail.append(one_crossing(time, value, 0.1 * vdd, False, name) - down)

    return {
        "edges": edges, "falls": falls[:2], "outputs": outputs, "output_falls": output_falls[:2],
        "loads": loads[:2], "on": np.array(on), "off": np.array(off),
        "on_tail": np.array(on_tail), "off_tail": np.array(off_tail),
    }


# settle sweep

def read_settle(path):
    """Runs of the settle sweep by direction: the reference run first, then the trials."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) < 3 or lines[0][0] != "tolerance_ps" or lines[1] != SETTLE_COLUMNS:
        raise MeasureError(f"{path} has no sweep header")
    if lines[-1] != ["end"]:
        raise MeasureError(f"{path} ends before the sweep did")
    try:
        tolerance = float(lines[0][1]) * 1e-12
    except (IndexError, ValueError) as error:
        raise MeasureError(f"{path} has a garbled tolerance") from error

    runs = {direction: [] for direction in DIRECTIONS}
    references = {}
    for fields in lines[2:-1]:
        if len(fields) != len(SETTLE_COLUMNS):
            raise MeasureError(f"garbled line in {path}: {' '.join(fields)}")
        try:
            values = [float(field) * 1e-12 for field in fields[1:]]
        except ValueError as error:
            raise MeasureError(f"garbled line in {path}: {' '.join(fields)}") from error
        # A failed measure was written as -1 s, so it shows here as a negative time.
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise MeasureError(f"a measure failed in the sweep: {' '.join(fields)}")
        run = {"load": values[0], "edge": values[1], "delay": values[2], "arrival": max(values[3:])}
        label = fields[0]
        if label.startswith("reference_") and label[len("reference_"):] in DIRECTIONS:
            direction = label[len("reference_"):]
            if direction in references or runs[direction]:
                raise MeasureError(f"{path}: the {direction} reference is not the first {direction} run")
            references[direction] = run
        elif label in DIRECTIONS:
            if label not in references:
                raise MeasureError(f"{path}: a {label} trial comes before its reference")
            runs[label].append(run)
        else:
            raise MeasureError(f"{path}: unknown run {label}")
    for direction in DIRECTIONS:
        if direction not in references or not runs[direction]:
            raise MeasureError(f"{path} lacks the {direction} sweep")
    return tolerance, references, runs


def settle(reference, trials, tolerance):
    """Least time from the code's arrival to the edge that leaves the edge delay within tolerance.

    Returns (settle, resolution). A trial whose delay moved bounds the settle time from below.
    The answer is the smallest passing lead above every failing one, so a bracket that the
    bisection never closed gives the pessimistic end."""
    runs = [reference] + list(trials)
    for run in runs:
        if abs(run["edge"] - reference["edge"]) > EDGE_MATCH:
            raise MeasureError("the div_clk edge moved between sweep runs")
        if run["arrival"] <= run["load"]:
            raise MeasureError("a code bit arrived before its load")
    leads = np.array([run["edge"] - run["arrival"] for run in runs])
    passed = np.array([abs(run["delay"] - reference["delay"]) <= tolerance for run in runs])
    worst_failure = np.max(leads[~passed]) if np.any(~passed) else -math.inf
    candidates = leads[passed & (leads > worst_failure)]
    if candidates.size == 0:
        raise MeasureError("no trial, the reference included, lies clear of the failing ones")
    value = float(np.min(candidates))
    return value, value - worst_failure


# figures

def figures(chain, tolerance, references, runs):
    edges = chain["edges"]
    if abs(references["rise"]["edge"] - edges[0]) > EDGE_MATCH:
        raise MeasureError("the sweep's edge is not edge 1 of the chain run")

    settle_on, resolution_on = settle(references["rise"], runs["rise"], tolerance)
    settle_off, resolution_off = settle(references["fall"], runs["fall"], tolerance)
    t_next = edges[2] - edges[1]

    # Edge 2 runs at code 255 and its dtc_clk fall loads code 0, as the chain ran it.
    t_code = float(np.max(chain["off"])) - edges[1]
    margin_off = t_next - t_code - settle_off

    # A bit can only switch on after a code that lacks it, so bit b follows at most code
    # 255 - 2^b. Its dtc_clk fall is interpolated between the chain's codes 0 and 255, and its
    # rising path is the one the chain measured from load 1.
    load_0 = chain["loads"][0] - edges[0]
    load_255 = chain["loads"][1] - edges[1]
    codes = CODE_MAX - 2 ** np.arange(BITS)
    paths = chain["on"] - chain["loads"][0]
    t_code_on = float(np.max(load_0 + (load_255 - load_0) * codes / CODE_MAX + paths))
    margin_on = t_next - t_code_on - settle_on

    # Direct check: edge 3 meets code 0 loaded after edge 2, and edge 2 code 255 loaded after
    # edge 1. Each must match its reference run within half an LSB where the margin holds. Not
    # within the settle tolerance, because bits switched off leave their MIM bottom plates
    # floating, and the edges that follow move by a few ps with what came before.
    half_lsb = (chain["outputs"][1] - edges[1] - (chain["outputs"][0] - edges[0])) / CODE_MAX / 2
    shift_3 = (chain["outputs"][2] - edges[2]) - references["fall"]["delay"]
    shift_2 = (chain["outputs"][1] - edges[1]) - references["rise"]["delay"]
    if half_lsb <= 0:
        raise MeasureError("the delay at code 255 is not above the delay at code 0")
    if margin_off > 0 and abs(shift_3) > half_lsb:
        raise MeasureError(f"the margin holds but edge 3 moved by {shift_3 * 1e12:.2f} ps")
    if margin_on > 0 and abs(shift_2) > half_lsb:
        raise MeasureError(f"the margin holds but edge 2 moved by {shift_2 * 1e12:.2f} ps")

    return {
        "code_settle_margin_ns": min(margin_on, margin_off) * 1e9,
        "margin_bits_off_ns": margin_off * 1e9,
        "margin_bits_on_ns": margin_on * 1e9,
        "t_code_ns": t_code * 1e9,
        "t_code_bits_on_ns": t_code_on * 1e9,
        "t_next_ns": t_next * 1e9,
        "settle_off_ns": settle_off * 1e9,
        "settle_on_ns": settle_on * 1e9,
        "settle_resolution_ns": max(resolution_on, resolution_off) * 1e9,
        "dtc_rise_255_ns": (chain["outputs"][1] - edges[1]) * 1e9,
        "dtc_fall_255_ns": (chain["output_falls"][1] - chain["falls"][1]) * 1e9,
        "dtc_rise_0_ns": (chain["outputs"][0] - edges[0]) * 1e9,
        "dtc_clk_fall_255_ns": load_255 * 1e9,
        "code_path_fall_ns": float(np.max(chain["off"]) - chain["loads"][1]) * 1e9,
        "code_path_rise_ns": float(np.max(paths)) * 1e9,
        "code_gate_tail_ns": float(max(np.max(chain["on_tail"]), np.max(chain["off_tail"]))) * 1e9,
        "edge_shift_ps": max(abs(shift_2), abs(shift_3)) * 1e12,
    }


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        print("usage: dtc_timing.py [FOLDER], with SIGNOFF_VDD (and SIGNOFF_DIR) set", file=sys.stderr)
        return 2
    try:
        chain = chain_times(load_chain(Path(folder) / CHAIN_FILE), float(vdd))
        tolerance, references, runs = read_settle(Path(folder) / SETTLE_FILE)
        result = figures(chain, tolerance, references, runs)
    except MeasureError as error:
        print(f"dtc_timing: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        if not math.isfinite(value):
            print(f"dtc_timing: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
