"""Fractional spur sweep of the model over every channel at one corner."""

import argparse
import json
import math
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from clamod import logic_mirror, mash, model

REFERENCE_HZ = model.REFERENCE_FREQUENCY
CHANNEL_STEPS = 64
CHANNELS = [18 + step / CHANNEL_STEPS for step in range(4 * CHANNEL_STEPS + 1)]

SETTLE_CYCLES = 12288
SPECTRUM_CYCLES = 16384
HIGHEST_OFFSET = 25e6
# Bins left out around the carrier, for the window's main lobe and the LMS's slow wander
CARRIER_BINS = 12
# The gain word may still move this much over the spectrum's cycles on a settled channel
SETTLED_GAIN_CODES = 0.5

# Five-term flat-top window, whose scalloping is under 0.01 dB and side lobes under -90 dB, so a
# tone between bins reads true and slow wander does not leak into the spur bins
FLAT_TOP = (0.21557895, -0.41663158, 0.277263158, -0.083578947, 0.006947368)

_FRAC_MASK = (1 << mash.FRAC_BITS) - 1
_CODE_FRAC_MASK = (1 << mash.CODE_FRAC_BITS) - 1


class SpurError(ValueError):
    pass


# Spectrum

def flat_top(length):
    phase = 2 * np.pi * np.arange(length) / length
    return sum(weight * np.cos(order * phase) for order, weight in enumerate(FLAT_TOP))


def tone_amplitudes(samples, sample_rate):
    """Offsets (Hz) and the amplitude of a tone at each bin, for one or more rows of samples."""
    samples = np.asarray(samples, dtype=float)
    if samples.shape[-1] < 4 * len(FLAT_TOP):
        raise SpurError(f"{samples.shape[-1]} samples are too few for a spectrum")
    if not np.all(np.isfinite(samples)):
        raise SpurError("the phase samples are not finite")
    window = flat_top(samples.shape[-1])
    centred = samples - samples.mean(axis=-1, keepdims=True)
    spectrum = np.fft.rfft(centred * window, axis=-1)
    amplitude = 2 * np.abs(spectrum) / window.sum()
    offsets = np.fft.rfftfreq(samples.shape[-1], 1 / sample_rate)
    return offsets, amplitude


def dbc(amplitude_seconds, output_hz):
    """Each sideband of a phase tone of that many seconds, by narrowband FM."""
    return 20 * np.log10(np.maximum(np.pi * output_hz * np.asarray(amplitude_seconds), 1e-300))


def worst_tone(offsets, amplitudes, output_hz, carrier_bins=CARRIER_BINS, highest=HIGHEST_OFFSET):
    """(dBc, offset) of the largest sideband away from the carrier, up to highest."""
    inside = (np.arange(offsets.size) >= carrier_bins) & (offsets <= highest * (1 + 1e-12))
    if not np.any(inside):
        raise SpurError("no bin lies between the carrier and the highest offset")
    index = np.flatnonzero(inside)[np.argmax(amplitudes[..., inside], axis=-1)]
    return dbc(amplitudes[..., index] if amplitudes.ndim == 1 else
               amplitudes[np.arange(amplitudes.shape[0]), index], output_hz), offsets[index]


# Loop of every channel

@dataclass
class ChannelLoop:
    """The sampled loop's constants, one entry a channel."""
    nf: np.ndarray
    band: np.ndarray
    icode: np.ndarray
    gain: np.ndarray
    zero: np.ndarray
    pole: np.ndarray
    delay: np.ndarray
    icp_up: np.ndarray
    icp_down: np.ndarray

    def output_factor(self, offsets):
        """Output phase over the sampled phase at fb, rows by channel: the continuous loop over the
        sampled one, which is 1 far inside the loop's band."""
        factors = np.ones((self.nf.size, offsets.size))
        for row in range(self.nf.size):
            loop = model.LoopGain(float(self.gain[row]), float(self.zero[row]), float(self.pole[row]),
                                  float(self.delay[row]), 1 / REFERENCE_HZ)
            positive = offsets > 0
            factors[row, positive] = np.abs(loop.continuous(offsets[positive]) / loop.sampled(offsets[positive]))
        return factors


