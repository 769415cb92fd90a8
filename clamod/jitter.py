"""Jitter estimate of the locked loop from simulated sensitivities and device noise."""

import json
import math
import sys
from pathlib import Path

import numpy as np

from clamod import loopdeck, mash, model, waveform
from clamod.blocks import printed
from clamod.netlist import ROOT, read_subcircuits
from clamod.runs import BenchError, log

REFERENCE_HZ = model.REFERENCE_FREQUENCY
NF = 20.1
CORNERS = ("ss",)
BAND_EDGES = (10e3, 25e6)
GRID_POINTS = 400

# Kicks land at a phase 1/KICKS later in each cycle than the one before, KICK_CYCLES apart,
# so that every kick's phase step is read from the edges before the next one.
KICKS = 24
KICK_CHARGE = 2e-15
KICK_RAMP = 3e-12
KICK_FLAT = 5e-12
KICK_CYCLES = 4
KICK_START = 15e-9
EDGES_BEFORE = 1
EDGES_SKIPPED = 1
EDGES_AFTER = 2
ISF_MAX_STEP = 4e-12
RING_STAGES = 3
KICK_NODE = "n1"
STAGE_NODES = ("n1", "ps1", "ns1", "nen", "bank10", "bank11", "bank12", "bank13")

NOISE_PHASES = 16
NOISE_SWEEP = "dec 10 1e3 1e9"
CAPACITANCE_HZ = 100e6
DIODE_LOAD = ("sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 "
              "nrs=0.145 sa=0 sb=0 sd=0")
PUMP_IVCO_LOAD = ("sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 "
                  "nrs=0.018 sa=0 sb=0 sd=0")

DTC_CYCLES = 32768
DTC_SEGMENT = 4096

# ngspice's noise parts of one device, which are left out when devices are summed
_PARTS = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs",
          "thermal", "rbody_1overf", "rbody_thermal", "rhead_1overf", "rhead_thermal"}


# noise spectra from ngspice

def device_spectra(data):
    """{device path: (total, flicker)} in A²/Hz or V²/Hz from a noise1 plot with device detail."""
    devices = {}
    for key, values in data.items():
        power = np.abs(np.asarray(values)) ** 2
        if key.startswith("onoise.m."):
            parts = key[len("onoise.m."):].split(".")
            if not parts[-1].startswith("msky130"):
                continue
            path = ".".join(parts[:-1])
            flicker = data.get(key + ".1overf")
        elif key.startswith("onoise_r."):
            parts = key[len("onoise_r."):].split(".")
            if parts[-1] in _PARTS:
                continue
            path = ".".join(parts[:-1])
            flicker = data.get(key + "_1overf")
        else:
            continue
        flicker = np.zeros_like(power) if flicker is None else np.abs(np.asarray(flicker)) ** 2
        total, low = devices.get(path, (0.0, 0.0))
        devices[path] = (total + power, low + np.minimum(flicker, power))
    if not devices:
        raise BenchError("the noise run holds no device detail")
    # a device kind that the names above miss would drop out of every sum unseen
    summed = sum(total for total, _ in devices.values())
    if "onoise_spectrum" in data and np.any(summed < 0.9 * np.abs(np.asarray(data["onoise_spectrum"])) ** 2):
        raise BenchError("the devices read from the noise run fall short of its total")
    return devices


def read_noise(path):
    try:
        data = waveform.read_raw(path)
    except (OSError, waveform.WaveformError) as error:
        raise BenchError(f"noise output {path} not read: {error}") from error
    if "frequency" not in data or "onoise_spectrum" not in data:
        raise BenchError(f"{path} is not a noise spectrum")
    frequency = np.real(np.asarray(data["frequency"]))
    for key in ("onoise_spectrum", "inoise_spectrum"):
        if key in data and not np.all(np.isfinite(np.abs(data[key]))):
            raise BenchError(f"{path} holds a {key} that is not finite")
    return frequency, data


def on_grid(frequency, spectrum, grid):
    """Log-log interpolation of a positive spectrum onto grid."""
    spectrum = np.maximum(np.asarray(spectrum, dtype=float), 1e-300)
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(spectrum)))


# loop transfer

def frequency_grid():
    return np.geomspace(*BAND_EDGES, GRID_POINTS)


