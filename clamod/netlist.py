"""Netlist reading: subcircuits, the loop's hierarchy scan and the cells that signoff simulates."""

import re
import tomllib
from pathlib import Path

from clamod.runs import BenchError

ROOT = Path(__file__).resolve().parent.parent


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
                # mult= on a kit device is one simulated device of scaled width and is
                # counted once; on a subcircuit of our own the instance must be repeated.
                own = not words[-1].startswith("sky130_fd_pr__")
                if own and any(value not in ("1", "1.0") for value in multipliers):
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
