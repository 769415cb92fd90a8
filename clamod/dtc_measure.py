"""Linearity figures of the DTC from the delays that benches/dtc.sp writes."""
import math
import os
import sys

import numpy as np

CODES = 256
DELAYS_FILE = "dtc_delays.txt"
SLOWEST_VCO_PERIOD_S = 1 / 900e6


class MeasureError(Exception):
    pass


def read_delays(path):
    """Return (rise, fall) in seconds, indexed by code, from the bench's table."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error

    if not lines or lines[0] != ["code", "rise_s", "fall_s"]:
        raise MeasureError(f"{path} has no delay table header")

    # The deck writes its failure count last, so a run that stopped early has no trailer.
    trailer = lines[-1]
    if len(trailer) != 2 or trailer[0] != "failed":
        raise MeasureError(f"{path} ends without the failure count")
    if trailer[1] != "0":
        raise MeasureError(f"{path}: {trailer[1]} codes had a failed measure")

    rise = np.full(CODES, np.nan)
    fall = np.full(CODES, np.nan)
    for fields in lines[1:-1]:
        if len(fields) != 3:
            raise MeasureError(f"garbled line in {path}: {' '.join(fields)}")
        try:
            code = int(fields[0])
            values = float(fields[1]), float(fields[2])
        except ValueError as error:
            raise MeasureError(f"garbled line in {path}: {' '.join(fields)}") from error
        if not 0 <= code < CODES:
            raise MeasureError(f"code {code} out of range in {path}")
        if not np.isnan(rise[code]):
            raise MeasureError(f"code {code} appears twice in {path}")
        if not all(math.isfinite(v) and v > 0 for v in values):
            raise MeasureError(f"code {code} has no valid delay in {path}")
        rise[code], fall[code] = values

    missing = np.flatnonzero(np.isnan(rise))
    if missing.size:
        raise MeasureError(f"{path} lacks {missing.size} codes, first {missing[0]}")
    return rise, fall


def linearity(delays):
    """Figures of one edge: range, INL against the least-squares line, DNL, monotonicity."""
    delays = np.asarray(delays, dtype=float)
    if delays.shape != (CODES,) or not np.all(np.isfinite(delays)):
        raise MeasureError(f"need {CODES} finite delays")

    codes = np.arange(CODES)
    slope, offset = np.polyfit(codes, delays, 1)
    if slope <= 0:
        raise MeasureError("delay does not grow with code")
    steps = np.diff(delays)
    return {
        "range_ns": (delays[-1] - delays[0]) * 1e9,
        "inl_ps": np.max(np.abs(delays - (offset + slope * codes))) * 1e12,
        "dnl_max_lsb": np.max(np.abs(steps / slope - 1)),
        "monotonic": int(np.all(steps > 0)),
        "lsb_ps": slope * 1e12,
    }


def used_linearity(delays, period=SLOWEST_VCO_PERIOD_S):
    """INL over the codes the loop uses, 0 to 2g with g = period / step, against the line fitted to them.

    The step is taken from codes 0 and 255, as the presets take it. The line has its own slope and
    intercept, because the LMS trims the gain and the loop absorbs any offset.
    """
    delays = np.asarray(delays, dtype=float)
    if delays.shape != (CODES,) or not np.all(np.isfinite(delays)):
        raise MeasureError(f"need {CODES} finite delays")
    step = (delays[-1] - delays[0]) / (CODES - 1)
    if step <= 0:
        raise MeasureError("delay does not grow with code")

    top = min(CODES - 1, math.ceil(2 * period / step))
    codes = np.arange(top + 1)
    used = delays[: top + 1]
    slope, offset = np.polyfit(codes, used, 1)
    return {
        "used_top_code": int(top),
        "inl_used_ps": np.max(np.abs(used - (offset + slope * codes))) * 1e12,
    }


def figures(rise, fall):
    result = linearity(rise)
    result.update(used_linearity(rise))
    result["delay_min_ns"] = rise[0] * 1e9
    result["delay_max_ns"] = rise[-1] * 1e9
    result["fall_range_ns"] = (fall[-1] - fall[0]) * 1e9
    return result


def main(argv):
    if len(argv) > 1:
        path = argv[1]
    elif os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], DELAYS_FILE)
    else:
        print("usage: dtc_measure.py DELAYS_FILE (or set SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        rise, fall = read_delays(path)
        result = figures(rise, fall)
    except MeasureError as error:
        print(f"dtc_measure: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
