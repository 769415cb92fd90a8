"""Block tables, sampled-loop analysis and the edge-by-edge loop model."""

import bisect
import cmath
import json
import math
from collections import deque
from dataclasses import asdict, dataclass, fields
from typing import NamedTuple

import numpy as np

from clamod.mash import GAIN_FRAC_BITS, Mash, nf_words

REFERENCE_FREQUENCY = 50e6
BANDS = 16
ICODES = 16
DTC_CODES = 256
BLEED_WORDS = 32
BLEED_SIGN = 1 << 4
MON_DIVIDE = 16

# Design point of the plan
NOMINAL_ICP = 75e-6
NOMINAL_ICODE = 4
NOMINAL_KVCO = 200e6
NOMINAL_N = 20.0

# Nominal oscillator: band 4 runs 1 GHz at vhold
FASTEST_BAND = 1.4e9
BAND_STEP = 0.1
KVCO_OVER_FREQUENCY = 0.2
VCTRL_STEP = 0.05

# Nominal pump, filter, DTC and PFD. Icp is 75 µA at icode 4 as in the loop
# bench, 3 µA above the datasheet's 40 µA + 8 µA·icode.
ICP_STEP = 8e-6
BLEED_LSB_OF_ICP = 2e-4
LPF_R = 25e3
LPF_C1 = 18e-12
LPF_C2 = 0.2e-12
DTC_OFFSET = 2.0e-9
DTC_LSB = 12e-12
RETIME_DELAY = 0.5e-9
RESET_PULSE = 200e-12
VHOLD = 0.85
WINDOW = (0.4, 1.3)

# Nominal tracking path: +-23% of frequency over vtrack = vhold +- 0.3 V, about
# 100 us in the loop, parked in 0.15 us, flagged 0.27 V from vhold
TRACK_OFFSETS = (-0.4, -0.3, -0.15, 0.0, 0.15, 0.3, 0.4)
TRACK_RATIOS = (0.76, 0.77, 0.885, 1.0, 1.115, 1.23, 1.24)
TRACK_TIME_CONSTANT = 100e-6
TRACK_SLEW = 1.0e3
TRACK_PARK = 0.15e-6
TRACK_END = 0.27

# Loop behaviour the tables do not hold
HOLD_TIME_CONSTANT = 0.3e-6
DIV_CLK_HIGH_CYCLES = 4
SEARCH_COUNT = REFERENCE_FREQUENCY / 8
DRIFT_ALLOWANCE = 0.03
# margin of the acquisition range, which the tracking path leaves free of drift
ACQUISITION_MARGIN = 0.015

# The ring never stops while enabled, so a curve extended past its table is
# floored at this share of its slowest point
VCO_FLOOR = 0.1

# Root finding and crossover search, bounded by counts
VCTRL_RESOLUTION = 1e-9
NEWTON_STEPS = 40
TIME_TOLERANCE = 1e-16
BISECTION_STEPS = 80
LOWEST_CROSSOVER = 1e3
SEARCH_POINTS = 400


class TableError(ValueError):
    pass


# Piecewise-linear curves, extended by their end segments

def _segment(xs, x):
    return min(max(bisect.bisect_right(xs, x) - 1, 0), len(xs) - 2)


def _slope(xs, ys, index):
    return (ys[index + 1] - ys[index]) / (xs[index + 1] - xs[index])


def interpolate(xs, ys, x):
    index = _segment(xs, x)
    return ys[index] + _slope(xs, ys, index) * (x - xs[index])


def local_slope(xs, ys, x):
    return _slope(xs, ys, _segment(xs, x))


def invert(xs, ys, y):
    """x where the nondecreasing curve ys(xs) reaches y."""
    index = _segment(ys, y)
    slope = _slope(xs, ys, index)
    if slope <= 0:
        return xs[index]
    return xs[index] + (y - ys[index]) / slope


# Table checks

def _number(name, value, low=-math.inf, high=math.inf):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TableError(f"{name} must be a number, got {value!r}")
    if not math.isfinite(value):
        raise TableError(f"{name} is {value}")
    if not low <= value <= high:
        raise TableError(f"{name} = {value} lies outside {low} to {high}")
    return float(value)


def _numbers(name, values, length, low=-math.inf):
    if not isinstance(values, (list, tuple)) or len(values) != length:
        count = len(values) if isinstance(values, (list, tuple)) else type(values).__name__
        raise TableError(f"{name} must hold {length} values, got {count}")
    return [_number(f"{name}[{index}]", value, low) for index, value in enumerate(values)]


def _text(name, value):
    if not isinstance(value, str):
        raise TableError(f"{name} must be text, got {value!r}")
    return value


