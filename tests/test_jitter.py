"""Known answers for the jitter estimate's sums, kicks and noise parsing."""

import json
import math

import numpy as np
import pytest

from clamod import jitter, model
from clamod.runs import BenchError


class FirstOrder:
    """A loop whose closed-loop response is 1/(1 + jf/fc)."""

    def __init__(self, corner):
        self.corner = corner

    def sampled(self, frequency):
        return self.corner / (1j * np.asarray(frequency, dtype=float))


def first_order_integral(level, corner, low, high):
    return level * corner * (math.atan(high / corner) - math.atan(low / corner))


# loop sums

@pytest.mark.parametrize("corner", [300e3, 3e6])
def test_white_reference_source_through_a_first_order_loop(corner):
    grid = jitter.frequency_grid()
    level = 1e-25
    total, results = jitter.estimate(FirstOrder(corner), {"ref": ("ref", grid, np.full_like(grid, level))}, grid)
    expected = math.sqrt(first_order_integral(level, corner, *jitter.BAND_EDGES))
    assert total == pytest.approx(expected, rel=2e-3)
    assert results["ref"]["jitter"] == total


def test_free_running_vco_source_sees_the_high_pass():
    grid = jitter.frequency_grid()
    corner, level = 2e6, 4e-26
    vco = level * corner ** 2 / grid ** 2
    total, _ = jitter.estimate(FirstOrder(corner), {"vco": ("vco", grid, vco)}, grid)
    assert total == pytest.approx(math.sqrt(first_order_integral(level, corner, *jitter.BAND_EDGES)), rel=2e-3)

    # the same spectrum taken as a reference-side source is far larger, so a swapped side shows
    swapped, _ = jitter.estimate(FirstOrder(corner), {"vco": ("ref", grid, vco)}, grid)
    assert swapped > 3 * total


def test_sources_add_in_power():
    grid = jitter.frequency_grid()
    sources = {"a": ("ref", grid, np.full_like(grid, 1e-25)), "b": ("ref", grid, np.full_like(grid, 3e-25))}
    total, results = jitter.estimate(FirstOrder(1e6), sources, grid)
    assert results["b"]["jitter"] == pytest.approx(math.sqrt(3) * results["a"]["jitter"], rel=1e-9)
    assert total == pytest.approx(2 * results["a"]["jitter"], rel=1e-9)


@pytest.mark.parametrize("garble", ["nan", "negative", "shape", "side", "narrow"])
def test_estimate_refuses_a_garbled_source(garble):
    grid = jitter.frequency_grid()
    psd = np.full_like(grid, 1e-25)
    side, frequency = "ref", grid
    if garble == "nan":
        psd[5] = np.nan
    elif garble == "negative":
        psd[5] = -1e-25
    elif garble == "shape":
        psd = psd[:-1]
    elif garble == "side":
        side = "pfd"
    else:
        frequency = np.geomspace(1e3, 5e3, grid.size)
    with pytest.raises(BenchError):
        jitter.estimate(FirstOrder(1e6), {"x": (side, frequency, psd)}, grid)


def test_fitted_loop_passes_low_offsets_and_suppresses_the_vco_there():
    tables = model.nominal_tables()
    loop = model.loop_gain(tables, 4, 20.1, tables.vhold, 4)
    response = jitter.closed_loop(loop, np.array([10e3, 100e6 / 5]))
    assert abs(response[0]) == pytest.approx(1, abs=0.01)
    assert abs(1 - response[0]) < 0.01


def test_vctrl_noise_to_edge_time():
    # 1 uV/rtHz at vctrl, 250 MHz/V on 1 GHz: 250 Hz/rtHz of frequency noise is 2.5e-7/(2 pi f) s/rtHz
    psd = jitter.vco_from_vctrl(np.array([1e-12]), np.array([1e6]), 250e6, 1e9)
    assert psd[0] == pytest.approx((2.5e-7 / (2 * math.pi * 1e6)) ** 2, rel=1e-12)


# sequences

