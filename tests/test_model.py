import json
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from clamod import model
from clamod.model import BlockTables, LoopModel, TableError, nominal_tables

CASES = Path(__file__).resolve().parent / "cases"
TABLES = nominal_tables()
BAND = 4
ICODE = 4


# Tables

def test_json_round_trip():
    assert BlockTables.from_json(TABLES.to_json()) == TABLES
    assert BlockTables.from_json((CASES / "nominal_tables.json").read_text()) == TABLES


def garbled(**changes):
    data = json.loads(TABLES.to_json())
    data.update(changes)
    return json.dumps(data)


GARBLED = {
    "fifteen bands": garbled(vco_freq=TABLES.vco_freq[:15]),
    "short curves": garbled(vco_freq=[curve[:-1] for curve in TABLES.vco_freq]),
    "255 DTC codes": garbled(dtc_delay=TABLES.dtc_delay[:255]),
    "zero current": garbled(icp_up=TABLES.icp_up[:15] + [0.0]),
    "falling vctrl": garbled(vco_vctrl=TABLES.vco_vctrl[::-1]),
    "falling curves": garbled(vco_freq=[curve[::-1] for curve in TABLES.vco_freq]),
    "reversed window": garbled(window=[1.3, 0.4]),
    "vhold outside": garbled(vhold=1.5),
    "text for a number": garbled(lpf_c2="0.2p"),
    "fractional divide": garbled(mon_divide=16.0),
    "null": garbled(retime_delay=None),
    "unknown key": garbled(extra=1),
    "nan": TABLES.to_json().replace('"lpf_r": 25000.0', '"lpf_r": NaN'),
    "missing key": TABLES.to_json().replace('"lpf_r": 25000.0,', ''),
    "tracking not spanning vhold": garbled(track_offset=[0.1, 0.2, 0.3, 0.35, 0.4, 0.45, 0.5]),
    "tracking ratio falling": garbled(track_ratio=TABLES.track_ratio[::-1]),
    "short tracking ratio": garbled(track_ratio=TABLES.track_ratio[:-1]),
    "zero tracking rate": garbled(track_rate=0.0),
    "not an object": "[]",
    "cut short": TABLES.to_json()[:1000],
}


