"""Known answers for the blocks bench's fits, area count and figures."""

from pathlib import Path

import numpy as np
import pytest

from clamod import blocks, fit, model
from clamod.netlist import read_subcircuits
from clamod.runs import BenchError

CASES = Path(__file__).parent / "cases"
VOLTS = np.array([0.4, 0.55, 0.7, 0.775, 0.85, 0.925, 1.0, 1.15, 1.3])


def curves_with(kvco_share=0.25, curvature=-0.1, step=0.1):
    centres = [1.4e9 / (1 + step) ** band for band in range(16)]
    return np.array([[centre * (1 + kvco_share * (v - 0.85) + curvature * (v - 0.85) ** 2) for v in VOLTS]
                     for centre in centres])


# oscillator

def test_kvco_of_a_quadratic_curve():
    curves = curves_with()
    volts, checked = fit.tuning_table(VOLTS, curves)
    centre = 1.4e9 / 1.1 ** 4
    assert fit.slope_at(volts, checked[4], 0.85) == pytest.approx(0.25 * centre, rel=1e-9)
    assert fit.slope_at(volts, checked[4], 1.0) == pytest.approx(centre * (0.25 - 0.2 * 0.15), rel=1e-9)


@pytest.mark.parametrize("garble", ["flat", "order", "nan", "shape"])
def test_tuning_table_refuses_garbled_curves(garble):
    curves = curves_with()
    volts = VOLTS
    if garble == "flat":
        curves[7, 5] = curves[7, 4]
    elif garble == "order":
        curves[[3, 4]] = curves[[4, 3]]
    elif garble == "nan":
        curves[0, 0] = np.nan
    else:
        volts = VOLTS[:-1]
    with pytest.raises(fit.FitError):
        fit.tuning_table(volts, curves)


def test_staircase_windows_follow_the_steps():
    points = (0.4, 0.85, 1.3)
    pwl, windows, stop = blocks.staircase(points, start=2e-9, dwell=9e-9, first_dwell=12e-9)
    assert stop == pytest.approx(2e-9 + 12e-9 + 2 * 9e-9)
    assert windows[0] == pytest.approx((2e-9 + blocks.VCO_SETTLE, 14e-9))
    assert windows[2] == pytest.approx((23e-9 + blocks.VCO_SETTLE, 32e-9))
    assert [level for _, level in pwl][-1] == 1.3


# charge pump and PFD

def test_pump_currents_net_of_idle():
    idle = np.full(16, 2e-9)
    up_on = 40e-6 + 8e-6 * np.arange(16) + idle
    down_on = -(41e-6 + 8e-6 * np.arange(16)) + idle
    up, down = fit.pump_currents(up_on, down_on, idle)
    assert up[4] == pytest.approx(72e-6)
    assert down[4] == pytest.approx(73e-6)


def test_pump_that_sinks_on_up_fails():
    idle = np.zeros(16)
    up_on = -(40e-6 + 8e-6 * np.arange(16))
    with pytest.raises(fit.FitError):
        fit.pump_currents(up_on, up_on, idle)


def test_bleed_step_and_its_sign():
    assert fit.bleed_lsb(225e-9 + 1e-12, -225e-9 + 1e-12) == pytest.approx(15e-9)
    with pytest.raises(fit.FitError):
        fit.bleed_lsb(-225e-9, 225e-9)


def test_pfd_reset_pulse_and_skew():
    reset, skew = fit.pfd_timing(ref_edge=1.000e-9, fb_edge=1.010e-9, up_rise=1.100e-9, up_fall=1.400e-9,
                                 down_rise=1.125e-9, down_fall=1.405e-9)
    assert reset == pytest.approx(275e-12)
    assert skew == pytest.approx(15e-12)
    reset, skew = fit.pfd_timing(ref_edge=1.010e-9, fb_edge=1.000e-9, up_rise=1.125e-9, up_fall=1.405e-9,
                                 down_rise=1.100e-9, down_fall=1.400e-9)
    assert skew == pytest.approx(-15e-12)


def test_pfd_edges_out_of_order_fail():
    with pytest.raises(fit.FitError):
        fit.pfd_timing(1e-9, 1e-9, 1.1e-9, 1.05e-9, 1.1e-9, 1.4e-9)


# loop filter

FREQUENCIES = np.geomspace(100e3, 1e9, 41)