@dataclass
class BlockTables:
    corner: str
    vdd: float
    temp: float
    vco_vctrl: list
    vco_freq: list
    icp_up: list
    icp_dn: list
    bleed_lsb: float
    reset_pulse: float
    pfd_skew: float
    lpf_r: float
    lpf_c1: float
    lpf_c2: float
    vhold: float
    window: list
    dtc_delay: list
    retime_delay: float
    bb_offset: float
    mon_divide: int
    track_offset: list
    track_ratio: list
    track_rate: float
    track_slew: float
    track_park: float
    track_end: float
    source: str

    def __post_init__(self):
        self.corner = _text("corner", self.corner)
        self.source = _text("source", self.source)
        self.vdd = _number("vdd", self.vdd, 0.0)
        self.temp = _number("temp", self.temp)
        self._check_oscillator()
        self.icp_up = _numbers("icp_up", self.icp_up, ICODES, 0.0)
        self.icp_dn = _numbers("icp_dn", self.icp_dn, ICODES, 0.0)
        if min(self.icp_up + self.icp_dn) <= 0:
            raise TableError("every pump current must be above zero")
        self.bleed_lsb = _number("bleed_lsb", self.bleed_lsb, 0.0)
        self.reset_pulse = _number("reset_pulse", self.reset_pulse, 0.0)
        self.pfd_skew = _number("pfd_skew", self.pfd_skew)
        for name in ("lpf_r", "lpf_c1", "lpf_c2"):
            setattr(self, name, _number(name, getattr(self, name), 0.0))
            if getattr(self, name) == 0:
                raise TableError(f"{name} must be above zero")
        self.window = _numbers("window", self.window, 2)
        if not self.window[0] < self.window[1]:
            raise TableError(f"window {self.window} is empty")
        self.vhold = _number("vhold", self.vhold, *self.window)
        self.dtc_delay = _numbers("dtc_delay", self.dtc_delay, DTC_CODES, 0.0)
        if self.dtc_delay[-1] <= self.dtc_delay[0]:
            raise TableError("the DTC delay does not grow from code 0 to code 255")
        self.retime_delay = _number("retime_delay", self.retime_delay, 0.0)
        self.bb_offset = _number("bb_offset", self.bb_offset)
        if isinstance(self.mon_divide, bool) or not isinstance(self.mon_divide, int) \
                or self.mon_divide < 1:
            raise TableError(f"mon_divide must be a whole number above zero, got {self.mon_divide!r}")
        self._check_tracking()

    def _check_tracking(self):
        if not isinstance(self.track_offset, (list, tuple)) or len(self.track_offset) < 2:
            raise TableError("track_offset must hold two points or more")
        self.track_offset = _numbers("track_offset", self.track_offset, len(self.track_offset))
        if any(b <= a for a, b in zip(self.track_offset, self.track_offset[1:])):
            raise TableError("track_offset must rise strictly")
        if not self.track_offset[0] < 0 < self.track_offset[-1]:
            raise TableError("track_offset must span vhold")
        self.track_ratio = _numbers("track_ratio", self.track_ratio, len(self.track_offset), 0.0)
        if min(self.track_ratio) <= 0 or any(b < a for a, b in zip(self.track_ratio, self.track_ratio[1:])) \
                or self.track_ratio[-1] <= self.track_ratio[0]:
            raise TableError("track_ratio must rise with vtrack from above zero")
        for name in ("track_rate", "track_slew", "track_park", "track_end"):
            setattr(self, name, _number(name, getattr(self, name), 0.0))
            if getattr(self, name) == 0:
                raise TableError(f"{name} must be above zero")

    def _check_oscillator(self):
        if not isinstance(self.vco_vctrl, (list, tuple)) or len(self.vco_vctrl) < 2:
            raise TableError("vco_vctrl must hold two points or more")
        self.vco_vctrl = _numbers("vco_vctrl", self.vco_vctrl, len(self.vco_vctrl))
        if any(b <= a for a, b in zip(self.vco_vctrl, self.vco_vctrl[1:])):
            raise TableError("vco_vctrl must rise strictly")
        if not isinstance(self.vco_freq, (list, tuple)) or len(self.vco_freq) != BANDS:
            raise TableError(f"vco_freq must hold {BANDS} bands")
        curves = []
        for band, curve in enumerate(self.vco_freq):
            curve = _numbers(f"vco_freq[{band}]", curve, len(self.vco_vctrl), 0.0)
            if curve[0] <= 0 or any(b < a for a, b in zip(curve, curve[1:])) or curve[-1] <= curve[0]:
                raise TableError(f"band {band} does not rise with vctrl from above zero")
            curves.append(curve)
        self.vco_freq = curves

    # JSON

    def to_json(self):
        return json.dumps(asdict(self), indent=1, allow_nan=False)

    @classmethod
    def from_json(cls, text):
        try:
            data = json.loads(text)
        except ValueError as error:
            raise TableError(f"not JSON: {error}") from error
        if not isinstance(data, dict):
            raise TableError("the tables must be one JSON object")
        names = {item.name for item in fields(cls)}
        if set(data) != names:
            missing, extra = sorted(names - set(data)), sorted(set(data) - names)
            raise TableError(f"missing {missing}, unknown {extra}")
        return cls(**data)

    # Oscillator

    def vco_frequency(self, band, vctrl):
        curve = self.vco_freq[band]
        return max(interpolate(self.vco_vctrl, curve, vctrl), VCO_FLOOR * curve[0])

    def kvco(self, band, vctrl):
        return local_slope(self.vco_vctrl, self.vco_freq[band], vctrl)

    def lock_vctrl(self, band, frequency):
        return invert(self.vco_vctrl, self.vco_freq[band], frequency)

    # Tracking path

    def track_factor(self, vtrack):
        """Frequency at vtrack over the frequency at mid-range (vtrack = vhold), flat past the table."""
        offset = min(max(vtrack - self.vhold, self.track_offset[0]), self.track_offset[-1])
        return (interpolate(self.track_offset, self.track_ratio, offset)
                / interpolate(self.track_offset, self.track_ratio, 0.0))

    def track_limits(self):
        """Lowest and highest vtrack that the cell reaches."""
        return self.vhold + self.track_offset[0], self.vhold + self.track_offset[-1]

    def track_for(self, factor):
        """vtrack that gives factor, clipped to the table."""
        ratio = factor * interpolate(self.track_offset, self.track_ratio, 0.0)
        ratio = min(max(ratio, self.track_ratio[0]), self.track_ratio[-1])
        return self.vhold + invert(self.track_offset, self.track_ratio, ratio)

    def reach_need(self, band):
        """Fractional (down, up) reach a locked band needs from vhold.

        Each is half the step to the neighbour plus one count of the final
        search and the drift allowance. An end band borrows the step of its
        one neighbour.
        """
        centre = [self.vco_frequency(b, self.vhold) for b in range(BANDS)]
        faster = centre[band - 1] if band > 0 else None
        slower = centre[band + 1] if band < BANDS - 1 else None
        step_up = (faster if faster is not None else 2 * centre[band] - slower) / centre[band] - 1
        step_down = 1 - slower / centre[band] if slower is not None else step_up
        count = SEARCH_COUNT / centre[band]
        return (step_down / 2 + count + DRIFT_ALLOWANCE, step_up / 2 + count + DRIFT_ALLOWANCE)

    def acquisition_range(self, band):
        """vctrl over which the loop acquires in a band with the tracking path parked: from vhold,
        half the step to each neighbour, one search count and ACQUISITION_MARGIN, inside the window."""
        centre = self.vco_frequency(band, self.vhold)
        down, up = (need - DRIFT_ALLOWANCE + ACQUISITION_MARGIN for need in self.reach_need(band))
        low = self.lock_vctrl(band, centre * (1 - down))
        high = self.lock_vctrl(band, centre * (1 + up))
        return (min(max(low, self.window[0]), self.vhold), max(min(high, self.window[1]), self.vhold))

    def occupied_range(self, band):
        """vctrl from the lowest to the highest lock the band must hold, inside the window."""
        centre = self.vco_frequency(band, self.vhold)
        down, up = self.reach_need(band)
        low = self.lock_vctrl(band, centre * (1 - down))
        high = self.lock_vctrl(band, centre * (1 + up))
        return (min(max(low, self.window[0]), self.vhold), max(min(high, self.window[1]), self.vhold))

    # Pump and DTC

    def icp(self, icode):
        return (self.icp_up[icode] + self.icp_dn[icode]) / 2

    def bleed_current(self, word):
        """Current into vctrl; bleed[4] set sinks from vctrl."""
        magnitude = (word & (BLEED_SIGN - 1)) * self.bleed_lsb
        return -magnitude if word & BLEED_SIGN else magnitude

    @property
    def dtc_lsb(self):
        return (self.dtc_delay[-1] - self.dtc_delay[0]) / (DTC_CODES - 1)

    def dtc_gain(self, vco_frequency):
        """The 8.8 gain word of one VCO period in DTC steps."""
        return round((1 / vco_frequency) / self.dtc_lsb * (1 << GAIN_FRAC_BITS))

    def loop_delay(self, vco_frequency):
        """VCO edge to fb at the mean code, which is one period above code 0 when g is trimmed."""
        code = min(round((1 / vco_frequency) / self.dtc_lsb), DTC_CODES - 1)
        return self.retime_delay + self.dtc_delay[code]


