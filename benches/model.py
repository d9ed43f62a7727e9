#!/usr/bin/env python3
"""Loop-model parameters measured on the blocks at one corner, and the model's figures from them."""
import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import bench  # noqa: E402
import delays  # noqa: E402
import ring  # noqa: E402
import run  # noqa: E402
import vco  # noqa: E402

MODEL = ROOT / "build" / "bin" / "enaclk_model"
STDCELL = bench.STDCELL
FREF = 50e6
N_CASE = 20
MARGIN = 5
CURVE_POINTS = 5
SWEEP_POINTS = 11
# Every band's curve is one tuned current into that band's load, so between two bands the curves
# share their shape once scaled to their own ends: from the outer two of the three bands whose inner
# points are measured, the middle one's are predicted within 0.02% (typ), 0.17% (slow) and 0.04%
# (fast) in frequency, and its gain within 0.4, 0.8 and 0.5% (the CI rehearsal's model bench, every
# choosable band measured). The bench measures the slowest, middle and fastest choosable band, takes the
# others' inner points from the two measured bands either side, and fails when the middle band's own
# prediction from the outer two misses by more than SHAPE_LIMIT.
SHAPE_LIMIT = 5e-3
# Only a band that the search can leave needs its whole curve. Every other band runs only at the window's
# fast end, where a search counts it, and once the fast ends of the choosable bands are measured every
# search is decided, because a predicted fast end lies between the measured ones either side. The bench
# measures band 0 at both ends and band 15 at its fast end as pilots, then the fast ends that the pilots'
# guess puts within EXTRA_BANDS of a choosable band, more until every choosable band's fast end is
# measured, and then the choosable bands' slow ends. The other ends are predicted: a fast end from the
# period interpolated in the band code between the measured fast ends either side, and a slow end from its
# own fast end and the slow-to-fast ratio of the nearest band measured at both ends. Replayed on the CI
# rehearsal's model bench, which measured every end, this choice measured 27 (typ), 21 (slow) and 22
# (fast) of the 32 ends, and the predicted ones missed by at most 0.33%, 0.46% and 0.48%. With them in
# place the model printed the same figures, except that one N's lock time moved by one reference cycle at
# slow and at fast (lock_time_us 7.30078 to 7.28078 at fast), since the bands that a search tries set the
# divider's phase when the loop is released. With EXTRA_BANDS at 1 (29, 22 and 23 ends) every figure came
# out the same.
EXTRA_BANDS = 0
WORKERS = 2
N_VALUES = range(10, 21, 2)

# A part calibrated at one end of the temperature range runs at the other. Its search is run on each
# visited band's fast end measured at the other end, at the corner's process and supply, at the vco
# bench's plan, which holds an end within 0.5%, well inside the one count (3%) either way that every
# search is also run with. Each round measures the bands that the searches visit on the ends measured so
# far and on the corner's own ends scaled to them.
OTHER_TEMPS = (-40, 125)
CROSS_MARGINS = (MARGIN - 1, MARGIN, MARGIN + 1)
CROSS_ROUNDS = 6

# The lag, tail and noise records are measured at the lock points that decide the rows, as the model finds
# them on the records measured so far, until no such point lacks its own. Noise is measured at both ends of
# the bandwidth as well as at the worst jitter, because it changes along the window and the model blends
# every record in vctl between the points where it was measured: at slow the jitter rose from 15.2 ps at
# 0.37 V to 17.0 ps at 0.55 V, and at typ the lag from 2.93 ns at 0.35 V to 3.26 ns at 0.45 V (this bench).
RECORD_PASSES = 3
DECIDING = ("bw_max", "bw_min", "peaking", "jitter")
NOISE_ROWS = ("bw_max", "bw_min", "jitter")
# Records measured within SITE_SPAN of a point's vctl serve it on any band. The records follow vctl and
# hardly the band: at typ the lag was 3.268 ns on band 11 at 0.4457 V and 3.256 ns on band 5 at 0.4478 V,
# and at slow the jitter moved about 0.3% in 5 mV.
SITE_SPAN = 5e-3

RING_TIMING = delays.SHORT_TIMING

# filter
FILTER_STEP = 0.01
FILTER_FREQ = 1e6

# pre-charge: pre from PRE_AT, then mid as well from MID_AT
PRE_AT = 5e-9
MID_AT = 305e-9
PRECHARGE_STOP = 605e-9
SETTLED_SPREAD = 1e-3

# pfd: clr released, then ref and fb edges together at EDGE_AT
CLEAR_UNTIL = 1e-9
EDGE_AT = 3e-9
SOURCE_EDGE = 100e-12
SOURCE_R = 200
PIN_SKEW_LIMIT = 5e-12
# at 5 ps the up and dn widths moved by +0.03% from 2 ps (typ), and a reset width 5% longer changes
# no figure of the model (the CI rehearsal's slow parameters)
PFD_STEP = 5e-12

# divider: every modulus with ck at its own 2 M fref, and at M = 10 a slower ck as well to tell which ck
# edge moves fb. fb's second rise after the reset came at 38.4 ns at the most with ck at 1 GHz and at
# 47.7 ns at 800 MHz (slow, the CI rehearsal's model bench; 38.0 and 47.3 ns at fast). fb's period is one
# reference period at every modulus, so every other modulus stops at the first time too.
MODULI = range(5, 11)
DIVIDER_SLOWER = 1.25
DIVIDER_STOPS = (41e-9, 50e-9)
DIVIDER_LOOKBACK = 4e-9
DIVIDER_MATCH = 30e-12

# area: a MOSFET's gate and junctions are doubled for contacts, wells and spacing
MOS_OVERHEAD = 2.0
AREA_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim")
# blocks whose area is their drawing's bounding box (make gds)
DRAWN = {"vco": ROOT / "build" / "gds" / "vco.gds"}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


def logic(name, value, vdd, node=None):
    """A static logic level entering the blocks through a kit buffer, as from the logic."""
    node = node or name
    return [f"v{name} {name}_in 0 {vdd * value:g}", f"xl{name} {node} {name}_in vdd vss sg13g2_buf_2"]


def head(title, header, netlist, vdd):
    return [title, f".include {header}", f".include {netlist}", f".include {STDCELL}", "",
            f"vdd vdd 0 {vdd:g}", "vss vss 0 0"]


def control(lines):
    return ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *lines,
            "quit 0", ".endc", ".end"]


def bias_block(vdd):
    return [*logic("bias_en", 1, vdd), "xbias vdd vss bias_en ipump icore idcc bias",
            "cw_ipump ipump vss 20f", "cw_icore icore vss 20f", "cw_idcc idcc vss 20f"]


def terminations():
    """icore and idcc end in copies of their own input devices when the ring and corrector are absent."""
    return ["xmicore icore icore vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.36u",
            "xmidcc idcc idcc vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u"]


