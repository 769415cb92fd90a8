from pathlib import Path

import numpy as np
import pytest

from clamod import dtc_timing
from clamod.dtc_timing import MeasureError, chain_times, figures, read_settle, settle

VDD = 1.8
NS = 1e-9
PS = 1e-12
CASES = Path(__file__).parent / "cases"
RAMP = 50e-12

# chain geometry in ns: div_clk edges, pulse width, DTC delays at codes 0 and 255
EDGES = (5.0, 20.45, 35.9)
WIDTH = 3.7
RISE_DELAY = {0: 2.0, 255: 6.0}
FALL_DELAY = {0: 1.8, 255: 5.0}
BUFFER = 0.1
PATH_ON = np.linspace(0.3, 1.3, 8)
PATH_OFF = np.linspace(0.3, 0.9, 8)
TAIL = 0.5


def level(time, rises, falls, ramp=RAMP):
    """Rail-to-rail waveform with linear ramps centred on the given 50% times."""
    value = np.zeros_like(time)
    for start in rises:
        value += np.clip((time - start) / ramp + 0.5, 0, 1)
    for stop in falls:
        value -= np.clip((time - stop) / ramp + 0.5, 0, 1)
    return VDD * value


def chain_data():
    time = np.arange(0, 42 * NS, 5 * PS)
    edges = np.array(EDGES) * NS
    codes = (0, 255, 0)
    falls = edges + WIDTH * NS
    outputs = [edge + RISE_DELAY[code] * NS for edge, code in zip(edges, codes)]
    output_falls = [fall + FALL_DELAY[code] * NS for fall, code in zip(falls[:2], codes)]
    loads = [fall + BUFFER * NS for fall in output_falls]
    clock = level(time, outputs[:2], loads)
    data = {
        "time": time,
        "clk": np.zeros_like(time),
        "mod1": np.zeros_like(time),
        "div_clk": level(time, edges, falls),
        "fb": level(time, outputs, output_falls),
        "dtc_clk": clock,
        "load_clk": clock,
    }
    # Each bit's ramp is 2.5 tails wide, so its 90% and 10% points sit one tail past 50%.
    for bit in range(8):
        data[f"code{bit}"] = level(time, [loads[0] + PATH_ON[bit] * NS], [loads[1] + PATH_OFF[bit] * NS],
                                   ramp=TAIL * NS / 0.4)
    return data


def run(lead_ps, delay_ps, edge_ps=EDGES[0] * 1000, load_ps=0):
    return {"load": load_ps * PS, "edge": edge_ps * PS, "delay": delay_ps * PS,
            "arrival": (edge_ps - lead_ps) * PS}


# the tt sweep as the bench wrote it
def test_settle_from_the_tt_sweep():
    tolerance, references, runs = read_settle(CASES / "dtc_timing_settle_tt.txt")
    assert tolerance == pytest.approx(1 * PS)
    assert [len(runs[direction]) for direction in ("rise", "fall")] == [6, 6]
    on, on_step = settle(references["rise"], runs["rise"], tolerance)
    off, off_step = settle(references["fall"], runs["fall"], tolerance)
    assert on == pytest.approx(694.79 * PS, abs=0.02 * PS)
    assert on_step == pytest.approx(35.23 * PS, abs=0.02 * PS)
    assert off == pytest.approx(693.49 * PS, abs=0.02 * PS)
    assert off_step == pytest.approx(34.75 * PS, abs=0.02 * PS)


# a pass below a failure is not trusted
def test_settle_ignores_a_pass_under_a_failure():
    reference = run(3000, 5000)
    trials = [run(1000, 5000.5), run(600, 5002), run(400, 5000.2), run(800, 5000.9)]
    value, step = settle(reference, trials, 1 * PS)
    assert value == pytest.approx(800 * PS)
    assert step == pytest.approx(200 * PS)


# every trial failing leaves the reference's lead
def test_settle_falls_back_to_the_reference():
    value, _ = settle(run(3000, 5000), [run(1000, 5003), run(2000, 5001.5)], 1 * PS)
    assert value == pytest.approx(3000 * PS)


def test_settle_rejects_a_moving_edge():
    with pytest.raises(MeasureError, match="edge moved"):
        settle(run(3000, 5000), [run(1000, 5000, edge_ps=EDGES[0] * 1000 + 5)], 1 * PS)


