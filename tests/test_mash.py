"""clamod_mash: Python mirror, ideal edge model, Icarus and ngspice d_cosim."""

import random
import re
import shutil
import subprocess
from fractions import Fraction
from pathlib import Path

import pytest

from clamod.mash import FRAC_BITS, Mash, nf_words

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "clamod_mash.sv"
COSIM = ROOT / "rtl" / "clamod_mash_cosim.v"
TESTBENCH = ROOT / "tests" / "tb_clamod_mash.sv"
SMOKE_DECK = ROOT / "tests" / "cases" / "cosim_smoke.sp"

CHANNELS = [20.1, 18 + 1 / 64, 21.9999, 20.0]
FRACTIONAL = CHANNELS[:3]


def exact_nf(nint, frac):
    return nint + frac / (1 << FRAC_BITS)


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed, so this check cannot run")
    return path


# Mirror basics

def test_words_are_checked():
    with pytest.raises(ValueError):
        Mash(17, 0, 256)
    with pytest.raises(ValueError):
        Mash(23, 0, 256)
    with pytest.raises(ValueError):
        Mash(20, 1 << 16, 256)
    with pytest.raises(ValueError):
        Mash(20, 0, -1)
    with pytest.raises(TypeError):
        Mash(20, 0.5, 256)
    with pytest.raises(TypeError):
        Mash(None, 0, 256)
    mash = Mash(20, 0, 256)
    with pytest.raises(ValueError):
        mash.gain = 1 << 16
    with pytest.raises(TypeError):
        nf_words("20.1")
    with pytest.raises(ValueError):
        nf_words(22.5)


def test_nf_words():
    assert nf_words(20.1) == (20, 6554)
    assert nf_words(18 + 1 / 64) == (18, 1024)
    assert nf_words(21.9999) == (21, 65529)
    assert nf_words(22.0) == (22, 0)


def test_reset_outputs():
    for nint in range(18, 23):
        mash = Mash(nint, 12345, 30000)
        assert (mash.p, mash.code) == (nint - 16, 0)


@pytest.mark.parametrize("nf", CHANNELS + [18.0, 22.0, 21.5, 18.5])
def test_modulus_range_and_mean(nf):
    nint, frac = nf_words(nf)
    mash = Mash(nint, frac, 0)
    # The first word is the reset value, then one full MASH period
    moduli = [16 + mash.cycle()[0] for _ in range((1 << FRAC_BITS) + 1)][1:]
    low, high = (nint, nint) if frac == 0 else (nint - 1, nint + 2)
    assert low <= min(moduli) and max(moduli) <= high
    assert 17 <= min(moduli) and max(moduli) <= 23
    assert Fraction(sum(moduli), len(moduli)) == nint + Fraction(frac, 1 << FRAC_BITS)


def test_gain_zero_gives_code_zero():
    for nf in FRACTIONAL:
        mash = Mash(*nf_words(nf), 0)
        assert all(mash.cycle()[1] == 0 for _ in range(5000))


def test_code_spans_zero_to_twice_gain_and_clamps():
    mash = Mash(*nf_words(20.1), 100 * 256)
    codes = [mash.cycle()[1] for _ in range(20000)]
    assert min(codes) <= 5 and 195 <= max(codes) <= 200
    mash = Mash(*nf_words(20.1), 160 * 256)
    codes = [mash.cycle()[1] for _ in range(20000)]
    assert max(codes) == 255


# Ideal edge model

def delayed_edges(mash, nf, count, divider_sample=0.3, register_delay=0.6, width=4.0):
    """Edge times (ns) after the DTC, for an exact VCO period and an exact g.

    Times are from div_clk edge j: the P word is sampled by the divider at
    divider_sample, registers on the rising edge switch at register_delay,
    div_clk falls at width, and dtc_clk falls at the DTC delay plus width.
    The DTC takes the code that is in the register when the edge enters.
    """
    period = 20.0 / nf
    gain = mash.gain / 256
    time = 0.0
    edges = []
    for _ in range(count):
        delay = mash.code * period / gain
        edges.append(time + delay)
        modulus = []
        actions = sorted([
            (register_delay, mash.div_rise),
            (divider_sample, lambda: modulus.append(mash.modulus)),
            (width, mash.div_fall),
            (delay + width, mash.dtc_fall),
        ], key=lambda action: action[0])
        for _, action in actions:
            action()
        assert delay + width < modulus[0] * period, "dtc_clk pulse runs into the next edge"
        time += modulus[0] * period
    return edges, period, gain


def spacing_error(edges, nf, period, settle=8):
    """Peak-to-peak of the edges about a grid of N.F periods, in ns."""
    deviation = [edge - index * nf * period for index, edge in enumerate(edges)][settle:]
    return max(deviation) - min(deviation)