def tracked_band(tables, nf):
    """Band the search leaves a channel in, and the tracking factor that holds it at vhold."""
    target = nf * REFERENCE_HZ
    band = min(range(model.BANDS), key=lambda b: abs(tables.vco_frequency(b, tables.vhold) - target))
    return band, target / tables.vco_frequency(band, tables.vhold)


def channel_loops(tables, channels, icodes=logic_mirror.ICODE_RESET):
    rows = []
    for nf in channels:
        band, factor = tracked_band(tables, nf)
        icode = icodes[band]
        loop = model.loop_gain(tables, band, nf, tables.vhold, icode, factor=factor)
        if loop.delay >= loop.period:
            raise SpurError(f"the loop delay at N.F {nf:.6f} is a whole reference period or more")
        rows.append((nf, band, icode, loop.gain, loop.zero, loop.pole, loop.delay,
                     tables.icp_up[icode], tables.icp_dn[icode]))
    columns = [np.array(column) for column in zip(*rows)]
    return ChannelLoop(*columns)


def ideal_gain_word(tables, nf):
    """8.8 gain word of one VCO period on the line through the codes the channel uses."""
    period = 1 / (nf * REFERENCE_HZ)
    delays = np.asarray(tables.dtc_delay)
    used = min(len(delays), int(2 * period / tables.dtc_lsb) + 1)
    slope = np.polyfit(np.arange(used), delays[:used], 1)[0]
    return min(int(round(period / slope * (1 << mash.GAIN_FRAC_BITS))), 0xFFFF)


class MashArray:
    """clamod_mash for every channel, the same register steps as mash.Mash."""

    def __init__(self, nint, frac, gain):
        count = len(nint)
        self.nint = np.asarray(nint, dtype=np.int64)
        self.frac = np.asarray(frac, dtype=np.int64)
        self.gain = np.asarray(gain, dtype=np.int64).copy()
        zeros = np.zeros(count, dtype=np.int64)
        self.acc1, self.acc2, self.carry2 = zeros.copy(), zeros.copy(), zeros.copy()
        self.step_offset = zeros + 1
        self.residue = zeros + (1 << mash.FRAC_BITS)
        self.offset_delayed = zeros + 1
        self.product, self.code_next, self.error = zeros.copy(), zeros.copy(), zeros.copy()
        self.offset = zeros + 1
        self.code = zeros.copy()

    @property
    def modulus(self):
        return 16 + ((self.nint - 17 + self.offset) & 0xF)

    def div_rise(self):
        sum1 = self.acc1 + self.frac
        carry1, acc1 = sum1 >> mash.FRAC_BITS, sum1 & _FRAC_MASK
        sum2 = self.acc2 + acc1
        carry2, acc2 = sum2 >> mash.FRAC_BITS, sum2 & _FRAC_MASK
        total = self.product + self.error
        code_next = np.minimum(total >> mash.CODE_FRAC_BITS, mash.CODE_MAX)
        error = total & _CODE_FRAC_MASK
        product = self.gain * self.residue

        self.acc1, self.acc2 = acc1, acc2
        self.offset_delayed = self.step_offset
        self.step_offset = carry1 + carry2 + (1 - self.carry2)
        self.carry2 = carry2
        self.residue = ((1 - carry2) << mash.FRAC_BITS) | acc1
        self.product = product
        self.code_next, self.error = code_next, error

    def div_fall(self):
        self.offset = self.offset_delayed

    def dtc_fall(self):
        self.code = self.code_next