def test_filter_fit_recovers_r_c1_c2():
    admittance = fit.filter_admittance(FREQUENCIES, 25e3, 18e-12, 0.2e-12)
    resistance, c1, c2, residual = fit.filter_fit(FREQUENCIES, admittance)
    assert resistance == pytest.approx(25e3, rel=1e-4)
    assert c1 == pytest.approx(18e-12, rel=1e-4)
    assert c2 == pytest.approx(0.2e-12, rel=1e-4)
    assert residual < 1e-3


def test_filter_fit_of_another_network_fails():
    admittance = fit.filter_admittance(FREQUENCIES, 25e3, 18e-12, 0.2e-12)
    admittance = admittance + 1 / (60e3 + 1 / (2j * np.pi * FREQUENCIES * 1.5e-12))
    with pytest.raises(fit.FitError):
        fit.filter_fit(FREQUENCIES, admittance)


def test_filter_fit_of_missing_points_fails():
    admittance = fit.filter_admittance(FREQUENCIES, 25e3, 18e-12, 0.2e-12)
    admittance[10] = np.nan
    with pytest.raises(fit.FitError):
        fit.filter_fit(FREQUENCIES, admittance)


# DTC

def linear_delays(step=12e-12, codes=None):
    codes = fit.dtc_fit_codes() + [85, 170, 200] if codes is None else codes
    return {code: 2e-9 + step * code for code in codes}


def test_dtc_table_of_a_linear_dtc():
    delays = linear_delays()
    table = fit.dtc_table(*fit.dtc_segments(delays))
    assert table[0] == pytest.approx(2e-9)
    assert table[200] == pytest.approx(2e-9 + 200 * 12e-12)
    assert table[255] - table[254] == pytest.approx(12e-12)
    error, checks = fit.table_error(table, delays)
    assert error == pytest.approx(0, abs=1e-18)
    assert sorted(checks) == [85, 170, 200]


def test_dtc_segments_take_a_step_at_the_msb():
    # the top bit adds 20 ps more with the low bits set than alone, so each half has its own start
    delays = {code: 2e-9 + 12e-12 * code + (20e-12 if code >= 128 else 0) for code in
              fit.dtc_fit_codes() + [150]}
    table = fit.dtc_table(*fit.dtc_segments(delays))
    assert table[150] == pytest.approx(delays[150])
    assert table[128] - table[127] == pytest.approx(32e-12)


def test_table_error_is_the_largest_miss():
    delays = linear_delays()
    delays[85] += 7e-12
    delays[170] -= 3e-12
    error, _ = fit.table_error(fit.dtc_table(*fit.dtc_segments(delays)), delays)
    assert error == pytest.approx(7e-12)


def test_dtc_table_needs_every_fit_code():
    delays = linear_delays()
    del delays[191]
    with pytest.raises(fit.FitError):
        fit.dtc_segments(delays)


def test_dtc_bit_that_takes_delay_away_fails():
    delays = linear_delays()
    delays[16] = 1.9e-9
    with pytest.raises(fit.FitError):
        fit.dtc_segments(delays)


def test_dtc_table_without_checks_fails():
    delays = linear_delays(codes=fit.dtc_fit_codes())
    with pytest.raises(fit.FitError):
        fit.table_error(fit.dtc_table(*fit.dtc_segments(delays)), delays)


# area

def test_area_counts_every_instance():
    subcircuits = read_subcircuits([CASES / "blocks_area.spice"])
    counted = fit.device_area("top", subcircuits)
    assert counted["mosfet"] == pytest.approx(2 * 2 * 0.5 + 1.5 * 0.15)
    assert counted["mim"] == pytest.approx(2 * 100)
    assert counted["resistor"] == pytest.approx(2 * 20)


def test_area_of_an_undefined_cell_fails():
    subcircuits = read_subcircuits([CASES / "blocks_area.spice"])
    del subcircuits["drawn"]
    with pytest.raises(fit.FitError):
        fit.device_area("top", subcircuits)


# deck output

def test_printed_value_and_its_failures():
    text = "bb_span_late = 3.125E-13\nvhold = 0.8437\nvhold = 0.8438\n"
    assert blocks.printed(text, "vhold") == pytest.approx(0.8438)
    with pytest.raises(BenchError):
        blocks.printed(text, "icp_up_3")
    with pytest.raises(BenchError):
        blocks.printed("bb_span_early = \n", "bb_span_early")


