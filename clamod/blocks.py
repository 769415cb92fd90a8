"""Block decks of the blocks bench, the tables fitted from them and the model figures at one corner."""

import json
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from clamod import fit, logic_mirror, loopdeck, mash, model, waveform
from clamod.corner import KIT_LIBRARY
from clamod.model import BANDS, WINDOW
from clamod.netlist import ROOT, read_subcircuits
from clamod.runs import BenchError, log, run_ngspice

KIT_CELLS = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__buf_1")

# vctrl points of the tuning curves, denser across the range a locked loop occupies
# the logic's reset values, which the chip has at every corner
REACH_RESET = logic_mirror.REACH_RESET
RESET_ICODES = logic_mirror.ICODE_RESET

VCO_POINTS = (0.4, 0.45, 0.5, 0.55, 0.6, 0.7, 0.775, 0.85, 0.925, 1.0, 1.15, 1.3)
DRIFT_POINTS = (0.4, 0.7, 0.85, 1.0, 1.3)
DRIFT_TEMPS = (-40, 125)
# The V-to-I and its replica take about 8 ns to settle after a step of vctrl or vtrack.
VCO_SETTLE = 8e-9
VCO_DWELL = 14e-9
VCO_FIRST_DWELL = 16e-9
# Full curves and temperature decks run for this many bands around the ones that some channel
# uses at the corner, and every other band gets its vhold point only.
FULL_BANDS = 7
VCO_START = 2e-9
# The vco decks take the transistor loop's largest step, 50 a cycle at 1.1 GHz. Against 10 ps
# steps the curves at tt read 0.06 to 0.19% slower and their slopes moved by -1.5 to +0.9%,
# for 44% less CPU.
VCO_MAX_STEP = 18e-12
VCO_LEAST_CYCLES = 1

# DTC codes that check the table, each outside the codes it is built from
DTC_CHECKS = (85, 170, 200, 43, 150)
DTC_CLOCK_PERIOD = 1e-9

BB_SEARCH_SPAN = 40e-12
BB_SEARCH_STEPS = 8
BB_SECOND_SPAN = 2.5e-12
BB_SECOND_STEPS = 4


@dataclass
class DeckSet:
    """Files every block deck includes: corner header, leaf cells, kit cells and SPICE hierarchy."""
    directory: Path
    header: Path
    netlist: Path
    vdd: float
    kit_cells: Path = None
    hierarchy: dict = field(default_factory=dict)
    seconds: dict = field(default_factory=dict)

    def includes(self):
        lines = [f'.include "{self.header}"', f'.include "{self.netlist}"', f'.include "{self.kit_cells}"']
        lines += [f'.include "{path}"' for path in self.hierarchy.values()]
        return lines

    def run(self, label, text):
        """Runs a deck and gives what it echoed into <label>.txt.

        The decks echo into a file of their own because ngspice's notes on stderr can land in the
        middle of a line of stdout in the log."""
        deck = self.directory / f"{label}.sp"
        deck.write_text(text.replace("@ECHO@", f">> {label}.txt"))
        echoed = self.directory / f"{label}.txt"
        echoed.unlink(missing_ok=True)
        self.seconds[label] = self.seconds.get(label, 0.0) + run_ngspice(deck, self.directory, label)
        return echoed.read_text() if echoed.is_file() else ""


def deck_set(directory, header, netlist, vdd):
    kit_cells = directory / "kit_cells.spice"
    loopdeck.extract_kit_cells(KIT_LIBRARY, KIT_CELLS, kit_cells)
    hierarchy = {"pfd": ROOT / "spice" / "pfd.spice"}
    for path in hierarchy.values():
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    return DeckSet(directory, Path(header), Path(netlist), vdd, kit_cells, hierarchy)


def _bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


def _continued(words, first, per_line=8):
    lines = [first]
    for start in range(0, len(words), per_line):
        lines.append("+ " + " ".join(words[start:start + per_line]))
    return "\n".join(lines)


def printed(text, name):
    """The value a deck echoed as 'name = value'; a missing or failed one stops the bench."""
    found = None
    for line in text.splitlines():
        fields = line.split("=")
        if len(fields) == 2 and fields[0].strip() == name:
            found = fields[1].strip()
    if found is None:
        raise BenchError(f"the deck printed no {name}")
    try:
        value = float(found)
    except ValueError as error:
        raise BenchError(f"{name} = {found} is not a number") from error
    if not np.isfinite(value):
        raise BenchError(f"{name} is not finite")
    return value


# oscillator: one ring a band, each fed by its own bias block

# Only the output buffer and its 100 fF load the rings. The ring drives its other loads through
# its own two-inverter buffer, and with the divider, retiming flop and monitor divider on every
# copy the bands moved by under 0.1% at tt, for four times the CPU.

def staircase(points, start=None, dwell=None, first_dwell=None, ramp=0.3e-9):
    """PWL of the vctrl staircase, the measuring window of each step and the stop time."""
    start = VCO_START if start is None else start
    dwell = VCO_DWELL if dwell is None else dwell
    first_dwell = VCO_FIRST_DWELL if first_dwell is None else first_dwell
    pwl = [(0.0, points[0])]
    windows = []
    time = start
    for index, level in enumerate(points):
        if index:
            pwl += [(time, points[index - 1]), (time + ramp, level)]
        length = first_dwell if index == 0 else dwell
        windows.append((time + VCO_SETTLE, time + length))
        time += length
    pwl.append((time, points[-1]))
    return pwl, windows, time


def vco_deck(decks, title, runs, bands=None, vtrack=None, at_hold=False):
    """runs: list of (label, temperature or None, points). One transient and raw file for each.

    With vtrack None the staircase is on vctrl and every ring's vtrack sits on its own vhold,
    where hold parks it. With vtrack a voltage the staircase is on vtrack and vctrl is held
    there instead, both from sources that stand in for the pump and the tracking cell. With
    at_hold every ring's vctrl and vtrack sit on its own vhold, and the points only time the run."""
    bands = list(range(BANDS)) if bands is None else list(bands)
    staircase_source = "vvc" if vtrack is None else "vvt"
    lines = [f"* {title}"] + decks.includes()
    lines.append("\nVdd vdd 0 {vdd}")
    lines.append("Ven enp 0 PWL(0 0 1n 0 1.1n {vdd})")
    lines.append("Ren enp en 1k")
    lines.append("Vvc vctrl 0 0.85" if vtrack is None else f"Vvc vctrl 0 {vtrack:.4f}")
    if vtrack is not None:
        lines.append(f"Vvt vtrack 0 {vtrack:.4f}")
    for band in bands:
        pins = " ".join("vdd" if bit else "0" for bit in _bits(band, 4))
        lines.append(f"\n* band {band}")
        lines.append(f"xbias{band} vdd icp_ref{band} iota{band} ivco{band} itrk{band} vhold{band} vref{band} vdd 0 bias")
        for pin in ("icp_ref", "iota", "itrk"):
            lines.append(f"xload_{pin}{band} {pin}{band} {pin}{band} vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 "
                         "nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0")
        track_pin = f"vhold{band}" if vtrack is None else "vtrack"
        control_pin = f"vhold{band}" if at_hold else "vctrl"
        lines.append(f"xvco{band} {control_pin} vhold{band} vref{band} {track_pin} {pins} en ivco{band} out{band} "
                     "vdd 0 vco")
        lines.append(f"xoutbuf{band} out{band} clk{band} vdd 0 outbuf")
        lines.append(f"Cload{band} clk{band} 0 100f")
    lines.append("\n.options method=trap")
    lines.append(".control")
    lines.append("set num_threads=1")
    lines.append("option klu")
    saves = " ".join(f"v(out{band})" for band in bands)
    for label, temperature, points in runs:
        pwl, _, stop = staircase(points)
        values = " ".join(f"{time:.4e} {level:.4g}" for time, level in pwl)
        if temperature is not None:
            lines.append(f"option temp={temperature}")
        lines.append(f"alter @{staircase_source}[pwl] = [ {values} ]")
        lines.append(f"tran 10p {stop:.4e} 0 {VCO_MAX_STEP:.3g}")
        lines.append(f"write {label}.raw v(vctrl) {saves} v(vhold{bands[0]})")
        lines.append("destroy all")
    lines.append("quit")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def tuning_curves(raw, points, vdd, bands=None):
    """Frequency of every band at every point of the staircase, from its rising edges."""
    bands = list(range(BANDS)) if bands is None else list(bands)
    data = waveform.read_raw(raw)
    timebase = waveform.vector(data, "time")
    _, windows, stop = staircase(points)
    if timebase[-1] < stop * 0.999:
        raise BenchError(f"{raw.name} ends at {timebase[-1]:g} s, short of {stop:g} s")
    curves = np.zeros((len(bands), len(points)))
    for row, band in enumerate(bands):
        edges = waveform.crossings(timebase, waveform.vector(data, f"v(out{band})"), vdd / 2, True, 0.2 * vdd)
        for index, (start, end) in enumerate(windows):
            inside = waveform.window(edges, start, end)
            if inside.size < VCO_LEAST_CYCLES + 1:
                raise BenchError(f"band {band} gave {inside.size} edges at {points[index]} V in {raw.name}")
            curves[row, index] = (inside.size - 1) / (inside[-1] - inside[0])
    vhold = float(np.median(waveform.vector(data, f"v(vhold{bands[0]})")))
    return curves, vhold


