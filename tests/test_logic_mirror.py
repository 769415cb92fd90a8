"""clamod_seq, clamod_lms, clamod_lock and clamod_monitor in Icarus against their Python mirrors."""

import random
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from clamod.logic_mirror import (ACQUIRE, BIAS, FLAG_BITS, LOCKED, OFF, SEARCH, TRACK, TRACK_END_LEVEL_BIT,
                                 Lms, Lock, Monitor, Seq, Status, nf_word)
from clamod.mash import nf_words

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
TESTS = ROOT / "tests"


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed, so this check cannot run")
    return path


def compile_testbench(folder, module):
    image = folder / f"tb_{module}.vvp"
    subprocess.run([tool("iverilog"), "-g2012", "-o", str(image), str(TESTS / f"tb_{module}.sv"),
                    str(RTL / f"{module}.sv")], check=True, capture_output=True, text=True)
    return image


@pytest.fixture(scope="module")
def images(tmp_path_factory):
    folder = tmp_path_factory.mktemp("icarus")
    return {module: compile_testbench(folder, module)
            for module in ("clamod_seq", "clamod_lms", "clamod_lock", "clamod_monitor", "clamod_regs")}


def run_testbench(image, lines, folder):
    stimulus = folder / "stimulus.txt"
    result = folder / "result.txt"
    stimulus.write_text("".join(" ".join(str(int(field)) for field in line) + "\n" for line in lines))
    run = subprocess.run([tool("vvp"), "-n", str(image), f"+stimulus={stimulus}", f"+result={result}"],
                         capture_output=True, text=True, check=False)
    assert run.returncode == 0 and "FATAL" not in run.stdout.upper(), run.stdout + run.stderr
    rows = result.read_text().splitlines()
    assert rows[-1] == f"done {len(lines)}", rows[-1:]
    return [[known(field, f"cycle {index}") for field in row.split()]
            for index, row in enumerate(rows[:-1], start=1)]


def known(bits, label):
    if re.fullmatch(r"[01]+", bits) is None:
        raise AssertionError(f"{label}: output {bits} is not a known value")
    return int(bits, 2)


def compare(observed, expected, names):
    assert len(observed) == len(expected)
    for index, (got, want) in enumerate(zip(observed, expected), start=1):
        if tuple(got) != tuple(want):
            detail = ", ".join(f"{name} RTL {g} mirror {w}" for name, g, w in zip(names, got, want) if g != w)
            raise AssertionError(f"cycle {index}: {detail}")


def test_known_rejects_unknown():
    with pytest.raises(AssertionError):
        known("01x0", "test")
    with pytest.raises(AssertionError):
        known("z", "test")


# Sequencer: closed around a band model in Python, replayed open loop in Icarus

class Bands:
    """mon_clk count of a ring whose band b runs at top / step**b, with a random phase."""

    def __init__(self, rng, top_hz, step=1.1):
        self.rng = rng
        self.top_hz = top_hz
        self.step = step
        self.phase = rng.random()
        self.count = rng.randrange(4096)

    def advance(self, band, running):
        if running:
            self.phase += self.top_hz / self.step ** band / 16 / 50e6 * self.rng.uniform(0.999, 1.001)
            whole = int(self.phase)
            self.phase -= whole
            self.count = (self.count + whole) & 0xFFF
        return self.count


def seq_stimulus(seed, cycles, top_hz, events=True):
    rng = random.Random(seed)
    seq = Seq()
    bands = Bands(rng, top_hz)
    nf = nf_word(*nf_words(rng.choice([18.0, 19.3, 20.1, 21.7, 22.0])))
    enable, override, value, reach, locked = 1, 0, 0, 3, 0
    lines, outputs = [], []
    for cycle in range(cycles):
        nf_write = 0
        if events:
            if rng.random() < 0.002:
                enable ^= 1
            if rng.random() < 0.002:
                nf, nf_write = nf_word(*nf_words(rng.uniform(18.0, 22.0))), 1
            if rng.random() < 0.001:
                override, value = rng.randrange(2), rng.randrange(16)
            if rng.random() < 0.001:
                reach = rng.randrange(256)
        if seq.state in (TRACK, LOCKED) and rng.random() < 0.01:
            locked ^= 1
        mon_count = bands.advance(seq.band, seq.bias_en)
        line = (enable, override, value, nf, nf_write, reach, mon_count, locked)
        seq.ref_rise(*line)
        lines.append(line)
        outputs.append((seq.state, seq.band, seq.bias_en, seq.hold, seq.mash_run, seq.tracking,
                        seq.band_fail))
    return lines, outputs


