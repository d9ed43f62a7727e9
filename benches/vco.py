#!/usr/bin/env python3
"""Per-band tuning curves of the banded ring oscillator over the control window."""
import argparse
import concurrent.futures
import math
import os
import pathlib
import resource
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
SUPPORT = 5
LOCK_LOW_MHZ = 500.0
LOCK_HIGH_MHZ = 1000.0
WORKERS = 2

# time step and measurement
STEPS_PER_CYCLE = 50
MEASURE_CYCLES = 2
STEP_EDGE = 200e-12
SETTLE_LIMIT = 1e-3
LEVEL_TOLERANCE = 1e-3

# The ring follows vctl with a time constant that grows towards the window's slow end, where
# the tuned current is smallest (about 1.8 ns at the fast end and 3.8 ns at the slow end on the
# schematic at typ and slow). Each hold lasts until a step of the expected gain has decayed to
# RESIDUAL, so a down and an up visit differ by at most twice that.
TAU_FAST = 1.8e-9
TAU_SLOW = 3.8e-9
GAIN_FAST = 1.5
GAIN_SLOW = 2.5
RESIDUAL = 5e-4
START_SETTLE = 25e-9
TURN_GAP = 2 * TAU_FAST
RETRY_SCALE = 1.6

# A band's speed is guessed from the bands measured before it. The first guess, before any
# band is measured, is high for the time step and low for the measuring windows, since a time
# step that is too fine and a window that is too long only cost steps.
FAST_GUESS_HZ = 3.0e9
UNIT_LOAD = 0.2
SLOW_SHARE_GUESS = 0.4
FIRST_WINDOW_SHARE = 0.8
GUESS_MARGIN = 1.05
STEP_SHORTFALL = 0.9


class BenchError(Exception):
    pass


class ShortWindow(BenchError):
    pass


def window(vdd):
    return bench.FAST_END, vdd - bench.SLOW_HEADROOM


def window_points(vdd, count=POINTS):
    low, high = window(vdd)
    return [round(float(v), 4) for v in np.linspace(low, high, count)]


def support_points(points):
    """vctl values that are simulated: the requested ones, or SUPPORT of them spanning their range."""
    points = sorted(set(float(v) for v in points))
    if not points:
        raise BenchError("no vctl points requested")
    if len(points) <= SUPPORT:
        return points
    return [float(v) for v in np.linspace(points[0], points[-1], SUPPORT)]


def window_share(level, low, high):
    return min(max((level - low) / max(high - low, 1e-3), 0.0), 1.0)


def settle_time(previous, level, low, high):
    if previous is None:
        return START_SETTLE
    share = window_share(level, low, high)
    tau = TAU_FAST + (TAU_SLOW - TAU_FAST) * share
    step = (GAIN_FAST + (GAIN_SLOW - GAIN_FAST) * share) * abs(level - previous)
    return tau * max(math.log(step / RESIDUAL), 2.0)


def schedule(points, speed, low, high, scale=1.0, passes="full"):
    """Holds of a staircase that starts at the slowest point and steps down to the fastest, the
    turnaround, then back up over every point (passes "full") or straight to the slowest ("ends"):
    (level, start, settled, end, direction). Each hold ends with MEASURE_CYCLES periods at the speed
    that speed(level) guesses after its settling time, and the turnaround, which is visited once,
    with two such windows TURN_GAP apart."""
    levels = sorted(points, reverse=True)
    order = [(level, "down") for level in levels[:-1]] + [(levels[-1], "turn")]
    if len(levels) > 1:
        order += [(level, "up") for level in (levels[-2::-1] if passes == "full" else levels[:1])]
    holds = []
    time = 0.0
    previous = None
    for level, direction in order:
        settle = scale * settle_time(previous, level, low, high)
        length = settle + (MEASURE_CYCLES + 1) / speed(level)
        if direction == "turn" and len(levels) > 1:
            length += TURN_GAP
        start = time if previous is None else time + STEP_EDGE
        holds.append((level, start, time + settle, time + length, direction))
        time += length
        previous = level
    return holds


