"""The logic through the kit's stock OpenROAD flow, with slack at the slow and fast corners."""

import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

from clamod.logic_bench import BenchError, tool

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
SDC = FLOW / "clamod_logic.sdc"
STA_SCRIPT = FLOW / "sta_corner.tcl"
DESIGN = "clamod_logic"

LIBERTY = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
CELL_MODELS = ["primitives.v", "sky130_fd_sc_hd.v"]


class FlowError(BenchError):
    """A step of the flow did not run or left no report, so it has no figure."""


def kit_path(*parts):
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(root, "sky130A", "libs.ref", "sky130_fd_sc_hd", *parts)
    if not path.is_file():
        raise FlowError(f"the kit has no {path}")
    return path


def flow_home():
    home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (home / "Makefile").is_file():
        raise FlowError(f"no OpenROAD flow in {home}")
    return home


def folders(work):
    base = Path("sky130hd", DESIGN, "base")
    return {name: work / name / base for name in ("results", "reports", "logs")}


# Flow

def run_flow(work, cores):
    """Run the stock flow in work from scratch; gives the CPU seconds of its processes."""
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    home = flow_home()
    env = dict(os.environ, CLAMOD_ROOT=str(ROOT), FLOW_HOME=str(home), NUM_CORES=str(cores))
    # yosys-abc hangs where TMPDIR is long
    env["TMPDIR"] = "/tmp"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(work / "flow.log", "w") as log:
        run = subprocess.run([tool("make"), "-f", str(home / "Makefile"), f"DESIGN_CONFIG={CONFIG}"],
                             cwd=work, env=env, stdout=log, stderr=subprocess.STDOUT, check=False)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if run.returncode != 0:
        tail = (work / "flow.log").read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"the flow stopped with exit {run.returncode}:\n" + "\n".join(tail))
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def read_metric(path, key):
    if not path.is_file():
        raise FlowError(f"the flow left no {path.name}")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path.name} is not JSON: {error}") from error
    value = metrics.get(key)
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise FlowError(f"{path.name} has no number under {key}")
    return value


def route_violations(work):
    return int(read_metric(folders(work)["logs"] / "5_2_route.json", "detailedroute__route__drc_errors"))


def cell_figures(work):
    """Gives (cells, tap cells among them, cell area in um2) of the routed logic, fill left out."""
    report = folders(work)["logs"] / "6_report.json"
    return (int(read_metric(report, "finish__design__instance__count__stdcell")),
            int(read_metric(report, "finish__design__instance__count__class:tap_cell")),
            float(read_metric(report, "finish__design__instance__area__stdcell")))


# Sign-off timing, one corner at a time

FIGURE = re.compile(r"^(setup_slack_ns|hold_slack_ns) = (-?\d+(?:\.\d+)?)\s*$", re.MULTILINE)


def parse_slack(text):
    """Gives (setup, hold) in ns from the STA script's output; raises unless each is there once."""
    found = {}
    for name, value in FIGURE.findall(text):
        if name in found:
            raise FlowError(f"the timing report gives {name} twice")
        found[name] = float(value)
    missing = [name for name in ("setup_slack_ns", "hold_slack_ns") if name not in found]
    if missing:
        raise FlowError(f"the timing report gives no {', '.join(missing)}")
    return found["setup_slack_ns"], found["hold_slack_ns"]