def band_code(band, vdd):
    lines = []
    for bit in (3, 2, 1, 0):
        lines += logic(f"band{bit}", (band >> bit) & 1, vdd, f"b{bit}")
    return lines


# decks

def filter_deck(header, netlist, vdd):
    low, high = vco.window(vdd)
    centre = (low + high) / 2
    lines = head("model bench: loop filter at the window's centre", header, netlist, vdd)
    lines += [f"vctl vctl 0 dc {centre:g} ac 1", f"vint vint 0 dc {centre:g} ac 0", "xfilter vctl vint vss filter"]
    lines += control([
        f"dc vctl {centre:g} {centre + FILTER_STEP:g} {FILTER_STEP:g}",
        f"let r1 = {FILTER_STEP:g} / (i(vctl)[0] - i(vctl)[1])",
        "print r1",
        f"ac lin 1 {FILTER_FREQ:g} {FILTER_FREQ:g}",
        f"let c2 = -imag(i(vctl)) / (2 * pi * {FILTER_FREQ:g})",
        "print c2",
        "alter @vctl[acmag] = 0",
        "alter @vint[acmag] = 1",
        f"ac lin 1 {FILTER_FREQ:g} {FILTER_FREQ:g}",
        f"let c1 = -imag(i(vint)) / (2 * pi * {FILTER_FREQ:g})",
        "print c1",
    ])
    return "\n".join(lines) + "\n"


def precharge_deck(header, netlist, vdd):
    _, high = vco.window(vdd)
    lines = head("model bench: pre-charge levels and time constant", header, netlist, vdd)
    lines += [f"vpre pre_in 0 pwl(0 0 {PRE_AT:g} 0 {PRE_AT + 1e-10:g} {vdd:g})",
              "xlpre pre pre_in vdd vss sg13g2_buf_2",
              f"vmid mid_in 0 pwl(0 0 {MID_AT:g} 0 {MID_AT + 1e-10:g} {vdd:g})",
              "xlmid mid mid_in vdd vss sg13g2_buf_2",
              "cw_pre pre vss 20f", "cw_mid mid vss 20f",
              "xprecharge vdd vss vctl vint pre mid ready precharge",
              "xfilter vctl vint vss filter",
              "cw_vctl vctl vss 16f", "cw_vint vint vss 4f",
              "xlready ready_l ready vdd vss sg13g2_buf_2", "cw_ready ready vss 8f",
              "* a recalibration starts from the window's slow end",
              f".ic v(vctl)={high:g} v(vint)={high:g}"]
    lines += control(["option method=trap", "save v(vctl) v(vint)", f"tran 0.1n {PRECHARGE_STOP:g} 0 0.1n",
                      "wrdata precharge.dat v(vctl) v(vint)"])
    return "\n".join(lines) + "\n"


def pump_deck(header, netlist, vdd, band):
    """The blocks on vctl and vint as in the top, vctl swept across the window by a bench source:
    the pump driven from buffers, the pre-charge idle, the filter, and the ring's control gate."""
    low, high = vco.window(vdd)
    step = (high - low) / (SWEEP_POINTS - 1)
    lines = head("model bench: pump currents and leakage into vctl over the control window", header, netlist, vdd)
    lines += bias_block(vdd)
    for name, value in (("up", 0), ("upb", 1), ("dn", 0), ("dnb", 1), ("freeze", 0), ("pre", 0), ("mid", 0)):
        lines += logic(name, value, vdd)
    lines += band_code(band, vdd)
    lines += ["xpump vdd vss up upb dn dnb freeze ipump vctl pump",
              "xfilter vctl vint vss filter",
              "xprecharge vdd vss vctl vint pre mid ready precharge",
              "xlready ready_l ready vdd vss sg13g2_buf_2",
              "xvco vdd vss vctl b3 b2 b1 b0 icore ck vring vco",
              "xlck ck_l ck vdd vss sg13g2_buf_2",
              "* the corrector reaches nothing on vctl and is left out, since with the ring between its rails",
              "* its chain made the sweep's operating point fragile. idcc ends in a copy of its input device.",
              terminations()[1],
              f"vctl vctl 0 {low:g}"]
    sweep = f"dc vctl {low:g} {high + step / 1000:g} {step:g}"
    high_level, low_level = f"{vdd:g}", "0"
    lines += control([
        f"alter vdn dc={high_level}", f"alter vdnb dc={low_level}", sweep, "wrdata pump_source.dat i(vctl)",
        f"alter vdn dc={low_level}", f"alter vdnb dc={high_level}", f"alter vup dc={high_level}",
        f"alter vupb dc={low_level}", sweep, "wrdata pump_sink.dat i(vctl)",
        f"alter vup dc={low_level}", f"alter vupb dc={high_level}", f"alter vfreeze dc={high_level}",
        sweep, "wrdata pump_frozen.dat i(vctl)",
    ])
    return "\n".join(lines) + "\n"


def pfd_deck(header, netlist, vdd):
    low, high = vco.window(vdd)
    lines = head("model bench: pfd up and dn widths at zero phase error", header, netlist, vdd)
    pulse = f"pulse(0 {vdd:g} {EDGE_AT - SOURCE_EDGE / 2:g} {SOURCE_EDGE:g} {SOURCE_EDGE:g} 10n 20n)"
    lines += ["* ref through the IP's input buffer, fb through a kit buffer standing in for the divider's output",
              f"vref ref_src 0 {pulse}", f"rref ref_src ref_pad {SOURCE_R}",
              "xrefin ref ref_pad vdd vss sg13g2_buf_2",
              f"vfb fb_src 0 {pulse}", f"rfb fb_src fb_pad {SOURCE_R}",
              "xfbout fb fb_pad vdd vss sg13g2_buf_2",
              "xlref ref_l ref vdd vss sg13g2_buf_2", "xlfb fb_l fb vdd vss sg13g2_buf_2",
              "cw_ref ref vss 8f", "cw_fb fb vss 8f",
              f"vclr clr_in 0 pwl(0 {vdd:g} {CLEAR_UNTIL:g} {vdd:g} {CLEAR_UNTIL + 1e-10:g} 0)",
              "xlclr clr clr_in vdd vss sg13g2_buf_2",
              "xpfd vdd vss ref fb clr up upb dn dnb pfd",
              "cw_up up vss 4f", "cw_upb upb vss 4f", "cw_dn dn vss 4f", "cw_dnb dnb vss 4f",
              *bias_block(vdd), *terminations(), *logic("freeze", 0, vdd),
              "xpump vdd vss up upb dn dnb freeze ipump vctl pump",
              f"vctl vctl 0 {(low + high) / 2:g}"]
    lines += control(["option method=trap", "save v(ref) v(fb) v(up) v(dn)",
                      f"tran {PFD_STEP:g} {EDGE_AT + 3e-9:g} 0 {PFD_STEP:g}", "wrdata pfd.dat v(ref) v(fb) v(up) v(dn)"])
    return "\n".join(lines) + "\n"


