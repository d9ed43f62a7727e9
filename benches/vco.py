#!/usr/bin/env python3
"""Per-band tuning curves of the banded ring oscillator over the control window."""
import argparse
import concurrent.futures
import os
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import bench  # noqa: E402
import run  # noqa: E402

MEAS = bench.MEAS
STDCELL = bench.STDCELL

BANDS = list(range(16))
POINTS = 5
LOCK_LOW_MHZ = 500.0
LOCK_HIGH_MHZ = 1000.0

# band 0 over the corners, and the slowing by each unit of load
FAST_GUESS_HZ = 2.8e9
SLOW_GUESS_HZ = 0.8e9
UNIT_LOAD = 0.23
SETTLE_CYCLES = 5
MEASURE_CYCLES = 16
STEPS_PER_CYCLE = 50
RAMP = 100e-12


class BenchError(Exception):
    pass


def window(vdd):
    return bench.FAST_END, vdd - bench.SLOW_HEADROOM


def window_points(vdd, count=POINTS):
    low, high = window(vdd)
    return [round(float(v), 4) for v in np.linspace(low, high, count)]


def band_speeds(band):
    scale = 1.0 + UNIT_LOAD * band
    return FAST_GUESS_HZ / scale, SLOW_GUESS_HZ / scale


def step_time(band):
    _, slow = band_speeds(band)
    return (SETTLE_CYCLES + MEASURE_CYCLES) / slow


def band_deck(header, netlist, band, points, vdd):
    fast, _ = band_speeds(band)
    step = step_time(band)
    start = 2e-9
    stop = start + step * len(points)

    pwl = [(0.0, points[0])]
    for index, value in enumerate(points[1:], start=1):
        edge = start + index * step
        pwl += [(edge - RAMP, points[index - 1]), (edge, value)]
    pwl_text = " ".join(f"{t:.6g} {v:.6g}" for t, v in pwl)

    bits = [(band >> position) & 1 for position in (3, 2, 1, 0)]
    band_lines = []
    for name, bit in zip(("band3", "band2", "band1", "band0"), bits):
        band_lines.append(f"v{name} {name}_in 0 {vdd * bit:g}")
        band_lines.append(f"x{name} {name} {name}_in vdd vss sg13g2_buf_2")

    lines = [
        f"vco tuning curve, band {band}",
        f".include {header}",
        f".include {netlist}",
        f".include {STDCELL}",
        "",
        "* supplies and the bias block, enabled through a kit buffer as in the top",
        f"vdd vdd 0 {vdd:g}",
        "vss vss 0 0",
        f"vbias_en bias_en_in 0 {vdd:g}",
        "xbias_en bias_en bias_en_in vdd vss sg13g2_buf_2",
        "xbias vdd vss bias_en ipump icore idcc bias",
        "cw_icore icore vss 20f",
        "cw_ipump ipump vss 20f",
        "* the pump's bias input terminates ipump",
        "xmipump ipump ipump vdd vdd sg13_lv_pmos w=50u l=2u ng=25 ad=9.8p as=9.8p pd=61.8u ps=61.8u",
        "",
        "* control steps",
        f"vctl vctl 0 pwl({pwl_text})",
        "",
        "* band code",
        *band_lines,
        "",
        "xvco vdd vss vctl band3 band2 band1 band0 icore ck vring vco",
        "",
        "* ck and vring loads: the divider's input and the duty-cycle corrector, whose stages run on vring",
        "cck ck 0 12f",
        "xck ck_load ck vdd vss sg13g2_buf_2",
        "cckload ck_load 0 2f",
        "vhold hold 0 0",
        "xdcc vdd vss ck sense hold vring band3 band2 band1 band0 idcc ckc dcc",
        "xsense sense ckc vdd vss sg13g2_buf_4",
        "csense sense 0 100f",
        "",
        "* the supply is steady from the operating point, so one ring node starts low to start the ring",
        ".ic v(xvco.n1)=0",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option method=trap",
        f"tran {1 / (fast * STEPS_PER_CYCLE):.4g} {stop:.6g} 0 {1 / (fast * STEPS_PER_CYCLE):.4g}",
        f"wrdata band{band:02d}.dat v(ck) v(vctl)",
        "quit 0",
        ".endc",
        ".end",
    ]
    windows = []
    for index in range(len(points)):
        begin = start + index * step
        windows.append((begin + step * SETTLE_CYCLES / (SETTLE_CYCLES + MEASURE_CYCLES), begin + step - RAMP))
    return "\n".join(lines) + "\n", windows


