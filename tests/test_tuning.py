import numpy as np
import pytest

from clamod import tuning


def sine(frequency, stop=20e-9, points=4001, seed=1):
    generator = np.random.default_rng(seed)
    time = np.sort(np.concatenate(([0.0, stop], generator.uniform(0.0, stop, points - 2))))
    return time, 0.9 + 0.9 * np.sin(2 * np.pi * frequency * time)


# edges

def test_frequency_of_known_sine():
    time, value = sine(1.25e9)
    assert tuning.frequency(time, value, 2e-9, 18e-9, 0.9) == pytest.approx(1.25e9, rel=1e-3)


def test_crossings_are_rising_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    value = np.array([0.0, 1.0, 1.0, 0.0, 0.0, 1.0])
    assert tuning.rising_crossings(time, value, 0.5) == pytest.approx([0.5, 4.5])


def test_too_few_edges_raise():
    time, value = sine(1e8)
    with pytest.raises(tuning.TuningError):
        tuning.frequency(time, value, 0.0, 20e-9, 0.9)


def test_mean_of_ramp():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    assert tuning.mean_over(time, 2.0 * time, 1.0, 3.0) == pytest.approx(4.0)
    with pytest.raises(tuning.TuningError):
        tuning.mean_over(time, time, 3.0, 5.0)


def test_plateaus_of_staircase():
    time = np.array([0.0, 9.0, 10.0, 19.0, 20.0, 30.0])
    stair = np.array([0.4, 0.4, 0.5, 0.5, 0.6, 0.6])
    steps = tuning.plateaus(time, stair, 2.0)
    assert [level for _, _, level in steps] == pytest.approx([0.4, 0.5, 0.6])
    assert steps[1][:2] == pytest.approx((12.0, 19.0))


# curves

def test_span_and_overlap():
    fast = [900.0, 1000.0, 1100.0]
    slow = [850.0, 900.0, 950.0]
    assert tuning.span_pct(fast) == pytest.approx(20.0)
    assert tuning.overlaps_pct([fast, slow]) == pytest.approx([5.0])
    assert tuning.overlaps_pct([fast, [700.0, 800.0]]) == pytest.approx([-10.0])


def test_least_overlap_found_in_either_order():
    wide = [1000.0, 1200.0]
    narrow = [900.0, 1010.0]
    slower = [800.0, 950.0]
    first = tuning.report(np.array([0.4, 1.3]), np.array([wide, narrow, slower]), np.ones((3, 2)))
    swapped = tuning.report(np.array([0.4, 1.3]), np.array([[1000.0, 1100.0], [900.0, 1050.0], [850.0, 905.0]]),
                            np.ones((3, 2)))
    assert dict(first)["overlap_min_pct"] == pytest.approx(100 * 10 / 1100)
    assert dict(swapped)["overlap_min_pct"] == pytest.approx(100 * 5 / 975)


def test_slope_sign_and_size():
    volts = [0.4, 0.8, 0.9, 1.3]
    assert tuning.slope_at(volts, [900.0, 980.0, 1000.0, 1080.0], 0.85) == pytest.approx(200.0)
    assert tuning.slope_at(volts, [1080.0, 1000.0, 980.0, 900.0], 0.85) == pytest.approx(-200.0)


def test_band_nearest_hold():
    volts = np.array([0.4, 0.85, 1.3])
    curves = [[1000.0, 1100.0, 1200.0], [900.0, 1005.0, 1100.0], [800.0, 900.0, 1010.0]]
    band, control = tuning.pick_band(volts, curves, 1005.0, 0.85)
    assert band == 1 and control == pytest.approx(0.85)
    band, control = tuning.pick_band(volts, curves[::-1], 1005.0, 0.85)
    assert band == 1


def test_falling_curve_raises():
    with pytest.raises(tuning.TuningError):
        tuning.control_for([0.4, 0.85, 1.3], [1000.0, 900.0, 800.0], 950.0)


def test_no_band_reaches_target():
    with pytest.raises(tuning.TuningError):
        tuning.pick_band([0.4, 1.3], [[500.0, 600.0]], 1005.0)


# files

def test_missing_and_garbled_files(tmp_path):
    with pytest.raises(tuning.TuningError):
        tuning.read_wrdata(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(out0)\n1e-9 0.5 0.7\n2e-9 oops\n")
    with pytest.raises(tuning.TuningError):
        tuning.read_wrdata(garbled)
    with pytest.raises(tuning.TuningError):
        tuning.read_table(tmp_path / "absent.csv")


def test_table_round_trip(tmp_path):
    volts = np.array([0.4, 0.85, 1.3])
    frequencies = np.array([[1000.0, 1100.0, 1200.0], [900.0, 1000.0, 1100.0]])
    power = np.full((2, 3), 1.5)
    path = tmp_path / "tuning.csv"
    tuning.write_table(path, volts, frequencies, power)
    read_volts, read_frequencies, read_power = tuning.read_table(path)
    assert read_volts == pytest.approx(volts, abs=1e-5)
    assert read_frequencies == pytest.approx(frequencies)
    assert read_power == pytest.approx(power)


def test_settle_drift_of_stepped_sine():
    time = np.linspace(0.0, 40e-9, 40001)
    stair = np.where(time < 20e-9, 0.4, 0.5)
    stair[(time > 19.5e-9) & (time < 20e-9)] = 0.45
    rate = np.where(time < 32.5e-9, 1.0e9, 1.02e9)
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(rate[1:] * np.diff(time))))
    data = {"time": time, "v(stair)": stair, "v(vdd0)": np.full_like(time, 1.8),
            "v(out0)": 0.9 + 0.9 * np.sin(phase)}
    assert tuning.settle_drift_pct(data, settle=5e-9) == pytest.approx(100 * 0.02 / 1.02, rel=0.1)
