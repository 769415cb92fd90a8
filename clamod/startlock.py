"""Start in lock: the feedback path's state just after a div_clk edge, and the reference that answers it."""

import re

import numpy as np

from clamod import loopdeck, mash, waveform
from clamod.runs import BenchError, log, run_ngspice

# Instances of clamod_top whose every inner node is taken from the snapshot
SNAPSHOT_INSTANCES = ("xvco", "xdivider", "xretime", "xdtc", "xmon", "xoutbuf")
# Nets of clamod_top between those blocks, and the top-level nets of the deck
INNER_NETS = ("vco_out", "mod1")
TOP_NETS = ("div_clk", "fb") + tuple(f"p{bit}" for bit in range(4)) + tuple(f"code{bit}" for bit in range(8))
# The ring runs from its kick for this long before the edges that a state is taken after
SNAPSHOT_SETTLE = 20e-9
SNAPSHOT_TIME = 80e-9
# A state is taken this long after div_clk crosses half supply, while the DTC carries its edge
AFTER_EDGE = 30e-12
# The state run's one reference edge, which gives the kit inverter's delay
REFERENCE_FALL = 15e-9
# and is saved from here on, before that edge
SNAPSHOT_SAVED = 12e-9
# Edges answered one by one, before the MASH's codes reach the DTC
ANSWERED_EDGES = 4
GRID_EDGES = 8
IGNORED_IC = re.compile(r"IC on non-existent node\s*-?\s*(\S+)", re.I)


def flat_nodes(subcircuits, top, top_nets, prefix="xtop"):
    """Every node of the deck's instance of top and below it, as ngspice names them.

    top_nets are the deck's nets on top's ports, in order. A subcircuit's port is its
    parent's net, so only inner nets get the instance's prefix."""
    nodes = set()

    def walk(name, path, ports):
        source, body = subcircuits[name]
        header = _port_list(source, name)
        mapping = dict(zip(header, ports))
        for line in body:
            fields = re.sub(r"'[^']*'|\{[^}]*\}", "0", line).split()
            letter = fields[0][0].lower()
            words = [word for word in fields[1:] if "=" not in word]
            if letter == "x":
                child, nets = words[-1], words[:-1]
            elif letter in "rc" and len(words) >= 2:
                child, nets = None, words[:2]
            elif letter == "m":
                child, nets = None, words[:4]
            else:
                continue
            named = [mapping.get(net, net if net == "0" else f"{path}.{net}") for net in nets]
            nodes.update(node for node in named if node != "0")
            if child is not None and child in subcircuits:
                walk(child, f"{path}.{fields[0].lower()}", named)

    ports = _port_list(subcircuits[top][0], top)
    if len(ports) != len(top_nets):
        raise BenchError(f"{top} has {len(ports)} ports and the deck gives it {len(top_nets)} nets")
    nodes.update(net for net in top_nets if net != "0")
    walk(top, prefix, list(top_nets))
    return nodes


def _port_list(path, name):
    text = path.read_text().replace("\n+", " ")
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)", text, re.M | re.I)
    if not match:
        raise BenchError(f"no .subckt {name} in {path}")
    return [word for word in match.group(1).split() if "=" not in word]


def check_presets(presets, nodes):
    """Fail on a preset that names no node of the flattened deck, as ngspice would ignore it."""
    missing = sorted(name for name in presets if name.lower() not in nodes)
    if missing:
        raise BenchError(f"{len(missing)} presets name no node of the deck: {', '.join(missing[:8])}")


def check_log(text):
    """Fail on any initial condition that ngspice reports as ignored."""
    ignored = IGNORED_IC.findall(text)
    if ignored:
        raise BenchError(f"ngspice ignored {len(ignored)} initial conditions: {', '.join(ignored[:8])}")


class Snapshot:
    """A state of the feedback path and what the state run shows after it, times from the state."""

    def __init__(self, presets, divided, feedback, vco_period, dtc_base, reference_delay):
        self.presets = presets
        self.divided = divided
        self.feedback = feedback
        self.vco_period = vco_period
        self.dtc_base = dtc_base
        self.reference_delay = reference_delay

    @property
    def in_flight(self):
        """fb edges still inside the DTC when the state is taken."""
        return self.feedback[self.feedback < self.divided[0]]


