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
# the rows need each band's ends alone; the model bench measures the bends
BENCH_POINTS = 2
SUPPORT = POINTS
LOCK_LOW_MHZ = 500.0
LOCK_HIGH_MHZ = 1000.0
WORKERS = 2

# time step and measurement. At 30 steps a period every frequency
# sat 0.08% under 50 steps' (band 0 at the fast end, band 8 in the middle and band 15 at the slow end at
# typ, by hand on this ring), and two adjacent windows of ten periods already differed by up to 0.08%
# on points that had settled, over the retry limit. The loop bench, whose curve must match its own
# transistor run, asks for 50.
STEPS_PER_CYCLE = 40
# single periods beat by about 0.2% against the time step, so a window spans ten of them
MEASURE_CYCLES = 10
RETRY_LIMIT = 5e-4
SETTLE_LIMIT = 1e-3
LEVEL_TOLERANCE = 1e-3
BAND_TOLERANCE = 0.1

# Every point starts from the operating point at its own vctl, where the ring is still and vring
# sits above its running level. The frequency then settles with a tail of about 9 ns at the
# window's slow end on band 0 at typ (0.14% off after 12 ns, 0.035% after 23 ns), 4.5 ns at its
# fast end, and well within the first window at band 8 and band 15. A point is measured two tails
# after its start, in two adjacent windows: one window spans at least 10 periods, 1.1 tails at
# band 0's fast end and more elsewhere, so a tail still running shows in their difference.
TAU_FAST = 4.5e-9
TAU_SLOW = 9e-9
START_TAUS = 2.0
GAP_TAUS = 0.0
RETRY_SCALE = 2.0
ATTEMPTS = 4
# Periods beat against a fixed step, and at ss, -40 C and 1.14 V two settled windows of band 2 differed by
# 0.125% at 40 steps a period against 0.038% at 50. A longer start cannot cure a beat, so a point that
# retries for its drift also takes a finer step.
RETRY_STEPS = 10
# ngspice can abort a point's transient on a time step too small, at one step size and not at another: on
# the merged extraction at typ, band 11 at the window's slow end stopped at 94 ns of 112 at a 96.42 ps step
# and ran through at 96.0 ps. Such a point runs again with RETRY_STEPS more steps a period, and fails
# when its last attempt stops too.

# Guesses of a point's frequency size its time step and its length. The period is close to linear
# in the band code and the frequency close to linear in vctl, so three pilot points fix them for
# the corner. Without pilots the step is sized for the fast guess and the length for the slow one.
FAST_GUESS_HZ = 2.4e9
SLOW_GUESS_HZ = 1.2e9
UNIT_LOAD = 0.2
SLOW_SHARE_GUESS = 0.43
GUESS_MARGIN = 1.05
STEP_SHORTFALL = 0.9
PILOT_BANDS = 3


class Plan:
    """How finely a point is simulated and how strictly its two windows must agree. step_limit, when
    given, shortens a step that would exceed it, to at most twice the steps a period; window_taus, when
    not zero, stretches each window to that share of the point's tail, and cycles is then the least
    count of periods a window. spare periods beyond the two windows absorb the phase of the first edge
    and an error of the guess. gmin_first starts each operating point with gmin stepping."""

    def __init__(self, cycles=MEASURE_CYCLES, window_taus=0.0, start_taus=START_TAUS, step_limit=None,
                 retry_limit=RETRY_LIMIT, settle_limit=SETTLE_LIMIT, spare=2.0, gmin_first=False):
        self.cycles, self.window_taus, self.start_taus, self.spare = cycles, window_taus, start_taus, spare
        self.gmin_first = gmin_first
        self.step_limit, self.retry_limit, self.settle_limit = step_limit, retry_limit, settle_limit


DEFAULT_PLAN = Plan()