class LmsArray:
    """The gain and bleed integrators of clamod_lms for every channel, running from reset, with
    no override, snapshot, bound or wander check (none of them reaches the gain or the bleed)."""

    def __init__(self, count):
        zeros = np.zeros(count, dtype=np.int64)
        self.early_sample, self.early_sync = zeros.copy(), zeros.copy()
        self.residue_delay = [zeros + logic_mirror.RESIDUE_MEAN for _ in range(5)]
        self.run_meta, self.run_sync = zeros.copy(), zeros.copy()
        self.gain_acc = zeros + logic_mirror.GAIN_RESET
        self.bleed_acc = zeros.copy()
        self.gear_updates = zeros.copy()
        self.step = zeros.copy()
        self.bleed = zeros.copy()

    @property
    def gain(self):
        return self.gain_acc >> 12

    @property
    def bleed_value(self):
        """The signed value behind the bleed word the pump has, in DAC steps."""
        magnitude = self.bleed & 0xF
        return np.where(self.bleed & 0x10, -magnitude, magnitude)

    def div_rise(self, early, residue):
        running = self.run_sync.astype(bool)
        last_gear = logic_mirror.GEAR_UPDATES
        gear_next = np.where(running, np.where(self.gear_updates != last_gear, self.gear_updates + 1,
                                               self.gear_updates), 0)
        offset_next = self.residue_delay[3] - logic_mirror.RESIDUE_MEAN
        size_next = np.where(gear_next != last_gear, offset_next << logic_mirror.GEAR_SHIFT, offset_next)
        step_next = np.where(self.early_sample.astype(bool), size_next, -size_next)
        gain_sum = (self.gain_acc + self.step) & logic_mirror.GAIN_MASK
        gain_next = np.clip(gain_sum, logic_mirror.GAIN_LOW, logic_mirror.GAIN_HIGH)
        bleed_sum = np.where(self.early_sync.astype(bool), self.bleed_acc - 1, self.bleed_acc + 1)
        bleed_next = np.clip(bleed_sum, -logic_mirror.BLEED_LIMIT, logic_mirror.BLEED_LIMIT)
        value = (self.bleed_acc + 64) >> 7
        bleed_word = np.where(value < 0, 16 | -value, value)

        self.early_sample, self.early_sync = np.asarray(early, dtype=np.int64), self.early_sample
        self.residue_delay = [np.asarray(residue, dtype=np.int64)] + self.residue_delay[:4]
        self.run_meta, self.run_sync = np.ones_like(self.run_meta), self.run_meta
        self.gear_updates = gear_next
        self.step = step_next
        self.gain_acc = np.where(running, gain_next, self.gain_acc)
        self.bleed_acc = np.where(running, bleed_next, self.bleed_acc)
        self.bleed = bleed_word


@dataclass
class LoopRun:
    theta: np.ndarray
    error: np.ndarray
    gain: np.ndarray
    bleed: np.ndarray


