"""Draw the divider layouts from their Magic files."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.patches import Rectangle

ROOT = Path(__file__).resolve().parent.parent
UNIT_UM = 0.005

# layer, colour, opacity, in drawing order
STYLE = [
    ("nwell", "#c8c8a0", 0.5),
    ("psubdiff", "#e0a060", 0.7),
    ("nsubdiff", "#70b070", 0.7),
    ("pdiff", "#e0a060", 0.9),
    ("ndiff", "#70b070", 0.9),
    ("pmos", "#c04040", 0.9),
    ("nmos", "#c04040", 0.9),
    ("poly", "#c04040", 0.8),
    ("locali", "#8060c0", 0.45),
    ("metal1", "#4070d0", 0.45),
    ("metal2", "#d070d0", 0.45),
]
CUTS = ("ndiffc", "pdiffc", "polycont", "psubdiffcont", "nsubdiffcont", "viali", "via1")


def read_mag(path):
    """{layer: [(x0, y0, x1, y1) in um]} from a Magic file's paint section."""
    layers = {}
    layer = None
    for line in Path(path).read_text().splitlines():
        if line.startswith("<<"):
            layer = line.strip("<> ")
            continue
        words = line.split()
        if layer and words and words[0] == "rect":
            x0, y0, x1, y1 = (int(word) * UNIT_UM for word in words[1:5])
            layers.setdefault(layer, []).append((x0, y0, x1, y1))
    if not layers:
        raise SystemExit(f"{path} holds no painted rectangles")
    return layers


def draw(axes, layers, title):
    for layer, colour, alpha in STYLE:
        for x0, y0, x1, y1 in layers.get(layer, []):
            axes.add_patch(Rectangle((x0, y0), x1 - x0, y1 - y0, facecolor=colour, alpha=alpha,
                                     edgecolor="none"))
    for layer in CUTS:
        for x0, y0, x1, y1 in layers.get(layer, []):
            axes.add_patch(Rectangle((x0, y0), x1 - x0, y1 - y0, facecolor="black", edgecolor="none"))
    boxes = [box for rects in layers.values() for box in rects]
    axes.set_xlim(min(b[0] for b in boxes) - 0.5, max(b[2] for b in boxes) + 0.5)
    axes.set_ylim(min(b[1] for b in boxes) - 0.5, max(b[3] for b in boxes) + 0.5)
    axes.set_aspect("equal")
    axes.set_title(title, fontsize=9)
    axes.tick_params(labelsize=7)
    axes.set_xlabel("um", fontsize=7)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--layouts", default=str(ROOT / "build" / "layout"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots" / "divider_layout.png"))
    arguments = parser.parse_args()

    cells = [("div23_tspc", "div23_tspc (cells 1 and 2)"), ("div23_cmos", "div23_cmos (cells 3 and 4)"),
             ("retime_ff", "retime_ff")]
    figure, axes = plt.subplots(3, 1, figsize=(7.0, 7.0), dpi=100,
                                gridspec_kw={"height_ratios": [1, 1, 1.4]})
    for axis, (cell, title) in zip(axes, cells):
        draw(axis, read_mag(Path(arguments.layouts) / f"{cell}.mag"), title)
    figure.suptitle("Divider cells and retiming flop, drawn by layout/frontend.py (p row on top)", fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.out)
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