def nominal_tables():
    vctrl = [round(WINDOW[0] + VCTRL_STEP * i, 6)
             for i in range(round((WINDOW[1] - WINDOW[0]) / VCTRL_STEP) + 1)]
    centres = [FASTEST_BAND / (1 + BAND_STEP * band) for band in range(BANDS)]
    curves = [[centre * (1 + KVCO_OVER_FREQUENCY * (v - VHOLD)) for v in vctrl] for centre in centres]
    icp = [NOMINAL_ICP + ICP_STEP * (icode - NOMINAL_ICODE) for icode in range(ICODES)]
    return BlockTables(
        corner="nominal", vdd=1.8, temp=25.0,
        vco_vctrl=vctrl, vco_freq=curves, icp_up=list(icp), icp_dn=list(icp),
        bleed_lsb=BLEED_LSB_OF_ICP * NOMINAL_ICP, reset_pulse=RESET_PULSE, pfd_skew=0.0,
        lpf_r=LPF_R, lpf_c1=LPF_C1, lpf_c2=LPF_C2, vhold=VHOLD, window=list(WINDOW),
        dtc_delay=[DTC_OFFSET + DTC_LSB * code for code in range(DTC_CODES)],
        retime_delay=RETIME_DELAY, bb_offset=0.0, mon_divide=MON_DIVIDE,
        track_offset=list(TRACK_OFFSETS), track_ratio=list(TRACK_RATIOS),
        track_rate=nominal_track_rate(), track_slew=TRACK_SLEW, track_park=TRACK_PARK,
        track_end=TRACK_END, source="nominal values of the plan")