SEQ_NAMES = ["state", "band", "bias_en", "hold", "mash_run", "tracking", "band_fail"]


@pytest.mark.parametrize("seed, top_hz, events", [
    (1, 1.6e9, True), (2, 1.3e9, True), (3, 1.6e9, False),
    (4, 0.8e9, False), (5, 5.0e9, False), (6, 1.1e9, True)])
def test_seq_matches_mirror(images, tmp_path, seed, top_hz, events):
    lines, expected = seq_stimulus(seed, 6000, top_hz, events)
    compare(run_testbench(images["clamod_seq"], lines, tmp_path), expected, SEQ_NAMES)


def cold_start(nf, top_hz, reach=3, step=1.1, seed=0):
    """Run the sequencer mirror from enable to ACQUIRE and return (band, band_fail, cycles)."""
    rng = random.Random(seed)
    seq = Seq()
    bands = Bands(rng, top_hz, step)
    word = nf_word(*nf_words(nf))
    band_fail = 0
    for cycle in range(2000):
        seq.ref_rise(1, 0, 0, word, 0, reach, bands.advance(seq.band, seq.bias_en), 0)
        band_fail |= seq.band_fail
        if seq.state == ACQUIRE:
            return seq.band, band_fail, cycle + 1
    raise AssertionError("no ACQUIRE within 2000 cycles")


@pytest.mark.parametrize("nf", [18.0, 19.0, 20.1, 21.3, 22.0])
@pytest.mark.parametrize("seed", range(4))
def test_search_keeps_the_nearer_band(nf, seed):
    top_hz = 1.6e9
    band, band_fail, cycles = cold_start(nf, top_hz, seed=seed)
    frequencies = [top_hz / 1.1 ** index for index in range(16)]
    target = nf * 50e6
    misses = [abs(frequency - target) for frequency in frequencies]
    # One 6.25 MHz count of the recount either way
    assert misses[band] <= min(misses) + 2 * 6.25e6
    assert not band_fail
    assert cycles == 64 + 4 * 72 + 2 * 136 + 1


@pytest.mark.parametrize("nf, top_hz, band_expected", [(22.0, 1.08e9, 0), (18.0, 0.9e9 * 1.1 ** 15 * 1.02, 15)])
def test_band_fail_at_channel_ends(nf, top_hz, band_expected):
    # The end band misses by about 20 MHz (3.2 counts) and 18 MHz (2.9 counts)
    miss_counts = abs(top_hz / 1.1 ** band_expected - nf * 50e6) / 6.25e6
    assert 2.5 < miss_counts < 3.5
    band, band_fail, _ = cold_start(nf, top_hz, reach=3)
    assert (band, band_fail) == (band_expected, 0)
    band, band_fail, _ = cold_start(nf, top_hz, reach=1)
    assert (band, band_fail) == (band_expected, 1)
    band, band_fail, _ = cold_start(nf, top_hz, reach=0)
    assert (band, band_fail) == (band_expected, 1)


def test_seq_override_and_nf_write():
    seq = Seq()
    word = nf_word(20, 0)
    for _ in range(65):
        seq.ref_rise(1, 1, 11, word, 0, 3, 0, 0)
    assert (seq.state, seq.band, seq.hold) == (SEARCH, 11, 1)
    for _ in range(8):
        seq.ref_rise(1, 1, 11, word, 0, 3, 0, 0)
    assert (seq.state, seq.band, seq.hold, seq.mash_run) == (ACQUIRE, 11, 0, 1)
    for _ in range(128):
        seq.ref_rise(1, 1, 11, word, 0, 3, 0, 0)
    assert seq.state == TRACK and seq.tracking
    seq.ref_rise(1, 1, 5, word, 1, 3, 0, 1)
    assert (seq.state, seq.hold, seq.mash_run, seq.tracking) == (BIAS, 1, 0, 0)
    for _ in range(64):
        seq.ref_rise(1, 1, 5, word, 0, 3, 0, 0)
    assert (seq.state, seq.band) == (SEARCH, 5)
    seq.ref_rise(0, 1, 5, word, 0, 3, 0, 0)
    assert (seq.state, seq.bias_en) == (OFF, 0)


