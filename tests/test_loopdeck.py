import functools
from pathlib import Path

import numpy as np
import pytest

from clamod import bench, corner, lockmeasure, loopdeck, netlist, presets, startlock
from clamod.netlist import read_subcircuits
from clamod.runs import BenchError

KIT = Path(corner.COMBINED)


def needs_kit(test):
    """Fails the test, rather than skipping it, when the kit's models are missing."""
    def checked(*args, **kwargs):
        if not KIT.is_dir():
            pytest.fail(f"the sky130A models are not at {KIT} (set PDK_ROOT), so this test cannot run")
        return test(*args, **kwargs)
    return functools.wraps(test)(checked)


# corner header

@needs_kit
@pytest.mark.parametrize("name", ["tt", "ss", "ff"])
def test_own_header_passes_its_check(tmp_path, name):
    header = tmp_path / "header.spice"
    corner.write_header(name, header)
    values = corner.CORNERS[name]
    corner.check_header(header, name, values["vdd"], values["temp"])


@needs_kit
def test_header_of_another_corner_fails(tmp_path):
    header = tmp_path / "header.spice"
    corner.write_header("ss", header)
    with pytest.raises(BenchError):
        corner.check_header(header, "tt", 1.71, 125)


@needs_kit
def test_header_with_wrong_supply_or_temperature_fails(tmp_path):
    header = tmp_path / "header.spice"
    corner.write_header("tt", header)
    with pytest.raises(BenchError):
        corner.check_header(header, "tt", 1.71, 25)
    with pytest.raises(BenchError):
        corner.check_header(header, "tt", 1.8, 125)


def test_header_naming_a_missing_kit_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".include /opt/nokit/models/corners/tt.spice\n.temp 25\n.param vdd=1.8\n")
    with pytest.raises(BenchError):
        corner.check_header(header, "tt", 1.8, 25)


def test_missing_header_fails(tmp_path):
    with pytest.raises(BenchError):
        corner.check_header(tmp_path / "none.spice", "tt", 1.8, 25)


def test_signoff_run_without_corner_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    assert bench.main(["loop"]) != 0
    assert " = " not in capsys.readouterr().out


# hierarchy scan

CELLS = """
.subckt inv a y vdd vss
XM1 y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' mult=1 m=1
XM2 y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' mult=1 m=1
Cwire_y y vss 2f m=1
.ends
.subckt chain a y vdd vss
x1 a b vdd vss inv
x2 b y vdd vss inv
.ends
"""


def scan(tmp_path, top_body, extra=""):
    path = tmp_path / "cells.spice"
    path.write_text(CELLS + extra + f".subckt clamod_top a y vdd vss\n{top_body}\n.ends\n")
    return netlist.scan_hierarchy("clamod_top", netlist.read_subcircuits([path]))


def test_scan_counts_transistors(tmp_path):
    problems, mosfets = scan(tmp_path, "x1 a m vdd vss chain\nx2 m y vdd vss inv")
    assert problems == []
    assert mosfets == 6


@pytest.mark.parametrize("element", ["Bx y vss V = v(a)", "Ex y vss a vss 2", "Gx y vss a vss 1m",
                                     "Fx y vss vx 1", "Hx y vss vx 1k", "Ax [a] [y] gate"])
def test_scan_rejects_sources_and_xspice(tmp_path, element):
    problems, _ = scan(tmp_path, "x1 a y vdd vss inv", extra=f".subckt bad a y vdd vss\n{element}\n.ends\n")
    assert problems == []
    problems, _ = scan(tmp_path, "x1 a y vdd vss bad", extra=f".subckt bad a y vdd vss\n{element}\n.ends\n")
    assert len(problems) == 1


def test_scan_rejects_multiplier_on_own_subcircuit(tmp_path):
    problems, _ = scan(tmp_path, "x1 a y vdd vss inv m=2")
    assert problems


