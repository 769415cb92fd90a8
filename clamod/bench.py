"""Command benches of clamod; `loop` closes the transistor loop at one corner."""

import argparse
import ctypes
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

from clamod import loopdeck, waveform
from clamod.loopdeck import BLOCKS, HIERARCHY, LoopSetup, DeckFiles, DeckError

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_LIBRARY = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
COMBINED = PDK_ROOT / "sky130A/libs.tech/combined"

CORNERS = {
    "tt": {"vdd": 1.8, "temp": 25, "rescap": "res_typical__cap_typical", "res": "nom", "cap": "nom"},
    "ss": {"vdd": 1.71, "temp": 125, "rescap": "res_high__cap_high", "res": "high", "cap": "high"},
    "ff": {"vdd": 1.89, "temp": -40, "rescap": "res_low__cap_low", "res": "low", "cap": "low"},
}

# Icp = 40 uA + 8 uA * icode, about 75 uA at the first lock case
ICODE = 4

REFERENCE_PERIOD = 1 / loopdeck.REFERENCE_HZ
SLICE_TIME = 0.1e-6
MOSFET_BUDGET = 700
VCO_KICK_NODE = "n1"

# The NAND PFD's latches can come out of the operating point with up held, which pumps vctrl
# to the rail before the first fb edge. These presets give the idle state with ref low.
PFD_IDLE = (("r1", False), ("upc", True), ("f2", False), ("dnc", True))
RUN_BUDGET_MINUTES = 20

# The same options as signoff's own deck runs: in HSPICE mode the kit's multi-finger devices
# are read as they were when the blocks were characterised. Where gmin and source stepping
# both fail (seen at ff with the extracted divider), ngspice's transient operating point
# would run 10 us with the ring live, so it is cut to 200 ns. 2 ns left the bias block still
# starting, and the ring 5% slow, when the run began.
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
optran 1 1 1 1n 200n 0
"""


class BenchError(RuntimeError):
    pass


def log(message):
    print(f"# {message}", file=sys.stderr, flush=True)


# corner header

def write_header(corner, path):
    """A header in the form signoff writes, for runs outside signoff."""
    if corner not in CORNERS:
        raise BenchError(f"unknown corner {corner}")
    values = CORNERS[corner]
    continuous = COMBINED / "continuous"
    lines = [f"* {corner}"]
    lines += [f".param {name}" for name in ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1",
                                            "process_mc_factor=1", "mismatch_factor=1")]
    files = [continuous / f"parameters_fet_{corner}.spice",
             continuous / f"parameters_res_{values['res']}.spice",
             continuous / f"parameters_cap_{values['cap']}.spice"]
    files += [continuous / f"models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [COMBINED / "corners" / f"{corner}.spice",
              COMBINED / "corners" / corner / "specialized_cells.spice",
              COMBINED / "rescap" / f"{values['rescap']}.spice",
              COMBINED / "rescap" / f"{values['rescap']}__lin.spice"]
    lines += [f".include {name}" for name in files]
    lines += [".option seed=1", f".temp {values['temp']}", f".param vdd={values['vdd']}"]
    Path(path).write_text("\n".join(lines) + "\n")


def check_header(path, process, vdd, temp):
    """Fail unless the header includes this corner's model files, temperature and supply."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"corner header not read: {error}") from error
    includes = re.findall(r"^\s*\.include\s+\"?([^\"\s]+)", text, re.M | re.I)
    if not includes:
        raise BenchError("corner header includes no model files")
    for name in includes:
        if not Path(name).is_file():
            raise BenchError(f"corner header names a missing file {name}")
    wanted = [f"parameters_fet_{process}.spice", f"corners/{process}.spice"]
    for piece in wanted:
        if not any(name.endswith(piece) for name in includes):
            raise BenchError(f"corner header does not hold {piece}")
    temps = re.findall(r"^\s*\.temp\s+(\S+)", text, re.M | re.I)
    if temp is not None and (not temps or abs(float(temps[-1]) - float(temp)) > 1e-6):
        raise BenchError(f"corner header sets no .temp {temp}")
    supplies = re.findall(r"^\s*\.param\s+vdd\s*=\s*(\S+)", text, re.M | re.I)
    if vdd is not None and (not supplies or abs(float(supplies[-1]) - float(vdd)) > 1e-6):
        raise BenchError(f"corner header sets no vdd of {vdd}")