def test_nf_write_restarts_from_bias_in_every_state():
    word = nf_word(20, 0)
    # Cycles from enable into each state with the search overridden: BIAS, SEARCH, ACQUIRE, TRACK
    for cycles, state in ((10, BIAS), (68, SEARCH), (80, ACQUIRE), (210, TRACK), (211, LOCKED)):
        seq = Seq()
        for cycle in range(cycles):
            seq.ref_rise(1, 1, 6, word, 0, 3, 0, int(cycle == cycles - 1 and state == LOCKED))
        assert seq.state == state
        seq.ref_rise(1, 1, 6, nf_word(21, 0), 1, 3, 0, int(state == LOCKED))
        assert (seq.state, seq.timer, seq.hold, seq.mash_run, seq.tracking) == (BIAS, 0, 1, 0, 0), state
        for _ in range(63):
            seq.ref_rise(1, 1, 6, nf_word(21, 0), 0, 3, 0, 0)
        assert seq.state == BIAS
        seq.ref_rise(1, 1, 6, nf_word(21, 0), 0, 3, 0, 0)
        assert seq.state == SEARCH
    # OFF keeps the word and stays off
    seq = Seq()
    seq.ref_rise(0, 0, 0, word, 1, 3, 0, 0)
    assert (seq.state, seq.bias_en) == (OFF, 0)


# LMS

def lms_stimulus(seed, cycles, stuck=3500, read_period=256):
    """Random words, with the early sign stuck high for the first cycles and a monitor read toggle."""
    rng = random.Random(seed)
    lms = Lms()
    run, override, override_gain, request, read = 1, 0, rng.randrange(1 << 16), 0, 0
    early_bias = 1.0
    lines, outputs, wander = [], [], []
    for cycle in range(cycles):
        if cycle >= stuck:
            if rng.random() < 0.001:
                run ^= 1
            if rng.random() < 0.001:
                override ^= 1
            if rng.random() < 0.001:
                early_bias = rng.choice([0.0, 0.2, 0.5, 0.5, 0.8, 1.0])
        if rng.random() < 0.01:
            override_gain = rng.randrange(1 << 16)
        if rng.random() < 0.2:
            request ^= 1
        if rng.random() < 1 / read_period:
            read ^= 1
        residue = rng.randrange(1 << 17)
        line = (int(rng.random() < early_bias), residue, run, override, override_gain, request, read)
        lms.div_rise(*line)
        lines.append(line)
        outputs.append((lms.gain, lms.bleed, lms.cal_fail, lms.snapshot_gain, lms.snapshot_bleed,
                        lms.snapshot_ack))
        wander.append(lms.wander)
    return lines, outputs, wander


LMS_NAMES = ["gain", "bleed", "cal_fail", "snapshot_gain", "snapshot_bleed", "snapshot_ack"]


@pytest.mark.parametrize("seed", [11, 12, 13])
def test_lms_matches_mirror(images, tmp_path, seed):
    lines, expected, wander = lms_stimulus(seed, 12000)
    assert any(output[2] for output in expected), "the stimulus never raises cal_fail"
    assert any(wander), "the stimulus never raises the wander test"
    compare(run_testbench(images["clamod_lms"], lines, tmp_path), expected, LMS_NAMES)


def test_lms_mirror_sees_a_wander_test_without_reversals(tmp_path):
    """The RTL with the wander test armed from the first read must part from the mirror."""
    lms = (RTL / "clamod_lms.sv").read_text()
    line = "    assign armed       = reversals_next == REVERSALS;\n"
    assert lms.count(line) == 1
    planted = tmp_path / "clamod_lms.sv"
    planted.write_text("// Deliberate test bug: the wander test is armed at once.\n"
                       + lms.replace(line, "    assign armed       = 1'b1;\n"))
    image = tmp_path / "tb_clamod_lms.vvp"
    subprocess.run([tool("iverilog"), "-g2012", "-o", str(image), str(TESTS / "tb_clamod_lms.sv"),
                    str(planted)], check=True, capture_output=True, text=True)
    lines, expected, _ = lms_stimulus(11, 12000)
    with pytest.raises(AssertionError, match="cal_fail RTL"):
        compare(run_testbench(image, lines, tmp_path), expected, LMS_NAMES)