def test_scan_rejects_behavioural_stand_in(tmp_path):
    stand_in = netlist.ROOT / "benches" / "behavioural" / "outbuf.spice"
    top = tmp_path / "top.spice"
    top.write_text(".subckt clamod_top a y vdd vss\nx1 a y vdd vss outbuf\n.ends\n")
    subcircuits = netlist.read_subcircuits([stand_in, top])
    problems, _ = netlist.scan_hierarchy("clamod_top", subcircuits)
    assert problems and "behavioural" in problems[0]
    problems, _ = netlist.scan_hierarchy("clamod_top", subcircuits, allowed_files=[stand_in])
    assert problems == []


def test_scan_rejects_undefined_block(tmp_path):
    problems, _ = scan(tmp_path, "x1 a y vdd vss vco")
    assert problems


def test_every_stand_in_keeps_its_ports():
    ports = {
        "bias": "en icp_ref iota ivco itrk vhold vref vdd vss",
        "pfd": "ref fb up upb dn dnb vdd vss",
        "cp": "up upb dn dnb icode0 icode1 icode2 icode3 bleed0 bleed1 bleed2 bleed3 bleed4 hold vhold "
              "icp_ref iota vctrl vdd vss",
        "lpf": "vctrl vss",
        "vco": "vctrl vhold vref vtrack band0 band1 band2 band3 en ivco out vdd vss",
        "track": "vctrl vhold hold en itrk vtrack track_end vdd vss",
        "divider": "clk p0 p1 p2 p3 mod1 vdd vss",
        "retime_ff": "d clk q vdd vss",
        "dtc": "in code0 code1 code2 code3 code4 code5 code6 code7 out vdd vss",
        "bbpd": "clk d early vdd vss",
        "mon_div16": "clk mon_clk vdd vss",
        "outbuf": "in out vdd vss",
    }
    assert set(ports) == set(loopdeck.BLOCKS)
    for name, pins in ports.items():
        text = (netlist.ROOT / "benches" / "behavioural" / f"{name}.spice").read_text()
        assert f".subckt {name} {pins}\n" in text


# reference and deck

def test_reference_step_moves_later_edges_only():
    setup = loopdeck.LoopSetup(first_edge=10e-9, step_time=100e-9, step_size=300e-12, stop_time=0.3e-6)
    edges = loopdeck.reference_edges(setup)
    assert edges[0] == pytest.approx(10e-9)
    assert edges[4] - edges[3] == pytest.approx(20e-9)
    assert edges[5] - edges[4] == pytest.approx(20e-9 - 300e-12)
    assert edges[6] - edges[5] == pytest.approx(20e-9)


def test_reference_source_falls_where_ref_must_rise():
    setup = loopdeck.LoopSetup(first_edge=10e-9, step_time=1, stop_time=0.1e-6, vdd=1.8)
    points = loopdeck.reference_pwl(setup)
    assert points[0] == (0.0, 1.8)
    middle = [(time, value) for time, value in points if 9.9e-9 < time < 10.1e-9]
    assert middle[0][1] == 1.8 and middle[-1][1] == 0.0


def test_deck_ties_codes_and_buffers_logic(tmp_path):
    files = loopdeck.DeckFiles(header=tmp_path / "h", cells=tmp_path / "c", kit_cells=tmp_path / "k",
                               hierarchy={}, top=tmp_path / "t", vvp=tmp_path / "m.vvp")
    setup = loopdeck.LoopSetup(band=9, icode=4, bleed=17)
    deck = loopdeck.loop_deck(setup, files, "test")
    top_line = deck[deck.index("xtop "):deck.index(" clamod_top")].replace("\n+", "")
    pins = top_line.split()[1:]
    assert pins[1] == "vdd"                                       # en
    assert pins[2:6] == ["vdd", "0", "0", "vdd"]                  # band 9, LSB first
    assert pins[6:10] == ["0", "0", "vdd", "0"]                   # icode 4
    assert pins[10:15] == ["vdd", "0", "0", "0", "vdd"]           # bleed 17
    for name in loopdeck.LOGIC_OUTPUTS:
        assert f"xout_{name} {name}_d 0 0 vio vio {name} sky130_fd_sc_hd__buf_1" in deck
    for name in loopdeck.LOGIC_INPUTS:
        assert f"xin_{name} {name} 0 0 vio vio {name}_l sky130_fd_sc_hd__buf_1" in deck
    assert "Amash [d_rst d_dtc d_div]" in deck
    assert "method=trap" in deck


