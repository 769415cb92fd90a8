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
    rate = np.where(time < 36e-9, 1.0e9, 1.02e9)
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(rate[1:] * np.diff(time))))
    data = {"time": time, "v(stair)": stair, "v(vsup)": np.full_like(time, 1.8),
            "v(out0)": 0.9 + 0.9 * np.sin(phase)}
    assert tuning.settle_drift_pct(data, length=8e-9, levels=2) == pytest.approx(100 * 0.02 / 1.02, rel=0.1)


def test_windows_take_the_end_of_each_level_and_only_the_staircase():
    time = np.linspace(0.0, 70e-9, 7001)
    stair = np.select([time < 24e-9, time < 40e-9, time < 56e-9], [0.4, 0.5, 0.6], 0.85)
    steps = tuning.windows(time, stair, 8e-9, levels=3)
    assert [level for _, _, level in steps] == pytest.approx([0.4, 0.5, 0.6])
    assert steps[1][:2] == pytest.approx((32e-9, 40e-9), abs=2e-11)
    with pytest.raises(tuning.TuningError):
        tuning.windows(time, stair, 8e-9, levels=5)
    with pytest.raises(tuning.TuningError):
        tuning.windows(time, stair[::-1], 8e-9, levels=3)


def test_last_part_keeps_clear_of_the_start():
    assert tuning.last_part(10e-9, 30e-9, 8e-9) == pytest.approx((22e-9, 30e-9))
    with pytest.raises(tuning.TuningError):
        tuning.last_part(0.0, 9e-9, 8e-9)


# reach, need and Kvco over the occupied range

def line(volts, centre=1000.0, slope=250.0, hold=0.85):
    return [centre + slope * (volt - hold) for volt in volts]


WINDOW = [0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3]


def test_reach_of_straight_band():
    up, down = tuning.reach_pct(WINDOW, line(WINDOW), 0.85)
    assert up == pytest.approx(11.25)
    assert down == pytest.approx(11.25)


def test_needs_from_unequal_steps():
    curves = [line(WINDOW, 1100.0), line(WINDOW, 1000.0), line(WINDOW, 950.0)]
    needs = tuning.needs_pct(WINDOW, curves, 0.85)
    fixed = 100 * 6.25 / 1000 + 3.0
    assert needs[1] == pytest.approx((50 * 100 / 1000 + fixed, 50 * 50 / 1000 + fixed))
    assert needs[0][0] == pytest.approx(50 * 100 / 1100 + 100 * 6.25 / 1100 + 3.0)
    assert needs[2][1] == pytest.approx(50 * 50 / 950 + 100 * 6.25 / 950 + 3.0)


def test_needs_refuse_bands_out_of_order():
    with pytest.raises(tuning.TuningError):
        tuning.needs_pct(WINDOW, [line(WINDOW, 1000.0), line(WINDOW, 1100.0)], 0.85)


def test_occupied_range_of_straight_band():
    low, high = tuning.occupied_range(WINDOW, line(WINDOW), 0.85, 10.0, 5.0)
    assert low == pytest.approx(0.85 - 0.2)
    assert high == pytest.approx(0.85 + 0.4)


def test_occupied_range_clipped_to_run():
    low, high = tuning.occupied_range(WINDOW, line(WINDOW), 0.85, 20.0, 20.0)
    assert (low, high) == pytest.approx((0.4, 1.3))


def bent(slopes, volts=WINDOW, start=900.0):
    return list(start + np.concatenate(([0.0], np.cumsum(np.diff(volts) * np.array(slopes)))))


def test_kvco_ratios_over_range_in_both_orders():
    slopes = [100.0, 150.0, 200.0, 240.0, 250.0, 260.0, 300.0, 280.0, 120.0]
    curve = bent(slopes)
    assert tuning.kvco_ratios(WINDOW, curve, 0.85, 0.55, 1.05) == pytest.approx((150 / 250, 300 / 250))
    assert tuning.kvco_ratios(WINDOW, curve, 0.85) == pytest.approx((100 / 250, 300 / 250))
    mirrored = bent(slopes[::-1])
    assert tuning.kvco_ratios(WINDOW, mirrored, 0.85, 0.65, 1.15) == pytest.approx((150 / 250, 300 / 250))