def band_deck(header, netlist, band, holds, vdd, fast_hz):
    step = 1 / (fast_hz * STEPS_PER_CYCLE)
    stop = holds[-1][3]

    pwl = [(0.0, holds[0][0])]
    for (_, _, _, end, _), (level, *_) in zip(holds, holds[1:]):
        pwl += [(end, pwl[-1][1]), (end + STEP_EDGE, level)]
    pwl_text = " ".join(f"{t:.9g} {v:.6g}" for t, v in pwl)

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
        "cw_idcc idcc vss 20f",
        "* the pump's bias input terminates ipump",
        "xmipump ipump ipump vdd vdd sg13_lv_pmos w=50u l=2u ng=25 ad=9.8p as=9.8p pd=61.8u ps=61.8u",
        "",
        "* control staircase",
        f"vctl vctl 0 pwl({pwl_text})",
        "",
        "* band code",
        *band_lines,
        "",
        "xvco vdd vss vctl band3 band2 band1 band0 icore ck vring vco",
        "cw_vring vring vss 12f",
        "",
        "* ck and vring loads: the divider's input and the duty-cycle corrector",
        "cck ck 0 12f",
        "xck ck_load ck vdd vss sg13g2_buf_2",
        "cckload ck_load 0 2f",
        "vhold hold_in 0 0",
        "xhold hold hold_in vdd vss sg13g2_buf_2",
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
        "save v(ck) v(vctl)",
        f"tran {step:.4g} {stop:.9g} 0 {step:.4g}",
        f"wrdata band{band:02d}.dat v(ck) v(vctl)",
        "rusage trantime",
        "quit 0",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def edge_times(data, level):
    command = [str(MEAS), "edges", str(data), "v(ck)", "--level", f"{level:g}", "--edge", "rise"]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"meas can't run: {error}") from error
    if result.returncode != 0:
        raise BenchError(f"meas failed on {data}: {result.stderr.strip() or result.stdout.strip()}")
    try:
        return np.array([float(line) for line in result.stdout.split()])
    except ValueError as error:
        raise BenchError(f"meas gave an unreadable edge list for {data}") from error


def control_levels(data, holds):
    """Mean vctl over the second half of every hold, from the data file's v(vctl) column."""
    try:
        with open(data) as handle:
            names = handle.readline().split()
            rows = handle.read().split("\n")
        table = np.array([[float(word) for word in row.split()] for row in rows if row.strip()], ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"can't read {data}: {error}") from error
    if "v(vctl)" not in names or table.size == 0 or table.shape[1] != len(names) or not np.all(np.isfinite(table)):
        raise BenchError(f"{data} has no clean v(vctl) column")
    time, vctl = table[:, 0], table[:, names.index("v(vctl)")]
    levels = []
    for _, start, _, end, _ in holds:
        inside = (time >= (start + end) / 2) & (time <= end)
        if not inside.any():
            raise BenchError(f"{data} has no samples between {start:.4g} and {end:.4g} s")
        levels.append(float(vctl[inside].mean()))
    return levels


def last_periods(edges, start, end, count=MEASURE_CYCLES):
    """Mean frequency of the last count periods that end by end and begin after start; two periods
    at least when the ring runs slower than its guess."""
    inside = edges[(edges >= start) & (edges <= end)]
    if len(inside) < 3:
        raise ShortWindow(f"fewer than two ck periods between {start:.4g} and {end:.4g} s")
    last = inside[-count - 1:]
    return (len(last) - 1) / (last[-1] - last[0])


def hold_frequencies(edges, holds):
    """(level, direction, freq) of every hold from its last periods after its settling time, and the
    turnaround's drift: the relative change from a window TURN_GAP earlier."""
    if len(edges) == 0 or edges[-1] < holds[-1][3] - (holds[-1][3] - holds[-1][2]) / 2:
        raise BenchError("ck stops before the last hold ends")
    results = []
    drift = 0.0
    for level, _, settled, end, direction in holds:
        freq = last_periods(edges, settled, end)
        if direction == "turn" and len(holds) > 1:
            early = last_periods(edges, settled, end - TURN_GAP)
            drift = abs(freq - early) / freq
        results.append((level, direction, freq))
    return results, drift


def analyse(data, holds, level):
    """Frequencies of the holds in data, checked against the schedule: (level, direction, freq) of
    each hold and the turnaround's drift."""
    for (expected, start, _, end, _), found in zip(holds, control_levels(data, holds)):
        if abs(found - expected) > LEVEL_TOLERANCE:
            raise BenchError(f"vctl is {found:.4f} V between {start:.4g} and {end:.4g} s, where the schedule holds {expected:.4f} V")
    return hold_frequencies(edge_times(data, level), holds)


