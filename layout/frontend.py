"""Magic layout of the divider: the TSPC and static 2/3 cells and the retiming flop."""

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Grid and rules, in nm
COLUMN = 460            # contact, gate and stub pitch
TRACK = 460             # met2 track pitch in the channel
CONTACT = 170           # licon and mcon
DIFF_END = 145          # diffusion past the last contact centre (licon.5 with margin)
CONTACT_PITCH = 340
CONTACT_MARGIN = 60     # contact to diffusion edge along the width
ENDCAP = 130            # poly past diffusion (poly.8)
GATE_PAD_OFFSET = 350   # gate contact centre from the diffusion edge (licon.14)
STUB = 260              # met1 stubs are as wide as a via1, so a via never needs a pad
VIA = 260
VIA_SURROUND = 30
RAIL = 480
TAP = 410
DIFF_TO_TAP = 300
WELL_ENCLOSURE = 200
SUPPLIES = ("vdd", "vss")

# Each row lists its devices from left to right with the terminal that comes first
# ("sd" puts the source on the left). Neighbours share a diffusion unless a GAP stands
# between them, and each GAP is two columns. shift moves the n row that many columns
# right of the p row. Tracks are listed from the p row down, each with its nets from
# left to right.
GAP = "gap"


@dataclass
class Plan:
    p: list
    n: list
    shift: int
    tracks: list


