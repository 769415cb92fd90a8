"""Command benches of clamod: `blocks` fits the block tables and runs the model at one corner, `loop`
closes the transistor loop there."""

import argparse
import json
import re
import sys

import numpy as np

from clamod import logic_mirror, loopdeck, mash, model, standins, startlock, waveform
from clamod.corner import KIT_LIBRARY, prepare
from clamod.lockmeasure import REFERENCE_PERIOD, measure, plot_lock, settled_figures
from clamod.loopdeck import BLOCKS, HIERARCHY, LoopSetup, DeckFiles, DeckError
from clamod.netlist import ROOT, count_kit_mosfets, read_subcircuits, scan_hierarchy
from clamod.presets import TRACK_OFFSETS, PresetRuns, measure_presets, tuning_points
from clamod.runs import SPICEINIT, BenchError, compile_mash, end_with_parent, log, run_ngspice


MOSFET_BUDGET = 900
VCO_KICK_NODE = "n1"

# Latches outside the feedback path, preset on their inner nodes and checked against the
# flattened deck. The NAND PFD's latches came out of the operating point with up held once.
# The BB flop's early is a port, so its latch is preset at the top-level net and at earlyb.
BISTABLE = (("xtop.xpfd.r1", False), ("xtop.xpfd.upc", True), ("xtop.xpfd.f1", False), ("xtop.xpfd.dnc", True),
            ("early", False), ("xtop.xbbpd.earlyb", True))
RUN_BUDGET_MINUTES = 20
# tracking factor quoted this far from vhold each way, inside the flag at about 0.27 V
TRACK_QUOTE = 0.25
# The phase step lands on this div_clk edge, counted from the first one after t = 0
STEP_EDGE = 10
BEFORE_STEP = 4
BEFORE_STEP_LIMIT = 30e-12
START_EDGES = 5
# The second state of the divider is this many VCO periods into the count, past the DTC's
# edge, and its run stops after this many edges
SECOND_STATE_CYCLES = 12
REPEAT_EDGES = 14
REPEAT_CORNERS = ("ss",)
# The two-run form: a settling run with the oscillator and dividers behavioural, then ten
# cycles of the whole deck with the reference this much late
TWO_RUN_CORNERS = ("ff",)
TEN_CYCLES = 10
TEN_CYCLE_OFFSET = 50e-12
STATE_TRIES = 3
STATE_FREQUENCY_TOLERANCE = 50e-6


def bistable_presets(nodes, behavioural):
    """Latch presets of the transistor blocks, each a node of the flattened deck."""
    wanted = [(node, high) for node, high in BISTABLE
              if not any(f".x{block}." in node or (block == "bbpd" and node == "early") for block in behavioural)]
    startlock.check_presets([node for node, _ in wanted], nodes)
    return tuple(wanted)