# charge pump at vhold, DC, with its bias block

def _pump_pins(up, down, vdd):
    return {"up": vdd * up, "upb": vdd * (1 - up), "dn": vdd * down, "dnb": vdd * (1 - down)}


def pump_deck(decks, title):
    vdd = decks.vdd
    lines = [f"* {title}"] + decks.includes()
    lines.append("\nVdd vdd 0 {vdd}")
    lines.append("xbias vdd icp_ref iota ivco itrk vhold vref vdd 0 bias")
    lines.append("xitrk_load itrk itrk vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 "
                 "pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0")
    lines.append("xivco_load ivco ivco vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 "
                 "pd=32.58 ps=32.58 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0")
    for pin in ("up", "upb", "dn", "dnb"):
        lines.append(f"V{pin} {pin} 0 0")
    for bit in range(4):
        lines.append(f"Vic{bit} icode{bit} 0 0")
    for bit in range(5):
        lines.append(f"Vbl{bit} bleed{bit} 0 0")
    lines.append("Vhold hold 0 0")
    lines.append("xcp up upb dn dnb icode0 icode1 icode2 icode3 bleed0 bleed1 bleed2 bleed3 bleed4 hold vhold")
    lines.append("+ icp_ref iota vctrl vdd 0 cp")
    lines.append("xlpf vctrl 0 lpf")
    lines.append("* A positive i(vforce) is current that the pump sources into vctrl.")
    lines.append("Vforce vctrl 0 0.85")
    lines.append("\n.control")
    lines.append("set num_threads=1")
    lines.append("option klu")
    lines.append("op")
    lines.append("let vh = v(vhold)")
    lines.append('echo "vhold = $&vh" @ECHO@')
    lines.append('set vhs = "$&vh"')
    lines.append("alter vforce dc=$vhs")

    def state(name, up, down):
        for pin, level in _pump_pins(up, down, vdd).items():
            lines.append(f"alter v{pin} dc={level:g}")
        lines.append("op")
        lines.append("let iout = i(vforce)")
        lines.append(f'echo "{name} = $&iout" @ECHO@')

    for icode in range(16):
        for bit, level in enumerate(_bits(icode, 4)):
            lines.append(f"alter vic{bit} dc={vdd * level:g}")
        state(f"pump_up_{icode}", 1, 0)
        state(f"pump_dn_{icode}", 0, 1)
        state(f"pump_idle_{icode}", 0, 0)
        for sign, label in ((0, "plus"), (1, "minus")):
            for bit in range(4):
                lines.append(f"alter vbl{bit} dc={vdd:g}")
            lines.append(f"alter vbl4 dc={vdd * sign:g}")
            state(f"bleed_{label}_{icode}", 0, 0)
        for bit in range(5):
            lines.append(f"alter vbl{bit} dc=0")
    lines.append("quit")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def measure_pump(decks):
    text = decks.run("pump", pump_deck(decks, "clamod blocks: charge pump by icode at vhold"))
    vhold = printed(text, "vhold")
    columns = {name: [printed(text, f"{name}_{icode}") for icode in range(16)]
               for name in ("pump_up", "pump_dn", "pump_idle", "bleed_plus", "bleed_minus")}
    up, down = fit.pump_currents(columns["pump_up"], columns["pump_dn"], columns["pump_idle"])
    lsbs = [fit.bleed_lsb(plus, minus) for plus, minus in zip(columns["bleed_plus"], columns["bleed_minus"])]
    return {"vhold": vhold, "icp_up": up, "icp_dn": down, "idle": np.array(columns["pump_idle"]),
            "bleed_lsb_by_icode": np.array(lsbs)}


# reference and fb sources: a 1 kohm source with 100 ps edges into a kit inverter, as the loop has

def _inverted_source(name, node, edges, high_for, vdd, cell="sky130_fd_sc_hd__inv_1", ramp=0.1e-9,
                     delay_param=None):
    """Source whose falling edges at the inverter input become rising edges at node."""
    shift = f"+{delay_param}" if delay_param else ""
    points = ["0 {vdd}"]
    for edge in edges:
        back, back_end = edge + high_for - ramp / 2, edge + high_for + ramp / 2
        points += [f"{{{edge - ramp / 2:.5e}{shift}}} {{vdd}}", f"{{{edge + ramp / 2:.5e}{shift}}} 0",
                   f"{{{back:.5e}{shift}}} 0", f"{{{back_end:.5e}{shift}}} {{vdd}}"]
    lines = [_continued(points, f"V{name} {name}_src 0 PWL(", per_line=4) + " )"]
    lines.append(f"R{name} {name}_src {name}_in 1k")
    lines.append(f"x{name}_inv {name}_in 0 0 vdd vdd {node} {cell}")
    return lines


# phase detector driving the pump, ref and fb aligned at its pins

# one cycle from the preset idle state; fb's source must start after 0 s at the slowest DTC
PFD_EDGES = (5e-9,)
PFD_STOP = 7.5e-9


def pfd_deck(decks, title, dtc_base):
    vdd = decks.vdd
    lines = [f"* {title}"] + decks.includes()
    lines.append(".param cal=0")
    lines.append("\nVdd vdd 0 {vdd}")
    lines.append("\n* ref through the kit inverter, fb from the DTC at code 0")
    lines += _inverted_source("ref", "ref", PFD_EDGES, 5e-9, vdd)
    lines += _inverted_source("dtcin", "dtc_in", [edge - dtc_base for edge in PFD_EDGES], 4e-9, vdd,
                              cell="sky130_fd_sc_hd__inv_2", delay_param="cal")
    lines.append("xdtc dtc_in 0 0 0 0 0 0 0 0 fb vdd 0 dtc")
    lines.append("xfb_load fb 0 0 vdd vdd fb_l sky130_fd_sc_hd__buf_1")
    lines.append("xbbpd ref fb early vdd 0 bbpd")
    lines.append("\n* pfd into the pump at vhold")
    lines.append("xpfd ref fb up upb dn dnb vdd 0 pfd")
    lines.append("xbias vdd icp_ref iota ivco itrk vhold vref vdd 0 bias")
    lines.append("xitrk_load itrk itrk vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 "
                 "pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0")
    lines.append("xivco_load ivco ivco vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 "
                 "pd=32.58 ps=32.58 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0")
    lines.append("xcp up upb dn dnb 0 0 vdd 0 0 0 0 0 0 0 vhold icp_ref iota vctrl vdd 0 cp")
    lines.append("xlpf vctrl 0 lpf")
    lines.append(".ic v(vctrl)=0.85 v(xlpf.mid)=0.85 " + " ".join(
        f"v({node})={vdd if high else 0}" for node, high in PFD_PRESETS))
    lines.append("\n.options method=trap")
    lines.append(".control")
    lines.append("set num_threads=1")
    lines.append("option klu")
    lines.append(f"tran 1p {PFD_STOP:.4e} 0 3p")
    lines.append(f"let half = {vdd / 2:g}")
    lines.append("let tref = -1")
    lines.append("let tfb = -1")
    lines.append(f"meas tran tref when v(ref)=half rise=1 td={PFD_EDGES[-1] - 1e-9:.4e}")
    lines.append(f"meas tran tfb when v(fb)=half rise=1 td={PFD_EDGES[-1] - 1e-9:.4e}")
    lines.append("* a failed measure keeps its old value, so both start at -1 and are checked")
    lines.append("if tref < 0 | tfb < 0")
    lines.append('  echo "pfd_calibration_failed = 1" @ECHO@')
    lines.append("  quit")
    lines.append("end")
    lines.append("let skew = tref - tfb")
    lines.append('set skews = "$&skew"')
    lines.append("alterparam cal = $skews")
    lines.append("reset")
    lines.append(f"tran 1p {PFD_STOP:.4e} 0 3p")
    lines.append("write pfd.raw v(ref) v(fb) v(up) v(dn) v(upb) v(dnb)")
    lines.append("quit")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


PFD_PRESETS = (("xpfd.r1", False), ("xpfd.upc", True), ("xpfd.f2", False), ("xpfd.dnc", True),
               ("xbbpd.early", False), ("xbbpd.earlyb", True))


