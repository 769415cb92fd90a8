"""Divider bench measurements on waveforms with known answers."""

import re
from pathlib import Path

import numpy as np
import pytest

from clamod import divider
from clamod.divider import MeasureError

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8
PERIOD = 1e-9


def square(time, rises, falls, edge=20e-12):
    """Full-swing waveform with linear edges centred on the given instants."""
    points_t, points_v = [time[0]], [0.0]
    for when, high in sorted([(r, 1) for r in rises] + [(f, 0) for f in falls]):
        points_t += [when - edge / 2, when + edge / 2]
        points_v += [VDD * (1 - high), VDD * high]
    points_t.append(time[-1])
    points_v.append(points_v[-1])
    return np.interp(time, points_t, points_v)


def trace(words, latency=1, update=0.3e-9, mod1_delay=0.1e-9, width=4, closing_offsets=(1.0, 0.5, -0.5, -2.5)):
    """Ideal divider waveforms: word k sets the interval from edge k+latency to the next."""
    edges = [20 * PERIOD]
    moduli = [20] * latency + list(words)
    for modulus in moduli[: len(words) + 1]:
        edges.append(edges[-1] + modulus * PERIOD)
    mod1 = np.array(edges)
    stop = mod1[-1] + 12 * PERIOD
    time = np.arange(0, stop, 2e-12)

    clock_rise = np.arange(0, stop, PERIOD)
    data = {"time": time, "clk": square(time, clock_rise, clock_rise + PERIOD / 2)}
    data["mod1"] = square(time, mod1 + mod1_delay, mod1 + PERIOD + mod1_delay)
    div_rise = mod1 + 1.5 * PERIOD + 0.2e-9
    div_fall = div_rise + width * PERIOD
    data["div_clk"] = square(time, div_rise, div_fall)

    # P word k appears after the fall of div_clk edge k, the first word before the run
    levels = [[((w - 16) >> b) & 1 for w in [20] + list(words)] for b in range(4)]
    for b in range(4):
        rises, falls = [], []
        for k in range(1, len(levels[b])):
            when = div_fall[k - 1] + update
            if levels[b][k] and not levels[b][k - 1]:
                rises.append(when)
            if levels[b][k - 1] and not levels[b][k]:
                falls.append(when)
        wave = square(time, rises, falls)
        if levels[b][0]:
            wave = np.where(time < (div_fall[0] + update), VDD, wave)
        data[f"p{b}"] = wave

    # each cell closes its latch on a clock rise that ends its mod pulse
    for cell, offset in zip((2, 3, 4), closing_offsets[1:]):
        close = mod1 + offset * PERIOD
        data[f"clk{cell}"] = square(time, close, close + 0.4 * PERIOD)
        data[f"mod{cell}"] = square(time, close - 0.6 * PERIOD, close + 0.05e-9)
    close1 = mod1 + closing_offsets[0] * PERIOD
    data["mod1"] = square(time, mod1 + mod1_delay, close1 + mod1_delay)

    sample = mod1 + 0.5 * PERIOD + 0.05e-9
    data["sample_clock"] = square(time, sample, sample + PERIOD / 2)
    data["sample_node"] = square(time, mod1 + PERIOD + 0.15e-9, mod1 + 0.15e-9)
    return data


def test_crossings_known_answer_and_direction():
    time = np.linspace(0, 4e-9, 4001)
    wave = 0.9 + 0.9 * np.sin(2 * np.pi * time / 2e-9)
    rising = divider.crossings(time, wave, 0.9, True)
    falling = divider.crossings(time, wave, 0.9, False)
    assert rising == pytest.approx([2e-9], abs=2e-12)
    assert falling == pytest.approx([1e-9, 3e-9], abs=2e-12)


def test_crossings_rejects_garbled_input():
    with pytest.raises(MeasureError):
        divider.crossings([0.0, 1.0, 2.0], [0.0, 1.0], 0.5, True)


def test_nearest_picks_the_closer_edge_either_side():
    edges = np.array([10.0, 20.0])
    assert divider.nearest(edges, np.array([12.0, 18.0])) == pytest.approx([2.0, -2.0])