def test_white_sequence_has_a_flat_psd_of_twice_its_variance_over_the_rate():
    period = 20e-9
    sigma = 3e-12
    errors = np.random.default_rng(1).normal(0, sigma, 65536)
    frequency, psd = jitter.sequence_psd(errors, period)
    assert np.mean(psd) == pytest.approx(2 * sigma ** 2 * period, rel=0.03)
    assert frequency[-1] == pytest.approx(0.5 / period)


def test_first_order_shaping_of_a_sequence():
    period = 20e-9
    white = np.random.default_rng(2).uniform(-0.5, 0.5, 65537) * 20e-12
    frequency, psd = jitter.sequence_psd(np.diff(white), period)
    expected = 2 * period * np.var(white) * 4 * np.sin(np.pi * frequency * period) ** 2
    high = frequency > 5e6
    assert np.mean(psd[high]) == pytest.approx(np.mean(expected[high]), rel=0.05)
    assert np.mean(psd[frequency < 200e3]) < 0.01 * np.mean(psd[high])


def test_short_or_garbled_sequence_fails():
    with pytest.raises(BenchError):
        jitter.sequence_psd(np.zeros(100), 20e-9)
    bad = np.zeros(3 * jitter.DTC_SEGMENT)
    bad[7] = np.inf
    with pytest.raises(BenchError):
        jitter.sequence_psd(bad, 20e-9)


def test_dtc_errors_of_a_straight_dtc():
    tables = model.nominal_tables()
    quantization, inl, slope = jitter.dtc_errors(tables, 20.1, 83 * 256, cycles=8192)
    assert slope == pytest.approx(tables.dtc_lsb, rel=1e-6)
    assert np.max(np.abs(inl)) < 1e-15
    assert np.max(np.abs(quantization)) < slope
    frequency, psd = jitter.sequence_psd(quantization, 20e-9)
    assert np.mean(psd[frequency < 500e3]) < 0.05 * np.mean(psd[frequency > 10e6])


# charge kicks

def test_kick_steps_give_phase_and_sensitivity():
    period = 1e-9
    clean = np.arange(200) * period + 0.3e-9
    node_rises = clean - 0.2e-9
    times = jitter.kick_times(period, kicks=4, start=20e-9)
    kicked = clean.copy()
    steps = [-2e-12, 1e-12, 0.0, 3e-12]
    for time, step in zip(times, steps):
        kicked[clean > time + 2 * jitter.KICK_RAMP + jitter.KICK_FLAT] += step
    phases, sensitivity, found = jitter.kick_phase_steps(kicked, clean, node_rises, times)
    assert found == pytest.approx(period)
    middle = jitter.KICK_RAMP + jitter.KICK_FLAT / 2
    expected_phases = [((time + middle - 0.1e-9) / period) % 1 for time in times]
    order = np.argsort(expected_phases)
    assert phases == pytest.approx(np.asarray(expected_phases)[order], abs=1e-9)
    # an earlier edge is a phase advance, so the -2 ps kick reads positive
    expected = [-2 * math.pi * step / period / jitter.KICK_CHARGE for step in steps]
    assert sensitivity == pytest.approx(np.asarray(expected)[order], rel=1e-6, abs=1e3)


def test_kick_steps_fail_without_edges_after_the_last_kick():
    period = 1e-9
    clean = np.arange(30) * period
    times = jitter.kick_times(period, kicks=8, start=5e-9)
    with pytest.raises(BenchError):
        jitter.kick_phase_steps(clean, clean, clean, times)


def test_kick_steps_fail_when_the_runs_do_not_pair():
    period = 1e-9
    clean = np.arange(60) * period
    with pytest.raises(BenchError):
        jitter.kick_phase_steps(clean + 0.4e-9, clean, clean, jitter.kick_times(period, kicks=4, start=5e-9))


# ring noise through the ISF