def combine(results):
    """Mean of the down and up visits of each level, and the largest relative difference of a pair.
    The turnaround counts as a down visit."""
    visits = {}
    for level, direction, freq in results:
        visits.setdefault(level, {})["up" if direction == "up" else "down"] = freq
    curve = []
    settle = 0.0
    for level in sorted(visits):
        pair = visits[level]
        if "down" not in pair:
            raise BenchError(f"no down visit at {level:.4f} V")
        if "up" in pair:
            mean = (pair["down"] + pair["up"]) / 2
            settle = max(settle, abs(pair["down"] - pair["up"]) / mean)
        else:
            mean = pair["down"]
        curve.append((level, mean))
    return curve, settle


def interpolate(curve, points):
    """Frequencies at the requested points from the simulated ones, by the polynomial through them."""
    levels = np.array([v for v, _ in curve])
    freqs = np.array([f for _, f in curve])
    requested = np.array(points, dtype=float)
    if len(levels) == 1:
        if np.any(np.abs(requested - levels[0]) > 1e-6):
            raise BenchError("one simulated point cannot give another")
        return [float(freqs[0])] * len(requested)
    if requested.min() < levels.min() - 1e-6 or requested.max() > levels.max() + 1e-6:
        raise BenchError("a requested point lies outside the simulated ones")
    centre = (levels.min() + levels.max()) / 2
    half = (levels.max() - levels.min()) / 2
    coefficients = np.polynomial.polynomial.polyfit((levels - centre) / half, freqs, len(levels) - 1)
    return [float(f) for f in np.polynomial.polynomial.polyval((requested - centre) / half, coefficients)]


def run_band(header, netlist, folder, band, points, vdd, environment, guess, passes="full"):
    """One transient of band over the support points, with guess = (fast-end Hz for the time step,
    speed(level) for the windows). Returns the curve at the requested points, the settling error, the
    measured fast end and slow-end share, and the holds' scale. A run whose time step proves too
    coarse, whose windows too short, or whose visits disagree is repeated with that corrected."""
    low, high = window(vdd)
    support = support_points(points)
    fast_hz, speed = guess
    scale = 1.0
    for attempt in range(4):
        holds = schedule(support, speed, low, high, scale, passes)
        deck = folder / f"band{band:02d}.sp"
        deck.write_text(band_deck(header, netlist, band, holds, vdd, fast_hz))
        data = folder / f"band{band:02d}.dat"
        data.unlink(missing_ok=True)
        try:
            run.ngspice(folder, deck.name, f"band{band:02d}.log", environment)
        except run.SimulationError as error:
            raise BenchError(f"band {band}: {error}") from error
        if not data.exists():
            raise BenchError(f"band {band}: ngspice wrote no {data.name}")
        try:
            results, drift = analyse(data, holds, vdd / 2)
        except ShortWindow as error:
            if attempt == 3:
                raise BenchError(f"band {band}: {error}") from error
            speed = halved(speed)
            continue
        except BenchError as error:
            raise BenchError(f"band {band}: {error}") from error
        curve, settle = combine(results)
        settle = max(settle, drift)
        measured = dict(curve)
        fastest = max(measured.values())
        speed = measured_speed(measured)
        if fastest * STEP_SHORTFALL > fast_hz and attempt < 3:
            fast_hz = fastest * GUESS_MARGIN
        elif settle > SETTLE_LIMIT and scale == 1.0 and attempt < 3:
            scale = RETRY_SCALE
        else:
            break
    if fastest * STEP_SHORTFALL > fast_hz:
        raise BenchError(f"band {band}: ran at {fastest / 1e6:.0f} MHz, too fast for its time step")
    if settle > SETTLE_LIMIT:
        raise BenchError(f"band {band}: the down and up visits differ by {100 * settle:.3f}%, "
                         f"over {100 * SETTLE_LIMIT:g}%")
    freqs = interpolate(curve, points)
    share = min(measured.values()) / fastest
    return [(band, float(v), f) for v, f in zip(points, freqs)], settle, fastest, share, scale


def halved(speed):
    return lambda level: speed(level) / 2


def measured_speed(measured):
    """speed(level) from a band's own measured points, a little low for safety."""
    levels = sorted(measured)
    freqs = [measured[level] for level in levels]
    return lambda level: float(np.interp(level, levels, freqs)) / GUESS_MARGIN


def fast_guess(band, measured):
    """Fast-end frequency to size a band's time step: the period is close to linear in the band
    code, so it is extrapolated from the bands measured so far."""
    if len(measured) >= 2:
        codes = np.array(sorted(measured))
        periods = np.array([1 / measured[code] for code in codes])
        slope, offset = np.polyfit(codes, periods, 1)
        period = offset + slope * band
        if period > 0:
            return GUESS_MARGIN / period
    if len(measured) == 1:
        (code, freq), = measured.items()
        return GUESS_MARGIN * freq * (1 + UNIT_LOAD * code) / (1 + UNIT_LOAD * band)
    return FAST_GUESS_HZ / (1 + UNIT_LOAD * band)


