"""ngspice decks for the closed loop: the whole loop on the kit, the MASH in d_cosim."""

import re
from dataclasses import dataclass, field
from pathlib import Path

REFERENCE_HZ = 50e6
LOGIC_DELAY = 300e-12
BLOCKS = ("bias", "pfd", "cp", "lpf", "vco", "track", "divider", "retime_ff", "dtc", "bbpd", "mon_div16",
          "outbuf")
HIERARCHY = ("pfd", "divider", "mon_div16")
KIT_CELLS = ("sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__inv_1")
LOGIC_OUTPUTS = ("p0", "p1", "p2", "p3") + tuple(f"code{bit}" for bit in range(8))
LOGIC_INPUTS = ("div_clk", "fb", "early", "track_end")


class DeckError(RuntimeError):
    pass


@dataclass
class LoopSetup:
    nint: int = 20
    frac: int = 6554
    gain: int = 0
    band: int = 8
    icode: int = 4
    bleed: int = 0
    vctrl: float = 0.875
    vtrack: float = 0.85
    vdd: float = 1.8
    first_edge: float = 10e-9
    step_time: float = 100e-9
    step_size: float = 300e-12
    stop_time: float = 1.5e-6
    max_step: float = 18e-12
    edge_time: float = 100e-12
    reset_release: float = 1e-9
    park_reference: bool = False
    startup_edges: tuple = ()
    saves: tuple = ("ref", "fb", "div_clk", "vctrl", "early", "clk_out", "xtop.vco_out")
    codes_saved: bool = False
    vco_kick: str = ""
    bistable: tuple = ()
    presets: tuple = ()
    bias_hint: tuple = ()
    reference_delay: float = 0.0

    @property
    def ratio(self):
        return self.nint + self.frac / 65536

    @property
    def target_hz(self):
        return self.ratio * REFERENCE_HZ


@dataclass
class DeckFiles:
    header: Path
    cells: Path
    kit_cells: Path
    hierarchy: dict
    top: Path
    behavioural: list = field(default_factory=list)
    vvp: Path = None


# kit standard cells

def extract_kit_cells(library, names, destination):
    """Copy the named subcircuits out of the kit's standard-cell netlist."""
    text = Path(library).read_text()
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)\b.*?^\.ends\b[^\n]*\n", text, re.M | re.S | re.I):
        if match.group(1) in names:
            found[match.group(1)] = match.group(0)
    missing = [name for name in names if name not in found]
    if missing:
        raise DeckError(f"kit cells not found in {library}: {', '.join(missing)}")
    Path(destination).write_text("* kit standard cells at the logic interface\n"
                                 + "\n".join(found[name] for name in names))


def drop_subcircuits(source, names, destination):
    """Copy a netlist without the named subcircuits, which behavioural stand-ins replace."""
    text = Path(source).read_text()
    kept = []
    skipping = False
    for line in text.splitlines(keepends=True):
        fields = line.split()
        if fields and fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1] in names:
            skipping = True
        if not skipping:
            kept.append(line)
        if skipping and fields and fields[0].lower() == ".ends":
            skipping = False
    Path(destination).write_text("".join(kept))


# reference source

def reference_pwl(setup):
    """PWL for the source ahead of the kit inverter: its falling edges become rising edges at ref."""
    period = 1 / REFERENCE_HZ
    high = setup.vdd
    ramp = setup.edge_time / 0.8
    points = [(0.0, high)]
    if setup.park_reference:
        return points + [(setup.stop_time, high)]
    edges = [edge - setup.reference_delay for edge in reference_edges(setup)]
    if edges and edges[0] - ramp < 0:
        raise DeckError(f"the first reference edge at {edges[0]:.4e} s comes before its source can make it")
    for index, fall in enumerate(edges):
        following = edges[index + 1] if index + 1 < len(edges) else fall + period
        if following - fall < 4 * ramp:
            raise DeckError(f"reference edges at {fall:.4e} and {following:.4e} s are too close for the source")
        rise = fall + (period / 2 if following - fall > period / 2 + 2 * ramp else (following - fall) / 2)
        points += [(fall - ramp / 2, high), (fall + ramp / 2, 0.0), (rise - ramp / 2, 0.0), (rise + ramp / 2, high)]
    points = [(time, value) for time, value in points if time <= setup.stop_time]
    return points


