"""Logic bench: the reset test and its failure modes."""

import shutil

import pytest

from clamod import logic_bench, logic_cases


@pytest.fixture
def no_cases(monkeypatch):
    """main() with the cocotb cases left out, which their own tests and the bench run; gives the extra failures."""
    passed = []

    def print_failures(rtl_dir=None, work_dir=None, cases=None, extra_failures=0):
        passed.append(extra_failures)
        print(f"failures = {extra_failures}")
        return 0

    monkeypatch.setattr(logic_cases, "print_failures", print_failures)
    return passed


def test_reset_test_finds_no_unknown_output(tmp_path, capsys, no_cases):
    assert logic_bench.main(["--out", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "reset_unknown_outputs = 0" in lines and "failures = 0" in lines
    assert no_cases == [0]


def test_reset_test_uses_signoff_dir(tmp_path, monkeypatch, capsys, no_cases):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic_bench.main([]) == 0
    assert (tmp_path / "tb_clamod_logic_reset.vvp").is_file()


def test_relative_out_folder(tmp_path, monkeypatch, capsys, no_cases):
    monkeypatch.chdir(tmp_path)
    assert logic_bench.main(["--out", "bench"]) == 0
    assert "reset_unknown_outputs = 0" in capsys.readouterr().out.splitlines()


def test_every_domain_is_released_through_two_flops(tmp_path):
    unknown, release = logic_bench.run_reset(tmp_path)
    assert unknown == [] and release == []


def test_reset_release_catches_a_missing_synchroniser(tmp_path, capsys, monkeypatch, no_cases):
    rtl = tmp_path / "rtl"
    shutil.copytree(logic_bench.RTL, rtl)
    logic = rtl / "clamod_logic.sv"
    text = logic.read_text()
    line = "    assign ref_rst_n     = ref_reset_chain[1];\n"
    assert text.count(line) == 1
    logic.write_text("// Deliberate test bug: the ref_clk domain takes the raw reset.\n"
                     + text.replace(line, "    assign ref_rst_n     = rst_n;\n"))
    out = tmp_path / "out"
    out.mkdir()
    _, release = logic_bench.run_reset(out, rtl=rtl)
    assert release == [f"{label}: ref_clk ({which} module) released 0 edges after rst_n"
                       for label in logic_bench.RELEASE_CHECKS for which in ("last", "first")]

    assert logic_bench.main(["--out", str(out), "--rtl", str(rtl)]) == 0
    assert no_cases == [4]
    assert "failures = 4" in capsys.readouterr().out.splitlines()


def test_cut_release_log_is_an_error():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_release("release inputs_0_after_reset 2 2 2 2\n")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_release("release inputs_0_after_reset 2 2 2 2\nrelease inputs_1_after_reset 2 2 x 2\n")
    text = "release inputs_0_after_reset 2 2 3 2\nrelease inputs_1_after_reset 2 2 2 1\n"
    assert logic_bench.parse_release(text) == ["inputs_0_after_reset: div_clk released 3 edges after rst_n",
                                               "inputs_1_after_reset: mon_clk released 1 edges after rst_n"]


def test_reset_test_catches_an_unreset_register(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(logic_bench.RTL, rtl)
    regs = rtl / "clamod_regs.sv"
    text = regs.read_text()
    assert text.count("            irq                <= 1'b0;\n") == 1
    regs.write_text("// Deliberate test bug: irq is left out of the reset.\n"
                    + text.replace("            irq                <= 1'b0;\n", ""))
    out = tmp_path / "out"
    out.mkdir()
    assert logic_bench.reset_test(out, rtl=rtl) == ["irq"]


def test_reset_test_catches_an_unreset_status_flag(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(logic_bench.RTL, rtl)
    regs = rtl / "clamod_regs.sv"
    text = regs.read_text()
    line = "            track_end_flag     <= 1'b0;\n"
    assert text.count(line) == 1
    regs.write_text("// Deliberate test bug: track_end_flag is left out of the reset.\n"
                    + text.replace(line, ""))
    out = tmp_path / "out"
    out.mkdir()
    assert logic_bench.reset_test(out, rtl=rtl) == ["prdata"]


def test_missing_source_cannot_run(tmp_path, capsys):
    rtl = tmp_path / "rtl"
    shutil.copytree(logic_bench.RTL, rtl)
    (rtl / "clamod_lms.sv").unlink()
    with pytest.raises(logic_bench.BenchError):
        logic_bench.reset_test(tmp_path, rtl=rtl)


def test_cut_log_is_an_error():
    text = "checked inputs_0_in_reset\nchecked inputs_0_after_reset\n"
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_reset(text)
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_reset("")


def test_unknown_outputs_are_named_once():
    text = "".join(f"unknown {check} band xxxx\nunknown {check} irq z\nchecked {check}\n"
                   for check in logic_bench.RESET_CHECKS)
    assert logic_bench.parse_reset(text) == ["band", "irq"]


def test_main_fails_when_the_simulation_cannot_run(tmp_path, monkeypatch):
    monkeypatch.setattr(logic_bench, "RESET_TESTBENCH", "tb_missing.sv")
    assert logic_bench.main(["--out", str(tmp_path)]) == 1