# figures on the plan's nominal tables

def test_nominal_loop_figures():
    figures = blocks.loop_figures(model.nominal_tables())
    assert 1.5 < figures["bw_min_mhz"] < figures["bw_max_mhz"] < 4.5
    assert figures["pm_min_deg"] > 45


def test_nominal_cold_start_and_dtc_trim():
    tables = model.nominal_tables()
    icodes = model.icode_table(tables)
    settle, sequencer = blocks.cold_start(tables, 20.1, icodes, 5.0)
    assert settle is not None and settle < 20e-6
    figures = blocks.dtc_gain_figures(tables)
    assert abs(figures["dtc_gain_error_pct"]) < 1
    assert figures["dtc_gain_error_untrimmed_pct"] == pytest.approx((80 / (1 / 1.005e9 / 12e-12) - 1) * 100,
                                                                    rel=1e-3)


def _drift_curves(tables, hot_scale):
    return {blocks._temp_key(-40): {"vco_vctrl": tables.vco_vctrl, "vco_freq": tables.vco_freq},
            blocks._temp_key(125): {"vco_vctrl": tables.vco_vctrl,
                                    "vco_freq": [[hot_scale * f for f in curve] for curve in tables.vco_freq]}}


def test_drift_run_with_the_tracking_path():
    tables = model.nominal_tables()
    # 8% slower when hot: the tracking path takes it and vctrl comes back to vhold
    figures = blocks.drift_figures(tables, _drift_curves(tables, 0.92))
    assert figures["drift_ok"] == 1
    assert figures["drift_vctrl_offset_max_v"] < 0.01
    # the nominal bands are 10% apart, so the search leaves up to 5% and the hot ring 8% more
    assert tables.track_factor(tables.vhold + figures["drift_track_offset_max_v"]) == pytest.approx(
        1.05 / 0.92, rel=0.02)


def test_drift_beyond_the_tracking_range_fails():
    tables = model.nominal_tables()
    figures = blocks.drift_figures(tables, _drift_curves(tables, 0.75))
    assert figures["drift_ok"] == 0


def test_track_ratio_is_the_band_mean_at_vhold():
    curves = [[0.8, 0.9, 1.0, 1.1, 1.2], [1.6, 1.8, 2.0, 2.2, 2.6]]
    ratio, spread = blocks.track_ratio(curves, (-0.3, -0.15, 0.0, 0.15, 0.3))
    assert ratio == pytest.approx([0.8, 0.9, 1.0, 1.1, 1.25])
    assert spread == pytest.approx(0.1)
    with pytest.raises(BenchError):
        blocks.track_ratio(curves, (-0.3, -0.15, -0.05, 0.15, 0.3))
    with pytest.raises(BenchError):
        blocks.track_ratio([[1.2, 1.1, 1.0, 0.9, 0.8]], (-0.3, -0.15, 0.0, 0.15, 0.3))


# bands in use

def test_full_bands_centre_on_the_bands_in_use():
    hold = [1.4e9 / 1.1 ** band for band in range(16)]
    used, bands = blocks.full_bands(hold)
    assert used == [3, 4, 5]
    assert len(bands) == blocks.FULL_BANDS and bands[0] <= used[0] - 1 and bands[-1] >= used[-1] + 1


def test_full_bands_at_the_fast_end_stay_inside_the_bank():
    hold = [1.05e9 / 1.1 ** band for band in range(16)]
    used, bands = blocks.full_bands(hold)
    assert used[0] == 0 and bands == list(range(blocks.FULL_BANDS))


def test_full_bands_refuse_too_many_bands_in_use():
    hold = [1.1e9 / 1.02 ** band for band in range(16)]
    with pytest.raises(BenchError, match="more than"):
        blocks.full_bands(hold)


def test_unmeasured_bands_take_the_nearest_shape_at_their_own_hold_point():
    curves = curves_with()
    hold = list(curves[:, 4])
    measured = {band: curves[band] for band in (3, 4, 5)}
    _, filled = blocks.fill_bands(measured, hold, VOLTS)
    assert np.allclose(filled[3:6], curves[3:6])
    assert filled[10] == pytest.approx(curves[5] * hold[10] / hold[5])
    assert filled[10][4] == pytest.approx(hold[10])
