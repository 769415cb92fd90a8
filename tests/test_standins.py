"""Known answers for the settling run's stand-ins, the counter run in ngspice."""

import subprocess

import numpy as np
import pytest

from clamod import standins, waveform
from clamod.runs import BenchError

VDD = 1.8
CURVE = [(0.75, 1.00e9), (0.85, 1.10e9), (0.95, 1.18e9)]
TRACK = [(0.75, 1.05e9), (0.85, 1.10e9), (0.95, 1.16e9)]
DELAY = 300e-12
# by hand: 1.14 GHz on the curve at 0.9 V, times 1.075 / 1.10 for vtrack at 0.8 V
FREQUENCY = 1.14e9 * 1.075 / 1.10
P_CHANGE = 130e-9


def run_counter(directory, p_high=(False, False, True, False), p_after=None, stop=260e-9):
    standins.write_settling_cells(directory, CURVE, TRACK, 0.85, DELAY, 3e-9, 60e-12, remaining=5.0, modulus=20)
    sources = []
    for bit, high in enumerate(p_high):
        level = VDD if high else 0
        after = level if p_after is None else (VDD if p_after[bit] else 0)
        sources.append(f"Vp{bit} p{bit} 0 PWL(0 {level} {P_CHANGE:.4e} {level} {P_CHANGE + 50e-12:.4e} {after})")
    deck = "\n".join([
        "* counter stand-in at a fixed vctrl",
        *(f'.include "{path}"' for path in sorted(directory.glob("settling_*.spice"))),
        f"Vdd vdd 0 {VDD}", "Vc vctrl 0 0.9", "Vt vtrack 0 0.8", *sources,
        "xvco vctrl vhold vref vtrack 0 0 0 0 vdd ivco vco_out vdd 0 vco",
        "xdiv vco_out p0 p1 p2 p3 mod1 vdd 0 divider",
        "xret mod1 vco_out div_clk vdd 0 retime_ff",
        "xmon vco_out mon_clk vdd 0 mon_div16",
        "Cl div_clk 0 10f", "Cm mon_clk 0 2f",
        ".options method=trap",
        ".control", "set num_threads=1", f"tran 10p {stop:.4e} 0 10p",
        "write counter.raw v(div_clk) v(mon_clk)", "quit", ".endc", ".end", ""])
    (directory / "counter.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "counter.sp"], cwd=directory, check=True, capture_output=True, timeout=300)
    data = waveform.read_raw(directory / "counter.raw")
    timebase = waveform.vector(data, "time")
    return {name: waveform.crossings(timebase, waveform.vector(data, f"v({name})"), VDD / 2, True, 0.2 * VDD)
            for name in ("div_clk", "mon_clk")}


def test_fitted_frequency_by_hand():
    assert standins.fitted_frequency(CURVE, TRACK, 0.85, 0.9, 0.8) == pytest.approx(FREQUENCY, rel=1e-12)
    # outside the points, the end segments carry on
    assert standins.fitted_frequency(CURVE, TRACK, 0.85, 1.05, 0.85) == pytest.approx(1.26e9, rel=1e-12)


def test_counter_gives_twenty_cycles_at_p4(tmp_path):
    edges = run_counter(tmp_path)
    periods = np.diff(edges["div_clk"])
    assert periods.size >= 10
    assert np.all(np.abs(periods * FREQUENCY / 20 - 1) < 1e-3)
    assert np.mean(np.diff(edges["mon_clk"])) * FREQUENCY == pytest.approx(16, rel=1e-3)
    # the first count ends 5 cycles after t = 0, and div_clk follows by the retiming delay
    assert edges["div_clk"][0] == pytest.approx(5 / FREQUENCY + DELAY, abs=5e-12)


def test_p_change_takes_effect_on_the_next_count(tmp_path):
    edges = run_counter(tmp_path, p_after=(False, False, False, False))["div_clk"]
    starts = edges[:-1] - DELAY
    moduli = np.round(np.diff(edges) * FREQUENCY, 2)
    expected = np.where(starts < P_CHANGE, 20, 16)
    assert np.all(np.abs(moduli - expected) < 0.02), (moduli, expected)
    assert 16 in expected and 20 in expected


@pytest.mark.parametrize("curve", [CURVE[:2], [(0.75, 1.0e9), (0.85, 1.2e9), (0.95, 1.1e9)],
                                   [(0.75, 1.0e9), (0.75, 1.1e9), (0.95, 1.2e9)]])
def test_short_or_falling_curve_fails(tmp_path, curve):
    with pytest.raises(BenchError):
        standins.write_settling_cells(tmp_path, curve, TRACK, 0.85, DELAY, 3e-9, 60e-12)


def test_falling_vtrack_curve_fails(tmp_path):
    with pytest.raises(BenchError):
        standins.write_settling_cells(tmp_path, CURVE, [(0.75, 1.2e9), (0.95, 1.1e9)], 0.85,
                                      DELAY, 3e-9, 60e-12)


def test_start_beyond_the_count_fails(tmp_path):
    with pytest.raises(BenchError):
        standins.write_settling_cells(tmp_path, CURVE, TRACK, 0.85, DELAY, 3e-9, 60e-12, remaining=21, modulus=20)


def test_missing_div_clk_fails(tmp_path):
    path = tmp_path / "flat.raw"
    header = ["Title: flat", "Date: none", "Plotname: Transient Analysis", "Flags: real", "No. Variables: 2",
              "No. Points: 3", "Variables:", "\t0\ttime\ttime", "\t1\tv(div_clk)\tvoltage", "Values:"]
    rows = [f" {index}\t{time:e}\n\t0" for index, time in enumerate((0, 1e-9, 2e-9))]
    path.write_text("\n".join(header + rows) + "\n")
    with pytest.raises(BenchError):
        standins.div_clk_shape(path, VDD)
