"""The ring's lag behind vctl and the share of the pump's charge that arrives after its pulse, each
measured on its own block with the bias block's currents, for the loop model's ring_lag and pump_tail."""
import concurrent.futures
import math
import pathlib
import sys
from typing import NamedTuple

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import bench  # noqa: E402
import run  # noqa: E402
import vco  # noqa: E402

STDCELL = bench.STDCELL
BAND_NODES = ("band3", "band2", "band1", "band0")

# ring: vctl steps up by RING_STEP and back. At slow the ring's own start from the operating point
# takes about 40 ns to settle within 0.01%, so the first step waits RING_FIRST.
RING_STEP = 5e-3
RING_FIRST = 100e-9
RING_HOLD = 60e-9
RING_EDGE = 100e-12
RING_TIME_STEP = 20e-12
FIT_SPAN = 28e-9
FIT_DELAY = 30e-9
FIT_EDGES = 10
EDGE_SCATTER = 0.1
STEP_VISIBLE = 1e-4
LAG_SPREAD = 0.2
VCTL_TOLERANCE = 1e-4
SPAN_MARGIN = 0.02


class RingTiming(NamedTuple):
    """Times of the lag deck: the first step, the hold between steps, and the fit windows."""
    first: float = RING_FIRST
    hold: float = RING_HOLD
    span: float = FIT_SPAN
    delay: float = FIT_DELAY

    @property
    def stop(self):
        return self.first + 2 * self.hold


# The ring's lag needs only a settled line either side of each step. Refitted on the lag runs of the
# typ model bench and the CI rehearsal's slow and fast ones, 20 ns windows from 25 ns after
# each step moved the lag by -1.1% (typ), 0.0% (slow) and +1.1% (fast) from the 28 ns windows from 30 ns,
# about as much as other window choices scatter, and a first-order lag of 4.8 ns still leaves 0.6% of
# its step after 25 ns. The period before the first step moved by at most 0.004% from 50 ns on
# at slow, so the first step comes at 80 ns. A 5% longer lag moves bw_max_mhz by 0.3% at slow.
# The model and loop benches both take it.
SHORT_TIMING = RingTiming(first=80e-9, hold=46e-9, span=20e-9, delay=25e-9)



def timing_for(freq, timing=RingTiming()):
    """timing with fit windows that hold FIT_EDGES edges and two more at freq, with room for the step's
    own change, and a hold that keeps each window after a step clear of the next. At 500 MHz the
    20 ns windows of SHORT_TIMING hold only 9 or 10 edges."""
    if not (math.isfinite(freq) and freq > 0):
        raise DelayError(f"the lock point's frequency {freq!r} is not a finite positive number")
    span = max(timing.span, (FIT_EDGES + 2) / (freq * (1 - SPAN_MARGIN)))
    hold = max(timing.hold, timing.delay + span + RING_EDGE * 10)
    return timing._replace(span=span, hold=hold)

# pump: a sink pulse (up leading dn by PUMP_LEAD) and then a source pulse (dn leading)
PUMP_LEAD = 1e-9
PUMP_FIRST = 5e-9
PUMP_GAP = 45e-9
PUMP_EDGE = 50e-12
PUMP_TIME_STEP = 10e-12
# the switch drivers are one gate behind up and dn, and their edges are over 0.2 ns after the input
# crosses mid-rail, so charge injected at the edges counts to the pulse
SWITCH_GUARD = 0.2e-9
BASELINE = 2.5e-9
SETTLED_SHARE = 0.05
SHARE_LIMIT = 0.5
# the sink's and the source's tails differ (at fast 2.21 ns against 2.88 ns), and the model takes their mean
HALF_SPREAD = 0.5
WORKERS = 2


class DelayError(Exception):
    pass


def buffered(name, node, wave, vdd):
    """A source through a kit buffer, as the logic drives a block."""
    return [f"v{name} {name}_in 0 {wave}", f"x{name} {node} {name}_in vdd vss sg13g2_buf_2"]


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {level:.6g}" for time, level in points) + ")"


# ring lag

def ring_steps(vctl, timing=RingTiming()):
    """vctl's steps: (time at the middle of the source's edge, level after it)."""
    up = timing.first + RING_EDGE / 2
    return [(up, vctl + RING_STEP), (up + timing.hold, vctl)]


