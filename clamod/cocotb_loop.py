"""The logic in Icarus with its loops closed around the edge model, under cocotb."""

import dataclasses
import heapq
import importlib
import itertools
import json
import math
import os
import queue
import resource
import sys
import threading
import time
import traceback
from pathlib import Path

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import Event, FallingEdge, First, Lock, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_steps
from cocotb_tools.runner import get_runner

from clamod.model import BlockTables, LoopModel, REFERENCE_FREQUENCY

ROOT = Path(__file__).absolute().parent.parent
TOP = "clamod_logic"
TEST_MODULE = "loop_tests"
TEST_CASE = "loop_job"
JOB_VARIABLE = "CLAMOD_LOOP_JOB"
APB_SETTLE = 5

REFERENCE_PERIOD = 1 / REFERENCE_FREQUENCY
EARLY_SETTLE = 0.3e-9
RESET_TIME = 50e-9

# Register map
CTRL = 0x00
NF = 0x04
STATUS = 0x08
BAND = 0x0C
GAIN = 0x10
BLEED = 0x14
REACH = 0x18
ICODE_LO = 0x1C
ICODE_HI = 0x20
MON_COUNT = 0x24
MON_TARGET = 0x28
SIGN_BALANCE = 0x2C

ENABLE = 1 << 0
BAND_OVERRIDE = 1 << 1
LMS_ENABLE = 1 << 6
GAIN_OVERRIDE = 1 << 7
IRQ_ENABLE = 1 << 8

LOCKED_BIT = 1 << 0
LOCK_LOST = 1 << 1
BAND_FAIL = 1 << 2
CAL_FAIL = 1 << 3
MONITOR_ERROR = 1 << 4
BAD_NF = 1 << 5
BAD_BAND = 1 << 6
TRACK_END = 1 << 11
TRACK_END_LEVEL = 1 << 12
STICKY_FLAGS = 0x87E

OFF, BIAS, SEARCH, ACQUIRE, TRACK, LOCKED = range(6)
STATE_NAMES = ("OFF", "BIAS", "SEARCH", "ACQUIRE", "TRACK", "LOCKED")


class HarnessError(RuntimeError):
    pass


class CaseFailure(Exception):
    """A case that ended early on a missed expectation; the message is its reason."""


def nf_word(nf):
    """NF register word of N.F, fraction rounded to 16 bits (no range check)."""
    return round(nf * (1 << 16)) & 0x1FFFFF


def state_of(status):
    return (status >> 8) & 0x7


def ctrl_word(enable=True, band_override=False, band_value=0, lms_enable=True,
              gain_override=False, irq_enable=False):
    return (ENABLE * enable | BAND_OVERRIDE * band_override | (band_value & 0xF) << 2
            | LMS_ENABLE * lms_enable | GAIN_OVERRIDE * gain_override | IRQ_ENABLE * irq_enable)


def scaled_tables(tables, scale):
    """The same blocks with every tuning curve multiplied by scale."""
    curves = [[frequency * scale for frequency in curve] for curve in tables.vco_freq]
    return dataclasses.replace(tables, vco_freq=curves,
                               source=f"{tables.source}, tuning curves x {scale:.6g}")


# Model with the divider word and DTC code taken from the logic

REFERENCE_EDGE, DIVIDER_EDGE, CYCLE_END, FAILED = range(4)
GO, STOP = "go", "stop"


class _Stopped(Exception):
    pass


class LogicWords:
    """Stands in for the model's MASH mirror: the words are the logic's own."""

    def __init__(self, modulus):
        self.modulus = modulus
        self.code = 0
        self.residue = None
        self.gain = 0
        self.nint = 0
        self.frac = 0

    def reset(self):
        pass

    def div_rise(self):
        pass

    def div_fall(self):
        pass

    def dtc_fall(self):
        pass


