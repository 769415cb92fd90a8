"""Fits of the block tables to what the block decks measure."""

import re

import numpy as np

from clamod.runs import BenchError

FILTER_RESIDUAL = 0.03
DTC_CODES = 256


class FitError(BenchError):
    pass


def _finite(name, values):
    array = np.asarray(values, dtype=float)
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise FitError(f"{name} is missing or not finite")
    return array


# oscillator

def tuning_table(volts, curves, bands=16):
    """Checked (vctrl, frequency) table: vctrl rising, every band rising with it, band 0 fastest."""
    volts = _finite("vctrl points", volts)
    curves = _finite("tuning curves", curves)
    if curves.ndim != 2 or curves.shape != (bands, volts.size):
        raise FitError(f"tuning curves of shape {curves.shape}, expected ({bands}, {volts.size})")
    if volts.size < 3 or np.any(np.diff(volts) <= 0):
        raise FitError("vctrl points must rise, three or more")
    if np.any(curves <= 0):
        raise FitError("a band has no frequency at some vctrl")
    for band, curve in enumerate(curves):
        if np.any(np.diff(curve) <= 0):
            raise FitError(f"band {band} does not rise with vctrl")
    if np.any(np.diff(curves, axis=0) >= 0):
        raise FitError("bands are not in order, band 0 fastest")
    return volts, curves


def slope_at(volts, curve, point):
    """Slope of one tuning curve at point, from a quadratic through its three nearest points."""
    volts = np.asarray(volts, dtype=float)
    curve = np.asarray(curve, dtype=float)
    nearest = np.sort(np.argsort(np.abs(volts - point))[:3])
    coefficients = np.polyfit(volts[nearest], curve[nearest], 2)
    return float(2 * coefficients[0] * point + coefficients[1])


# charge pump

def pump_currents(up_on, down_on, idle):
    """Icp up and down by icode from the held-on DC runs, each net of the idle output."""
    up_on, down_on, idle = (_finite(name, values) for name, values in
                            (("up current", up_on), ("down current", down_on), ("idle current", idle)))
    if not up_on.shape == down_on.shape == idle.shape:
        raise FitError("pump runs of different lengths")
    up = up_on - idle
    down = idle - down_on
    if np.any(up <= 0) or np.any(down <= 0):
        raise FitError("the pump sources or sinks no current at some icode")
    if np.any(np.diff(up) <= 0) or np.any(np.diff(down) <= 0):
        raise FitError("Icp does not rise with icode")
    return up, down


def bleed_lsb(plus_full, minus_full, full_code=15):
    """Bleed step from the outputs at +full and -full scale."""
    plus_full, minus_full = float(plus_full), float(minus_full)
    if not (np.isfinite(plus_full) and np.isfinite(minus_full)):
        raise FitError("bleed current is not finite")
    step = (plus_full - minus_full) / (2 * full_code)
    if step <= 0:
        raise FitError(f"bleed code +{full_code} gives no more current than -{full_code}")
    return step


# phase detector

def pfd_timing(ref_edge, fb_edge, up_rise, up_fall, down_rise, down_fall):
    """Reset pulse (both outputs high) and skew (dn path minus up path) of one PFD cycle."""
    values = _finite("PFD edges", [ref_edge, fb_edge, up_rise, up_fall, down_rise, down_fall])
    ref_edge, fb_edge, up_rise, up_fall, down_rise, down_fall = values
    if not (up_rise > ref_edge and down_rise > fb_edge and up_fall > up_rise and down_fall > down_rise):
        raise FitError("PFD edges out of order")
    reset = min(up_fall, down_fall) - max(up_rise, down_rise)
    if reset <= 0:
        raise FitError("up and dn are never high together")
    skew = (down_rise - fb_edge) - (up_rise - ref_edge)
    return float(reset), float(skew)


# loop filter

def filter_admittance(frequency, resistance, c1, c2):
    omega = 2j * np.pi * np.asarray(frequency, dtype=float)
    return omega * c2 + 1 / (resistance + 1 / (omega * c1))


def filter_fit(frequency, admittance):
    """R, C1 and C2 of the series R-C1 with shunt C2 that best match admittance at vctrl.

    Gauss-Newton on the logarithms, from the low- and high-frequency asymptotes. Fails when the
    fit misses any point by more than 3%."""
    frequency = _finite("filter frequencies", frequency)
    admittance = np.asarray(admittance, dtype=complex)
    if admittance.shape != frequency.shape or frequency.size < 6 or not np.all(np.isfinite(admittance)):
        raise FitError("filter admittance is missing or not finite")
    omega = 2 * np.pi * frequency
    total = admittance[0].imag / omega[0]
    c2 = admittance[-1].imag / omega[-1]
    conductance = admittance[-1].real
    if total <= 0 or c2 <= 0 or conductance <= 0 or total <= c2:
        raise FitError("the filter admittance is not that of a series R-C with a shunt C")
    parameters = np.log([1 / conductance, total - c2, c2])

    def residual(values):
        model = filter_admittance(frequency, *np.exp(values))
        error = (model - admittance) / np.abs(admittance)
        return np.concatenate([error.real, error.imag])

    for _ in range(50):
        base = residual(parameters)
        jacobian = np.empty((base.size, 3))
        for index in range(3):
            nudged = parameters.copy()
            nudged[index] += 1e-6
            jacobian[:, index] = (residual(nudged) - base) / 1e-6
        step, *_ = np.linalg.lstsq(jacobian, -base, rcond=None)
        parameters = parameters + np.clip(step, -1, 1)
        if np.max(np.abs(step)) < 1e-9:
            break
    resistance, c1, c2 = np.exp(parameters)
    worst = float(np.max(np.abs(filter_admittance(frequency, resistance, c1, c2) - admittance)
                         / np.abs(admittance)))
    if worst > FILTER_RESIDUAL:
        raise FitError(f"the filter fit misses the admittance by {worst * 100:.1f}%")
    return float(resistance), float(c1), float(c2), worst