def ring_lag_deck(header, netlist, vdd, band, vctl, timing=RingTiming()):
    """The ring at band and vctl with the loads of the vco bench, vctl stepped by RING_STEP and back."""
    points = [(0.0, vctl)]
    for time, level in ring_steps(vctl, timing):
        before = points[-1][1]
        points += [(time - RING_EDGE / 2, before), (time + RING_EDGE / 2, level)]
    stop = timing.stop
    bits = [(band >> position) & 1 for position in (3, 2, 1, 0)]
    lines = [
        "ring lag behind vctl",
        f".include {header}",
        f".include {netlist}",
        f".include {STDCELL}",
        f"vdd vdd 0 {vdd:g}",
        "vss vss 0 0",
        *buffered("bias_en", "bias_en", f"{vdd:g}", vdd),
        "xbias vdd vss bias_en ipump icore idcc bias",
        "cw_icore icore vss 20f",
        "cw_ipump ipump vss 20f",
        "cw_idcc idcc vss 20f",
        bench.PUMP_BIAS_LOAD,
        f"vctl vctl 0 {pwl(points)}",
    ]
    for name, bit in zip(BAND_NODES, bits):
        lines += buffered(name, name, f"{vdd * bit:g}", vdd)
    lines += [
        "xvco vdd vss vctl band3 band2 band1 band0 icore ck vring vco",
        "cw_vring vring vss 12f",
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
        ".ic v(xvco.n1)=0",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option method=trap",
        "save v(ck) v(vctl)",
        f"tran {RING_TIME_STEP:.4g} {stop:.6e} 0 {RING_TIME_STEP:.4g}",
        "wrdata ring.dat v(ck) v(vctl)",
        "quit 0",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def phase_line(edges, begin, end):
    """Period and offset of the line t = offset + period * k through the edges in [begin, end), k being
    each edge's index in the whole list."""
    index = np.flatnonzero((edges >= begin) & (edges < end))
    if len(index) < FIT_EDGES:
        raise DelayError(f"{len(index)} ck edges between {begin * 1e9:.1f} and {end * 1e9:.1f} ns, "
                         f"at least {FIT_EDGES} needed")
    period, offset = np.polyfit(index, edges[index], 1)
    scatter = np.max(np.abs(edges[index] - (offset + period * index)))
    if not period > 0 or scatter > EDGE_SCATTER * period:
        raise DelayError(f"the ck edges between {begin * 1e9:.1f} and {end * 1e9:.1f} ns are not evenly spaced")
    return period, offset


def step_lags(edges, steps, timing=RingTiming()):
    """For each step time, the lag of the ring behind an instant change of frequency: where the phase
    lines fitted before the step and well after it cross, less the step time, which is the phase that
    the edges lose divided by the change of frequency. Returns (lag, f_before, f_after) a step."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise DelayError("the ck edge times are not finite and increasing")
    results = []
    for number, step in enumerate(steps):
        after_end = step + timing.delay + timing.span
        if number + 1 < len(steps) and after_end > steps[number + 1]:
            raise DelayError("the steps are too close to fit a line after each")
        if len(edges) == 0 or edges[-1] < after_end - timing.span / 2 or edges[0] > step - timing.span:
            raise DelayError(f"the ck edges do not cover the step at {step * 1e9:.1f} ns")
        period_before, offset_before = phase_line(edges, step - timing.span, step)
        period_after, offset_after = phase_line(edges, step + timing.delay, after_end)
        before, after = 1 / period_before, 1 / period_after
        if abs(after / before - 1) < STEP_VISIBLE:
            raise DelayError(f"the ring's frequency does not move at the step at {step * 1e9:.1f} ns")

        # phase (t - offset) / period on each side
        crossing = (offset_after * after - offset_before * before) / (after - before)
        results.append((crossing - step, before, after))
    return results


def check_vctl(time, vctl, steps, start, timing=RingTiming()):
    """vctl must hold each level that the deck asks for over the fit windows."""
    levels = [(start, steps[0][0] - timing.span, steps[0][0] - RING_EDGE)]
    levels += [(level, at + timing.delay, at + timing.delay + timing.span) for at, level in steps]
    for level, begin, end in levels:
        inside = (time >= begin) & (time < end)
        if not inside.any() or np.max(np.abs(vctl[inside] - level)) > VCTL_TOLERANCE:
            raise DelayError(f"vctl is not held at {level:.4f} V between {begin * 1e9:.1f} and {end * 1e9:.1f} ns")


def read_columns(path, names):
    try:
        with open(path) as handle:
            header = handle.readline().split()
            table = np.array([[float(word) for word in line.split()] for line in handle if line.strip()], ndmin=2)
    except (OSError, ValueError) as error:
        raise DelayError(f"can't read {path}: {error}") from error
    missing = [name for name in names if name not in header]
    if missing or table.size == 0 or table.shape[1] != len(header) or not np.all(np.isfinite(table)):
        raise DelayError(f"{path} has no clean {' '.join(missing or names)}")
    return [table[:, header.index(name)] for name in names]


def rising_edges(data, level):
    """ck's rising edges, through the vco bench's reader, with its errors as this module's."""
    try:
        return vco.edge_times(data, level)
    except vco.BenchError as error:
        raise DelayError(str(error)) from error


def simulate(folder, name, text, environment):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    (folder / f"{name}.dat").unlink(missing_ok=True)
    try:
        run.ngspice(folder, f"{name}.sp", f"{name}.log", environment)
    except run.SimulationError as error:
        raise DelayError(str(error)) from error
    return folder / f"{name}.dat"


def measure_ring_lag(folder, header, netlist, vdd, band, vctl, environment=None, timing=RingTiming()):
    """The ring's lag at band and vctl, the mean over the rising and the falling step."""
    data = simulate(folder, "ring", ring_lag_deck(header, netlist, vdd, band, vctl, timing), environment)
    time, level = read_columns(data, ("time", "v(vctl)"))
    steps = ring_steps(vctl, timing)
    check_vctl(time, level, steps, vctl, timing)
    lags = step_lags(rising_edges(data, vdd / 2), [at for at, _ in steps], timing)
    rise, fall = lags[0][0], lags[1][0]
    mean = (rise + fall) / 2
    if not mean > 0 or abs(rise - fall) > LAG_SPREAD * mean:
        raise DelayError(f"the ring lags {rise * 1e9:.3f} ns after vctl rises and {fall * 1e9:.3f} ns after it "
                         f"falls, which is no single lag")
    return {"lag": mean, "rise": rise, "fall": fall, "freq": lags[0][1], "step_freq": lags[0][2] - lags[0][1]}


# pump tail

def pump_pulses(reset):
    """Input pulses (first edge, last edge) of up and dn: a sink pulse with up leading by PUMP_LEAD,
    then a source pulse with dn leading, each ending with both after the reset width."""
    sink, source = PUMP_FIRST, PUMP_FIRST + PUMP_GAP
    up = [(sink, sink + PUMP_LEAD + reset), (source + PUMP_LEAD, source + PUMP_LEAD + reset)]
    dn = [(sink + PUMP_LEAD, sink + PUMP_LEAD + reset), (source, source + PUMP_LEAD + reset)]
    return up, dn


def pulse_wave(pulses, vdd, inverted=False):
    low, high = (vdd, 0.0) if inverted else (0.0, vdd)
    points = [(0.0, low)]
    for start, end in pulses:
        points += [(start, low), (start + PUMP_EDGE, high), (end, high), (end + PUMP_EDGE, low)]
    return pwl(points)


def pump_tail_deck(header, netlist, vdd, vctl, reset):
    """The pump as the model bench measures it, on vctl held at the lock point, driven through kit
    buffers with a sink and then a source pulse. The ring is left out because on a held vctl its
    control gate adds only its own ripple, which would hide the tail; icore and idcc end in copies of
    their input devices instead."""
    up, dn = pump_pulses(reset)
    stop = PUMP_FIRST + 2 * PUMP_GAP
    lines = [
        "pump charge in time",
        f".include {header}",
        f".include {netlist}",
        f".include {STDCELL}",
        f"vdd vdd 0 {vdd:g}",
        "vss vss 0 0",
        *buffered("bias_en", "bias_en", f"{vdd:g}", vdd),
        "xbias vdd vss bias_en ipump icore idcc bias",
        "cw_ipump ipump vss 20f",
        "cw_icore icore vss 20f",
        "cw_idcc idcc vss 20f",
        "xmicore icore icore vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.36u",
        "xmidcc idcc idcc vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u",
        *buffered("up", "up", pulse_wave(up, vdd), vdd),
        *buffered("upb", "upb", pulse_wave(up, vdd, True), vdd),
        *buffered("dn", "dn", pulse_wave(dn, vdd), vdd),
        *buffered("dnb", "dnb", pulse_wave(dn, vdd, True), vdd),
        *buffered("freeze", "freeze", "0", vdd),
        *buffered("pre", "pre", "0", vdd),
        *buffered("mid", "mid", "0", vdd),
        "xpump vdd vss up upb dn dnb freeze ipump vctl pump",
        "xfilter vctl vint vss filter",
        "xprecharge vdd vss vctl vint pre mid ready precharge",
        "xlready ready_l ready vdd vss sg13g2_buf_2",
        f"vctl vctl 0 {vctl:.6g}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option method=trap",
        "save i(vctl) v(up) v(dn)",
        f"tran {PUMP_TIME_STEP:.4g} {stop:.6e} 0 {PUMP_TIME_STEP:.4g}",
        "wrdata pump.dat i(vctl) v(up) v(dn)",
        "quit 0",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def crossings(time, value, level, rising):
    sign = np.sign(value - level)
    if rising:
        index = np.flatnonzero((sign[:-1] < 0) & (sign[1:] >= 0))
    else:
        index = np.flatnonzero((sign[:-1] > 0) & (sign[1:] <= 0))
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def pulse_span(time, up, dn, level, begin, end):
    """First rising and last falling crossing of up or dn inside [begin, end)."""
    rises = np.concatenate([crossings(time, up, level, True), crossings(time, dn, level, True)])
    falls = np.concatenate([crossings(time, up, level, False), crossings(time, dn, level, False)])
    rises = rises[(rises >= begin) & (rises < end)]
    falls = falls[(falls >= begin) & (falls < end)]
    if not len(rises) or not len(falls) or falls.max() <= rises.min():
        raise DelayError(f"no whole up or dn pulse between {begin * 1e9:.1f} and {end * 1e9:.1f} ns")
    return float(rises.min()), float(falls.max())


def split_charge(time, current, start, end, stop):
    """Charge of current in the pulse from start to end and in its tail from end to stop, each less the
    mean current over BASELINE before start, the mean delay of the tail's charge after end, and the
    tail's charge in the last fifth of its window."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not (len(time) == len(current) and np.all(np.isfinite(time)) and np.all(np.isfinite(current))
            and np.all(np.diff(time) > 0)):
        raise DelayError("the pump current is not a finite series in increasing time")
    quiet = (time >= start - BASELINE) & (time <= start)
    if quiet.sum() < 3 or time[0] > start - BASELINE or time[-1] < stop or not start < end < stop:
        raise DelayError(f"the pump current does not span {(start - BASELINE) * 1e9:.1f} to {stop * 1e9:.1f} ns")
    current = current - current[quiet].mean()

    grid = np.union1d(time[(time > start) & (time < stop)], [start, end, stop])
    value = np.interp(grid, time, current)
    charge = np.concatenate([[0.0], np.cumsum(0.5 * (value[1:] + value[:-1]) * np.diff(grid))])
    at_end = np.interp(end, grid, charge)
    pulse, tail = at_end, charge[-1] - at_end
    after = grid >= end
    remaining = charge[-1] - charge[after]
    delay = float(np.sum(0.5 * (remaining[1:] + remaining[:-1]) * np.diff(grid[after]))) / tail if tail else math.nan
    late = charge[-1] - np.interp(stop - (stop - end) / 5, grid, charge)
    return pulse, tail, delay, late


def model_share(share, delay, width):
    """Share that the model's first-order tail needs so that, after a pulse of width, it leaves the
    measured share: a tail of time constant delay already delivers part of its charge during the pulse."""
    if not (delay > 0 and width > 0):
        raise DelayError("the tail's time constant and the pulse width must be positive")
    return share * width / (delay * -math.expm1(-width / delay))


def pump_halves(time, current, up, dn, vdd, reset):
    """Pulse and tail charge, tail share and delay of the sink and then the source pulse."""
    halves = {}
    for name, begin, sign in (("sink", PUMP_FIRST - 1e-9, -1), ("source", PUMP_FIRST + PUMP_GAP - 1e-9, 1)):
        start, end = pulse_span(time, up, dn, vdd / 2, begin, begin + PUMP_GAP)
        if end - start > 2 * (PUMP_LEAD + reset):
            raise DelayError(f"the {name} pulse lasts {(end - start) * 1e9:.2f} ns, not the lead and the reset width")
        stop = begin + PUMP_GAP - 1e-9
        pulse, tail, delay, late = split_charge(time, current, start - SWITCH_GUARD, end + SWITCH_GUARD, stop)
        if not sign * pulse > 0:
            raise DelayError(f"the {name} pulse moves charge the wrong way ({pulse * 1e15:.3f} fC)")
        share = tail / (pulse + tail)
        if not 0 <= share < SHARE_LIMIT or not delay > 0:
            raise DelayError(f"the {name} pulse's tail ({tail * 1e15:.3f} fC of {(pulse + tail) * 1e15:.3f} fC) "
                             "is no delayed share of its charge")
        if abs(late) > SETTLED_SHARE * abs(tail):
            raise DelayError(f"the {name} pulse's tail still runs at the end of its window")
        halves[name] = {"pulse": pulse, "tail": tail, "share": share, "delay": delay}
    return halves


def mean_tail(halves):
    """The mean share and delay of the sink's and the source's tails, which must agree within HALF_SPREAD."""
    shares = [item["share"] for item in halves.values()]
    delays = [item["delay"] for item in halves.values()]
    if len(halves) != 2 or min(delays) <= 0:
        raise DelayError("the pump's tail needs a sink and a source half with positive delays")
    if max(delays) > (1 + HALF_SPREAD) * min(delays) or max(shares) > (1 + HALF_SPREAD) * min(shares) + 0.01:
        raise DelayError("the sink and source halves have different tails: " + ", ".join(
            f"{name} {item['share']:.3f} over {item['delay'] * 1e9:.2f} ns" for name, item in halves.items()))
    return float(np.mean(shares)), float(np.mean(delays))


def measure_pump_tail(folder, header, netlist, vdd, vctl, reset, environment=None):
    """Share of the pump's charge after the pulse and its time constant, as the model's pump_tail,
    from the mean of the sink and the source half."""
    data = simulate(folder, "pump", pump_tail_deck(header, netlist, vdd, vctl, reset), environment)
    time, current, up, dn = read_columns(data, ("time", "i(vctl)", "v(up)", "v(dn)"))

    # the source's current is the pump's current into vctl
    halves = pump_halves(time, current, up, dn, vdd, reset)
    share, delay = mean_tail(halves)
    return {"share": share, "delay": delay, "model_share": model_share(share, delay, PUMP_LEAD), "halves": halves}


# both, and the model's records

def measure(folder, header, netlist, vdd, band, vctl, reset, environment=None, timing=RingTiming()):
    folder = pathlib.Path(folder)
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        lag = pool.submit(measure_ring_lag, folder / "ring_lag", header, netlist, vdd, band, vctl, environment,
                          timing)
        tail = pool.submit(measure_pump_tail, folder / "pump_tail", header, netlist, vdd, vctl, reset, environment)
        return lag.result(), tail.result()


def records(lag, tail):
    """Parameter lines of the model for the measured lag and tail."""
    sink, source = tail["halves"]["sink"], tail["halves"]["source"]
    return [
        f"# ring's lag behind a {RING_STEP * 1e3:g} mV step of vctl at the lock point: {lag['rise'] * 1e9:.3f} ns rising, "
        f"{lag['fall'] * 1e9:.3f} ns falling",
        f"ring_lag {lag['lag']:.6e}",
        f"# share of the pump's charge after a {PUMP_LEAD * 1e9:g} ns pulse on a held vctl, and its mean delay: sink "
        f"{sink['share']:.4f} and {sink['delay'] * 1e9:.2f} ns, source {source['share']:.4f} and {source['delay'] * 1e9:.2f} ns",
        "# the share below leaves the mean of the two after such a pulse through the model's first-order tail",
        f"pump_tail {tail['model_share']:.6f} {tail['delay']:.6e}",
    ]


def print_figures(lag, tail):
    print(f"ring_lag_ns = {lag['lag'] * 1e9:.4g}")
    print(f"ring_lag_rise_ns = {lag['rise'] * 1e9:.4g}")
    print(f"ring_lag_fall_ns = {lag['fall'] * 1e9:.4g}")
    for name, item in tail["halves"].items():
        print(f"pump_{name}_pulse_fc = {abs(item['pulse']) * 1e15:.4g}")
        print(f"pump_{name}_tail_fc = {abs(item['tail']) * 1e15:.4g}")
    print(f"pump_tail_share = {tail['share']:.4g}")
    print(f"pump_tail_ns = {tail['delay'] * 1e9:.4g}")
