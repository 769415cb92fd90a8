"""Known answers for the model-against-transistor step comparison."""

import numpy as np
import pytest

from clamod import model, stepcompare
from clamod.runs import BenchError

PERIOD = 20e-9


def edges_with_errors(errors, first=20e-9, step_at=None, step=0.0):
    """Reference edges that move later by step from edge step_at on, and fb edges with the errors."""
    reference = first + PERIOD * np.arange(len(errors))
    if step_at is not None:
        reference[step_at:] += step
    return reference, reference + np.asarray(errors)


def test_step_and_response_from_edges():
    errors = [10e-12, 12e-12, 8e-12, 10e-12, -290e-12, -200e-12, -120e-12, -50e-12] + [5e-12] * 30
    reference, feedback = edges_with_errors(errors, step_at=4, step=300e-12)
    step, response = stepcompare.step_response(reference, feedback, reference[4] - 1e-9, reference[-1] + 1e-9)
    assert step == pytest.approx(-300e-12)
    assert response[0] == pytest.approx(-295e-12)
    assert response[1] == pytest.approx(-205e-12)
    assert response[-1] == pytest.approx(0.0)
    assert len(response) == 34


def test_step_too_near_the_start_fails():
    reference, feedback = edges_with_errors([0.0] * 40)
    with pytest.raises(BenchError):
        stepcompare.step_response(reference, feedback, reference[1] - 1e-9, reference[-1])


def test_error_is_the_largest_difference_in_either_order():
    transistor = np.array([-300, -200, -100, -40, 0, 0, 0, 0, 0, 0, 0]) * 1e-12
    modelled = np.array([-300, -230, -100, -40, 0, 0, 0, 0, 0, 0, 0]) * 1e-12
    assert stepcompare.model_error_pct(transistor, modelled, -300e-12) == pytest.approx(10)
    assert stepcompare.model_error_pct(modelled, transistor, -300e-12) == pytest.approx(10)


def test_too_few_cycles_fail():
    with pytest.raises(BenchError):
        stepcompare.model_error_pct([0.0] * 5, [0.0] * 5, 1e-12)


def nominal_loop_tables(pump_scale=1.0):
    nominal = model.nominal_tables()
    return stepcompare.loop_tables(
        "tt", 1.8, 25, nominal.vco_vctrl, nominal.vco_freq[4], nominal.icp_up[4] * pump_scale,
        nominal.icp_dn[4] * pump_scale,
        (nominal.lpf_r, nominal.lpf_c1, nominal.lpf_c2), nominal.vhold, nominal.dtc_delay[0],
        nominal.dtc_lsb, nominal.retime_delay,
        {name: getattr(nominal, name) for name in stepcompare.TRACKING_FIELDS}, "test")


def test_model_follows_its_linear_loop_on_a_step():
    tables = nominal_loop_tables()
    frequency = 20.0 * 50e6
    vctrl = tables.lock_vctrl(4, frequency)
    response = stepcompare.model_response(tables, 20.0, 4, 4, 0, vctrl, -300e-12, 150)
    linear = model.loop_gain(tables, 4, 20.0, vctrl, 4)
    predicted = model.predicted_phase_step(linear, 300e-12, 150)
    predicted -= predicted[-stepcompare.SETTLED_CYCLES:].mean()
    assert response[0] == pytest.approx(-300e-12, abs=2e-12)
    assert stepcompare.model_error_pct(response, predicted, -300e-12) < 3


def test_a_loop_with_twice_the_pump_current_is_told_apart():
    tables = nominal_loop_tables()
    vctrl = tables.lock_vctrl(4, 1e9)
    slow = stepcompare.model_response(tables, 20.0, 4, 4, 0, vctrl, -300e-12, 60)
    fast = stepcompare.model_response(nominal_loop_tables(2.0), 20.0, 4, 4, 0, vctrl, -300e-12, 60)
    assert stepcompare.model_error_pct(slow, fast, -300e-12) > 20


def test_too_few_edges_after_the_step_fail():
    reference, feedback = edges_with_errors([0.0] * 5 + [-300e-12] + [0.0] * 20, step_at=5, step=300e-12)
    with pytest.raises(BenchError, match="after the step"):
        stepcompare.step_response(reference, feedback, reference[5] - 1e-9, reference[-1])