def track_time_constant(tables):
    """Time constant of the tracking path in the locked loop, K / (rate·k_t), with K = Kvco/f and
    k_t = d ln f / d vtrack at mid-range, K the mean over the bands at vhold."""
    ratios = [tables.kvco(band, tables.vhold) / tables.vco_frequency(band, tables.vhold) for band in range(BANDS)]
    centre = tables.track_offset.index(0.0)
    slope = ((tables.track_ratio[centre + 1] - tables.track_ratio[centre - 1])
             / (tables.track_offset[centre + 1] - tables.track_offset[centre - 1]) / tables.track_ratio[centre])
    return float(np.mean(ratios)) / (tables.track_rate * slope)


def nominal_track_rate():
    """dvtrack/dt per volt of vctrl - vhold that gives the plan's time constant in the loop.

    With the main loop holding the frequency, vctrl - vhold = -(k_t / K)·(vtrack - v0), so
    tau = K / (rate·k_t), K = Kvco/f and k_t = d ln f / d vtrack at mid-range.
    """
    slope = (TRACK_RATIOS[4] - TRACK_RATIOS[2]) / (TRACK_OFFSETS[4] - TRACK_OFFSETS[2])
    return KVCO_OVER_FREQUENCY / (TRACK_TIME_CONSTANT * slope)


# icode table

# Icp and Kvco at N = 20 that give the specification's 3 MHz with the filter's R, C1 and C2
TABLE_ICP = 61e-6
TABLE_KVCO = 250e6


def icode_table(tables, nf=NOMINAL_N):
    """icode per band that keeps Icp·Kvco/N nearest 61 µA · 250 MHz/V / 20.

    A band's lock point is vhold, where the tracking path holds every locked
    channel, with N its own frequency there over the reference.
    """
    target = TABLE_ICP * TABLE_KVCO / nf
    table = []
    for band in range(BANDS):
        n = tables.vco_frequency(band, tables.vhold) / REFERENCE_FREQUENCY
        kvco_over_n = tables.kvco(band, tables.vhold) / n
        misses = [abs(math.log(tables.icp(icode) * kvco_over_n / target)) for icode in range(ICODES)]
        table.append(misses.index(min(misses)))
    return table


# Sampled loop

class LoopMargin(NamedTuple):
    crossover: float
    margin: float


@dataclass(frozen=True)
class LoopGain:
    """Open loop Icp·Kvco·Z(s)/(N·s), Z = (R + 1/sC1) ∥ 1/sC2, with a loop delay."""
    gain: float
    zero: float
    pole: float
    delay: float
    period: float

    def continuous(self, frequency):
        s = 2j * math.pi * np.asarray(frequency, dtype=float)
        return self.gain * (1 + s * self.zero) / (s * s * (1 + s * self.pole)) * np.exp(-s * self.delay)

    def half_period(self, frequency):
        """Continuous loop times exp(-s·T/2), the plan's estimate of sampling."""
        s = 2j * math.pi * np.asarray(frequency, dtype=float)
        return self.continuous(frequency) * np.exp(-s * self.period / 2)

    def sampled(self, frequency):
        """Impulse-invariant loop: h(kT - delay) of h(t) = gain·T·(t + (τz - τp)(1 - e^(-t/τp)))."""
        whole, part = divmod(self.delay, self.period)
        period = self.period
        z_inverse = np.exp(-2j * math.pi * np.asarray(frequency, dtype=float) * period)
        alpha = math.exp(-period / self.pole)
        spread = self.zero - self.pole
        ramp = period * z_inverse / (1 - z_inverse) ** 2
        step = (spread - part) * z_inverse / (1 - z_inverse)
        decay = spread * math.exp(part / self.pole) * alpha * z_inverse / (1 - alpha * z_inverse)
        return self.gain * period * (ramp + step - decay) * z_inverse ** whole

    def impulse_response(self, cycles):
        """h(kT - delay) for k = 0 .. cycles - 1: fb shift per second of phase error k cycles before."""
        t = np.arange(cycles) * self.period - self.delay
        ramp = t + (self.zero - self.pole) * (1 - np.exp(-np.maximum(t, 0) / self.pole))
        return np.where(t > 0, self.gain * self.period * ramp, 0.0)