# presets

def fake_step(code):
    """Mean DTC step from code 0 to code: 12.5 ps, bowed up by 0.01% a code."""
    return 12.5e-12 * (1 + 1e-4 * code)


class FakeRuns:
    """Bands 50 MHz apart, band 0 fastest, 200 MHz/V, the ring scaled by 0.77/V of vtrack; vhold
    0.85 V and a bowed DTC of about 12.5 ps a step."""

    def __init__(self, *arguments):
        self.dtc_steps = {}
        self.frequencies = {}
        self.seconds = 0.0
        self.asked = []
        self.codes = []
        self.vhold = 0.85

    def frequency(self, band, vctrl=None, with_dtc=False, vtrack=None, dtc_code=255):
        vctrl = self.vhold if vctrl is None else vctrl
        vtrack = self.vhold if vtrack is None else vtrack
        self.asked.append(band)
        if with_dtc:
            self.codes.append(dtc_code)
            self.dtc_steps[dtc_code] = [fake_step(dtc_code) * factor for factor in (1.0, 0.99, 1.01)]
        value = (1.4e9 - 50e6 * band + 200e6 * (vctrl - 0.85)) * (1 + 0.77 * (vtrack - 0.85))
        self.frequencies[(band, round(vctrl, 4), round(vtrack, 4))] = value
        return value


@pytest.mark.parametrize("target, band, vtrack", [(1.005e9, 8, 0.85 + 0.005 / 0.77),
                                                   (1.02e9, 8, 0.85 + 0.02 / 0.77),
                                                   (1.03e9, 7, 0.85 + (1.03 / 1.05 - 1) / 0.77),
                                                   (0.9e9, 10, 0.85)])
def test_presets_pick_nearest_band_and_vtrack(monkeypatch, target, band, vtrack):
    monkeypatch.setattr(presets, "PresetRuns", FakeRuns)
    monkeypatch.setattr(loopdeck.LoopSetup, "target_hz", property(lambda self: target))
    found_band, found_vctrl, found_vtrack, step = presets.measure_presets(Path("."), None, loopdeck.LoopSetup(),
                                                                         1.8)
    assert found_band == band
    assert found_vctrl == pytest.approx(0.85, abs=1e-9)
    assert found_vtrack == pytest.approx(vtrack, abs=1e-6)
    used = round(2 / target / fake_step(255))
    assert step == pytest.approx(fake_step(used), rel=1e-9)
    assert step < fake_step(255) - 0.1e-12


def test_presets_take_the_step_over_the_codes_used(monkeypatch):
    monkeypatch.setattr(presets, "PresetRuns", FakeRuns)
    monkeypatch.setattr(loopdeck.LoopSetup, "target_hz", property(lambda self: 1.005e9))
    runs = FakeRuns()
    presets.measure_presets(Path("."), None, loopdeck.LoopSetup(), 1.8, runs=runs)
    assert runs.codes == [255, round(2 / 1.005e9 / fake_step(255))]
    assert presets.used_codes(21.15e-12, 1.005e9) == 94
    assert presets.used_codes(1e-12, 1.005e9) == 255


DTC_CELL = """.subckt dtc in code0 code1 out vdd vss
XM1 n1 in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2
XM5 s1_7 code1 vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=10.92
XC1 n1 s1_7 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=1
XC2 n2 s2_0 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=1
.ends
"""