@pytest.mark.parametrize("text", ["tolerance_ps 1\nrun load_ps\nend\n", ""])
def test_read_settle_rejects_a_bad_header(tmp_path, text):
    path = tmp_path / "settle.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match="no sweep header"):
        read_settle(path)


def test_read_settle_rejects_a_failed_measure(tmp_path):
    lines = (CASES / "dtc_timing_settle_tt.txt").read_text().splitlines()
    fields = lines[3].split()
    fields[4] = "-1E+12"
    lines[3] = " ".join(fields)
    path = tmp_path / "settle.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="measure failed"):
        read_settle(path)


def test_read_settle_rejects_a_cut_run(tmp_path):
    lines = (CASES / "dtc_timing_settle_tt.txt").read_text().splitlines()
    path = tmp_path / "settle.txt"
    path.write_text("\n".join(lines[:-3]) + "\n")
    with pytest.raises(MeasureError, match="ends before"):
        read_settle(path)


# synthetic chain with known edges
def test_chain_times():
    chain = chain_times(chain_data(), VDD)
    assert chain["edges"] / NS == pytest.approx(EDGES, abs=1e-6)
    assert (chain["on"] - chain["loads"][0]) / NS == pytest.approx(PATH_ON, abs=1e-6)
    assert (chain["off"] - chain["loads"][1]) / NS == pytest.approx(PATH_OFF, abs=1e-6)
    assert chain["on_tail"] / NS == pytest.approx(np.full(8, TAIL), abs=1e-3)


def test_chain_rejects_a_missing_edge():
    data = chain_data()
    data["fb"][data["time"] > 30 * NS] = 0
    with pytest.raises(MeasureError, match="rising edges"):
        chain_times(data, VDD)


def test_chain_rejects_a_code_glitch():
    data = chain_data()
    data["code3"] += level(data["time"], [2 * NS], [2.5 * NS])
    with pytest.raises(MeasureError, match="code3"):
        chain_times(data, VDD)


def sweep(settle_on_ps, settle_off_ps, fall_reference_ps=RISE_DELAY[0] * 1000):
    """References, and one trial either side of each given settle time."""
    rise_reference = RISE_DELAY[255] * 1000
    references = {"rise": run(3000, rise_reference), "fall": run(3000, fall_reference_ps)}
    runs = {
        "rise": [run(settle_on_ps, rise_reference + 0.5), run(settle_on_ps - 20, rise_reference + 2)],
        "fall": [run(settle_off_ps, fall_reference_ps + 0.5), run(settle_off_ps - 20, fall_reference_ps + 2)],
    }
    return 1 * PS, references, runs


def test_figures():
    result = figures(chain_times(chain_data(), VDD), *sweep(700, 650))
    t_code = WIDTH + FALL_DELAY[255] + BUFFER + PATH_OFF[-1]
    load_0 = WIDTH + FALL_DELAY[0] + BUFFER
    load_255 = WIDTH + FALL_DELAY[255] + BUFFER
    codes = 255 - 2 ** np.arange(8)
    t_code_on = np.max(load_0 + (load_255 - load_0) * codes / 255 + PATH_ON)
    assert result["t_next_ns"] == pytest.approx(15.45, abs=1e-6)
    assert result["t_code_ns"] == pytest.approx(t_code, abs=1e-6)
    assert result["t_code_bits_on_ns"] == pytest.approx(t_code_on, abs=1e-6)
    assert result["margin_bits_off_ns"] == pytest.approx(15.45 - t_code - 0.65, abs=1e-6)
    assert result["margin_bits_on_ns"] == pytest.approx(15.45 - t_code_on - 0.70, abs=1e-6)
    assert result["code_settle_margin_ns"] == pytest.approx(
        min(result["margin_bits_off_ns"], result["margin_bits_on_ns"]))
    assert result["dtc_rise_255_ns"] == pytest.approx(RISE_DELAY[255], abs=1e-6)
    assert result["dtc_fall_255_ns"] == pytest.approx(FALL_DELAY[255], abs=1e-6)
    assert result["edge_shift_ps"] == pytest.approx(0, abs=1e-3)


# a margin that holds while edge 3 moved is a contradiction
def test_figures_reject_a_moved_edge():
    chain = chain_times(chain_data(), VDD)
    with pytest.raises(MeasureError, match="edge 3 moved"):
        figures(chain, *sweep(700, 650, fall_reference_ps=RISE_DELAY[0] * 1000 - 9))


def test_main_prints_nothing_on_failure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert dtc_timing.main(["dtc_timing", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""
