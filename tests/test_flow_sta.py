"""The flow's corner timing script on small netlists of kit cells with known answers."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from clamod import logic_flow

ROOT = Path(__file__).resolve().parents[1]
LIBERTY = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
           / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib")

# The ports of clamod_logic, so that the flow's SDC finds every one it names
HEADER = """module clamod_logic (ref_clk, rst_n, psel, penable, pwrite, paddr, pwdata, prdata, pready, pslverr,
    div_clk, dtc_clk, mon_clk, early, track_end, bias_en, hold, band, icode, bleed, p, code, locked, irq);
  input ref_clk, rst_n, psel, penable, pwrite, div_clk, dtc_clk, mon_clk, early, track_end;
  input [7:0] paddr;
  input [31:0] pwdata;
  output [31:0] prdata;
  output pready, pslverr, bias_en, hold, locked, irq;
  output [3:0] band, icode, p;
  output [4:0] bleed;
  output [7:0] code;
  sky130_fd_sc_hd__dfrtp_1 mash_reset_chain_reg (.CLK(div_clk), .D(rst_n), .Q(), .RESET_B(rst_n));
"""

SPEF = """*SPEF "IEEE 1481-1998"
*DESIGN "clamod_logic"
*DATE ""
*VENDOR ""
*PROGRAM ""
*VERSION ""
*DESIGN_FLOW ""
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET early 0.001
*CONN
*P early I
*CAP
1 early 0.001
*END
"""


def chain(name, buffers, source="early"):
    """A div_clk flop, buffers, and a second div_clk flop."""
    lines = [f"  wire [{buffers}:0] {name};",
             f"  sky130_fd_sc_hd__dfrtp_1 {name}_launch (.CLK(div_clk), .D({source}), .Q({name}[0]), .RESET_B(rst_n));"]
    for index in range(buffers):
        lines.append(f"  sky130_fd_sc_hd__buf_1 {name}_{index} (.A({name}[{index}]), .X({name}[{index + 1}]));")
    lines.append(f"  sky130_fd_sc_hd__dfrtp_1 {name}_capture (.CLK(div_clk), .D({name}[{buffers}]), .Q(), "
                 ".RESET_B(rst_n));")
    return lines


def netlist(*chains):
    lines = [HEADER.rstrip("\n")]
    for name, buffers in chains:
        lines += chain(name, buffers)
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def run_sta(tmp_path, text, spef=SPEF):
    if shutil.which("sta") is None:
        pytest.fail("OpenSTA (sta) is not installed, so this check cannot run")
    (tmp_path / "net.v").write_text(text)
    environment = dict(os.environ, FLOW_LIBERTY=str(LIBERTY), FLOW_NETLIST=str(tmp_path / "net.v"),
                       FLOW_SPEF=str(tmp_path / "net.spef"), FLOW_SDC=str(logic_flow.SDC))
    if spef is not None:
        (tmp_path / "net.spef").write_text(spef)
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(logic_flow.STA_SCRIPT)], env=environment,
                         capture_output=True, text=True, timeout=300, check=False)
    return run.returncode, run.stdout + run.stderr


def slack(tmp_path, text):
    code, output = run_sta(tmp_path, text)
    assert code == 0, output
    return logic_flow.parse_slack(output)


def test_setup_slack_follows_the_chain_with_the_derate(tmp_path):
    # buf_1 into one buf_1 input takes about 0.14 ns at ss, and the late derate adds 5%
    short, _ = slack(tmp_path, netlist(("path", 4)))
    long, _ = slack(tmp_path, netlist(("path", 12)))
    assert 0.8 < short - long < 1.6
    assert 7.0 < short < 10.0


def test_worst_path_wins_in_either_order(tmp_path):
    alone, _ = slack(tmp_path, netlist(("path", 12)))
    assert slack(tmp_path, netlist(("first", 12), ("second", 4)))[0] == pytest.approx(alone, abs=0.002)
    assert slack(tmp_path, netlist(("first", 4), ("second", 12)))[0] == pytest.approx(alone, abs=0.002)


def test_hold_slack_grows_with_the_chain(tmp_path):
    _, short = slack(tmp_path, netlist(("path", 1)))
    _, long = slack(tmp_path, netlist(("path", 8)))
    assert 0 < short < long


def test_missing_parasitics_fail(tmp_path):
    code, output = run_sta(tmp_path, netlist(("path", 4)), spef=None)
    assert code != 0
    assert "FLOW_SPEF" in output