def loop_command(arguments):
    behavioural = [name for name in (arguments.behavioural or "").split(",") if name]
    unknown = [name for name in behavioural if name not in BLOCKS]
    if unknown:
        raise BenchError(f"no stand-in for {', '.join(unknown)}")

    directory, corner, vdd, header, netlist = prepare(arguments)
    (directory / ".spiceinit").write_text(SPICEINIT)
    log(f"corner {corner}, vdd {vdd} V, folder {directory}")

    # netlists: leaves without swapped cells, hierarchy, stand-ins
    cells = directory / "cells.spice"
    loopdeck.drop_subcircuits(netlist, set(behavioural), cells)
    kit_cells = directory / "kit_cells.spice"
    loopdeck.extract_kit_cells(KIT_LIBRARY, loopdeck.KIT_CELLS, kit_cells)
    hierarchy = {name: ROOT / "spice" / f"{name}.spice" for name in HIERARCHY if name not in behavioural}
    stand_ins = [ROOT / "benches" / "behavioural" / f"{name}.spice" for name in behavioural]
    for path in list(hierarchy.values()) + stand_ins + [ROOT / "spice" / "clamod_top.spice"]:
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    files = DeckFiles(header=header, cells=cells, kit_cells=kit_cells, hierarchy=hierarchy,
                      top=ROOT / "spice" / "clamod_top.spice", behavioural=stand_ins)

    # every block below the top must be kit devices unless named as a stand-in
    subcircuits = read_subcircuits([cells, kit_cells] + list(hierarchy.values()) + stand_ins + [files.top])
    problems, mosfets = scan_hierarchy("clamod_top", subcircuits, allowed_files=stand_ins)
    if problems:
        raise BenchError("the loop is not all transistors:\n  " + "\n  ".join(problems[:20]))
    interface = count_kit_mosfets(subcircuits, {"sky130_fd_sc_hd__buf_1": 15, "sky130_fd_sc_hd__inv_1": 1})
    total = mosfets + interface
    log(f"MOSFETs: {mosfets} in the loop, {interface} in the kit cells at the logic interface, {total} in all"
        + (f", over the budget of {MOSFET_BUDGET}" if total > MOSFET_BUDGET else ""))

    # presets: icode and bleed from the table, the rest measured here unless given
    setup = LoopSetup(vdd=vdd)
    setup.bleed = arguments.bleed if arguments.bleed is not None else 0
    setup.max_step = float(f"{1 / (1.1e9 * 50):.3g}")
    # en is tied high, so the ring would sit at its operating point; n1 is preset high as en low
    # would park it
    setup.vco_kick = "" if "vco" in behavioural else VCO_KICK_NODE
    nodes = startlock.flat_nodes(subcircuits, "clamod_top", loopdeck.top_nets(setup))
    setup.bistable = bistable_presets(nodes, behavioural)
    runs = PresetRuns(directory, files, vdd, setup.max_step, setup.vco_kick)
    setup.band, setup.vctrl, setup.vtrack, step = measure_presets(directory, files, setup, vdd, arguments.band,
                                                                  arguments.vctrl, arguments.dtc_lsb, runs)
    setup.bias_hint = runs.bias_hint
    # the logic's reset icode of the band, as the chip has it at every corner
    setup.icode = arguments.icode if arguments.icode is not None else logic_mirror.ICODE_RESET[setup.band]
    vco_period = 1 / setup.target_hz
    setup.gain = 0 if arguments.dtc_off else int(round(vco_period / step * 256))
    if setup.gain > 0xFFFF:
        raise BenchError(f"a DTC step of {step * 1e12:.2f} ps needs a gain beyond the 8.8 word")
    log(f"N.F {setup.ratio:.5f}, target {setup.target_hz / 1e6:.4f} MHz, band {setup.band}, "
        f"icode {setup.icode}, bleed {setup.bleed}, vctrl {setup.vctrl:.4f} V, vtrack {setup.vtrack:.4f} V, "
        f"DTC gain {setup.gain / 256:.2f}"
        f" codes a period, maximum step {setup.max_step * 1e12:.1f} ps")
    files.vvp = compile_mash(arguments.rtl, directory, setup)

    # Start in lock: the feedback path's state just after a div_clk edge, and a reference that
    # answers the fb edges of that start and then runs at its period
    title = f"clamod loop at {corner}, N.F = {setup.ratio:.4f}"
    track_gain = (runs.frequency(setup.band, vtrack=runs.vhold + 0.1)
                  - runs.frequency(setup.band, vtrack=runs.vhold - 0.1)) / 0.2
    state = start_in_lock(directory, files, setup, nodes, step, "a", 0, track_gain)

    # The two-run form: ten cycles of the whole deck, then the settling run on stand-ins,
    # whose figures stand for the corner's lock rows
    two_run = corner in TWO_RUN_CORNERS and not behavioural
    ten_cycles = None
    run_setup, run_files, frequency_signal = setup, files, ("v(xtop.vco_out)", 1)
    if two_run:
        ten_cycles = ten_cycle_run(directory, files, setup, state, step, title)
        run_setup = LoopSetup(**{**setup.__dict__})
        run_files, state = settling_files(directory, netlist, files, run_setup, runs, vdd, state, step)
        run_files.vvp = files.vvp
        frequency_signal = ("v(xtop.vco_out)", ("level", standins.HZ_PER_VOLT))
        title += ", settling run"
        log("the lock, settled and model figures below come from the settling run, the oscillator, divider, "
            "retiming flop and monitor divider as stand-ins fitted here, every other block on transistors")
    seconds = run_loop(directory, run_files, run_setup, title, "loop")
    setup = run_setup
    result = measure(directory / "loop.raw", setup, vdd, vco=frequency_signal)
    log(f"mean frequency {result['frequency_hz'] / 1e6:.5f} MHz over the last 50 reference cycles, "
        f"worst t_fb - t_ref {result['phase_error_signed_ps']:.1f} ps over the last 20, "
        f"power {result['analog_mw']:.3f} mW loop + {result['interface_mw']:.3f} mW interface cells")
    errors = edge_errors(result["reference_edges"], result["feedback_edges"], state, setup.stop_time)
    log("t_fb - t_ref by div_clk edge from 1: " + ", ".join(f"{error * 1e12:.1f}" for error in errors[:16])
        + " ps")
    result["start_error_ps"] = float(np.max(np.abs(errors[:START_EDGES]))) * 1e12
    result.update(settled_figures(result, setup))
    log(f"settled: phase error {result['settle_first_ps']:.1f} ps over the first 10 of the last 50 cycles "
        f"and {result['settle_last_ps']:.1f} ps over the last 10; frequency {result['settle_early_ppm']:+.1f} "
        f"and {result['settle_late_ppm']:+.1f} ppm over the last two 10-cycle windows")

    # the same start from a second divider state, at the corners where the row asks for it
    if corner in REPEAT_CORNERS and not behavioural and not two_run:
        second = LoopSetup(**{**setup.__dict__})
        other = start_in_lock(directory, files, second, nodes, step, "b", SECOND_STATE_CYCLES)
        second.stop_time = second.first_edge + (REPEAT_EDGES - startlock.ANSWERED_EDGES) * REFERENCE_PERIOD
        run_loop(directory, files, second, title + ", second divider state", "repeat")
        data = waveform.read_raw(directory / "repeat.raw")
        timebase = waveform.vector(data, "time")
        half, hysteresis = vdd / 2, 0.2 * vdd
        again = edge_errors(waveform.crossings(timebase, waveform.vector(data, "v(ref)"), half, True, hysteresis),
                            waveform.crossings(timebase, waveform.vector(data, "v(fb)"), half, True, hysteresis),
                            other, second.stop_time)
        count = min(len(again), REPEAT_EDGES - 1)
        if count < STEP_EDGE + 2:
            raise BenchError(f"the second state's run gave only {count} paired edges")
        difference = np.abs(np.asarray(again[:count]) - np.asarray(errors[:count]))
        log("second state, t_fb - t_ref by edge: " + ", ".join(f"{error * 1e12:.1f}" for error in again[:count])
            + f" ps; largest difference {np.max(difference) * 1e12:.2f} ps over {count} edges")
        result["start_repeat_ps"] = float(np.max(difference)) * 1e12

    # The model is compared only on a step that lands on a settled loop
    before = errors[STEP_EDGE - 1 - BEFORE_STEP:STEP_EDGE - 1]
    if np.max(np.abs(before)) > BEFORE_STEP_LIMIT:
        log(f"model comparison refused: the {BEFORE_STEP} cycles before the step reach "
            f"{np.max(np.abs(before)) * 1e12:.1f} ps, beyond {BEFORE_STEP_LIMIT * 1e12:.0f} ps")
    else:
        error, step_size = model_agreement(arguments, directory, corner, vdd, header, netlist, setup, runs, step,
                                           result)
        log(f"phase step of {step_size * 1e12:.1f} ps measured at the PFD; the model's response differs by up "
            f"to {error:.2f}% of it")
        result["model_error_pct"] = error

    if arguments.plot:
        notes = []
        if behavioural:
            notes.append("stand-ins: " + ", ".join(behavioural))
        if arguments.dtc_off:
            notes.append("DTC off")
        plot_lock(result, arguments.plot, title + ("\n" + "; ".join(notes) if notes else ""))

    if ten_cycles is not None:
        result["ten_cycle_bad_moduli"], result["ten_cycle_correction_ps"] = ten_cycles
    prefix = ""
    if behavioural:
        prefix += "behavioural_"
    if arguments.dtc_off:
        prefix += "dtc_off_"
    for name in ("freq_error_ppm", "freq_offset_ppm", "phase_error_ps", "power_mw", "model_error_pct",
                 "start_error_ps", "start_repeat_ps", "settle_phase_ps", "settle_freq_ppm", "ten_cycle_bad_moduli",
                 "ten_cycle_correction_ps"):
        if name in result:
            print(f"{prefix}{name} = {result[name]:.4g}")
    return 0


