"""clamod_logic over APB in Icarus: register map, bad-input responses and the search."""

import re
import subprocess

import pytest

from clamod import logic_bench

# name: (read data or pin value, pslverr)
EXPECTED = {
    "ctrl_reset": (0x40, 0),
    "nf_reset": (20 << 16, 0),
    "status_reset": (0, 0),
    "band_reset": (8, 0),
    "gain_reset": (80 * 256, 0),
    "bleed_reset": (0, 0),
    "reach_reset": (6, 0),
    "icode_lo_reset": (0x22222222, 0),
    "icode_hi_reset": (0x22222222, 0),
    "mon_target_reset": (20 * 128, 0),
    "unmapped": (0, 1),
    "unaligned": (0, 1),
    "band_write": (0, 1),
    "nf_low": (0, 1),
    "nf_after_low": (20 << 16, 0),
    "nf_high": (0, 1),
    "nf_22": (0, 0),
    "nf_after_22": (22 << 16, 0),
    "status_bad_nf": (1 << 5, 0),
    "status_clear": (0, 0),
    "status_cleared": (0, 0),
    "nf_20": (0, 0),
    "reach": (0, 0),
    "reach_written": (5, 0),
    "icode_lo": (0, 0),
    "icode_lo_written": (0x76543210, 0),
    "enable": (0, 0),
    "status_search": (2 << 8, 0),
    "gain_in_search": (0, 0),
    "reach_in_search": (0, 0),
    "band_in_search": (0, 0),
    "band_back_in_search": (0, 0),
    # 23.5 is refused with bad_nf and the search runs on, 20.0 restarts from BIAS
    "nf_bad_in_search": (0, 1),
    "status_bad_in_search": (2 << 8 | 1 << 6 | 1 << 5, 0),
    "nf_in_search": (0, 0),
    "status_restart": (1 << 8 | 1 << 6 | 1 << 5, 0),
    "nf_after_search_write": (20 << 16, 0),
    # 1.6 GHz / 1.1^5 = 993 MHz is the nearest band to 1 GHz
    "band_found": (5, 0),
    "icode_found": (5, 0),
    "hold_acquire": (0, 0),
    "status_track": (4 << 8 | 1 << 6 | 1 << 5, 0),
    "gain_value": (0, 0),
    "gain_override": (0, 0),
    "gain_overridden": (0x3000, 0),
    "irq_on": (1, 0),
    "status_clear_all": (0, 0),
    "irq_off": (0, 0),
    # track_end: sticky flag at bit 11, live level at bit 12, both masked in SEARCH above
    "status_track_end": (1 << 12 | 1 << 11 | 4 << 8, 0),
    "irq_track_end": (1, 0),
    "track_end_clear_high": (0, 0),
    "status_track_end_held": (1 << 12 | 1 << 11 | 4 << 8, 0),
    "status_track_end_low": (1 << 11 | 4 << 8, 0),
    "track_end_clear_other": (0, 0),
    "status_track_end_kept": (1 << 11 | 4 << 8, 0),
    "track_end_clear": (0, 0),
    "status_track_end_cleared": (4 << 8, 0),
    "irq_track_end_off": (0, 0),
    "nf_while_running": (0, 0),
    "status_research": (1 << 8, 0),
    # 1093 MHz in band 4 is nearer 1.05 GHz than 993 MHz in band 5
    "band_research": (4, 0),
    "disable": (0, 0),
    "bias_off": (0, 0),
    "done": (0, 0),
}


def test_registers_and_search(tmp_path):
    image = logic_bench.compile_logic(tmp_path, "tb_clamod_logic_regs.sv")
    text = logic_bench.run_image(tmp_path, image)
    rows = re.findall(r"^(\w+) (\S+) (\S+)$", text, re.MULTILINE)
    observed = {}
    for name, value, error in rows:
        assert re.fullmatch(r"\d+", value) and re.fullmatch(r"\d+", error), f"{name}: {value} {error}"
        observed[name] = (int(value), int(error))
    assert list(observed) == list(EXPECTED)
    for name, want in EXPECTED.items():
        assert observed[name] == want, f"{name}: got {observed[name]}, want {want}"