class ChannelArray:
    """The linearised loop of every channel, one reference cycle a step.

    Edge n of the divider comes after the moduli of the edges before it, on the ideal VCO period,
    and fb n is that edge plus the DTC's delay at its code. The oscillator's share of fb's phase is
    theta[n] = -sum h(kT - delay)·q[n-k], with q the pump's net charge over the mean current in
    seconds and h the sampled loop's response, kept as three running sums."""

    def __init__(self, tables, channels, lms=True, gain_words=None):
        channels = list(channels)
        if not channels:
            raise SpurError("no channel to run")
        self.tables = tables
        self.loops = channel_loops(tables, channels)
        words = [mash.nf_words(nf) for nf in channels]
        self.nint = np.array([word[0] for word in words], dtype=np.int64)
        self.frac = np.array([word[1] for word in words], dtype=np.int64)
        self.output_hz = np.array(channels) * REFERENCE_HZ
        self.vco_period = 1 / self.output_hz
        self.lms = LmsArray(len(channels)) if lms else None
        if gain_words is None:
            start = self.lms.gain if lms else [ideal_gain_word(tables, nf) for nf in channels]
        else:
            start = gain_words
        self.mash = MashArray(self.nint, self.frac, start)
        self.pending_gain = self.mash.gain.copy()
        self.bleed_current = np.zeros(len(channels))
        self.pending_bleed = np.zeros(len(channels))
        self.hold_bleed = False

        self.delays = np.asarray(tables.dtc_delay, dtype=float)
        if self.delays.size != model.DTC_CODES or not np.all(np.isfinite(self.delays)):
            raise SpurError("the DTC table must hold 256 finite delays")
        # The reference edges sit on the fb edge that the mean code gives, to spare the loop a pull-in
        mean_codes = np.minimum(np.round(self.mash.gain / (1 << mash.GAIN_FRAC_BITS)), 255).astype(int)
        self.reference_offset = tables.retime_delay + self.delays[mean_codes]
        self.count_error = np.zeros(len(channels), dtype=np.int64)
        self.step_word = (self.nint << mash.FRAC_BITS) + self.frac

        loops = self.loops
        self.alpha = np.exp(-1 / (REFERENCE_HZ * loops.pole))
        spread = loops.zero - loops.pole
        period = 1 / REFERENCE_HZ
        self.weights = (loops.gain * period * period, loops.gain * period * (spread - loops.delay),
                        -loops.gain * period * spread * np.exp(loops.delay / loops.pole))
        self.icp_mean = (loops.icp_up + loops.icp_down) / 2
        self.sums = [np.zeros(len(channels)) for _ in range(3)]

    def step(self):
        """One reference cycle: divider edge, PFD and pump, BB flop, LMS, loop; returns theta and e."""
        tables, machine = self.tables, self.mash
        code = machine.code
        modulus = machine.modulus
        machine.div_rise()
        machine.gain = self.pending_gain
        self.bleed_current = self.pending_bleed
        machine.div_fall()
        machine.dtc_fall()

        ramp, integral, decay = self.sums
        theta = -(self.weights[0] * ramp + self.weights[1] * integral + self.weights[2] * decay)
        counted = self.count_error * self.vco_period / (1 << mash.FRAC_BITS)
        error = counted + tables.retime_delay + self.delays[code] - self.reference_offset + theta
        self.count_error += (modulus << mash.FRAC_BITS) - self.step_word

        seen = error + tables.pfd_skew
        reset = tables.reset_pulse
        charge = (np.where(seen >= 0, self.loops.icp_up, self.loops.icp_down) * seen
                  + (self.loops.icp_up - self.loops.icp_down) * reset + self.bleed_current / REFERENCE_HZ)
        charge = charge / self.icp_mean

        if self.lms is not None:
            early = (error <= tables.bb_offset).astype(np.int64)
            self.lms.div_rise(early, machine.residue)
            self.pending_gain = self.lms.gain
            if not self.hold_bleed:
                self.pending_bleed = self.lms.bleed_value * tables.bleed_lsb

        integral_next = integral + charge
        self.sums = [ramp + integral_next, integral_next, self.alpha * (decay + charge)]
        return theta, error

    def run(self, cycles):
        count = self.nf_count
        theta, error = np.zeros((count, cycles)), np.zeros((count, cycles))
        gains, bleeds = np.zeros((count, cycles)), np.zeros((count, cycles))
        for cycle in range(cycles):
            theta[:, cycle], error[:, cycle] = self.step()
            gains[:, cycle] = self.mash.gain / (1 << mash.GAIN_FRAC_BITS)
            bleeds[:, cycle] = self.bleed_current
        return LoopRun(theta, error, gains, bleeds)

    @property
    def nf_count(self):
        return self.nint.size


@dataclass
class ChannelSpur:
    nf: float
    band: int
    dbc: float
    offset: float
    gain: float
    gain_drift: float
    error_rms: float