def divider_deck(header, netlist, vdd, period, stop, modulus):
    mod = modulus - 5
    lines = head("model bench: divider delay from ck to fb", header, netlist, vdd)
    lines += ["* the ring's output driver stands in as a kit buffer fed through a source impedance",
              f"vck ck_src 0 pulse(0 {vdd:g} 0 40p 40p {period / 2 - 40e-12:.6g} {period:.6g})",
              f"rck ck_src ck_pad {SOURCE_R}", "xckout ck ck_pad vdd vss sg13g2_buf_2", "cw_ck ck vss 12f",
              f"vrst rst_in 0 pwl(0 {vdd:g} 2n {vdd:g} 2.05n 0)", "xlrst rst rst_in vdd vss sg13g2_buf_2"]
    for bit in (2, 1, 0):
        lines += logic(f"mod{bit}", (mod >> bit) & 1, vdd, f"m{bit}")
    lines += ["xdivider vdd vss ck m2 m1 m0 rst fb slot divider",
              "cw_fb fb vss 8f", "cw_slot slot vss 8f",
              "xlfb fb_l fb vdd vss sg13g2_buf_2", "xlslot slot_l slot vdd vss sg13g2_buf_2",
              *logic("ref", 0, vdd), *logic("clr", 1, vdd),
              "xpfd vdd vss ref fb clr up upb dn dnb pfd",
              "cw_up up vss 4f", "cw_upb upb vss 4f", "cw_dn dn vss 4f", "cw_dnb dnb vss 4f"]
    step = period / 50
    # the divider's operating point often fails both gmin steppings before source stepping finds it, and
    # source stepping alone finds the same one
    lines += control(["option method=trap gminsteps=0", "save v(ck) v(fb)", f"tran {step:.4g} {stop:g} 0 {step:.4g}",
                      "wrdata divider.dat v(ck) v(fb)"])
    return "\n".join(lines) + "\n"


# measurements

def read_table(path, columns):
    """Columns of an ngspice wrdata file by name, every value finite."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
        table = np.array([[float(word) for word in row] for row in rows], ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"can't read {path}: {error}") from error
    missing = [name for name in columns if name not in names]
    if missing or table.size == 0 or table.shape[1] != len(names) or not np.all(np.isfinite(table)):
        raise BenchError(f"{path} has no clean {' '.join(missing or columns)}")
    return [table[:, names.index(name)] for name in columns]


def printed(log, names):
    """Values that ngspice printed as 'name = value', each name exactly once."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise BenchError(f"{match.group(1)} printed twice")
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise BenchError(f"{match.group(1)} printed as {match.group(2)}") from error
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"the deck printed no {' '.join(missing)}")
    if not all(math.isfinite(value) for value in found.values()):
        raise BenchError("a printed value is not finite")
    return found


def crossings(time, value, level, rising=True):
    sign = np.sign(value - level)
    if rising:
        index = np.where((sign[:-1] < 0) & (sign[1:] >= 0))[0]
    else:
        index = np.where((sign[:-1] > 0) & (sign[1:] <= 0))[0]
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def settled_level(time, value, begin, end):
    """Mean of value over [begin, end], which must not move more than SETTLED_SPREAD."""
    inside = (time >= begin) & (time <= end)
    if inside.sum() < 3:
        raise BenchError(f"no samples between {begin:.4g} and {end:.4g} s")
    if np.ptp(value[inside]) > SETTLED_SPREAD:
        raise BenchError(f"still moving by {np.ptp(value[inside]) * 1e3:.1f} mV between {begin:.4g} and {end:.4g} s")
    return float(value[inside].mean())


def time_constant(time, value, begin, final):
    """Time constant of value's approach to final after begin, from the log of the remaining
    distance while it falls from 30% to 3% of its size at begin."""
    after = time >= begin
    time, distance = time[after], np.abs(value[after] - final)
    if len(time) < 2 or distance[0] < 0.02:
        raise BenchError(f"no approach to {final:.3f} V after {begin:.4g} s")
    used = (distance <= 0.3 * distance[0]) & (distance >= 0.03 * distance[0])
    first = np.argmax(used)
    tail = np.where(~used[first:])[0]
    used[first + (tail[0] if len(tail) else len(used) - first):] = False
    if used.sum() < 5:
        raise BenchError(f"too few samples on the approach to {final:.3f} V")
    slope = np.polyfit(time[used], np.log(distance[used]), 1)[0]
    if slope >= 0:
        raise BenchError(f"the approach to {final:.3f} V does not decay")
    return -1 / slope


def pulse_width(time, value, level, after):
    rises = crossings(time, value, level, True)
    rises = rises[rises > after]
    if not len(rises):
        raise BenchError(f"no pulse after {after:.4g} s")
    falls = crossings(time, value, level, False)
    falls = falls[falls > rises[0]]
    if not len(falls):
        raise BenchError(f"the pulse from {rises[0]:.4g} s does not end")
    return rises[0], falls[0] - rises[0]


def trigger_delay(runs):
    """Delay of fb's rising edge from the ck edge that moves it. runs holds (ck rises, ck falls,
    fb rise) at two ck periods; the true delay is the one that does not change with the period.
    Returns (edge, delay at the first period, ck high time before it)."""
    candidates = []
    for rises, falls, fb in runs:
        found = {}
        for edge, times in (("rise", rises), ("fall", falls)):
            before = times[(times < fb) & (times > fb - DIVIDER_LOOKBACK)]
            found[edge] = fb - before
        candidates.append(found)
    matches = []
    for edge in ("rise", "fall"):
        for first in candidates[0][edge]:
            for second in candidates[1][edge]:
                matches.append((abs(first - second), edge, first))
    if not matches:
        raise BenchError("no ck edge precedes fb")
    matches.sort()
    if matches[0][0] > DIVIDER_MATCH or (len(matches) > 1 and matches[1][0] < 2 * DIVIDER_MATCH):
        raise BenchError("the ck edge that moves fb is not clear from the two periods")
    _, edge, delay = matches[0]
    rises, falls, fb = runs[0]
    if edge == "rise":
        return edge, delay, 0.0
    trigger = fb - delay
    start = rises[rises < trigger]
    if not len(start):
        raise BenchError("no ck rise before the falling edge that moves fb")
    return edge, delay, trigger - start[-1]


def choosable_bands(table, margin=MARGIN):
    """Every band that the search can leave at some N, with its neighbours, since one count either way
    can tip the choice. An N that no band reaches is left to the model, which reports it."""
    bands = set()
    for n in N_VALUES:
        try:
            band = ring.table_search(table, n * FREF, margin)
        except ring.RingError:
            continue
        bands |= {max(0, band - 1), band, min(vco.BANDS[-1], band + 1)}
    if not bands:
        raise BenchError("no band passes the search at any N")
    return sorted(bands)