def _edge_after(timebase, data, name, level, rising, start, hysteresis):
    edges = waveform.crossings(timebase, waveform.vector(data, name), level, rising, hysteresis)
    edges = edges[edges > start]
    if edges.size == 0:
        raise BenchError(f"no {'rising' if rising else 'falling'} edge of {name} after {start:g} s")
    return float(edges[0])


def measure_pfd(decks, dtc_base):
    text = decks.run("pfd", pfd_deck(decks, "clamod blocks: PFD reset pulse and skew into the pump", dtc_base))
    if "pfd_calibration_failed" in text:
        raise BenchError("the PFD deck found no ref or fb edge to align")
    data = waveform.read_raw(decks.directory / "pfd.raw")
    timebase = waveform.vector(data, "time")
    half, hysteresis = decks.vdd / 2, 0.2 * decks.vdd
    start = PFD_EDGES[-1] - 1e-9
    ref = _edge_after(timebase, data, "v(ref)", half, True, start, hysteresis)
    fb = _edge_after(timebase, data, "v(fb)", half, True, start, hysteresis)
    up_rise = _edge_after(timebase, data, "v(up)", half, True, start, hysteresis)
    down_rise = _edge_after(timebase, data, "v(dn)", half, True, start, hysteresis)
    up_fall = _edge_after(timebase, data, "v(up)", half, False, up_rise, hysteresis)
    down_fall = _edge_after(timebase, data, "v(dn)", half, False, down_rise, hysteresis)
    reset, skew = fit.pfd_timing(ref, fb, up_rise, up_fall, down_rise, down_fall)
    return {"reset_pulse": reset, "pfd_skew": skew, "pin_skew": fb - ref}


# loop filter: admittance at vctrl with the pump idle and the oscillator's input on it

FILTER_SWEEP = (100e3, 1e9, 10)
FILTER_LOOP_BAND = (100e3, 25e6)
FILTER_HIGH = 200e6


def filter_deck(decks, title):
    lines = [f"* {title}"] + decks.includes()
    lines.append("\nVdd vdd 0 {vdd}")
    lines.append("\n* the filter cell alone")
    lines.append("xlpf_alone vctrl_alone 0 lpf")
    lines.append("Valone vctrl_alone 0 dc 0.85 ac 1")
    lines.append("\n* vctrl as the loop has it: filter, idle pump and the oscillator's input")
    lines.append("xbias vdd icp_ref iota ivco itrk vhold vref vdd 0 bias")
    lines.append("xitrk_load itrk itrk vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 "
                 "pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0")
    lines.append("xcp 0 vdd 0 vdd 0 0 vdd 0 0 0 0 0 0 0 vhold icp_ref iota vctrl vdd 0 cp")
    lines.append("xlpf vctrl 0 lpf")
    lines.append("xbias_vco vdd icp_ref_v iota_v ivco_v itrk_v vhold_v vref_v vdd 0 bias")
    for pin in ("icp_ref_v", "iota_v", "itrk_v"):
        lines.append(f"xload_{pin} {pin} {pin} vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 "
                     "nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0")
    lines.append("xvco vctrl vhold_v vref_v vhold_v 0 0 0 vdd vdd ivco_v vco_out vdd 0 vco")
    lines.append("xoutbuf vco_out clk_out vdd 0 outbuf")
    lines.append("Cload clk_out 0 100f")
    lines.append("Vac vctrl 0 dc 0.85 ac 1")
    lines.append("\n.control")
    lines.append("set num_threads=1")
    lines.append("op")
    lines.append("let vh = v(vhold)")
    lines.append('set vhs = "$&vh"')
    lines.append("alter vac dc=$vhs")
    lines.append("alter valone dc=$vhs")
    start, stop, points = FILTER_SWEEP
    lines.append(f"ac dec {points} {start:g} {stop:g}")
    lines.append("let yin = -i(vac)")
    lines.append("let yalone = -i(valone)")
    lines.append("write filter.raw yin yalone")
    lines.append("quit")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def _raw_vector(data, name):
    for key in (name, f"i({name})", f"v({name})"):
        if key in data:
            return data[key]
    raise BenchError(f"the raw file holds no {name}")


def measure_filter(decks):
    """R, C1 and C2 of the filter cell, with the rest of vctrl's capacitance in C2.

    The whole node is then compared with that model across the loop's band. The pump's
    hold-sense path also loads vctrl, which the three-element model can't hold, so the
    largest miss is returned for the bench to print."""
    decks.run("filter", filter_deck(decks, "clamod blocks: admittance at vctrl"))
    data = waveform.read_raw(decks.directory / "filter.raw")
    frequency = np.real(data["frequency"])
    whole = _raw_vector(data, "yin")
    alone = _raw_vector(data, "yalone")
    resistance, c1, c2, residual = fit.filter_fit(frequency, alone)
    high = np.argmin(np.abs(frequency - FILTER_HIGH))
    extra = (whole[high] - alone[high]).imag / (2 * np.pi * frequency[high])
    if extra < 0:
        raise BenchError("vctrl holds less capacitance than the filter cell alone")
    c2 += extra
    band = (frequency >= FILTER_LOOP_BAND[0]) & (frequency <= FILTER_LOOP_BAND[1])
    fitted = fit.filter_admittance(frequency[band], resistance, c1, c2)
    miss = float(np.max(np.abs(fitted - whole[band]) / np.abs(whole[band])))
    return {"lpf_r": resistance, "lpf_c1": c1, "lpf_c2": c2, "filter_residual": residual,
            "vctrl_extra_c": float(extra), "filter_model_miss": miss}


# DTC driven by the retiming flop, its codes tied at the rails, loaded as in the loop

DTC_MOD1 = (3.0e-9, 4.0e-9)


def dtc_codes():
    return fit.dtc_fit_codes() + list(DTC_CHECKS)


def dtc_stop(code):
    """Run length for one code, with room for the slow corner's 2.8 ns at code 0 and 8.3 ns at 255."""
    return 10e-9 + 6.5e-9 * code / 255


def dtc_deck(decks, title, plates):
    vdd = decks.vdd
    lines = [f"* {title}"] + decks.includes()
    lines.append("\nVdd vdd 0 {vdd}")
    lines.append("\n* VCO edges at 1 GHz through a kit inverter sized like the ring's output stage")
    clock_edges = [0.5e-9 + index * DTC_CLOCK_PERIOD for index in range(int(dtc_stop(255) / DTC_CLOCK_PERIOD))]
    lines += _inverted_source("clk", "vco_out", clock_edges, DTC_CLOCK_PERIOD / 2, vdd,
                              cell="sky130_fd_sc_hd__inv_2")
    lines.append("* mod1 one period wide, centred on the VCO edge at 3.5 ns")
    lines += _inverted_source("mod", "mod1", [DTC_MOD1[0]], DTC_MOD1[1] - DTC_MOD1[0], vdd)
    lines.append("xretime mod1 vco_out div_clk vdd 0 retime_ff")
    lines.append("xdiv_load div_clk 0 0 vdd vdd div_clk_l sky130_fd_sc_hd__buf_1")
    for bit in range(8):
        lines.append(f"Vcode{bit} code{bit} 0 0")
    lines.append("xdtc div_clk " + " ".join(f"code{bit}" for bit in range(8)) + " fb vdd 0 dtc")
    lines.append("* fb into the PFD's input gate and the BB flop, and its buffer into the logic")
    lines.append("xpfd_in fb vdd fbn vdd 0 nand2_sym")
    lines.append("xpfd_next fbn vdd fbnext vdd 0 nand2_sym")
    lines.append("xbbpd 0 fb early vdd 0 bbpd")
    lines.append("xfb_load fb 0 0 vdd vdd fb_l sky130_fd_sc_hd__buf_1")
    lines.append(".ic " + " ".join(f"v(xdtc.{node})=0" for node in plates)
                 + " v(xretime.hold)=0 v(xretime.hold_n)={vdd}")
    lines.append("\n.options method=trap")
    lines.append(".control")
    lines.append("set num_threads=1")
    lines.append("option klu")
    for code in dtc_codes():
        for bit, level in enumerate(_bits(code, 8)):
            lines.append(f"alter vcode{bit} dc={vdd * level:g}")
        lines.append(f"tran 2p {dtc_stop(code):.4e} 0 5p")
        lines.append(f"write dtc_{code}.raw v(vco_out) v(mod1) v(div_clk) v(fb)")
        lines.append("destroy all")
    lines.append("quit")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def dtc_plates(netlist):
    subcircuits = read_subcircuits([netlist])
    if "dtc" not in subcircuits:
        raise BenchError("the netlist holds no dtc cell")
    nodes = {word for line in subcircuits["dtc"][1] for word in line.split()[1:]}
    plates = sorted(node for node in nodes if re.fullmatch(r"s\d+_\d+", node))
    if not plates:
        raise BenchError("the DTC cell has no switched plates named s<stage>_<bit> to preset")
    return plates


