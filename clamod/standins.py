"""Stand-ins for the settling run: the oscillator, the divider, the retiming flop and the monitor
divider, fitted at the bench's corner from the preset runs.

The oscillator puts its frequency on vco_out as a voltage (0.1 V a GHz, below the output buffer's
threshold) instead of 1 GHz edges. The divider integrates that frequency into cycles on two
integrators that take turns, each starting where the other ends its count, so a count's phase
never exceeds the modulus. div_clk is a window on the new count's phase, from the retiming delay
to the delay plus the pulse width, and the retiming flop only buffers it. The monitor divider is
the same counter at a fixed 16.
"""

from pathlib import Path

import numpy as np

from clamod import waveform
from clamod.runs import BenchError

HZ_PER_VOLT = 1e10
VOLTS_PER_CYCLE = 1 / 32
# tanh width of the hand-over between the two integrators, in cycles
HANDOVER = 0.1
SAMPLE_WINDOW = (0.3, 1.0)
SETTLE = 20e-12
VCTRL_LOAD = 20e-15
VTRACK_LOAD = 20e-15
MON_WINDOW = (1.0, 9.0)
MON_EDGE = 0.05
MODULUS_RANGE = (16, 31)


def _piecewise(points, variable, name):
    """Nested ternary of the straight segments through points, extended from the end segments."""
    points = sorted((float(x), float(y)) for x, y in points)
    xs = np.array([x for x, _ in points])
    ys = np.array([y for _, y in points])
    if np.any(np.diff(xs) <= 0):
        raise BenchError(f"{name} has repeated control voltages")
    if np.any(np.diff(ys) <= 0):
        raise BenchError(f"oscillator frequency does not rise with {name}")
    slopes = np.diff(ys) / np.diff(xs)
    expression = f"({ys[-2]:.9e}+{slopes[-1]:.9e}*({variable}-{xs[-2]:.6f}))"
    for index in range(len(points) - 3, -1, -1):
        segment = f"({ys[index]:.9e}+{slopes[index]:.9e}*({variable}-{xs[index]:.6f}))"
        expression = f"({variable}<{xs[index + 1]:.6f} ? {segment} : {expression})"
    return expression


def _line_value(points, x):
    points = sorted(points)
    xs = [p[0] for p in points]
    ys = [p[1] for p in points]
    if x <= xs[1]:
        return ys[0] + (ys[1] - ys[0]) / (xs[1] - xs[0]) * (x - xs[0])
    for index in range(1, len(xs) - 1):
        if x <= xs[index + 1]:
            break
    return ys[index] + (ys[index + 1] - ys[index]) / (xs[index + 1] - xs[index]) * (x - xs[index])


def fitted_frequency(band_curve_points, vtrack_points, curve_vtrack, vctrl, vtrack):
    """Frequency the oscillator stand-in gives, for tests and logs."""
    return (_line_value(band_curve_points, vctrl) * _line_value(vtrack_points, vtrack)
            / _line_value(vtrack_points, curve_vtrack))


def oscillator_cell(band_curve_points, vtrack_points, curve_vtrack):
    if len(band_curve_points) < 3:
        raise BenchError(f"the band curve needs 3 or more points, not {len(band_curve_points)}")
    if len(vtrack_points) < 2:
        raise BenchError(f"the vtrack curve needs 2 or more points, not {len(vtrack_points)}")
    curve = _piecewise(band_curve_points, "v(vctrl,vss)", "vctrl")
    track = _piecewise(vtrack_points, "v(vtrack,vss)", "vtrack")
    reference = _line_value(vtrack_points, curve_vtrack)
    return f"""* Settling-run stand-in for vco, fitted to the preset runs
.subckt vco vctrl vhold vref vtrack band0 band1 band2 band3 en ivco out vdd vss
* one band only, so the band pins and en are not read
Bout out vss V = max(1e8, {curve}
+ *{track}/{reference:.9e})/{HZ_PER_VOLT:g}

* input loads
Cvctrl vctrl vss {VCTRL_LOAD:.3g}
Cvtrack vtrack vss {VTRACK_LOAD:.3g}
Rivco vdd ivco 40k

* The loop deck presets the ring's start node, which here is a dummy node.
Rkick kick vss 1k
.ends vco
"""