# The bench's own plan. The rows need each band's ends to about 1%, and the bench promises 0.5%: at most
# 0.3% slow for the time step and 0.46% fast for a tail still running. With it every point of the bench
# at typ, slow and fast came within 0.21% of the CI rehearsal's at 40 steps a period, ten periods a window
# and a start of two tails, and fmax moved by 0.15% at most (2596 to 2592 MHz at fast).
#  - At 20 steps a period band 0 at the window's fast end at fast read 0.27% under 80 steps' and 0.21%
#    under 40 steps' (60 ns runs by hand). Slower points beat against steps over 30 ps, so those take
#    up to 40 steps a period (failure note "Tuning-curve periods that beat against a coarse time step").
#  - Windows last half a tail and at least three periods, so on a tail of TAU_FAST to TAU_SLOW the late
#    window is off by at most 1 / (exp(0.5) - 1) = 1.54 times the windows' difference, 0.39% at the
#    retry limit and 0.46% at the settle limit. A start of three quarters of a tail left the late window at
#    most 0.23% fast on band 0 at both ends at typ, slow and fast, on band 8 at the slow end and on band
#    15 at both ends at typ (long runs by hand).
#  - 1.5 spare periods allow a guess about 10% over the point's frequency before the point runs again
#    for its length.
#  - The direct Newton attempt at the operating point failed into gmin stepping at every point tried,
#    after 100 iterations and 0.25 s, so the bench goes to gmin stepping first (the same operating point
#    within 1e-7).
BENCH_STEPS_PER_CYCLE = 20
BENCH_PLAN = Plan(cycles=3, window_taus=0.5, start_taus=0.75, step_limit=30e-12, retry_limit=2.5e-3,
                  settle_limit=3e-3, spare=1.5, gmin_first=True)


# x and the raw duty of ck come from the fastest and the slowest band measured, each at both ends of the
# window, on runs of their own at a fine step
RING_NODES = ("xvco.n1", "xvco.n2", "xvco.n3")
SHAPE_STEPS_PER_CYCLE = 100
SHAPE_PLAN = Plan(cycles=4, start_taus=2.0, spare=2.0, gmin_first=True)


class BenchError(Exception):
    pass


class Aborted(BenchError):
    pass


def window(vdd):
    return bench.FAST_END, vdd - bench.SLOW_HEADROOM


def window_points(vdd, count=POINTS):
    low, high = window(vdd)
    return [round(float(v), 4) for v in np.linspace(low, high, count)]


def ends_guess(table):
    """A guess from measured points: each band's frequency straight between its nearest measured points."""
    bands = {}
    for band, vctl, freq in table:
        bands.setdefault(band, []).append((vctl, freq))

    def guess(band, vctl):
        if band not in bands:
            raise BenchError(f"no measured point of band {band} to guess from")
        known = sorted(bands[band])
        return float(np.interp(vctl, [v for v, _ in known], [f for _, f in known]))
    return guess


def window_share(level, low, high):
    return min(max((level - low) / max(high - low, 1e-3), 0.0), 1.0)


class Guess:
    """Frequency of a band at vctl: fast_hz / (1 + unit_load * band) at the window's fast end,
    falling linearly to share of that at its slow end."""

    def __init__(self, fast_hz, unit_load, share, low, high):
        self.fast_hz, self.unit_load, self.share = fast_hz, unit_load, share
        self.low, self.high = low, high

    def __call__(self, band, vctl):
        fast = self.fast_hz / (1 + self.unit_load * band)
        return fast * (1 - (1 - self.share) * window_share(vctl, self.low, self.high))

    @classmethod
    def fitted(cls, measured, low, high):
        """From (band, vctl, freq) at both ends of one band and the fast end of another."""
        fast = {band: freq for band, vctl, freq in measured if abs(vctl - low) < 1e-6}
        slow = {band: freq for band, vctl, freq in measured if abs(vctl - high) < 1e-6}
        both = sorted(set(fast) & set(slow))
        if len(fast) < 2 or not both:
            raise BenchError("the pilot points do not fix the guess")
        share = min(slow[band] / fast[band] for band in both)
        (band_a, freq_a), (band_b, freq_b) = sorted(fast.items())[0], sorted(fast.items())[-1]
        unit_load = (freq_a / freq_b - 1) / (band_b - freq_a / freq_b * band_a)
        return cls(freq_a * (1 + unit_load * band_a), unit_load, share, low, high)


