"""Command benches of clamod: `blocks` fits the block tables and runs the model at one corner, `loop`
closes the transistor loop there."""

import argparse
import json
import re
import shutil
import sys

import numpy as np

from clamod import logic_mirror, loopdeck, model, standins, waveform
from clamod.corner import KIT_LIBRARY, prepare
from clamod.lockmeasure import REFERENCE_PERIOD, first_whole_cycle, measure, plot_lock
from clamod.loopdeck import BLOCKS, HIERARCHY, LoopSetup, DeckFiles, DeckError
from clamod.netlist import ROOT, count_kit_mosfets, read_subcircuits, scan_hierarchy
from clamod.presets import TRACK_OFFSETS, PresetRuns, measure_presets, tuning_points
from clamod.runs import SPICEINIT, BenchError, compile_mash, end_with_parent, log, run_ngspice


SLICE_TIME = 0.1e-6
MOSFET_BUDGET = 900
VCO_KICK_NODE = "n1"

# Bistable nodes that the operating point can leave undecided, preset to their idle states.
# The NAND PFD's latches came out of it with up held once, which pumped vctrl to the rail
# before the first fb edge. The DTC's switched plates float while their codes are low.
BISTABLE = {
    "pfd": (("xtop.xpfd.r1", False), ("xtop.xpfd.upc", True), ("xtop.xpfd.f1", False), ("xtop.xpfd.dnc", True)),
    "retime_ff": (("xtop.xretime.hold", False), ("xtop.xretime.hold_n", True)),
    "bbpd": (("xtop.xbbpd.early", False), ("xtop.xbbpd.earlyb", True)),
}
INSTANCES = {"pfd": "xpfd", "retime_ff": "xretime", "bbpd": "xbbpd", "dtc": "xdtc"}
DTC_PLATE = re.compile(r"s\d+_\d+$")
RUN_BUDGET_MINUTES = 20
# tracking factor quoted this far from vhold each way, inside the flag at about 0.27 V
TRACK_QUOTE = 0.25


def bistable_presets(subcircuits, behavioural):
    """Preset nodes of the transistor blocks, each checked to exist in its cell."""
    presets = []
    for block, instance in INSTANCES.items():
        if block in behavioural:
            continue
        nodes = {word for line in subcircuits[block][1] for word in line.split()[1:]}
        wanted = list(BISTABLE.get(block, ()))
        if block == "dtc":
            wanted = [(f"xtop.{instance}.{node}", False) for node in sorted(nodes) if DTC_PLATE.match(node)]
            if not wanted:
                raise BenchError("the DTC cell has no switched plates named s<stage>_<bit> to preset")
        for node, _ in wanted:
            if node.rsplit(".", 1)[1] not in nodes:
                raise BenchError(f"preset node {node} is not in {block}")
        presets += wanted
    return tuple(presets)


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
    setup.bistable = bistable_presets(subcircuits, behavioural)
    runs = PresetRuns(directory, files, vdd, setup.max_step, setup.vco_kick)
    setup.band, setup.vctrl, setup.vtrack, step = measure_presets(directory, files, setup, vdd, arguments.band,
                                                                  arguments.vctrl, arguments.dtc_lsb, runs)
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
    if arguments.settling_run:
        files = settling_files(directory, netlist, files, setup, runs, vdd)
    files.vvp = compile_mash(arguments.rtl, directory, setup)

    # Timing slice with the reference parked. Its operating point and its run up to the first
    # fb edge are those of the loop run, which matters because the divider's latches power up
    # in whatever state the operating point gives them and can send short cycles first.
    title = f"clamod loop at {corner}, N.F = {setup.ratio:.4f}"
    slice_setup = LoopSetup(**{**setup.__dict__, "stop_time": SLICE_TIME, "park_reference": True,
                               "codes_saved": True})
    deck = directory / "slice.sp"
    deck.write_text(loopdeck.loop_deck(slice_setup, files, title + ", timing slice"))
    slice_seconds = run_ngspice(deck, directory, "slice")
    shutil.move(directory / "loop.raw", directory / "slice.raw")
    estimate = slice_seconds * setup.stop_time / SLICE_TIME
    log(f"slice of {SLICE_TIME * 1e6:.1f} us took {slice_seconds:.1f} s of CPU; full run estimated at "
        f"{estimate / 60:.1f} min")
    data = waveform.read_raw(directory / "slice.raw")
    timebase = waveform.vector(data, "time")
    edges = waveform.crossings(timebase, waveform.vector(data, "v(fb)"), vdd / 2, True, 0.2 * vdd)
    start = first_whole_cycle(edges)
    before = np.searchsorted(timebase, edges[start] - 20e-12)
    code = sum(int(waveform.vector(data, f"v(code{bit})")[before] > vdd / 2) << bit for bit in range(8))

    # The reference repeats the divider's short power-up cycles, if any, and runs at its own
    # period from the edge that starts the first whole cycle. That edge can still leave with the
    # reset code. Once the codes arrive every edge is delayed by gain * (residue + 1) codes, one
    # VCO period more on average, so the reference is placed where that settled delay puts it.
    setup.startup_edges = tuple(edges[:start])
    setup.first_edge = edges[start] + (setup.gain / 256 - code) * step + arguments.align
    setup.step_time = setup.first_edge + 5.5 * REFERENCE_PERIOD
    log(f"fb edges of the slice at {', '.join(f'{edge * 1e9:.3f}' for edge in edges)} ns with code {code} at "
        f"edge {start}; reference on the {start} edges before it, then every {REFERENCE_PERIOD * 1e9:.0f} ns from "
        f"{setup.first_edge * 1e9:.3f} ns, step of {setup.step_size * 1e12:.0f} ps at {setup.step_time * 1e9:.1f} ns")

    # the run
    deck = directory / "loop.sp"
    deck.write_text(loopdeck.loop_deck(setup, files, title))
    seconds = run_ngspice(deck, directory, "loop")
    log(f"loop run took {seconds / 60:.2f} min of CPU"
        + (f", over the budget of {RUN_BUDGET_MINUTES} min" if seconds / 60 > RUN_BUDGET_MINUTES else ""))
    result = measure(directory / "loop.raw", setup, vdd,
                     vco=("v(mon_clk)", 16) if arguments.settling_run else ("v(xtop.vco_out)", 1))
    log(f"mean frequency {result['frequency_hz'] / 1e6:.5f} MHz over the last 50 reference cycles, "
        f"worst t_fb - t_ref {result['phase_error_signed_ps']:.1f} ps over the last 20, "
        f"power {result['analog_mw']:.3f} mW loop + {result['interface_mw']:.3f} mW interface cells")

    # the model on the same step, from what the step needs at this corner
    error, step_size = model_agreement(arguments, directory, corner, vdd, header, netlist, setup, runs, step, result)
    log(f"phase step of {step_size * 1e12:.1f} ps measured at the PFD; the model's response differs by up to "
        f"{error:.2f}% of it")
    result["model_error_pct"] = error

    if arguments.plot:
        notes = []
        if behavioural:
            notes.append("stand-ins: " + ", ".join(behavioural))
        if arguments.dtc_off:
            notes.append("DTC off")
        plot_lock(result, arguments.plot, title + ("\n" + "; ".join(notes) if notes else ""))

    prefix = "settling_" if arguments.settling_run else ""
    if behavioural:
        prefix += "behavioural_"
    if arguments.dtc_off:
        prefix += "dtc_off_"
    for name in ("freq_error_ppm", "freq_offset_ppm", "phase_error_ps", "power_mw", "model_error_pct"):
        print(f"{prefix}{name} = {result[name]:.4g}")
    return 0


