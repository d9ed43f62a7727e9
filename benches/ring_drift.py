#!/usr/bin/env python3
"""Drift of the ring at a fixed band and control from -40 to 125 C, with the bias block's current,
at each process, at both ends and the middle of the control window, as the end-to-end ratio
f(-40 C)/f(125 C); and the search inequality with it."""
import argparse
import os
import pathlib

import bench
import run
import vco

BAND = 8
COLD, HOT = -40, 125
MARGIN = 5 / 32
RESOLUTION = 1 / 32


def drift(table):
    """The end-to-end ratio f(COLD) / f(HOT) of each point, by point."""
    return {key: by_temp[COLD] / by_temp[HOT] for key, by_temp in table.items()}


def spread(ratio):
    """How far a part calibrated at one end runs from its calibration at the other, whichever end is faster."""
    return max(ratio, 1 / ratio)


def worst_by_point(ratios):
    """The largest spread over the processes at each point of the window."""
    result = {}
    for (_, point), value in ratios.items():
        result[point] = max(spread(value), result.get(point, 1.0))
    return result


def search_by_end(by_point, r, s):
    """The first condition with the drift at the window's fast end (point 0), the second with the drift
    at its slow end (the last point)."""
    low, _ = search_holds(by_point[min(by_point)], r, s)
    _, high = search_holds(by_point[max(by_point)], r, s)
    return low, high


def search_holds(d, r, s, m=MARGIN, q=RESOLUTION):
    """The plan's two conditions for a band chosen at the window's fast end to hold its lock point at the
    other end of the temperature range, d being the end-to-end drift: (1 + m - q) / d >= 1 (calibrated
    on the faster side, run on the slower) and (1 + m + q) r s d <= 1 (calibrated on the slower side)."""
    return (1 + m - q) / d, (1 + m + q) * r * s * d


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=str(bench.ROOT / "build" / "run" / "ring_drift"))
    parser.add_argument("--r", type=float, default=1.22, help="largest ratio of adjacent bands (vco bench)")
    parser.add_argument("--s", type=float, default=0.52, help="largest slow-to-fast ratio of a band (vco bench)")
    args = parser.parse_args()

    table = {}
    for name in ("typ", "slow", "fast"):
        for temp in (COLD, HOT):
            header, cells, folder, vdd = bench.setup(name, pathlib.Path(args.dir) / f"{name}_{temp}", "ring_drift",
                                                     temp=temp)
            process = run.corner_table()[name]["process"]
            points = vco.window_points(vdd, 3)
            for band, vctl, freq in vco.curves(header, cells, folder, [BAND], points, vdd, dict(os.environ)):
                table.setdefault((process, points.index(vctl)), {})[temp] = freq
                print(f"freq_{name}_{temp}c_point{points.index(vctl)}_mhz = {freq / 1e6:.2f}")

    ratios = drift(table)
    for (process, point), value in sorted(ratios.items()):
        print(f"drift_{process}_point{point} = {value:.4f}")
    # the first condition asks that the chosen band still reach up to N * fref at the window's fast end,
    # so it takes the drift there; the second, that it still reach down to N * fref at the slow end, so it
    # takes the drift at the slow end. The last lines take the largest drift for both.
    by_point = worst_by_point(ratios)
    print(f"drift_fast_end = {by_point[min(by_point)]:.4f}")
    print(f"drift_slow_end = {by_point[max(by_point)]:.4f}")
    low, high = search_by_end(by_point, args.r, args.s)
    print(f"search_low_fast_end = {low:.4f}")
    print(f"search_high_slow_end = {high:.4f}")
    worst = max(by_point.values())
    low, high = search_holds(worst, args.r, args.s)
    print(f"drift_max = {worst:.4f}")
    print(f"search_low = {low:.4f}")
    print(f"search_high = {high:.4f}")

if __name__ == "__main__":
    main()