class Point:
    """One (band, vctl) transient: time step from step_hz, a start of start seconds, then at least
    a window of cycles periods at length_hz and another one gap earlier."""

    def __init__(self, band, vctl, step_hz, length_hz, low, high, scale=1.0, steps_per_cycle=STEPS_PER_CYCLE,
                 plan=DEFAULT_PLAN):
        self.band, self.vctl = band, float(vctl)
        self.steps_per_cycle, self.step_hz, self.length_hz = steps_per_cycle, step_hz, length_hz
        self.plan = plan
        self.step = 1 / (step_hz * GUESS_MARGIN * steps_per_cycle)
        if plan.step_limit is not None and self.step > plan.step_limit:
            self.step = max(plan.step_limit, self.step / 2)
        tau = TAU_FAST + (TAU_SLOW - TAU_FAST) * window_share(self.vctl, low, high)
        self.cycles = max(plan.cycles, math.ceil(plan.window_taus * tau * length_hz))
        self.start = scale * plan.start_taus * tau
        self.gap = GAP_TAUS * tau
        # the early window must fit between the start and the gap before the late one, whatever the phase
        # of the last edge, so two windows and the spare periods follow the start and the gap
        self.stop = self.start + self.gap + GUESS_MARGIN * (2 * self.cycles + plan.spare) / length_hz
        self.scale = scale

    @property
    def name(self):
        return f"band{self.band:02d}_{round(self.vctl * 1e4):05d}"

    @property
    def steps(self):
        return self.stop / self.step


def band_bits(band):
    return [(band >> position) & 1 for position in (3, 2, 1, 0)]


BAND_NODES = ("band3", "band2", "band1", "band0")

# the node whose rising edges give a point's frequency; the extraction ratio reads a ring node, since it
# holds even where the output path of an extracted ring fails
PROBE = "ck"