def test_dtc_starts_at_rest(tmp_path):
    cells = tmp_path / "c"
    cells.write_text(".subckt other a b\nXM1 s9_9 a b b nfet\n.ends\n" + DTC_CELL)
    files = loopdeck.DeckFiles(header=tmp_path / "h", cells=cells, kit_cells=tmp_path / "k",
                               hierarchy={}, top=tmp_path / "t")
    assert loopdeck.dtc_rest(files, ("xa", "xb")) == (
        "v(xa.n1)=0 v(xa.n2)=0 v(xa.s1_7)=0 v(xa.s2_0)=0 v(xb.n1)=0 v(xb.n2)=0 v(xb.s1_7)=0 v(xb.s2_0)=0")
    cells.write_text(".subckt other a b\n.ends\n")
    with pytest.raises(ValueError):
        loopdeck.dtc_rest(files, ("xa",))
    cells.write_text(DTC_CELL.replace("s1_7", "p1").replace("s2_0", "p2"))
    with pytest.raises(ValueError):
        loopdeck.dtc_rest(files, ("xa",))


def test_preset_deck_sets_the_high_code(tmp_path):
    (tmp_path / "c").write_text(DTC_CELL)
    files = loopdeck.DeckFiles(header=tmp_path / "h", cells=tmp_path / "c", kit_cells=tmp_path / "k",
                               hierarchy={}, top=tmp_path / "t", vvp=tmp_path / "m.vvp")
    deck = loopdeck.preset_deck(files, 1.8, [("x", 8, 0.85, 0.85)], "test", high_code=94)
    assert "xdtc_high div_clk 0 vdd vdd vdd vdd 0 vdd 0 fb_high vdd 0 dtc" in deck
    assert ".ic v(xdtc_low.n1)=0" in deck and "v(xdtc_high.s1_7)=0" in deck
    with pytest.raises(ValueError):
        loopdeck.preset_deck(files, 1.8, [("x", 8, 0.85, 0.85)], "test", high_code=0)


def test_presets_refuse_vtrack_outside_its_range(monkeypatch):
    monkeypatch.setattr(presets, "PresetRuns", FakeRuns)
    monkeypatch.setattr(loopdeck.LoopSetup, "target_hz", property(lambda self: 1.8e9))
    with pytest.raises(BenchError):
        presets.measure_presets(Path("."), None, loopdeck.LoopSetup(), 1.8)


def test_deck_presets_the_tracking_capacitor(tmp_path):
    files = loopdeck.DeckFiles(header=tmp_path / "h", cells=tmp_path / "c", kit_cells=tmp_path / "k",
                               hierarchy={}, top=tmp_path / "t", vvp=tmp_path / "m.vvp")
    deck = loopdeck.loop_deck(loopdeck.LoopSetup(vctrl=0.846, vtrack=0.8712), files, "test")
    ic = next(line for line in deck.splitlines() if line.startswith(".ic "))
    assert "v(vctrl)=0.8460" in ic and "v(xtop.vtrack)=0.8712" in ic


# a simulator ends with its bench

def test_child_ends_when_its_parent_goes(tmp_path):
    import os
    import signal
    import subprocess
    import sys
    import time

    pid_file = tmp_path / "child.pid"
    parent = subprocess.Popen([sys.executable, "-c",
        "import subprocess, sys\n"
        "from clamod import runs\n"
        "child = subprocess.Popen(['sleep', '60'], preexec_fn=runs.end_with_parent)\n"
        f"open({str(pid_file)!r}, 'w').write(str(child.pid))\n"
        "child.wait()\n"], cwd=Path(__file__).resolve().parent.parent)
    for _ in range(200):
        if pid_file.is_file() and pid_file.read_text():
            break
        time.sleep(0.05)
    child = int(pid_file.read_text())
    os.kill(parent.pid, signal.SIGKILL)
    parent.wait()
    for _ in range(200):
        try:
            os.kill(child, 0)
        except ProcessLookupError:
            break
        if open(f"/proc/{child}/stat").read().split()[2] == "Z":
            break
        time.sleep(0.05)
    else:
        os.kill(child, signal.SIGKILL)
        raise AssertionError("the child outlived its parent")


# netlists outside signoff

def test_drawn_cells_are_the_ones_with_a_layout():
    assert netlist.drawn_cells() == {"div23_tspc", "div23_cmos", "retime_ff"}


