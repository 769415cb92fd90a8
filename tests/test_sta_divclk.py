"""The div_clk timing report on small netlists of kit cells with known answers."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "sta_divclk.tcl"
SDC = ROOT / "flow" / "divclk.sdc"
LIBERTY = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
           / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib")

PORTS = "ref_clk, div_clk, dtc_clk, mon_clk, rst_n, d, q"


def netlist(buffers, capture="sky130_fd_sc_hd__dfrtp_1"):
    """Two div_clk flops with a chain of buffers between them, in a module named like the logic."""
    lines = [f"module clamod_logic ({PORTS});",
             "  input ref_clk, div_clk, dtc_clk, mon_clk, rst_n, d;", "  output q;",
             f"  wire [{buffers}:0] chain;",
             "  sky130_fd_sc_hd__dfrtp_1 launch_reg (.CLK(div_clk), .D(d), .Q(chain[0]), .RESET_B(rst_n));"]
    for index in range(buffers):
        lines.append(f"  sky130_fd_sc_hd__buf_1 stage{index} (.A(chain[{index}]), .X(chain[{index + 1}]));")
    if capture.endswith("dfrtn_1"):
        lines.append(f"  {capture} capture_reg (.CLK_N(div_clk), .D(chain[{buffers}]), .Q(q), .RESET_B(rst_n));")
    else:
        lines.append(f"  {capture} capture_reg (.CLK(div_clk), .D(chain[{buffers}]), .Q(q), .RESET_B(rst_n));")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def run_sta(tmp_path, text, liberty=LIBERTY):
    if shutil.which("sta") is None:
        pytest.fail("OpenSTA (sta) is not installed, so this check cannot run")
    path = tmp_path / "net.v"
    path.write_text(text)
    environment = dict(os.environ, STA_LIBERTY=str(liberty), STA_NETLIST=str(path), STA_SDC=str(SDC))
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)], env=environment,
                         capture_output=True, text=True, timeout=300, check=False)
    figures = dict(re.findall(r"^(div_clk_\w+_ns) = (-?[\d.]+)$", run.stdout, re.MULTILINE))
    return run.returncode, {name: float(value) for name, value in figures.items()}, run.stdout + run.stderr


@pytest.fixture(scope="module")
def chains(tmp_path_factory):
    results = {}
    for buffers in (4, 8, 12):
        code, figures, text = run_sta(tmp_path_factory.mktemp(f"chain{buffers}"), netlist(buffers))
        assert code == 0, text
        results[buffers] = figures
    return results


def test_chain_delay_grows_by_its_buffers(chains):
    # The launch flop's clock-to-output is common to all three, so four buffers are the
    # difference, and buf_1 into one buf_1 input takes about 0.14 ns at ss in the kit's tables
    four, eight, twelve = (chains[buffers]["div_clk_arrival_ns"] for buffers in (4, 8, 12))
    assert 0.4 < eight - four < 0.8
    assert twelve - eight == pytest.approx(eight - four, rel=0.05)


def test_slack_is_required_less_arrival(chains):
    for figures in chains.values():
        assert 9.0 < figures["div_clk_required_ns"] < 10.0
        assert figures["div_clk_slack_ns"] == pytest.approx(
            figures["div_clk_required_ns"] - figures["div_clk_arrival_ns"], abs=0.002)
        assert figures["div_clk_slack_ns"] > 0


def test_falling_edge_capture_has_three_ns(tmp_path, chains):
    code, figures, text = run_sta(tmp_path, netlist(4, "sky130_fd_sc_hd__dfrtn_1"))
    assert code == 0, text
    assert 2.0 < figures["div_clk_required_ns"] < 3.0
    assert figures["div_clk_arrival_ns"] == pytest.approx(chains[4]["div_clk_arrival_ns"], abs=0.3)


def test_missing_liberty_fails(tmp_path):
    code, figures, _ = run_sta(tmp_path, netlist(2), liberty=tmp_path / "missing.lib")
    assert code != 0 and not figures


def test_garbled_netlist_fails(tmp_path):
    code, figures, _ = run_sta(tmp_path, netlist(2).replace("endmodule", ""))
    assert code != 0 and not figures


def test_netlist_without_div_clk_paths_fails(tmp_path):
    text = netlist(2).replace(".CLK(div_clk)", ".CLK(ref_clk)")
    code, figures, _ = run_sta(tmp_path, text)
    assert code != 0 and not figures