def reference_edges(setup):
    """Rising-edge times wanted at ref, the inverter's delay still to be taken off.

    The start-up edges come first. They answer the fb edges that the deck's own start gives
    before the MASH's codes reach the DTC, so that the PFD sees no phase error there."""
    period = 1 / REFERENCE_HZ
    count = int(setup.stop_time / period) + 2
    edges = [time for time in setup.startup_edges if time < setup.first_edge - period / 4]
    for cycle in range(count):
        time = setup.first_edge + cycle * period
        if time >= setup.step_time:
            time -= setup.step_size
        edges.append(time)
    return edges


def _pwl_text(points):
    body = " ".join(f"{time:.6e} {value:.4g}" for time, value in points)
    lines = []
    words = body.split(" ")
    for start in range(0, len(words), 8):
        lines.append("+ " + " ".join(words[start:start + 8]))
    return "\n".join(lines)


# the loop deck

def _kick(prefix, node, vdd):
    """Preset that starts the ring: an inner ring node of the oscillator at vdd, or its output low."""
    if node:
        return f"v({prefix}xvco.{node})={vdd}"
    return f"v({prefix}vco_out)=0"


# The DTC's switched plates float when their unit is off and keep whatever charge the
# operating point leaves. With div_clk high there, the first fall drives them to about -0.6 V,
# and they creep back over microseconds, moving the delay of every code by up to 20 ps. At rest
# (input low) a plate sits at 0 V, so every deck starts the DTC there.
def dtc_rest(files, instances):
    """.ic entries that start each named DTC instance at rest: loaded nodes and plates at 0 V."""
    text = Path(files.cells).read_text()
    found = re.search(r"^\.subckt\s+dtc\s.*?^\.ends", text, re.S | re.M | re.I)
    if not found:
        raise ValueError(f"{files.cells} holds no dtc subcircuit")
    nodes = {word for line in found.group(0).splitlines()[1:]
             if line[:1].upper() in ("X", "C", "M") for word in line.split()[1:]}
    rest = sorted(node for node in nodes if re.fullmatch(r"n\d+|s\d+_\d+", node))
    if not any(re.fullmatch(r"s\d+_\d+", node) for node in rest):
        raise ValueError("the DTC cell has no switched plates named s<stage>_<bit>")
    return " ".join(f"v({instance}.{node})=0" for instance in instances for node in rest)


def _bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


def _tie(bit):
    return "vdd" if bit else "0"


def _includes(files):
    """Models, corner, cells and hierarchy, in the order ngspice needs them."""
    lines = [f'.include "{path}"' for path in (files.header, files.cells, files.kit_cells)]
    lines += [f'.include "{files.hierarchy[name]}"' for name in HIERARCHY if name in files.hierarchy]
    lines += [f'.include "{path}"' for path in files.behavioural]
    return lines


def top_nets(setup):
    """The deck's nets on clamod_top's ports, static words tied at the rails."""
    static = (["vdd"] + [_tie(bit) for bit in _bits(setup.band, 4)] + [_tie(bit) for bit in _bits(setup.icode, 4)]
              + [_tie(bit) for bit in _bits(setup.bleed, 5)] + ["0"])
    return (["ref"] + static + list(LOGIC_OUTPUTS)
            + ["div_clk", "fb", "early", "track_end", "mon_clk", "clk_out", "vctrl", "vdd", "0"])


