"""Logic bench: clamod_logic in Icarus."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
TESTS = ROOT / "tests"

LOGIC_SOURCES = ["clamod_logic.sv", "clamod_regs.sv", "clamod_seq.sv", "clamod_monitor.sv",
                 "clamod_lock.sv", "clamod_lms.sv", "clamod_mash.sv"]
RESET_TESTBENCH = "tb_clamod_logic_reset.sv"
RESET_CHECKS = ["inputs_0_in_reset", "inputs_0_after_reset", "inputs_1_in_reset", "inputs_1_after_reset",
                "status_read"]
RELEASE_CHECKS = ["inputs_0_after_reset", "inputs_1_after_reset"]
RELEASE_DOMAINS = ["ref_clk (last module)", "ref_clk (first module)", "div_clk", "mon_clk"]
SYNCHRONISER_EDGES = 2


class BenchError(RuntimeError):
    """A part of the bench could not run, so it has no figure."""


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not installed")
    return path


def compile_logic(out, testbench, rtl=RTL, tests=TESTS):
    sources = [tests / testbench] + [rtl / name for name in LOGIC_SOURCES]
    missing = [str(source) for source in sources if not source.is_file()]
    if missing:
        raise BenchError(f"missing sources: {', '.join(missing)}")
    image = out.resolve() / (Path(testbench).stem + ".vvp")
    run = subprocess.run([tool("iverilog"), "-g2012", "-o", str(image), *map(str, sources)],
                         capture_output=True, text=True, check=False)
    (out / (image.stem + ".compile.log")).write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed on {testbench}:\n{run.stderr}")
    return image


def run_image(out, image):
    run = subprocess.run([tool("vvp"), "-n", str(image)], cwd=out, capture_output=True, text=True,
                         check=False)
    (out / (image.stem + ".log")).write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp failed on {image.name}:\n{run.stderr}")
    return run.stdout


def parse_reset(text):
    """Return the sorted names of outputs that were X or Z at any check."""
    checked = re.findall(r"^checked (\S+)\s*$", text, re.MULTILINE)
    if checked != RESET_CHECKS:
        raise BenchError(f"reset test ran checks {checked}, expected {RESET_CHECKS}")
    return sorted(set(re.findall(r"^unknown \S+ (\S+) \S+\s*$", text, re.MULTILINE)))


def parse_release(text):
    """Domains whose reset was not released exactly two of their clock edges after rst_n, as lines."""
    found = re.findall(r"^release (\S+) (\d+) (\d+) (\d+) (\d+)\s*$", text, re.MULTILINE)
    if [label for label, *_ in found] != RELEASE_CHECKS:
        raise BenchError(f"reset test counted releases at {[label for label, *_ in found]}, "
                         f"expected {RELEASE_CHECKS}")
    return [f"{label}: {domain} released {edges} edges after rst_n"
            for label, *counts in found
            for domain, edges in zip(RELEASE_DOMAINS, map(int, counts)) if edges != SYNCHRONISER_EDGES]


def run_reset(out, rtl=RTL, tests=TESTS):
    """Reset with every input at 0 and then at 1, clocks running; gives (unknown outputs, release misses)."""
    image = compile_logic(out, RESET_TESTBENCH, rtl, tests)
    text = run_image(out, image)
    for line in text.splitlines():
        if line.startswith("unknown "):
            print(line)
    return parse_reset(text), parse_release(text)


def reset_test(out, rtl=RTL, tests=TESTS):
    return run_reset(out, rtl, tests)[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=None,
                        help="working folder (default $SIGNOFF_DIR, else build/logic)")
    parser.add_argument("--rtl", type=Path, default=RTL, help="folder of the logic's SystemVerilog (default rtl/)")
    arguments = parser.parse_args(argv)
    out = arguments.out or Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    out.mkdir(parents=True, exist_ok=True)

    try:
        unknown, release = run_reset(out, rtl=arguments.rtl)
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    print(f"reset_unknown_outputs = {len(unknown)}")
    for line in release:
        print(f"reset_release: FAIL, {line}", file=sys.stderr)
    if not release:
        print("reset_release: pass, every domain released two of its clock edges after rst_n", file=sys.stderr)

    # The cases around the model import cocotb, which only this part needs
    from clamod import logic_cases
    return logic_cases.print_failures(arguments.rtl, out / "cocotb_loop", extra_failures=len(release))


if __name__ == "__main__":
    sys.exit(main())