# Lock detector

def lock_stimulus(seed, cycles):
    rng = random.Random(seed)
    lock = Lock()
    nf = nf_word(*nf_words(20.1))
    lines, outputs = [], []
    clear = 1
    for cycle in range(cycles):
        if rng.random() < 0.002:
            clear ^= 1
        if rng.random() < 0.001:
            nf = nf_word(*nf_words(rng.uniform(18.0, 22.0)))
        read_done = int(rng.random() < 0.25)
        read_count = (nf >> 11) + rng.choice([0, 0, 0, 1, -1, 2, -2, 3, -3, 8, -8, 9, -9, 20, -300])
        line = (clear, nf, read_done, read_count & 0xFFF)
        lock.ref_rise(*line)
        lines.append(line)
        outputs.append((lock.locked, lock.lock_lost))
    return lines, outputs


def test_lock_matches_mirror(images, tmp_path):
    lines, expected = lock_stimulus(21, 8000)
    assert any(output[0] for output in expected) and any(output[1] for output in expected)
    compare(run_testbench(images["clamod_lock"], lines, tmp_path), expected, ["locked", "lock_lost"])


def test_lock_counts():
    nf = nf_word(20, 0)
    lock = Lock()
    for count in [640, 642, 638, 641]:
        assert not lock.locked
        lock.ref_rise(0, nf, 1, count)
    assert lock.locked
    lock.ref_rise(0, nf, 1, 649)
    lock.ref_rise(0, nf, 1, 640)
    lock.ref_rise(0, nf, 1, 631)
    assert lock.locked and not lock.lock_lost
    lock.ref_rise(0, nf, 1, 631)
    assert not lock.locked and lock.lock_lost
    lock = Lock()
    for count in [640, 643, 640, 640, 640]:
        lock.ref_rise(0, nf, 1, count)
    assert not lock.locked


# Monitor

def monitor_stimulus(seed, cycles, pulses=(1, 2, 3), error_ppm=0):
    rng = random.Random(seed)
    monitor = Monitor()
    nf = nf_word(*nf_words(20.1))
    clear = 1
    lines, outputs = [], []
    for cycle in range(cycles):
        if rng.random() < 0.0005:
            clear ^= 1
        if rng.random() < 0.0003:
            nf = nf_word(*nf_words(rng.uniform(18.0, 22.0)))
        count = rng.choice(pulses)
        line = (int(rng.random() < 0.6), clear, nf, count)
        for _ in range(count):
            monitor.mon_rise()
        monitor.ref_rise(*line[:3])
        lines.append(line)
        outputs.append((monitor.mon_count, monitor.read_done, monitor.read_count, monitor.window_count,
                        monitor.window_target(nf), monitor.sign_balance, monitor.error))
    return lines, outputs


MONITOR_NAMES = ["mon_count", "read_done", "read_count", "window_count", "window_target",
                 "sign_balance", "error"]


def test_monitor_matches_mirror(images, tmp_path):
    lines, expected = monitor_stimulus(31, 12000)
    assert any(output[6] for output in expected) and any(output[1] for output in expected)
    compare(run_testbench(images["clamod_monitor"], lines, tmp_path), expected, MONITOR_NAMES)


def run_monitor(mon_hz, nf, cycles, clear_cycles=3):
    """Flag times of the monitor mirror with mon_clk at mon_hz, clear for the first cycles."""
    monitor = Monitor()
    word = nf_word(*nf_words(nf))
    phase, flags = 0.0, []
    for cycle in range(cycles):
        phase += mon_hz / 50e6
        while phase >= 1:
            phase -= 1
            monitor.mon_rise()
        monitor.ref_rise(cycle % 3 == 0, cycle < clear_cycles, word)
        if monitor.error:
            flags.append(cycle)
    return flags, monitor


def test_monitor_quiet_when_locked_and_flags_half_percent():
    for nf in (18.0, 20.1, 22.0):
        flags, monitor = run_monitor(nf * 50e6 / 16, nf, 6000)
        assert flags == []
        assert abs(monitor.window_count - nf * 128) <= 1
        # One early in three over 2048 cycles
        balance = monitor.sign_balance - (1 << 16 if monitor.sign_balance >> 15 else 0)
        assert -684 <= balance <= -681
    # 0.5% at N.F = 18 shows about 11.5 counts in a whole window
    flags, monitor = run_monitor(18.0 * 1.005 * 50e6 / 16, 18.0, 6000)
    assert flags and flags[0] == 3 + 4 * 512 - 1