def start_in_lock(directory, files, setup, nodes, step, label, cycles_after, track_gain=None):
    """Presets, reference edges and step time of a run that starts from one state of the feedback path.

    The short preset runs leave the ring up to 0.2% off the target (ss), which would start the
    loop with a frequency error, so vtrack is moved along track_gain (Hz/V) until the state
    run's ring is within STATE_FREQUENCY_TOLERANCE, at most STATE_TRIES runs."""
    for attempt in range(STATE_TRIES):
        name = label if attempt == 0 else f"{label}{attempt + 1}"
        state = startlock.take_snapshot(directory, files, setup, name, 1, cycles_after)
        miss = 1 / (state.vco_period * setup.target_hz) - 1
        if track_gain is None or abs(miss) < STATE_FREQUENCY_TOLERANCE:
            break
        if attempt == STATE_TRIES - 1:
            raise BenchError(f"the ring stays {miss * 1e6:+.0f} ppm off the target after {STATE_TRIES} state runs")
        setup.vtrack -= miss * setup.target_hz / track_gain
        log(f"state {name}: ring {miss * 1e6:+.0f} ppm off the target, vtrack moved to {setup.vtrack:.5f} V")
    presets = {node: value for node, value in state.presets.items() if node in nodes}
    dropped = len(state.presets) - len(presets)
    bistable = {node for node, _ in setup.bistable}
    setup.presets = tuple((node, value) for node, value in sorted(presets.items()) if node not in bistable)
    log(f"state {label}: {len(setup.presets)} presets ({dropped} device-internal nodes left to the operating "
        f"point)")
    place_reference(setup, state, step, label)
    return state