def test_kvco_ratio_needs_positive_slope_at_hold():
    flat = [1000.0] * len(WINDOW)
    with pytest.raises(tuning.TuningError):
        tuning.kvco_ratios(WINDOW, flat, 0.85)


def test_range_margins_in_both_orders():
    fast = [1000.0, 1122.0]
    slow = [882.0, 990.0]
    assert tuning.range_margins_pct([fast, slow]) == pytest.approx((2.0, 2.0))
    assert tuning.range_margins_pct([[1050.0, 1133.0], [891.0, 1000.0]]) == pytest.approx((1.0, 3.0))


def test_end_reach_counts_in_both_orders():
    fast = line(WINDOW, 1100.0, 250.0)
    slow = line(WINDOW, 800.0, 200.0)
    assert tuning.end_reach_counts(WINDOW, [fast, slow], 0.85) == pytest.approx(200.0 * 0.45 / 6.25)
    fast = line(WINDOW, 1100.0, 150.0)
    assert tuning.end_reach_counts(WINDOW, [fast, slow], 0.85) == pytest.approx(150.0 * 0.45 / 6.25)


def test_report_of_straight_bands():
    volts = np.array(WINDOW)
    frequencies = np.array([line(WINDOW, 1100.0), line(WINDOW, 1000.0), line(WINDOW, 900.0)])
    figures = dict(tuning.report(volts, frequencies, np.ones_like(frequencies), 0.85))
    assert figures["reach_up_min_pct"] == pytest.approx(250 * 0.45 / 11)
    assert figures["kvco_ratio_min"] == pytest.approx(1.0)
    assert figures["kvco_floor_ratio"] == pytest.approx(1.0)
    assert figures["margin_low_pct"] == pytest.approx(100 * (1 - (900 - 250 * 0.45) / 900))
    assert figures["kvco_lock_b1_mhz_per_v"] == pytest.approx(250.0)
    assert figures["reach_need_pct"] == pytest.approx(50 * 100 / 900 + 100 * 6.25 / 900 + 3.0)


def test_report_refuses_short_window_and_bad_numbers():
    frequencies = np.array([line(WINDOW, 1100.0), line(WINDOW, 1000.0)])
    with pytest.raises(tuning.TuningError):
        tuning.report(np.array(WINDOW[1:]), frequencies[:, 1:], np.ones((2, 9)))
    frequencies[1, 3] = np.nan
    with pytest.raises(tuning.TuningError):
        tuning.report(np.array(WINDOW), frequencies, np.ones((2, 10)))


# bias block and loads

def bench_data(vhold=0.84, shift=0.0):
    time = np.linspace(0.0, 40e-9, 40001)
    stair = np.where(time < 20e-9, 0.4, 0.5)
    phase = 2 * np.pi * 1.0e9 * time
    return {"time": time, "v(stair)": stair, "v(vsup)": np.full_like(time, 1.8),
            "v(vhold0)": np.full_like(time, vhold), "i(vivco0)": np.full_like(time, 8e-6),
            "v(out0)": 0.9 + 0.9 * np.sin(phase * (1 + shift)), "v(outlight)": 0.9 + 0.9 * np.sin(phase)}


def test_hold_level_and_ivco():
    data = bench_data()
    assert tuning.hold_level(data, levels=2) == pytest.approx(0.84)
    assert tuning.ivco_ua(data, levels=2) == pytest.approx(8.0)
    with pytest.raises(tuning.TuningError):
        tuning.hold_level(bench_data(vhold=1.5), levels=2)
    data["v(vhold0)"][30000] = 0.9
    with pytest.raises(tuning.TuningError):
        tuning.hold_level(data, levels=2)