# netlist scan

def read_subcircuits(paths):
    """{name: (file, [element lines])} from SPICE files, continuation lines joined."""
    found = {}
    for path in paths:
        current = None
        body = []
        lines = []
        for raw in Path(path).read_text().splitlines():
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            else:
                lines.append(raw)
        for line in lines:
            fields = line.split()
            if not fields or fields[0].startswith("*"):
                continue
            keyword = fields[0].lower()
            if keyword == ".subckt":
                current = fields[1]
                body = []
            elif keyword == ".ends":
                if current is not None:
                    found[current] = (Path(path), body)
                current = None
            elif current is not None:
                body.append(line)
    return found


def scan_hierarchy(top, subcircuits, allowed_files=()):
    """Walk the hierarchy from top and list what is not kit transistors, resistors or capacitors.

    Returns (problems, mosfets). A subcircuit read from a file in allowed_files is taken as
    an accepted stand-in and is not looked into.
    """
    problems = []
    mosfets = 0
    allowed = {Path(name).resolve() for name in allowed_files}
    behavioural_dir = (ROOT / "benches" / "behavioural").resolve()
    counts = {}

    def walk(name, path, multiplier):
        nonlocal mosfets
        if name.startswith("sky130_fd_pr__nfet") or name.startswith("sky130_fd_pr__pfet"):
            mosfets += multiplier
            return
        if name.startswith("sky130_fd_pr__"):
            return
        if name not in subcircuits:
            problems.append(f"{path}: subcircuit {name} is not defined")
            return
        source, body = subcircuits[name]
        if source.resolve() in allowed:
            return
        if source.resolve().parent == behavioural_dir:
            problems.append(f"{path}: {name} is the behavioural stand-in from {source.name}")
            return
        counts[name] = counts.get(name, 0) + multiplier
        for line in body:
            plain = re.sub(r"'[^']*'|\{[^}]*\}", "0", line)
            plain = re.sub(r"\s*=\s*", "=", plain)
            fields = plain.split()
            letter = fields[0][0].lower()
            if letter == "x":
                words = [word for word in fields[1:] if "=" not in word]
                multipliers = [word.split("=", 1)[1] for word in fields[1:]
                               if word.lower().startswith(("m=", "mult="))]
                if any(value not in ("1", "1.0") for value in multipliers):
                    problems.append(f"{path}.{fields[0]}: multiplier other than 1")
                walk(words[-1], f"{path}.{fields[0]}", multiplier)
            elif letter in "rc":
                continue
            elif letter == "m":
                mosfets += multiplier
            elif letter in "befghai":
                problems.append(f"{path}.{fields[0]}: {letter.upper()} element in {name}")
            elif letter == "v":
                problems.append(f"{path}.{fields[0]}: ideal voltage source in {name}")
            elif letter == ".":
                if fields[0].lower() == ".model":
                    problems.append(f"{path}: model card inside {name}")
            else:
                problems.append(f"{path}.{fields[0]}: element {fields[0]} in {name}")

    walk(top, "xtop", 1)
    return problems, mosfets


def count_kit_mosfets(subcircuits, deck_instances):
    total = 0
    for cell, count in deck_instances.items():
        _, body = subcircuits[cell]
        total += count * sum(1 for line in body if re.search(r"sky130_fd_pr__[np]fet", line))
    return total


# simulation

PR_SET_PDEATHSIG = 1


def end_with_parent():
    """Asks the kernel to end this process when its parent goes."""
    libc = ctypes.CDLL(None, use_errno=True)
    if libc.prctl(PR_SET_PDEATHSIG, signal.SIGTERM, 0, 0, 0) != 0:
        raise OSError(ctypes.get_errno(), "prctl(PR_SET_PDEATHSIG) failed")