def measure_dtc(decks):
    decks.run("dtc", dtc_deck(decks, "clamod blocks: DTC bit weights behind the retiming flop",
                              dtc_plates(decks.netlist)))
    half, hysteresis = decks.vdd / 2, 0.2 * decks.vdd
    delays = {}
    retime = []
    for code in dtc_codes():
        data = waveform.read_raw(decks.directory / f"dtc_{code}.raw")
        timebase = waveform.vector(data, "time")
        if timebase[-1] < dtc_stop(code) * 0.999:
            raise BenchError(f"the DTC run at code {code} ended early")
        div_rise = _edge_after(timebase, data, "v(div_clk)", half, True, DTC_MOD1[0], hysteresis)
        fb_rise = _edge_after(timebase, data, "v(fb)", half, True, div_rise, hysteresis)
        delays[code] = fb_rise - div_rise

        # the flop samples mod1 on the VCO edge nearest its middle
        mod_rise = _edge_after(timebase, data, "v(mod1)", half, True, 0.0, hysteresis)
        mod_fall = _edge_after(timebase, data, "v(mod1)", half, False, mod_rise, hysteresis)
        clock = waveform.crossings(timebase, waveform.vector(data, "v(vco_out)"), half, True, hysteresis)
        if clock.size == 0:
            raise BenchError("the VCO clock of the DTC deck has no edge")
        sample = clock[np.argmin(np.abs(clock - (mod_rise + mod_fall) / 2))]
        if not 0 < div_rise - sample < 2 * DTC_CLOCK_PERIOD:
            raise BenchError(f"div_clk rose {(div_rise - sample) * 1e12:.0f} ps after the sampling edge")
        retime.append(div_rise - sample)
    table = fit.dtc_table(*fit.dtc_segments(delays))
    error, checks = fit.table_error(table, delays)
    if np.any(np.diff(table) <= 0):
        log(f"the DTC table falls at codes {list(np.flatnonzero(np.diff(table) <= 0) + 1)[:8]}")
    return {"dtc_delay": table, "dtc_measured": delays, "dtc_table_error": error,
            "dtc_checks": checks, "retime_delay": float(np.median(retime))}


# bang-bang flop: ref through the kit inverter, fb from the DTC at code 0

BB_EDGES = (3.5e-9, 8.5e-9)
BB_STOP = 11.5e-9
BB_PRESET = 300e-12


def bb_deck(decks, title, dtc_base, plates):
    """Two ref edges a run: the first sets early to the side of pre, the second tests fb at skew.

    A binary search on skew for each preset side, in ngspice's own control loop."""
    vdd = decks.vdd
    lines = [f"* {title}"] + decks.includes()
    lines.append(".param cal=0 skew=0 pre=-1")
    lines.append("\nVdd vdd 0 {vdd}")
    lines += _inverted_source("ref", "ref", BB_EDGES, 3e-9, vdd)
    first, second = (edge - dtc_base for edge in BB_EDGES)
    points = ["0 {vdd}"]
    ramp = 0.1e-9
    for edge, shift in ((first, f"cal+pre*{BB_PRESET:g}"), (second, "cal+skew")):
        points += [f"{{{edge - ramp / 2:.5e}+{shift}}} {{vdd}}", f"{{{edge + ramp / 2:.5e}+{shift}}} 0",
                   f"{{{edge + 3e-9 - ramp / 2:.5e}+{shift}}} 0", f"{{{edge + 3e-9 + ramp / 2:.5e}+{shift}}} {{vdd}}"]
    lines.append(_continued(points, "Vdtcin dtcin_src 0 PWL(", per_line=4) + " )")
    lines.append("Rdtcin dtcin_src dtcin_in 1k")
    lines.append("xdtcin_inv dtcin_in 0 0 vdd vdd dtc_in sky130_fd_sc_hd__inv_2")
    lines.append("xdtc dtc_in 0 0 0 0 0 0 0 0 fb vdd 0 dtc")
    lines.append("xfb_load fb 0 0 vdd vdd fb_l sky130_fd_sc_hd__buf_1")
    lines.append("* the PFD's input gates on ref and fb")
    lines.append("xpfd_ref ref vdd refn vdd 0 nand2_sym")
    lines.append("xpfd_ref_next refn vdd refnext vdd 0 nand2_sym")
    lines.append("xpfd_fb fb vdd fbn vdd 0 nand2_sym")
    lines.append("xpfd_fb_next fbn vdd fbnext vdd 0 nand2_sym")
    lines.append("xdut ref fb early vdd 0 bbpd")
    lines.append("xearly_load early 0 0 vdd vdd early_l sky130_fd_sc_hd__buf_1")
    lines.append(".ic v(early)=0 v(xdut.earlyb)={vdd} " + " ".join(f"v(xdtc.{node})=0" for node in plates))
    lines.append("\n.options method=trap")
    lines.append(".control")
    lines.append("set num_threads=1")
    lines.append("option klu")
    tran = f"tran 1p {BB_STOP:.4e} 0 3p"
    lines.append(tran)
    lines.append("let tref = -1")
    lines.append("let tfb = -1")
    lines.append(f"meas tran tref when v(ref)={vdd / 2:g} rise=1 td={BB_EDGES[1] - 1e-9:.4e}")
    lines.append(f"meas tran tfb when v(fb)={vdd / 2:g} rise=1 td={BB_EDGES[1] - 1e-9:.4e}")
    lines.append("if tref < 0 | tfb < 0")
    lines.append('  echo "bb_calibration_failed = 1" @ECHO@')
    lines.append("  quit")
    lines.append("end")
    lines.append("let skew0 = tref - tfb")
    lines.append('set cals = "$&skew0"')
    lines.append("alterparam cal = $cals")
    lines.append("reset")
    lines.append(tran)
    lines.append("write bb_zero.raw v(ref) v(fb) v(early)")
    lines.append("destroy all")

    # The flop showed no hysteresis at tt, so the early-side search starts from the late side's
    # threshold and only needs a narrow bracket, which saves four runs.
    lines.append("* Search vectors sit in the const plot, where each new run leaves them.")
    lines.append("setplot const")
    lines.append(f"let half = {vdd / 2:g}")
    lines.append(f"let low = {-BB_SEARCH_SPAN:g}")
    lines.append(f"let high = {BB_SEARCH_SPAN:g}")
    for side, pre, steps in (("late", -1, BB_SEARCH_STEPS), ("early", 1, BB_SECOND_STEPS)):
        lines.append(f"alterparam pre = {pre}")
        lines.append("setplot const")
        if side == "early":
            lines.append("let centre = (low + high) / 2")
            lines.append(f"let low = centre - {BB_SECOND_SPAN:g}")
            lines.append(f"let high = centre + {BB_SECOND_SPAN:g}")
        lines.append(f'echo "bb_from_{side} = $&low" @ECHO@')
        lines.append(f'echo "bb_to_{side} = $&high" @ECHO@')
        lines.append("let count = 0")
        lines.append(f"while count < {steps}")
        lines.append("  setplot const")
        lines.append("  let middle = (low + high) / 2")
        lines.append('  set middles = "$&middle"')
        lines.append("  alterparam skew = $middles")
        lines.append("  reset")
        lines.append(f"  {tran}")
        lines.append("  let final = v(early)[length(v(early)) - 1]")
        lines.append('  set finals = "$&final"')
        lines.append("  destroy all")
        lines.append("  setplot const")
        lines.append("* early high: fb came first, so the threshold lies later")
        lines.append("  if $finals > half")
        lines.append("    let low = middle")
        lines.append("  else")
        lines.append("    let high = middle")
        lines.append("  end")
        lines.append("  let count = count + 1")
        lines.append("end")
        lines.append("setplot const")
        lines.append(f'echo "bb_low_{side} = $&low" @ECHO@')
        lines.append(f'echo "bb_high_{side} = $&high" @ECHO@')
    lines.append("quit")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def measure_bb(decks, dtc_base):
    text = decks.run("bb", bb_deck(decks, "clamod blocks: BB flop threshold", dtc_base, dtc_plates(decks.netlist)))
    if "bb_calibration_failed" in text:
        raise BenchError("the BB deck found no ref or fb edge to align")
    half, hysteresis = decks.vdd / 2, 0.2 * decks.vdd
    data = waveform.read_raw(decks.directory / "bb_zero.raw")
    timebase = waveform.vector(data, "time")
    start = BB_EDGES[1] - 1e-9
    ref = _edge_after(timebase, data, "v(ref)", half, True, start, hysteresis)
    fb = _edge_after(timebase, data, "v(fb)", half, True, start, hysteresis)
    residual = fb - ref

    # the source skew maps one to one onto the pins, so the residual at zero is added back
    thresholds = []
    for side in ("late", "early"):
        low, high = printed(text, f"bb_low_{side}"), printed(text, f"bb_high_{side}")
        begin, end = printed(text, f"bb_from_{side}"), printed(text, f"bb_to_{side}")
        step = (end - begin) / 1e3
        if low - begin < step or end - high < step:
            raise BenchError(f"the BB threshold after a {side} preset lies at the end of its search")
        thresholds.append((low + high) / 2 + residual)
    return {"bb_offset": float(np.mean(thresholds)), "bb_hysteresis": float(thresholds[1] - thresholds[0]),
            "bb_resolution": float(2 * BB_SECOND_SPAN / 2 ** BB_SECOND_STEPS), "bb_pin_residual": float(residual)}