# DTC

SEGMENT_BITS = 6
SEGMENTS = DTC_CODES >> SEGMENT_BITS
SEGMENT_TOP = (1 << SEGMENT_BITS) - 1


def dtc_fit_codes():
    """Codes the table is built from: code 0, each low bit alone, and both ends of every segment."""
    low = [1 << bit for bit in range(SEGMENT_BITS)]
    starts = [segment << SEGMENT_BITS for segment in range(SEGMENTS)]
    ends = starts + [start + SEGMENT_TOP for start in starts]
    return sorted(set([0] + low + ends))


def dtc_segments(delays):
    """Start delay and scale of each segment of 64 codes, and the weights of the six low bits.

    The low bits add their measured weights inside a segment, scaled so that the segment's top
    code lands on its measured delay. The bits load the same chain, so they do not add exactly
    (35 ps short at code 255 at ss), and measured segment ends take most of that out."""
    missing = [code for code in dtc_fit_codes() if code not in delays]
    if missing:
        raise FitError(f"DTC delays missing for codes {missing}")
    values = np.array([delays[code] for code in dtc_fit_codes()], dtype=float)
    if not np.all(np.isfinite(values)):
        raise FitError("DTC delays are not finite")
    weights = np.array([delays[1 << bit] - delays[0] for bit in range(SEGMENT_BITS)], dtype=float)
    if np.any(weights <= 0):
        raise FitError("a DTC bit does not add delay")
    starts, scales = [], []
    for segment in range(SEGMENTS):
        first = segment << SEGMENT_BITS
        span = delays[first + SEGMENT_TOP] - delays[first]
        if span <= 0 or (segment and delays[first] <= delays[first - 1]):
            raise FitError(f"DTC delay does not grow across codes {first} to {first + SEGMENT_TOP}")
        starts.append(float(delays[first]))
        scales.append(float(span / weights.sum()))
    return np.array(starts), np.array(scales), weights


def dtc_table(starts, scales, weights):
    codes = np.arange(DTC_CODES)
    bits = (codes[:, None] >> np.arange(SEGMENT_BITS)[None, :]) & 1
    segment = codes >> SEGMENT_BITS
    return np.asarray(starts)[segment] + np.asarray(scales)[segment] * (bits @ np.asarray(weights, dtype=float))


def table_error(table, delays):
    """Largest difference between the table and the codes measured only to check it."""
    checks = [code for code in delays if code not in dtc_fit_codes()]
    if not checks:
        raise FitError("no DTC code checks the table")
    return max(abs(table[code] - delays[code]) for code in checks), checks


# device area

_SIZE = re.compile(r"\b(w|l)\s*=\s*([0-9.eE+-]+)", re.I)


def _sizes(line):
    found = {key.lower(): float(value) for key, value in _SIZE.findall(line)}
    if "w" not in found or "l" not in found:
        raise FitError(f"no W and L in {line.split()[0]}")
    return found["w"] * found["l"]


def device_area(top, subcircuits):
    """Summed W*L of MOSFETs, MIM capacitors and resistors under top, each instance counted.

    subcircuits is {name: (file, [element lines])} as netlist.read_subcircuits gives it."""
    counted = {"mosfet": 0.0, "mim": 0.0, "resistor": 0.0}

    def walk(name, multiplier, trail):
        if name not in subcircuits:
            raise FitError(f"{'.'.join(trail)}: subcircuit {name} is not defined")
        if name in trail:
            raise FitError(f"{name} instantiates itself")
        for line in subcircuits[name][1]:
            fields = line.split()
            if fields[0][0].lower() != "x":
                continue
            line = re.sub(r"\s*=\s*", "=", re.sub(r"'[^']*'|\{[^}]*\}", "0", line))
            words = [word for word in line.split()[1:] if "=" not in word]
            model = words[-1]
            if re.match(r"sky130_fd_pr__[np]fet", model):
                counted["mosfet"] += multiplier * _sizes(line)
            elif model.startswith("sky130_fd_pr__cap_mim"):
                count = re.search(r"\bMF\s*=\s*([0-9]+)", line, re.I)
                counted["mim"] += multiplier * _sizes(line) * (int(count.group(1)) if count else 1)
            elif model.startswith("sky130_fd_pr__res"):
                counted["resistor"] += multiplier * _sizes(line)
            elif model.startswith("sky130_fd_pr__"):
                raise FitError(f"{name}.{fields[0]}: kit device {model} is not counted")
            else:
                walk(model, multiplier, trail + [name])

    walk(top, 1, [])
    return counted