class RtlLoop(LoopModel):
    """LoopModel whose divider modulus, DTC code and bleed come from the logic.

    step() runs in its own thread and stops at every reference edge and
    divider edge until the bench has brought the logic to that time: sync()
    hands (kind, time) over and waits for the answer, which is None at a
    reference edge and (p, code, bleed) at a divider edge. The band, icode,
    hold and vco_enabled registers are written in between, from the logic's
    outputs just after the reference edge.

    frequency_error makes the divider count that much more than 16 + p VCO
    cycles, with every tuning curve scaled alike, so the loop stays as it was
    while the output frequency (and mon_clk) moves by that fraction.
    tuning_scale multiplies the tuning curves alone, a frequency kick that the
    loop must take out. vtrack_preset moves the tracking voltage and scales
    the tuning curves by the inverse of its factor, so the ring stands where
    it was, as after a drift that the tracking path has already taken up.
    Each takes effect at the next divider edge, whose reference cycle is kept
    in change_cycle.
    """

    def __init__(self, tables, nf, band=8, icode=4, vctrl=0.0, hold=True, vco_enabled=False, **options):
        super().__init__(tables, nf, band, icode, vctrl=vctrl, hold=hold, vco_enabled=vco_enabled,
                         mash_enabled=False, **options)
        self.mash = LogicWords(self.mash.modulus)
        self.base_tables = tables
        self.frequency_error = 0.0
        self.tuning_scale = 1.0
        self.vtrack_preset = None
        self._track_compensation = 1.0
        self._in_use = (0.0, 1.0, 1.0)
        self.change_cycle = None
        self.sync = None
        self.mon_edges = []
        self.divider_pulses = []
        self._mon_list = []
        self._mon_taken = 0

    def _take_mon_edges(self):
        if len(self._mon_list) > self._mon_taken:
            self.mon_edges.extend(self._mon_list[self._mon_taken:])
            self._mon_taken = len(self._mon_list)

    def _advance(self, stop, mon_edges):
        self._mon_list, self._mon_taken = mon_edges, len(mon_edges)
        moved = super()._advance(stop, mon_edges)
        self._take_mon_edges()
        return moved

    def _take_registers(self):
        self._take_mon_edges()
        self.sync(REFERENCE_EDGE, self.time)
        super()._take_registers()

    def _divider_edge(self):
        self._take_mon_edges()
        p, code, bleed = self.sync(DIVIDER_EDGE, self.time)
        if self.vtrack_preset is not None:
            factor = self.base_tables.track_factor
            self._track_compensation *= factor(self.vtrack) / factor(self.vtrack_preset)
            self.vtrack = self.vtrack_preset
            self.vtrack_preset = None
        wanted = (self.frequency_error, self.tuning_scale, self._track_compensation)
        if wanted != self._in_use:
            self._in_use = wanted
            scale = (1 + self.frequency_error) * self.tuning_scale * self._track_compensation
            self.tables = scaled_tables(self.base_tables, scale) if scale != 1 else self.base_tables
            self.change_cycle = self.cycle
        self.mash.code = code
        self.mash.modulus = (16 + p) * (1 + self._in_use[0])
        self.bleed = bleed
        super()._divider_edge()
        fb = self._arrivals[-1]
        self.divider_pulses.append((self.time + self.tables.retime_delay, fb.time, fb.fall - fb.time))

    def early_at(self, ref_time):
        """BB flop output for the reference edge at ref_time: fb high when it samples."""
        sample = ref_time + self.tables.bb_offset
        edges = list(self._fb_history) + list(self._arrivals)
        return any(edge.time <= sample < edge.fall for edge in edges)


# APB3 master on ref_clk

class Apb:
    def __init__(self, dut, stopped=None):
        self.dut = dut
        self._lock = Lock()
        self.stopped = stopped

    async def _edge(self, trigger):
        """Wait for a ref_clk edge; the bench sets stopped when the loop that drives ref_clk ends."""
        if self.stopped is None:
            await trigger
            return
        await First(trigger, self.stopped.wait())
        if self.stopped.is_set():
            raise HarnessError("ref_clk stopped during an APB transfer")

    def idle(self):
        dut = self.dut
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0

    async def transfer(self, address, write, data=0):
        """One transfer with setup and access phases; returns (prdata, pslverr)."""
        dut = self.dut
        async with self._lock:
            await self._edge(FallingEdge(dut.ref_clk))
            dut.psel.value = 1
            dut.penable.value = 0
            dut.pwrite.value = int(write)
            dut.paddr.value = address
            dut.pwdata.value = data & 0xFFFFFFFF
            await self._edge(FallingEdge(dut.ref_clk))
            dut.penable.value = 1

            # The slave decides on the values ahead of the rising edge that ends the access. They
            # are read halfway to that edge, so that a netlist with the slow corner's delays has
            # settled, and nothing but penable has moved since the last rising edge.
            await Timer(APB_SETTLE, "ns")
            await ReadOnly()
            ready = _word(dut.pready, "pready")
            if not ready:
                raise HarnessError("pready is low; the bench expects no wait states")
            error = _word(dut.pslverr, "pslverr")
            read = _word(dut.prdata, "prdata") if not write else 0
            await self._edge(RisingEdge(dut.ref_clk))
            await self._edge(FallingEdge(dut.ref_clk))
            self.idle()
        return read, bool(error)

    async def write(self, address, data):
        """Write; True when the slave answered with pslverr."""
        return (await self.transfer(address, True, data))[1]

    async def read(self, address):
        read, error = await self.transfer(address, False)
        if error:
            raise HarnessError(f"pslverr on a read of 0x{address:02X}")
        return read