def session_deck(header, netlist, points, vdd, probes=()):
    """One deck that loads the models once and runs every point in turn, each from its own
    operating point, writing POINT.dat with the probe, vctl, the band code and any other probes."""
    first = points[0]
    band_lines = []
    for name, bit in zip(BAND_NODES, band_bits(first.band)):
        band_lines.append(f"v{name} {name}_in 0 {vdd * bit:g}")
        band_lines.append(f"x{name} {name} {name}_in vdd vss sg13g2_buf_2")

    columns = " ".join([f"v({PROBE})", "v(vctl)", *(f"v({name})" for name in (*BAND_NODES, *probes))])
    runs = []
    for point in points:
        runs += [f"alter v{name} dc={vdd * bit:g}" for name, bit in zip(BAND_NODES, band_bits(point.band))]
        runs += [f"alter vctl dc={point.vctl:.6g}",
                 f"tran {point.step:.4g} {point.stop:.6g} 0 {point.step:.4g}",
                 f"wrdata {point.name}.dat {columns}",
                 f"echo point {point.name} done",
                 "destroy all"]

    lines = [
        f"vco tuning curve points, {len(points)} of them",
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
        bench.PUMP_BIAS_LOAD,
        "",
        "* control",
        f"vctl vctl 0 {first.vctl:.6g}",
        "",
        "* band code",
        *band_lines,
        "",
        "xvco vdd vss vctl band3 band2 band1 band0 icore ck vring vco",
        "cw_vring vring vss 12f",
        "",
        "* ck and vring loads: the divider's input and the duty-cycle corrector, held",
        "cck ck 0 12f",
        "xck ck_load ck vdd vss sg13g2_buf_2",
        "cckload ck_load 0 2f",
        "vhold hold_in 0 0",
        "xhold hold hold_in vdd vss sg13g2_buf_2",
        "vrst rst_in 0 0",
        "xrst rst rst_in vdd vss sg13g2_buf_2",
        "xdcc vdd vss ck sense hold rst vring band3 band2 band1 band0 idcc ckc dcc",
        "xsense sense ckc vdd vss sg13g2_buf_4",
        "csense sense 0 100f",
        "",
        "* the operating point has a still ring, so one ring node starts low to start it",
        ".ic v(xvco.n1)=0",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option method=trap",
        *(["option noopiter"] if first.plan.gmin_first else []),
        f"save {columns}",
        *runs,
        "rusage trantime",
        "quit 0",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_table(data, extra=()):
    try:
        with open(data) as handle:
            names = handle.readline().split()
            rows = handle.read().split("\n")
        table = np.array([[float(word) for word in row.split()] for row in rows if row.strip()], ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"can't read {data}: {error}") from error
    wanted = [f"v({PROBE})", "v(vctl)", *(f"v({name})" for name in (*BAND_NODES, *extra))]
    if (any(name not in names for name in wanted) or table.size == 0 or table.shape[1] != len(names)
            or not np.all(np.isfinite(table))):
        raise BenchError(f"{data} has no clean {PROBE}, vctl, band and probe columns")
    return {name: table[:, names.index(name)] for name in wanted}, table[:, 0]


def check_point(columns, time, point, vdd):
    """The file must hold the point's vctl and band code over its whole run."""
    if time[-1] < point.stop - point.step:
        raise Aborted(f"{point.name} stops at {time[-1]:.4g} s, before {point.stop:.4g} s")
    vctl = columns["v(vctl)"]
    if np.max(np.abs(vctl - point.vctl)) > LEVEL_TOLERANCE:
        raise BenchError(f"{point.name} holds vctl at {np.mean(vctl):.4f} V, not {point.vctl:.4f} V")
    for name, bit in zip(BAND_NODES, band_bits(point.band)):
        if np.max(np.abs(columns[f"v({name})"][time >= point.start] - vdd * bit)) > BAND_TOLERANCE * vdd:
            raise BenchError(f"{point.name} has {name} at {np.mean(columns[f'v({name})']):.3f} V, not {vdd * bit:g} V")


def edge_times(data, level):
    command = [str(MEAS), "edges", str(data), f"v({PROBE})", "--level", f"{level:g}", "--edge", "rise"]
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


def windows(edges, start, gap, cycles=MEASURE_CYCLES):
    """Frequencies of the window of cycles periods that ends the run and of the one that
    ends gap before it begins (adjacent for gap 0), or None when the run holds no such pair after start."""
    late = edges[-cycles - 1:]
    early = edges[(edges >= start) & (edges <= late[0] - gap)][-cycles - 1:]
    if len(edges) < cycles + 1 or len(early) < cycles + 1 or early[0] < start:
        return None
    return cycles / (early[-1] - early[0]), cycles / (late[-1] - late[0])


def analyse(data, point, vdd):
    """(freq, drift) of one point: the last window's frequency and its relative change from the
    window a gap earlier, or (freq, None) with freq a rough rate when the windows do not fit."""
    columns, time = read_table(data)
    check_point(columns, time, point, vdd)
    edges = edge_times(data, vdd / 2)
    if len(edges) < 2 or edges[-1] < point.stop - (point.stop - point.start) / 2:
        raise BenchError(f"{point.name}: {PROBE} stops or never starts")
    found = windows(edges, point.start, point.gap, point.cycles)
    if found is None:
        inside = edges[edges >= point.start]
        rate = (len(inside) - 1) / (inside[-1] - inside[0]) if len(inside) > 1 else 1 / (point.stop - point.start)
        return rate, None
    early, late = found
    return late, abs(late - early) / late


def crossing_times(time, values, level, rising):
    """Times at which values cross level in one direction, interpolated between samples."""
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    share = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


def ring_shape(time, ck, nodes, start, vdd):
    """(x, duty_pct) after start: x is the ratio of the stages' rising delay to their falling delay, each
    from the stage input's crossing of its mid-swing to the output's next crossing of its own, and
    duty_pct the share of each ck period spent above vdd/2."""
    late = time >= start
    time, ck = time[late], ck[late]
    nodes = [node[late] for node in nodes]
    delays = {True: [], False: []}
    for index, node in enumerate(nodes):
        following = nodes[(index + 1) % len(nodes)]
        level_in = 0.5 * (node.max() + node.min())
        level_out = 0.5 * (following.max() + following.min())
        for rising in (True, False):
            inputs = crossing_times(time, node, level_in, not rising)
            outputs = crossing_times(time, following, level_out, rising)
            if len(inputs) < 3 or len(outputs) < 3:
                raise BenchError(f"ring node {index + 1} holds fewer than three swings after the start")
            period = float(np.median(np.diff(inputs)))
            for moment in inputs:
                later = outputs[outputs > moment]
                if later.size == 0:
                    continue
                delay = later[0] - moment
                if delay > period / 2:
                    raise BenchError(f"a stage delay of {delay * 1e12:.0f} ps exceeds half the period")
                delays[rising].append(delay)
    rises = crossing_times(time, ck, vdd / 2, True)
    falls = crossing_times(time, ck, vdd / 2, False)
    if len(rises) < 3:
        raise BenchError("ck holds fewer than three periods after the start")
    shares = []
    for first, second in zip(rises, rises[1:]):
        fall = falls[(falls > first) & (falls < second)]
        if fall.size != 1:
            raise BenchError("ck does not fall exactly once in a period")
        shares.append((fall[0] - first) / (second - first))
    return float(np.mean(delays[True]) / np.mean(delays[False])), 100.0 * float(np.mean(shares))


def shapes(header, netlist, folder, table, vdd, environment):
    """x and raw duty of ck at both ends of the fastest and slowest bands of table, each point rerun at
    SHAPE_STEPS_PER_CYCLE from its measured frequency: {(band, vctl): (x, duty_pct)} and the CPU time."""
    low, high = window(vdd)
    bands = sorted({band for band, _, _ in table})
    points = [Point(band, vctl, freq, freq, low, high, 1.0, SHAPE_STEPS_PER_CYCLE, SHAPE_PLAN)
              for band, vctl, freq in sorted(table) if band in (bands[0], bands[-1])
              and (abs(vctl - low) < 1e-6 or abs(vctl - high) < 1e-6)]
    if not points:
        raise BenchError("no window end to measure x at")
    folder = pathlib.Path(folder)
    cpu = run_session(header, netlist, folder, points, vdd, environment, RING_NODES)
    found = {}
    for point in points:
        columns, time = read_table(folder / f"{point.name}.dat", RING_NODES)
        check_point(columns, time, point, vdd)
        nodes = [columns[f"v({name})"] for name in RING_NODES]
        found[(point.band, point.vctl)] = ring_shape(time, columns["v(ck)"], nodes, point.start, vdd)
    return found, cpu


def run_session(header, netlist, folder, points, vdd, environment, probes=()):
    """All points in one ngspice run in folder; returns the run's CPU time from its log."""
    folder.mkdir(parents=True, exist_ok=True)
    for point in points:
        (folder / f"{point.name}.dat").unlink(missing_ok=True)
    (folder / "session.sp").write_text(session_deck(header, netlist, points, vdd, probes))
    try:
        run.ngspice(folder, "session.sp", "session.log", environment)
    except run.SimulationError as error:
        raise BenchError(str(error)) from error
    return simulated_cpu(folder / "session.log")


def measure(header, netlist, folder, points, vdd, environment, label):
    """Every point across WORKERS sessions, balanced by their time steps: {point: (freq, drift)}
    and the CPU time of the sessions."""
    shares = [[] for _ in range(WORKERS)]
    for point in sorted(points, key=lambda item: -item.steps):
        min(shares, key=lambda share: sum(item.steps for item in share)).append(point)
    shares = [share for share in shares if share]
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = [pool.submit(run_session, header, netlist, folder / f"{label}{index}", share, vdd, environment)
                for index, share in enumerate(shares)]
        cpu = sum(job.result() for job in jobs)
    results = {}
    for index, share in enumerate(shares):
        for point in share:
            data = folder / f"{label}{index}" / f"{point.name}.dat"
            if not data.exists():
                raise BenchError(f"ngspice wrote no {data.name}")
            try:
                results[point] = analyse(data, point, vdd)
            except Aborted as error:
                results[point] = error
    return results, cpu


def settle(header, netlist, folder, points, vdd, environment, label):
    """Measure points and repeat those whose step was too coarse, whose windows did not fit, whose
    windows differ by more than their plan's retry limit, or whose run stopped early: {(band, vctl): (freq,
    drift, scale)} and CPU time."""
    low, high = window(vdd)
    done = {}
    cpu = 0.0
    for attempt in range(ATTEMPTS):
        results, used = measure(header, netlist, folder, points, vdd, environment, f"{label}{attempt}_")
        cpu += used
        again = []
        for point, outcome in results.items():
            if isinstance(outcome, Aborted):
                if attempt == ATTEMPTS - 1:
                    raise outcome
                again.append(Point(point.band, point.vctl, point.step_hz, point.length_hz, low, high, point.scale,
                                   point.steps_per_cycle + RETRY_STEPS, point.plan))
                continue
            freq, drift = outcome
            fastest = 1 / (point.step * GUESS_MARGIN * point.steps_per_cycle)
            coarse = freq * STEP_SHORTFALL > fastest
            short = drift is None
            slow = not short and drift > point.plan.retry_limit
            if (coarse or short or slow) and attempt < ATTEMPTS - 1:
                scale = point.scale * RETRY_SCALE if slow else point.scale
                steps = point.steps_per_cycle + RETRY_STEPS if slow else point.steps_per_cycle
                length = freq / RETRY_SCALE if short else freq
                again.append(Point(point.band, point.vctl, max(freq, point.step_hz), length, low, high, scale, steps,
                                   point.plan))
                continue
            if coarse:
                raise BenchError(f"{point.name} ran at {freq / 1e6:.0f} MHz, too fast for its time step")
            if short:
                raise BenchError(f"{point.name} holds fewer than {2 * point.cycles} {PROBE} periods after its start")
            if drift > point.plan.settle_limit:
                raise BenchError(f"{point.name}: successive windows differ by {100 * drift:.3f}%, "
                                 f"over {100 * point.plan.settle_limit:g}%")
            done[(point.band, point.vctl)] = (freq, drift, point.scale)
        if not again:
            break
        points = again
    return done, cpu


def curves(header, netlist, folder, bands=BANDS, vctl_points=None, vdd=None, environment=None, details=None,
           passes="ends", steps_per_cycle=STEPS_PER_CYCLE, guess=None, plan=DEFAULT_PLAN):
    """(band, vctl, freq_hz) of every band at every requested point, each from its own settled
    transient. details, when a dict, gets each band's settling error (the largest relative change
    between the last two windows of its points), fast-end frequency, start scale and CPU share.
    passes is accepted and has no effect, since every point is settled on its own. steps_per_cycle sets
    the time step against each point's guessed period; guess, a function of (band, vctl) in Hz from points
    measured before, replaces the pilots and the default guesses. plan sets the windows, the start and the
    limits of the settling check."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if vdd is None:
        vdd = float(os.environ["SIGNOFF_VDD"])
    if vctl_points is None:
        vctl_points = window_points(vdd)
    points = sorted(set(float(v) for v in vctl_points))
    bands = list(bands)
    if not points or not bands:
        raise BenchError("no band or vctl point requested")
    environment = dict(os.environ if environment is None else environment)
    low, high = window(vdd)
    wanted = [(band, vctl) for band in bands for vctl in points]

    # pilots at the window's ends fix the guesses for the corner when there are many points
    done = {}
    cpu = 0.0
    fast_guess = Guess(FAST_GUESS_HZ, UNIT_LOAD, SLOW_SHARE_GUESS, low, high)
    slow_guess = Guess(SLOW_GUESS_HZ, UNIT_LOAD, SLOW_SHARE_GUESS, low, high)
    ends = abs(points[0] - low) < 1e-6 and abs(points[-1] - high) < 1e-6
    if guess is None and len(set(bands)) >= PILOT_BANDS and ends:
        first, last = min(bands), max(bands)
        pilots = [Point(band, vctl, fast_guess(band, vctl), slow_guess(band, vctl), low, high, 1.0, steps_per_cycle, plan)
                  for band, vctl in ((first, low), (first, high), (last, low))]
        found, used = settle(header, netlist, folder, pilots, vdd, environment, "pilot")
        done.update(found)
        cpu += used
        guess = Guess.fitted([(band, vctl, item[0]) for (band, vctl), item in found.items()], low, high)

    rest = [key for key in wanted if key not in done]
    if rest:
        if guess is None:
            chosen = [Point(band, vctl, fast_guess(band, vctl), slow_guess(band, vctl), low, high, 1.0, steps_per_cycle,
                            plan) for band, vctl in rest]
        else:
            chosen = [Point(band, vctl, guess(band, vctl), guess(band, vctl), low, high, 1.0, steps_per_cycle, plan)
                      for band, vctl in rest]
        found, used = settle(header, netlist, folder, chosen, vdd, environment, "points")
        done.update(found)
        cpu += used

    if details is not None:
        for band in bands:
            items = [done[(band, vctl)] for vctl in points]
            details[band] = {"settle": max(item[1] for item in items), "fast_hz": items[0][0],
                             "scale": max(item[2] for item in items), "cpu_s": cpu * len(points) / len(wanted)}
    return [(band, vctl, done[(band, vctl)][0]) for band in bands for vctl in points]


def simulated_cpu(log):
    """Transient CPU time that ngspice reports at the end of a session."""
    for line in reversed(pathlib.Path(log).read_text(errors="replace").splitlines()):
        if line.strip().startswith("Transient analysis time"):
            return float(line.split("=")[1])
    raise BenchError(f"{log} reports no transient analysis time")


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

    # k is positive for a ring that slows as vctl rises; with the ends alone it is the secant's
    k_fast = [-gain(curve[band], 0, 1) for band in bands]
    k_slow = [-gain(curve[band], -2, -1) for band in bands]
    inner = min(len(curve[band]) for band in bands) >= 3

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

    result = {
        "fmin_mhz": min(slow_end.values()) / 1e6,
        "fmax_mhz": max(fast_end.values()) / 1e6,
        "overlap_pct": min(overlaps),
        "s_max": max(slow_end[b] / fast_end[b] for b in bands),
        "r_max": max(ratios),
    }
    if inner:
        result.update({"k_fast_min_per_v": min(k_fast), "k_fast_max_per_v": max(k_fast),
                       "k_slow_min_per_v": min(k_slow), "k_slow_max_per_v": max(k_slow)})
    else:
        result.update({"k_secant_min_per_v": min(k_fast), "k_secant_max_per_v": max(k_fast)})
    result["band0_fast_mhz"] = fast_end.get(0, float("nan")) / 1e6
    result["band15_slow_mhz"] = slow_end.get(15, float("nan")) / 1e6
    return result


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
    parser.add_argument("--shape", action="store_true",
                        help="also x and the raw duty of ck at both ends of the fastest and slowest band (make vco-shape)")
    args = parser.parse_args()

    header, netlist, folder, vdd = bench.setup(args.corner, args.dir, "vco")
    environment = dict(os.environ)

    details = {}
    try:
        table = curves(header, netlist, folder, args.bands, window_points(vdd, BENCH_POINTS), vdd, environment, details,
                       args.passes, BENCH_STEPS_PER_CYCLE, plan=BENCH_PLAN)
        write_csv(folder / "curves.csv", table)
        write_settling(folder / "settling.csv", details)
        result = figures(table, vdd)
        found = shapes(header, netlist, folder / "shape", table, vdd, environment)[0] if args.shape else {}
    except BenchError as error:
        sys.exit(f"vco: {error}")
    result["settle_pct"] = 100 * max(item["settle"] for item in details.values())

    # no row reads x or the raw duty, so they run only when asked for, outside CI
    if args.shape:
        result["x_min"] = min(x for x, _ in found.values())
        result["x_max"] = max(x for x, _ in found.values())
        result["duty_raw_min_pct"] = min(duty for _, duty in found.values())
        result["duty_raw_max_pct"] = max(duty for _, duty in found.values())
    for (band, vctl), (x, duty) in sorted(found.items()):
        print(f"# band {band} at {vctl:.4f} V: x {x:.3f}, raw duty of ck {duty:.2f}%")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    result["cpu_s"] = usage.ru_utime + usage.ru_stime
    for name, value in result.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