def test_drawn_cell_without_its_extraction_fails():
    with pytest.raises(BenchError, match="make extracted"):
        netlist.cell_netlist("no_such_cell", {"no_such_cell"})


def test_schematic_cell_without_its_netlist_fails():
    with pytest.raises(BenchError, match="make netlists"):
        netlist.cell_netlist("no_such_cell", set())


def test_reference_repeats_startup_edges_then_runs_at_its_period():
    setup = loopdeck.LoopSetup(startup_edges=(5.9e-9, 10.0e-9), first_edge=23.7e-9,
                               step_time=1, stop_time=0.2e-6, vdd=1.8)
    edges = loopdeck.reference_edges(setup)
    assert edges[:3] == pytest.approx([5.9e-9, 10.0e-9, 23.7e-9])
    assert edges[4] - edges[3] == pytest.approx(20e-9)
    points = loopdeck.reference_pwl(setup)
    times = [time for time, _ in points]
    assert times == sorted(times)
    low = [time for time, value in points if value == 0.0]
    assert min(low) == pytest.approx(5.9e-9, abs=0.1e-9)


def test_reference_refuses_edges_closer_than_its_ramps():
    setup = loopdeck.LoopSetup(startup_edges=(5.9e-9, 6.0e-9), first_edge=23.7e-9, step_time=1, stop_time=0.1e-6)
    with pytest.raises(loopdeck.DeckError):
        loopdeck.reference_pwl(setup)


def test_logic_delay_exceeds_the_largest_step(tmp_path):
    files = loopdeck.DeckFiles(header=tmp_path / "h", cells=tmp_path / "c", kit_cells=tmp_path / "k",
                               hierarchy={}, top=tmp_path / "t", vvp=tmp_path / "m.vvp")
    deck = loopdeck.loop_deck(loopdeck.LoopSetup(stop_time=0.1e-6), files, "loop")
    assert "delay=300p)" in deck
    with pytest.raises(loopdeck.DeckError):
        loopdeck.loop_deck(loopdeck.LoopSetup(stop_time=0.1e-6, max_step=400e-12), files, "loop")


# presets of bistable nodes, against the flattened deck

def write_hierarchy(directory):
    """A small clamod_top: a PFD latch, a BB flop whose early is a port, a DTC plate."""
    path = directory / "cells.spice"
    path.write_text("""* cells
.subckt nand2_sym a b y vdd vss
XMP y a vdd vdd pfet
XMN y b vss vss nfet
.ends
.subckt pfd ref fb up dn vdd vss
xr1 ref upc r1 vdd vss nand2_sym
xu1 r1 fb upc vdd vss nand2_sym
xf1 fb dnc f1 vdd vss nand2_sym
xd1 f1 ref dnc vdd vss nand2_sym
.ends
.subckt bbpd clk d early vdd vss
XMSRP1 early setb vdd vdd pfet
XMSRP3 earlyb resetb vdd vdd pfet
.ends
.subckt dtc in fb vdd vss
XM1 s1_4 in vss vss nfet
C1 n1 s1_4 1f
.ends
.subckt clamod_top ref fb early vctrl vdd vss
xpfd ref fb up dn vdd vss pfd
xbbpd ref fb early vdd vss bbpd
xdtc ref fb vdd vss dtc
.ends
""")
    return read_subcircuits([path])


def test_flattened_nodes_name_ports_by_the_parent_net(tmp_path):
    nodes = startlock.flat_nodes(write_hierarchy(tmp_path), "clamod_top", ["ref", "fb", "early", "vctrl", "vdd", "0"])
    assert {"xtop.xpfd.r1", "xtop.xpfd.upc", "xtop.xbbpd.earlyb", "xtop.xdtc.s1_4", "early", "xtop.up"} <= nodes
    assert "xtop.xbbpd.early" not in nodes
    assert "xtop.xpfd.xr1.y" not in nodes