def measure_freq(data, begin, end, level):
    command = [str(MEAS), "freq", str(data), "v(ck)", "--level", f"{level:g}", "--from", f"{begin:.6g}", "--to", f"{end:.6g}"]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"meas failed on {data.name} from {begin:.4g} s: {result.stderr.strip() or result.stdout.strip()}")
    for line in result.stdout.splitlines():
        name, _, value = line.partition("=")
        if name.strip() == "freq_hz":
            return float(value)
    raise BenchError(f"meas gave no freq_hz for {data.name}")


def run_band(header, netlist, folder, band, points, vdd, environment):
    text, windows = band_deck(header, netlist, band, points, vdd)
    deck = folder / f"band{band:02d}.sp"
    deck.write_text(text)
    data = folder / f"band{band:02d}.dat"
    if data.exists():
        data.unlink()
    try:
        run.ngspice(folder, deck.name, f"band{band:02d}.log", environment)
    except run.SimulationError as error:
        raise BenchError(f"band {band}: {error}") from error
    if not data.exists():
        raise BenchError(f"band {band}: ngspice wrote no {data.name}")
    return [(band, vctl, measure_freq(data, begin, end, vdd / 2)) for vctl, (begin, end) in zip(points, windows)]


def curves(header, netlist, folder, bands=BANDS, vctl_points=None, vdd=None, environment=None):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if vdd is None:
        vdd = float(os.environ["SIGNOFF_VDD"])
    if vctl_points is None:
        vctl_points = window_points(vdd)
    environment = dict(os.environ if environment is None else environment)
    result = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(run_band, header, netlist, folder, band, list(vctl_points), vdd, environment) for band in bands]
        for job in jobs:
            result.extend(job.result())
    return result


def figures(table, vdd):
    low, high = window(vdd)
    bands = sorted({band for band, _, _ in table})
    curve = {band: sorted((v, f) for b, v, f in table if b == band) for band in bands}
    for band in bands:
        ends = [v for v, _ in curve[band]]
        if abs(ends[0] - low) > 1e-3 or abs(ends[-1] - high) > 1e-3:
            raise BenchError(f"band {band} does not span the control window")

    fast_end = {band: curve[band][0][1] for band in bands}
    slow_end = {band: curve[band][-1][1] for band in bands}

    def gain(points, index_a, index_b):
        (va, fa), (vb, fb) = points[index_a], points[index_b]
        return (np.log(fb) - np.log(fa)) / (vb - va)

    # k is positive for a ring that slows as vctl rises
    k_fast = [-gain(curve[band], 0, 1) for band in bands]
    k_slow = [-gain(curve[band], -2, -1) for band in bands]

    ratios = []
    for position in range(len(curve[bands[0]])):
        for lower, upper in zip(bands, bands[1:]):
            ratios.append(curve[lower][position][1] / curve[upper][position][1])

    overlaps = []
    for lower, upper in zip(bands, bands[1:]):
        spans = [(slow_end[b], fast_end[b]) for b in (lower, upper)]
        if not all(top > LOCK_LOW_MHZ * 1e6 and bottom < LOCK_HIGH_MHZ * 1e6 for bottom, top in spans):
            continue
        common = min(spans[0][1], spans[1][1]) - max(spans[0][0], spans[1][0])
        narrower = min(top - bottom for bottom, top in spans)
        overlaps.append(100.0 * common / narrower)
    if not overlaps:
        raise BenchError("no pair of adjacent bands reaches into the output range")

    return {
        "fmin_mhz": min(slow_end.values()) / 1e6,
        "fmax_mhz": max(fast_end.values()) / 1e6,
        "overlap_pct": min(overlaps),
        "s_max": max(slow_end[b] / fast_end[b] for b in bands),
        "r_max": max(ratios),
        "k_fast_min_per_v": min(k_fast),
        "k_fast_max_per_v": max(k_fast),
        "k_slow_min_per_v": min(k_slow),
        "k_slow_max_per_v": max(k_slow),
        "band0_fast_mhz": fast_end.get(0, float("nan")) / 1e6,
        "band15_slow_mhz": slow_end.get(15, float("nan")) / 1e6,
    }


def write_csv(path, table):
    with open(path, "w") as handle:
        handle.write("band,vctl_v,freq_mhz\n")
        for band, vctl, freq in sorted(table):
            handle.write(f"{band},{vctl:.4f},{freq / 1e6:.3f}\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--dir", help="work folder (default build/run/vco/CORNER)")
    args = parser.parse_args()

    header, netlist, folder, vdd = bench.setup(args.corner, args.dir, "vco")
    environment = dict(os.environ)

    try:
        table = curves(header, netlist, folder, BANDS, window_points(vdd), vdd, environment)
        write_csv(folder / "curves.csv", table)
        result = figures(table, vdd)
    except BenchError as error:
        sys.exit(f"vco: {error}")
    for name, value in result.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