def place_reference(setup, state, step, label):
    """Reference edges that answer the fb edges of the start, then the grid, and the step time."""
    count = startlock.ANSWERED_EDGES + startlock.GRID_EDGES
    fb, codes, moduli = startlock.feedback_edges(state.divided[0], state.vco_period, setup, state.dtc_base, step,
                                                 count)
    answered, origin, spread = startlock.reference_edges(fb)
    setup.startup_edges = tuple(state.in_flight) + tuple(answered)
    setup.first_edge = origin + startlock.ANSWERED_EDGES * REFERENCE_PERIOD
    setup.step_time = origin + (STEP_EDGE - 1.5) * REFERENCE_PERIOD
    setup.reference_delay = state.reference_delay
    seen = state.feedback[state.feedback >= state.divided[0]][:2]
    log(f"state {label}: fb edges of the state run {', '.join(f'{edge * 1e9:.4f}' for edge in seen)} ns against "
        f"{', '.join(f'{edge * 1e9:.4f}' for edge in fb[:2])} ns predicted; codes {[int(code) for code in codes]}, "
        f"moduli {moduli}; reference answers {len(setup.startup_edges)} edges, then runs from "
        f"{setup.first_edge * 1e9:.3f} ns (grid spread {spread * 1e12:.1f} ps); step of "
        f"{setup.step_size * 1e12:.0f} ps at {setup.step_time * 1e9:.1f} ns")