def test_preset_on_a_port_seen_from_inside_fails(tmp_path):
    nodes = startlock.flat_nodes(write_hierarchy(tmp_path), "clamod_top", ["ref", "fb", "early", "vctrl", "vdd", "0"])
    startlock.check_presets(["xtop.xbbpd.earlyb", "early", "xtop.xpfd.r1"], nodes)
    with pytest.raises(BenchError, match="xtop.xbbpd.early"):
        startlock.check_presets(["xtop.xbbpd.early"], nodes)


def test_deck_nets_must_match_the_ports(tmp_path):
    with pytest.raises(BenchError, match="ports"):
        startlock.flat_nodes(write_hierarchy(tmp_path), "clamod_top", ["ref", "fb"])


def test_bench_presets_skip_stand_ins(tmp_path):
    nodes = {"xtop.xpfd.r1", "xtop.xpfd.upc", "xtop.xpfd.f1", "xtop.xpfd.dnc", "early", "xtop.xbbpd.earlyb"}
    assert dict(bench.bistable_presets(nodes, []))["xtop.xbbpd.earlyb"] is True
    kept = dict(bench.bistable_presets(nodes, ["bbpd"]))
    assert "early" not in kept and "xtop.xbbpd.earlyb" not in kept and "xtop.xpfd.r1" in kept
    with pytest.raises(BenchError, match="earlyb"):
        bench.bistable_presets(nodes - {"xtop.xbbpd.earlyb"}, [])


def test_an_ignored_initial_condition_fails():
    startlock.check_log("Note: Starting dynamic gmin stepping\ntransient analysis done\n")
    with pytest.raises(BenchError, match="xtop.xbbpd.early"):
        startlock.check_log("Warning: IC on non-existent node - xtop.xbbpd.early, ignored\n")


def test_snapshot_vectors_map_to_deck_nodes():
    assert startlock._deck_node("xvco.n1") == "xtop.xvco.n1"
    assert startlock._deck_node("v(xdivider.x1.qp1)") == "xtop.xdivider.x1.qp1"
    assert startlock._deck_node("vco_out") == "xtop.vco_out"
    assert startlock._deck_node("div_clk") == "div_clk"
    assert startlock._deck_node("p2") == "p2"
    for name in ("vctrl", "vtrack", "xbias.n3", "xpfd.r1", "i(vdd)", "xvco.xm1.msky130#body", "time"):
        assert startlock._deck_node(name) is None


# the start's fb edges and the reference that answers them

def test_feedback_edges_follow_the_mash_from_reset():
    setup = loopdeck.LoopSetup(nint=20, frac=6554, gain=0)
    period = 1 / (20.1 * 50e6)
    fb, codes, moduli = startlock.feedback_edges(3e-9, period, setup, 1e-9, 10e-12, 12)
    # P keeps its reset word for the first two intervals, then the MASH picks each modulus
    assert moduli[:2] == [20, 20]
    assert set(moduli[2:]) <= set(range(19, 23)) and moduli[2:] != [20] * 9
    assert np.all(codes == 0)
    assert fb[0] == pytest.approx(4e-9)
    assert np.diff(fb) == pytest.approx(np.array(moduli) * period)


def test_feedback_edges_with_gain_sit_on_the_reference_grid():
    period = 1 / (20.1 * 50e6)
    step = 10e-12
    setup = loopdeck.LoopSetup(nint=20, frac=6554, gain=int(round(period / step * 256)))
    fb, codes, _ = startlock.feedback_edges(3e-9, period, setup, 1e-9, step, 16)
    assert np.all(codes[:3] == [0, 0, codes[2]]) and codes[2] > 0
    answered, origin, spread = startlock.reference_edges(fb)
    assert answered == pytest.approx(list(fb[:startlock.ANSWERED_EDGES]))
    # the codes cancel the fractional walk to within a code or so
    assert spread < 3 * step
    grid = origin + np.arange(fb.size) * 20e-9
    assert np.max(np.abs(fb[startlock.ANSWERED_EDGES:] - grid[startlock.ANSWERED_EDGES:])) < 3 * step
    # without the DTC the walk is a good part of a VCO period
    bare, _, _ = startlock.feedback_edges(3e-9, period, loopdeck.LoopSetup(gain=0), 1e-9, step, 16)
    assert startlock.reference_edges(bare)[2] > 0.3 * period