def channel_spurs(loops, run, output_hz):
    """Worst sideband of every channel from the phase samples of the spectrum's cycles."""
    offsets, amplitudes = tone_amplitudes(run.theta, REFERENCE_HZ)
    amplitudes = amplitudes * loops.output_factor(offsets)
    levels, where = worst_tone(offsets, amplitudes, output_hz)
    half = run.gain.shape[1] // 2
    drift = np.abs(run.gain[:, half:].mean(axis=1) - run.gain[:, :half].mean(axis=1))
    return [ChannelSpur(float(nf), int(band), float(level), float(offset), float(gain), float(moved), float(rms))
            for nf, band, level, offset, gain, moved, rms in zip(
                loops.nf, loops.band, levels, where, run.gain.mean(axis=1), drift, run.error.std(axis=1))]


def sweep(tables, channels=CHANNELS, settle_cycles=SETTLE_CYCLES, spectrum_cycles=SPECTRUM_CYCLES, lms=True,
          gain_words=None, hold_bleed=False):
    """Every channel from the LMS's reset to its settled gain, then the spectrum's cycles.
    hold_bleed keeps the bleed word where the settling left it."""
    array = ChannelArray(tables, channels, lms=lms, gain_words=gain_words)
    for _ in range(settle_cycles):
        array.step()
    array.hold_bleed = hold_bleed
    run = array.run(spectrum_cycles)
    return channel_spurs(array.loops, run, array.output_hz), run


def worst_channel(results):
    if not results:
        raise SpurError("the sweep gave no channel")
    for result in results:
        if not math.isfinite(result.dbc):
            raise SpurError(f"N.F {result.nf:.6f} gave no spur level")
    return max(results, key=lambda result: result.dbc)


def unsettled(results, limit=SETTLED_GAIN_CODES):
    return [result for result in results if result.gain_drift > limit]


# Edge model, for the check of the linearised loop on a few channels

def edge_model_theta(tables, nf, settle_cycles=SETTLE_CYCLES, spectrum_cycles=SPECTRUM_CYCLES):
    """The oscillator's timing at every divider edge of the edge model, with the LMS mirror, over
    the spectrum's cycles, and the gain word there.

    The divider edge is fb less the retiming and the DTC at its code, and the VCO edges counted
    up to it, on the ideal VCO period, are taken off, which leaves the quantity the linearised
    loop calls theta."""
    band, factor = tracked_band(tables, nf)
    icode = logic_mirror.ICODE_RESET[band]
    lms = logic_mirror.Lms()
    loop = model.LoopModel(tables, nf, band, icode, gain=lms.gain, bleed=lms.bleed,
                           vtrack=tables.track_for(factor))
    counter = mash.Mash(*mash.nf_words(nf), 0)
    period = 1 / (nf * REFERENCE_HZ)
    counted = counter.nint
    theta, gains = [], []
    for cycle in range(settle_cycles + spectrum_cycles):
        record = loop.step()
        if record.fb_count != 1:
            raise SpurError(f"the edge model gave {record.fb_count} fb edges at N.F {nf:.6f}, cycle {cycle}")
        lms.div_rise(int(record.early), loop.mash.residue, run=1)
        loop.gain = lms.gain
        loop.bleed = lms.bleed
        if cycle >= settle_cycles:
            divider = record.fb_time - tables.retime_delay - tables.dtc_delay[record.code]
            theta.append(divider - counted * period)
            gains.append(lms.gain / (1 << mash.GAIN_FRAC_BITS))
        counted += counter.modulus
        counter.cycle()
    theta = np.array(theta)
    return theta - theta.mean(), np.array(gains)


def edge_model_spur(tables, nf, settle_cycles=SETTLE_CYCLES, spectrum_cycles=SPECTRUM_CYCLES):
    theta, gains = edge_model_theta(tables, nf, settle_cycles, spectrum_cycles)
    loops = channel_loops(tables, [nf])
    run = LoopRun(theta[None, :], np.zeros((1, theta.size)), gains[None, :], np.zeros((1, theta.size)))
    return channel_spurs(loops, run, np.array([nf * REFERENCE_HZ]))[0], theta