def loop_deck(setup, files, title):
    lines = [f"* {title}"]

    lines.append("\n* models, corner and cells")
    lines.extend(_includes(files))
    lines.append(f'.include "{files.top}"')

    lines.append("\n* supplies: the loop on vdd, the kit cells at the logic interface on vio")
    lines.append("Vdd vdd 0 {vdd}")
    lines.append("Vio vio 0 {vdd}")

    lines.append("\n* reference, 1 kohm and 100 ps edges into a kit inverter")
    lines.append("Vref refsrc 0 PWL(")
    lines.append(_pwl_text(reference_pwl(setup)) + " )")
    lines.append("Rref refsrc refin 1k")
    lines.append("xrefinv refin 0 0 vio vio ref sky130_fd_sc_hd__inv_1")

    lines.append("\n* loop")
    ports = top_nets(setup)
    lines.append("xtop " + " ".join(ports[:21]))
    lines.append("+ " + " ".join(ports[21:]) + " clamod_top")
    lines.append("Cload clk_out 0 100f")
    lines.append("Cmon mon_clk 0 2f")

    lines.append("\n* analog into the logic, each through one kit buffer")
    for name in LOGIC_INPUTS:
        lines.append(f"xin_{name} {name} 0 0 vio vio {name}_l sky130_fd_sc_hd__buf_1")
    lines.append("Cearly_l early_l 0 2f")
    lines.append("Ctrack_end_l track_end_l 0 2f")
    lines.append("Vrst rst 0 PWL(0 0 {0:.4e} 0 {1:.4e} {{vdd}})".format(setup.reset_release, setup.reset_release + 100e-12))
    lines.append(".model logic_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)")
    lines.append("Ain [div_clk_l fb_l rst] [d_div d_dtc d_rst] logic_in")

    # The outputs change a kit flop's clock-to-output after their clock. A delay shorter than
    # the largest time step let ngspice cut a step back behind Icarus's time at ss.
    if LOGIC_DELAY <= setup.max_step:
        raise DeckError(f"the d_cosim delay of {LOGIC_DELAY:g} s must exceed the largest step of {setup.max_step:g} s")
    lines.append("\n* MASH; d_cosim lists vector bits from the most significant down")
    lines.append(f'.model mash d_cosim(simulation="ivlng" sim_args=["{files.vvp}"] delay={LOGIC_DELAY * 1e12:.0f}p)')
    outputs = [f"d_c{bit}" for bit in range(7, -1, -1)] + [f"d_p{bit}" for bit in range(3, -1, -1)]
    lines.append("Amash [d_rst d_dtc d_div] [" + " ".join(outputs) + "] mash")

    lines.append("\n* logic outputs, each through one kit buffer")
    lines.append(".model logic_out dac_bridge(out_low=0 out_high={vdd} input_load=1f t_rise=50p t_fall=50p)")
    digital = [f"d_p{bit}" for bit in range(4)] + [f"d_c{bit}" for bit in range(8)]
    analog = [f"{name}_d" for name in LOGIC_OUTPUTS]
    lines.append("Aout [" + " ".join(digital) + "] [" + " ".join(analog) + "] logic_out")
    for name in LOGIC_OUTPUTS:
        lines.append(f"xout_{name} {name}_d 0 0 vio vio {name} sky130_fd_sc_hd__buf_1")

    # The tracking capacitor moves by a few uV in a run, so it starts where it holds vctrl at vhold.
    # A 0.1 mV step of vtrack moves the ring by about 180 ppm, so it is written to the microvolt.
    lines.append("\n* preset")
    presets = [f"v(vctrl)={setup.vctrl:.6f}", f"v(xtop.vtrack)={setup.vtrack:.6f}"]
    if not setup.presets:
        presets.append(_kick("xtop.", setup.vco_kick, setup.vdd))
    presets += [f"v({node})={setup.vdd if high else 0}" for node, high in setup.bistable]
    lines.append(".ic " + " ".join(presets))
    if setup.presets:
        lines.append("* the feedback path just after a div_clk edge, from its state run")
        words = [f"v({node})={value:.5g}" for node, value in setup.presets]
        for start in range(0, len(words), 6):
            lines.append(".ic " + " ".join(words[start:start + 6]))

    saves = list(setup.saves)
    if setup.codes_saved:
        saves += list(LOGIC_OUTPUTS)
    lines.append("\n.options method=trap")
    lines.append(".save " + " ".join(f"v({name})" for name in saves) + " i(vdd) i(vio)")
    lines.append(f".tran 10p {setup.stop_time:.4e} 0 {setup.max_step:.4e}")
    lines.append("\n.control")
    lines.append("set num_threads=1")
    lines.append("run")
    lines.append("rusage time")
    lines.append("write loop.raw " + " ".join(f"v({name})" for name in saves) + " i(vdd) i(vio)")
    lines.append("quit")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def ring_loads():
    """The ring's loads in the loop: the divider counting 20, the retiming flop, the monitor
    divider, the output buffer into 100 fF and the logic's buffer on div_clk."""
    return ["xdivider vco_out 0 0 vdd 0 mod1 vdd 0 divider",
            "xretime mod1 vco_out div_clk vdd 0 retime_ff",
            "xmon vco_out mon_clk vdd 0 mon_div16",
            "xoutbuf vco_out clk_out vdd 0 outbuf",
            "Cload clk_out 0 100f",
            "Cmon mon_clk 0 2f",
            "xin_div_clk div_clk 0 0 vdd vdd div_clk_l sky130_fd_sc_hd__buf_1"]