def _counter(name, ports, frequency, modulus, sample, window, edge, reset_from, start, output):
    """Two integrators of cycles that take turns, with the window on the new count as output.

    modulus is the expression for the next count's modulus in cycles, sample a flag expression
    that is 1 where it may be sampled, window the (start, stop) of the output pulse and edge its
    tanh width, both as expressions in cycles of the new count."""
    remaining, first_modulus = start
    if not 0 < remaining <= first_modulus:
        raise BenchError(f"{remaining} cycles to the first count's end do not fit a count of {first_modulus}")
    head = first_modulus - remaining
    cycles = {index: f"(v(x{index},vss)/{VOLTS_PER_CYCLE:g})" for index in (0, 1)}
    moduli = {index: f"(v(n{index},vss)/{VOLTS_PER_CYCLE:g})" for index in (0, 1)}
    selected = "lv(v(sel,vss))"
    ended = {index: f"sig(({cycles[index]}-{moduli[index]})/{HANDOVER:g})" for index in (0, 1)}
    # the count in progress: x0 where sel is low, x1 where it is high
    counting = {0: f"(1-{selected})", 1: selected}
    other = {0: 1, 1: 0}
    initial = {"x0": head * VOLTS_PER_CYCLE, "x1": 0.0, "n0": first_modulus * VOLTS_PER_CYCLE,
               "n1": first_modulus * VOLTS_PER_CYCLE, "sel": 0.0}
    lines = [f".subckt {name} {ports}",
             ".func lv(x) {0.5*(1+tanh(40*(x-0.5)))}",
             ".func sig(x) {0.5*(1+tanh(x))}",
             ".func gate(x, low, high) {sig((x-low)/0.05)*sig((high-x)/0.05)}"]

    lines.append("\n* integrators")
    for index in (0, 1):
        previous = other[index]
        rate = f"({counting[index]}+{counting[previous]}*{ended[previous]})"
        clear = f"{counting[previous]}*gate({cycles[previous]}, {reset_from:g}, {moduli[previous]}-2)"
        lines.append(f"Cx{index} x{index} vss 1p")
        lines.append(f"Bx{index} vss x{index} I = time <= 0 ? 1e-3*({initial[f'x{index}']:.9g}-v(x{index},vss))")
        lines.append(f"+ : 1p*{VOLTS_PER_CYCLE:g}*{frequency}*{rate}")
        lines.append(f"+ - 1p/{SETTLE:g}*v(x{index},vss)*{clear}")
        lines.append(f"Rleak_x{index} x{index} vss 1e12")

    lines.append("\n* modulus of each count, sampled at its start")
    for index in (0, 1):
        lines.append(f"Cn{index} n{index} vss 1p")
        lines.append(f"Bn{index} vss n{index} I = time <= 0 ? 1e-3*({initial[f'n{index}']:.9g}-v(n{index},vss))")
        lines.append(f"+ : 1p/{SETTLE:g}*({modulus}*{VOLTS_PER_CYCLE:g}-v(n{index},vss))"
                     f"*{sample.format(cycles=cycles[index])}")
        lines.append(f"Rleak_n{index} n{index} vss 1e12")

    # sel changes half a cycle after a count ends, when the next integrator runs at full rate
    lines.append("\n* which integrator counts")
    lines.append("Csel sel vss 1p")
    lines.append(f"Bsel vss sel I = time <= 0 ? 1e-3*({initial['sel']:g}-v(sel,vss))")
    lines.append(f"+ : 1p/{SETTLE:g}*((v(sel,vss) > 0.5 ? ({cycles[1]} > {moduli[1]}+0.5 ? 0 : 1)"
                 f" : ({cycles[0]} > {moduli[0]}+0.5 ? 1 : 0)) - v(sel,vss))")
    lines.append("Rleak_sel sel vss 1e12")

    lines.append("\n* output window on the new count")
    low, high = window
    terms = []
    for index in (0, 1):
        previous = other[index]
        live = f"({counting[index]}+{counting[previous]}*{ended[previous]})"
        terms.append(f"sig(({cycles[index]}-{low})/{edge})*sig(({high}-{cycles[index]})/{edge})*{live}")
    lines.append(f"Bout {output}_i vss V = v(vdd,vss)*({terms[0]}")
    lines.append(f"+ + {terms[1]})")
    lines.append(f"Rout {output}_i {output} 100")
    return lines