def without_inl(tables):
    """The DTC table on its least-squares line, so that no code misses the line."""
    codes = np.arange(model.DTC_CODES)
    line = np.polyval(np.polyfit(codes, tables.dtc_delay, 1), codes)
    return replace(tables, dtc_delay=[float(value) for value in line])


def without_mismatch(tables):
    mean = [(up + down) / 2 for up, down in zip(tables.icp_up, tables.icp_dn)]
    return replace(tables, icp_up=list(mean), icp_dn=list(mean))


def without_bb_offset(tables):
    return replace(tables, bb_offset=0.0)


TERMS = {"DTC INL": without_inl, "pump mismatch": without_mismatch, "BB offset": without_bb_offset,
         "bleed steps": None}


def sweep_figures(tables, channels=CHANNELS, terms=True):
    """The worst channel, every channel's result, and for each term taken out the worst channel
    of that sweep and its result on the worst channel of the full one."""
    results, _ = sweep(tables, channels)
    worst = worst_channel(results)
    moving = unsettled(results)
    if moving:
        names = ", ".join(f"{result.nf:.6f} ({result.gain_drift:.2f})" for result in moving[:6])
        raise SpurError(f"the LMS gain still moved by more than {SETTLED_GAIN_CODES} code at N.F {names}")
    removed = {}
    if terms:
        for name, change in TERMS.items():
            if change is None:
                others, _ = sweep(tables, channels, hold_bleed=True)
            else:
                others, _ = sweep(change(tables), channels)
            removed[name] = (worst_channel(others), others[results.index(worst)])
    return worst, results, removed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m clamod.spur")
    parser.add_argument("tables", help="tables.json of a blocks run")
    parser.add_argument("--channels", help="comma-separated N.F values; all 257 when left out")
    parser.add_argument("--out", help="JSON of every channel's result")
    parser.add_argument("--terms", action="store_true", help="sweep again with each error term taken out")
    parser.add_argument("--edge", type=int, default=0, help="run the edge model on this many of the worst channels")
    arguments = parser.parse_args(argv)
    tables = model.BlockTables.from_json(Path(arguments.tables).read_text())
    channels = [float(value) for value in arguments.channels.split(",")] if arguments.channels else CHANNELS
    worst, results, removed = sweep_figures(tables, channels, terms=arguments.terms)
    for result in results:
        print(f"{result.nf:.6f} band {result.band:2d} {result.dbc:7.2f} dBc at {result.offset / 1e6:7.3f} MHz, "
              f"gain {result.gain:.3f} (moved {result.gain_drift:.3f}), e rms {result.error_rms * 1e12:.2f} ps")
    print(f"worst {worst.dbc:.2f} dBc at N.F {worst.nf:.6f}, {worst.offset / 1e6:.3f} MHz")
    for name, (other, same) in removed.items():
        print(f"without {name}: worst {other.dbc:.2f} dBc at N.F {other.nf:.6f}, {other.offset / 1e6:.3f} MHz; "
              f"{same.dbc:.2f} dBc at N.F {same.nf:.6f}")
    for result in sorted(results, key=lambda result: -result.dbc)[:arguments.edge]:
        edge, _ = edge_model_spur(tables, result.nf)
        print(f"edge model at N.F {result.nf:.6f}: {edge.dbc:.2f} dBc at {edge.offset / 1e6:.3f} MHz, gain "
              f"{edge.gain:.3f}; linearised loop {result.dbc:.2f} dBc at {result.offset / 1e6:.3f} MHz, "
              f"gain {result.gain:.3f}")
    if arguments.out:
        Path(arguments.out).write_text(json.dumps([result.__dict__ for result in results], indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