def run_ngspice(deck, directory, label):
    """Runs one deck and gives its CPU seconds, which a loaded machine does not stretch."""
    started = time.monotonic()
    cpu_before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, stdin=subprocess.DEVNULL,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                            preexec_fn=end_with_parent)
    cpu_after = resource.getrusage(resource.RUSAGE_CHILDREN)
    elapsed = (cpu_after.ru_utime - cpu_before.ru_utime) + (cpu_after.ru_stime - cpu_before.ru_stime)
    if label == "loop":
        log(f"loop run wall time {(time.monotonic() - started) / 60:.2f} min")
    (directory / f"{label}.log").write_text(result.stdout)
    fatal = [line for line in result.stdout.splitlines()
             if re.match(r"\s*(error|fatal)\b", line, re.I) and "ambiguous" not in line.lower()]
    if result.returncode != 0 or fatal:
        tail = "\n".join((fatal or result.stdout.splitlines())[-10:])
        raise BenchError(f"ngspice failed in the {label} run (exit {result.returncode}):\n{tail}")
    return elapsed


def compile_mash(rtl, directory, setup):
    sources = [Path(rtl) / "clamod_mash_cosim.v", Path(rtl) / "clamod_mash.sv"]
    for source in sources:
        if not source.is_file():
            raise BenchError(f"MASH source {source} is missing")
    output = directory / "clamod_mash.vvp"
    command = ["iverilog", "-g2012", f"-DCLAMOD_NINT={setup.nint}", f"-DCLAMOD_FRAC={setup.frac}",
               f"-DCLAMOD_GAIN={setup.gain}", "-o", str(output)] + [str(source) for source in sources]
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (directory / "iverilog.log").write_text(result.stdout)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed:\n{result.stdout[-2000:]}")
    return output


# measurements

def measure(raw_path, setup, vdd):
    data = waveform.read_raw(raw_path)
    timebase = waveform.vector(data, "time")
    stop = timebase[-1]
    if stop < setup.stop_time * 0.999:
        raise BenchError(f"run ended at {stop:g} s, short of {setup.stop_time:g} s")
    half = vdd / 2
    hysteresis = 0.2 * vdd

    vco = waveform.crossings(timebase, waveform.vector(data, "v(xtop.vco_out)"), half, True, hysteresis)
    reference = waveform.crossings(timebase, waveform.vector(data, "v(ref)"), half, True, hysteresis)
    feedback = waveform.crossings(timebase, waveform.vector(data, "v(fb)"), half, True, hysteresis)

    frequency_window = (stop - 50 * REFERENCE_PERIOD, stop)
    phase_window = (stop - 20 * REFERENCE_PERIOD, stop)
    frequency = waveform.mean_frequency(vco, *frequency_window)
    errors = waveform.phase_errors(reference, feedback, *phase_window)

    supply = waveform.vector(data, "i(vdd)")
    interface = waveform.vector(data, "i(vio)")
    analog_mw = -waveform.mean_power(timebase, vdd, supply, *frequency_window) * 1e3
    interface_mw = -waveform.mean_power(timebase, vdd, interface, *frequency_window) * 1e3

    return {
        "frequency_hz": frequency,
        "freq_error_ppm": abs(waveform.frequency_error_ppm(frequency, setup.target_hz)),
        "freq_offset_ppm": waveform.frequency_error_ppm(frequency, setup.target_hz),
        "phase_error_ps": abs(waveform.worst_abs(errors)) * 1e12,
        "phase_error_signed_ps": waveform.worst_abs(errors) * 1e12,
        "power_mw": analog_mw + interface_mw,
        "analog_mw": analog_mw,
        "interface_mw": interface_mw,
        "timebase": timebase,
        "vctrl": waveform.vector(data, "v(vctrl)"),
        "reference_edges": reference,
        "feedback_edges": feedback,
    }


def plot_lock(result, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    reference = result["reference_edges"]
    feedback = result["feedback_edges"]
    pairs = []
    for edge in reference:
        nearest = feedback[np.argmin(np.abs(feedback - edge))] if feedback.size else np.nan
        if abs(nearest - edge) < REFERENCE_PERIOD / 4:
            pairs.append((edge, nearest - edge))
    pairs = np.array(pairs) if pairs else np.empty((0, 2))

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    upper.plot(result["timebase"] * 1e6, result["vctrl"], linewidth=0.8)
    upper.set_ylabel("vctrl (V)")
    upper.set_title(title, fontsize=8)
    lower.plot(pairs[:, 0] * 1e6, pairs[:, 1] * 1e12, marker=".", linewidth=0.8)
    lower.set_ylabel("t_fb - t_ref (ps)")
    lower.set_xlabel("time (us)")
    for axis in (upper, lower):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=90)
    plt.close(figure)