def _word(handle, name):
    value = handle.value
    if not value.is_resolvable:
        raise HarnessError(f"{name} is unknown ({value})")
    return int(value)


# The harness

@dataclasses.dataclass
class CycleState:
    cycle: int
    time: float
    vco_cycles: float
    vctrl: float
    band: int
    hold: bool
    early: bool
    locked: bool
    irq: bool
    track_end: bool


class LoopBench:
    """clamod_logic with the model around it, one run from reset.

    The logic's outputs band, hold, bias_en, icode, bleed, p and code set the
    model, and the model's edges drive ref_clk, div_clk, dtc_clk, mon_clk and
    early at their times. track_end follows the model's tracking path, taken
    at each reference edge. Cases talk to the logic through apb and wait on
    reference cycles with cycles().
    """

    def __init__(self, dut, tables, nf=20.0, vctrl=0.0, **model_options):
        self.dut = dut
        self.apb = Apb(dut)
        self.model = RtlLoop(tables, nf, vctrl=vctrl, **model_options)
        self.early_stuck = None
        self.early_random = None
        self.history = []
        self.enable_cycle = None
        self._task = None
        self._running = False
        self._offset = 0
        self._pending = []
        self._order = itertools.count()
        self._early = False
        self._locked = False
        self._irq = False
        self._track_end = False
        self._in_read_only = False
        self._to_model = queue.SimpleQueue()
        self._to_bench = queue.SimpleQueue()
        self._thread = None
        self._failed = None
        self.error = None

    async def __aenter__(self):
        await self.start()
        return self

    async def __aexit__(self, *exception):
        await self.stop()

    # Time in simulator steps

    def _steps(self, seconds):
        return self._offset + round(seconds * self._steps_per_second)

    async def start(self):
        dut = self.dut
        self._steps_per_second = get_sim_steps(1, "sec")
        for name in ("ref_clk", "div_clk", "dtc_clk", "mon_clk", "early", "track_end"):
            getattr(dut, name).value = 0
        self.apb.idle()
        dut.rst_n.value = 0
        await Timer(RESET_TIME, "sec", round_mode="round")
        dut.rst_n.value = 1
        await Timer(RESET_TIME, "sec", round_mode="round")
        self._offset = get_sim_time("step")
        self._failed = Event()
        self.apb.stopped = self._failed
        self._running = True
        self._task = cocotb.start_soon(self._run())

    async def stop(self):
        self._running = False
        if self._task is not None and not self._task.done():
            self._task.cancel()
        self._task = None
        self._to_model.put(STOP)
        if self._thread is not None:
            self._thread.join()
            self._thread = None
        await Timer(1, "ns")

    # Stimulus

    def _schedule(self, seconds, name, value):
        heapq.heappush(self._pending, (self._steps(seconds), next(self._order), name, value))

    def _take_model_edges(self):
        model = self.model
        if model.mon_edges:
            frequency = model._vco_frequency(model.v2)
            half = 8 / frequency if frequency > 0 else 4e-9
            for mon_time in model.mon_edges:
                self._schedule(mon_time, "mon_clk", 1)
                self._schedule(mon_time + half, "mon_clk", 0)
            model.mon_edges.clear()
        for rise, fb, width in model.divider_pulses:
            self._schedule(rise, "div_clk", 1)
            self._schedule(rise + width, "div_clk", 0)
            self._schedule(fb, "dtc_clk", 1)
            self._schedule(fb + width, "dtc_clk", 0)
        model.divider_pulses.clear()

    async def _advance_to(self, seconds):
        """Apply every pending drive up to seconds, then stand at seconds."""
        self._take_model_edges()
        target = self._steps(seconds)
        pending = self._pending
        while True:
            now = get_sim_time("step")
            step_to = min(pending[0][0], target) if pending else target
            if step_to > now:
                await Timer(step_to - now, "step")
                self._in_read_only = False
            elif self._in_read_only:
                # Nothing may be written in the read-only phase, so the drive slips one step
                await Timer(1, "step")
                self._in_read_only = False
            now = get_sim_time("step")
            while pending and pending[0][0] <= now:
                _, _, name, value = heapq.heappop(pending)
                getattr(self.dut, name).value = value
            if now >= target:
                return

    # The model thread and its handoff

    def _sync(self, kind, when):
        self._to_bench.put((kind, when))
        reply = self._to_model.get()
        if reply is STOP:
            raise _Stopped()
        return reply

    def _model_thread(self):
        try:
            while self._to_model.get() is GO:
                self.model.step()
                self._to_bench.put((CYCLE_END, self.model.time))
        except _Stopped:
            pass
        except BaseException as error:
            self._to_bench.put((FAILED, f"{type(error).__name__}: {error}\n{traceback.format_exc()}"))

    async def _run(self):
        dut = self.dut
        model = self.model
        model.sync = self._sync
        self._thread = threading.Thread(target=self._model_thread, daemon=True)
        self._thread.start()
        self._to_model.put(GO)
        try:
            while self._running:
                kind, value = self._to_bench.get()
                if kind == FAILED:
                    raise HarnessError(f"the model stopped: {value}")
                if kind == CYCLE_END:
                    record = model.last
                    self.history.append(CycleState(record.cycle, model.time, model.vco_cycles,
                                                   record.vctrl, model._band, model._hold, self._early,
                                                   self._locked, self._irq, self._track_end))
                    await self._advance_to(value)
                    self._to_model.put(GO)
                    continue

                await self._advance_to(value)
                if kind == DIVIDER_EDGE:
                    words = (_word(dut.p, "p"), _word(dut.code, "code"), _word(dut.bleed, "bleed"))
                    self._to_model.put(words)
                    continue

                if self.early_random is not None:
                    early = self.early_random.random() < 0.5
                elif self.early_stuck is not None:
                    early = self.early_stuck
                else:
                    early = model.early_at(value)
                track_end = bool(model.track_end)
                dut.ref_clk.value = 1
                self._schedule(value + EARLY_SETTLE, "early", int(early))
                self._schedule(value + EARLY_SETTLE, "track_end", int(track_end))
                self._schedule(value + REFERENCE_PERIOD / 2, "ref_clk", 0)
                await ReadOnly()
                self._in_read_only = True
                model.band = _word(dut.band, "band")
                model.icode = _word(dut.icode, "icode")
                model.hold = bool(_word(dut.hold, "hold"))
                model.vco_enabled = bool(_word(dut.bias_en, "bias_en"))
                self._early = bool(early)
                self._track_end = track_end
                self._locked = bool(_word(dut.locked, "locked"))
                self._irq = bool(_word(dut.irq, "irq"))
                self._to_model.put(None)
        except Exception as error:
            self.error = f"{type(error).__name__}: {error}"
            dut._log.error(traceback.format_exc())
        finally:
            self._running = False
            self._to_model.put(STOP)
            self._failed.set()

    # Waiting

    async def cycles(self, count):
        """Wait for count reference edges, or fail at once if the loop has stopped."""
        for _ in range(count):
            self.check()
            await First(RisingEdge(self.dut.ref_clk), self._failed.wait())
        self.check()

    def check(self):
        if self.error:
            raise HarnessError(f"the loop stopped: {self.error}")

    @property
    def cycle(self):
        return self.model.cycle

    async def status(self):
        return await self.apb.read(STATUS)

    async def wait_state(self, states, limit):
        """Poll STATUS until its state is one of states; gives (status, cycles) or (status, None)."""
        states = (states,) if isinstance(states, int) else tuple(states)
        started = self.cycle
        while True:
            status = await self.status()
            if state_of(status) in states:
                return status, self.cycle - started
            if self.cycle - started >= limit:
                return status, None
            await self.cycles(16)

    async def enable(self, nf=None, **control):
        if nf is not None:
            if await self.apb.write(NF, nf_word(nf)):
                raise HarnessError(f"N.F = {nf} was refused before enable")
        self.enable_cycle = self.cycle
        if await self.apb.write(CTRL, ctrl_word(**control)):
            raise HarnessError("the enable write was refused")

    async def clear_flags(self, flags=STICKY_FLAGS):
        await self.apb.write(STATUS, flags)

    # Frequency

    def frequency(self, first, last):
        return mean_frequency(self.history, first, last)

    def settle_cycle(self, target, tolerance, average, since):
        return settle_cycle(self.history, target, tolerance, average, since)


