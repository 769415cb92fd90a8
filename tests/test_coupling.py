import pytest

from clamod import coupling
from clamod.runs import BenchError

NODES = ("a", "b")


def write(tmp_path, body, cell="div23_tspc"):
    path = tmp_path / "cell.spice"
    path.write_text(f"* extracted\n.subckt {cell} clk a b vdd vss\n{body}.ends\n")
    return path


def test_capacitors_in_either_order_add_up(tmp_path):
    netlist = write(tmp_path, "X0 a clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
                              "C0 clk a 1.2e-15\nC1 a clk 0.3f\nC2 clk b 0.5e-15\nC3 a b 4e-15\nC4 a vss 9f\n")
    total = coupling.coupling(netlist, nodes=NODES)
    assert total["a"] == pytest.approx(1.5e-15, rel=1e-9)
    assert total["b"] == pytest.approx(0.5e-15, rel=1e-9)


@pytest.mark.parametrize("values,worst", [((0.3, 0.9), "b"), ((0.9, 0.3), "a")])
def test_worst_node_is_found_in_both_orders(tmp_path, values, worst, capsys, monkeypatch):
    netlist = write(tmp_path, f"C0 clk a {values[0]}e-15\nC1 b clk {values[1]}e-15\n")
    monkeypatch.setattr(coupling, "DYNAMIC", NODES)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert coupling.main() == 0
    out = capsys.readouterr().out
    assert f"most coupled to clk: {worst}" in out
    assert "clk_dynamic_max_fF = 0.9\n" in out


def test_continuation_lines_are_joined(tmp_path):
    netlist = write(tmp_path, "C0 clk a\n+ 2e-15\nC1 clk b 1e-15\n")
    assert coupling.coupling(netlist, nodes=NODES)["a"] == pytest.approx(2e-15)


def test_missing_node_fails(tmp_path):
    netlist = write(tmp_path, "C0 clk a 1e-15\n")
    with pytest.raises(BenchError, match="no net b"):
        coupling.coupling(netlist, nodes=NODES)


def test_missing_cell_fails(tmp_path):
    netlist = write(tmp_path, "C0 clk a 1e-15\nC1 clk b 1e-15\n", cell="other")
    with pytest.raises(BenchError, match="no subcircuit div23_tspc"):
        coupling.coupling(netlist, nodes=NODES)


@pytest.mark.parametrize("value", ["1e-15x", "fF", "1..2f"])
def test_garbled_value_fails(tmp_path, value):
    netlist = write(tmp_path, f"C0 clk a {value}\nC1 clk b 1e-15\n")
    with pytest.raises(BenchError, match="not a number"):
        coupling.coupling(netlist, nodes=NODES)


def test_no_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setattr("sys.argv", ["coupling"])
    assert coupling.main() == 2
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    assert coupling.main() == 1
