import shutil
from pathlib import Path

import pytest
from PIL import Image

from clamod import schematics

ROOT = Path(__file__).resolve().parent.parent


def test_crop_keeps_the_drawing_and_its_padding():
    picture = Image.new("RGB", (200, 100), "white")
    picture.paste((0, 0, 0), (50, 20, 70, 30))
    cropped = schematics.crop(picture, padding=4)
    assert cropped.size == (28, 18)
    assert cropped.getpixel((4, 4)) == (0, 0, 0)
    assert cropped.getpixel((3, 3)) == (255, 255, 255)


def test_crop_stops_at_the_edges():
    picture = Image.new("RGB", (40, 30), "white")
    picture.paste((0, 0, 255), (0, 25, 10, 30))
    assert schematics.crop(picture, padding=8).size == (18, 13)


def test_blank_picture_fails():
    with pytest.raises(schematics.ExportError, match="blank"):
        schematics.crop(Image.new("RGB", (50, 50), "white"))


def test_render_scales_the_longest_side():
    svg = ('<svg xmlns="http://www.w3.org/2000/svg" width="4000" height="1000" version="1.1">'
           '<rect x="100" y="100" width="200" height="200" fill="black"/></svg>')
    picture = schematics.render(svg, longest_side=800, pixels_per_unit=0.5)
    assert picture.size == (800, 200)
    assert picture.getpixel((40, 40)) == (0, 0, 0)
    assert picture.getpixel((70, 40)) == (255, 255, 255)


def test_svg_without_a_size_fails():
    with pytest.raises(schematics.ExportError, match="width and height"):
        schematics.render("<svg xmlns='http://www.w3.org/2000/svg'></svg>")


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(schematics.ExportError, match="no such schematic"):
        schematics.export_svg(tmp_path / "nosuch.sch", tmp_path / "out.svg")


def test_missing_rcfile_fails(tmp_path):
    with pytest.raises(schematics.ExportError, match="no xschemrc"):
        schematics.export_svg(ROOT / "xschem" / "lpf.sch", tmp_path / "out.svg", rcfile=tmp_path / "xschemrc")


def test_filter_exports_from_xschem(tmp_path):
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not installed, so this check cannot run")
    if not Path(schematics.XSCHEMRC).is_file():
        pytest.fail(f"the kit's xschemrc is not at {schematics.XSCHEMRC} (set PDK_ROOT), so this test cannot run")
    path, (width, height), size = schematics.export(ROOT / "xschem" / "lpf.sch", tmp_path)
    assert path == tmp_path / "lpf.png"
    assert 300 < width <= schematics.LONGEST_SIDE and 200 < height <= schematics.LONGEST_SIDE
    assert 0 < size < schematics.SIZE_LIMIT
    with Image.open(path) as picture:
        assert picture.mode == "P"


def test_empty_schematic_fails(tmp_path):
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not installed, so this check cannot run")
    empty = tmp_path / "empty.sch"
    empty.write_text("v {xschem version=3.4.5 file_version=1.2}\n")
    with pytest.raises(schematics.ExportError, match="blank|no SVG|exited"):
        schematics.export(empty, tmp_path)
