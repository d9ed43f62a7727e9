#!/usr/bin/env python3
"""Plot the output phase noise by source from the model's --noise-csv output."""
import csv
import math
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: phase_noise.py NOISE_CSV TITLE OUT_PNG")
    with open(sys.argv[1]) as handle:
        rows = list(csv.DictReader(handle))
    if not rows or "freq_hz" not in rows[0] or "total_dbc_hz" not in rows[0]:
        sys.exit(f"phase_noise.py: {sys.argv[1]} holds no freq_hz and total_dbc_hz columns")
    sources = [name for name in rows[0] if name.endswith("_dbc_hz")]
    try:
        freq = [float(row["freq_hz"]) for row in rows]
        curves = {name: [float(row[name]) for row in rows] for name in sources}
    except (TypeError, ValueError) as error:
        sys.exit(f"phase_noise.py: {sys.argv[1]}: {error}")
    if not all(math.isfinite(value) for values in curves.values() for value in values):
        sys.exit(f"phase_noise.py: {sys.argv[1]} holds a value that is not finite")

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for name in sources:
        label = name[:-len("_dbc_hz")]
        if name == "total_dbc_hz":
            axes.semilogx(freq, curves[name], color="black", linewidth=2, label=label)
        else:
            axes.semilogx(freq, curves[name], linewidth=1, label=label)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(sys.argv[2], fontsize=9)
    axes.legend(fontsize=7, loc="lower left")
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(sys.argv[3])


if __name__ == "__main__":
    main()