SETTLING = ("vco", "divider", "retime_ff", "mon_div16")
# With no ring in the deck the step is set by the DTC, PFD and pump edges; 40 ps keeps the
# interpolated div_clk edge within a few ps.
SETTLING_MAX_STEP = 40e-12


def settling_files(directory, netlist, files, setup, runs, vdd):
    """Deck files with the oscillator, dividers and retiming swapped for stand-ins fitted to the
    preset runs at this corner. The frequency is then read from mon_clk."""
    band, vhold = setup.band, runs.vhold
    curve = [(level, runs.frequency(band, level, vtrack=setup.vtrack)) for level in tuning_points(vhold)]
    track = [(vhold + offset, runs.frequency(band, vtrack=vhold + offset)) for offset in TRACK_OFFSETS]
    before = len(runs.retime_delays)
    runs.frequency(band, with_dtc=True)
    delays = runs.retime_delays[before:]
    if not delays:
        raise BenchError(f"the preset run of band {band} gave no retiming delay")
    width, rise = standins.div_clk_shape(directory / f"preset_band{band}_{vhold:.3f}_{vhold:.3f}.raw", vdd)
    stand_ins = standins.write_settling_cells(directory, curve, track, setup.vtrack, float(np.median(delays)),
                                              width, rise)
    log("settling-run stand-ins: band " + ", ".join(f"{level:.3f} V {hz / 1e6:.2f}" for level, hz in curve)
        + " MHz, vtrack " + ", ".join(f"{level:.3f} V {hz / 1e6:.2f}" for level, hz in track)
        + f" MHz, retiming delay {np.median(delays) * 1e12:.1f} ps, div_clk {width * 1e9:.3f} ns high "
        f"with a {rise * 1e12:.1f} ps rise")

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
    setup.bistable = bistable_presets(subcircuits, SETTLING)
    setup.max_step = SETTLING_MAX_STEP
    setup.saves = tuple(setup.saves) + ("mon_clk",)
    return files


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

    from clamod import blocks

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
    loop.add_argument("--settling-run", action="store_true",
                      help="oscillator, dividers and retiming as stand-ins fitted here; figures under settling_ names")
    loop.add_argument("--align", type=float, default=0.0, help="extra delay of the reference in seconds")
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
