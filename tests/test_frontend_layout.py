import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import frontend  # noqa: E402
from frontend import Device, LayoutError, Terminal  # noqa: E402


def stub(net, row, column, gate=False):
    return Terminal(net, row, column, gate)


# channel routing

@pytest.mark.parametrize("upper,lower", [("a", "b"), ("b", "a")])
def test_p_stub_gets_the_higher_track(upper, lower):
    tracks, _, levels = frontend.assign_tracks([stub(upper, "p", 3), stub(lower, "n", 3),
                                                stub(upper, "n", 9), stub(lower, "p", 0)])
    assert levels == 2
    assert tracks[upper] < tracks[lower]


def test_same_net_in_both_rows_needs_no_constraint():
    tracks, _, levels = frontend.assign_tracks([stub("a", "p", 2), stub("a", "n", 2)])
    assert levels == 1 and tracks == {"a": 0}


def test_constraint_cycle_fails():
    with pytest.raises(LayoutError, match="cycle"):
        frontend.assign_tracks([stub("a", "p", 1), stub("b", "n", 1),
                                stub("b", "p", 5), stub("a", "n", 5)])


def test_nets_share_a_track_only_with_a_free_column_between():
    tracks, span, _ = frontend.assign_tracks([stub("a", "p", 0), stub("a", "p", 4),
                                              stub("b", "p", 4), stub("b", "p", 6),
                                              stub("c", "p", 5), stub("c", "p", 8)])
    assert tracks["a"] != tracks["b"]
    for net, other in (("a", "c"), ("b", "c")):
        if tracks[net] == tracks[other]:
            low, high = sorted((span[net], span[other]))
            assert high[0] > low[1]


# placement

def test_series_pair_is_flipped_to_share_its_node():
    top = Device("M1", "n", "x", "g1", "mid", 1000, 150)
    bottom = Device("M2", "n", "vss", "g2", "mid", 1000, 150)
    row = frontend.place_row("n", [top, bottom])
    assert len(row.islands) == 1
    assert row.columns == {0: "x", 2: "mid", 4: "vss"}


def test_unrelated_devices_get_a_gap():
    first = Device("M1", "p", "a", "g", "vdd", 1000, 150)
    second = Device("M2", "p", "b", "g", "c", 1000, 150)
    row = frontend.place_row("p", [first, second])
    assert len(row.islands) == 2
    assert row.islands[1][0] == row.islands[0][1] + 2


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

@pytest.mark.parametrize("cell", sorted(frontend.FLOORPLAN))
def test_floorplan_routes_every_cell(cell):
    netlist = ROOT / "build" / "xschem" / f"{cell}.spice"
    devices = frontend.read_devices(netlist, cell)
    drawing, summary = frontend.draw_cell(cell, devices)
    assert f"{len(devices)} transistors" in summary
    assert "paint poly" in drawing.lines


def test_floorplan_with_a_device_left_out_fails():
    netlist = ROOT / "build" / "xschem" / "div23_tspc.spice"
    devices = frontend.read_devices(netlist, "div23_tspc")
    devices.pop("M34")
    with pytest.raises(LayoutError, match="each transistor once"):
        frontend.draw_cell("div23_tspc", devices)