@pytest.mark.parametrize("text", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_table_raises(text):
    with pytest.raises(TableError):
        BlockTables.from_json(text)


def test_nan_in_a_list_raises():
    with pytest.raises(TableError):
        replace(TABLES, icp_dn=TABLES.icp_dn[:3] + [math.nan] + TABLES.icp_dn[4:])


def test_oscillator_helpers():
    assert TABLES.vco_frequency(BAND, 0.85) == pytest.approx(1e9)
    assert TABLES.kvco(BAND, 0.85) == pytest.approx(200e6)
    assert TABLES.lock_vctrl(BAND, 1.005e9) == pytest.approx(0.875)
    low, high = TABLES.occupied_range(BAND)
    down, up = TABLES.reach_need(BAND)
    assert TABLES.vco_frequency(BAND, low) == pytest.approx(1e9 * (1 - down))
    assert TABLES.vco_frequency(BAND, high) == pytest.approx(1e9 * (1 + up))
    # Half of 1 - 1/1.5 * 1.4, one 6.25 MHz count, 3% drift
    assert down == pytest.approx((1 - 1.4 / 1.5) / 2 + 0.00625 + 0.03)


def test_icode_table_is_flat_at_nominal():
    assert model.icode_table(TABLES) == [ICODE] * 16
    steep = replace(TABLES, vco_freq=[[1e9 + 2 * (f - 1e9) for f in curve] if band == 7 else curve
                                      for band, curve in enumerate(TABLES.vco_freq)])
    assert model.icode_table(steep)[7] < ICODE


# Sampled loop

def test_plan_numbers_with_the_plans_estimate():
    crossover, margin = model.sampled_loop(TABLES, BAND, 20, 0.85, ICODE, method="half_period")
    assert crossover == pytest.approx(3e6, rel=0.1)
    assert margin == pytest.approx(60, abs=5)


def test_sampling_costs_less_than_half_a_period():
    crossover, margin = model.sampled_loop(TABLES, BAND, 20, 0.85, ICODE)
    _, estimate = model.sampled_loop(TABLES, BAND, 20, 0.85, ICODE, method="half_period")
    _, unsampled = model.continuous_loop(TABLES, BAND, 20, 0.85, ICODE,
                                         delay=TABLES.loop_delay(1e9))
    assert crossover == pytest.approx(3e6, rel=0.1)
    assert estimate < margin < unsampled


def test_continuous_case_by_hand():
    # C2 -> 0 and no delay: |L| = K·sqrt(1 + (w·R·C1)²)/w² with K = Icp·Kvco/(N·C1) = 4.1667e13/s²,
    # so w² = (K²·tz² + sqrt(K⁴·tz⁴ + 4K²))/2 gives 3.0048 MHz and atan(w·tz) = 83.29°
    tables = replace(TABLES, lpf_c2=1e-18)
    crossover, margin = model.continuous_loop(tables, BAND, 20, 0.85, ICODE)
    assert crossover == pytest.approx(3.0048e6, rel=1e-3)
    assert margin == pytest.approx(83.29, abs=0.05)


def test_sampled_loop_is_the_alias_sum():
    loop = model.loop_gain(TABLES, BAND, 20, 0.85, ICODE)
    for frequency in (0.3e6, 3e6, 20e6):
        aliases = frequency + np.arange(-20000, 20001) * model.REFERENCE_FREQUENCY
        assert loop.sampled(frequency) == pytest.approx(np.sum(loop.continuous(aliases)), rel=1e-3)


# Edge model

def test_phase_step_follows_the_linear_loop():
    step = 300e-12
    loop_model = LoopModel(TABLES, 20.0, BAND, ICODE)
    loop_model.run(20)
    loop_model.shift_reference(step)
    errors = np.array([record.phase_error for record in loop_model.run(100)])

    loop = model.loop_gain(TABLES, BAND, 20, 0.85, ICODE,
                           delay=TABLES.retime_delay + TABLES.dtc_delay[0])
    predicted = model.predicted_phase_step(loop, step, 100)
    assert errors[0] == pytest.approx(-step, abs=1e-15)
    assert np.max(np.abs(errors - predicted)) < 1e-12
    # 1 µs after the step
    assert abs(errors[50]) < 0.05 * step
    assert errors[50] / predicted[50] == pytest.approx(1, rel=0.1)


def test_frequency_step_relocks():
    gain = TABLES.dtc_gain(20.1 * model.REFERENCE_FREQUENCY)
    loop_model = LoopModel(TABLES, 20.0, BAND, ICODE, gain=gain)
    loop_model.run(100)
    loop_model.nf = 20.1
    records = loop_model.run(400)
    frequency = np.mean([record.vco_frequency for record in records[-50:]])
    assert frequency == pytest.approx(20.1 * model.REFERENCE_FREQUENCY, rel=100e-6)
    assert max(abs(record.phase_error) for record in records[-20:]) < 2 * TABLES.dtc_lsb
    assert records[-1].vctrl == pytest.approx(TABLES.lock_vctrl(BAND, 1.005e9), abs=5e-3)


def fractional_errors(gain, cycles=600, settled=300):
    records = LoopModel(TABLES, 20.1, BAND, ICODE, gain=gain).run(cycles)[-settled:]
    errors = np.array([record.phase_error for record in records])
    ideal = np.array([gain / 256 * record.residue / 65536 for record in records])
    quantization = (np.array([record.code for record in records]) - ideal) * TABLES.dtc_lsb
    return errors, quantization


def test_dtc_cancels_the_fractional_residue():
    period = 1 / (20.1 * model.REFERENCE_FREQUENCY)
    errors, quantization = fractional_errors(TABLES.dtc_gain(1 / period))
    # What is left beyond the DTC's own rounding of each edge
    assert np.max(np.abs(errors - quantization)) < 5e-12
    assert np.sqrt(np.mean(errors ** 2)) < TABLES.dtc_lsb

    errors, _ = fractional_errors(0)
    assert np.max(np.abs(errors)) > 0.75 * period


def test_static_offset_from_mismatch_skew_and_bleed():
    # fb early by e: Iup·tr = Idn·(tr - e') with e' = e + skew, and the bleed's charge a cycle on top
    tables = replace(TABLES, icp_up=[1.05 * i for i in TABLES.icp_dn], pfd_skew=3e-12)
    record = LoopModel(tables, 20.0, BAND, ICODE).run(600)[-1]
    assert record.phase_error == pytest.approx(-0.05 * TABLES.reset_pulse - 3e-12, abs=1e-14)
    assert record.early

    record = LoopModel(TABLES, 20.0, BAND, ICODE, bleed=5).run(600)[-1]
    charge = TABLES.bleed_current(5) * model.REFERENCE_FREQUENCY ** -1
    assert record.phase_error == pytest.approx(-charge / TABLES.icp_dn[ICODE], abs=1e-14)
    record = LoopModel(TABLES, 20.0, BAND, ICODE, bleed=5 | 16).run(600)[-1]
    assert record.phase_error == pytest.approx(charge / TABLES.icp_up[ICODE], abs=1e-14)
    assert not record.early


def test_bb_offset_moves_the_sign():
    # One bleed step sinking leaves fb 4 ps late, inside a 5 ps offset
    tables = replace(TABLES, bb_offset=5e-12)
    loop_model = LoopModel(tables, 20.0, BAND, ICODE, bleed=16 | 1)
    record = loop_model.run(600)[-1]
    assert 0 < record.phase_error < tables.bb_offset and record.early
    assert loop_model.lms_inputs() == (1, 1 << 16)


def test_hold_parks_vctrl():
    loop_model = LoopModel(TABLES, 20.0, BAND, ICODE, vctrl=0.0, hold=True)
    record = loop_model.run(60)[-1]
    end = record.ref_time + model.REFERENCE_FREQUENCY ** -1 / 2
    assert loop_model.v2 == pytest.approx(TABLES.vhold * (1 - math.exp(-end / model.HOLD_TIME_CONSTANT)))


def test_tracking_factor():
    assert TABLES.track_factor(TABLES.vhold) == pytest.approx(1.0)
    assert TABLES.track_factor(TABLES.vhold + 0.3) == pytest.approx(1.23)
    assert TABLES.track_factor(TABLES.vhold - 0.15) == pytest.approx(0.885)
    assert TABLES.track_factor(TABLES.vhold + 1.0) == pytest.approx(1.24)
    assert TABLES.track_for(1.115) == pytest.approx(TABLES.vhold + 0.15)
    assert TABLES.track_limits() == pytest.approx((TABLES.vhold - 0.4, TABLES.vhold + 0.4))


def test_tracking_brings_vctrl_back_to_vhold():
    # A ring 5% fast locks 0.25 V below vhold, and the tracking path takes the 5% over. Rate and
    # slew are raised tenfold so the 10 us time constant settles inside the run.
    fast = replace(TABLES, vco_freq=[[1.05 * f for f in curve] for curve in TABLES.vco_freq],
                   track_rate=10 * TABLES.track_rate, track_slew=10 * TABLES.track_slew)
    loop_model = LoopModel(fast, 20.0, BAND, ICODE)
    assert loop_model.v2 == pytest.approx(TABLES.vhold - 0.05 / 1.05 / 0.2, abs=1e-3)
    records = loop_model.run(4000)
    assert records[-1].vctrl == pytest.approx(TABLES.vhold, abs=5e-3)
    assert loop_model.vtrack == pytest.approx(fast.track_for(1 / 1.05), abs=2e-3)
    frequency = np.mean([record.vco_frequency for record in records[-50:]])
    assert frequency == pytest.approx(1e9, rel=100e-6)
    assert not loop_model.track_end


def test_tracking_direction_and_slew():
    loop_model = LoopModel(TABLES, 20.0, BAND, ICODE)
    start = loop_model.vtrack
    loop_model._advance_tracking(TABLES.vhold + 0.01, 1e-6)
    assert loop_model.vtrack - start == pytest.approx(TABLES.track_rate * 0.01 * 1e-6)
    loop_model._advance_tracking(TABLES.vhold - 0.5, 1e-6)
    assert loop_model.vtrack - start == pytest.approx(TABLES.track_rate * 0.01 * 1e-6 - TABLES.track_slew * 1e-6)


def test_hold_parks_vtrack_and_the_flag():
    loop_model = LoopModel(TABLES, 20.0, BAND, ICODE, vtrack=TABLES.vhold + 0.35)
    assert loop_model.track_end
    loop_model.vtrack = TABLES.vhold - 0.28
    assert loop_model.track_end
    loop_model.vtrack = TABLES.vhold - 0.26
    assert not loop_model.track_end
    loop_model.vtrack = TABLES.vhold + 0.3
    loop_model.hold = True
    loop_model.run(50)
    assert abs(loop_model.vtrack - TABLES.vhold) < 1e-3
    assert not loop_model.track_end


def test_registers_take_effect_on_their_clocks():
    loop_model = LoopModel(TABLES, 20.1, BAND, ICODE, gain=100 * 256, mash_enabled=False)
    loop_model.run(5)
    loop_model.gain = 80 * 256
    loop_model.mash_enabled = True
    assert loop_model.mash.gain == 100 * 256 and loop_model.gain == 80 * 256
    loop_model.step()
    assert loop_model.mash.gain == 80 * 256


def test_mash_off_divides_by_nint():
    records = LoopModel(TABLES, 20.1, BAND, ICODE, mash_enabled=False).run(400)
    assert {record.code for record in records} == {0}
    assert records[-1].vco_frequency == pytest.approx(1e9, rel=1e-6)


def test_mon_clk_edges():
    records = LoopModel(TABLES, 20.0, BAND, ICODE, mon_count=3).run(200)
    edges = np.concatenate([record.mon_edges for record in records[100:]])
    assert len(edges) == 125
    assert np.diff(edges) == pytest.approx(16e-9, rel=1e-9)


def test_residue_is_the_one_the_edge_used():
    loop_model = LoopModel(TABLES, 20.1, BAND, ICODE, gain=100 * 256)
    records = loop_model.run(40)
    assert [record.residue for record in records[:2]] == [None, None]
    for record in records[3:]:
        assert record.code == pytest.approx(100 * record.residue / 65536, abs=1)


def test_acquisition_range_lies_inside_the_occupied_range():
    for band in (0, 4, 15):
        low, high = TABLES.acquisition_range(band)
        occupied = TABLES.occupied_range(band)
        assert occupied[0] <= low < TABLES.vhold < high <= occupied[1]


def test_tracking_time_constant_of_the_nominal_tables():
    from clamod.model import TRACK_TIME_CONSTANT, track_time_constant
    assert track_time_constant(TABLES) == pytest.approx(TRACK_TIME_CONSTANT, rel=0.05)
