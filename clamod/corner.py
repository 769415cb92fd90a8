"""Corner headers and the work folder of a command bench, inside signoff or outside it."""

import os
import re
from pathlib import Path

from clamod.netlist import cell_netlist, drawn_cells, loop_cells
from clamod.runs import BenchError

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
COMBINED = PDK_ROOT / "sky130A/libs.tech/combined"
KIT_LIBRARY = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

CORNERS = {
    "tt": {"vdd": 1.8, "temp": 25, "rescap": "res_typical__cap_typical", "res": "nom", "cap": "nom"},
    "ss": {"vdd": 1.71, "temp": 125, "rescap": "res_high__cap_high", "res": "high", "cap": "high"},
    "ff": {"vdd": 1.89, "temp": -40, "rescap": "res_low__cap_low", "res": "low", "cap": "low"},
}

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