# presets measured at the corner

PRESET_VCTRL = 0.85


class PresetRuns:
    """Oscillator frequency at one band and vctrl, each from its own short run, kept once measured."""

    def __init__(self, directory, files, vdd, max_step, vco_kick):
        self.directory = directory
        self.vco_kick = vco_kick
        self.files = files
        self.vdd = vdd
        self.max_step = max_step
        self.frequencies = {}
        self.dtc_steps = []
        self.seconds = 0.0

    def frequency(self, band, vctrl=PRESET_VCTRL, with_dtc=False):
        key = (band, round(vctrl, 4))
        if key in self.frequencies and not with_dtc:
            return self.frequencies[key]
        label = f"band{band}_{vctrl:.3f}"
        run_time = 45e-9 if with_dtc else 20e-9
        deck = self.directory / f"preset_{label}.sp"
        deck.write_text(loopdeck.preset_deck(self.files, self.vdd, [(label, band, vctrl)],
                                             f"clamod loop preset, band {band} at {vctrl:.3f} V",
                                             run_time=run_time, max_step=self.max_step,
                                             vco_kick=self.vco_kick))
        self.seconds += run_ngspice(deck, self.directory, f"preset_{label}")
        data = waveform.read_raw(self.directory / f"preset_{label}.raw")
        timebase = waveform.vector(data, "time")
        half, hysteresis = self.vdd / 2, 0.2 * self.vdd

        def edges(name):
            return waveform.crossings(timebase, waveform.vector(data, name), half, True, hysteresis)

        self.frequencies[key] = waveform.mean_frequency(edges("v(vco_out)"), 8e-9, timebase[-1])
        if with_dtc:
            low, high = edges("v(fb_low)"), edges("v(fb_high)")
            for edge in edges("v(div_clk)"):
                after_low, after_high = low[low > edge], high[high > edge]
                if after_low.size and after_high.size:
                    self.dtc_steps.append((after_high[0] - after_low[0]) / 255)
        return self.frequencies[key]


def measure_presets(directory, files, setup, vdd, band=None, vctrl=None, step=None):
    """Band nearest the target at 0.85 V (a binary search, as the sequencer does), vctrl for the
    target in that band, and the DTC step, each unless given."""
    runs = PresetRuns(directory, files, vdd, setup.max_step, setup.vco_kick)
    target = setup.target_hz
    if step is None:
        runs.frequency(8 if band is None else band, with_dtc=True)
        if not runs.dtc_steps:
            raise BenchError("the preset run gave no DTC delay")
        step = float(np.median(runs.dtc_steps))
        if step <= 0:
            raise BenchError(f"DTC delay falls with code ({step * 1e12:.2f} ps a code)")
        log(f"DTC step {step * 1e12:.3f} ps from {len(runs.dtc_steps)} edges")
    if band is not None and vctrl is not None:
        return band, vctrl, step

    # band 0 is the fastest: find the last band still at or above the target
    if band is not None:
        low = high = band
    else:
        low, high = 0, 15
    while low < high:
        middle = (low + high + 1) // 2
        if runs.frequency(middle) >= target:
            low = middle
        else:
            high = middle - 1
    if band is None:
        candidates = [band for band in (low, low + 1) if band <= 15]
        band = min(candidates, key=lambda band: abs(runs.frequency(band) - target))

    if vctrl is not None:
        return band, vctrl, step
    points = sorted((voltage, runs.frequency(band, voltage)) for voltage in (0.75, PRESET_VCTRL, 0.95))
    voltages = np.array([voltage for voltage, _ in points])
    tuned = np.array([frequency for _, frequency in points])
    if np.any(np.diff(tuned) <= 0):
        raise BenchError("oscillator frequency does not rise with vctrl in the preset band")
    gain = (tuned[-1] - tuned[0]) / (voltages[-1] - voltages[0])
    if tuned[0] <= target <= tuned[-1]:
        vctrl = float(np.interp(target, tuned, voltages))
    else:
        anchor = 0 if target < tuned[0] else -1
        vctrl = float(voltages[anchor] + (target - tuned[anchor]) / gain)
    if not 0.4 <= vctrl <= 1.3:
        raise BenchError(f"band {band} needs vctrl = {vctrl:.3f} V, outside the control window")
    measured = ", ".join(f"{key[0]}@{key[1]:.2f}V {value / 1e6:.1f}" for key, value in sorted(runs.frequencies.items()))
    log(f"preset runs took {runs.seconds:.0f} s: {measured} MHz")
    log(f"preset band {band}, Kvco {gain / 1e6:.0f} MHz/V, vctrl {vctrl:.4f} V, DTC step {step * 1e12:.2f} ps")
    return band, vctrl, step