# oscillator runs

def full_bands(hold_frequencies):
    """FULL_BANDS bands around those that the search leaves some channel in, at vhold."""
    targets = [nf * REFERENCE_HZ for nf in CHANNELS]
    used = sorted({min(range(BANDS), key=lambda band: abs(hold_frequencies[band] - target)) for target in targets})
    first, last = max(used[0] - 1, 0), min(used[-1] + 1, BANDS - 1)
    if last - first + 1 > FULL_BANDS:
        raise BenchError(f"channels use bands {used[0]} to {used[-1]}, more than {FULL_BANDS - 2} with a "
                         "neighbour each side")
    while last - first + 1 < FULL_BANDS:
        if first > 0 and (last >= BANDS - 1 or (used[0] - first) <= (last - used[-1])):
            first -= 1
        else:
            last += 1
    return used, list(range(first, last + 1))


def fill_bands(measured, hold_frequencies, volts):
    """Curves for all bands: the measured ones as they are, every other band the curve of the
    nearest measured band scaled to its own vhold point."""
    measured_bands = sorted(measured)
    curves = []
    for band in range(BANDS):
        if band in measured:
            curves.append(np.asarray(measured[band], dtype=float))
            continue
        nearest = min(measured_bands, key=lambda other: abs(other - band))
        shape = np.asarray(measured[nearest], dtype=float)
        at_hold = hold_frequencies[nearest]
        curves.append(shape * hold_frequencies[band] / at_hold)
    return volts, np.array(curves)


def measure_vco(decks, corner_temp):
    """Every band at vhold, then full curves and the temperature decks for the bands in use."""
    hold_points = (0.0,)
    decks.run("vco_hold", vco_deck(decks, "clamod blocks: every band at vhold",
                                   [("vco_hold", None, hold_points)], at_hold=True))
    at_hold, vhold = tuning_curves(decks.directory / "vco_hold.raw", hold_points, decks.vdd)
    at_hold = [float(value) for value in at_hold[:, 0]]
    used, bands = full_bands(at_hold)
    log(f"channels use bands {used[0]} to {used[-1]} at vhold; full curves for bands {bands[0]} to {bands[-1]}")

    runs = [("vco", None, VCO_POINTS)]
    drift = [temp for temp in DRIFT_TEMPS if corner_temp is None or abs(float(corner_temp) - temp) > 0.5]
    runs += [(f"vco_{_temp_label(temp)}", temp, DRIFT_POINTS) for temp in drift]
    decks.run("vco", vco_deck(decks, "clamod blocks: tuning curves of the bands in use", runs, bands=bands))
    curves, vhold_curves = tuning_curves(decks.directory / "vco.raw", VCO_POINTS, decks.vdd, bands=bands)
    if abs(vhold_curves - vhold) > 2e-3:
        raise BenchError(f"vhold differs between the vco decks ({vhold:.4f} and {vhold_curves:.4f} V)")
    measured = dict(zip(bands, curves))
    hold_check = max(abs(np.interp(vhold, VCO_POINTS, curve) / at_hold[band] - 1) for band, curve in measured.items())
    log(f"curves through vhold agree with the vhold deck within {hold_check * 100:.2f}%")
    volts, curves = fit.tuning_table(*fill_bands(measured, at_hold, np.array(VCO_POINTS)))
    by_temp = {}
    for temp in DRIFT_TEMPS:
        if temp in drift:
            hot, _ = tuning_curves(decks.directory / f"vco_{_temp_label(temp)}.raw", DRIFT_POINTS, decks.vdd,
                                   bands=bands)
            hot_measured = dict(zip(bands, hot))
            # bands with no temperature deck keep their 25 C ratio to the nearest measured band
            hot_hold = [float(np.interp(vhold, DRIFT_POINTS, hot_measured[min(bands, key=lambda b: abs(b - band))]))
                        * at_hold[band] / at_hold[min(bands, key=lambda b: abs(b - band))] for band in range(BANDS)]
            by_temp[temp] = fit.tuning_table(*fill_bands(hot_measured, hot_hold, np.array(DRIFT_POINTS)))
        else:
            by_temp[temp] = (volts, curves)
    return {"vco_vctrl": volts, "vco_freq": curves, "vhold_vco": vhold, "drift_curves": by_temp,
            "vco_hold_freq": at_hold, "vco_bands_used": used, "vco_bands_measured": bands}


def _temp_label(temp):
    return f"m{-temp}" if temp < 0 else f"{temp}"


# tracking path

TRACK_OFFSETS = (-0.4, -0.3, -0.15, 0.0, 0.15, 0.3, 0.4)


def track_ratio(curves, offsets=TRACK_OFFSETS):
    """Frequency over its value at vtrack = vhold, the mean of the bands, with their largest spread."""
    curves = np.asarray(curves, dtype=float)
    offsets = list(offsets)
    if 0.0 not in offsets:
        raise BenchError("the vtrack staircase has no point at vhold")
    ratios = curves / curves[:, [offsets.index(0.0)]]
    if np.any(np.diff(ratios, axis=1) < 0):
        raise BenchError("the ring slows as vtrack rises")
    return [float(value) for value in ratios.mean(axis=0)], float(np.max(np.ptp(ratios, axis=0)))


