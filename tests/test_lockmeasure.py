"""Known answers for the loop bench's measure step."""

import struct

import numpy as np
import pytest

from clamod import lockmeasure, loopdeck
from clamod.runs import BenchError

VDD = 1.8
RAMP = 20e-12


def square(edges_up, edges_down):
    """PWL points of a 0 to VDD square wave with the given rising and falling 50% times."""
    points = [(0.0, 0.0)]
    for time, high in sorted([(edge, True) for edge in edges_up] + [(edge, False) for edge in edges_down]):
        start, end = (0.0, VDD) if high else (VDD, 0.0)
        points += [(time - RAMP / 2, start), (time + RAMP / 2, end)]
    return np.array(points)


def write_raw(path, setup, vco_hz, fb_offsets, supply_a=-1e-3, interface_a=-0.1e-3, stop=None):
    stop = setup.stop_time if stop is None else stop
    period = 1 / vco_hz
    vco_up = np.arange(1e-9, stop - period, period)
    reference_up = np.arange(10e-9, stop - 5e-9, 20e-9)
    fb_up = reference_up + np.resize(fb_offsets, reference_up.size)
    signals = {
        "v(xtop.vco_out)": square(vco_up, vco_up + period / 2),
        "v(ref)": square(reference_up, reference_up + 10e-9),
        "v(fb)": square(fb_up, fb_up + 4e-9),
    }
    timebase = np.unique(np.concatenate([points[:, 0] for points in signals.values()] + [[stop]]))
    timebase = timebase[(timebase >= 0) & (timebase <= stop)]
    columns = {"time": timebase}
    for name, points in signals.items():
        columns[name] = np.interp(timebase, points[:, 0], points[:, 1])
    columns["v(vctrl)"] = np.full(timebase.size, 0.85)
    columns["i(vdd)"] = np.full(timebase.size, supply_a)
    columns["i(vio)"] = np.full(timebase.size, interface_a)
    names = list(columns)
    header = ["Title: synthetic loop", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {timebase.size}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    header.append("Binary:")
    body = b"".join(struct.pack("<" + "d" * len(names), *row) for row in zip(*columns.values()))
    path.write_bytes(("\n".join(header) + "\n").encode() + body)


def test_known_frequency_phase_and_power(tmp_path):
    setup = loopdeck.LoopSetup()
    target = setup.target_hz
    offsets = [5e-12, -37e-12, 12e-12, 30e-12]
    write_raw(tmp_path / "loop.raw", setup, target * (1 + 50e-6), offsets)
    result = lockmeasure.measure(tmp_path / "loop.raw", setup, VDD)
    assert result["freq_offset_ppm"] == pytest.approx(50, abs=2)
    assert result["phase_error_ps"] == pytest.approx(37, abs=0.5)
    assert result["phase_error_signed_ps"] == pytest.approx(-37, abs=0.5)
    assert result["power_mw"] == pytest.approx(1.98, rel=1e-3)


def test_slow_oscillator_gives_negative_offset(tmp_path):
    setup = loopdeck.LoopSetup()
    write_raw(tmp_path / "loop.raw", setup, setup.target_hz * (1 - 200e-6), [0.0])
    result = lockmeasure.measure(tmp_path / "loop.raw", setup, VDD)
    assert result["freq_offset_ppm"] == pytest.approx(-200, abs=2)
    assert result["freq_error_ppm"] == pytest.approx(200, abs=2)


def test_late_worst_is_taken_in_either_order(tmp_path):
    setup = loopdeck.LoopSetup()
    for offsets in ([-20e-12, 44e-12], [44e-12, -20e-12]):
        write_raw(tmp_path / "loop.raw", setup, setup.target_hz, offsets)
        result = lockmeasure.measure(tmp_path / "loop.raw", setup, VDD)
        assert result["phase_error_signed_ps"] == pytest.approx(44, abs=0.5)


def test_run_cut_short_fails(tmp_path):
    setup = loopdeck.LoopSetup()
    write_raw(tmp_path / "loop.raw", setup, setup.target_hz, [0.0], stop=1.2e-6)
    with pytest.raises(BenchError, match="short"):
        lockmeasure.measure(tmp_path / "loop.raw", setup, VDD)


def test_power_that_is_not_positive_fails(tmp_path):
    setup = loopdeck.LoopSetup()
    write_raw(tmp_path / "loop.raw", setup, setup.target_hz, [0.0], supply_a=1e-3, interface_a=0.0)
    with pytest.raises(BenchError, match="power"):
        lockmeasure.measure(tmp_path / "loop.raw", setup, VDD)


# how settled the last 50 cycles are

def edges_with_error(error, stop=1.5e-6):
    """Reference, fb and VCO edges of a loop whose phase error over time is error(t)."""
    setup = loopdeck.LoopSetup()
    reference = np.arange(1, int(round(stop / 20e-9)) + 1) * 20e-9
    vco = np.arange(0, int(stop * setup.target_hz)) / setup.target_hz
    return setup, {"timebase": np.array([0.0, stop]), "reference_edges": reference,
                   "feedback_edges": reference + error(reference), "vco_edges": vco + error(vco)}


def test_a_locked_loop_reads_settled():
    setup, result = edges_with_error(lambda time: np.full_like(time, 12e-12))
    figures = lockmeasure.settled_figures(result, setup)
    assert figures["settle_first_ps"] == pytest.approx(12, abs=0.01)
    assert figures["settle_phase_ps"] < 0.01 and figures["settle_freq_ppm"] < 0.01


def test_a_phase_ramp_shows_in_both_figures():
    # fb falling 1 ps a cycle further behind is a VCO 50 ppm slow, and 40 ps across the 50 cycles
    setup, result = edges_with_error(lambda time: time / 20e-9 * 1e-12)
    figures = lockmeasure.settled_figures(result, setup)
    assert figures["settle_phase_ps"] == pytest.approx(40, rel=0.02)
    assert figures["settle_early_ppm"] == pytest.approx(-50, rel=0.02)
    assert figures["settle_freq_ppm"] < 1


def test_a_frequency_step_between_the_last_windows_shows():
    # fb falls behind by 2 ps a cycle (100 ppm slow) over the last ten cycles only
    def error(time):
        return np.where(time > 1.3e-6, (time - 1.3e-6) / 20e-9 * 2e-12, 0.0)
    setup, result = edges_with_error(error)
    figures = lockmeasure.settled_figures(result, setup)
    assert figures["settle_late_ppm"] == pytest.approx(-100, rel=0.05)
    assert figures["settle_freq_ppm"] == pytest.approx(100, rel=0.05)


@pytest.mark.parametrize("stop", [1.3e-6, 1.4e-6, 1.5e-6])
def test_a_loop_still_ringing_fails_the_settled_limits(stop):
    # The ss run of the calibrating loop's review rang at 173.5 ns and ended near 73 ps
    setup, result = edges_with_error(lambda time: 73e-12 * np.cos(2 * np.pi * time / 173.5e-9), stop)
    figures = lockmeasure.settled_figures(result, setup)
    assert figures["settle_freq_ppm"] > 20 or figures["settle_phase_ps"] > 20


def test_settled_figures_need_fifty_cycles():
    setup, result = edges_with_error(lambda time: np.zeros_like(time), stop=0.3e-6)
    with pytest.raises(BenchError, match="only"):
        lockmeasure.settled_figures(result, setup)