def ten_cycle_run(directory, files, setup, state, step, title):
    """Ten reference cycles of the whole deck started in lock from state, the reference 50 ps late.

    Returns how many cycles' counts of VCO edges between div_clk edges differ from the MASH's
    moduli, and how far fb has moved towards the late reference over the ten cycles."""
    ten = LoopSetup(**{**setup.__dict__})
    ten.startup_edges = tuple(edge + TEN_CYCLE_OFFSET for edge in ten.startup_edges)
    ten.first_edge += TEN_CYCLE_OFFSET
    ten.stop_time = ten.first_edge + (TEN_CYCLES - startlock.ANSWERED_EDGES) * REFERENCE_PERIOD + 2e-9
    ten.step_time = 2 * ten.stop_time
    seconds = run_loop(directory, files, ten, title + ", ten cycles started in lock", "ten")
    data = waveform.read_raw(directory / "ten.raw")
    timebase = waveform.vector(data, "time")
    half, hysteresis = setup.vdd / 2, 0.2 * setup.vdd

    def edges(name):
        return waveform.crossings(timebase, waveform.vector(data, name), half, True, hysteresis)

    divided, vco = edges("v(div_clk)"), edges("v(xtop.vco_out)")
    _, _, wanted = startlock.feedback_edges(state.divided[0], state.vco_period, ten, state.dtc_base, step,
                                            TEN_CYCLES + 1)
    if divided.size < TEN_CYCLES + 1:
        raise BenchError(f"the ten-cycle run gave {divided.size} div_clk edges")
    # each div_clk edge follows the VCO edge that retimed it, so count VCO edges between them
    counted = [int(np.sum((vco > divided[index]) & (vco <= divided[index + 1]))) for index in range(TEN_CYCLES)]
    bad = sum(1 for seen, due in zip(counted, wanted) if seen != due)
    errors = edge_errors(edges("v(ref)"), edges("v(fb)"), state, ten.stop_time)[:TEN_CYCLES]
    correction = float(np.mean(errors[-3:]) - np.mean(errors[:2]))
    log(f"ten cycles started in lock with the reference {TEN_CYCLE_OFFSET * 1e12:.0f} ps late "
        f"({seconds / 60:.2f} min of CPU): moduli {counted} against the MASH's {wanted[:TEN_CYCLES]}; "
        f"t_fb - t_ref {', '.join(f'{error * 1e12:.1f}' for error in errors)} ps")
    return bad, correction * 1e12


def run_loop(directory, files, setup, title, label):
    deck = directory / f"{label}.sp"
    deck.write_text(loopdeck.loop_deck(setup, files, title).replace("write loop.raw", f"write {label}.raw"))
    seconds = run_ngspice(deck, directory, label)
    startlock.check_log((directory / f"{label}.log").read_text())
    log(f"{label} run took {seconds / 60:.2f} min of CPU"
        + (f", over the budget of {RUN_BUDGET_MINUTES} min" if seconds / 60 > RUN_BUDGET_MINUTES else ""))
    return seconds


def edge_errors(reference, feedback, state, stop):
    """t_fb - t_ref of every reference edge from the one that answers div_clk edge 1."""
    reference = np.asarray(reference, dtype=float)
    first = state.in_flight.size
    if reference.size <= first + START_EDGES:
        raise BenchError(f"only {reference.size} reference edges in the run")
    return waveform.phase_errors(reference[first:], feedback, reference[first] - 1e-12, stop)


SETTLING = ("vco", "divider", "retime_ff", "mon_div16")
# With no ring in the deck the step is set by the DTC, PFD and pump edges; 40 ps keeps the
# interpolated div_clk edge within a few ps.
SETTLING_MAX_STEP = 40e-12
# the stand-in divider's count at t = 0 ends this many oscillator cycles later
SETTLING_REMAINING = 8.0