def measure_track_ratio(decks, vhold, bands):
    """Ring frequency against vtrack with vctrl held at vhold, in the first, middle and last band in use."""
    bands = sorted({bands[0], bands[len(bands) // 2], bands[-1]})
    points = [vhold + offset for offset in TRACK_OFFSETS]
    decks.run("vco_track", vco_deck(decks, "clamod blocks: the ring against vtrack at vhold",
                                    [("vco_track", None, points)], bands=bands, vtrack=vhold))
    curves, _ = tuning_curves(decks.directory / "vco_track.raw", points, decks.vdd, bands=bands)
    ratio, spread = track_ratio(curves)
    log("tracking factor at vhold " + ", ".join(f"{offset:+.2f} V {value:.4f}"
                                                for offset, value in zip(TRACK_OFFSETS, ratio))
        + f", bands {bands} within {spread * 100:.2f}% of each other")
    return {"track_offset": list(TRACK_OFFSETS), "track_ratio": ratio, "track_band_spread": spread}


# The track deck: four copies of the cell, each with its own bias block, vctrl through 20 kohm
# onto the loop filter as the pump drives it, and a stopped ring's vtrack gate as its load.
# park: hold high from the start, vtrack preset TRACK_PARK_FROM above vhold
# rate: hold low, vctrl at vhold + TRACK_STEP and then vhold - TRACK_STEP
# up, down: hold low, vctrl TRACK_DRIVE from vhold, vtrack preset inside the flag, so the
# integrator slews up to and through the flag threshold

TRACK_PARK_FROM = 0.3
TRACK_PARK_WITHIN = 1e-3
TRACK_STEP = 10e-3
TRACK_DRIVE = 0.3
# The integrator slews at a few hundred V/s, so the flag slices start just outside the
# comparator's hysteresis (about 9 mV) and take some 40 to 80 us to reach the threshold.
TRACK_FLAG_START = 0.012
TRACK_SWAP = 22e-6
TRACK_STOP = 120e-6
TRACK_SLOPE = (2e-6, 20e-6)
TRACK_SLEW_WINDOW = (0.5e-6, 1.5e-6)


def track_deck(decks, title, vhold):
    vdd = decks.vdd
    lines = [f"* {title}"] + decks.includes()
    lines.append("\nVdd vdd 0 {vdd}")
    lines.append("Vhigh high 0 {vdd}")
    lines.append(".subckt track_slice vctrl_source hold en vtrack vhold flag vdd")
    lines.append("xbias en icp_ref iota ivco itrk vhold vref vdd 0 bias")
    for pin in ("icp_ref", "iota"):
        lines.append(f"xload_{pin} {pin} {pin} vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 "
                     "nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0")
    lines.append("rsource vctrl_source vctrl 20k")
    lines.append("xlpf vctrl 0 lpf")
    lines.append("xtrack vctrl vhold hold en itrk vtrack track_end vdd 0 track")
    lines.append("xring vctrl vhold vref vtrack 0 0 0 0 0 ivco ring_out vdd 0 vco")
    lines.append("xflag track_end 0 0 vdd vdd flag sky130_fd_sc_hd__buf_1")
    lines.append(".ends")

    # vctrl follows each slice's own vhold through a unity-gain source, as the pump holds it
    steps = {"park": "0", "rate": f"pwl(0 {TRACK_STEP:g} {TRACK_SWAP:.4e} {TRACK_STEP:g} "
                                  f"{TRACK_SWAP + 0.1e-6:.4e} {-TRACK_STEP:g})",
             "up": f"{TRACK_DRIVE:g}", "down": f"{-TRACK_DRIVE:g}"}
    for name, step in steps.items():
        hold = "high" if name == "park" else "0"
        lines.append(f"\n* {name}")
        lines.append(f"Efollow_{name} follow_{name} 0 vhold_{name} 0 1")
        lines.append(f"Vstep_{name} vset_{name} follow_{name} {step}")
        lines.append(f"x{name} vset_{name} {hold} high vtrack_{name} vhold_{name} flag_{name} vdd track_slice")
    flag = 0.15 * vdd
    presets = {"park": vhold + TRACK_PARK_FROM, "rate": vhold,
               "up": vhold + flag - TRACK_FLAG_START, "down": vhold - flag + TRACK_FLAG_START}
    lines.append(".ic " + " ".join(f"v(vtrack_{name})={value:.4f}" for name, value in presets.items()))

    lines.append("\n.options method=trap")
    lines.append(".control")
    lines.append("set num_threads=1")
    lines.append("option klu")
    lines.append(f"tran 10n 3u 0 5n")
    lines.append("meas tran vh_park find v(vhold_park) at=2.9u")
    lines.append("let dev_park = abs(v(vtrack_park) - vh_park)")
    lines.append(f"meas tran park_end when dev_park={TRACK_PARK_WITHIN:g} fall=last")
    lines.append(f"meas tran up_a find v(vtrack_up) at={TRACK_SLEW_WINDOW[0]:.3e}")
    lines.append(f"meas tran up_b find v(vtrack_up) at={TRACK_SLEW_WINDOW[1]:.3e}")
    lines.append(f"meas tran down_a find v(vtrack_down) at={TRACK_SLEW_WINDOW[0]:.3e}")
    lines.append(f"meas tran down_b find v(vtrack_down) at={TRACK_SLEW_WINDOW[1]:.3e}")
    lines.append("let slew = ((up_b - up_a) - (down_b - down_a))/2/"
                 f"{TRACK_SLEW_WINDOW[1] - TRACK_SLEW_WINDOW[0]:.3e}")
    for name in ("park_end", "slew"):
        lines.append(f'echo "{name} = $&{name}" @ECHO@')
    lines.append("destroy all")

    lines.append(f"tran 50n {TRACK_STOP:.4e} 0 0.2u")
    start, end = TRACK_SLOPE
    lines.append(f"meas tran plus_a find v(vtrack_rate) at={start:.4e}")
    lines.append(f"meas tran plus_b find v(vtrack_rate) at={end:.4e}")
    lines.append(f"meas tran minus_a find v(vtrack_rate) at={TRACK_SWAP + start:.4e}")
    lines.append(f"meas tran minus_b find v(vtrack_rate) at={TRACK_SWAP + end:.4e}")
    lines.append(f"let slope_plus = (plus_b - plus_a)/{end - start:.4e}")
    lines.append(f"let slope_minus = (minus_b - minus_a)/{end - start:.4e}")
    lines.append("meas tran vh_up find v(vhold_up) at=1u")
    lines.append("meas tran vh_down find v(vhold_down) at=1u")
    lines.append(f"meas tran t_up when v(flag_up)={vdd / 2:g} rise=1")
    lines.append(f"meas tran t_down when v(flag_down)={vdd / 2:g} rise=1")
    lines.append("meas tran v_up find v(vtrack_up) at=t_up")
    lines.append("meas tran v_down find v(vtrack_down) at=t_down")
    lines.append("let flag_up = v_up - vh_up")
    lines.append("let flag_down = v_down - vh_down")
    for name in ("slope_plus", "slope_minus", "flag_up", "flag_down"):
        lines.append(f'echo "{name} = $&{name}" @ECHO@')
    lines.append("quit")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def measure_tracking(decks, vhold, bands):
    """The model's track_* fields: the ring against vtrack, and the cell's rate, slew, park and flag."""
    figures = measure_track_ratio(decks, vhold, bands)
    text = decks.run("track", track_deck(decks, "clamod blocks: tracking path", vhold))
    park_end = printed(text, "park_end")
    slew = printed(text, "slew")
    flags = printed(text, "flag_up"), -printed(text, "flag_down")
    plus, minus = printed(text, "slope_plus"), printed(text, "slope_minus")
    if not (plus > 0 > minus) or slew <= 0:
        raise BenchError(f"the tracking cell integrates the wrong way ({plus:.3g} and {minus:.3g} V/s at "
                         f"vctrl - vhold of +-{TRACK_STEP * 1e3:.0f} mV, slew {slew:.3g} V/s)")
    rate = (plus - minus) / (2 * TRACK_STEP)
    offset = -TRACK_STEP * (plus + minus) / (plus - minus)
    park = park_end / np.log(TRACK_PARK_FROM / TRACK_PARK_WITHIN)
    log(f"tracking cell: {rate:.4g} V/s per volt, offset {offset * 1e3:+.2f} mV, slew {slew:.4g} V/s, "
        f"parked within {TRACK_PARK_WITHIN * 1e3:g} mV in {park_end * 1e9:.0f} ns, flag at "
        f"{flags[0] * 1e3:+.0f} and {-flags[1] * 1e3:+.0f} mV")
    return {**figures, "track_rate": rate, "track_slew": slew, "track_park": park, "track_end": min(flags)}


# tables

MON_DIVIDE = 16


def measure_blocks(decks, corner, temp):
    """Every block deck in turn, then the tables in the model's fields (SI units)."""
    vco = measure_vco(decks, temp)
    pump = measure_pump(decks)
    dtc = measure_dtc(decks)
    pfd = measure_pfd(decks, dtc["dtc_delay"][0])
    bb = measure_bb(decks, dtc["dtc_delay"][0])
    lpf = measure_filter(decks)

    if abs(vco["vhold_vco"] - pump["vhold"]) > 5e-3:
        raise BenchError(f"vhold differs between decks ({vco['vhold_vco']:.4f} and {pump['vhold']:.4f} V)")
    tracking = measure_tracking(decks, vco["vhold_vco"], vco["vco_bands_used"])
    track_band_spread = tracking.pop("track_band_spread")
    # the loop bench's icode, until the model's icode table is known
    icode_nominal = 4
    tables = {
        "corner": corner,
        "vdd": decks.vdd,
        "temp": float(temp),
        "vco_vctrl": [float(value) for value in vco["vco_vctrl"]],
        "vco_freq": [[float(value) for value in curve] for curve in vco["vco_freq"]],
        "icp_up": [float(value) for value in pump["icp_up"]],
        "icp_dn": [float(value) for value in pump["icp_dn"]],
        "bleed_lsb": float(pump["bleed_lsb_by_icode"][icode_nominal]),
        "reset_pulse": pfd["reset_pulse"],
        "pfd_skew": pfd["pfd_skew"],
        "lpf_r": lpf["lpf_r"],
        "lpf_c1": lpf["lpf_c1"],
        "lpf_c2": lpf["lpf_c2"],
        "vhold": pump["vhold"],
        "window": list(WINDOW),
        "dtc_delay": [float(value) for value in dtc["dtc_delay"]],
        "retime_delay": dtc["retime_delay"],
        "bb_offset": bb["bb_offset"],
        "mon_divide": MON_DIVIDE,
        **tracking,
        "source": source_text(decks),
    }
    extras = {
        "bleed_lsb_by_icode": [float(value) for value in pump["bleed_lsb_by_icode"]],
        "pump_idle": [float(value) for value in pump["idle"]],
        "dtc_measured": {str(code): float(value) for code, value in dtc["dtc_measured"].items()},
        "dtc_table_error": dtc["dtc_table_error"],
        "dtc_checks": list(dtc["dtc_checks"]),
        "bb_hysteresis": bb["bb_hysteresis"],
        "bb_resolution": bb["bb_resolution"],
        "filter_residual": lpf["filter_residual"],
        "vctrl_extra_c": lpf["vctrl_extra_c"],
        "filter_model_miss": lpf["filter_model_miss"],
        "pfd_pin_skew": pfd["pin_skew"],
        "track_band_spread": track_band_spread,
        "vco_hold_freq": vco["vco_hold_freq"],
        "vco_bands_used": vco["vco_bands_used"],
        "vco_bands_measured": vco["vco_bands_measured"],
        "drift_curves": {_temp_key(key): {"vco_vctrl": [float(v) for v in volts],
                                          "vco_freq": [[float(v) for v in curve] for curve in curves]}
                         for key, (volts, curves) in vco["drift_curves"].items()},
    }
    (decks.directory / "tables.json").write_text(json.dumps(tables, indent=1) + "\n")
    (decks.directory / "blocks_extra.json").write_text(json.dumps(extras, indent=1) + "\n")
    return tables, extras


def source_text(decks):
    decks_run = ", ".join(f"{label}.sp" for label in decks.seconds)
    hierarchy = ", ".join(str(path) for path in decks.hierarchy.values())
    return (f"decks {decks_run} in {decks.directory}, corner header {decks.header}, "
            f"leaf cells {decks.netlist}, hierarchy {hierarchy}, kit cells {decks.kit_cells}")


# figures from the model at this corner

REFERENCE_HZ = 50e6
CHANNEL_STEPS = 64
CHANNELS = [18 + step / CHANNEL_STEPS for step in range(4 * CHANNEL_STEPS + 1)]
DTC_GAIN_NF = 20.1
SETTLE_PPM = 100
SETTLE_WINDOW = 50
SETTLE_CYCLES = 2500
SETTLE_SEED = 1
LMS_CYCLES = 6000
LMS_AVERAGE = 1000
DRIFT_LOCK_CYCLES = 400


def model_tables(tables):
    return model.BlockTables.from_json(json.dumps(tables))


def settle_bleed(tables, extras, directory):
    """The bleed DAC is mirrored from the pump's own current, so its step follows icode. The
    tables hold one step, taken at the median icode of the reset table, and are written again."""
    icode = int(np.median(RESET_ICODES))
    tables = dict(tables, bleed_lsb=extras["bleed_lsb_by_icode"][icode])
    (directory / "tables.json").write_text(json.dumps(tables, indent=1) + "\n")
    return tables, model_tables(tables)


def loop_figures(block_tables):
    """Crossover and sampled phase margin with the logic's reset icode table, as the chip has it
    at every corner: every channel locked at vhold in the band that the search leaves it in, with
    the tracking factor that holds it there, and both ends of each such band's acquisition range
    with the tracking path parked. The table that this corner's own Kvco would give is logged."""
    icodes = list(RESET_ICODES)
    log(f"icode table from this corner's Kvco at each band's lock point {model.icode_table(block_tables)}, "
        f"reset table {icodes}")
    cases = []
    for nf in CHANNELS:
        band, factor = tracked_band(block_tables, nf)
        cases.append((band, nf, block_tables.vhold, factor))
    for band in sorted({case[0] for case in cases}):
        for vctrl in block_tables.acquisition_range(band):
            nf = block_tables.vco_frequency(band, vctrl) / REFERENCE_HZ
            cases.append((band, nf, vctrl, 1.0))

    crossovers, margins, worst = [], [], {}
    for band, nf, vctrl, factor in cases:
        crossover, margin = model.sampled_loop(block_tables, band, nf, vctrl, icodes[band], factor=factor)
        if not (np.isfinite(crossover) and np.isfinite(margin)):
            raise BenchError(f"the sampled loop has no crossover at band {band}, N.F {nf:.5f}, {vctrl:.3f} V")
        crossovers.append(crossover)
        margins.append(margin)
        for key, value, better in (("bw_min", crossover, min), ("bw_max", crossover, max),
                                   ("pm_min", margin, min)):
            if key not in worst or better(value, worst[key][0]) == value:
                worst[key] = (value, band, nf, vctrl)
    for key, (value, band, nf, vctrl) in worst.items():
        log(f"{key} {value / 1e6 if key.startswith('bw') else value:.3f} at band {band}, N.F {nf:.5f}, "
            f"vctrl {vctrl:.3f} V, icode {icodes[band]}")
    return {"bw_min_mhz": min(crossovers) / 1e6, "bw_max_mhz": max(crossovers) / 1e6,
            "pm_min_deg": min(margins), "cases": len(cases), "icodes": icodes}


def tracked_band(block_tables, nf):
    """Band that the search leaves for a channel (nearest at vhold, the tracking parked) and the
    tracking factor that then holds the channel with vctrl at vhold."""
    target = nf * REFERENCE_HZ
    band = min(range(BANDS), key=lambda b: abs(block_tables.vco_frequency(b, block_tables.vhold) - target))
    return band, target / block_tables.vco_frequency(band, block_tables.vhold)


def area_figure(netlist):
    paths = [netlist] + [ROOT / "spice" / f"{name}.spice" for name in ("pfd", "divider", "mon_div16",
                                                                        "clamod_top")]
    counted = fit.device_area("clamod_top", read_subcircuits(paths))
    log("device area " + ", ".join(f"{kind} {value:.0f} um2" for kind, value in counted.items()))
    return sum(counted.values())


def _ideal_gain(block_tables, nf):
    """Codes a VCO period on the least-squares line through the codes the loop uses there."""
    period = 1 / (nf * REFERENCE_HZ)
    delays = np.asarray(block_tables.dtc_delay)
    used = min(len(delays), int(2 * period / block_tables.dtc_lsb) + 1)
    slope = np.polyfit(np.arange(used), delays[:used], 1)[0]
    return period / slope


def dtc_gain_figures(block_tables, nf=DTC_GAIN_NF):
    """Gain error at the LMS reset gain, and after the LMS mirror trims it in the model."""
    ideal = _ideal_gain(block_tables, nf)
    reset_gain = (logic_mirror.GAIN_RESET >> 12) / 256
    untrimmed = (reset_gain / ideal - 1) * 100

    target = nf * REFERENCE_HZ
    band = min(range(BANDS), key=lambda b: abs(block_tables.vco_frequency(b, block_tables.vhold) - target))
    icode = RESET_ICODES[band]
    lms = logic_mirror.Lms()
    loop = model.LoopModel(block_tables, nf, band, icode, gain=lms.gain, bleed=lms.bleed)
    gains = []
    for cycle in range(LMS_CYCLES):
        record = loop.step()
        # The LMS takes the BB output of the last ref edge and the MASH's residue register at each
        # div_clk edge, and pairs them itself, so it gets them raw rather than paired.
        for _ in range(record.fb_count):
            lms.div_rise(int(record.early), loop.mash.residue, run=1)
        loop.gain = lms.gain
        loop.bleed = lms.bleed
        gains.append(lms.gain / 256)
    if len(gains) < LMS_AVERAGE * 2:
        raise BenchError(f"the LMS run gave only {len(gains)} updates")
    trimmed_gain = float(np.mean(gains[-LMS_AVERAGE:]))
    if lms.cal_fail:
        raise BenchError("the LMS mirror raised cal_fail at N.F 20.1")
    trimmed = (trimmed_gain / ideal - 1) * 100
    log(f"DTC gain at N.F {nf}: ideal {ideal:.3f}, reset {reset_gain:.3f}, trimmed {trimmed_gain:.3f} codes a "
        f"period (band {band}, icode {icode}, bleed word {lms.bleed}, {len(gains)} updates)")
    return {"dtc_gain_error_untrimmed_pct": untrimmed, "dtc_gain_error_pct": trimmed}


def drift_figures(block_tables, drift_curves):
    """Every channel locked at -40 C in the band the search gives it there, then warmed to 125 C.

    The tracking path must hold each channel at both ends without reaching its flag, and the two
    channels with the largest search offset of each sign run in the edge model from a settled cold
    lock through a warm-up to a settled hot lock, which must end with vctrl within 0.05 V of vhold.
    drift_curves holds the tuning curves by temperature as blocks_extra.json has them."""
    cold, hot = (_at_temperature(block_tables, drift_curves, temp) for temp in DRIFT_TEMPS)
    end = block_tables.track_end
    cases = []
    for nf in CHANNELS:
        band, cold_factor = tracked_band(cold, nf)
        hot_factor = nf * REFERENCE_HZ / hot.vco_frequency(band, hot.vhold)
        cases.append((nf, band, cold.track_for(cold_factor) - cold.vhold, hot.track_for(hot_factor) - hot.vhold,
                      cold_factor))
    reach = max(max(abs(cold_offset), abs(hot_offset)) for _, _, cold_offset, hot_offset, _ in cases)
    worst = max(cases, key=lambda case: max(abs(case[2]), abs(case[3])))
    log(f"warm-up from -40 to 125 C: vtrack reaches {reach:.3f} V from vhold (N.F {worst[0]:.5f}, band "
        f"{worst[1]}: {worst[2]:+.3f} V cold, {worst[3]:+.3f} V hot), flag at {end:.3f} V")
    within = reach < end

    figures = {"drift_track_offset_max_v": reach, "drift_vctrl_offset_max_v": 0.0,
               "drift_track_margin_mv": (end - reach) * 1e3}
    for label, case in (("up", max(cases, key=lambda case: case[4])), ("down", min(cases, key=lambda case: case[4]))):
        offset, frequency_error, flagged = _warm_up(cold, hot, *case[:3])
        log(f"edge model, largest search offset {label} (N.F {case[0]:.5f}, band {case[1]}, tracking "
            f"{case[2]:+.3f} V cold): {frequency_error:.1f} ppm, vctrl {offset:+.4f} V from vhold after warming"
            + (", track_end raised" if flagged else ""))
        figures["drift_vctrl_offset_max_v"] = max(figures["drift_vctrl_offset_max_v"], abs(offset))
        within = within and abs(offset) <= DRIFT_VCTRL_TOLERANCE and frequency_error <= SETTLE_PPM and not flagged
    figures["drift_ok"] = int(within)
    return figures


DRIFT_VCTRL_TOLERANCE = 0.05
DRIFT_RAMP_STEPS = 10
DRIFT_RAMP_CYCLES = 2000
DRIFT_SETTLE_CYCLES = 30000


def _at_temperature(block_tables, drift_curves, temp):
    from dataclasses import replace
    volts, curves = (drift_curves[_temp_key(temp)][key] for key in ("vco_vctrl", "vco_freq"))
    return replace(block_tables, temp=float(temp), vco_vctrl=list(volts), vco_freq=[list(c) for c in curves])


def _blend(cold, hot, share):
    """Tables part of the way from cold to hot, the curves mixed on the hot curves' vctrl points."""
    from dataclasses import replace
    curves = [[(1 - share) * cold.vco_frequency(band, volt) + share * hot.vco_frequency(band, volt)
               for volt in hot.vco_vctrl] for band in range(BANDS)]
    return replace(hot, temp=(1 - share) * cold.temp + share * hot.temp, vco_freq=curves)


def _warm_up(cold, hot, nf, band, cold_offset):
    """vctrl - vhold, frequency error (ppm) and the flag after a settled cold lock warms to 125 C.

    The run starts locked, with vtrack where it holds the channel cold, and the curves move to
    their hot values in equal steps, each held for a couple of thousand cycles, and then the
    tracking path is given five of its time constants to settle."""
    icode = RESET_ICODES[band]
    loop = model.LoopModel(cold, nf, band, icode, gain=_gain_word(cold, nf), vtrack=cold.vhold + cold_offset)
    loop.run(DRIFT_LOCK_CYCLES)
    flagged = False
    for step in range(1, DRIFT_RAMP_STEPS + 1):
        loop.tables = _blend(cold, hot, step / DRIFT_RAMP_STEPS)
        for record in loop.run(DRIFT_RAMP_CYCLES):
            flagged = flagged or loop.track_end
    loop.tables = hot
    records = loop.run(DRIFT_SETTLE_CYCLES)
    flagged = flagged or loop.track_end
    frequency = np.mean([record.vco_frequency for record in records[-SETTLE_WINDOW:]])
    error_ppm = abs(frequency / (nf * REFERENCE_HZ) - 1) * 1e6
    return float(np.mean([record.vctrl for record in records[-SETTLE_WINDOW:]])) - hot.vhold, error_ppm, flagged


def _temp_key(temp):
    return f"{float(temp):g}"


def _gain_word(block_tables, nf):
    return min(int(round(_ideal_gain(block_tables, nf) * 256)), 0xFFFF)


def cold_start(block_tables, nf, icodes, count_phase, reach=None, cycles=SETTLE_CYCLES):
    """Time from enable to the end of the first 50-cycle window after which the mean VCO frequency
    stays within 100 ppm, with the sequencer, monitor, lock and LMS mirrors around the edge model.
    50 cycles is the loop bench's frequency window, and it spans the fractional pattern. None when
    the loop never settles inside the run."""
    nint, frac = mash.nf_words(nf)
    word = logic_mirror.nf_word(nint, frac)
    reach = REACH_RESET if reach is None else reach
    sequencer, monitor, lock, lms = (logic_mirror.Seq(), logic_mirror.Monitor(), logic_mirror.Lock(),
                                     logic_mirror.Lms())
    loop = model.LoopModel(block_tables, nf, sequencer.band, icodes[sequencer.band], gain=lms.gain,
                           bleed=lms.bleed, vctrl=0.0, hold=True, mash_enabled=False, vco_enabled=False,
                           mon_count=count_phase)
    target = nf * REFERENCE_HZ
    frequencies, times = [], []
    for _ in range(cycles):
        sequencer.ref_rise(1, 0, 0, word, 0, reach, monitor.mon_count, lock.locked)
        loop.vco_enabled = bool(sequencer.bias_en)
        loop.hold = bool(sequencer.hold)
        loop.band = sequencer.band
        loop.icode = icodes[sequencer.band]
        loop.mash_enabled = bool(sequencer.mash_run)

        record = loop.step()
        clear = not sequencer.tracking
        before = [edge for edge in record.mon_edges if edge < record.ref_time]
        for _ in before:
            monitor.mon_rise()
        monitor.ref_rise(int(record.early), int(clear), word)
        for _ in range(len(record.mon_edges) - len(before)):
            monitor.mon_rise()
        lock.ref_rise(int(clear), word, monitor.read_done, monitor.read_count)
        for _ in range(record.fb_count):
            lms.div_rise(int(record.early), loop.mash.residue, run=sequencer.tracking)
        loop.gain = lms.gain
        loop.bleed = lms.bleed
        frequencies.append(record.vco_frequency)
        times.append(record.ref_time)

    means = np.convolve(frequencies, np.ones(SETTLE_WINDOW) / SETTLE_WINDOW, mode="valid")
    outside = np.flatnonzero(np.abs(means / target - 1) * 1e6 > SETTLE_PPM)
    if outside.size and outside[-1] == means.size - 1:
        return None, sequencer
    settled = (outside[-1] + 1 if outside.size else 0) + SETTLE_WINDOW - 1
    return times[settled] - times[0], sequencer


def settle_figure(block_tables, channels=CHANNELS, seed=SETTLE_SEED):
    """Longest cold start over every channel, each with its own random count phase."""
    icodes = list(RESET_ICODES)
    generator = np.random.default_rng(seed)
    worst = (0.0, None)
    failures = []
    for nf in channels:
        phase = float(generator.uniform(0, block_tables.mon_divide))
        settle, sequencer = cold_start(block_tables, nf, icodes, phase)
        if settle is None:
            failures.append(f"{nf:.5f} (band {sequencer.band}, state {sequencer.state})")
            continue
        if settle > worst[0]:
            worst = (settle, nf)
    if failures:
        log(f"no settling within {SETTLE_CYCLES} cycles at N.F " + ", ".join(failures[:10])
            + (f" and {len(failures) - 10} more" if len(failures) > 10 else ""))
        return None, failures
    log(f"longest cold start {worst[0] * 1e6:.2f} us at N.F {worst[1]:.5f} over {len(channels)} channels")
    return worst[0] * 1e6, failures


# monitor rows

def jitter_figure(decks, block_tables, netlist, corner):
    """The jitter estimate at N.F 20.1 in the band and with the gain that the chip has there."""
    from clamod import jitter
    if corner not in jitter.CORNERS:
        log(f"jitter estimate skipped at {corner}, since its row is at {', '.join(jitter.CORNERS)} alone")
        return {}
    band, factor = tracked_band(block_tables, jitter.NF)
    return jitter.jitter_figures(decks, block_tables, netlist, band, factor, RESET_ICODES[band],
                                 _gain_word(block_tables, jitter.NF))


def monitor_figures(tables_path, directory):
    """The monitor's detection and quiet figures from the RTL in cocotb around the model."""
    from clamod import logic_cases
    tables = model.BlockTables.from_json(Path(tables_path).read_text())
    try:
        figures = logic_cases.monitor_figures(tables, work_dir=Path(directory) / "monitor")
    except RuntimeError as error:
        raise BenchError(f"the monitor cases did not run: {error}") from error
    return {name: figures[name] for name in ("monitor_detect_cycles", "monitor_false_flags")}


def header_temperature(header):
    temps = re.findall(r"^\s*\.temp\s+(\S+)", Path(header).read_text(), re.M | re.I)
    if not temps:
        raise BenchError("the corner header sets no temperature")
    return float(temps[-1])
