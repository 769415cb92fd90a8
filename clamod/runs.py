"""ngspice and Icarus runs of the benches, each ended with its parent."""

import ctypes
import re
import resource
import signal
import subprocess
import sys
import time
from pathlib import Path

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