def loop_gain(tables, band, nf, vctrl, icode, delay=None, reference_frequency=REFERENCE_FREQUENCY,
              factor=1.0):
    """factor is the tracking path's scale on the whole ring, which scales Kvco with it."""
    n = float(nf)
    kvco = tables.kvco(band, vctrl) * factor
    c_total = tables.lpf_c1 + tables.lpf_c2
    c_series = tables.lpf_c1 * tables.lpf_c2 / c_total
    if delay is None:
        delay = tables.loop_delay(n * reference_frequency)
    return LoopGain(gain=tables.icp(icode) * kvco / (n * c_total),
                    zero=tables.lpf_r * tables.lpf_c1, pole=tables.lpf_r * c_series,
                    delay=delay, period=1 / reference_frequency)


def crossover_and_margin(response, nyquist):
    """Unity-gain frequency and 180° + phase there, or nan where there is none below nyquist."""
    grid = np.geomspace(LOWEST_CROSSOVER, nyquist, SEARCH_POINTS)
    below = np.nonzero(np.abs(response(grid)) < 1)[0]
    if len(below) == 0 or below[0] == 0:
        return LoopMargin(math.nan, math.nan)
    low, high = grid[below[0] - 1], grid[below[0]]
    for _ in range(BISECTION_STEPS):
        middle = math.sqrt(low * high)
        if abs(response(middle)) >= 1:
            low = middle
        else:
            high = middle
    crossover = math.sqrt(low * high)
    return LoopMargin(crossover, math.degrees(cmath.phase(-complex(response(crossover)))))


def sampled_loop(tables, band, nf, vctrl, icode, delay=None, reference_frequency=REFERENCE_FREQUENCY,
                 method="impulse", factor=1.0):
    """Crossover (Hz) and phase margin (deg) of the sampled loop.

    method "impulse" is the exact impulse-invariant loop, which the edge model
    follows; "half_period" is the plan's estimate, the continuous loop times
    exp(-s·T/2), which gives about 8° less at 3 MHz. delay defaults to the
    retiming plus the DTC delay at its mean code.
    """
    loop = loop_gain(tables, band, nf, vctrl, icode, delay, reference_frequency, factor)
    responses = {"impulse": loop.sampled, "half_period": loop.half_period}
    if method not in responses:
        raise ValueError(f"method must be one of {sorted(responses)}, got {method!r}")
    return crossover_and_margin(responses[method], reference_frequency / 2)


def continuous_loop(tables, band, nf, vctrl, icode, delay=0.0, reference_frequency=REFERENCE_FREQUENCY):
    loop = loop_gain(tables, band, nf, vctrl, icode, delay, reference_frequency)
    return crossover_and_margin(loop.continuous, reference_frequency / 2)


def predicted_phase_step(loop, step, cycles):
    """Phase error e_k = fb_k - ref_k of the linear sampled loop after the reference moves by step.

    e_k = y_k - step with y_k = -sum_{j<k} h(k - j)·e_j.
    """
    response = loop.impulse_response(cycles + 1)
    errors = np.zeros(cycles)
    for k in range(cycles):
        errors[k] = -np.dot(response[k:0:-1], errors[:k]) - step
    return errors


# Edge model

IDLE, UP, DOWN, RESET = range(4)
REF_EDGE, FB_EDGE, RESET_END, WINDOW_END = range(4)


@dataclass(slots=True, frozen=True)
class CycleRecord:
    """One step. vctrl and vco_frequency are means over the step, and the
    phase error is that of the fb edge nearest the reference edge."""
    cycle: int
    ref_time: float
    fb_time: float
    phase_error: float
    vctrl: float
    vco_frequency: float
    early: bool
    code: int
    residue: int
    mon_edges: tuple
    fb_count: int


@dataclass(slots=True, frozen=True)
class FbEdge:
    time: float
    code: int
    residue: int
    fall: float


def _word(name, value, count):
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < count:
        raise ValueError(f"{name} = {value!r} is not a word from 0 to {count - 1}")
    return value


def _channel(nf):
    nf_words(nf)
    return nf


def _register(name, check):
    """A ref_clk register: a write waits for the next reference edge, a read gives the last write."""
    def read(self):
        return self._registers.get(name, getattr(self, "_" + name))

    def write(self, value):
        self._registers[name] = check(value)

    return property(read, write)


