#!/usr/bin/env python3
"""Plot the ring's tuning curves from a curves.csv of the vco or loop bench."""
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: curves.py CURVES_CSV TITLE OUT_PNG")
    rows = list(csv.DictReader(open(sys.argv[1])))
    if not rows:
        sys.exit(f"curves.py: {sys.argv[1]} holds no curve")
    bands = sorted({int(row["band"]) for row in rows})
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for band in bands:
        points = sorted((float(row["vctl_v"]), float(row["freq_mhz"])) for row in rows if int(row["band"]) == band)
        axes.plot([p[0] for p in points], [p[1] for p in points], marker=".", linewidth=1, label=str(band))
    axes.axhspan(500, 1000, color="0.9", zorder=0)
    axes.set_xlabel("vctl (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(sys.argv[2], fontsize=9)
    axes.legend(title="band", fontsize=6, ncol=2, loc="upper right")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(sys.argv[3])


if __name__ == "__main__":
    main()