# The ring's current lines. ngspice's operating point can leave them starved (x and q near 0 V)
# with the ring stopped for the first 20 ns or more, so later runs guess them where an earlier
# run of the same bench found them running. A guess (.nodeset), not a start value (.ic): the
# operating point is then solved for the run's own band and vctrl from that guess, where a
# start value from another band or vctrl would hold the lines off by tens of millivolts at
# t = 0 and pull the ring's phase until they settle.
BIAS_HINT_NODES = ("ivco", "xvco.x", "xvco.q", "xvco.s0", "xvco.pb", "xvco.nb")


def bias_hint_nodeset(prefix, hint):
    return ".nodeset " + " ".join(f"v({prefix}{node})={value:.4f}" for node, value in hint)


# preset deck: oscillator with its real loads, and the DTC at both ends of its range

def preset_deck(files, vdd, band_runs, title, run_time=45e-9, max_step=18e-12, vco_kick="", high_code=255,
                bias_hint=()):
    """One ngspice run that steps the band, vctrl and vtrack sources and writes a raw file for each step.

    band_runs is a list of (label, band, vctrl, vtrack). The divider counts 20 and the DTCs at
    code 0 and at high_code take the retimed div_clk, so every run also gives the DTC step.
    """
    lines = [f"* {title}"]
    lines.extend(_includes(files))

    lines.append("\nVdd vdd 0 {vdd}")
    lines.append("Vvc vctrl 0 0.85")
    lines.append("Vvt vtrack 0 0.85")
    for bit in range(4):
        lines.append(f"Vb{bit} band{bit} 0 0")

    lines.append("\n* oscillator and every load it has in the loop, vtrack driven in place of the tracking cell")
    lines.append("xbias vdd icp_ref iota ivco itrk vhold vref vdd 0 bias")
    lines.append("* diode loads in place of the charge pump's bias inputs")
    for pin in ("icp_ref", "iota", "itrk"):
        lines.append(f"xload_{pin} {pin} {pin} vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 "
                     "ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0")
    lines.append("xvco vctrl vhold vref vtrack band0 band1 band2 band3 vdd ivco vco_out vdd 0 vco")
    lines += ring_loads()

    lines.append(f"\n* DTC at codes 0 and {high_code}, each loaded by a kit buffer")
    if not 0 < high_code <= 255:
        raise ValueError(f"DTC code {high_code} is outside 1 to 255")
    low = " ".join(["0"] * 8)
    high = " ".join("vdd" if (high_code >> bit) & 1 else "0" for bit in range(8))
    lines.append(f"xdtc_low div_clk {low} fb_low vdd 0 dtc")
    lines.append(f"xdtc_high div_clk {high} fb_high vdd 0 dtc")
    lines.append("xload_low fb_low 0 0 vdd vdd fb_low_l sky130_fd_sc_hd__buf_1")
    lines.append("xload_high fb_high 0 0 vdd vdd fb_high_l sky130_fd_sc_hd__buf_1")

    lines.append("\n.ic " + _kick("", vco_kick, vdd))
    lines.append(".ic " + dtc_rest(files, ("xdtc_low", "xdtc_high")))
    if bias_hint:
        lines.append(bias_hint_nodeset("", bias_hint))
    lines.append(".options method=trap")
    lines.append(".control")
    lines.append("set num_threads=1")
    for label, band, vctrl, vtrack in band_runs:
        for bit in range(4):
            lines.append(f"alter vb{bit} dc={vdd if (band >> bit) & 1 else 0}")
        lines.append(f"alter vvc dc={vctrl:.4f}")
        lines.append(f"alter vvt dc={vtrack:.4f}")
        lines.append(f"tran 10p {run_time:.4e} 0 {max_step:.4e}")
        lines.append(f"write preset_{label}.raw v(vco_out) v(div_clk) v(fb_low) v(fb_high) v(vhold) "
                     + " ".join(f"v({node})" for node in BIAS_HINT_NODES))
        lines.append("destroy all")
    lines.append("quit")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


