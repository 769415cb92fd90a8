import struct

import numpy as np
import pytest

from clamod import waveform
from clamod.waveform import WaveformError


def square(frequency, duty, delay, stop, step, rise=40e-12, vdd=1.8, seed=1):
    """Trapezoidal clock on an uneven time grid, as a simulator would step it."""
    generator = np.random.default_rng(seed)
    steps = step * (0.5 + generator.random(int(2 * stop / step)))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= stop]
    phase = ((time - delay) * frequency) % 1.0
    period = 1 / frequency
    t = phase * period
    high = duty * period
    value = np.where(t < rise, t / rise,
                     np.where(t < high, 1.0, np.where(t < high + rise, 1 - (t - high) / rise, 0.0)))
    return time, vdd * value


# edges

def test_rising_edges_land_on_known_times():
    time, value = square(1e9, 0.3, 0.2e-9, 20e-9, 5e-12)
    edges = waveform.crossings(time, value, 0.9, rising=True)
    expected = 0.2e-9 + 20e-12 + np.arange(edges.size) * 1e-9
    assert edges.size in (19, 20)
    assert np.max(np.abs(edges - expected)) < 0.5e-12


def test_falling_edges_are_not_taken_for_rising():
    time, value = square(1e9, 0.3, 0.2e-9, 20e-9, 5e-12)
    falling = waveform.crossings(time, value, 0.9, rising=False)
    # falling edges sit 0.3 of a period after the rising ones
    assert abs((falling[0] - 0.2e-9) - (0.3e-9 + 20e-12)) < 0.5e-12


def test_hysteresis_ignores_ringing():
    time = np.linspace(0, 4e-9, 4001)
    value = np.where(time < 1e-9, 0.0, 1.8)
    value = value + np.where((time > 2e-9) & (time < 2.1e-9), -1.0, 0.0)
    assert waveform.crossings(time, value, 0.9, True).size == 2
    assert waveform.crossings(time, value, 0.9, True, hysteresis=0.36).size == 1


# frequency

def test_mean_frequency_known_answer():
    frequency = 1.0050003e9
    time, value = square(frequency, 0.5, 0.1e-9, 1.1e-6, 18e-12)
    edges = waveform.crossings(time, value, 0.9, True, 0.36)
    measured = waveform.mean_frequency(edges, 0.1e-6, 1.1e-6)
    assert abs(waveform.frequency_error_ppm(measured, frequency)) < 1.0


def test_frequency_error_sign_and_scale():
    assert waveform.frequency_error_ppm(1.0001e9, 1e9) == pytest.approx(100.0)
    assert waveform.frequency_error_ppm(0.9999e9, 1e9) == pytest.approx(-100.0)


def test_mean_frequency_needs_two_edges():
    with pytest.raises(WaveformError):
        waveform.mean_frequency(np.array([1e-9]), 0, 2e-9)


# phase

def test_phase_error_sign_and_size():
    reference = np.arange(30) * 20e-9 + 5e-9
    late = reference + 37e-12
    early = reference - 52e-12
    assert waveform.phase_errors(reference, late, 0, 1e-6) == pytest.approx(np.full(30, 37e-12))
    assert waveform.phase_errors(reference, early, 0, 1e-6) == pytest.approx(np.full(30, -52e-12))


def test_phase_error_window_and_worst():
    reference = np.arange(40) * 20e-9
    offsets = np.zeros(40)
    offsets[5] = 400e-12      # before the window
    offsets[30] = -80e-12
    offsets[35] = 60e-12
    feedback = reference + offsets
    errors = waveform.phase_errors(reference, feedback, 20 * 20e-9, 39 * 20e-9)
    assert errors.size == 20
    assert waveform.worst_abs(errors) == pytest.approx(-80e-12)


def test_worst_in_both_orders():
    assert waveform.worst_abs([10.0, -30.0]) == -30.0
    assert waveform.worst_abs([-30.0, 10.0]) == -30.0
    assert waveform.worst_abs([30.0, -10.0]) == 30.0
    assert waveform.worst_abs([-10.0, 30.0]) == 30.0


def test_missing_feedback_edge_raises():
    reference = np.arange(10) * 20e-9
    feedback = np.delete(reference, 4) + 10e-12
    with pytest.raises(WaveformError):
        waveform.phase_errors(reference, feedback, 0, 1e-6)


# power

def test_mean_power_known_answer():
    time = np.sort(np.random.default_rng(3).uniform(0, 1e-6, 20001))
    time[0], time[-1] = 0.0, 1e-6
    current = -2e-3 - 1e-3 * np.sin(2 * np.pi * 50e6 * time)
    power = waveform.mean_power(time, 1.8, current, 0.0, 1e-6)
    assert power == pytest.approx(-3.6e-3, rel=1e-3)


def test_mean_power_window_outside_run_raises():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(WaveformError):
        waveform.mean_power(time, 1.8, np.ones(11), 0.5e-6, 2e-6)


# raw files

def write_binary_raw(path, names, columns, cut=0):
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(columns[0])}", "Variables:"]
    kinds = ["time"] + ["voltage"] * (len(names) - 1)
    header += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))]
    header.append("Binary:")
    body = b"".join(struct.pack("<" + "d" * len(names), *row) for row in zip(*columns))
    if cut:
        body = body[:-cut]
    path.write_bytes(("\n".join(header) + "\n").encode() + body)


def test_binary_raw_round_trip(tmp_path):
    time = np.linspace(0, 1e-9, 7)
    value = np.sin(time * 1e9)
    write_binary_raw(tmp_path / "a.raw", ["time", "v(fb)"], [time, value])
    data = waveform.read_raw(tmp_path / "a.raw")
    assert np.array_equal(data["time"], time)
    assert np.array_equal(waveform.vector(data, "V(FB)"), value)


def test_ascii_raw(tmp_path):
    text = ("Title: t\nDate: d\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\n"
            "No. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nValues:\n"
            " 0\t0.0\n\t1.5\n 1\t1e-9\n\t-0.25\n")
    (tmp_path / "b.raw").write_text(text)
    data = waveform.read_raw(tmp_path / "b.raw")
    assert data["v(a)"].tolist() == [1.5, -0.25]


def test_missing_raw_raises(tmp_path):
    with pytest.raises(WaveformError):
        waveform.read_raw(tmp_path / "none.raw")


def test_cut_raw_raises(tmp_path):
    time = np.linspace(0, 1e-9, 7)
    write_binary_raw(tmp_path / "c.raw", ["time", "v(fb)"], [time, time], cut=5)
    with pytest.raises(WaveformError):
        waveform.read_raw(tmp_path / "c.raw")


def test_garbled_raw_raises(tmp_path):
    (tmp_path / "d.raw").write_bytes(b"\x00\x01garbage without a header\n\xff\xfe")
    with pytest.raises(WaveformError):
        waveform.read_raw(tmp_path / "d.raw")


def test_missing_vector_raises(tmp_path):
    time = np.linspace(0, 1e-9, 3)
    write_binary_raw(tmp_path / "e.raw", ["time", "v(fb)"], [time, time])
    with pytest.raises(WaveformError):
        waveform.vector(waveform.read_raw(tmp_path / "e.raw"), "v(ref)")