# Status flags of the register block

TRACK_END_FLAG = 1 << FLAG_BITS["track_end"]
TRACK_END_LEVEL = 1 << TRACK_END_LEVEL_BIT


def random_write(rng):
    """(address, data) of an APB write: clears, control, N.F in and out of range, protected and bad addresses."""
    kind = rng.random()
    if kind < 0.35:
        return 0x08, rng.choice([0xFFFFFFFF, 0x8FE, 0x800, 0xFE, 1 << rng.randrange(32), rng.randrange(1 << 32)])
    if kind < 0.55:
        return 0x00, rng.randrange(1 << 10)
    if kind < 0.75:
        nint = rng.choice([17, 18, 20, 21, 22, 23, 31])
        return 0x04, nint << 16 | rng.choice([0, 0, 1, rng.randrange(1 << 16)])
    return rng.choice([0x10, 0x18, 0x1C, 0x0C, 0x14, 0x30, 0xFC, 0x06]), rng.randrange(1 << 32)


def status_stimulus(seed, cycles):
    """Random flag inputs, states and writes, with track_end as levels and one-cycle glitches."""
    rng = random.Random(seed)
    status = Status()
    state, locked, cal_fail, track_end = OFF, 0, 0, 0
    lines, outputs = [], []
    for cycle in range(cycles):
        if rng.random() < 0.01:
            state = rng.randrange(8)
        if state in (TRACK, LOCKED) and rng.random() < 0.02:
            locked ^= 1
        if rng.random() < 0.003:
            cal_fail ^= 1
        if rng.random() < 0.02:
            track_end ^= 1
        glitch = int(rng.random() < 0.005)
        write = int(rng.random() < 0.08)
        address, data = random_write(rng) if write else (rng.randrange(256), rng.randrange(1 << 32))
        line = (write, address, data, state, locked, int(rng.random() < 0.002),
                int(rng.random() < 0.002), cal_fail, int(rng.random() < 0.002), track_end ^ glitch)
        _, _, pslverr = status.access(write, address, data)
        status.ref_rise(write, address, data, state, *line[5:])
        lines.append(line)
        outputs.append((int(pslverr), status.word(state, locked), status.irq))
    return lines, outputs


@pytest.mark.parametrize("seed", [41, 42])
def test_status_matches_mirror(images, tmp_path, seed):
    lines, expected = status_stimulus(seed, 12000)
    words = [output[1] for output in expected]
    assert any(word & TRACK_END_FLAG for word in words) and any(word & TRACK_END_LEVEL for word in words)
    assert any(output[0] for output in expected) and any(output[2] for output in expected)
    compare(run_testbench(images["clamod_regs"], lines, tmp_path), expected, ["pslverr", "status", "irq"])


def run_status(track_end, states, clears=()):
    """STATUS words of the mirror with track_end held, one state a cycle, STATUS cleared at the given cycles."""
    status = Status()
    status.ref_rise(1, 0x00, 1 << 8, OFF)
    words = []
    for cycle, state in enumerate(states):
        clear = cycle in clears
        status.ref_rise(int(clear), 0x08, TRACK_END_FLAG, state, track_end=track_end)
        words.append((status.word(state, 0), status.irq))
    return words


def test_track_end_masked_while_hold_parks_it():
    states = [OFF] * 8 + [BIAS] * 64 + [SEARCH] * 100
    assert run_status(1, states) == [(state << 8, 0) for state in states]


def test_track_end_sets_after_two_flops_and_raises_irq():
    # The synchroniser already holds the level when hold drops, so the flag sets on the first edge
    words = run_status(1, [SEARCH] * 4 + [ACQUIRE] * 3)
    assert words[3] == (SEARCH << 8, 0)
    assert words[4] == (ACQUIRE << 8 | TRACK_END_LEVEL | TRACK_END_FLAG, 0)
    assert words[5][1] == 1
    # From a low synchroniser the level needs two edges and the flag a third
    words = run_status(1, [TRACK] * 5, clears=(2, 3, 4))
    assert words[0] == (TRACK << 8, 0)
    assert words[1] == (TRACK << 8 | TRACK_END_LEVEL, 0)
    # Set wins over the clear while the level stays high
    assert words[2] == (TRACK << 8 | TRACK_END_LEVEL | TRACK_END_FLAG, 0)
    assert words[3] == words[4] == (TRACK << 8 | TRACK_END_LEVEL | TRACK_END_FLAG, 1)