# the loop bench

def first_whole_cycle(edges, tolerance=0.1):
    """Index of the fb edge after the divider's last short power-up cycle in the timing slice.

    Only short cycles count, because vctrl falls in the slice once fb leads the parked reference."""
    if len(edges) < 2:
        raise BenchError(f"only {len(edges)} fb edges in the timing slice")
    short = np.flatnonzero(np.diff(edges) < (1 - tolerance) * REFERENCE_PERIOD)
    return int(short[-1]) + 1 if short.size else 0


def loop_cells():
    config = tomllib.loads((ROOT / "signoff" / "clamod.toml").read_text())
    for bench in config.get("bench", []):
        if bench.get("name") == "loop":
            return list(bench["cell"])
    raise BenchError("signoff/clamod.toml has no loop bench")


def drawn_cells():
    """Cells that signoff/clamod.toml simulates from their layout."""
    config = tomllib.loads((ROOT / "signoff" / "clamod.toml").read_text())
    return {cell["name"] for cell in config.get("cell", []) if cell.get("layout")}


def cell_netlist(cell, drawn):
    """The netlist that signoff would simulate: extracted for a drawn cell, else xschem's."""
    if cell in drawn:
        path = ROOT / "build" / "extracted" / f"{cell}.spice"
        if not path.is_file():
            raise BenchError(f"{cell} is drawn but {path} is missing; run make extracted")
    else:
        path = ROOT / "build" / "xschem" / f"{cell}.spice"
        if not path.is_file():
            raise BenchError(f"{path} is missing; run make netlists")
    return path


def prepare(arguments):
    """Work folder, corner and netlists, from signoff's variables or from the options."""
    inside_signoff = "SIGNOFF_DIR" in os.environ and arguments.out is None
    if inside_signoff:
        for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not os.environ.get(name):
                raise BenchError(f"{name} is not set, so the corner header was not read")
        directory = Path(os.environ["SIGNOFF_DIR"]).resolve()
        corner = os.environ["SIGNOFF_CORNER"]
        process = os.environ.get("SIGNOFF_PROCESS") or corner
        vdd = float(os.environ.get("SIGNOFF_VDD") or CORNERS.get(corner, {}).get("vdd", "nan"))
        temp = os.environ.get("SIGNOFF_TEMP")
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    else:
        if arguments.corner is None or arguments.out is None:
            raise BenchError("outside signoff, give --corner and --out")
        corner = process = arguments.corner
        if corner not in CORNERS:
            raise BenchError(f"unknown corner {corner}")
        directory = Path(arguments.out).resolve()
        directory.mkdir(parents=True, exist_ok=True)
        vdd = CORNERS[corner]["vdd"]
        temp = CORNERS[corner]["temp"]
        header = directory / "header.spice"
        write_header(corner, header)
        netlist = directory / "cells_all.spice"
        drawn = drawn_cells()
        pieces = [cell_netlist(cell, drawn).read_text() for cell in loop_cells()]
        netlist.write_text("* leaf cells, extracted where drawn\n" + "\n".join(pieces))
    check_header(header, process, vdd, temp)
    return directory, corner, vdd, header, netlist