def predicted_ends(table, low, high):
    """Both ends of every band, from the measured ends in table and predictions for the others, as
    (every end, the predicted ones)."""
    fast = {band: freq for band, vctl, freq in table if abs(vctl - low) < 1e-6}
    slow = {band: freq for band, vctl, freq in table if abs(vctl - high) < 1e-6}
    first, last = vco.BANDS[0], vco.BANDS[-1]
    if first not in fast or last not in fast:
        raise BenchError(f"bands {first} and {last} need measured fast ends to bracket the others")
    both = sorted(set(fast) & set(slow))
    if not both:
        raise BenchError("no band is measured at both ends")
    known = sorted(fast)
    periods = [1 / fast[band] for band in known]
    predicted = []
    for band in vco.BANDS:
        if band not in fast:
            fast[band] = float(1 / np.interp(band, known, periods))
            predicted.append((band, low, fast[band]))
    for band in vco.BANDS:
        if band not in slow:
            nearest = min(both, key=lambda other: (abs(other - band), other))
            slow[band] = fast[band] * slow[nearest] / fast[nearest]
            predicted.append((band, high, slow[band]))
    ends = [(band, level, freq) for level, values in ((low, fast), (high, slow)) for band, freq in values.items()]
    return sorted(ends), sorted(predicted)


def measure_ends(header, netlist, folder, vdd, environment, details, cross=None):
    """The ends that the search and the lock points need, measured, and the others predicted:
    (every end, the predicted ones). cross, when given, is called with the ends once the fast ends are
    known and returns more bands to measure at both ends."""
    low, high = vco.window(vdd)
    first, last = vco.BANDS[0], vco.BANDS[-1]
    measured = []

    def run(label, bands, levels, guess=None):
        found = {}
        measured.extend(vco.curves(header, netlist, folder / label, bands, levels, vdd, environment, found,
                                   guess=guess))
        vco.write_settling(folder / label / "settling.csv", found)
        details.update({(label, band): item for band, item in found.items()})

    def measured_at(level):
        return {band for band, vctl, _ in measured if abs(vctl - level) < 1e-6}

    # pilots at the default guesses, then a guess scaled to each measured fast end
    run("pilot", [first], [low, high])
    run("pilot_fast", [last], [low])
    pilot = vco.Guess.fitted(measured, low, high)

    def guess(band, vctl):
        fast = {b: freq for b, level, freq in measured if abs(level - low) < 1e-6}
        return pilot(band, vctl) * (fast[band] / pilot(band, low) if band in fast else 1.0)

    chosen = choosable_bands([(band, low, pilot(band, low)) for band in vco.BANDS])
    wanted = range(max(first, chosen[0] - EXTRA_BANDS), min(last, chosen[-1] + EXTRA_BANDS) + 1)
    for attempt in range(len(vco.BANDS)):
        missing = [band for band in wanted if band not in measured_at(low)]
        if not missing:
            break
        run(f"fast{attempt}", missing, [low], guess)
        wanted = choosable_bands(predicted_ends(measured, low, high)[0])
    extra = sorted(set(cross(predicted_ends(measured, low, high)[0])) - set(wanted)) if cross else []
    missing = [band for band in extra if band not in measured_at(low)]
    if missing:
        run("cross_fast", missing, [low], guess)
    slow = [band for band in sorted({*wanted, *extra}) if band not in measured_at(high)]
    if slow:
        run("slow", slow, [high], guess)
    return predicted_ends(measured, low, high)


def header_at(header, temp, folder):
    """A copy of the corner's header in folder at another temperature, its relative paths made absolute."""
    header = pathlib.Path(header)
    text = header.read_text()
    setting = re.compile(r"^[ \t]*\.temp[ \t]+\S+[ \t]*$", re.MULTILINE | re.IGNORECASE)
    if len(setting.findall(text)) != 1 or re.search(r"\btemp\s*=", text, re.IGNORECASE):
        raise BenchError(f"{header} does not set its temperature in exactly one .temp line")
    text = setting.sub(f".temp {temp:g}", text)

    def absolute(match):
        path = pathlib.Path(match.group(2))
        return match.group(1) + str(path if path.is_absolute() else (header.parent / path).resolve())
    text = re.sub(r"^([ \t]*\.(?:lib|include|inc)[ \t]+)([^\s\"]+)", absolute, text, flags=re.MULTILINE | re.IGNORECASE)
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / f"header_{temp:g}.spice"
    copy.write_text(text)
    return copy


def scaled_fast(known, own_fast, band):
    """A band's fast end as measured (known), else its own at the corner scaled as the nearest measured band."""
    if band in known:
        return known[band]
    if not known:
        return own_fast[band]
    nearest = min(known, key=lambda other: (abs(other - band), other))
    return own_fast[band] * known[nearest] / own_fast[nearest]


def cross_plan(known, own_fast):
    """The searches of a part calibrated at another temperature, for every N and one count either way, on
    the fast ends measured there (known) and, for the bands not yet measured, the corner's own fast ends
    scaled by the nearest measured band's ratio: (bands the searches visit that are not measured yet,
    bands that the searches leave)."""
    need, left = set(), set()
    for n in N_VALUES:
        for margin in CROSS_MARGINS:
            band, confirmed, visited = ring.search(lambda trial: scaled_fast(known, own_fast, trial), n * FREF, margin)
            need |= {trial for trial in visited if trial not in known}
            if confirmed:
                left.add(band)
    return sorted(need), left


def cross_fast_ends(header, netlist, folder, vdd, temp, own_fast, environment, details):
    """The fast ends of every band that the search visits on the ring at temperature temp, with the
    corner's process and supply: {band: Hz}, and the bands that those searches leave."""
    low, _ = vco.window(vdd)
    shifted = header_at(header, temp, folder)
    known = {}
    for attempt in range(CROSS_ROUNDS):
        need, left = cross_plan(known, own_fast)
        if not need:
            return known, left
        guesses = {band: scaled_fast(known, own_fast, band) for band in need}
        found = {}
        for band, _, freq in vco.curves(shifted, netlist, folder / f"round{attempt}", need, [low], vdd, environment,
                                        found, steps_per_cycle=vco.BENCH_STEPS_PER_CYCLE,
                                        guess=lambda band, vctl: guesses[band], plan=vco.BENCH_PLAN):
            known[band] = freq
        vco.write_settling(folder / f"round{attempt}" / "settling.csv", found)
        details.update({(f"cross{temp:g}", band): item for band, item in found.items()})
    raise BenchError(f"the searches at {temp:g} C still ask for new bands after {CROSS_ROUNDS} rounds")