PLANS = {
    # The dynamic nodes are the latch outputs lp1_x, qp1, ln1_x, qn1, lp2_x, mod_out,
    # ln2_x and qn2, which float for half a clock cycle. clk takes the top track, and
    # qn2b, which is static and spans the cell, runs under it as a shield, so no dynamic
    # node has a track next to clk. Each latch's p and n devices are lined up so that
    # its node stays within its own stage. The odd shift puts every n-row clk gate under
    # a vdd contact or a gap of the p row, which clk on the top track needs.
    "div23_tspc": Plan(
        p=[("M2", "sd"), ("M1", "ds"), ("M6", "sd"), GAP,
           ("M9", "sd"), ("M10", "sd"), GAP, ("M12", "sd"), ("M13", "sd"), GAP, GAP,
           ("M15", "sd"), GAP, ("M17", "sd"), ("M18", "ds"), ("M22", "sd"), GAP,
           ("M27", "ds"), ("M26", "ds"), ("M25", "sd"), GAP, ("M30", "sd"), ("M31", "sd"), GAP,
           ("M33", "sd")],
        n=[("M3", "ds"), ("M4", "ds"), ("M5", "ds"), ("M8", "sd"), ("M7", "sd"), GAP,
           ("M11", "ds"), ("M14", "sd"), GAP, ("M16", "ds"), GAP,
           ("M19", "ds"), ("M20", "ds"), ("M21", "ds"), ("M24", "sd"), ("M23", "sd"), GAP,
           ("M28", "ds"), ("M29", "ds"), ("M32", "sd"), GAP, GAP, GAP,
           ("M34", "sd")],
        shift=-1,
        tracks=[
            ["clk"],
            ["qn2b"],
            ["ln1_x", "lp2_x", "ln2_x"],
            ["qp1", "mod_out"],
            ["lp1_x", "mod_in", "ln2_a"],
            ["out", "p"],
            ["qn1", "qn2"],
        ],
    ),
    "div23_cmos": Plan(
        p=[("M4", "sd"), ("M3", "ds"), ("M1", "sd"), GAP,
           ("M5", "sd"), ("M12", "ds"), ("M11", "ds"), ("M9", "sd"), GAP,
           ("M15", "sd"), ("M16", "sd"), ("M22", "ds"), ("M21", "ds"), ("M19", "sd"), GAP,
           ("M25", "ds"), ("M27", "sd"), GAP,
           ("M28", "sd"), ("M29", "sd"), ("M36", "ds"), ("M35", "ds"), ("M33", "sd"), GAP,
           ("M40", "ds"), ("M39", "sd"), ("M41", "sd"), ("M48", "ds"), ("M47", "ds"), ("M45", "sd")],
        n=[("M6", "ds"), ("M7", "ds"), ("M8", "ds"), ("M14", "sd"), ("M13", "sd"), GAP,
           ("M2", "ds"), ("M10", "sd"), GAP,
           ("M17", "ds"), ("M18", "ds"), ("M24", "sd"), ("M23", "sd"), GAP,
           ("M20", "ds"), ("M26", "sd"), GAP,
           ("M30", "ds"), ("M31", "ds"), ("M32", "ds"), ("M38", "sd"), ("M37", "sd"), GAP,
           ("M34", "ds"), ("M46", "sd"), GAP,
           ("M42", "ds"), ("M43", "ds"), ("M44", "ds"), ("M50", "sd"), ("M49", "sd")],
        shift=5,
        tracks=[
            ["lp1_u", "qn1", "ln2_u"],
            ["clkb"],
            ["lp2_u", "p"],
            ["ln1_s", "mod_in", "qn2"],
            ["out", "lp2_s"],
            ["clk"],
            ["lp1_s", "mod_out"],
            ["qn2b"],
            ["qp1"],
        ],
    ),
    # clk enters at the left edge, where the VCO output arrives, and drives only the clkb
    # inverter, so its track is short. The six flops and the SR latch follow from left to right.
    "retime_ff": Plan(
        p=[("M1", "sd"), GAP,
           ("M4", "ds"), ("M3", "ds"), ("M6", "sd"), GAP, ("M9", "sd"), GAP,
           ("M13", "ds"), ("M12", "ds"), ("M15", "sd"), GAP, ("M18", "sd"), GAP,
           ("M22", "ds"), ("M21", "ds"), ("M24", "sd"), GAP, ("M27", "sd"), GAP,
           ("M31", "ds"), ("M30", "ds"), ("M33", "sd"), GAP, ("M36", "sd"), GAP,
           ("M40", "ds"), ("M39", "ds"), ("M42", "sd"), GAP, ("M45", "sd"), GAP,
           ("M49", "ds"), ("M48", "ds"), ("M51", "sd"), GAP, ("M54", "sd"), GAP,
           ("M58", "ds"), ("M57", "ds"), ("M61", "sd"), ("M62", "sd"), GAP, ("M65", "sd")],
        n=[("M2", "ds"), ("M5", "sd"), GAP,
           ("M7", "ds"), ("M8", "ds"), GAP, ("M10", "ds"), ("M11", "ds"), ("M14", "sd"), GAP,
           ("M16", "ds"), ("M17", "ds"), GAP, ("M19", "ds"), ("M20", "ds"), ("M23", "sd"), GAP,
           ("M25", "ds"), ("M26", "ds"), GAP, ("M28", "ds"), ("M29", "ds"), ("M32", "sd"), GAP,
           ("M34", "ds"), ("M35", "ds"), GAP, ("M37", "ds"), ("M38", "ds"), ("M41", "sd"), GAP,
           ("M43", "ds"), ("M44", "ds"), GAP, ("M46", "ds"), ("M47", "ds"), ("M50", "sd"), GAP,
           ("M52", "ds"), ("M53", "ds"), GAP,
           ("M55", "ds"), ("M56", "ds"), ("M59", "sd"), ("M60", "ds"), ("M63", "sd"), ("M64", "ds"),
           ("M66", "sd")],
        shift=-6,
        tracks=[
            ["clk", "sample_n", "fd_y", "tap4_n", "hold_n"],
            ["d", "fb_x", "ff_x", "reset", "q"],
            ["fa_x", "fb_y", "hold"],
            ["set"],
            ["ff_y"],
            ["clkb"],
            ["fa_y", "fc_x", "tap3", "fe_y"],
            ["fc_y", "fe_x"],
            ["tap2_n"],
            ["fd_x"],
        ],
    ),
}

# Ports on met2 tracks, in the schematic's order
PORTS = {
    "div23_tspc": ["clk", "p", "mod_in", "mod_out", "out", "vdd", "vss"],
    "retime_ff": ["d", "clk", "q", "vdd", "vss"],
    "div23_cmos": ["clk", "p", "mod_in", "mod_out", "out", "vdd", "vss"],
}


class LayoutError(Exception):
    pass


