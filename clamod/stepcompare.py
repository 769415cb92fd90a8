"""The loop model against the transistor loop on the phase step that the loop bench applies."""

import numpy as np

from clamod import model, waveform
from clamod.runs import BenchError

# Cycles before the step that measure it, and cycles at the end that give the settled error
BASE_CYCLES = 4
SETTLED_CYCLES = 20
# Cycles that the model runs before its step. It starts on the lock vctrl with the code
# pipeline in reset, so the first codes move fb by about a VCO period, which takes the loop
# about 2 us to work off.
MODEL_SETTLE_CYCLES = 200


def step_response(reference_edges, feedback_edges, step_time, stop_time):
    """Phase error t_fb - t_ref of each reference edge from the step on, less its settled value.

    Returns (step, response). step is the jump of the error that the reference's own move
    makes at the first reference edge after step_time, read from the reference edges against
    their period over the BASE_CYCLES before it. The response is taken from the mean of the last
    SETTLED_CYCLES edges, because the deck steps a few cycles after its start, before the loop
    has fully settled.
    """
    reference = np.asarray(reference_edges, dtype=float)
    first = int(np.searchsorted(reference, step_time))
    if first < BASE_CYCLES or first >= reference.size - 2:
        raise BenchError(f"the step at {step_time:g} s leaves too few reference edges on one side")
    start = reference[first - BASE_CYCLES] - 1e-12
    errors = waveform.phase_errors(reference, feedback_edges, start, stop_time)
    if errors.size < BASE_CYCLES + SETTLED_CYCLES + 10:
        raise BenchError(f"only {errors.size - BASE_CYCLES} reference edges after the step")
    period = np.median(np.diff(reference[first - BASE_CYCLES:first]))
    step = -float(reference[first] - reference[first - 1] - period)
    if abs(step) < 1e-12:
        raise BenchError("the phase step left no mark on the phase error")
    return step, errors[BASE_CYCLES:] - np.mean(errors[-SETTLED_CYCLES:])


def loop_tables(corner, vdd, temp, vctrl_points, band_curve, icp_up, icp_down, lpf, vhold,
                dtc_base, dtc_step, retime_delay, tracking, source):
    """BlockTables holding only what the step needs.

    The preset band's measured curve stands for every band, because the step never leaves it,
    and the one measured icode's currents stand for every icode. tracking holds the model's
    track_* fields.
    """
    return model.BlockTables(
        corner=corner, vdd=vdd, temp=float(temp),
        vco_vctrl=list(vctrl_points), vco_freq=[list(band_curve)] * model.BANDS,
        icp_up=[icp_up] * model.ICODES, icp_dn=[icp_down] * model.ICODES,
        bleed_lsb=0.0, reset_pulse=0.0, pfd_skew=0.0,
        lpf_r=lpf[0], lpf_c1=lpf[1], lpf_c2=lpf[2], vhold=vhold, window=list(model.WINDOW),
        dtc_delay=[dtc_base + dtc_step * code for code in range(model.DTC_CODES)],
        retime_delay=retime_delay, bb_offset=0.0, mon_divide=model.MON_DIVIDE,
        **{name: tracking[name] for name in TRACKING_FIELDS}, source=source)


TRACKING_FIELDS = ("track_offset", "track_ratio", "track_rate", "track_slew", "track_park", "track_end")


def model_response(tables, nf, band, icode, gain, vctrl, step, cycles):
    """The model's phase error after the same step, less its settled value, cycle by cycle."""
    loop = model.LoopModel(tables, nf, band, icode, gain=gain, vctrl=vctrl)
    loop.run(MODEL_SETTLE_CYCLES)
    # A later reference lowers t_fb - t_ref, so the reference moves by minus the error's jump
    loop.shift_reference(-step)
    errors = np.array([record.phase_error for record in loop.run(cycles)])
    if not np.all(np.isfinite(errors)):
        raise BenchError("the model lost an fb edge after the step")
    return errors - np.mean(errors[-SETTLED_CYCLES:])


def model_error_pct(transistor, modelled, step):
    """Largest cycle-by-cycle difference of the two responses, as a share of the step."""
    count = min(len(transistor), len(modelled))
    if count < 10:
        raise BenchError(f"only {count} cycles to compare after the step")
    difference = np.abs(np.asarray(transistor[:count]) - np.asarray(modelled[:count]))
    return float(np.max(difference) / abs(step) * 100)