def integrate(frequency, psd):
    """Integral of a one-sided PSD over its grid, trapezoidal in linear frequency."""
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(psd)):
        raise BenchError("a spectrum to integrate needs a rising grid and finite values")
    return float(np.sum((psd[1:] + psd[:-1]) / 2 * np.diff(frequency)))


def closed_loop(loop, frequency):
    """H = G/(1 + G) of the sampled loop, which reference-side time errors see; VCO-side ones see 1 - H."""
    gain = loop.sampled(frequency)
    return gain / (1 + gain)


def vco_from_vctrl(psd_volts, frequency, kvco, vco_hz):
    """Free-running edge-time PSD (s²/Hz) of a voltage noise at vctrl."""
    return (kvco / vco_hz) ** 2 * psd_volts / (2 * math.pi * frequency) ** 2


def filter_impedance(tables, frequency):
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    series = tables.lpf_r + 1 / (s * tables.lpf_c1)
    return 1 / (1 / series + s * tables.lpf_c2)


def sequence_psd(errors, period, segment=DTC_SEGMENT):
    """One-sided PSD (s²/Hz) of a time-error sequence taken once a period, Hann-windowed Welch."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 2 * segment or not np.all(np.isfinite(errors)):
        raise BenchError(f"a sequence of {errors.size} values is too short for segments of {segment}")
    window = np.hanning(segment)
    step = segment // 2
    spectra = []
    for start in range(0, errors.size - segment + 1, step):
        piece = errors[start:start + segment]
        spectra.append(np.abs(np.fft.rfft((piece - piece.mean()) * window)) ** 2)
    psd = 2 * period * np.mean(spectra, axis=0) / np.sum(window ** 2)
    frequency = np.fft.rfftfreq(segment, period)
    return frequency[1:], psd[1:]


# ring: charge kicks

def kick_times(period, kicks=KICKS, start=KICK_START, cycles=KICK_CYCLES):
    return [start + index * (cycles + 1 / kicks) * period for index in range(kicks)]


def kick_source(node, times, charge=KICK_CHARGE):
    level = f"{{kick*{charge / (KICK_RAMP + KICK_FLAT):.5g}}}"
    points = ["0 0"]
    for time in times:
        points += [f"{time:.6e} 0", f"{time + KICK_RAMP:.6e} {level}",
                   f"{time + KICK_RAMP + KICK_FLAT:.6e} {level}", f"{time + 2 * KICK_RAMP + KICK_FLAT:.6e} 0"]
    lines = [f"Ikick 0 {node} PWL("]
    for start in range(0, len(points), 4):
        lines.append("+ " + " ".join(points[start:start + 4]))
    lines.append("+ )")
    return "\n".join(lines)


def _band_pins(band):
    return " ".join("vdd" if (band >> bit) & 1 else "0" for bit in range(4))


def _ring_with_bias(band, vctrl, vtrack, en="en", vref_pin="vref"):
    lines = ["xbias vdd icp_ref iota ivco itrk vhold vref vdd 0 bias"]
    for pin in ("icp_ref", "iota", "itrk"):
        lines.append(f"xload_{pin} {pin} {pin} vdd vdd {DIODE_LOAD}")
    lines.append(f"Vvc vctrl 0 dc {vctrl:.5f} ac 1")
    lines.append(f"Vvt vtrack 0 dc {vtrack:.5f}")
    lines.append(f"xvco vctrl vhold {vref_pin} vtrack {_band_pins(band)} {en} ivco vco_out vdd 0 vco")
    return lines


def isf_deck(decks, band, vctrl, vtrack, times, stop):
    hierarchy = [ROOT / "spice" / f"{name}.spice" for name in ("divider", "mon_div16")]
    for path in hierarchy:
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    lines = ["* clamod jitter: ring impulse sensitivity from charge kicks"] + decks.includes()
    lines += [f'.include "{path}"' for path in hierarchy]
    lines.append(".param kick=1")
    lines.append("\nVdd vdd 0 {vdd}")
    lines.append("Ven enp 0 PWL(0 0 1n 0 1.1n {vdd})")
    lines.append("Ren enp en 1k")
    lines += _ring_with_bias(band, vctrl, vtrack)
    lines.append("\n* the ring's loads in the loop")
    lines += loopdeck.ring_loads()
    lines.append(kick_source(f"xvco.{KICK_NODE}", times))
    lines.append("\n.options method=trap")
    lines.append(".control")
    lines.append("set num_threads=1")
    lines.append("option klu")
    lines.append(f"tran 1p {stop:.5e} 0 {ISF_MAX_STEP:.3g}")
    lines.append("write isf_kicked.raw v(xvco.n1) v(vco_out)")
    lines.append("destroy all")
    lines.append("* the same run without kicks, against which every edge is compared")
    lines.append("alterparam kick=0")
    lines.append("reset")
    lines.append(f"tran 1p {stop:.5e} 0 {ISF_MAX_STEP:.3g}")
    lines.append("write isf.raw v(xvco.n1) v(xvco.n2) v(xvco.n3) v(vco_out)")
    lines.append("quit")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def kick_phase_steps(kicked, clean, node_rises, times, charge=KICK_CHARGE):
    """Phase in the cycle (0 to 1 from the kicked node's rising crossing) and phase step per charge
    (rad/C, positive for an advance) of every kick, sorted by phase, and the period.

    Each output edge of the kicked run is compared with the same edge of a run without kicks, which
    removes the divider's load pattern and any drift; a kick's step is the change in that
    difference from the edges before it to the edges after it."""
    kicked = np.asarray(kicked, dtype=float)
    clean = np.asarray(clean, dtype=float)
    node_rises = np.asarray(node_rises, dtype=float)
    count = min(kicked.size, clean.size)
    if count < 3 or np.max(np.abs(kicked[:count] - clean[:count])) > np.median(np.diff(clean)) / 4:
        raise BenchError("the kicked and clean runs' edges do not pair")
    shift = kicked[:count] - clean[:count]
    clean = clean[:count]
    period = float(np.median(np.diff(clean)))
    phases, sensitivities = [], []
    for time in times:
        middle = time + KICK_RAMP + KICK_FLAT / 2
        before = np.flatnonzero(clean < time)[-EDGES_BEFORE:]
        after_start = np.searchsorted(clean, time + 2 * KICK_RAMP + KICK_FLAT) + EDGES_SKIPPED
        after = np.arange(after_start, after_start + EDGES_AFTER)
        rises = node_rises[node_rises <= middle]
        if before.size < EDGES_BEFORE or after[-1] >= count or rises.size == 0:
            raise BenchError(f"the kick at {time * 1e9:.3f} ns has too few edges around it")
        step = np.mean(shift[after]) - np.mean(shift[before])
        phases.append(((middle - rises[-1]) / period) % 1.0)
        sensitivities.append(-2 * math.pi * step / period / charge)
    order = np.argsort(phases)
    return np.asarray(phases)[order], np.asarray(sensitivities)[order], period


def periodic_interp(phases, values, where):
    phases = np.asarray(phases)
    values = np.asarray(values)
    extended = np.concatenate([phases - 1, phases, phases + 1])
    return np.interp(np.asarray(where) % 1.0, extended, np.tile(values, 3))


def measure_isf(decks, band, vctrl, vtrack, period_guess):
    times = kick_times(period_guess)
    stop = times[-1] + (KICK_CYCLES + 1) * period_guess
    decks.run("isf", isf_deck(decks, band, vctrl, vtrack, times, stop))
    half, hysteresis = decks.vdd / 2, 0.2 * decks.vdd
    edges = {}
    for label in ("isf_kicked", "isf"):
        data = waveform.read_raw(decks.directory / f"{label}.raw")
        timebase = waveform.vector(data, "time")
        if timebase[-1] < stop * 0.999:
            raise BenchError(f"the {label} run ends at {timebase[-1]:g} s, short of {stop:g} s")
        edges[label] = waveform.crossings(timebase, waveform.vector(data, "v(vco_out)"), half, True, hysteresis)
    node = waveform.vector(data, f"v(xvco.{KICK_NODE})")
    rises = waveform.crossings(timebase, node, half, True, hysteresis)
    phases, sensitivity, period = kick_phase_steps(edges["isf_kicked"], edges["isf"], rises, times)

    # bias points of one whole cycle before the first kick
    start = rises[rises < times[0] - period][-1]
    points = []
    for index in range(NOISE_PHASES):
        moment = start + index / NOISE_PHASES * period
        points.append(tuple(float(np.interp(moment, timebase, waveform.vector(data, f"v(xvco.n{stage})")))
                            for stage in (1, 2, 3)))
    return {"phases": phases, "sensitivity": sensitivity, "period": period, "points": points}


# ring and its bias lines: noise current into the kicked node held at each bias point

def ring_noise_deck(decks, band, vctrl, vtrack, points):
    lines = ["* clamod jitter: noise current into a ring node held at points of its cycle"] + decks.includes()
    lines.append("\nVdd vdd 0 {vdd}")
    lines.append("Ven en 0 {vdd}")
    lines += _ring_with_bias(band, vctrl, vtrack, vref_pin="vref_ring")
    lines.append("Vrefin vref vref_ring dc 0 ac 0")
    lines.append("* the node's current through a noiseless sense, the other two nodes held")
    lines.append(f"Vsense xvco.n1 force1 0")
    first = points[0]
    lines.append(f"Vforce1 force1 0 dc {first[0]:.5f}")
    lines.append(f"Vforce2 xvco.n2 0 dc {first[1]:.5f}")
    lines.append(f"Vforce3 xvco.n3 0 dc {first[2]:.5f}")
    lines.append("Hsense sense 0 Vsense 1")
    lines.append("\n.control")
    lines.append("set num_threads=1")

    def noise(label, output, source):
        lines.append(f"noise {output} {source} {NOISE_SWEEP} 1")
        lines.append("setplot noise1")
        lines.append(f"write {label}.raw all")
        lines.append("destroy all")

    def hold(point):
        for stage, level in enumerate(point, 1):
            lines.append(f"alter vforce{stage} dc={level:.5f}")

    # The noise run takes its gain from every AC source, so only the input source carries one
    for index, point in enumerate(points):
        hold(point)
        noise(f"ring_noise_{index}", "v(sense)", "vvc")
        lines.append("alter @vvc[acmag]=0")
        lines.append("alter @vrefin[acmag]=1")
        noise(f"ring_vref_{index}", "v(sense)", "vrefin")
        lines.append("alter @vrefin[acmag]=0")
        lines.append("alter @vvc[acmag]=1")
    noise("vref_noise", "v(vref)", "vvc")
    lines.append("alter @vvc[acmag]=0")
    lines.append("alter @vforce1[acmag]=1")
    lines.append(f"ac lin 1 {CAPACITANCE_HZ:g} {CAPACITANCE_HZ:g}")
    lines.append(f"let node_c = -imag(i(vsense))/(2*pi*{CAPACITANCE_HZ:g})")
    lines.append('echo "node_c = $&node_c" @ECHO@')
    lines.append("quit")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def stage_devices(netlist, nodes=STAGE_NODES):
    """Devices of the vco cell whose drain, source or plate sits on one of nodes."""
    cells = read_subcircuits([netlist])
    if "vco" not in cells:
        raise BenchError("the netlist holds no vco cell")
    found = set()
    for line in cells["vco"][1]:
        fields = line.split()
        name = fields[0].lower()
        if name.startswith("xm") and (fields[1] in nodes or fields[3] in nodes):
            found.add(f"xvco.{name}")
        elif name.startswith("xr") and (fields[1] in nodes or fields[2] in nodes):
            found.add(f"xvco.{name}")
    if not found:
        raise BenchError(f"no vco device sits on {', '.join(nodes)}")
    return found


def ring_spectra(phase_data, sensitivity_at, stage, grid):
    """Free-running phase PSD (rad²/Hz) of one stage's devices from their spectra at each bias point.

    White noise takes the mean of Γ² over the cycle, and flicker the square of each device's
    mean of Γ times its noise amplitude, since only its baseband part is converted."""
    white = np.zeros_like(grid)
    flicker = np.zeros_like(grid)
    names = sorted(stage)
    amplitude = {name: np.zeros_like(grid) for name in names}
    for (frequency, devices), gamma in zip(phase_data, sensitivity_at):
        for name in names:
            if name not in devices:
                raise BenchError(f"the noise run has no {name}")
            total, low = devices[name]
            white += gamma ** 2 * on_grid(frequency, total - low, grid)
            amplitude[name] += gamma * np.sqrt(on_grid(frequency, low, grid))
    count = len(phase_data)
    for name in names:
        flicker += (amplitude[name] / count) ** 2
    return (white / count + flicker) / (2 * math.pi * grid) ** 2, flicker / (2 * math.pi * grid) ** 2


def power_gain(frequency, data, grid):
    """|output / input|² of a noise run, from its output and input-referred spectra."""
    gain = np.abs(data["onoise_spectrum"]) / np.maximum(np.abs(data["inoise_spectrum"]), 1e-300)
    return on_grid(frequency, gain ** 2, grid)


def vctrl_referred(phase_data, gains, names, grid):
    """Noise of the named devices at the held node referred to vctrl.

    The sums over the bias points weight each point by how strongly vctrl reaches the node
    there, because at some points the pull-up and pull-down paths nearly cancel."""
    noise = sum(on_grid(frequency, devices[name][0], grid)
                for frequency, devices in phase_data for name in names)
    return noise / sum(gains)


# charge pump and filter: noise current into vctrl held at vhold

def pump_noise_deck(decks, icode, vhold):
    vdd = decks.vdd
    lines = ["* clamod jitter: noise current into vctrl from the pump, its bias and the filter"]
    lines += decks.includes()
    lines.append("\nVdd vdd 0 dc {vdd} ac 1")
    lines.append("xbias vdd icp_ref iota ivco itrk vhold vref vdd 0 bias")
    lines.append(f"xitrk_load itrk itrk vdd vdd {DIODE_LOAD}")
    lines.append(f"xivco_load ivco ivco vdd vdd {PUMP_IVCO_LOAD}")
    for pin in ("up", "upb", "dn", "dnb"):
        lines.append(f"V{pin} {pin} 0 0")
    icode_pins = " ".join("vdd" if (icode >> bit) & 1 else "0" for bit in range(4))
    lines.append(f"xcp up upb dn dnb {icode_pins} 0 0 0 0 0 0 vhold icp_ref iota vctrl vdd 0 cp")
    lines.append("xlpf vctrl 0 lpf")
    lines.append("Vsense vctrl force 0")
    lines.append(f"Vforce force 0 dc {vhold:.5f}")
    lines.append("Hsense sense 0 Vsense 1")
    lines.append("\n.control")
    lines.append("set num_threads=1")
    for label, up, down in (("idle", 0, 0), ("on", 1, 1)):
        for pin, level in (("up", up), ("upb", 1 - up), ("dn", down), ("dnb", 1 - down)):
            lines.append(f"alter v{pin} dc={vdd * level:g}")
        lines.append(f"noise v(sense) vdd {NOISE_SWEEP} 1")
        lines.append("setplot noise1")
        lines.append(f"write pump_noise_{label}.raw all")
        lines.append("destroy all")
    lines.append("quit")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def switched(on, idle, duty, frequency, grid):
    """Mean PSD of a source on for duty of every cycle: white parts weighted by duty, and flicker,
    which is slow against the cycle, by duty squared."""
    total_on, flicker_on = (on_grid(frequency, part, grid) for part in on)
    total_idle, flicker_idle = (on_grid(frequency, part, grid) for part in idle)
    return (duty * (total_on - flicker_on) + duty ** 2 * flicker_on
            + (1 - duty) * (total_idle - flicker_idle) + (1 - duty) ** 2 * flicker_idle)


# DTC: quantization with error feedback and residual INL

def dtc_errors(tables, nf, gain_word, cycles=DTC_CYCLES):
    """fb time errors (s) a reference cycle from the code's quantization and from the INL against
    the line through the codes in use, with the MASH and code pipeline of the logic."""
    nint, frac = mash.nf_words(nf)
    modulator = mash.Mash(nint, frac, gain_word)
    delays = np.asarray(tables.dtc_delay)
    period = 1 / (nf * REFERENCE_HZ)
    used = min(len(delays), int(2 * period / tables.dtc_lsb) + 1)
    slope, offset = np.polyfit(np.arange(used), delays[:used], 1)
    error = 0
    quantization, inl = np.zeros(cycles), np.zeros(cycles)
    for index in range(cycles):
        modulator.cycle()
        product = modulator.product
        code, error = mash.Mash.quantize(product, error)
        quantization[index] = slope * (code - product / (1 << mash.CODE_FRAC_BITS))
        inl[index] = delays[code] - (offset + slope * code)
    return quantization, inl, slope


# the estimate

def estimate(loop, sources, grid=None):
    """Output edge-time PSD and jitter of each source through the sampled loop.

    sources: {name: (side, frequency, psd)}, side "vco" for free-running edge-time PSDs (s²/Hz)
    that the loop suppresses by 1 - H, "ref" for time errors at the PFD that it passes by H. A
    "ref" source on its own FFT grid is integrated there, since it may hold lines."""
    grid = frequency_grid() if grid is None else grid
    results = {}
    for name, (side, frequency, psd) in sources.items():
        frequency = np.asarray(frequency, dtype=float)
        psd = np.asarray(psd, dtype=float)
        if psd.shape != frequency.shape or not np.all(np.isfinite(psd)) or np.any(psd < 0):
            raise BenchError(f"the {name} spectrum is garbled")
        if side not in ("vco", "ref"):
            raise BenchError(f"{name} has no side {side!r}")
        response = closed_loop(loop, frequency)
        shaped = psd * np.abs(1 - response if side == "vco" else response) ** 2
        inside = (frequency >= BAND_EDGES[0]) & (frequency <= BAND_EDGES[1])
        if np.count_nonzero(inside) < 2:
            raise BenchError(f"the {name} spectrum does not cover {BAND_EDGES[0]:g} to {BAND_EDGES[1]:g} Hz")
        variance = integrate(frequency[inside], shaped[inside])
        results[name] = {"jitter": math.sqrt(variance), "frequency": frequency, "psd": shaped}
    total = math.sqrt(sum(result["jitter"] ** 2 for result in results.values()))
    return total, results


def phase_noise_dbc(psd, vco_hz):
    """Single-sideband phase noise (dBc/Hz) of an edge-time PSD."""
    return 10 * np.log10(np.maximum((2 * math.pi * vco_hz) ** 2 * np.asarray(psd) / 2, 1e-300))


# groups of the estimate, as the budget names them
BUDGET = {"ring": 7e-12, "pump, filter and bias": 6e-12, "DTC": 5e-12, "reference, divider and retiming": 3e-12}
GROUPS = {"ring stages": "ring", "ring mirrors and V-to-I": "ring", "bias block": "pump, filter and bias",
          "pump": "pump, filter and bias", "filter resistor": "pump, filter and bias",
          "DTC quantization": "DTC", "DTC INL": "DTC"}


def jitter_figures(decks, tables, netlist, band, factor, icode, gain_word, nf=NF):
    """The estimate at the bench's corner, its log lines and jitter.json for the plot."""
    vco_hz = nf * REFERENCE_HZ
    vhold = tables.vhold
    vtrack = tables.track_for(factor)
    grid = frequency_grid()
    kvco = tables.kvco(band, vhold) * factor
    before = dict(decks.seconds)

    # ring: impulse sensitivity, then device noise at its bias points
    isf = measure_isf(decks, band, vhold, vtrack, 1 / vco_hz)
    phases, sensitivity, period = isf["phases"], isf["sensitivity"], isf["period"]
    at_points = periodic_interp(phases, sensitivity, np.arange(NOISE_PHASES) / NOISE_PHASES)
    text = decks.run("ring_noise", ring_noise_deck(decks, band, vhold, vtrack, isf["points"]))
    node_c = printed(text, "node_c")
    phase_data, gains, vref_gains = [], [], []
    for index in range(NOISE_PHASES):
        frequency, data = read_noise(decks.directory / f"ring_noise_{index}.raw")
        phase_data.append((frequency, device_spectra(data)))
        gains.append(power_gain(frequency, data, grid))
        vref_gains.append(power_gain(*read_noise(decks.directory / f"ring_vref_{index}.raw"), grid))
    stage = stage_devices(netlist)
    ring_phase, ring_flicker = ring_spectra(phase_data, at_points, stage, grid)
    ring_phase *= RING_STAGES
    ring_flicker *= RING_STAGES

    # bias lines, which all stages share, referred to vctrl
    devices = phase_data[0][1]
    mirrors = sorted(name for name in devices if name.startswith("xvco.") and name not in stage
                     and not _other_stage(name))
    bias_block = sorted(name for name in devices if name.startswith("xbias."))
    mirrors_v = vctrl_referred(phase_data, gains, mirrors, grid)
    bias_v = vctrl_referred(phase_data, gains, bias_block, grid)
    at_megahertz = np.argmin(np.abs(grid - 1e6))
    loudest = sorted(mirrors + bias_block, key=lambda name: -vctrl_referred(phase_data, gains, [name], grid)[at_megahertz])
    log("largest bias-line sources referred to vctrl at 1 MHz: " + ", ".join(
        f"{name} {math.sqrt(vctrl_referred(phase_data, gains, [name], grid)[at_megahertz]) * 1e6:.2f} uV/rtHz"
        for name in loudest[:5]))
    frequency_line, data_line = read_noise(decks.directory / "vref_noise.raw")
    vref_v = on_grid(frequency_line, np.abs(data_line["onoise_spectrum"]) ** 2, grid) * sum(vref_gains) / sum(gains)

    # pump and filter into vctrl
    decks.run("pump_noise", pump_noise_deck(decks, icode, vhold))
    frequency_idle, idle = read_noise(decks.directory / "pump_noise_idle.raw")
    frequency_on, on = read_noise(decks.directory / "pump_noise_on.raw")
    idle, on = device_spectra(idle), device_spectra(on)
    duty = tables.reset_pulse * REFERENCE_HZ
    impedance = np.abs(filter_impedance(tables, grid)) ** 2

    def pump_group(prefix):
        names = sorted(name for name in on if name.startswith(prefix))
        if not names:
            raise BenchError(f"the pump noise run has no {prefix} devices")
        return sum(switched(on[name], idle[name], duty, frequency_on, grid) for name in names)

    pump_v = pump_group("xcp.") * impedance
    filter_v = pump_group("xlpf.") * impedance
    bias_pump_v = pump_group("xbias.") * impedance

    # DTC sequences
    quantization, inl, slope = dtc_errors(tables, nf, gain_word)
    dtc_frequency, quantization_psd = sequence_psd(quantization, 1 / REFERENCE_HZ)
    _, inl_psd = sequence_psd(inl, 1 / REFERENCE_HZ)

    def from_vctrl(psd):
        return ("vco", grid, vco_from_vctrl(psd, grid, kvco, vco_hz))

    sources = {
        "ring stages": ("vco", grid, ring_phase / (2 * math.pi * vco_hz) ** 2),
        "ring mirrors and V-to-I": from_vctrl(mirrors_v),
        "bias block": from_vctrl(bias_v + bias_pump_v),
        "pump": from_vctrl(pump_v),
        "filter resistor": from_vctrl(filter_v),
        "DTC quantization": ("ref", dtc_frequency, quantization_psd),
        "DTC INL": ("ref", dtc_frequency, inl_psd),
    }
    loop = model.loop_gain(tables, band, nf, vhold, icode, factor=factor)
    total, results = estimate(loop, sources, grid)
    vref_total, vref_results = estimate(loop, {"vref line": from_vctrl(vref_v)}, grid)

    # figures and log
    qmax = node_c * decks.vdd
    gamma = np.asarray(sensitivity) * qmax
    gamma_rms = float(np.sqrt(np.mean(gamma ** 2)))
    gamma_dc = float(np.mean(gamma))
    seconds = {label: decks.seconds[label] - before.get(label, 0.0) for label in decks.seconds
               if decks.seconds[label] != before.get(label, 0.0)}
    log(f"jitter estimate at N.F {nf}, band {band}, icode {icode}, vtrack {vtrack:.4f} V, Kvco {kvco / 1e6:.1f} MHz/V, "
        f"model: an estimate from simulated sensitivities and device noise, not a noisy transient")
    log(f"ring ISF from {len(phases)} kicks of {KICK_CHARGE * 1e15:g} fC on {KICK_NODE}: period "
        f"{period * 1e12:.1f} ps, node capacitance {node_c * 1e15:.1f} fF, qmax {qmax * 1e15:.1f} fC, "
        f"Gamma rms {gamma_rms:.3f}, Gamma dc {gamma_dc:+.3f}, largest {np.max(np.abs(gamma)):.3f}")
    log(f"ring flicker share of the ring stages' phase noise at 100 kHz "
        f"{np.interp(1e5, grid, ring_flicker / ring_phase) * 100:.0f}%; pump on for {duty * 100:.2f}% of a cycle; "
        f"DTC slope {slope * 1e12:.2f} ps a code")
    free = {name: phase_noise_dbc(np.interp(1e6, frequency, psd), vco_hz)
            for name, (side, frequency, psd) in sources.items() if side == "vco"}
    log("free-running phase noise at 1 MHz: " + ", ".join(f"{name} {value:.1f}" for name, value in free.items())
        + " dBc/Hz")
    for name, result in results.items():
        share = result["jitter"] ** 2 / total ** 2 * 100
        log(f"jitter share {name} {result['jitter'] * 1e12:.2f} ps ({share:.1f}% of the variance)")
    log(f"jitter share vref line (inside bias block) {vref_total * 1e12:.2f} ps")
    for group, budget in BUDGET.items():
        members = [name for name, owner in GROUPS.items() if owner == group]
        value = math.sqrt(sum(results[name]["jitter"] ** 2 for name in members)) if members else 0.0
        log(f"jitter budget {group}: {value * 1e12:.2f} ps against {budget * 1e12:g} ps"
            + ("" if members else " (device noise of these blocks not estimated)"))
    log(f"jitter {total * 1e12:.2f} ps rms over {BAND_EDGES[0] / 1e3:g} kHz to {BAND_EDGES[1] / 1e6:g} MHz; "
        "ngspice CPU " + ", ".join(f"{label} {value:.1f} s" for label, value in seconds.items()))

    record = {"corner": tables.corner, "nf": nf, "band": band, "vco_hz": vco_hz, "jitter_ps": total * 1e12,
              "gamma_rms": gamma_rms, "gamma_dc": gamma_dc, "qmax_fc": qmax * 1e15,
              "sources": {name: {"jitter_ps": result["jitter"] * 1e12,
                                 "dbc": phase_noise_dbc(_smooth(result["frequency"], result["psd"]), vco_hz).tolist()}
                          for name, result in {**results, **vref_results}.items()},
              "total_dbc": phase_noise_dbc(sum(_smooth(r["frequency"], r["psd"]) for r in results.values()),
                                           vco_hz).tolist(),
              "frequency": frequency_grid().tolist()}
    (decks.directory / "jitter.json").write_text(json.dumps(record) + "\n")
    return {"jitter_ps": total * 1e12}


def _other_stage(name):
    return name.startswith(("xvco.xmp2", "xvco.xmn2", "xvco.xmps2", "xvco.xmns2", "xvco.xms2", "xvco.xmp3",
                            "xvco.xmn3", "xvco.xmps3", "xvco.xmns3", "xvco.xms3", "xvco.xmne2", "xvco.xmpe3",
                            "xvco.xmb", "xvco.xmen"))


def _smooth(frequency, psd):
    """A source's PSD on the common grid; an FFT-grid source is averaged over each grid cell."""
    grid = frequency_grid()
    frequency = np.asarray(frequency)
    if frequency.shape == grid.shape and np.allclose(frequency, grid):
        return np.asarray(psd)
    edges = np.sqrt(grid[1:] * grid[:-1])
    edges = np.concatenate([[grid[0] ** 2 / edges[0]], edges, [grid[-1] ** 2 / edges[-1]]])
    cumulative = np.concatenate([[0.0], np.cumsum((psd[1:] + psd[:-1]) / 2 * np.diff(frequency))])
    centres = np.concatenate([[frequency[0]], (frequency[1:] + frequency[:-1]) / 2])
    area = np.interp(edges, centres, cumulative)
    binned = np.maximum(np.diff(area) / np.diff(edges), 0.0)
    narrow = np.diff(edges) < 2 * (frequency[1] - frequency[0])
    return np.where(narrow, np.interp(grid, frequency, psd), binned)


# plot

def plot(record_path, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    record = json.loads(Path(record_path).read_text())
    frequency = np.asarray(record["frequency"])
    figure, axes = plt.subplots(figsize=(6.0, 3.6), dpi=80)
    for name, source in sorted(record["sources"].items(), key=lambda item: -item[1]["jitter_ps"]):
        axes.semilogx(frequency, source["dbc"], linewidth=1.1,
                      linestyle="--" if name == "vref line" else "-",
                      label=f"{name} ({source['jitter_ps']:.2f} ps)")
    axes.semilogx(frequency, record["total_dbc"], color="black", linewidth=1.8,
                  label=f"total ({record['jitter_ps']:.2f} ps rms)")
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(-170, float(np.max(record["total_dbc"])) + 55)
    axes.set_title(f"Phase noise by source, {record['corner']}, N.F = {record['nf']}\n"
                   "model: an estimate from simulated sensitivities and device noise", fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6, loc="upper right", ncol=2)
    figure.tight_layout()
    figure.savefig(png, dpi=80, pil_kwargs={"optimize": True})


if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] != "plot":
        print("usage: python3 -m clamod.jitter plot JITTER_JSON PNG", file=sys.stderr)
        sys.exit(2)
    try:
        plot(sys.argv[2], sys.argv[3])
    except (OSError, KeyError, ValueError) as error:
        print(f"phase noise plot failed: {error}", file=sys.stderr)
        sys.exit(1)