def test_ivco_refused_when_bias_is_off():
    data = bench_data()
    data["i(vivco0)"][:] = 1e-9
    with pytest.raises(tuning.TuningError):
        tuning.ivco_ua(data, levels=2)


def test_load_shift_of_known_offset():
    assert tuning.load_shift_pct(bench_data(shift=0.001), levels=2) == pytest.approx(0.1, rel=0.05)
    assert tuning.load_shift_pct(bench_data(), levels=2) == pytest.approx(0.0, abs=1e-6)


def test_main_prints_nothing_without_a_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert tuning.main() == 1
    (tmp_path / "tuning.txt").write_text("time v(stair)\n0 0.4\n1e-9 nan?\n")
    assert tuning.main() == 1
    assert capsys.readouterr().out == ""


def test_bands_out_of_range_are_not_judged():
    volts = np.array(WINDOW)
    short = [2000.0 + 10.0 * (volt - 0.85) for volt in WINDOW]
    frequencies = np.array([short, line(WINDOW, 1100.0), line(WINDOW, 1000.0), line(WINDOW, 900.0)])
    needs = tuning.needs_pct(volts, list(frequencies), 0.85)
    assert tuning.bands_in_use(volts, list(frequencies), 0.85, needs) == [1, 2, 3]
    figures = dict(tuning.report(volts, frequencies, np.ones_like(frequencies), 0.85))
    assert figures["use_band_first"] == 1
    assert figures["reach_up_min_pct"] == pytest.approx(250 * 0.45 / 11)
    assert figures["kvco_floor_ratio"] == pytest.approx(1.0)


def test_no_band_in_use_raises():
    curves = [line(WINDOW, 2000.0), line(WINDOW, 1800.0)]
    with pytest.raises(tuning.TuningError):
        tuning.bands_in_use(WINDOW, curves, 0.85, tuning.needs_pct(WINDOW, curves, 0.85))


# tracking factor and the ring's move at vhold

def test_track_reach_of_known_ends():
    up, down = tuning.track_reach_pct([1000.0, 800.0], [700.0, 600.0], [1300.0, 1000.0])
    assert up == pytest.approx([30.0, 25.0])
    assert down == pytest.approx([30.0, 25.0])


def test_track_reach_refuses_a_factor_that_falls_with_vtrack():
    with pytest.raises(tuning.TuningError):
        tuning.track_reach_pct([1000.0], [1300.0], [700.0])


def test_move_keeps_its_sign():
    assert tuning.move_pct([1000.0, 900.0], [1100.0, 855.0]) == pytest.approx([10.0, -5.0])


def test_track_need_counts_either_sign_of_move():
    needs = tuning.track_needs_pct(np.array([-5.0, 8.0]), np.array([3.0, -2.0]), [5.5, 6.0])
    assert needs == pytest.approx([13.5, 16.0])


def test_track_margin_takes_the_smaller_reach():
    margins = tuning.track_margins_pct(np.array([30.0, 25.0]), np.array([28.0, 26.0]), [13.5, 16.0])
    assert margins == pytest.approx([14.5, 9.0])


def test_search_offsets_of_unequal_steps():
    curves = [line(WINDOW, 1100.0), line(WINDOW, 1000.0), line(WINDOW, 950.0)]
    offsets = tuning.search_offsets_pct(WINDOW, curves, 0.85)
    assert offsets[1] == pytest.approx(50 * 100 / 1000 + 100 * 6.25 / 1000)
    assert offsets[0] == pytest.approx(50 * 100 / 1100 + 100 * 6.25 / 1100)
    assert offsets[2] == pytest.approx(50 * 50 / 950 + 100 * 6.25 / 950)


