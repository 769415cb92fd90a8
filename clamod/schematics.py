"""Export leaf cell schematics from xschem as small PNG pictures for the datasheet."""

import argparse
import io
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import cairosvg
from PIL import Image, ImageOps

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
XSCHEMRC = f"{PDK_ROOT}/sky130A/libs.tech/xschem/xschemrc"
PIXELS_PER_UNIT = 0.5
LONGEST_SIDE = 1600
COLOURS = 16
PADDING = 8
SIZE_LIMIT = 60_000

# xschem zooms its batch view to a 1000 by 700 window and cuts off what lies outside, so the
# whole drawing is printed from its own bounding box with a margin, and cropped afterwards.
EXPORT_TCL = """
set area [xschem get bbox]
if {[llength $area] != 4} { exit 2 }
lassign $area x1 y1 x2 y2
set margin [expr {0.05 * max($x2 - $x1, $y2 - $y1)}]
set x1 [expr {$x1 - $margin}]
set y1 [expr {$y1 - $margin}]
set x2 [expr {$x2 + $margin}]
set y2 [expr {$y2 + $margin}]
xschem print svg {%s} [expr {round($x2 - $x1)}] [expr {round($y2 - $y1)}] $x1 $y1 $x2 $y2
exit 0
"""


class ExportError(Exception):
    pass


def export_svg(schematic, svg, rcfile=XSCHEMRC):
    if not Path(schematic).is_file():
        raise ExportError(f"{schematic}: no such schematic")
    if not Path(rcfile).is_file():
        raise ExportError(f"{rcfile}: no xschemrc (is PDK_ROOT set?)")
    Path(os.environ.get("HOME", "/tmp"), ".xschem").mkdir(parents=True, exist_ok=True)

    # Light colours for print, and undo in memory so that parallel runs do not collide.
    command = ["xschem", "-q", "-x", "--rcfile", str(rcfile),
               "--tcl", "set undo_type memory; set dark_colorscheme 0",
               "--command", EXPORT_TCL % svg, str(schematic)]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    except FileNotFoundError:
        raise ExportError("xschem is not on the path") from None
    if result.returncode != 0:
        raise ExportError(f"{schematic}: xschem exited {result.returncode}: {result.stderr.strip()}")
    if not Path(svg).is_file() or "<svg" not in Path(svg).read_text(errors="replace")[:500]:
        raise ExportError(f"{schematic}: xschem wrote no SVG")


def render(svg_text, longest_side=LONGEST_SIDE, pixels_per_unit=PIXELS_PER_UNIT):
    header = svg_text[:500]
    try:
        width = float(header.split('width="', 1)[1].split('"', 1)[0])
        height = float(header.split('height="', 1)[1].split('"', 1)[0])
    except (IndexError, ValueError):
        raise ExportError("SVG has no width and height") from None
    scale = min(pixels_per_unit, longest_side / max(width, height))
    png = cairosvg.svg2png(bytestring=svg_text.encode(), scale=scale, background_color="white")
    return Image.open(io.BytesIO(png)).convert("RGB")


def crop(picture, padding=PADDING):
    content = ImageOps.invert(picture.convert("L")).getbbox()
    if content is None:
        raise ExportError("the picture is blank")
    left, top, right, bottom = content
    return picture.crop((max(left - padding, 0), max(top - padding, 0),
                         min(right + padding, picture.width), min(bottom + padding, picture.height)))


def save(picture, path, colours=COLOURS):
    picture.quantize(colors=colours).save(path, optimize=True)
    return Path(path).stat().st_size


def export(schematic, out_dir, rcfile=XSCHEMRC, size_limit=SIZE_LIMIT):
    name = Path(schematic).stem
    with tempfile.TemporaryDirectory() as scratch:
        svg = Path(scratch) / f"{name}.svg"
        export_svg(schematic, svg, rcfile)
        picture = crop(render(svg.read_text()))

    path = Path(out_dir) / f"{name}.png"
    size = save(picture, path)
    if size > size_limit:
        raise ExportError(f"{path}: {size} bytes, over {size_limit}")
    return path, picture.size, size


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("schematics", nargs="+")
    parser.add_argument("--out", default="doc/schematics")
    parser.add_argument("--rcfile", default=XSCHEMRC)
    arguments = parser.parse_args(argv)

    Path(arguments.out).mkdir(parents=True, exist_ok=True)
    failed = 0
    for schematic in arguments.schematics:
        try:
            path, (width, height), size = export(schematic, arguments.out, arguments.rcfile)
        except ExportError as error:
            print(f"FAILED {error}", file=sys.stderr)
            failed += 1
            continue
        print(f"{path}: {width} x {height}, {size / 1000:.1f} kB")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