@dataclass
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    width: int
    length: int


@dataclass
class Terminal:
    net: str
    row: str
    column: int
    gate: bool


@dataclass
class Row:
    kind: str
    devices: list
    columns: dict = field(default_factory=dict)      # column -> net of a diffusion contact
    widths: dict = field(default_factory=dict)       # column -> largest width touching it
    gates: list = field(default_factory=list)        # (column, device)
    islands: list = field(default_factory=list)      # (first column, last column, device list)
    offset: int = 0


def read_devices(netlist, cell):
    """Transistors of one subcircuit in an xschem netlist, joined continuation lines."""
    text = Path(netlist).read_text().replace("\n+", " ")
    inside = False
    devices = {}
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or not words[0].upper().startswith("XM"):
            continue
        drain, gate, source, _body, model = words[1:6]
        sizes = dict(re.findall(r"\b([WLwl])=([0-9.]+)", line))
        sizes = {key.upper(): value for key, value in sizes.items()}
        if not re.search(r"\bnf=1\b", line):
            raise LayoutError(f"{words[0]} in {cell} is not a single finger")
        kind = {"sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__pfet_01v8": "p"}.get(model)
        if kind is None:
            raise LayoutError(f"{words[0]} in {cell} is a {model}, which this script does not draw")
        devices[words[0][1:]] = Device(words[0][1:], kind, drain, gate, source,
                                       round(float(sizes["W"]) * 1000), round(float(sizes["L"]) * 1000))
    if not devices:
        raise LayoutError(f"no transistors of {cell} in {netlist}")
    return devices


def place_row(cell, kind, entries, devices):
    row = Row(kind, [])
    column = 0
    start = 0
    members = []
    for entry in entries:
        if entry == GAP:
            if not row.devices:
                raise LayoutError(f"the {kind} row of {cell} starts on a gap")
            if members:
                row.islands.append((start, column, members))
            members = []
            column += 2
            continue
        name, order = entry
        device = devices[name]
        if order not in ("sd", "ds"):
            raise LayoutError(f"{name} in {cell} is written as {order!r}, not sd or ds")
        left, right = (device.source, device.drain) if order == "sd" else (device.drain, device.source)
        if members and row.columns[column] != left:
            raise LayoutError(f"{members[-1].name} and {name} share a diffusion in the {kind} row of {cell} "
                              f"but end on {row.columns[column]} and {left}")
        if not members:
            start = column
        row.columns[column] = left
        row.columns[column + 2] = right
        for col in (column, column + 2):
            row.widths[col] = max(row.widths.get(col, 0), device.width)
        row.gates.append((column + 1, device))
        row.devices.append(device)
        members.append(device)
        column += 2
    if not members:
        raise LayoutError(f"the {kind} row of {cell} ends on a gap")
    row.islands.append((start, column, members))
    return row


def terminals(row):
    """Gates and signal contacts of a row; the caller drops nets local to one diffusion."""
    result = []
    for column, device in row.gates:
        result.append(Terminal(device.gate, row.kind, column, True))
    for column, net in row.columns.items():
        if net in SUPPLIES:
            continue
        result.append(Terminal(net, row.kind, column, False))
    return result


def local_nets(rows):
    """Nets that are only a shared diffusion between two devices in series."""
    count = {}
    for row in rows:
        for column, device in row.gates:
            count.setdefault(device.gate, set()).add((row.kind, "g", column))
        for column, net in row.columns.items():
            count.setdefault(net, set()).add((row.kind, "d", column))
    return {net for net, places in count.items()
            if len(places) == 1 and next(iter(places))[1] == "d" and net not in SUPPLIES}