def reference_bands(chosen):
    """The slowest, middle and fastest of the choosable bands, whose inner points are measured."""
    chosen = sorted(chosen)
    return sorted({chosen[0], chosen[len(chosen) // 2], chosen[-1]})


def band_curve(table, band):
    points = sorted((vctl, freq) for b, vctl, freq in table if b == band)
    if len(points) < 2:
        raise BenchError(f"band {band} has no curve across the window")
    return points


def shape(table, band):
    """A measured band's inner points as shares of its span: 1 at the window's fast end, 0 at its slow end."""
    points = band_curve(table, band)
    fast, slow = points[0][1], points[-1][1]
    if len(points) < 3 or fast == slow:
        raise BenchError(f"band {band} has no inner points to give a shape")
    return {vctl: (freq - slow) / (fast - slow) for vctl, freq in points[1:-1]}


def transferred(table, band, references):
    """Inner points of band from the shapes of the nearest references either side, blended linearly in
    the band code and scaled to the band's own measured ends."""
    lower = [ref for ref in references if ref <= band]
    upper = [ref for ref in references if ref >= band]
    if not lower or not upper:
        raise BenchError(f"band {band} lies outside the measured bands {references}")
    lower, upper = max(lower), min(upper)
    share = 0.0 if upper == lower else (band - lower) / (upper - lower)
    low_shape, up_shape = shape(table, lower), shape(table, upper)
    if set(low_shape) != set(up_shape):
        raise BenchError(f"bands {lower} and {upper} were measured at different points")
    own = band_curve(table, band)
    fast, slow = own[0][1], own[-1][1]
    return [(band, vctl, slow + (fast - slow) * ((1 - share) * low_shape[vctl] + share * up_shape[vctl]))
            for vctl in sorted(low_shape)]


def shape_error(table, references):
    """Largest relative error of the middle reference's measured inner points against their prediction
    from the outer references alone; None with fewer than three references."""
    if len(references) < 3:
        return None
    middle = references[len(references) // 2]
    predicted = transferred(table, middle, [references[0], references[-1]])
    measured = dict(band_curve(table, middle))
    return max(abs(freq / measured[vctl] - 1) for _, vctl, freq in predicted)


def value(text, name):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)", text.lower())
    if not match:
        raise BenchError(f"{name}={text} is not a number")
    number, suffix = match.groups()
    for unit in ("meg", "t", "g", "k", "m", "u", "n", "p", "f"):
        if suffix.startswith(unit):
            return float(number) * SCALE[unit]
    if suffix:
        raise BenchError(f"{name}={text} has an unknown unit")
    return float(number)


def device_area(words):
    """Estimated area in um2 of one instance line, or None for anything but a kit device."""
    model = next((word for word in words[1:] if "=" not in word and word in AREA_DEVICES), None)
    if model is None:
        return None
    params = dict(word.split("=", 1) for word in words if "=" in word)
    for key in ("w", "l"):
        if key not in params:
            raise BenchError(f"{words[0]} has no {key}")
    width, length = value(params["w"], "w") * 1e6, value(params["l"], "l") * 1e6
    count = value(params.get("m", "1"), "m")
    if model in ("rppd", "cap_cmim"):
        return count * width * length
    # w is the total width of all fingers on this kit, so w * l is the whole gate
    junctions = sum(value(params.get(key, "0"), key) * 1e12 for key in ("as", "ad"))
    return count * MOS_OVERHEAD * (width * length + junctions)


def active_area(texts):
    """Estimated active area (um2) of every kit device inside the subcircuits of texts."""
    total = 0.0
    for text in texts:
        lines = []
        for line in text.splitlines():
            line = re.split(r"[;$]", line, 1)[0].strip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
        inside = False
        for line in lines:
            words = line.lower().split()
            if words[0] == ".subckt":
                inside = True
            elif words[0] == ".ends":
                inside = False
            elif inside and words[0].startswith("x"):
                area = device_area(words)
                total += area or 0.0
    return total


def drawn_area(gds):
    """Area in um2 of the bounding box of a GDS file's one top cell."""
    gds = pathlib.Path(gds)
    if not gds.is_file():
        raise BenchError(f"no drawing {gds} for the area (make gds)")
    try:
        import klayout.db
    except ImportError:
        raise BenchError("the drawn area needs python3's klayout module") from None
    layout = klayout.db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise BenchError(f"{gds} is no readable layout: {error}") from None
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise BenchError(f"{gds} has {len(tops)} top cells, not one")
    box = tops[0].dbbox()
    if box.empty() or box.area() <= 0:
        raise BenchError(f"{gds} is empty")
    return box.area()


def temperature(header):
    match = re.search(r"^\.temp\s+(\S+)", pathlib.Path(header).read_text(), re.MULTILINE)
    if not match:
        raise BenchError(f"{header} sets no temperature")
    return float(match.group(1))


# runs

def simulate(folder, name, text, environment):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    for old in folder.glob("*.dat"):
        old.unlink()
    try:
        return run.ngspice(folder, f"{name}.sp", f"{name}.log", environment)
    except run.SimulationError as error:
        raise BenchError(str(error)) from error


def measure_filter(folder, header, netlist, vdd, environment):
    log = simulate(folder, "filter", filter_deck(header, netlist, vdd), environment)
    found = printed(log, ("r1", "c1", "c2"))
    if not all(found[name] > 0 for name in found):
        raise BenchError(f"filter values are not all positive: {found}")
    return found


def measure_precharge(folder, header, netlist, vdd, environment):
    simulate(folder, "precharge", precharge_deck(header, netlist, vdd), environment)
    time, vctl, vint = read_table(folder / "precharge.dat", ("time", "v(vctl)", "v(vint)"))
    fast = settled_level(time, vctl, MID_AT - 10e-9, MID_AT)
    mid = settled_level(time, vctl, PRECHARGE_STOP - 10e-9, PRECHARGE_STOP)
    pre_window = time <= MID_AT
    taus = {
        "pre": time_constant(time[pre_window], vint[pre_window], PRE_AT, settled_level(time, vint, MID_AT - 10e-9, MID_AT)),
        "mid": time_constant(time, vint, MID_AT, settled_level(time, vint, PRECHARGE_STOP - 10e-9, PRECHARGE_STOP)),
    }
    return fast, mid, taus


def measure_pump(folder, header, netlist, vdd, band, environment):
    simulate(folder, "pump", pump_deck(header, netlist, vdd, band), environment)
    sweeps = {}
    for name in ("source", "sink", "frozen"):
        level, current = read_table(folder / f"pump_{name}.dat", ("v-sweep", "i(vctl)"))
        sweeps[name] = (level, current)
    low, high = vco.window(vdd)
    level = sweeps["source"][0]
    if len(level) < 9 or level[0] > low + 1e-6 or level[-1] < high - 1e-6:
        raise BenchError(f"the pump sweep covers {level[0]:.3f} to {level[-1]:.3f} V, not the window")
    for name in ("sink", "frozen"):
        if not np.allclose(sweeps[name][0], level):
            raise BenchError(f"the {name} sweep has other points")
    source, sink, leak = sweeps["source"][1], -sweeps["sink"][1], sweeps["frozen"][1]
    if not (np.all(source > 0) and np.all(sink > 0)):
        raise BenchError("a driven pump half does not conduct in its own direction")
    return level, source, sink, leak


def measure_pfd(folder, header, netlist, vdd, environment):
    simulate(folder, "pfd", pfd_deck(header, netlist, vdd), environment)
    time, ref, fb, up, dn = read_table(folder / "pfd.dat", ("time", "v(ref)", "v(fb)", "v(up)", "v(dn)"))
    level = vdd / 2
    ref_at = crossings(time, ref, level)
    fb_at = crossings(time, fb, level)
    ref_at, fb_at = ref_at[ref_at > CLEAR_UNTIL], fb_at[fb_at > CLEAR_UNTIL]
    if not len(ref_at) or not len(fb_at):
        raise BenchError("no ref or fb edge at the pfd")
    skew = fb_at[0] - ref_at[0]
    if abs(skew) > PIN_SKEW_LIMIT:
        raise BenchError(f"ref and fb reach the pfd {skew * 1e12:.1f} ps apart")
    _, up_width = pulse_width(time, up, level, CLEAR_UNTIL)
    _, dn_width = pulse_width(time, dn, level, CLEAR_UNTIL)
    return up_width, dn_width, skew


def divider_run(folder, header, netlist, vdd, period, stop, modulus, environment):
    """ck rises, ck falls and fb's last rise of one divider run at one ck period."""
    simulate(folder, "divider", divider_deck(header, netlist, vdd, period, stop, modulus), environment)
    time, ck, fb = read_table(folder / "divider.dat", ("time", "v(ck)", "v(fb)"))
    fb_rises = crossings(time, fb, vdd / 2)
    if len(fb_rises) < 2:
        raise BenchError(f"fb rose {len(fb_rises)} times with ck at {1e-6 / period:.0f} MHz at M = {modulus}")
    rises, falls = crossings(time, ck, vdd / 2), crossings(time, ck, vdd / 2, False)
    cycles = np.sum((rises > fb_rises[-2]) & (rises <= fb_rises[-1]))
    if cycles != 2 * modulus:
        raise BenchError(f"fb counts {cycles} ck cycles at M = {modulus}, not {2 * modulus}")
    return rises, falls, fb_rises[-1]


def divider_runs(pool, folder, header, netlist, vdd, environment):
    """The runs of the divider bench as jobs of pool: M = 10 at two ck periods, the other moduli at one."""
    jobs = {}
    for modulus in MODULI:
        period = 1 / (2 * modulus * FREF)
        slowed = [(period, DIVIDER_STOPS[0])]
        if modulus == MODULI[-1]:
            slowed.append((DIVIDER_SLOWER * period, DIVIDER_STOPS[1]))
        jobs[modulus] = [pool.submit(divider_run, folder / f"m{modulus}_ck{index}", header, netlist, vdd, period, stop,
                                     modulus, environment) for index, (period, stop) in enumerate(slowed)]
    return jobs


def same_edge_delay(run, edge, reference, period):
    """Delay of fb from the edge of the given kind whose delay is nearest reference, with the ck high time
    before a falling one, as trigger_delay returns it. The nearest must lie within a quarter period, so
    that no neighbouring edge can be taken for it."""
    rises, falls, fb = run
    times = rises if edge == "rise" else falls
    before = times[(times < fb) & (times > fb - DIVIDER_LOOKBACK)]
    if not len(before):
        raise BenchError("no ck edge precedes fb")
    delay = float(min(fb - before, key=lambda value: abs(value - reference)))
    if abs(delay - reference) > period / 4:
        raise BenchError(f"no ck {edge} within a quarter period of the delay at M = 10 ({reference * 1e12:.0f} ps)")
    if edge == "rise":
        return edge, delay, 0.0
    start = rises[rises < fb - delay]
    if not len(start):
        raise BenchError("no ck rise before the falling edge that moves fb")
    return edge, delay, fb - delay - start[-1]


def divider_delays(runs):
    """ck edge to fb edge at every modulus from the runs of divider_runs: {M: (edge, delay, high time)}.
    M = 10's two periods tell which edge moves fb, and the other moduli take that edge."""
    last = MODULI[-1]
    found = {last: trigger_delay(runs[last])}
    edge, delay, _ = found[last]
    for modulus in MODULI[:-1]:
        found[modulus] = same_edge_delay(runs[modulus][0], edge, delay, 1 / (2 * modulus * FREF))
    return found


def parameter_lines(corner, vdd, temp, curves, pump, pfd, divider, filter_values, precharge, sites=(),
                    shapes=None, predicted=(), cross=None):
    """The model's parameter file. divider holds (edge, delay, ck high time) by modulus, sites the records
    measured at lock points, each as (band, vctl, what decides there, lines), and cross the fast ends of
    the searched bands measured at other temperatures, {temp: {band: Hz}}."""
    low, high = vco.window(vdd)
    level, source, sink, leak = pump
    fast, mid, taus = precharge
    lines = [
        f"corner {corner}",
        f"vdd {vdd:g}",
        f"temp {temp:g}",
        f"fref {FREF:g}",
        f"window {low:g} {high:g}",
        "",
        "# ring curves, each point started settled from the operating point at its control: both ends of every",
        "# band that the search can leave at some N and the fast end of each band that a search count can",
        f"# decide, and {CURVE_POINTS} points for each band that the search can leave",
    ]
    if predicted:
        lines.append("# predicted from the measured ends, for bands that no search can leave: " +
                     ", ".join(f"{band} {'fast' if abs(vctl - low) < 1e-6 else 'slow'}" for band, vctl, _ in predicted))
    if shapes:
        references, miss = shapes
        lines.append(f"# inner points measured on bands {', '.join(map(str, references))}; every other band's from the shapes "
                     "of the measured bands either side, scaled to its own ends")
        if miss is not None:
            lines.append(f"# band {references[1]}'s inner points predicted from bands {references[0]} and "
                         f"{references[-1]} alone miss by at most {100 * miss:.3f}%")
    lines += [f"curve {band} {vctl:.4f} {freq:.6e}" for band, vctl, freq in sorted(curves)]
    if cross:
        lines += ["", "# fast ends of the bands that a search visits, measured at the other temperature end at this",
                  "# corner's process and supply (the vco bench's plan)"]
        lines += [f"cross {other:g} {band} {freq:.6e}" for other, ends in sorted(cross.items())
                  for band, freq in sorted(ends.items())]
    lines += ["", "# pump driven from kit buffers, biased by the bias block"]
    lines += [f"pump {v:.4f} {a:.6e} {b:.6e}" for v, a, b in zip(level, source, sink)]
    lines += ["", "# frozen, with the pre-charge idle and the ring's control gate on vctl"]
    lines += [f"leak {v:.4f} {i:.6e}" for v, i in zip(level, leak)]
    lines += ["", f"# mean of the up ({pfd[0] * 1e12:.1f} ps) and dn ({pfd[1] * 1e12:.1f} ps) widths",
              f"pfd_reset {(pfd[0] + pfd[1]) / 2:.6e}"]
    edge = divider[max(divider)][0]
    lines.append(f"# from the ck rise of the cycle whose {dict(rise='rising', fall='falling')[edge]} edge moves fb, by modulus")
    lines += [f"divider_delay {modulus} {item[1] + item[2]:.6e}" for modulus, item in sorted(divider.items())]
    lines += [f"r1 {filter_values['r1']:.6e}",
              f"c1 {filter_values['c1']:.6e}",
              f"# c2 is the filter's own C2 ({filter_values.get('c2_filter', filter_values['c2']) * 1e12:.3f} pF) and every other load on vctl",
              f"c2 {filter_values['c2']:.6e}",
              f"precharge_fast {fast:.6f}",
              f"precharge_mid {mid:.6f}",
              f"# slower of vint's approach under pre ({taus['pre'] * 1e9:.2f} ns) and mid ({taus['mid'] * 1e9:.2f} ns)",
              f"precharge_tau {max(taus.values()):.6e}"]
    for band, vctl, note, records in sites:
        lines += ["", f"# measured at the lock point of {note}", f"point {band} {vctl:.6f}", *records]
    return "\n".join(lines) + "\n"


def model_points(params):
    """Every lock point that the model judges on params, as the model's points command lists them."""
    if not MODEL.exists():
        raise BenchError(f"{MODEL.relative_to(ROOT)} is not built (make model)")
    result = subprocess.run([str(MODEL), "points", str(params)], capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"the model failed: {result.stderr.strip() or 'exit code ' + str(result.returncode)}")
    return parse_points(result.stdout)


def parse_points(text):
    points = []
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != 9 or words[0] != "point":
            raise BenchError(f"unread line from the model: {line}")
        try:
            values = [float(word) for word in words[4:]]
            item = {"origin": words[1], "n": int(words[2]), "band": int(words[3]), "vctl": values[0],
                    "kvco": values[1], "bandwidth": values[2], "peaking": values[3], "jitter": values[4]}
        except ValueError as error:
            raise BenchError(f"unread line from the model: {line}") from error
        if not all(math.isfinite(item[name]) for name in ("vctl", "kvco", "bandwidth", "peaking")):
            raise BenchError(f"the model gave a figure that is not finite: {line}")
        points.append(item)
    if not points:
        raise BenchError("the model listed no lock point")
    return points


def deciding_points(points):
    """The lock point of each row in DECIDING, the first on a tie as the model takes it. Jitter goes
    with the lowest bandwidth while no point has a jitter figure."""
    rows = {"bw_max": max(points, key=lambda item: item["bandwidth"]),
            "bw_min": min(points, key=lambda item: item["bandwidth"]),
            "peaking": max(points, key=lambda item: item["peaking"])}
    if all(math.isnan(item["jitter"]) for item in points):
        rows["jitter"] = rows["bw_min"]
    elif any(math.isnan(item["jitter"]) for item in points):
        raise BenchError("the model gave jitter at some lock points and not at others")
    else:
        rows["jitter"] = max(points, key=lambda item: item["jitter"])
    return rows


def missing_records(rows, sites, kinds):
    """(band, vctl, kind) of every record that a row's lock point lacks: kinds maps a row to the records
    that decide it, sites maps (band, vctl) to the kinds measured there. A record measured on any band
    within SITE_SPAN of the point's vctl serves it, because the model blends records in vctl alone."""
    def covered(band, vctl, kind):
        return any(kind in found and abs(vctl - where[1]) <= SITE_SPAN for where, found in sites.items())

    missing = []
    for row, point in rows.items():
        key = (point["band"], round(point["vctl"], 6))
        for kind in kinds[row]:
            if not covered(*key, kind) and (*key, kind) not in missing:
                missing.append((*key, kind))
    return missing


def site_note(rows, band, vctl):
    names = [row for row, point in rows.items() if (point["band"], round(point["vctl"], 6)) == (band, vctl)]
    return (" and ".join(names) or "an earlier pass") + f", band {band}"


def run_model(params):
    if not MODEL.exists():
        raise BenchError(f"{MODEL.relative_to(ROOT)} is not built (make model)")
    result = subprocess.run([str(MODEL), "figures", str(params)], capture_output=True, text=True)
    for line in result.stdout.splitlines():
        print(line)
    if result.returncode != 0:
        raise BenchError(f"the model failed: {result.stderr.strip() or 'exit code ' + str(result.returncode)}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--dir", help="work folder (default build/run/model/CORNER)")
    parser.add_argument("--vdd", type=float, help="supply in place of the corner's (hand runs)")
    parser.add_argument("--no-noise", action="store_true",
                        help="leave out the noise records, for the logic bench's parameter files (hand runs)")
    args = parser.parse_args()
    if (args.vdd is not None or args.no_noise) and os.environ.get("SIGNOFF_HEADER"):
        sys.exit("model: --vdd and --no-noise are for hand runs")
    header, netlist, folder, vdd = bench.setup(args.corner, args.dir, "model", vdd=args.vdd)
    corner = os.environ.get("SIGNOFF_CORNER") or args.corner
    environment = dict(os.environ)

    try:
        temp = float(os.environ["SIGNOFF_TEMP"]) if os.environ.get("SIGNOFF_TEMP") else temperature(header)
        others = [other for other in OTHER_TEMPS if abs(other - temp) > 1]

        # block benches, two at a time
        with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
            jobs = {
                "filter": pool.submit(measure_filter, folder / "filter", header, netlist, vdd, environment),
                "precharge": pool.submit(measure_precharge, folder / "precharge", header, netlist, vdd, environment),
                "pfd": pool.submit(measure_pfd, folder / "pfd", header, netlist, vdd, environment),
            }
            divider_jobs = divider_runs(pool, folder / "divider", header, netlist, vdd, environment)
            blocks = {name: job.result() for name, job in jobs.items()}
            blocks["divider"] = divider_delays({modulus: [job.result() for job in runs]
                                                for modulus, runs in divider_jobs.items()})

        # the ends, the searches of a part calibrated at the other temperature end, then the inner points
        # of the bands that any search can leave
        details, inner_details, cross_details = {}, {}, {}
        cross, cross_left = {}, set()

        def cross_searches(ends):
            own_fast = ring.fast_ends(ends)
            for other in others:
                cross[other], left = cross_fast_ends(header, netlist, folder / f"cross_{other:g}", vdd, other, own_fast,
                                                     environment, cross_details)
                cross_left.update(left)
            return cross_left

        curves, predicted = measure_ends(header, netlist, folder / "curves", vdd, environment, details, cross_searches)
        chosen = sorted(set(choosable_bands(curves)) | cross_left)
        references = reference_bands(chosen)
        curves += vco.curves(header, netlist, folder / "curves_inner", references,
                             vco.window_points(vdd, CURVE_POINTS)[1:-1], vdd, environment, inner_details,
                             guess=vco.ends_guess(curves))
        vco.write_settling(folder / "curves_inner" / "settling.csv", inner_details)
        details.update({f"inner{band}": item for band, item in inner_details.items()})
        miss = shape_error(curves, references)
        if miss is not None and miss > SHAPE_LIMIT:
            raise BenchError(f"band {references[1]}'s inner points miss their prediction from bands "
                             f"{references[0]} and {references[-1]} by {100 * miss:.2f}%, over {100 * SHAPE_LIMIT:g}%")
        measured = [(b, v, f) for b, v, f in curves]
        for band in chosen:
            if band not in references:
                curves += transferred(measured, band, references)
        band = ring.table_search(curves, N_CASE * FREF)
        vctl, _ = ring.lock_point(curves, band, N_CASE * FREF)
        pump = measure_pump(folder / "pump", header, netlist, vdd, band, environment)

        # the pump, the ring's control device, the pre-charge and the route load vctl beside C2
        import loop
        loads = loop.vctl_load(header, netlist, folder, vdd, band, vctl)
        blocks["filter"]["c2_filter"] = blocks["filter"]["c2"]
        blocks["filter"]["c2"] += sum(loads.values())

        # lag, tail and noise where the rows are decided
        noisy = not args.no_noise and (ROOT / "benches" / "noise.py").exists()
        if args.no_noise:
            print("# noise records left out by --no-noise, so the model's jitter cannot run on this file")
        elif not noisy:
            print("# benches/noise.py is missing, so the parameters carry no noise records")
        kinds = {row: ("delays", "noise") if noisy and row in NOISE_ROWS else ("delays",) for row in DECIDING}
        reset = sum(blocks["pfd"][:2]) / 2
        params = folder / "model_params.txt"
        sites = {}
        shared_noise = {}

        def write():
            listed = [(site_band, site_vctl, site_note(rows, site_band, site_vctl),
                       [*(delays.records(*records["delays"]) if "delays" in records else []),
                        *records.get("noise", [])])
                      for (site_band, site_vctl), records in sorted(sites.items())]
            params.write_text(parameter_lines(corner, vdd, temp, curves, pump, blocks["pfd"], blocks["divider"],
                                              blocks["filter"], blocks["precharge"], listed, (references, miss),
                                              predicted, cross))

        rows = {}
        for attempt in range(RECORD_PASSES + 1):
            write()
            rows = deciding_points(model_points(params))
            missing = missing_records(rows, sites, kinds)
            if not missing:
                break
            if attempt == RECORD_PASSES:
                raise BenchError(f"the rows' lock points still lack their own records after {RECORD_PASSES} passes")
            for site_band, site_vctl, kind in missing:
                place = folder / "records" / f"band{site_band:02d}_{round(site_vctl * 1e4):05d}"
                if kind == "delays":
                    freq = FREF * min(point["n"] for point in rows.values()
                                      if (point["band"], round(point["vctl"], 6)) == (site_band, site_vctl))
                    found = delays.measure(place / "delays", header, netlist, vdd, site_band, site_vctl, reset,
                                           environment, delays.timing_for(freq, RING_TIMING))
                else:
                    import noise
                    found = noise.records(header, netlist, place / "noise", vdd, site_band, site_vctl, shared_noise)
                sites.setdefault((site_band, site_vctl), {})[kind] = found
        write()
        figures_site = sites[(rows["bw_max"]["band"], round(rows["bw_max"]["vctl"], 6))]
        drawn = sum(drawn_area(gds) for gds in DRAWN.values())
        area = drawn + active_area(path.read_text() for path in sorted((ROOT / "circuits").glob("*.spice"))
                                   if path.name != "enaclk.spice" and path.stem not in DRAWN)
    except (vco.BenchError, ring.RingError) as error:
        sys.exit(f"model: {error}")
    except (BenchError, delays.DelayError) as error:
        sys.exit(f"model: {error}")
    except Exception as error:
        if type(error).__name__ != "NoiseError":
            raise
        sys.exit(f"model: noise: {error}")

    level, source, sink, leak = pump
    centre = len(level) // 2
    fast, mid, taus = blocks["precharge"]
    print(f"band_case = {band}")
    print(f"vctl_case_v = {vctl:.4f}")
    print(f"settle_pct = {100 * max(item['settle'] for item in details.values()):.4g}")
    if cross_details:
        print(f"cross_settle_pct = {100 * max(item['settle'] for item in cross_details.values()):.4g}")
        print(f"cross_ends = {len(cross_details)}")
        print(f"# bands that a search at {' and '.join(f'{other:g}' for other in others)} C leaves: "
              f"{' '.join(map(str, sorted(cross_left)))}")
    print(f"inner_bands = {' '.join(map(str, references))}")
    print(f"predicted_ends = {len(predicted)}")
    if miss is not None:
        print(f"shape_miss_pct = {100 * miss:.4g}")
    print(f"pump_source_ua = {source[centre] * 1e6:.4g}")
    print(f"pump_sink_ua = {sink[centre] * 1e6:.4g}")
    print(f"leak_max_na = {np.max(np.abs(leak)) * 1e9:.4g}")
    print(f"pfd_reset_ps = {(blocks['pfd'][0] + blocks['pfd'][1]) / 2 * 1e12:.4g}")
    for modulus, (_, delay, high) in sorted(blocks["divider"].items()):
        print(f"divider_delay_m{modulus}_ps = {(delay + high) * 1e12:.4g}")
    print(f"r1_kohm = {blocks['filter']['r1'] / 1e3:.4g}")
    print(f"c1_pf = {blocks['filter']['c1'] * 1e12:.4g}")
    print(f"c2_pf = {blocks['filter']['c2_filter'] * 1e12:.4g}")
    print(f"c2_vctl_pf = {blocks['filter']['c2'] * 1e12:.4g}")
    print(f"precharge_fast_v = {fast:.4g}")
    print(f"precharge_mid_v = {mid:.4g}")
    print(f"precharge_tau_ns = {max(taus.values()) * 1e9:.4g}")
    print(f"record_points = {len(sites)}")
    for (site_band, site_vctl), records in sorted(sites.items()):
        print(f"# records of {', '.join(sorted(records))} at band {site_band}, vctl {site_vctl:.4f} V, the lock point of "
              f"{site_note(rows, site_band, site_vctl)}")
    print("# the lag and tail figures below are those at the lock point of bw_max")
    delays.print_figures(*figures_site["delays"])
    print(f"area_um2 = {area:.0f}")
    print(f"# area_um2 holds the drawn {', '.join(DRAWN)} by its layout's bounding box ({drawn:.0f} um2) and "
          "every other block as an estimate from its device sizes in the schematic")
    if args.no_noise:
        print("# the model was not run, since the file has no noise records")
        return
    try:
        run_model(params)
    except BenchError as error:
        sys.exit(f"model: {error}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")


if __name__ == "__main__":
    main()
