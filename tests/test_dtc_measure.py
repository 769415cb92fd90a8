import numpy as np
import pytest

from clamod import dtc_measure
from clamod.dtc_measure import MeasureError, figures, linearity, read_delays, used_linearity

CODES = np.arange(256)


def ramp(lsb_ps=14.0, start_ns=2.0):
    return start_ns * 1e-9 + CODES * lsb_ps * 1e-12


def write_table(path, rise, fall, failed="0", skip=None):
    lines = ["code rise_s fall_s"]
    for code in CODES:
        if code != skip:
            lines.append(f"{code} {rise[code]:.6e} {fall[code]:.6e}")
    if failed is not None:
        lines.append(f"failed {failed}")
    path.write_text("\n".join(lines) + "\n")
    return path


# straight line
def test_ideal_ramp():
    result = linearity(ramp())
    assert result["range_ns"] == pytest.approx(3.57, abs=1e-6)
    assert result["lsb_ps"] == pytest.approx(14.0, abs=1e-6)
    assert result["inl_ps"] < 1e-6
    assert result["dnl_max_lsb"] < 1e-6
    assert result["monotonic"] == 1


# single-code error of either sign
@pytest.mark.parametrize("error_ps", [8.0, -8.0])
def test_inl_finds_one_bad_code(error_ps):
    delays = ramp()
    delays[100] += error_ps * 1e-12
    result = linearity(delays)
    assert result["inl_ps"] == pytest.approx(abs(error_ps), rel=0.02)
    assert result["dnl_max_lsb"] == pytest.approx(abs(error_ps) / 14.0, rel=0.02)


# bow is measured from the best line, not the end points
def test_inl_of_a_bow_uses_best_line():
    x = CODES / 255.0
    delays = ramp() + 20e-12 * (x - x**2) * 4
    result = linearity(delays)
    # a parabola of height h sits 2h/3 from its best line at the ends
    assert result["inl_ps"] == pytest.approx(40.0 / 3, rel=0.03)


# worst DNL whichever step is larger
@pytest.mark.parametrize("first, second", [(2.0, 0.5), (0.5, 2.0)])
def test_dnl_takes_largest_step(first, second):
    steps = np.ones(255)
    steps[10] = first
    steps[200] = second
    delays = 1e-9 + np.concatenate([[0.0], np.cumsum(steps)]) * 1e-11
    result = linearity(delays)
    assert result["dnl_max_lsb"] == pytest.approx(1.0, rel=0.02)


def test_step_back_is_not_monotonic():
    delays = ramp()
    delays[64], delays[65] = delays[65], delays[64]
    assert linearity(delays)["monotonic"] == 0


def test_falling_delay_is_rejected():
    with pytest.raises(MeasureError):
        linearity(ramp()[::-1])


def test_wrong_length_is_rejected():
    with pytest.raises(MeasureError):
        linearity(ramp()[:255])


# rise and fall columns stay apart
def test_table_round_trip(tmp_path):
    rise = ramp(14.0, 2.0)
    fall = ramp(10.0, 1.5)
    path = write_table(tmp_path / "dtc_delays.txt", rise, fall)
    result = figures(*read_delays(path))
    assert result["range_ns"] == pytest.approx(3.57, rel=1e-4)
    assert result["fall_range_ns"] == pytest.approx(2.55, rel=1e-4)
    assert result["delay_min_ns"] == pytest.approx(2.0, rel=1e-4)
    assert result["delay_max_ns"] == pytest.approx(5.57, rel=1e-4)


def test_missing_code_raises(tmp_path):
    path = write_table(tmp_path / "d.txt", ramp(), ramp(), skip=77)
    with pytest.raises(MeasureError, match="lacks"):
        read_delays(path)


def test_failed_measure_raises(tmp_path):
    path = write_table(tmp_path / "d.txt", ramp(), ramp(), failed="3")
    with pytest.raises(MeasureError, match="failed"):
        read_delays(path)


def test_cut_off_run_raises(tmp_path):
    path = write_table(tmp_path / "d.txt", ramp(), ramp(), failed=None)
    with pytest.raises(MeasureError, match="failure count"):
        read_delays(path)


def test_garbled_line_raises(tmp_path):
    path = write_table(tmp_path / "d.txt", ramp(), ramp())
    text = path.read_text().replace("\n5 ", "\n5 x", 1)
    path.write_text(text)
    with pytest.raises(MeasureError, match="garbled"):
        read_delays(path)


def test_missing_file_raises(tmp_path):
    with pytest.raises(MeasureError):
        read_delays(tmp_path / "none.txt")


def test_main_prints_nothing_on_failure(tmp_path, capsys):
    path = write_table(tmp_path / "d.txt", ramp(), ramp(), failed="1")
    assert dtc_measure.main(["dtc_measure", str(path)]) == 1
    assert capsys.readouterr().out == ""


def test_main_prints_figures(tmp_path, capsys):
    path = write_table(tmp_path / "d.txt", ramp(), ramp(10.0, 1.5))
    assert dtc_measure.main(["dtc_measure", str(path)]) == 0
    out = capsys.readouterr().out
    assert "range_ns = 3.57" in out
    assert "monotonic = 1" in out
    assert "used_top_code = 159" in out
    assert "inl_used_ps = " in out


# used codes: 0 to 2g at 900 MHz, g from the end-point step
@pytest.mark.parametrize("lsb_ps, top", [(14.0, 159), (9.8, 227), (21.0, 106), (7.0, 255)])
def test_used_codes_follow_the_step(lsb_ps, top):
    result = used_linearity(ramp(lsb_ps))
    assert result["used_top_code"] == top
    assert result["inl_used_ps"] < 1e-6


# an error above 2g is left out, one below it is seen with its full size
@pytest.mark.parametrize("error_ps", [8.0, -8.0])
def test_used_inl_sees_only_used_codes(error_ps):
    inside = ramp()
    inside[100] += error_ps * 1e-12
    outside = ramp()
    outside[200] += error_ps * 1e-12
    assert used_linearity(inside)["inl_used_ps"] == pytest.approx(8.0, rel=0.03)
    assert used_linearity(outside)["inl_used_ps"] < 0.1
    assert linearity(outside)["inl_ps"] == pytest.approx(8.0, rel=0.03)


# a bow over the used codes is measured from their own best line
def test_used_inl_of_a_bow():
    delays = ramp()
    x = CODES / 159.0
    delays += 12e-12 * 4 * (x - x**2) * (CODES <= 159)
    assert used_linearity(delays)["inl_used_ps"] == pytest.approx(8.0, rel=0.03)


@pytest.mark.parametrize("first, second", [(6.0, -9.0), (-9.0, 6.0)])
def test_used_inl_takes_the_larger_error(first, second):
    delays = ramp()
    delays[30] += first * 1e-12
    delays[120] += second * 1e-12
    assert used_linearity(delays)["inl_used_ps"] == pytest.approx(9.0, rel=0.05)


def test_used_inl_rejects_bad_input():
    with pytest.raises(MeasureError):
        used_linearity(ramp()[::-1])
    with pytest.raises(MeasureError):
        used_linearity(ramp()[:200])
    delays = ramp()
    delays[10] = np.nan
    with pytest.raises(MeasureError):
        used_linearity(delays)