class LoopModel:
    """The loop one reference cycle a step, with the MASH mirror in the divider path.

    Step k covers the window from T/2 before reference edge k to T/2 after it.
    band, icode, hold, nf, mash_enabled and vco_enabled are ref_clk registers
    and take effect at the next reference edge. gain and bleed are LMS
    registers on div_clk and take effect at the next divider edge, after the
    MASH has sampled the old gain, as in the logic. With mash_enabled off the
    MASH is held in reset, so the divider counts nint and the code stays 0.

    The tracking voltage vtrack scales the whole ring. It integrates the step's
    mean vctrl - vhold at the end of every step, and hold parks it at vhold.
    """

    def __init__(self, tables, nf, band, icode, gain=0, bleed=0, vctrl=None, hold=False,
                 mash_enabled=True, vco_enabled=True, mon_count=0.0, vtrack=None):
        self.tables = tables
        self.period = 1 / REFERENCE_FREQUENCY
        self._c_total = tables.lpf_c1 + tables.lpf_c2
        self._tau_filter = tables.lpf_r * tables.lpf_c1 * tables.lpf_c2 / self._c_total
        self._share_c1 = tables.lpf_c1 / self._c_total
        self._share_c2 = tables.lpf_c2 / self._c_total

        self._registers = {}
        self._lms_registers = {}
        self._nf = _channel(nf)
        self._band = _word("band", band, BANDS)
        self._icode = _word("icode", icode, ICODES)
        self._bleed = _word("bleed", bleed, BLEED_WORDS)
        self._hold = bool(hold)
        self._mash_enabled = bool(mash_enabled)
        self._vco_enabled = bool(vco_enabled)
        self._bleed_current = tables.bleed_current(self._bleed)
        self.mash = Mash(*nf_words(nf), gain)

        self.vtrack = tables.vhold if vtrack is None else float(vtrack)
        if vctrl is None:
            vctrl = tables.lock_vctrl(band, nf * REFERENCE_FREQUENCY / tables.track_factor(self.vtrack))
        self.v1 = self.v2 = float(vctrl)

        self.time = 0.0
        self.phase = 0.0
        self.vco_cycles = 0.0
        self.vctrl_area = 0.0
        self._divider_target = self.mash.modulus
        self._mon_target = tables.mon_divide - mon_count % tables.mon_divide
        self._residues = deque([None, None, self.mash.residue], maxlen=3)

        self._pfd = IDLE
        self._reset_end = math.inf
        self._arrivals = deque()
        self._fb_history = deque(maxlen=4)

        self.cycle = 0
        self._ref_shift = 0.0
        self._ref_start = self._first_fb_estimate()
        self.last = None

    # Register writes

    nf = _register("nf", _channel)
    band = _register("band", lambda value: _word("band", value, BANDS))
    icode = _register("icode", lambda value: _word("icode", value, ICODES))
    hold = _register("hold", bool)
    mash_enabled = _register("mash_enabled", bool)
    vco_enabled = _register("vco_enabled", bool)

    @property
    def gain(self):
        return self._lms_registers.get("gain", self.mash.gain)

    @gain.setter
    def gain(self, value):
        self._lms_registers["gain"] = _word("gain", value, 1 << 16)

    @property
    def bleed(self):
        return self._lms_registers.get("bleed", self._bleed)

    @bleed.setter
    def bleed(self, value):
        self._lms_registers["bleed"] = _word("bleed", value, BLEED_WORDS)

    @property
    def code(self):
        return self.mash.code

    @property
    def divider_count(self):
        """VCO edges counted since the last divider edge."""
        return math.floor(self.phase)

    def _take_registers(self):
        for name, value in self._registers.items():
            setattr(self, "_" + name, value)
        if "nf" in self._registers:
            self.mash.nint, self.mash.frac = nf_words(self._nf)
        self._registers.clear()

    def _take_lms_registers(self):
        if "gain" in self._lms_registers:
            self.mash.gain = self._lms_registers["gain"]
        if "bleed" in self._lms_registers:
            self._bleed = self._lms_registers["bleed"]
            self._bleed_current = self.tables.bleed_current(self._bleed)
        self._lms_registers.clear()

    # Reference

    def _first_fb_estimate(self):
        """Place reference edge 0 on the first fb edge that the starting vctrl gives."""
        frequency = self._vco_frequency(self.v2)
        if frequency <= 0:
            return self.period
        return self._divider_target / frequency + self.tables.retime_delay + self.tables.dtc_delay[0]

    def shift_reference(self, seconds):
        """Phase step: every later reference edge comes that much later."""
        self._ref_shift += seconds

    def ref_time(self, cycle):
        return self._ref_start + cycle * self.period + self._ref_shift

    # Oscillator

    def _vco_frequency(self, vctrl):
        if not self._vco_enabled:
            return 0.0
        return self.tables.vco_frequency(self._band, vctrl) * self._track_factor

    def _secant_kvco(self, v_start, v_end, f_start):
        if not self._vco_enabled:
            return 0.0
        if abs(v_end - v_start) < VCTRL_RESOLUTION:
            return self.tables.kvco(self._band, v_start) * self._track_factor
        return (self._vco_frequency(v_end) - f_start) / (v_end - v_start)

    # Tracking path

    @property
    def vtrack(self):
        return self._vtrack

    @vtrack.setter
    def vtrack(self, value):
        self._vtrack = float(value)
        self._track_factor = self.tables.track_factor(self._vtrack)

    @property
    def track_end(self):
        """The cell's end-of-range flag."""
        return abs(self._vtrack - self.tables.vhold) >= self.tables.track_end

    def _advance_tracking(self, vctrl, duration):
        tables = self.tables
        if self._hold:
            vtrack = tables.vhold + (self._vtrack - tables.vhold) * math.exp(-duration / tables.track_park)
        else:
            rate = min(max(tables.track_rate * (vctrl - tables.vhold), -tables.track_slew), tables.track_slew)
            low, high = tables.track_limits()
            vtrack = min(max(self._vtrack + rate * duration, low), high)
        self.vtrack = vtrack

    # Filter

    def pump_current(self):
        """Icp_up·up - Icp_dn·dn + bleed, into vctrl."""
        up = self._pfd in (UP, RESET)
        down = self._pfd in (DOWN, RESET)
        current = (up * self.tables.icp_up[self._icode] - down * self.tables.icp_dn[self._icode]
                   + self._bleed_current)
        # The pump has no headroom model, so it stops at the rails
        if (current > 0 and self.v2 >= self.tables.vdd) or (current < 0 and self.v2 <= 0):
            return 0.0
        return current

    def _vctrl_form(self):
        """(p, q, r, tau) of vctrl(t) = p + q·t + r·exp(-t/tau) until the next charge event.

        Pumping, the total charge ramps at I/Ct and v2 - v1 settles to I·R·C1/Ct
        with tau = R·C1·C2/Ct. In hold both nodes relax to vhold.
        """
        if self._hold:
            return self.tables.vhold, 0.0, self.v2 - self.tables.vhold, HOLD_TIME_CONSTANT
        current = self.pump_current()
        mean = self._share_c1 * self.v1 + self._share_c2 * self.v2
        difference_final = current * self._tau_filter / self.tables.lpf_c2
        return (mean + self._share_c1 * difference_final, current / self._c_total,
                self._share_c1 * (self.v2 - self.v1 - difference_final), self._tau_filter)

    def _advance_filter(self, dt):
        decay = math.exp(-dt / (HOLD_TIME_CONSTANT if self._hold else self._tau_filter))
        if self._hold:
            vhold = self.tables.vhold
            v1 = vhold + (self.v1 - vhold) * decay
            v2 = vhold + (self.v2 - vhold) * decay
        else:
            current = self.pump_current()
            mean = self._share_c1 * self.v1 + self._share_c2 * self.v2 + current * dt / self._c_total
            difference_final = current * self._tau_filter / self.tables.lpf_c2
            difference = difference_final + (self.v2 - self.v1 - difference_final) * decay
            v1 = mean - self._share_c2 * difference
            v2 = mean + self._share_c1 * difference
        self.v1 = min(max(v1, 0.0), self.tables.vdd)
        self.v2 = min(max(v2, 0.0), self.tables.vdd)

    # Phase over one constant-current stretch

    def _phase_model(self, dt):
        """VCO cycles over [0, t] with f(v) taken on its secant from vctrl now to vctrl at dt.

        phase(t) = f0·t + K·(q·t²/2 + r·(tau·(1 - e^(-t/tau)) - t))
        """
        p, q, r, tau = self._vctrl_form()
        v_end = p + q * dt + r * math.exp(-dt / tau)
        f_start = self._vco_frequency(self.v2)
        kvco = self._secant_kvco(self.v2, v_end, f_start)
        return f_start, kvco, p, q, r, tau

    @staticmethod
    def _phase(model, t):
        f_start, kvco, _, q, r, tau = model
        return f_start * t + kvco * (q * t * t / 2 + r * (tau * (1 - math.exp(-t / tau)) - t))

    @staticmethod
    def _rate(model, t):
        f_start, kvco, _, q, r, tau = model
        return f_start + kvco * (q * t + r * (math.exp(-t / tau) - 1))

    @staticmethod
    def _vctrl_area(model, t):
        """Integral of vctrl over [0, t]: p·t + q·t²/2 + r·tau·(1 - e^(-t/tau))."""
        _, _, p, q, r, tau = model
        return p * t + q * t * t / 2 + r * tau * (1 - math.exp(-t / tau))

    def _crossing(self, model, cycles, dt):
        """Time within [0, dt] at which the phase has grown by cycles (safeguarded Newton)."""
        low, high = 0.0, dt
        t = min(max(cycles / model[0], 0.0), dt) if model[0] > 0 else dt / 2
        for _ in range(NEWTON_STEPS):
            error = self._phase(model, t) - cycles
            if error > 0:
                high = t
            else:
                low = t
            rate = self._rate(model, t)
            following = t - error / rate if rate > 0 else (low + high) / 2
            if not low <= following <= high:
                following = (low + high) / 2
            if abs(following - t) < TIME_TOLERANCE:
                return following
            t = following
        return t

    def _advance(self, stop, mon_edges):
        """Run to stop, or to the first divider or mon_clk edge before it; True at an edge."""
        dt = stop - self.time
        if dt <= 0:
            return False
        model = self._phase_model(dt)
        target = min(self._divider_target, self._mon_target)
        gained = self._phase(model, dt)
        if self.phase + gained < target:
            self.vctrl_area += self._vctrl_area(model, dt)
            self._advance_filter(dt)
            self.time = stop
            self.phase += gained
            self.vco_cycles += gained
            return False
        t = self._crossing(model, target - self.phase, dt)
        self.vctrl_area += self._vctrl_area(model, t)
        self._advance_filter(t)
        self.time += t
        self.vco_cycles += target - self.phase
        self.phase = target
        if self._mon_target == target:
            mon_edges.append(self.time)
            self._mon_target += self.tables.mon_divide
        if self._divider_target == target:
            self._divider_edge()
        return True

    # Divider, MASH and DTC

    def _divider_edge(self):
        """VCO edge that ends the count: div_clk rises, the DTC delays it into fb."""
        code = self.mash.code
        residue = self._residues[0]
        modulus = self.mash.modulus
        if self._mash_enabled:
            self.mash.div_rise()
            self._take_lms_registers()
            self.mash.div_fall()
            self.mash.dtc_fall()
        else:
            self._take_lms_registers()
            self.mash.reset()
            self._residues.extend((None, None))
        self._residues.append(self.mash.residue)

        rise = self.time + self.tables.retime_delay + self.tables.dtc_delay[code]
        frequency = self._vco_frequency(self.v2)
        fall = rise + DIV_CLK_HIGH_CYCLES / frequency if frequency > 0 else math.inf
        self._arrivals.append(FbEdge(rise, code, residue, fall))

        self.phase -= self._divider_target
        self._mon_target -= self._divider_target
        self._divider_target = modulus

    # PFD

    def _pfd_edge(self, other):
        """A rising edge on one input. other is the state an edge on the other input alone
        leaves, so finding it starts the reset."""
        if self._pfd == RESET:
            return
        if self._pfd == other:
            self._pfd = RESET
            self._reset_end = self.time + self.tables.reset_pulse
        else:
            self._pfd = UP if other == DOWN else DOWN

    def _pfd_release(self):
        self._pfd = IDLE
        self._reset_end = math.inf

    # One reference cycle

    def _next_event(self, ref_time, window_end):
        fb_time = self._arrivals[0].time + self.tables.pfd_skew if self._arrivals else math.inf
        return min((ref_time, REF_EDGE), (fb_time, FB_EDGE), (self._reset_end, RESET_END),
                   (window_end, WINDOW_END))

    def step(self):
        ref_time = self.ref_time(self.cycle)
        window_end = ref_time + self.period / 2
        start = (self.time, self.vco_cycles, self.vctrl_area)
        pending_ref = ref_time
        fb_edges, mon_edges = [], []

        while True:
            when, kind = self._next_event(pending_ref, window_end)
            if self._advance(when, mon_edges):
                continue
            if kind == REF_EDGE:
                self._take_registers()
                pending_ref = math.inf
                self._pfd_edge(DOWN)
            elif kind == FB_EDGE:
                edge = self._arrivals.popleft()
                fb_edges.append(edge)
                self._fb_history.append(edge)
                self._pfd_edge(UP)
            elif kind == RESET_END:
                self._pfd_release()
            else:
                break

        self.last = self._record(ref_time, fb_edges, mon_edges, start)
        if self._vco_enabled:
            self._advance_tracking(self.last.vctrl, self.time - start[0])
        self.cycle += 1
        return self.last

    def _record(self, ref_time, fb_edges, mon_edges, start):
        start_time, start_cycles, start_area = start
        duration = self.time - start_time
        # The flop samples the level of fb, so an fb more than its pulse width early reads late
        sample = ref_time + self.tables.bb_offset
        early = any(edge.time <= sample < edge.fall for edge in self._fb_history)
        paired = min(fb_edges, key=lambda edge: abs(edge.time - ref_time)) if fb_edges else None
        return CycleRecord(
            cycle=self.cycle, ref_time=ref_time,
            fb_time=paired.time if paired else math.nan,
            phase_error=paired.time - ref_time if paired else math.nan,
            vctrl=min(max((self.vctrl_area - start_area) / duration, 0.0), self.tables.vdd),
            vco_frequency=(self.vco_cycles - start_cycles) / duration,
            early=early,
            code=paired.code if paired else None,
            residue=paired.residue if paired else None,
            mon_edges=tuple(mon_edges), fb_count=len(fb_edges))

    def run(self, cycles):
        return [self.step() for _ in range(cycles)]

    def lms_inputs(self):
        """(early sign, residue + 1 word) of the last reference edge, as the LMS pairs them."""
        if self.last is None:
            raise RuntimeError("no reference cycle has run yet")
        return (1 if self.last.early else -1), self.last.residue