def settling_files(directory, netlist, files, setup, runs, vdd, state, step):
    """Deck files of the settling run, with the oscillator, dividers and retiming swapped for
    stand-ins fitted to the preset runs at this corner, and its start in lock.

    The stand-in oscillator's vtrack is set where it gives the target at vhold, and its divider
    starts SETTLING_REMAINING cycles before the end of a count, so its first div_clk edge is known
    without a state run. The DTC delay and the reference inverter come from the transistor state.
    Returns the files and the start as a state."""
    band, vhold = setup.band, runs.vhold
    curve = [(level, runs.frequency(band, level, vtrack=setup.vtrack)) for level in tuning_points(vhold)]
    track = [(vhold + offset, runs.frequency(band, vtrack=vhold + offset)) for offset in TRACK_OFFSETS]
    before = len(runs.retime_delays)
    runs.frequency(band, with_dtc=True)
    delays = runs.retime_delays[before:]
    if not delays:
        raise BenchError(f"the preset run of band {band} gave no retiming delay")
    retime_delay = float(np.median(delays))
    width, rise = standins.div_clk_shape(directory / f"preset_band{band}_{vhold:.3f}_{vhold:.3f}.raw", vdd)
    curve_vtrack = setup.vtrack
    low, high = vhold - 0.3, vhold + 0.3
    for _ in range(60):
        middle = (low + high) / 2
        if standins.fitted_frequency(curve, track, curve_vtrack, vhold, middle) < setup.target_hz:
            low = middle
        else:
            high = middle
    setup.vtrack = (low + high) / 2
    frequency = standins.fitted_frequency(curve, track, curve_vtrack, vhold, setup.vtrack)
    modulus = mash.Mash(setup.nint, setup.frac, setup.gain).modulus
    stand_ins = standins.write_settling_cells(directory, curve, track, curve_vtrack, retime_delay, width, rise,
                                              remaining=SETTLING_REMAINING, modulus=modulus)
    log("settling-run stand-ins: band " + ", ".join(f"{level:.3f} V {hz / 1e6:.2f}" for level, hz in curve)
        + " MHz, vtrack " + ", ".join(f"{level:.3f} V {hz / 1e6:.2f}" for level, hz in track)
        + f" MHz, retiming delay {retime_delay * 1e12:.1f} ps, div_clk {width * 1e9:.3f} ns high "
        f"with a {rise * 1e12:.1f} ps rise; vtrack {setup.vtrack:.5f} V for {frequency / 1e6:.4f} MHz")

    cells = directory / "settling_cells.spice"
    loopdeck.drop_subcircuits(netlist, set(SETTLING), cells)
    hierarchy = {name: path for name, path in files.hierarchy.items() if name not in SETTLING}
    files = DeckFiles(header=files.header, cells=cells, kit_cells=files.kit_cells, hierarchy=hierarchy,
                      top=files.top, behavioural=list(files.behavioural) + stand_ins)
    subcircuits = read_subcircuits([cells, files.kit_cells] + list(hierarchy.values()) + files.behavioural
                                   + [files.top])
    problems, mosfets = scan_hierarchy("clamod_top", subcircuits, allowed_files=files.behavioural)
    if problems:
        raise BenchError("the settling run is not all transistors outside its stand-ins:\n  "
                         + "\n  ".join(problems[:20]))
    log(f"settling run: {mosfets} MOSFETs in the loop")
    setup.vco_kick = "kick"
    setup.presets = ()
    nodes = startlock.flat_nodes(subcircuits, "clamod_top", loopdeck.top_nets(setup))
    setup.bistable = bistable_presets(nodes, SETTLING)
    setup.max_step = SETTLING_MAX_STEP
    setup.saves = tuple(setup.saves) + ("mon_clk",)
    start = startlock.Snapshot({}, np.array([SETTLING_REMAINING / frequency + retime_delay]), np.array([]),
                               1 / frequency, state.dtc_base, state.reference_delay)
    place_reference(setup, start, step, "settling")
    return files, start