def take_snapshot(directory, files, setup, label, edge_index, cycles_after=0):
    """Run the feedback path with its real loads and read every node just after a div_clk edge.

    edge_index picks the div_clk edge after SNAPSHOT_SETTLE, and cycles_after moves the state
    that many VCO periods on, into the count."""
    deck = directory / f"snapshot_{label}.sp"
    deck.write_text(loopdeck.snapshot_deck(files, setup, SNAPSHOT_TIME, f"clamod loop state {label}",
                                           f"snapshot_{label}.raw", REFERENCE_FALL, SNAPSHOT_SAVED))
    seconds = run_ngspice(deck, directory, f"snapshot_{label}")
    data = waveform.read_raw(directory / f"snapshot_{label}.raw")
    timebase = waveform.vector(data, "time")
    half, hysteresis = setup.vdd / 2, 0.2 * setup.vdd

    def edges(name):
        return waveform.crossings(timebase, waveform.vector(data, f"v({name})"), half, True, hysteresis)

    divided, vco, feedback, reference = edges("div_clk"), edges("vco_out"), edges("fb"), edges("ref")
    if reference.size != 1:
        raise BenchError(f"the {label} state run gave {reference.size} reference edges, not 1")
    settled = divided[divided > SNAPSHOT_SETTLE]
    if settled.size < edge_index + 2:
        raise BenchError(f"the {label} state run gave {settled.size} div_clk edges after "
                         f"{SNAPSHOT_SETTLE * 1e9:.0f} ns")
    vco_period = 1 / waveform.mean_frequency(vco, SNAPSHOT_SETTLE, timebase[-1])
    moment = settled[edge_index] + AFTER_EDGE + cycles_after * vco_period
    after = divided[divided > moment]
    if after.size == 0:
        raise BenchError(f"no div_clk edge after the {label} state")
    bases = [feedback[feedback > edge][0] - edge for edge in settled if np.any(feedback > edge)]
    if not bases:
        raise BenchError(f"the {label} state run gave no fb edge after div_clk")

    presets = {}
    for name in data:
        node = _deck_node(name)
        if node is not None:
            presets[node] = float(np.interp(moment, timebase, data[name]))
    if not setup.bias_hint:
        setup.bias_hint = tuple((node, float(np.interp(moment, timebase, data[f"v({node})"])))
                                for node in loopdeck.BIAS_HINT_NODES if f"v({node})" in data)
    state = Snapshot(presets, after - moment, feedback[feedback > moment] - moment, vco_period,
                     float(np.median(bases)), float(reference[0] - REFERENCE_FALL))
    log(f"state {label}: {len(presets)} nodes at {moment * 1e9:.3f} ns ({seconds:.0f} s of CPU), "
        f"div_clk edges {', '.join(f'{edge * 1e9:.3f}' for edge in state.divided[:3])} ns after it, "
        f"{state.in_flight.size} fb edge in the DTC, VCO period {vco_period * 1e12:.2f} ps, DTC delay "
        f"at code 0 {state.dtc_base * 1e12:.1f} ps, reference inverter {state.reference_delay * 1e12:.1f} ps")
    return state


def _deck_node(vector_name):
    """The loop deck's name of a snapshot vector, or None for a net that the loop deck sets itself."""
    name = vector_name.lower()
    match = re.fullmatch(r"v\((.+)\)", name)
    if match:
        name = match.group(1)
    if name == "time" or "#" in name or name.startswith("i("):
        return None
    head = name.split(".", 1)[0]
    if head in SNAPSHOT_INSTANCES and "." in name:
        return f"xtop.{name}"
    if name in INNER_NETS:
        return f"xtop.{name}"
    if name in TOP_NETS:
        return name
    return None


def feedback_edges(first_edge, vco_period, setup, dtc_base, dtc_step, count):
    """fb edges that the deck's own start gives, from its first div_clk edge on.

    The MASH leaves reset with P at its preset word, so the first two intervals keep the
    modulus of the state's count and the code stays 0 until the pipeline delivers. After
    that each interval is 16 + P, and each edge is delayed by its code."""
    model = mash.Mash(setup.nint, setup.frac, setup.gain)
    divided = [first_edge]
    codes = [model.code]
    moduli = [model.modulus]
    for _ in range(count - 1):
        p, code = model.cycle()
        divided.append(divided[-1] + moduli[-1] * vco_period)
        codes.append(code)
        moduli.append(16 + p)
    codes = np.array(codes)
    return np.array(divided) + dtc_base + dtc_step * codes, codes, moduli[:-1]


def reference_edges(fb, period=1 / loopdeck.REFERENCE_HZ):
    """Reference edges that answer the first fb edges and then run at the reference period.

    The grid is placed where the edges with the MASH's codes in them sit on average."""
    if fb.size < ANSWERED_EDGES + GRID_EDGES:
        raise BenchError(f"only {fb.size} predicted fb edges")
    index = np.arange(fb.size)
    grid = fb[ANSWERED_EDGES:ANSWERED_EDGES + GRID_EDGES] - index[ANSWERED_EDGES:ANSWERED_EDGES + GRID_EDGES] * period
    origin = float(np.mean(grid))
    spread = float(np.ptp(grid))
    return fb[:ANSWERED_EDGES].tolist(), origin, spread