def track_case(worst):
    """Three bands in use around 1 GHz; the band named worst gets the short reach and the large move."""
    volts = np.array(WINDOW)
    frequencies = np.array([line(WINDOW, centre) for centre in (1100.0, 1000.0, 910.0)])
    reference = frequencies[:, 4] + 250.0 * 0.05
    up = np.array([30.0, 30.0, 30.0])
    down = np.array([32.0, 32.0, 32.0])
    up[worst] = 24.0
    track = (reference * (1 - down / 100), reference * (1 + up / 100))
    cold = reference / 1.05
    hot = reference.copy()
    hot[worst] = cold[worst] * 1.10
    return volts, frequencies, reference, track, (reference * 0.98, reference), (cold, hot)


def test_track_report_finds_the_worst_band_in_both_orders():
    for worst in (0, 2):
        volts, frequencies, reference, track, supply, temperature = track_case(worst)
        figures = dict(tuning.track_report(volts, frequencies, 0.85, reference, track, supply, temperature))
        offsets = tuning.search_offsets_pct(volts, [list(row) for row in frequencies], 0.85)
        need = 10.0 + 100 * (1 / 0.98 - 1) + offsets[worst]
        assert figures["track_up_min_pct"] == pytest.approx(24.0)
        assert figures["track_down_min_pct"] == pytest.approx(32.0)
        assert figures["drift_temp_max_pct"] == pytest.approx(10.0)
        assert figures["drift_temp_min_pct"] == pytest.approx(5.0)
        assert figures["drift_supply_max_pct"] == pytest.approx(100 * (1 / 0.98 - 1))
        assert figures[f"drift_temp_b{worst}_pct"] == pytest.approx(10.0)
        assert figures["track_need_max_pct"] == pytest.approx(need)
        assert figures["track_margin_pct"] == pytest.approx(24.0 - need)
        assert figures["track_gain_per_v"] == pytest.approx(np.mean([62 / 60, 62 / 60, 56 / 60]))


def test_track_report_sign_of_the_moves():
    volts, frequencies, reference, track, supply, temperature = track_case(1)
    figures = dict(tuning.track_report(volts, frequencies, 0.85, reference, track, supply[::-1], temperature[::-1]))
    assert figures["drift_temp_min_pct"] == pytest.approx(100 * (1 / 1.10 - 1))
    assert figures["drift_supply_min_pct"] == pytest.approx(-2.0)


def run_at_hold(frequencies, stop=20e-9, points=20001, vtrack_offset=0.0, vctrl_offset=0.0, supply=1.8):
    """A run at vhold: band 0 on the light twin's output, the others on their own."""
    time = np.linspace(0.0, stop, points)
    data = {"time": time, "v(stair)": np.full_like(time, 0.85), "v(vsup)": np.full_like(time, supply),
            "v(vhold0)": np.full_like(time, 0.85)}
    data["v(vctrl0)"] = data["v(vhold0)"] + vctrl_offset
    data["v(vtrack0)"] = data["v(vhold0)"] + vtrack_offset
    for name, rate in zip(tuning.outputs(len(frequencies)), frequencies):
        data[name] = 0.5 * supply * (1 + np.sin(2 * np.pi * rate * 1e6 * time))
    return data


def test_condition_frequencies_of_known_rings():
    data = run_at_hold([1000.0, 800.0], supply=1.71, vtrack_offset=-0.3)
    found = tuning.condition_frequencies(data, supply=1.71, offset=-0.3, bands=2)
    assert found == pytest.approx([1000.0, 800.0], rel=1e-3)


def test_condition_frequencies_skip_the_start_up():
    data = run_at_hold([1000.0], stop=20e-9, supply=1.8)
    time = data["time"]
    phase = np.where(time < tuning.RUN_SETTLE_S, 600e6 * time,
                     600e6 * tuning.RUN_SETTLE_S + 1000e6 * (time - tuning.RUN_SETTLE_S))
    data["v(outlight)"] = 0.9 * (1 + np.sin(2 * np.pi * phase))
    assert tuning.condition_frequencies(data, bands=1) == pytest.approx([1000.0], rel=2e-3)