def test_sampling_instant_is_the_clock_rise_before_the_mod_fall():
    clock = np.array([1.0, 2.0, 3.0])
    assert divider.sampling_instants(clock, np.array([2.05, 3.2])) == pytest.approx([2.0, 3.0])


def test_align_finds_offset_and_mismatch():
    sequence = [16, 17, 18, 19, 20]
    offset, mismatch = divider.align([18, 19, 20, 16, 31], sequence)
    assert (offset, mismatch) == (2, 1)


def test_clean_trace_passes_with_its_timing():
    data = trace(divider.SEQUENCE)
    figures = divider.analyse(data, VDD)
    assert figures["bad_moduli"] == 0
    assert figures["bad_cycles"] == 0
    assert figures["sequence_mismatch"] == 0
    assert figures["pulse_min_ns"] == pytest.approx(4.0, abs=0.02)
    assert figures["period_ps"] == pytest.approx(1000, abs=1)
    # cell 1 closes one period after mod1, div_clk rises 1.7 ns after mod1
    assert figures["sample_cell1_ns"] == pytest.approx(-0.7, abs=0.02)
    assert figures["sample_cell4_ns"] == pytest.approx(-4.2, abs=0.02)
    assert figures["p_update_min_ns"] == pytest.approx(0.3, abs=0.02)
    # update 0.3 ns after the fall at mod1 + 5.7 ns, cell 1 closed at mod1 + 1 ns
    assert figures["p_margin_after_ns"] == pytest.approx(5.0, abs=0.02)
    assert figures["setup_margin_ps"] == pytest.approx(400, abs=3)
    assert figures["hold_margin_ps"] == pytest.approx(550, abs=3)


def test_wrong_latency_is_counted():
    data = trace(divider.SEQUENCE, latency=2)
    figures = divider.analyse(data, VDD)
    assert figures["bad_cycles"] > 10
    assert figures["bad_moduli"] > 5


def test_late_update_shrinks_the_margin_before_next_sampling():
    early = divider.analyse(trace(divider.SEQUENCE, update=0.3e-9), VDD)
    late = divider.analyse(trace(divider.SEQUENCE, update=1.3e-9), VDD)
    assert early["p_margin_before_next_ns"] - late["p_margin_before_next_ns"] == pytest.approx(1.0, abs=0.02)
    assert late["p_margin_after_ns"] - early["p_margin_after_ns"] == pytest.approx(1.0, abs=0.02)


def test_missing_or_garbled_file_raises(tmp_path):
    with pytest.raises(MeasureError):
        divider.load(tmp_path / "absent.dat")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time v(clk)\n" + "\n".join(f"{k} 0.0" for k in range(200)) + "\n")
    with pytest.raises(MeasureError):
        divider.load(garbled)


def test_dead_clock_raises():
    data = trace(divider.SEQUENCE)
    data["div_clk"] = np.zeros_like(data["time"])
    with pytest.raises(MeasureError):
        divider.analyse(data, VDD)


def test_bench_ring_holds_the_sequence():
    deck = (ROOT / "benches" / "divider.sp").read_text()
    rows = re.findall(r"^aring(\d)_(\d+) \S+ advance null null \S+ null ring_ic([01])$", deck, re.M)
    assert len(rows) == 4 * len(divider.SEQUENCE)
    bits = {(int(b), int(s)): int(v) for b, s, v in rows}
    for stage, word in enumerate(divider.SEQUENCE):
        assert word == divider.word_of([bits[(b, stage)] for b in range(4)])


def test_pulse_widths_skip_the_first_and_raise_when_empty():
    time = np.arange(0, 40e-9, 5e-12)
    data = {"time": time, "div_clk": square(time, [2e-9, 12e-9, 22e-9], [3e-9, 16.5e-9, 26e-9])}
    assert divider.pulse_widths(data, VDD) == pytest.approx([4.5e-9, 4e-9], abs=2e-12)
    data["div_clk"] = square(time, [2e-9], [3e-9])
    with pytest.raises(MeasureError):
        divider.pulse_widths(data, VDD)
