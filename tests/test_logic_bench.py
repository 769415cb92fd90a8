"""Logic bench: the reset test and its failure modes."""

import shutil

import pytest

from clamod import logic_bench


def test_reset_test_finds_no_unknown_output(tmp_path, capsys):
    assert logic_bench.main(["--out", str(tmp_path)]) == 0
    assert "reset_unknown_outputs = 0" in capsys.readouterr().out.splitlines()


def test_reset_test_uses_signoff_dir(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic_bench.main([]) == 0
    assert (tmp_path / "tb_clamod_logic_reset.vvp").is_file()


def test_relative_out_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert logic_bench.main(["--out", "bench"]) == 0
    assert "reset_unknown_outputs = 0" in capsys.readouterr().out.splitlines()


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
