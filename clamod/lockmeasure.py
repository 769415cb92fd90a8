"""Lock figures from the loop run's raw file, and its lock transient plot."""

from pathlib import Path

import numpy as np

from clamod import loopdeck, waveform
from clamod.runs import BenchError

REFERENCE_PERIOD = 1 / loopdeck.REFERENCE_HZ


def measure(raw_path, setup, vdd, vco=("v(xtop.vco_out)", 1)):
    """Lock figures. vco names the signal that gives the frequency and how: a division ratio
    for a clock, or ("level", Hz a volt) for the settling run's oscillator, whose vco_out
    carries its frequency as a voltage."""
    data = waveform.read_raw(raw_path)
    timebase = waveform.vector(data, "time")
    stop = timebase[-1]
    if stop < setup.stop_time * 0.999:
        raise BenchError(f"run ended at {stop:g} s, short of {setup.stop_time:g} s")
    half = vdd / 2
    hysteresis = 0.2 * vdd

    signal, ratio = vco
    if isinstance(ratio, tuple):
        level = waveform.vector(data, signal) * ratio[1]
        vco = None

        def frequency_over(start, stop):
            return waveform.mean_power(timebase, 1.0, level, start, stop)
    else:
        vco = waveform.crossings(timebase, waveform.vector(data, signal), half, True, hysteresis)

        def frequency_over(start, stop):
            return waveform.mean_frequency(vco, start, stop) * ratio
    reference = waveform.crossings(timebase, waveform.vector(data, "v(ref)"), half, True, hysteresis)
    feedback = waveform.crossings(timebase, waveform.vector(data, "v(fb)"), half, True, hysteresis)

    frequency_window = (stop - 50 * REFERENCE_PERIOD, stop)
    phase_window = (stop - 20 * REFERENCE_PERIOD, stop)
    frequency = frequency_over(*frequency_window)
    errors = waveform.phase_errors(reference, feedback, *phase_window)

    supply = waveform.vector(data, "i(vdd)")
    interface = waveform.vector(data, "i(vio)")
    analog_mw = -waveform.mean_power(timebase, vdd, supply, *frequency_window) * 1e3
    interface_mw = -waveform.mean_power(timebase, vdd, interface, *frequency_window) * 1e3
    if analog_mw <= 0 or interface_mw < 0:
        raise BenchError(f"supply power is not positive ({analog_mw:.4g} mW loop, {interface_mw:.4g} mW interface)")

    return {
        "frequency_hz": frequency,
        "freq_error_ppm": abs(waveform.frequency_error_ppm(frequency, setup.target_hz)),
        "freq_offset_ppm": waveform.frequency_error_ppm(frequency, setup.target_hz),
        "phase_error_ps": abs(waveform.worst_abs(errors)) * 1e12,
        "phase_error_signed_ps": waveform.worst_abs(errors) * 1e12,
        "power_mw": analog_mw + interface_mw,
        "analog_mw": analog_mw,
        "interface_mw": interface_mw,
        "timebase": timebase,
        "vctrl": waveform.vector(data, "v(vctrl)"),
        "reference_edges": reference,
        "feedback_edges": feedback,
        "vco_edges": vco,
        "frequency_over": frequency_over,
    }


# How settled the last 50 cycles are: the mean phase error of their first and last ten, and
# the frequency over their last two ten-cycle windows. A window shorter than the period of a
# ringing loop shows it as frequency, where a longer one averages it away.
SETTLED_CYCLES = 50
SETTLED_GROUP = 10


def settled_figures(result, setup):
    """settle_phase_ps and settle_freq_ppm, the moves across the last 50 cycles, with their parts."""
    stop = result["timebase"][-1]
    start = stop - SETTLED_CYCLES * REFERENCE_PERIOD
    errors = waveform.phase_errors(result["reference_edges"], result["feedback_edges"], start, stop)
    if errors.size < 2 * SETTLED_GROUP:
        raise BenchError(f"only {errors.size} reference edges in the last {SETTLED_CYCLES} cycles")
    first = float(np.mean(errors[:SETTLED_GROUP]))
    last = float(np.mean(errors[-SETTLED_GROUP:]))
    span = SETTLED_GROUP * REFERENCE_PERIOD
    if "frequency_over" in result:
        frequency_over = result["frequency_over"]
    else:
        def frequency_over(start, end):
            return waveform.mean_frequency(result["vco_edges"], start, end)
    early = frequency_over(stop - 2 * span, stop - span)
    late = frequency_over(stop - span, stop)
    early_ppm = waveform.frequency_error_ppm(early, setup.target_hz)
    late_ppm = waveform.frequency_error_ppm(late, setup.target_hz)
    return {
        "settle_first_ps": first * 1e12, "settle_last_ps": last * 1e12,
        "settle_phase_ps": abs(last - first) * 1e12,
        "settle_early_ppm": early_ppm, "settle_late_ppm": late_ppm,
        "settle_freq_ppm": abs(late_ppm - early_ppm),
    }


def plot_lock(result, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    reference = result["reference_edges"]
    feedback = result["feedback_edges"]
    pairs = []
    for edge in reference:
        nearest = feedback[np.argmin(np.abs(feedback - edge))] if feedback.size else np.nan
        if abs(nearest - edge) < REFERENCE_PERIOD / 4:
            pairs.append((edge, nearest - edge))
    pairs = np.array(pairs) if pairs else np.empty((0, 2))

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    upper.plot(result["timebase"] * 1e6, result["vctrl"], linewidth=0.8)
    upper.set_ylabel("vctrl (V)")
    upper.set_title(title, fontsize=8)
    lower.plot(pairs[:, 0] * 1e6, pairs[:, 1] * 1e12, marker=".", linewidth=0.8)
    lower.set_ylabel("t_fb - t_ref (ps)")
    lower.set_xlabel("time (us)")
    for axis in (upper, lower):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=90)
    plt.close(figure)