def spacing_ok(mash, nf, **timing):
    edges, period, gain = delayed_edges(mash, nf, 3000, **timing)
    # Error feedback moves each edge by less than one LSB, so two LSB peak to peak
    return spacing_error(edges, nf, period) < 2 * period / gain + 1e-9


@pytest.mark.parametrize("nf", CHANNELS)
@pytest.mark.parametrize("gain", [36 * 256, 76 * 256 + 128, 100 * 256, 127 * 256])
def test_edges_equally_spaced(nf, gain):
    nint, frac = nf_words(nf)
    assert spacing_ok(Mash(nint, frac, gain), exact_nf(nint, frac))


@pytest.mark.parametrize("divider_sample", [0.1, 1.0, 3.5])
def test_spacing_holds_for_any_sampling_instant_before_the_fall(divider_sample):
    nint, frac = nf_words(20.1)
    assert spacing_ok(Mash(nint, frac, 100 * 256), exact_nf(nint, frac),
                      divider_sample=divider_sample)


def test_divided_edges_alone_show_the_residue():
    nint, frac = nf_words(20.1)
    nf = exact_nf(nint, frac)
    period = 20.0 / nf
    mash = Mash(nint, frac, 100 * 256)
    time, edges = 0.0, []
    for _ in range(3000):
        edges.append(time)
        time += mash.modulus * period
        mash.cycle()
    assert spacing_error(edges, nf, period) > 1.5 * period


# Wrong variants, built here from the mirror

# The model's divider samples at 0.3 ns, ahead of a rising-edge register at
# 0.6 ns, which is the race of design review R1.
class PWordOnRisingEdge(Mash):
    def div_rise(self):
        offset = self.offset_delayed
        super().div_rise()
        self.offset = offset

    def div_fall(self):
        pass


class CodeOnDivClkRise(Mash):
    def div_rise(self):
        code = self.code_next
        super().div_rise()
        self.code = code

    def dtc_fall(self):
        pass


class PWordOneEarly(Mash):
    def div_fall(self):
        self.offset = self.step_offset


class CodeOneLate(Mash):
    def reset(self):
        super().reset()
        self.code_extra = 0

    def div_rise(self):
        code_extra = self.code_next
        super().div_rise()
        self.code_extra, self.code_next = self.code_next, code_extra


class FlippedResidue(Mash):
    @staticmethod
    def residue_plus_one(carry2, acc1):
        return (2 << FRAC_BITS) - Mash.residue_plus_one(carry2, acc1)


VARIANTS = [PWordOnRisingEdge, CodeOnDivClkRise, PWordOneEarly, CodeOneLate, FlippedResidue]


@pytest.mark.parametrize("variant", VARIANTS, ids=lambda variant: variant.__name__)
@pytest.mark.parametrize("nf", FRACTIONAL)
def test_wrong_variant_fails(variant, nf):
    nint, frac = nf_words(nf)
    assert not spacing_ok(variant(nint, frac, 100 * 256), exact_nf(nint, frac))


def test_residue_variant_changes_only_the_sign():
    nint, frac = nf_words(20.1)
    right = Mash(nint, frac, 100 * 256)
    wrong = FlippedResidue(nint, frac, 100 * 256)
    for _ in range(200):
        right.div_rise()
        wrong.div_rise()
        assert right.residue + wrong.residue == 2 << FRAC_BITS
        assert right.offset_delayed == wrong.offset_delayed


# Icarus, cycle by cycle against the mirror

@pytest.fixture(scope="module")
def testbench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("icarus")
    image = folder / "tb_clamod_mash.vvp"
    subprocess.run([tool("iverilog"), "-g2012", "-o", str(image), str(TESTBENCH), str(RTL)],
                   check=True, capture_output=True, text=True)
    return image


def run_testbench(image, lines, folder):
    stimulus = folder / "stimulus.txt"
    result = folder / "result.txt"
    stimulus.write_text("".join(" ".join(str(field) for field in line) + "\n" for line in lines))
    run = subprocess.run([tool("vvp"), "-n", str(image), f"+stimulus={stimulus}", f"+result={result}"],
                         capture_output=True, text=True, check=False)
    assert run.returncode == 0 and "FATAL" not in run.stdout.upper(), run.stdout + run.stderr
    return result.read_text().splitlines()


def word(bits, label):
    if re.fullmatch(r"[01]+", bits) is None:
        raise AssertionError(f"{label}: output {bits} is not a known value")
    return int(bits, 2)


def observed(line):
    fields = line.split()
    return word(fields[-2], line), word(fields[-1], line)