def test_condition_run_refusals():
    with pytest.raises(tuning.TuningError):
        tuning.condition_frequencies(run_at_hold([1000.0], supply=1.8), supply=1.71, bands=1)
    with pytest.raises(tuning.TuningError):
        tuning.condition_frequencies(run_at_hold([1000.0], vtrack_offset=0.01), bands=1)
    with pytest.raises(tuning.TuningError):
        tuning.condition_frequencies(run_at_hold([1000.0], vtrack_offset=0.3), offset=-0.3, bands=1)
    with pytest.raises(tuning.TuningError):
        tuning.condition_frequencies(run_at_hold([1000.0], vctrl_offset=0.02), bands=1)


def test_band_zero_comes_from_the_light_twin():
    assert tuning.outputs(3) == ["v(outlight)", "v(out1)", "v(out2)"]
    volts = np.array(WINDOW)
    frequencies = np.array([line(WINDOW, 1100.0), line(WINDOW, 1000.0)])
    light = np.array(line(WINDOW, 1090.0))
    assert tuning.hold_reference(volts, frequencies, light, 0.85) == pytest.approx([1090.0, 1000.0])


def write_run(path, data):
    names = list(data)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([data[name] for name in names]))


def test_condition_runs_take_the_corner_end_from_the_staircase(tmp_path):
    rates = [1000.0 + band for band in range(tuning.BANDS)]
    reference = np.array(rates)
    for name, checks in (("track_-0.3.txt", dict(vtrack_offset=-0.3)), ("track_0.3.txt", dict(vtrack_offset=0.3)),
                         ("supply_1.89.txt", dict(supply=1.89)), ("temp_-40.txt", {})):
        write_run(tmp_path / name, run_at_hold([rate * (1.1 if "0.3" in name and "-" not in name else 1.0)
                                                 for rate in rates], points=4001, **checks))
    track, supply, temperature = tuning.condition_runs(str(tmp_path), reference, 1.71, 125.0)
    assert supply[0] is reference and temperature[1] is reference
    assert track[1] == pytest.approx(1.1 * reference, rel=2e-3)
    with pytest.raises(tuning.TuningError):
        tuning.condition_runs(str(tmp_path), reference, 1.8, 125.0)
    with pytest.raises(tuning.TuningError):
        tuning.condition_runs(str(tmp_path), reference, 1.71, None)
    (tmp_path / "supply_1.89.txt").write_text("time v(stair)\n0 0.85\n1e-9 oops\n")
    with pytest.raises(tuning.TuningError):
        tuning.condition_runs(str(tmp_path), reference, 1.71, 125.0)


def test_main_fails_on_a_missing_run_at_vhold(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    (tmp_path / "tuning.txt").write_text("time v(stair) v(vsup)\n0 0.4 1.8\n1e-9 0.4 1.8\n")
    volts = np.array(WINDOW)
    frequencies = np.array([line(WINDOW, 1100.0), line(WINDOW, 1000.0), line(WINDOW, 900.0)])
    monkeypatch.setattr(tuning, "hold_level", lambda data: 0.85)
    monkeypatch.setattr(tuning, "measure", lambda data: (volts, frequencies, np.ones_like(frequencies)))
    monkeypatch.setattr(tuning, "light_curve", lambda data: frequencies[0])
    assert tuning.main() == 1
    assert capsys.readouterr().out == ""


def test_kvco_per_volt_of_the_bands_in_use_in_both_orders():
    volts = np.array(WINDOW)
    for slopes in ((300.0, 250.0, 200.0), (200.0, 250.0, 300.0)):
        frequencies = np.array([line(WINDOW, centre, slope) for centre, slope in zip((1100.0, 1000.0, 910.0), slopes)])
        figures = dict(tuning.report(volts, frequencies, np.ones_like(frequencies), 0.85))
        relative = [slope / centre for centre, slope in zip((1100.0, 1000.0, 910.0), slopes)]
        assert figures["kvco_rel_min_per_v"] == pytest.approx(min(relative))
        assert figures["kvco_rel_max_per_v"] == pytest.approx(max(relative))
        assert figures["kvco_rel_b2_per_v"] == pytest.approx(slopes[2] / 910.0)
