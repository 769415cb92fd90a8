"""Plot the 16 tuning curves of one oscillator bench run."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from clamod import tuning  # noqa: E402

RUN = "build/signoff/clamod.sim.oscillator/spec/oscillator/tt/tuning.csv"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", nargs="?", default=RUN, help="tuning.csv written by the bench's post script")
    parser.add_argument("--out", default="doc/plots/tuning.png")
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args()

    volts, frequencies, _ = tuning.read_table(arguments.table)

    figure, axes = plt.subplots(figsize=(5.0, 3.6), dpi=110)
    colours = plt.get_cmap("viridis")
    for band, curve in enumerate(frequencies):
        axes.plot(volts, curve, marker=".", linewidth=1.0, color=colours(band / (len(frequencies) - 1)),
                  label=str(band) if band in (0, 5, 10, 15) else None)
    axes.axhspan(900, 1100, color="0.85", zorder=0)
    axes.axvline(tuning.HOLD_V, color="0.5", linestyle=":", linewidth=0.8)
    for edge in tuning.WINDOW_V:
        axes.axvline(edge, color="0.7", linewidth=0.6)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(f"vco tuning curves, {arguments.corner}", fontsize=10)
    axes.legend(title="band", fontsize=7, title_fontsize=7, loc="upper left")
    axes.grid(linewidth=0.3)
    figure.tight_layout()

    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.out)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