def band_guess(band, measured, low, high):
    """(time-step Hz, speed(level)) for band from the bands measured so far, given as fast-end Hz
    and slow-end share each."""
    def shaped(fast, share, window_scale=1.0):
        return lambda level: window_scale * fast / GUESS_MARGIN * (1 - (1 - share) * window_share(level, low, high))

    if not measured:
        fast = FAST_GUESS_HZ / (1 + UNIT_LOAD * band)
        return fast, shaped(fast, SLOW_SHARE_GUESS, FIRST_WINDOW_SHARE)
    share = min(item[1] for item in measured.values())
    fast = fast_guess(band, {code: item[0] for code, item in measured.items()})
    return fast, shaped(fast / GUESS_MARGIN, share)


def curves(header, netlist, folder, bands=BANDS, vctl_points=None, vdd=None, environment=None, details=None,
           passes="ends"):
    """(band, vctl, freq_hz) of every band at every requested point, from settled staircases.
    details, when a dict, gets each band's settling error, fast-end frequency, holds' scale and CPU
    time. passes "ends" checks the settling at the slowest point and the turnaround only, for about
    three quarters of the time that "full" takes."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if vdd is None:
        vdd = float(os.environ["SIGNOFF_VDD"])
    if vctl_points is None:
        vctl_points = window_points(vdd)
    points = sorted(float(v) for v in vctl_points)
    environment = dict(os.environ if environment is None else environment)

    # slowest bands first, so that each faster band's time step comes from measured ones
    pending = sorted(bands, reverse=True)
    measured = {}
    found = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        running = {}
        while pending or running:
            while pending and len(running) < WORKERS:
                band = pending.pop(0)
                job = pool.submit(run_band, header, netlist, folder, band, points, vdd, environment,
                                  band_guess(band, measured, *window(vdd)), passes)
                running[job] = band
            done, _ = concurrent.futures.wait(running, return_when=concurrent.futures.FIRST_COMPLETED)
            for job in done:
                band = running.pop(job)
                table, settle, fastest, share, scale = job.result()
                found[band] = table
                measured[band] = (fastest, share)
                if details is not None:
                    details[band] = {"settle": settle, "fast_hz": fastest, "scale": scale,
                                     "cpu_s": simulated_cpu(folder / f"band{band:02d}.log")}
    return [row for band in bands for row in found[band]]


def simulated_cpu(log):
    """Transient CPU time that ngspice reports for its last run of a band."""
    for line in reversed(pathlib.Path(log).read_text(errors="replace").splitlines()):
        if line.strip().startswith("Transient analysis time"):
            return float(line.split("=")[1])
    return float("nan")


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


def write_settling(path, details):
    with open(path, "w") as handle:
        handle.write("band,settle_pct,fast_mhz,scale,cpu_s\n")
        for band, item in sorted(details.items()):
            handle.write(f"{band},{100 * item['settle']:.4f},{item['fast_hz'] / 1e6:.3f},{item['scale']:g},{item['cpu_s']:.1f}\n")


def write_csv(path, table):
    with open(path, "w") as handle:
        handle.write("band,vctl_v,freq_mhz\n")
        for band, vctl, freq in sorted(table):
            handle.write(f"{band},{vctl:.4f},{freq / 1e6:.3f}\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--dir", help="work folder (default build/run/vco/CORNER)")
    parser.add_argument("--bands", type=int, nargs="+", default=BANDS, help="bands to run (development)")
    parser.add_argument("--passes", choices=("ends", "full"), default="ends",
                        help="back up over every point, or to the slowest only (default)")
    args = parser.parse_args()

    header, netlist, folder, vdd = bench.setup(args.corner, args.dir, "vco")
    environment = dict(os.environ)

    details = {}
    try:
        table = curves(header, netlist, folder, args.bands, window_points(vdd), vdd, environment, details, args.passes)
        write_csv(folder / "curves.csv", table)
        write_settling(folder / "settling.csv", details)
        result = figures(table, vdd)
    except BenchError as error:
        sys.exit(f"vco: {error}")
    result["settle_pct"] = 100 * max(item["settle"] for item in details.values())
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    result["cpu_s"] = usage.ru_utime + usage.ru_stime
    for name, value in result.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
