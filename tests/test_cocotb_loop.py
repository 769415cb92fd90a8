import math
from dataclasses import replace
from types import SimpleNamespace

import pytest

from clamod import logic_cases
from clamod.cocotb_loop import (DIVIDER_EDGE, LOCKED, STICKY_FLAGS, TRACK_END, TRACK_END_LEVEL, RtlLoop,
                                mean_frequency, settle_cycle, state_of)
from clamod.model import nominal_tables

REFERENCE_PERIOD = 20e-9


def history(frequencies):
    """Cycle states whose phase advances at the given frequency in each reference cycle."""
    states, cycles = [], 0.0
    for index, frequency in enumerate(frequencies):
        cycles += frequency * REFERENCE_PERIOD
        states.append(SimpleNamespace(cycle=index, time=(index + 1) * REFERENCE_PERIOD, vco_cycles=cycles))
    return states


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_cycle_known_answer(sign):
    target = 1.005e9
    states = history([target * (1 + sign * 300e-6)] * 500 + [target] * 500)
    assert mean_frequency(states, 100, 200) == pytest.approx(target * (1 + sign * 300e-6), rel=1e-9)
    # The 32-cycle mean ending at cycle k holds 531 - k cycles of the offset, a third of them at k = 520.3
    assert settle_cycle(states, target, 100e-6, 32, 0) == 521
    assert settle_cycle(states, target, 400e-6, 32, 0) == 32


def test_settle_cycle_never_settled_or_too_short():
    target = 1e9
    assert settle_cycle(history([target * 1.001] * 200), target, 100e-6, 32, 0) is None
    assert settle_cycle(history([target] * 20), target, 100e-6, 32, 0) is None
    assert math.isnan(mean_frequency(history([target] * 4), 2, 2))


def test_monitor_figures_without_a_result_fail(monkeypatch):
    detect = {"passed": True, "value": 1024, "reason": "", "cpu_s": 1.0}
    monkeypatch.setattr(logic_cases, "run_cases", lambda *arguments: ({"monitor_detect": detect}, 1.0))
    with pytest.raises(RuntimeError, match="monitor_quiet"):
        logic_cases.monitor_figures(None)


def test_register_round_trip(tmp_path):
    failures, results, _, missing = logic_cases.run_bench(
        work_dir=tmp_path, cases=("register_readback",), module="register_cases")
    assert not missing
    assert results["register_readback"]["passed"], results["register_readback"]["reason"]
    assert failures == 0


def test_failed_cases_are_counted(tmp_path, capsys):
    cases = ("wrong_reset_expected", "register_readback", "harness_stops")
    failures = logic_cases.report(work_dir=tmp_path, cases=cases, module="register_cases")
    assert failures == 2
    listed = capsys.readouterr().err
    assert "wrong_reset_expected: FAIL" in listed
    assert "harness_stops: FAIL" in listed and "gave up on purpose" in listed
    assert "register_readback: pass" in listed


@pytest.mark.parametrize("offset, steps", [(20e-12, -5.0), (-20e-12, 5.0)])
def test_expected_bleed_sign_and_size(offset, steps):
    assert logic_cases.expected_bleed(replace(nominal_tables(), bb_offset=offset), icode=4) == pytest.approx(steps)


@pytest.mark.parametrize("nf, band, frequency", [(22.0, 0, 1.085e9), (18.0, 15, 0.915e9)])
def test_end_band_tables(nf, band, frequency):
    tables = nominal_tables()
    scaled = logic_cases.end_band_tables(tables, nf, 15e6)
    assert scaled.vco_frequency(band, scaled.vhold) == pytest.approx(frequency, rel=1e-9)
    ratio = scaled.vco_frequency(7, 1.0) / tables.vco_frequency(7, 1.0)
    assert ratio == pytest.approx(frequency / tables.vco_frequency(band, tables.vhold), rel=1e-9)


def test_status_fields():
    word = TRACK_END_LEVEL | TRACK_END | LOCKED << 8 | 1
    assert state_of(word) == LOCKED
    assert word & STICKY_FLAGS == TRACK_END
    assert logic_cases.flag_names(word) == "track_end"
    assert logic_cases.flag_names(0x8FE) == ("lock_lost, band_fail, cal_fail, monitor_error, bad_nf, "
                                             "bad_band, track_end")
    assert STICKY_FLAGS == 0x87E


@pytest.mark.parametrize("offset", [0.29, -0.29])
def test_vtrack_preset_keeps_the_ring_where_it_was(offset):
    tables = nominal_tables()
    model = RtlLoop(tables, 20.0, band=4, icode=3, vctrl=None, hold=False, vco_enabled=True)
    model.sync = lambda kind, when: (4, 0, 0) if kind == DIVIDER_EDGE else None
    for _ in range(20):
        model.step()
    before, vctrl = model._vco_frequency(model.v2), model.v2
    assert not model.track_end
    model.vtrack_preset = tables.vhold + offset
    model.step()
    assert model.change_cycle == 20 and model.track_end
    assert model.vtrack == pytest.approx(tables.vhold + offset, abs=1e-6)
    assert model._vco_frequency(model.v2) == pytest.approx(before, rel=1e-9)
    assert model.v2 == pytest.approx(vctrl, abs=1e-6)
