import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import frontend  # noqa: E402
from frontend import Device, LayoutError, Terminal  # noqa: E402


def stub(net, row, column, gate=False):
    return Terminal(net, row, column, gate)


# written tracks

def test_tracks_that_meet_the_constraints_pass():
    stubs = [stub("a", "p", 3), stub("b", "n", 3), stub("b", "p", 9), stub("c", "n", 10), stub("c", "p", 12)]
    span, track_of = frontend.check_channel("cell", stubs, [["a", "c"], ["b"]])
    assert track_of == {"a": 0, "b": 1, "c": 0}
    assert span == {"a": (3, 3), "b": (3, 9), "c": (10, 12)}


def test_nets_may_share_a_track_in_neighbouring_columns():
    stubs = [stub("a", "p", 0), stub("a", "p", 4), stub("b", "n", 5), stub("b", "n", 8)]
    _, track_of = frontend.check_channel("cell", stubs, [["a", "b"]])
    assert track_of == {"a": 0, "b": 0}


@pytest.mark.parametrize("first,second", [("a", "b"), ("b", "a")])
def test_two_nets_overlapping_on_one_track_fail(first, second):
    stubs = [stub("a", "p", 0), stub("a", "p", 4), stub("b", "p", 6), stub("b", "n", 3)]
    with pytest.raises(LayoutError, match="overlap on track 0"):
        frontend.check_channel("cell", stubs, [[first, second]])


def test_nets_meeting_in_one_column_of_one_track_fail():
    stubs = [stub("a", "p", 0), stub("a", "p", 4), stub("b", "n", 4), stub("b", "n", 8)]
    with pytest.raises(LayoutError, match="in column 4 a drops from the p row to track 0"):
        frontend.check_channel("cell", stubs, [["a", "b"]])


@pytest.mark.parametrize("upper,lower", [("a", "b"), ("b", "a")])
def test_p_stub_below_an_n_stub_fails(upper, lower):
    stubs = [stub(upper, "p", 3), stub(lower, "n", 3)]
    frontend.check_channel("cell", stubs, [[upper], [lower]])
    with pytest.raises(LayoutError, match=f"column 3 {upper} drops from the p row"):
        frontend.check_channel("cell", stubs, [[lower], [upper]])


def test_same_net_in_both_rows_of_a_column_needs_no_order():
    _, track_of = frontend.check_channel("cell", [stub("a", "p", 2), stub("a", "n", 2)], [["a"]])
    assert track_of == {"a": 0}


def test_net_missing_a_track_fails():
    stubs = [stub("a", "p", 1), stub("b", "n", 5)]
    with pytest.raises(LayoutError, match="no track written for b"):
        frontend.check_channel("cell", stubs, [["a"]])


def test_net_written_twice_fails():
    stubs = [stub("a", "p", 1), stub("b", "n", 5)]
    with pytest.raises(LayoutError, match="a is written on tracks 0 and 1"):
        frontend.check_channel("cell", stubs, [["a"], ["a", "b"]])


def test_track_for_a_net_without_stubs_fails():
    with pytest.raises(LayoutError, match="which has no stub"):
        frontend.check_channel("cell", [stub("a", "p", 1)], [["a", "lp1_n1"]])


def test_empty_track_fails():
    with pytest.raises(LayoutError, match="track 1 is written empty"):
        frontend.check_channel("cell", [stub("a", "p", 1), stub("b", "n", 1)], [["a"], [], ["b"]])


# written rows

def devices(*items):
    return {item.name: item for item in items}


def test_series_pair_written_to_share_its_node():
    chain = devices(Device("M1", "n", "x", "g1", "mid", 1000, 150), Device("M2", "n", "vss", "g2", "mid", 1000, 150))
    row = frontend.place_row("cell", "n", [("M1", "ds"), ("M2", "sd")], chain)
    assert len(row.islands) == 1
    assert row.columns == {0: "x", 2: "mid", 4: "vss"}
    assert [column for column, _ in row.gates] == [1, 3]


def test_orientation_that_breaks_a_shared_diffusion_fails():
    chain = devices(Device("M1", "n", "x", "g1", "mid", 1000, 150), Device("M2", "n", "vss", "g2", "mid", 1000, 150))
    with pytest.raises(LayoutError, match="M1 and M2 share a diffusion in the n row of cell but end on mid and vss"):
        frontend.place_row("cell", "n", [("M1", "ds"), ("M2", "ds")], chain)


def test_gap_leaves_two_columns():
    pair = devices(Device("M1", "p", "a", "g", "vdd", 1000, 150), Device("M2", "p", "b", "g", "c", 1000, 150))
    row = frontend.place_row("cell", "p", [("M1", "sd"), frontend.GAP, ("M2", "sd")], pair)
    assert len(row.islands) == 2
    assert row.islands[1][0] == row.islands[0][1] + 2
    wide = frontend.place_row("cell", "p", [("M1", "sd"), frontend.GAP, frontend.GAP, ("M2", "sd")], pair)
    assert wide.islands[1][0] == wide.islands[0][1] + 4


def test_unknown_orientation_fails():
    single = devices(Device("M1", "p", "a", "g", "vdd", 1000, 150))
    with pytest.raises(LayoutError, match="not sd or ds"):
        frontend.place_row("cell", "p", [("M1", "su")], single)


def test_contacts_stay_inside_narrow_and_wide_devices():
    for width in (420, 500, 1000, 2000, 4000):
        rows = frontend.contact_rows(width)
        assert rows[0] - 85 >= frontend.CONTACT_MARGIN
        assert width - rows[-1] - 85 >= frontend.CONTACT_MARGIN
    assert len(frontend.contact_rows(4000)) > len(frontend.contact_rows(1000))


# netlist input

def test_missing_cell_fails(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt other a b\nXM1 a b a a sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1\n.ends\n")
    with pytest.raises(LayoutError):
        frontend.read_devices(netlist, "cell")


def test_multi_finger_device_fails(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell a b vss\nXM1 a b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=2\n.ends\n")
    with pytest.raises(LayoutError, match="finger"):
        frontend.read_devices(netlist, "cell")


def test_continuation_lines_are_read(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell a b vss\nXM1 a b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.75\n"
                       "+ nf=1 ad=0 as=0\n.ends\n")
    devices = frontend.read_devices(netlist, "cell")
    assert devices["M1"].width == 750 and devices["M1"].length == 150


# the drawn cells

@pytest.mark.parametrize("cell", sorted(frontend.PLANS))
def test_written_plan_of_every_cell_passes_its_check(cell):
    netlist = ROOT / "build" / "xschem" / f"{cell}.spice"
    devices = frontend.read_devices(netlist, cell)
    drawing, summary = frontend.draw_cell(cell, devices)
    assert f"{len(devices)} transistors" in summary
    assert f"{len(frontend.PLANS[cell].tracks)} tracks" in summary
    assert "paint poly" in drawing.lines


def test_plan_with_a_device_left_out_fails():
    netlist = ROOT / "build" / "xschem" / "div23_tspc.spice"
    devices = frontend.read_devices(netlist, "div23_tspc")
    devices.pop("M34")
    with pytest.raises(LayoutError, match="each transistor once"):
        frontend.draw_cell("div23_tspc", devices)


def test_tspc_tracks_next_to_clk_hold_no_dynamic_node():
    tracks = frontend.PLANS["div23_tspc"].tracks
    level = next(index for index, nets in enumerate(tracks) if "clk" in nets)
    beside = {net for index in (level - 1, level + 1) if 0 <= index < len(tracks) for net in tracks[index]}
    assert beside == {"qn2b"}