def loop_command(arguments):
    behavioural = [name for name in (arguments.behavioural or "").split(",") if name]
    unknown = [name for name in behavioural if name not in BLOCKS]
    if unknown:
        raise BenchError(f"no stand-in for {', '.join(unknown)}")

    directory, corner, vdd, header, netlist = prepare(arguments)
    (directory / ".spiceinit").write_text(SPICEINIT)
    log(f"corner {corner}, vdd {vdd} V, folder {directory}")

    # netlists: leaves without swapped cells, hierarchy, stand-ins
    cells = directory / "cells.spice"
    loopdeck.drop_subcircuits(netlist, set(behavioural), cells)
    kit_cells = directory / "kit_cells.spice"
    loopdeck.extract_kit_cells(KIT_LIBRARY, loopdeck.KIT_CELLS, kit_cells)
    hierarchy = {name: ROOT / "spice" / f"{name}.spice" for name in HIERARCHY if name not in behavioural}
    stand_ins = [ROOT / "benches" / "behavioural" / f"{name}.spice" for name in behavioural]
    for path in list(hierarchy.values()) + stand_ins + [ROOT / "spice" / "clamod_top.spice"]:
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    files = DeckFiles(header=header, cells=cells, kit_cells=kit_cells, hierarchy=hierarchy,
                      top=ROOT / "spice" / "clamod_top.spice", behavioural=stand_ins)

    # every block below the top must be kit devices unless named as a stand-in
    subcircuits = read_subcircuits([cells, kit_cells] + list(hierarchy.values()) + stand_ins + [files.top])
    problems, mosfets = scan_hierarchy("clamod_top", subcircuits, allowed_files=stand_ins)
    if problems:
        raise BenchError("the loop is not all transistors:\n  " + "\n  ".join(problems[:20]))
    interface = count_kit_mosfets(subcircuits, {"sky130_fd_sc_hd__buf_1": 15, "sky130_fd_sc_hd__inv_1": 1})
    total = mosfets + interface
    log(f"MOSFETs: {mosfets} in the loop, {interface} in the kit cells at the logic interface, {total} in all"
        + (f", over the budget of {MOSFET_BUDGET}" if total > MOSFET_BUDGET else ""))

    # presets: icode and bleed from the table, the rest measured here unless given
    setup = LoopSetup(vdd=vdd)
    setup.icode = arguments.icode if arguments.icode is not None else ICODE
    setup.bleed = arguments.bleed if arguments.bleed is not None else 0
    setup.max_step = float(f"{1 / (1.1e9 * 50):.3g}")
    # en is tied high, so the ring would sit at its operating point; n1 is preset high as en low
    # would park it
    setup.vco_kick = "" if "vco" in behavioural else VCO_KICK_NODE
    setup.pfd_idle = () if "pfd" in behavioural else PFD_IDLE
    setup.band, setup.vctrl, step = measure_presets(directory, files, setup, vdd, arguments.band,
                                                    arguments.vctrl, arguments.dtc_lsb)
    vco_period = 1 / setup.target_hz
    setup.gain = 0 if arguments.dtc_off else int(round(vco_period / step * 256))
    if setup.gain > 0xFFFF:
        raise BenchError(f"a DTC step of {step * 1e12:.2f} ps needs a gain beyond the 8.8 word")
    log(f"N.F {setup.ratio:.5f}, target {setup.target_hz / 1e6:.4f} MHz, band {setup.band}, "
        f"icode {setup.icode}, bleed {setup.bleed}, vctrl {setup.vctrl:.4f} V, DTC gain {setup.gain / 256:.2f}"
        f" codes a period, maximum step {setup.max_step * 1e12:.1f} ps")
    files.vvp = compile_mash(arguments.rtl, directory, setup)

    # Timing slice with the reference parked. Its operating point and its run up to the first
    # fb edge are those of the loop run, which matters because the divider's latches power up
    # in whatever state the operating point gives them and can send short cycles first.
    title = f"clamod loop at {corner}, N.F = {setup.ratio:.4f}"
    slice_setup = LoopSetup(**{**setup.__dict__, "stop_time": SLICE_TIME, "park_reference": True,
                               "codes_saved": True})
    deck = directory / "slice.sp"
    deck.write_text(loopdeck.loop_deck(slice_setup, files, title + ", timing slice"))
    slice_seconds = run_ngspice(deck, directory, "slice")
    shutil.move(directory / "loop.raw", directory / "slice.raw")
    estimate = slice_seconds * setup.stop_time / SLICE_TIME
    log(f"slice of {SLICE_TIME * 1e6:.1f} us took {slice_seconds:.1f} s of CPU; full run estimated at "
        f"{estimate / 60:.1f} min")
    data = waveform.read_raw(directory / "slice.raw")
    timebase = waveform.vector(data, "time")
    edges = waveform.crossings(timebase, waveform.vector(data, "v(fb)"), vdd / 2, True, 0.2 * vdd)
    start = first_whole_cycle(edges)
    before = np.searchsorted(timebase, edges[start] - 20e-12)
    code = sum(int(waveform.vector(data, f"v(code{bit})")[before] > vdd / 2) << bit for bit in range(8))

    # The reference repeats the divider's short power-up cycles, if any, and runs at its own
    # period from the edge that starts the first whole cycle. That edge can still leave with the
    # reset code. Once the codes arrive every edge is delayed by gain * (residue + 1) codes, one
    # VCO period more on average, so the reference is placed where that settled delay puts it.
    setup.startup_edges = tuple(edges[:start])
    setup.first_edge = edges[start] + (setup.gain / 256 - code) * step + arguments.align
    setup.step_time = setup.first_edge + 5.5 * REFERENCE_PERIOD
    log(f"fb edges of the slice at {', '.join(f'{edge * 1e9:.3f}' for edge in edges)} ns with code {code} at "
        f"edge {start}; reference on the {start} edges before it, then every {REFERENCE_PERIOD * 1e9:.0f} ns from "
        f"{setup.first_edge * 1e9:.3f} ns, step of {setup.step_size * 1e12:.0f} ps at {setup.step_time * 1e9:.1f} ns")

    # the run
    deck = directory / "loop.sp"
    deck.write_text(loopdeck.loop_deck(setup, files, title))
    seconds = run_ngspice(deck, directory, "loop")
    log(f"loop run took {seconds / 60:.2f} min of CPU"
        + (f", over the budget of {RUN_BUDGET_MINUTES} min" if seconds / 60 > RUN_BUDGET_MINUTES else ""))
    result = measure(directory / "loop.raw", setup, vdd)
    log(f"mean frequency {result['frequency_hz'] / 1e6:.5f} MHz over the last 50 reference cycles, "
        f"worst t_fb - t_ref {result['phase_error_signed_ps']:.1f} ps over the last 20, "
        f"power {result['analog_mw']:.3f} mW loop + {result['interface_mw']:.3f} mW interface cells")

    if arguments.plot:
        notes = []
        if behavioural:
            notes.append("stand-ins: " + ", ".join(behavioural))
        if arguments.dtc_off:
            notes.append("DTC off")
        plot_lock(result, arguments.plot, title + ("\n" + "; ".join(notes) if notes else ""))

    prefix = ""
    if behavioural:
        prefix += "behavioural_"
    if arguments.dtc_off:
        prefix += "dtc_off_"
    for name in ("freq_error_ppm", "freq_offset_ppm", "phase_error_ps", "power_mw"):
        print(f"{prefix}{name} = {result[name]:.4g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m clamod.bench")
    commands = parser.add_subparsers(dest="command", required=True)
    loop = commands.add_parser("loop", help="closed loop at one corner")
    loop.add_argument("--corner", help="corner outside signoff (tt, ss, ff)")
    loop.add_argument("--out", help="work folder outside signoff")
    loop.add_argument("--dtc-off", action="store_true", help="DTC gain 0; figures under dtc_off_ names")
    loop.add_argument("--behavioural", help="comma-separated blocks to swap for their stand-ins")
    loop.add_argument("--rtl", default=str(ROOT / "rtl"), help="folder of the MASH sources")
    loop.add_argument("--plot", help="PNG of the lock transient")
    loop.add_argument("--band", type=int)
    loop.add_argument("--icode", type=int)
    loop.add_argument("--bleed", type=int)
    loop.add_argument("--vctrl", type=float)
    loop.add_argument("--dtc-lsb", type=float, help="DTC step in seconds at this corner")
    loop.add_argument("--align", type=float, default=0.0, help="extra delay of the reference in seconds")
    arguments = parser.parse_args(argv)

    # signoff may give up on a run at its time limit; the bench and its ngspice go with it
    end_with_parent()
    try:
        return loop_command(arguments)
    except (BenchError, DeckError, waveform.WaveformError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