def test_reference_needs_enough_predicted_edges():
    with pytest.raises(BenchError):
        startlock.reference_edges(np.arange(5) * 20e-9)


def test_reference_edge_at_the_very_start_fails():
    setup = loopdeck.LoopSetup(first_edge=20e-12, step_time=200e-9)
    with pytest.raises(loopdeck.DeckError, match="first reference edge"):
        loopdeck.reference_pwl(setup)


def test_dtc_pairs_skip_a_pulse_that_the_slow_dtc_swallowed():
    # a clean-clone run at tt: the code-255 DTC swallowed the short power-up pulse at 5.887 ns
    divided = np.array([5.887e-9, 22.009e-9])
    low, high = np.array([7.725e-9, 24.228e-9]), np.array([27.89e-9])
    pairs = presets.dtc_pairs(divided, low, high, 45e-9)
    assert len(pairs) == 1
    edge, low_edge, high_edge = pairs[0]
    assert edge == pytest.approx(22.009e-9)
    assert (high_edge - low_edge) / 255 == pytest.approx(14.36e-12, rel=0.01)
    # both answered: one pair an edge after the first, in order
    both = presets.dtc_pairs(np.array([5.1e-9, 11.259e-9, 38.138e-9]),
                             np.array([7.3e-9, 13.488e-9, 40.352e-9]),
                             np.array([10.9e-9, 17.14e-9, 44.02e-9]), 45e-9)
    assert [pair[0] for pair in both] == pytest.approx([11.259e-9, 38.138e-9])


def test_dtc_pairs_leave_out_the_first_edge_after_power_up():
    # the code-97 preset run at ss (standalone loop run of commit cb6fa04): the first
    # div_clk edge's answer came 667 ps early, the second gave 20.6 ps a code
    divided = np.array([6.682e-9, 12.731e-9, 42.948e-9])
    low, high = np.array([2.987e-9, 9.728e-9, 15.777e-9]), np.array([4.99e-9, 11.062e-9, 17.78e-9])
    pairs = presets.dtc_pairs(divided, low, high, 45e-9)
    assert len(pairs) == 1
    edge, low_edge, high_edge = pairs[0]
    assert edge == pytest.approx(12.731e-9)
    assert (high_edge - low_edge) / 97 == pytest.approx(20.64e-12, rel=0.01)


def test_state_deck_carries_the_bias_hint(tmp_path):
    (tmp_path / "c").write_text(DTC_CELL)
    files = loopdeck.DeckFiles(header=tmp_path / "h", cells=tmp_path / "c", kit_cells=tmp_path / "k",
                               hierarchy={}, top=tmp_path / "t")
    setup = loopdeck.LoopSetup(vctrl=0.85, vtrack=0.85)
    assert "v(ivco)=" not in loopdeck.snapshot_deck(files, setup, 80e-9, "test", "s.raw")
    setup.bias_hint = (("ivco", 0.4383), ("xvco.pb", 0.519))
    deck = loopdeck.snapshot_deck(files, setup, 80e-9, "test", "s.raw")
    assert ".nodeset v(ivco)=0.4383 v(xvco.pb)=0.5190" in deck


def test_preset_deck_carries_the_bias_hint(tmp_path):
    (tmp_path / "c").write_text(DTC_CELL)
    files = loopdeck.DeckFiles(header=tmp_path / "h", cells=tmp_path / "c", kit_cells=tmp_path / "k",
                               hierarchy={}, top=tmp_path / "t")
    deck = loopdeck.preset_deck(files, 1.8, [("x", 8, 0.85, 0.85)], "test")
    assert "v(ivco)=" not in deck and "v(xvco.x) v(xvco.q)" in deck
    deck = loopdeck.preset_deck(files, 1.8, [("x", 8, 0.85, 0.85)], "test", bias_hint=(("ivco", 0.8),))
    assert ".nodeset v(ivco)=0.8000" in deck