# state deck: the feedback path with every load it has in the loop, vctrl and vtrack held

def snapshot_deck(files, setup, run_time, title, raw, reference_fall=15e-9, saved_from=0.0):
    """The oscillator, divider, retiming flop, DTC, monitor and output buffer under their
    clamod_top instance names, with the PFD and BB flop on fb, P at the MASH's reset word and
    the code at 0 through kit buffers, as the loop deck has them from t = 0.

    The reference makes one edge at reference_fall, through the source impedance and kit
    inverter of the loop deck, so that the inverter's delay can be read."""
    from clamod import mash

    word = mash.Mash(setup.nint, setup.frac, setup.gain).p
    bands = " ".join(_tie(bit) for bit in _bits(setup.band, 4))
    lines = [f"* {title}"]
    lines.extend(_includes(files))

    lines.append("\nVdd vdd 0 {vdd}")
    lines.append("Vio vio 0 {vdd}")
    lines.append(f"Vvc vctrl 0 {setup.vctrl:.6f}")
    lines.append(f"Vvt vtrack 0 {setup.vtrack:.6f}")

    lines.append("\n* bias, with diode loads in place of the pump's and tracking cell's inputs")
    lines.append("xbias vdd icp_ref iota ivco itrk vhold vref vdd 0 bias")
    for pin in ("icp_ref", "iota", "itrk"):
        lines.append(f"xload_{pin} {pin} {pin} vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 "
                     "ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0")

    lines.append("\n* feedback path")
    lines.append(f"xvco vctrl vhold vref vtrack {bands} vdd ivco vco_out vdd 0 vco")
    lines.append("xdivider vco_out p0 p1 p2 p3 mod1 vdd 0 divider")
    lines.append("xretime mod1 vco_out div_clk vdd 0 retime_ff")
    lines.append("xdtc div_clk " + " ".join(f"code{bit}" for bit in range(8)) + " fb vdd 0 dtc")
    lines.append("xpfd ref fb up upb dn dnb vdd 0 pfd")
    lines.append("xbbpd ref fb early vdd 0 bbpd")
    lines.append("xmon vco_out mon_clk vdd 0 mon_div16")
    lines.append("xoutbuf vco_out clk_out vdd 0 outbuf")
    lines.append("Cload clk_out 0 100f")
    lines.append("Cmon mon_clk 0 2f")

    lines.append("\n* reference through 1 kohm and the kit inverter")
    ramp = setup.edge_time / 0.8
    lines.append(f"Vref refsrc 0 PWL(0 {{vdd}} {reference_fall - ramp / 2:.4e} {{vdd}} "
                 f"{reference_fall + ramp / 2:.4e} 0)")
    lines.append("Rref refsrc refin 1k")
    lines.append("xrefinv refin 0 0 vio vio ref sky130_fd_sc_hd__inv_1")

    lines.append("\n* logic inputs and outputs through kit buffers, P and the code static")
    for name in ("div_clk", "fb", "early"):
        lines.append(f"xin_{name} {name} 0 0 vio vio {name}_l sky130_fd_sc_hd__buf_1")
    lines.append("Cearly_l early_l 0 2f")
    for bit in range(4):
        lines.append(f"xout_p{bit} {_tie((word >> bit) & 1)} 0 0 vio vio p{bit} sky130_fd_sc_hd__buf_1")
    for bit in range(8):
        lines.append(f"xout_code{bit} 0 0 0 vio vio code{bit} sky130_fd_sc_hd__buf_1")

    lines.append("\n.ic " + _kick("", setup.vco_kick, setup.vdd))
    lines.append(".ic " + dtc_rest(files, ("xdtc",)))
    if setup.bias_hint:
        lines.append(bias_hint_nodeset("", setup.bias_hint))
    lines.append(".options method=trap")
    lines.append(f".tran 10p {run_time:.4e} {saved_from:.4e} {setup.max_step:.4e}")
    lines.append(".control")
    lines.append("set num_threads=1")
    lines.append("run")
    lines.append("rusage time")
    lines.append(f"write {raw}")
    lines.append("quit")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"