def mean_frequency(history, first, last):
    """Mean VCO frequency from the end of reference cycle first to the end of last."""
    start, end = history[first], history[last]
    if end.time <= start.time:
        return math.nan
    return (end.vco_cycles - start.vco_cycles) / (end.time - start.time)


def settle_cycle(history, target, tolerance, average, since):
    """First cycle from which the mean over every later average cycles stays within tolerance of target.

    None when the last such mean is still outside, or the history holds no whole average after since.
    """
    last_outside = None
    if len(history) <= since + average:
        return None
    for index in range(since + average, len(history)):
        frequency = mean_frequency(history, index - average, index)
        if not abs(frequency / target - 1) <= tolerance:
            last_outside = index
    if last_outside is None:
        return since + average
    return last_outside + 1 if last_outside + 1 < len(history) else None


# In the simulator: one job of named cases

async def run_job(dut):
    """Run the cases that the job file names, each on a logic fresh from reset."""
    job = json.loads(Path(os.environ[JOB_VARIABLE]).read_text())
    module = importlib.import_module(job["module"])
    tables = BlockTables.from_json(job["tables"]) if job.get("tables") else None
    results_path = Path(job["results"])
    results = {}
    for name in job["cases"]:
        started = time.process_time()
        function = getattr(module, name)
        try:
            outcome = await function(dut, tables)
        except CaseFailure as failure:
            outcome = {"passed": False, "reason": str(failure)}
        except Exception as error:
            dut._log.error(traceback.format_exc())
            outcome = {"passed": False, "reason": f"{type(error).__name__}: {error}"}
        if isinstance(outcome, tuple):
            outcome = {"passed": bool(outcome[0]), "reason": str(outcome[1])}
        outcome["cpu_s"] = round(time.process_time() - started, 2)
        results[name] = outcome
        results_path.write_text(json.dumps(results, indent=1))