def divider_cell(retime_delay, div_clk_width, div_clk_rise, start):
    if not 0 < retime_delay < 2e-9 or not 1e-9 < div_clk_width < 8e-9 or not 0 < div_clk_rise < 0.5e-9:
        raise BenchError(f"retiming delay {retime_delay:g} s, width {div_clk_width:g} s or rise "
                         f"{div_clk_rise:g} s is out of range for the divider stand-in")
    frequency = f"({HZ_PER_VOLT:g}*max(v(clk,vss),0.01))"
    modulus = "(16+lv(v(p0,vss)/v(vdd,vss))+2*lv(v(p1,vss)/v(vdd,vss))+4*lv(v(p2,vss)/v(vdd,vss))" \
              "+8*lv(v(p3,vss)/v(vdd,vss)))"
    sample = "gate({cycles}, %g, %g)" % SAMPLE_WINDOW
    # window bounds in cycles of the new count at the present frequency
    low = f"({retime_delay:.6e}*{frequency})"
    high = f"({retime_delay + div_clk_width:.6e}*{frequency})"
    edge = f"({div_clk_rise / 2.2:.6e}*{frequency})"
    # the idle integrator is cleared only after the window has closed, up to 2 GHz
    reset_from = int(np.ceil((retime_delay + div_clk_width + div_clk_rise) * 2e9)) + 1
    if reset_from > MODULUS_RANGE[0] - 4:
        raise BenchError(f"a div_clk pulse of {div_clk_width:g} s leaves no time to clear the counter")
    lines = [f"* Settling-run stand-in for divider: counts 16+P cycles of the oscillator stand-in and ends "
             f"each count with the div_clk pulse, {retime_delay * 1e12:.1f} ps after the count's last edge"]
    lines += _counter("divider", "clk p0 p1 p2 p3 mod1 vdd vss", frequency, modulus, sample,
                      (low, high), edge, reset_from, start, "mod1")
    lines += ["Cclk clk vss 2f"] + [f"Cp{bit} p{bit} vss 2f" for bit in range(4)]
    lines.append(".ends divider")
    return "\n".join(lines) + "\n"


def retime_cell():
    return """* Settling-run stand-in for retime_ff: the divider stand-in already places and shapes div_clk
.subckt retime_ff d clk q vdd vss
Bq q_i vss V = v(d,vss)
Rq q_i q 100
Cd d vss 2f
.ends retime_ff
"""


def monitor_cell(start):
    frequency = f"({HZ_PER_VOLT:g}*max(v(clk,vss),0.01))"
    low, high = MON_WINDOW
    lines = ["* Settling-run stand-in for mon_div16: a rising edge every 16 cycles, one cycle into each count"]
    lines += _counter("mon_div16", "clk mon_clk vdd vss", frequency, "16", "0", (f"{low:g}", f"{high:g}"),
                      f"{MON_EDGE:g}", int(high) + 2, start, "mon_clk")
    lines += ["Cclk clk vss 2f", ".ends mon_div16"]
    return "\n".join(lines) + "\n"


def write_settling_cells(directory, band_curve_points, vtrack_points, curve_vtrack, retime_delay,
                         div_clk_width, div_clk_rise, remaining=8.0, modulus=20, monitor_remaining=8.0):
    """Stand-in files for vco, divider, retime_ff and mon_div16 in directory.

    band_curve_points are (vctrl, Hz) in the preset band at vtrack = curve_vtrack, vtrack_points
    (vtrack, Hz) at vctrl = vhold. At t = 0 the divider is in a count of modulus cycles that ends
    after remaining more oscillator cycles (a fraction places the phase within a cycle), so the
    first div_clk edge rises remaining / f + retime_delay after t = 0. That holds while the count
    began longer ago than the div_clk pulse lasts, about 5 cycles. Otherwise the pulse of the
    count in progress comes first. The next modulus is sampled from P at the next count's start.
    monitor_remaining does the same for mon_clk, whose edge comes one cycle into each count."""
    if not MODULUS_RANGE[0] <= modulus <= MODULUS_RANGE[1]:
        raise BenchError(f"modulus {modulus} is outside 16 to 31")
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    texts = {
        "vco": oscillator_cell(band_curve_points, vtrack_points, curve_vtrack),
        "divider": divider_cell(retime_delay, div_clk_width, div_clk_rise, (remaining, modulus)),
        "retime_ff": retime_cell(),
        "mon_div16": monitor_cell((monitor_remaining, 16)),
    }
    paths = []
    for name, text in texts.items():
        path = directory / f"settling_{name}.spice"
        path.write_text(text)
        paths.append(path)
    return paths


def div_clk_shape(raw_path, vdd):
    """Median high time and 10-90% rise of v(div_clk) in a preset run's raw file."""
    data = waveform.read_raw(raw_path)
    timebase = waveform.vector(data, "time")
    signal = waveform.vector(data, "v(div_clk)")
    rises = waveform.crossings(timebase, signal, vdd / 2, True, 0.2 * vdd)
    falls = waveform.crossings(timebase, signal, vdd / 2, False, 0.2 * vdd)
    widths = [falls[falls > edge][0] - edge for edge in rises if np.any(falls > edge)]
    low = waveform.crossings(timebase, signal, 0.1 * vdd, True, 0.05 * vdd)
    high = waveform.crossings(timebase, signal, 0.9 * vdd, True, 0.05 * vdd)
    times = [high[high > edge][0] - edge for edge in low if np.any(high > edge)]
    if not widths or not times:
        raise BenchError(f"no whole div_clk pulse in {raw_path}")
    return float(np.median(widths)), float(np.median(times))