def stimulus(seed, cycles, nf_list, gain_list, hold=250):
    """First line: words in reset. Then nint frac gain period width delay (ps)."""
    rng = random.Random(seed)
    nint, frac = nf_words(nf_list[0])
    lines = [(nint, frac, gain_list[0])]
    for cycle in range(cycles):
        nint, frac = nf_words(nf_list[(cycle // hold) % len(nf_list)])
        gain = gain_list[(cycle // hold) % len(gain_list)]
        period = rng.randint(10000, 20000)
        width = rng.randint(3000, 5000)
        delay = rng.randint(0, min(6000, period - 5000))
        lines.append((nint, frac, gain, period, width, delay))
    return lines


def mirror_outputs(lines):
    nint, frac, gain = lines[0]
    mash = Mash(nint, frac, gain)
    outputs = []
    for nint, frac, gain, *_ in lines[1:]:
        mash.div_rise()
        mash.nint, mash.frac, mash.gain = nint, frac, gain
        mash.div_fall()
        mash.dtc_fall()
        outputs.append((mash.p, mash.code))
    return outputs


ICARUS_CASES = {
    "nf20.1_g100": (1, [20.1], [100 * 256]),
    "nf18.016_g36": (2, [18 + 1 / 64], [36 * 256]),
    "nf21.9999_g160_clamped": (3, [21.9999], [160 * 256]),
    "nf20.0_g0": (4, [20.0], [0]),
    "stepping_words": (5, [20.1, 19.5, 21.9999, 18 + 1 / 64, 22.0, 18.0],
                       [36 * 256, 100 * 256 + 77, 0, 130 * 256, 64 * 256 + 200]),
}


@pytest.mark.parametrize("case", ICARUS_CASES)
def test_icarus_matches_mirror(case, testbench, tmp_path):
    seed, nf_list, gain_list = ICARUS_CASES[case]
    lines = stimulus(seed, 3000, nf_list, gain_list)
    result = run_testbench(testbench, lines, tmp_path)
    cycles = [line for line in result if line.startswith("cycle ")]
    assert result[-1] == f"done {len(lines) - 1}"
    assert len(cycles) == len(lines) - 1
    expected = mirror_outputs(lines)
    previous_code = 0
    for index, (line, want) in enumerate(zip(cycles, expected), start=1):
        assert observed(line) == want, f"cycle {index}: RTL {line}, mirror p, code = {want}"
        assert word(line.split()[-3], line) == previous_code, f"cycle {index}: code moved inside the DTC pulse"
        previous_code = want[1]


def test_icarus_reset(testbench, tmp_path):
    lines = stimulus(6, 20, [20.1], [100 * 256])
    result = run_testbench(testbench, lines, tmp_path)
    labels = [line.split()[0] for line in result]
    assert labels[0] == "reset" and labels[-2] == "rearm" and labels.count("cycle") == 20
    for line in result[:-1]:
        observed(line)
    nint = lines[0][0]
    assert observed(result[0]) == (nint - 16, 0)
    assert observed(result[-2]) == (lines[-1][0] - 16, 0)
    assert any(observed(line)[1] != 0 for line in result if line.startswith("cycle"))


def test_word_rejects_unknown():
    with pytest.raises(AssertionError):
        word("01x0", "test")
    with pytest.raises(AssertionError):
        word("zzzz", "test")


# ngspice d_cosim smoke deck

def test_cosim_smoke_deck(tmp_path):
    define = {"CLAMOD_NINT": 20, "CLAMOD_FRAC": 6554, "CLAMOD_GAIN": 25600}
    subprocess.run([tool("iverilog"), "-g2012", *[f"-D{name}={value}" for name, value in define.items()],
                    "-o", "clamod_mash_cosim.vvp", str(COSIM), str(RTL)],
                   cwd=tmp_path, check=True, capture_output=True, text=True)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    run = subprocess.run([tool("ngspice"), "-b", str(SMOKE_DECK)], cwd=tmp_path,
                         capture_output=True, text=True, check=False)
    assert run.returncode == 0, run.stdout + run.stderr
    printed = dict(re.findall(r"^((?:p|code)_\d+) = (\S+)\s*$", run.stdout, re.MULTILINE))

    mash = Mash(20, 6554, 25600)
    expected = [(mash.p, mash.code)] + [mash.cycle() for _ in range(9)]
    assert expected[1:5] == [(4, 0), (4, 100), (4, 110), (4, 120)]
    for cycle, (p, code) in enumerate(expected):
        assert float(printed[f"p_{cycle}"]) == p, f"p_{cycle}"
        assert float(printed[f"code_{cycle}"]) == code, f"code_{cycle}"