def test_track_end_clears_on_a_write_of_one_once_low():
    status = Status()
    for _ in range(4):
        status.ref_rise(0, 0, 0, LOCKED, track_end=1)
    assert status.word(LOCKED, 1) == LOCKED << 8 | 1 | TRACK_END_LEVEL | TRACK_END_FLAG
    for _ in range(3):
        status.ref_rise(0, 0, 0, LOCKED, track_end=0)
    assert status.word(LOCKED, 1) == LOCKED << 8 | 1 | TRACK_END_FLAG
    status.ref_rise(1, 0x08, 0xFE, LOCKED)
    assert status.word(LOCKED, 1) == LOCKED << 8 | 1 | TRACK_END_FLAG
    status.ref_rise(1, 0x08, TRACK_END_FLAG, LOCKED)
    assert status.word(LOCKED, 1) == LOCKED << 8 | 1


def test_status_mirror_sees_an_ungated_track_end(tmp_path):
    regs = (RTL / "clamod_regs.sv").read_text()
    gate = "assign track_end_live = track_end_sync && tracking_free;"
    assert regs.count(gate) == 1
    planted = tmp_path / "clamod_regs.sv"
    planted.write_text("// Deliberate test bug: track_end counts while hold is on.\n"
                       + regs.replace(gate, "assign track_end_live = track_end_sync;"))
    image = tmp_path / "tb_clamod_regs.vvp"
    subprocess.run([tool("iverilog"), "-g2012", "-o", str(image), str(TESTS / "tb_clamod_regs.sv"),
                    str(planted)], check=True, capture_output=True, text=True)
    lines, expected = status_stimulus(41, 12000)
    with pytest.raises(AssertionError, match="status RTL"):
        compare(run_testbench(image, lines, tmp_path), expected, ["pslverr", "status", "irq"])


# reset tables that the benches take from the mirror

def sv_nibbles(literal):
    """Values of a 64-bit SystemVerilog parameter of sixteen 4-bit fields, field 0 (least significant) first."""
    text = literal.replace(" ", "").replace("_", "")
    repeated = re.fullmatch(r"\{(\d+)\{4'd(\d+)\}\}", text)
    if repeated:
        return [int(repeated.group(2))] * int(repeated.group(1))
    joined = re.fullmatch(r"\{((?:4'd\d+,)*4'd\d+)\}", text)
    if joined:
        return [int(field[3:]) for field in joined.group(1).split(",")][::-1]
    hexadecimal = re.fullmatch(r"64'h([0-9a-fA-F]{16})", text)
    if hexadecimal:
        return [int(digit, 16) for digit in hexadecimal.group(1)][::-1]
    raise ValueError(f"cannot read {literal!r}")


def test_sv_nibbles_reads_each_form():
    assert sv_nibbles("{16{4'd3}}") == [3] * 16
    assert sv_nibbles("{" + ", ".join(f"4'd{value}" for value in range(15, -1, -1)) + "}") == list(range(16))
    assert sv_nibbles("64'h0123_4567_89ab_cdef") == list(range(15, -1, -1))
    with pytest.raises(ValueError):
        sv_nibbles("{15{4'd3}} garbled")


@pytest.mark.parametrize("module", ["clamod_logic", "clamod_regs"])
def test_reset_tables_match_the_rtl(module):
    from clamod import logic_mirror
    text = (RTL / f"{module}.sv").read_text()
    icode = re.search(r"parameter\s+logic\s+\[63:0\]\s+ICODE_RESET\s*=\s*([^,\n]+?)\s*,\s*\n", text)
    reach = re.search(r"parameter\s+logic\s+\[7:0\]\s+REACH_RESET\s*=\s*8'd(\d+)", text)
    assert icode and reach, f"{module} has no ICODE_RESET or REACH_RESET parameter"
    assert sv_nibbles(icode.group(1)) == list(logic_mirror.ICODE_RESET)
    assert int(reach.group(1)) == logic_mirror.REACH_RESET