def test_ring_white_noise_takes_gamma_rms_and_flicker_gamma_dc():
    grid = np.array([1e5, 1e6])
    frequency = np.array([1e3, 1e9])
    white, flicker = 4e-24, 9e-22
    spectra = {"xvco.xmn1": (np.full(2, white + flicker), np.full(2, flicker))}
    gamma = 2e12
    # Gamma of +g and -g at two bias points: rms g, mean zero
    phase_data = [(frequency, spectra), (frequency, spectra)]
    total, low = jitter.ring_spectra(phase_data, [gamma, -gamma], {"xvco.xmn1"}, grid)
    assert total == pytest.approx(gamma ** 2 * white / (2 * np.pi * grid) ** 2, rel=1e-9)
    assert np.all(low < 1e-12 * total)
    # the same Gamma at both points converts the flicker too
    total, low = jitter.ring_spectra(phase_data, [gamma, gamma], {"xvco.xmn1"}, grid)
    assert total == pytest.approx(gamma ** 2 * (white + flicker) / (2 * np.pi * grid) ** 2, rel=1e-9)


def test_ring_spectra_fail_on_a_missing_device():
    frequency = np.array([1e3, 1e9])
    spectra = {"xvco.xmn1": (np.ones(2), np.zeros(2))}
    with pytest.raises(BenchError):
        jitter.ring_spectra([(frequency, spectra)], [1.0], {"xvco.xmp1"}, np.array([1e6]))


# ngspice noise output

def test_device_spectra_sum_parts_by_device():
    data = {
        "frequency": np.array([1e3, 1e6]),
        "onoise_spectrum": np.sqrt([6.0, 2.0]),
        "onoise.m.xvco.xmn1.msky130_fd_pr__nfet_01v8": np.array([2.0, 1.0]),
        "onoise.m.xvco.xmn1.msky130_fd_pr__nfet_01v8.1overf": np.array([1.5, 0.1]),
        "onoise.m.xvco.xmn1.msky130_fd_pr__nfet_01v8.id": np.array([1.3, 0.99]),
        "onoise_r.xlpf.xr1.rbody": np.array([1.0, 1.0]),
        "onoise_r.xlpf.xr1.rbody_1overf": np.array([0.5, 0.0]),
        "onoise_r.xlpf.xr1.rhead": np.array([1.0, 0.0]),
    }
    devices = jitter.device_spectra(data)
    assert set(devices) == {"xvco.xmn1", "xlpf.xr1"}
    assert devices["xvco.xmn1"][0] == pytest.approx([4.0, 1.0])
    assert devices["xvco.xmn1"][1] == pytest.approx([2.25, 0.01])
    assert devices["xlpf.xr1"][0] == pytest.approx([2.0, 1.0])
    assert devices["xlpf.xr1"][1] == pytest.approx([0.25, 0.0])


def test_noise_output_missing_a_device_kind_fails():
    data = {"onoise_spectrum": np.array([2.0]), "onoise.m.xvco.xmn1.msky130_fd_pr__nfet_01v8": np.array([1.0]),
            "onoise.q.xbias.xq1": np.array([1.7])}
    with pytest.raises(BenchError):
        jitter.device_spectra(data)


def test_jitter_is_skipped_off_its_corner():
    from clamod import blocks
    assert blocks.jitter_figure(None, None, None, "tt") == {}


def test_noise_output_without_device_detail_fails():
    with pytest.raises(BenchError):
        jitter.device_spectra({"frequency": np.ones(2), "onoise_spectrum": np.ones(2)})


def test_missing_noise_file_fails(tmp_path):
    with pytest.raises(BenchError):
        jitter.read_noise(tmp_path / "absent.raw")


def test_garbled_noise_file_fails(tmp_path):
    path = tmp_path / "garbled.raw"
    path.write_text("Title: x\nNo. Variables: 2\nsomething else\n")
    with pytest.raises(BenchError):
        jitter.read_noise(path)


def test_switched_pump_weights_white_by_duty_and_flicker_by_its_square():
    frequency = np.array([1e3, 1e9])
    grid = np.array([1e6])
    on = (np.full(2, 5.0), np.full(2, 4.0))
    idle = (np.full(2, 0.0), np.full(2, 0.0))
    assert jitter.switched(on, idle, 0.1, frequency, grid)[0] == pytest.approx(0.1 * 1.0 + 0.01 * 4.0)


def test_plot_refuses_a_garbled_record(tmp_path):
    path = tmp_path / "jitter.json"
    path.write_text(json.dumps({"corner": "ss", "frequency": [1, 2]}))
    with pytest.raises(KeyError):
        jitter.plot(path, tmp_path / "out.png")