def model_agreement(arguments, directory, corner, vdd, header, netlist, setup, runs, step, result):
    """model_error_pct: the model fitted here on the phase step as the deck applied it.

    The pump and the filter come from the blocks bench's decks, and the band's curve, the DTC and
    the retiming delay from the loop's own preset runs."""
    from clamod import blocks, stepcompare

    step_size, measured = stepcompare.step_response(result["reference_edges"], result["feedback_edges"],
                                                    setup.step_time, setup.stop_time)
    points = tuning_points(runs.vhold)
    curve = [runs.frequency(setup.band, voltage, vtrack=setup.vtrack) for voltage in points]
    if not runs.dtc_bases or not runs.retime_delays:
        runs.frequency(setup.band, with_dtc=True)
    if not runs.dtc_bases or not runs.retime_delays:
        raise BenchError("the preset runs gave no DTC or retiming delay for the model")
    decks = blocks.deck_set(directory, header, netlist, vdd)
    pump = blocks.measure_pump(decks)
    lpf = blocks.measure_filter(decks)
    tables = stepcompare.loop_tables(
        corner, vdd, blocks.header_temperature(header), points, curve,
        float(pump["icp_up"][setup.icode]), float(pump["icp_dn"][setup.icode]),
        (lpf["lpf_r"], lpf["lpf_c1"], lpf["lpf_c2"]), pump["vhold"],
        float(np.median(runs.dtc_bases)), step, float(np.median(runs.retime_delays)),
        blocks.measure_tracking(decks, pump["vhold"], [setup.band]),
        f"loop bench presets and the blocks bench's pump, filter and tracking decks at {corner}")
    (directory / "step_tables.json").write_text(tables.to_json())
    modelled = stepcompare.model_response(tables, setup.ratio, setup.band, setup.icode, setup.gain,
                                          setup.vctrl, step_size, len(measured))
    np.savetxt(directory / "step_response.txt", np.column_stack([measured, modelled]) * 1e12,
               header="transistor_ps model_ps", fmt="%.3f")
    return stepcompare.model_error_pct(measured, modelled, step_size), step_size


