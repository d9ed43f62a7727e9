#!/usr/bin/env python3
"""Plot a loop bench run: phase error at each reference edge and vctl, from its waves.txt."""
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

MEAS = "build/bin/meas"


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: lock.py WAVES TITLE OUT_PNG")
    waves, title, out = sys.argv[1:]
    listing = subprocess.run([MEAS, "phase", waves, "v(xpll.ref)", "v(xpll.fb)", "--level", "0.6", "--list"],
                             capture_output=True, text=True, check=True).stdout
    edges = np.array([[float(x) for x in row.split()] for row in listing.splitlines() if row.strip() and "=" not in row])
    data = np.loadtxt(waves, skiprows=1, usecols=(0, 3))
    step = max(1, len(data) // 4000)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), dpi=100, sharex=True)
    top.plot(edges[:, 0] * 1e6, edges[:, 1] * 1e12, marker=".", markersize=2, linewidth=0.8)
    top.set_ylabel("fb - ref (ps)")
    top.set_title(title, fontsize=9)
    top.grid(True, linewidth=0.3)
    bottom.plot(data[::step, 0] * 1e6, data[::step, 1], linewidth=0.6)
    bottom.set_ylabel("vctl (V)")
    bottom.set_xlabel("time (us)")
    bottom.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    main()