def check_channel(cell, stubs, tracks):
    """Spans and track of every net from the written tracks, or a LayoutError where they can't be drawn."""
    track_of = {}
    for level, nets in enumerate(tracks):
        if not nets:
            raise LayoutError(f"{cell}: track {level} is written empty")
        for net in nets:
            if net in track_of:
                raise LayoutError(f"{cell}: {net} is written on tracks {track_of[net]} and {level}")
            track_of[net] = level
    span = {}
    for stub in stubs:
        low, high = span.get(stub.net, (stub.column, stub.column))
        span[stub.net] = (min(low, stub.column), max(high, stub.column))
    missing = sorted(set(span) - set(track_of))
    if missing:
        raise LayoutError(f"{cell}: no track written for {', '.join(missing)}")
    unknown = sorted(set(track_of) - set(span))
    if unknown:
        raise LayoutError(f"{cell}: a track is written for {', '.join(unknown)}, which has no stub")

    # a p stub lands above every n stub of another net in its column
    by_column = {}
    for stub in stubs:
        by_column.setdefault(stub.column, {}).setdefault(stub.row, set()).add(stub.net)
    for column, rows in sorted(by_column.items()):
        for upper in sorted(rows.get("p", ())):
            for lower in sorted(rows.get("n", ())):
                if upper != lower and track_of[upper] >= track_of[lower]:
                    raise LayoutError(f"{cell}: in column {column} {upper} drops from the p row to track "
                                      f"{track_of[upper]}, which is not above track {track_of[lower]} of {lower} "
                                      f"from the n row")

    # one net at a time on a track
    for level, nets in enumerate(tracks):
        ordered = sorted(nets, key=lambda net: span[net])
        for left, right in zip(ordered, ordered[1:]):
            if span[right][0] <= span[left][1]:
                raise LayoutError(f"{cell}: {left} (columns {span[left][0]} to {span[left][1]}) and {right} "
                                  f"(columns {span[right][0]} to {span[right][1]}) overlap on track {level}")
    return span, track_of


class Drawing:
    """Boxes and labels in nm, written as a Magic script."""

    def __init__(self):
        self.lines = []

    def box(self, layer, x0, y0, x1, y1):
        if x1 <= x0 or y1 <= y0:
            raise LayoutError(f"empty {layer} box {x0} {y0} {x1} {y1}")
        for value in (x0, y0, x1, y1):
            if value % 5:
                raise LayoutError(f"{layer} box off the 5 nm grid: {x0} {y0} {x1} {y1}")
        self.lines.append(f"box {x0 / 1000:.3f}um {y0 / 1000:.3f}um {x1 / 1000:.3f}um {y1 / 1000:.3f}um")
        self.lines.append(f"paint {layer}")

    def square(self, layer, x, y, size):
        half = size // 2
        self.box(layer, x - half, y - half, x - half + size, y - half + size)

    def label(self, text, layer, x0, y0, x1, y1, port=None):
        self.lines.append(f"box {x0 / 1000:.3f}um {y0 / 1000:.3f}um {x1 / 1000:.3f}um {y1 / 1000:.3f}um")
        self.lines.append(f"label {text} c {layer}")
        if port is not None:
            self.lines.append(f"port make {port}")