def corner_slack(work, corner, sdf=None):
    results = folders(work)["results"]
    netlist, spef = results / "6_final.v", results / "6_final.spef"
    for path in (netlist, spef):
        if not path.is_file():
            raise FlowError(f"the flow left no {path.name}")
    env = dict(os.environ, FLOW_LIBERTY=str(kit_path("lib", LIBERTY[corner])), FLOW_NETLIST=str(netlist),
               FLOW_SPEF=str(spef), FLOW_SDC=str(SDC))
    if sdf is not None:
        env["FLOW_SDF"] = str(sdf)
    run = subprocess.run([tool("sta"), "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)], cwd=work, env=env,
                         capture_output=True, text=True, check=False)
    (work / f"sta_{corner}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise FlowError(f"OpenSTA failed at the {corner} corner:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    if sdf is not None and not sdf.is_file():
        raise FlowError(f"OpenSTA wrote no {sdf.name}")
    return parse_slack(run.stdout)


# Gate-level cold start

SDF_TOP = """`timescale 1ns / 1ps
module clamod_logic_sdf;
    initial $sdf_annotate("{sdf}", clamod_logic);
endmodule
"""

VERILOG_ESCAPED = re.compile(r"\\(\S+)(?=\s)")
SDF_ESCAPED = re.compile(r"(?:[A-Za-z0-9_]|\\.)*\\.(?:[A-Za-z0-9_]|\\.)*")
SDF_TRIPLE = re.compile(r"(-?\d+(?:\.\d+)?)::(-?\d+(?:\.\d+)?)")
PORT_WIRE = re.compile(r"^\s*\(INTERCONNECT (?:[^.\s]+ \S+|\S+ [^.\s]+) .*\n", re.MULTILINE)


def plain(name):
    return re.sub(r"\W", "_", name)


def plain_names(netlist, sdf):
    """The netlist and SDF with every escaped name made plain; raises if two names would meet.

    Icarus splits an SDF path at every dot, escaped or not, so a register such as
    u_mash.code[0]$_DFF_NN0_ would get no delays.
    """
    escaped = set(VERILOG_ESCAPED.findall(netlist))
    words = set(re.findall(r"(?<![\\\w$])[A-Za-z_][\w$]*", VERILOG_ESCAPED.sub(" ", netlist)))
    renamed = {name: plain(name) for name in escaped}
    if len(set(renamed.values())) < len(renamed) or words & set(renamed.values()):
        raise FlowError("plain names for the netlist's escaped names would clash")
    netlist = VERILOG_ESCAPED.sub(lambda match: renamed[match.group(1)], netlist)
    sdf = SDF_ESCAPED.sub(lambda match: plain(match.group(0).replace("\\", "")), sdf)
    # Icarus reports an error on each header triple that OpenSTA writes as min::max
    sdf = SDF_TRIPLE.sub(r"\1:\1:\2", sdf)
    # Icarus finds no net for a wire to a bit of a port bus, and with those entries in place the
    # cold start did not lock, so every wire to a port is dropped. They are the I/O buffers' own
    # wires, of a picosecond or two.
    sdf = PORT_WIRE.sub("", sdf)
    return netlist, sdf


def gate_level_cold_start(work, sdf):
    """The logic bench's cold start on the routed netlist with the slow corner's SDF; gives (passed, reason)."""
    from clamod import logic_cases
    from clamod.cocotb_loop import run_cases
    from clamod.model import nominal_tables

    netlist, delays = plain_names((folders(work)["results"] / "6_final.v").read_text(), sdf.read_text())
    gls = work / "gls"
    gls.mkdir(exist_ok=True)
    (gls / "clamod_logic.v").write_text(netlist)
    (gls / "clamod_logic_slow.sdf").write_text(delays)
    (gls / "clamod_logic_sdf.v").write_text(SDF_TOP.format(sdf=gls / "clamod_logic_slow.sdf"))
    sources = [gls / "clamod_logic.v", *[kit_path("verilog", name) for name in CELL_MODELS],
               gls / "clamod_logic_sdf.v"]
    results, cpu = run_cases(logic_cases.CASE_MODULE, ["cold_start"], nominal_tables(), work_dir=gls,
                             sources=sources, build_args=["-gspecify", "-ginterconnect", "-s", "clamod_logic_sdf"])
    log = (gls / "sim.log").read_text(errors="replace") if (gls / "sim.log").is_file() else ""
    errors = [line for line in log.splitlines() if "SDF ERROR" in line or "Could not find" in line]
    if errors:
        raise FlowError(f"Icarus did not take the whole SDF ({len(errors)} errors, first: {errors[0]})")
    outcome = results.get("cold_start")
    if outcome is None:
        raise FlowError("the gate-level cold start did not run")
    return outcome["passed"], f"{outcome['reason']} ({cpu:.0f} s CPU)"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=None,
                        help="working folder (default $SIGNOFF_DIR, else build/flow)")
    parser.add_argument("--cores", type=int, default=2, help="NUM_CORES of the flow (default 2)")
    parser.add_argument("--no-gls", action="store_true", help="leave out the gate-level cold start")
    parser.add_argument("--reuse", action="store_true",
                        help="time and simulate the routed logic already in the folder, without running the flow")
    arguments = parser.parse_args(argv)
    out = arguments.out or Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow"))
    out = out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    work = out / "orfs"

    try:
        started = time.monotonic()
        cpu = 0.0 if arguments.reuse else run_flow(work, arguments.cores)
        wall = time.monotonic() - started
        violations = route_violations(work)
        cells, taps, area = cell_figures(work)
        sdf = work / "clamod_logic_slow.sdf"
        setup_slow, hold_slow = corner_slack(work, "slow", sdf)
        setup_fast, hold_fast = corner_slack(work, "fast")
        gls = None if arguments.no_gls else gate_level_cold_start(work, sdf)
    except BenchError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    spent = "an earlier run" if arguments.reuse else f"{cpu:.0f} s CPU and {wall:.0f} s wall"
    print(f"flow: {cells} cells ({taps} of them tap cells), {area:.0f} um2 of cells, {spent}", file=sys.stderr)
    print(f"route_violations = {violations}")
    print(f"setup_slack_slow_ns = {setup_slow:.3f}")
    print(f"hold_slack_slow_ns = {hold_slow:.3f}")
    print(f"setup_slack_fast_ns = {setup_fast:.3f}")
    print(f"hold_slack_fast_ns = {hold_fast:.3f}")
    if gls is not None:
        passed, reason = gls
        print(f"gate-level cold start: {'pass' if passed else 'FAIL'}, {reason}", file=sys.stderr)
        if not passed:
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