# Outside the simulator: build and run

def rtl_sources(rtl_dir):
    sources = sorted(Path(rtl_dir).glob("clamod_*.sv"))
    if not any(source.name == f"{TOP}.sv" for source in sources):
        raise HarnessError(f"{rtl_dir} holds no {TOP}.sv")
    return sources


def build(rtl_dir, work_dir, sources=None, build_args=()):
    runner = get_runner("icarus")
    runner.build(sources=sources or rtl_sources(rtl_dir), hdl_toplevel=TOP, build_dir=Path(work_dir) / "sim_build",
                 timescale=("1ns", "1ps"), build_args=["-g2012", *build_args], always=True,
                 log_file=Path(work_dir) / "build.log")
    return runner


def run_cases(module, cases, tables=None, rtl_dir=None, work_dir=None, sources=None, build_args=()):
    """Build the logic and run the named cases of module in one Icarus run.

    sources and build_args replace the RTL by another view of clamod_logic,
    such as the routed netlist with its cell models.

    Gives (results, cpu_seconds): a dict by case name of {"passed", "reason", ...}
    for every case that ran, and the CPU time of the build and the simulation.
    """
    rtl_dir = Path(rtl_dir or ROOT / "rtl").resolve()
    default_work = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else ROOT / "build"
    work_dir = Path(work_dir or default_work / "cocotb_loop").resolve()
    work_dir.mkdir(parents=True, exist_ok=True)
    results_path = work_dir / "results.json"
    if results_path.exists():
        results_path.unlink()
    job_path = work_dir / "job.json"
    job_path.write_text(json.dumps({
        "module": module, "cases": list(cases), "results": str(results_path),
        "tables": tables.to_json() if tables is not None else None}))

    tests_dir = str(ROOT / "tests" / "cocotb")
    for path in (tests_dir, str(ROOT)):
        if path not in sys.path:
            sys.path.insert(0, path)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    runner = build(rtl_dir, work_dir, sources, build_args)
    runner.test(test_module=TEST_MODULE, hdl_toplevel=TOP, testcase=TEST_CASE,
                build_dir=work_dir / "sim_build", test_dir=work_dir,
                results_xml=str(work_dir / "results.xml"),
                extra_env={JOB_VARIABLE: str(job_path)}, log_file=work_dir / "sim.log")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    results = json.loads(results_path.read_text()) if results_path.exists() else {}
    return results, cpu