def contact_rows(width):
    count = max(1, (width - 2 * CONTACT_MARGIN - CONTACT) // CONTACT_PITCH + 1)
    first = (width - (count - 1) * CONTACT_PITCH) // 2
    first -= first % 5
    return [first + index * CONTACT_PITCH for index in range(count)]


def draw_cell(cell, devices):
    plan = PLANS[cell]
    p_names = [entry[0] for entry in plan.p if entry != GAP]
    n_names = [entry[0] for entry in plan.n if entry != GAP]
    listed = set(p_names) | set(n_names)
    if listed != set(devices) or len(listed) != len(p_names) + len(n_names):
        raise LayoutError(f"the plan of {cell} does not list each transistor once: "
                          f"missing {sorted(set(devices) - listed)}, unknown {sorted(listed - set(devices))}")
    for name in p_names:
        if devices[name].kind != "p":
            raise LayoutError(f"{name} sits in the p row of {cell} but is an nfet")
    for name in n_names:
        if devices[name].kind != "n":
            raise LayoutError(f"{name} sits in the n row of {cell} but is a pfet")
    rows = {"p": place_row(cell, "p", plan.p, devices), "n": place_row(cell, "n", plan.n, devices)}
    rows["p"].offset, rows["n"].offset = max(0, -plan.shift), max(0, plan.shift)
    local = local_nets(rows.values())
    stubs = [Terminal(t.net, t.row, t.column + rows[t.row].offset, t.gate)
             for row in rows.values() for t in terminals(row) if t.net not in local]
    span, track_of = check_channel(cell, stubs, plan.tracks)
    return geometry(cell, rows, local, stubs, track_of, span, len(plan.tracks))


def geometry(cell, rows, local, stubs, tracks, span, levels):
    drawing = Drawing()
    p_row, n_row = rows["p"], rows["n"]
    wide_n = max(d.width for d in n_row.devices)
    wide_p = max(d.width for d in p_row.devices)
    x_of = lambda row, column: (column + row.offset) * COLUMN

    # vertical plan from the bottom
    vss_y = RAIL // 2
    n_bottom = vss_y + TAP // 2 + DIFF_TO_TAP
    n_top = n_bottom + wide_n
    n_pad = n_top + GATE_PAD_OFFSET
    track_low = n_pad + 400
    track_y = {level: track_low + (levels - 1 - level) * TRACK for level in range(levels)}
    p_pad = track_low + (levels - 1) * TRACK + 400
    p_bottom = p_pad + GATE_PAD_OFFSET
    p_top = p_bottom + wide_p
    vdd_y = p_top + DIFF_TO_TAP + TAP // 2

    columns = [x_of(row, c) for row in rows.values() for c in row.columns]
    left = min(columns) - 600
    right = max(columns) + 600
    left -= left % 5
    right += (5 - right % 5) % 5

    # rails and taps
    for y, tap, cut in ((vss_y, "psubdiff", "psubdiffcont"), (vdd_y, "nsubdiff", "nsubdiffcont")):
        drawing.box(tap, left + 100, y - TAP // 2, right - 100, y - TAP // 2 + TAP)
        drawing.box("locali", left + 100, y - 85, right - 100, y + 85)
        drawing.box("metal1", left, y - RAIL // 2, right, y + RAIL // 2)
        x = left + 100 + 120 + 85
        while x + 85 + 120 <= right - 100:
            drawing.square(cut, x, y, CONTACT)
            drawing.square("viali", x, y, CONTACT)
            x += COLUMN
    drawing.box("nwell", left - 100, p_bottom - WELL_ENCLOSURE, right + 100, vdd_y + TAP // 2 + 200)

    # devices
    for row in (p_row, n_row):
        p = row.kind == "p"
        edge = p_bottom if p else n_top
        sign = 1 if p else -1
        diffusion = "pdiff" if p else "ndiff"
        contact = "pdiffc" if p else "ndiffc"
        for first, last, members in row.islands:
            column = first
            for device in members:
                x_left, x_right = x_of(row, column), x_of(row, column + 2)
                y0, y1 = sorted((edge, edge + sign * device.width))
                drawing.box(diffusion, x_left - DIFF_END, y0, x_right + DIFF_END, y1)
                column += 2
        for column, device in row.gates:
            x = x_of(row, column)
            half = device.length // 2
            pad = edge - sign * GATE_PAD_OFFSET
            far = edge + sign * (device.width + ENDCAP)
            y0, y1 = sorted((pad, far))
            drawing.box("poly", x - half, y0, x + half, y1)
            drawing.box("poly", x - 135, pad - 165, x + 135, pad + 165)
            drawing.square("polycont", x, pad, CONTACT)
            drawing.box("locali", x - 85, pad - 165, x + 85, pad + 165)
            drawing.square("viali", x, pad, CONTACT)
        for column, net in row.columns.items():
            if net in local:
                continue
            x = x_of(row, column)
            width = row.widths[column]
            centres = [edge + sign * offset for offset in contact_rows(width)]
            for y in centres:
                drawing.square(contact, x, y, CONTACT)
            low, high = min(centres) - 165, max(centres) + 165
            if net in SUPPLIES:
                rail = vdd_y if net == "vdd" else vss_y
                low, high = min(low, rail), max(high, rail)
            elif high - low < 330:
                low, high = (low, low + 330) if p else (high - 330, high)
            drawing.box("locali", x - 85, low, x + 85, high)
            if net not in SUPPLIES:
                near = min(centres) if p else max(centres)
                drawing.square("viali", x, near, CONTACT)

    # stubs and tracks
    for stub in stubs:
        x = stub.column * COLUMN
        row = rows[stub.row]
        p = stub.row == "p"
        edge = p_bottom if p else n_top
        if stub.gate:
            start = edge + (-GATE_PAD_OFFSET if p else GATE_PAD_OFFSET)
        else:
            width = row.widths[stub.column - row.offset]
            centres = [edge + (offset if p else -offset) for offset in contact_rows(width)]
            start = min(centres) if p else max(centres)
        y = track_y[tracks[stub.net]]
        if p:
            drawing.box("metal1", x - STUB // 2, y - VIA // 2 - VIA_SURROUND, x + STUB // 2, start + 145)
        else:
            drawing.box("metal1", x - STUB // 2, start - 145, x + STUB // 2, y + VIA // 2 + VIA_SURROUND)
        drawing.square("via1", x, y, VIA)
    for net, level in tracks.items():
        low, high = span[net]
        y = track_y[level]
        x0 = low * COLUMN - VIA // 2 - VIA_SURROUND
        x1 = high * COLUMN + VIA // 2 + VIA_SURROUND
        drawing.box("metal2", x0, y - VIA // 2, x1, y + VIA // 2)

    # labels: ports in the schematic's order, inner nets for probes
    ports = PORTS[cell]
    for net, level in tracks.items():
        low, _ = span[net]
        y = track_y[level]
        x = low * COLUMN
        index = ports.index(net) + 1 if net in ports else None
        drawing.label(net, "metal2", x, y, x, y, index)
    for net, y in (("vdd", vdd_y), ("vss", vss_y)):
        drawing.label(net, "metal1", left + 200, y, left + 200, y, ports.index(net) + 1)
    missing = [net for net in ports if net not in tracks and net not in SUPPLIES]
    if missing:
        raise LayoutError(f"ports of {cell} with no track: {', '.join(missing)}")
    summary = (f"{cell}: {len(p_row.devices) + len(n_row.devices)} transistors, "
               f"{levels} tracks, rows shifted {n_row.offset - p_row.offset} columns, "
               f"{(right - left) / 1000:.2f} x {(vdd_y + RAIL // 2) / 1000:.2f} um")
    return drawing, summary


def magic_script(cell, drawing, directory):
    head = ["drc off", f"load {cell} -force"]
    tail = ["select top cell", f"save {directory / cell}.mag",
            f"gds write {directory / cell}.gds",
            "drc style drc(full)", "drc on", "select top cell", "drc check", "drc catchup",
            "set count [drc list count total]",
            "puts \"DRC_COUNT $count\"",
            "foreach {why boxes} [drc listall why] { puts \"DRC_WHY $why [llength $boxes]\" }",
            "quit -noprompt"]
    return "\n".join(head + drawing.lines + tail) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlists", default=str(ROOT / "build" / "xschem"))
    parser.add_argument("--out", default=str(ROOT / "build" / "layout"))
    parser.add_argument("cells", nargs="*", default=list(PLANS))
    arguments = parser.parse_args(argv)
    out = Path(arguments.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    rc = pdk / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    failed = False
    for cell in arguments.cells:
        devices = read_devices(Path(arguments.netlists) / f"{cell}.spice", cell)
        drawing, summary = draw_cell(cell, devices)
        script = out / f"{cell}.tcl"
        for old in (out / f"{cell}.mag", out / f"{cell}.gds"):
            old.unlink(missing_ok=True)
        script.write_text(magic_script(cell, drawing, out))
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)],
                                cwd=out, capture_output=True, text=True)
        (out / f"{cell}.log").write_text(result.stdout + result.stderr)
        count = re.search(r"DRC_COUNT (\d+)", result.stdout)
        if result.returncode != 0 or count is None or not (out / f"{cell}.mag").is_file():
            print(f"{cell}: magic failed, see {out / cell}.log")
            failed = True
            continue
        print(f"{summary}, {count.group(1)} Magic DRC errors")
        for line in result.stdout.splitlines():
            if line.startswith("DRC_WHY"):
                print("  " + line[8:])
        failed |= int(count.group(1)) != 0
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