def blocks_command(arguments):
    import resource

    from clamod import blocks, spur

    def python_seconds():
        usage = resource.getrusage(resource.RUSAGE_SELF)
        return usage.ru_utime + usage.ru_stime

    directory, corner, vdd, header, netlist = prepare(arguments)
    (directory / ".spiceinit").write_text(SPICEINIT)
    temp = blocks.header_temperature(header)
    log(f"corner {corner}, vdd {vdd} V, {temp:g} C, folder {directory}")

    # block decks and the tables
    started = python_seconds()
    decks = blocks.deck_set(directory, header, netlist, vdd)
    tables, extras = blocks.measure_blocks(decks, corner, temp)
    tables, block_tables = blocks.settle_bleed(tables, extras, directory)
    parts = {"decks (Python)": python_seconds() - started}
    log("ngspice CPU " + ", ".join(f"{label} {seconds:.1f} s" for label, seconds in decks.seconds.items()))
    log(f"DTC table misses the checked codes {extras['dtc_checks']} by up to "
        f"{extras['dtc_table_error'] * 1e12:.2f} ps")
    log(f"vctrl admittance misses the R, C1, C2 model by up to {extras['filter_model_miss'] * 100:.1f}% "
        f"from 100 kHz to 25 MHz")

    figures = {}

    def timed(label, function, *args):
        begin = python_seconds()
        result = function(*args)
        parts[label] = python_seconds() - begin
        return result

    loop = timed("loop figures", blocks.loop_figures, block_tables)
    log(f"icode table {loop['icodes']}, {loop['cases']} band, channel and vctrl cases")
    figures.update({name: loop[name] for name in ("bw_min_mhz", "bw_max_mhz", "pm_min_deg")})
    figures["device_area_um2"] = timed("area", blocks.area_figure, netlist)
    settle, _ = timed("cold start", blocks.settle_figure, block_tables)
    if settle is not None:
        figures["settle_us"] = settle
    figures.update(timed("DTC gain", blocks.dtc_gain_figures, block_tables))
    figures.update(timed("drift", blocks.drift_figures, block_tables, extras["drift_curves"]))
    figures.update(timed("monitor", blocks.monitor_figures, directory / "tables.json", directory))
    figures.update(timed("jitter", blocks.jitter_figure, decks, block_tables, netlist, corner))

    # fractional spur sweep
    spur_line = None
    try:
        worst, _, removed = timed("spur", spur.sweep_figures, block_tables)
    except spur.SpurError as error:
        log(f"no spur figure: {error}")
    else:
        figures["spur_dbc"] = worst.dbc
        spur_line = (f"worst spur at N.F {worst.nf:.6f} (band {worst.band}), "
                     f"{worst.offset / 1e6:.3f} MHz from the carrier")
        log(spur_line + "; taken out one at a time, " + ", ".join(
            f"{name} {same.dbc:.2f} dBc there and {other.dbc:.2f} dBc at worst (N.F {other.nf:.6f})"
            for name, (other, same) in removed.items()))

    # block figures, for the datasheet
    lsb = block_tables.dtc_lsb
    kvco = [blocks.fit.slope_at(tables["vco_vctrl"], curve, tables["vhold"]) for curve in tables["vco_freq"]]
    log("Kvco at vhold by band " + ", ".join(f"{value / 1e6:.0f}" for value in kvco) + " MHz/V")
    figures.update({
        "kvco_hold_min_mhz_per_v": min(kvco) / 1e6, "kvco_hold_max_mhz_per_v": max(kvco) / 1e6,
        "vhold_v": tables["vhold"], "icp_icode4_ua": block_tables.icp(4) * 1e6,
        "bleed_lsb_na": tables["bleed_lsb"] * 1e9, "reset_pulse_ps": tables["reset_pulse"] * 1e12,
        "pfd_skew_ps": tables["pfd_skew"] * 1e12, "bb_offset_ps": tables["bb_offset"] * 1e12,
        "lpf_r_kohm": tables["lpf_r"] / 1e3, "lpf_c1_pf": tables["lpf_c1"] * 1e12,
        "lpf_c2_pf": tables["lpf_c2"] * 1e12, "filter_model_miss_pct": extras["filter_model_miss"] * 100,
        "dtc_lsb_ps": lsb * 1e12, "dtc_table_error_ps": extras["dtc_table_error"] * 1e12,
        "retime_delay_ps": tables["retime_delay"] * 1e12,
        "track_tau_us": model.track_time_constant(block_tables) * 1e6,
        "track_slew_v_per_ms": tables["track_slew"] * 1e-3, "track_park_ns": tables["track_park"] * 1e9,
        "track_end_mv": tables["track_end"] * 1e3, "track_band_spread_pct": extras["track_band_spread"] * 100,
        "track_factor_low": block_tables.track_factor(block_tables.vhold - TRACK_QUOTE),
        "track_factor_high": block_tables.track_factor(block_tables.vhold + TRACK_QUOTE),
    })
    (directory / "figures.json").write_text(json.dumps(figures, indent=1) + "\n")

    spice_seconds = sum(decks.seconds.values())
    figures["cpu_min"] = (spice_seconds + python_seconds()) / 60
    log("Python CPU " + ", ".join(f"{label} {seconds:.1f} s" for label, seconds in parts.items()))
    log(f"CPU in all {(spice_seconds + python_seconds()) / 60:.2f} min, ngspice {spice_seconds / 60:.2f} min")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if spur_line:
        print(f"# {spur_line}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m clamod.bench")
    commands = parser.add_subparsers(dest="command", required=True)
    loop = commands.add_parser("loop", help="closed loop at one corner")
    loop.add_argument("--corner", help="corner outside signoff (tt, ss, ff)")
    loop.add_argument("--out", help="work folder outside signoff")
    loop.add_argument("--dtc-off", action="store_true", help="DTC gain 0; figures under dtc_off_ names")
    loop.add_argument("--behavioural", help="comma-separated blocks to swap for their stand-ins")
    loop.add_argument("--rtl", default=str(ROOT / "rtl"), help="folder of the MASH sources")
    loop.add_argument("--plot", help="PNG of the lock transient")
    loop.add_argument("--band", type=int)
    loop.add_argument("--icode", type=int)
    loop.add_argument("--bleed", type=int)
    loop.add_argument("--vctrl", type=float)
    loop.add_argument("--dtc-lsb", type=float, help="DTC step in seconds at this corner")
    blocks = commands.add_parser("blocks", help="block decks, fitted tables and model figures at one corner")
    blocks.add_argument("--corner", help="corner outside signoff (tt, ss, ff)")
    blocks.add_argument("--out", help="work folder outside signoff")
    arguments = parser.parse_args(argv)

    # signoff may give up on a run at its time limit; the bench and its ngspice go with it
    end_with_parent()
    command = blocks_command if arguments.command == "blocks" else loop_command
    try:
        return command(arguments)
    except (BenchError, DeckError, waveform.WaveformError, OSError) as error:
        print(f"{arguments.command} bench failed: {error}", file=sys.stderr)
        return 1
    except ValueError as error:
        if arguments.command != "blocks":
            raise
        print(f"blocks bench failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
