#!/usr/bin/env python3
"""Tests of the ring lag and pump tail measurements."""
import math
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import delays  # noqa: E402
import model  # noqa: E402
import vco  # noqa: E402

CASES = ROOT / "tests" / "cases"
NS = 1e-9
FC = 1e-15
VDD = 1.2


def fails(function, *args):
    try:
        function(*args)
    except delays.DelayError:
        return True
    return False


def lagged_edges(steps, lag, dead=0.0, f0=1e9, stop=220 * NS, sample=1e-12):
    """Rising edges of a ring whose frequency follows each (time, frequency) step after dead time
    through a first-order lag."""
    time = np.arange(0.0, stop, sample)
    target = np.full_like(time, f0)
    freq = np.full_like(time, f0)
    for at, value in steps:
        begin = at + dead
        after = time >= begin
        previous = np.interp(begin, time, freq)
        freq[after] = value + (previous - value) * (np.exp(-(time[after] - begin) / lag) if lag else 0.0)
        target[after] = value
    phase = 0.3 + np.concatenate([[0.0], np.cumsum(0.5 * (freq[1:] + freq[:-1]) * sample)])
    whole = np.arange(1, math.floor(phase[-1]))
    return np.interp(whole, phase, time)


def ring_known_lag():
    steps = [(100.05 * NS, 0.992e9), (160.05 * NS, 1e9)]
    for lag in (3 * NS, 4.8 * NS):
        found = delays.step_lags(lagged_edges(steps, lag), [at for at, _ in steps])
        for (value, before, after), (_, want) in zip(found, steps):
            assert abs(value / lag - 1) < 0.01, (value, lag)
            assert abs(after / want - 1) < 1e-5, (after, want)
        assert abs(found[0][1] / 1e9 - 1) < 1e-5 and abs(found[1][1] / 0.992e9 - 1) < 1e-5


def ring_dead_time():
    # a pure delay loses the same phase as a lag of the same length
    steps = [(100.05 * NS, 1.01e9), (160.05 * NS, 1e9)]
    found = delays.step_lags(lagged_edges(steps, 0.0, dead=2 * NS), [at for at, _ in steps])
    assert all(abs(value / (2 * NS) - 1) < 0.01 for value, _, _ in found), found


def ring_both_signs():
    # a speed-up and a slow-down of the same lag give the same figure, and a step time given early adds to it
    for sign in (1, -1):
        steps = [(100.05 * NS, 1e9 * (1 + sign * 0.008)), (160.05 * NS, 1e9)]
        found = delays.step_lags(lagged_edges(steps, 2.5 * NS), [at for at, _ in steps])
        assert all(abs(value / (2.5 * NS) - 1) < 0.01 for value, _, _ in found), (sign, found)
    steps = [(100.05 * NS, 0.992e9), (160.05 * NS, 1e9)]
    early = delays.step_lags(lagged_edges(steps, 3 * NS), [at - 2 * NS for at, _ in steps])
    assert all(abs(value / (5 * NS) - 1) < 0.01 for value, _, _ in early), early


def ring_bad_input():
    steps = [(100.05 * NS, 0.992e9), (160.05 * NS, 1e9)]
    times = [at for at, _ in steps]
    edges = lagged_edges(steps, 3 * NS)
    assert not fails(delays.step_lags, edges, times)
    assert fails(delays.step_lags, np.concatenate([edges[:50], [math.nan], edges[51:]]), times)
    assert fails(delays.step_lags, edges[::-1], times)
    assert fails(delays.step_lags, edges[edges < 150 * NS], times)
    assert fails(delays.step_lags, [], times)
    assert fails(delays.step_lags, np.delete(edges, 140), times)
    assert fails(delays.step_lags, lagged_edges([(100.05 * NS, 1e9), (160.05 * NS, 1e9)], 3 * NS), times)
    assert fails(delays.step_lags, edges, [100.05 * NS, 120 * NS])


def ring_vctl_held():
    steps = delays.ring_steps(0.45)
    time = np.arange(0.0, 220 * NS, 0.1 * NS)
    level = np.full_like(time, 0.45)
    level[(time > steps[0][0]) & (time < steps[1][0])] = 0.45 + delays.RING_STEP
    delays.check_vctl(time, level, steps, 0.45)
    assert fails(delays.check_vctl, time, np.full_like(time, 0.45), steps, 0.45)
    assert fails(delays.check_vctl, time, level, delays.ring_steps(0.46), 0.46)


def ring_short_timing():
    # the model bench's shorter run gives the same lag, and its edges are too short for the default windows
    timing = model.RING_TIMING
    times = [at for at, _ in delays.ring_steps(0.45, timing)]
    assert abs(times[0] - 80.05 * NS) < 1e-15 and abs(times[1] - 126.05 * NS) < 1e-15, times
    for lag in (2.2 * NS, 4.8 * NS):
        edges = lagged_edges(list(zip(times, (0.992e9, 1e9))), lag, stop=timing.stop)
        found = delays.step_lags(edges, times, timing)
        assert all(abs(value / lag - 1) < 0.01 for value, _, _ in found), (lag, found)
        assert fails(delays.step_lags, edges, times)
    time = np.arange(0.0, timing.stop, 0.1 * NS)
    level = np.where((time > times[0]) & (time < times[1]), 0.45 + delays.RING_STEP, 0.45)
    delays.check_vctl(time, level, delays.ring_steps(0.45, timing), 0.45, timing)
    assert fails(delays.check_vctl, time, level, delays.ring_steps(0.45), 0.45)
    stop = [line for line in delays.ring_lag_deck("h.spice", "c.spice", VDD, 5, 0.45, timing).splitlines()
            if line.startswith("tran")]
    assert stop and abs(float(stop[0].split()[2]) - 172 * NS) < 1e-15, stop


def ring_slow_site():
    # under 500 MHz the short windows hold too few edges, and the widened timing gives the lag again
    timing = model.RING_TIMING
    assert delays.timing_for(1e9, timing) == timing
    wide = delays.timing_for(450e6, timing)
    assert wide.span > timing.span and wide.hold >= wide.delay + wide.span and wide.first == timing.first
    times = [at for at, _ in delays.ring_steps(0.45, wide)]
    short = [at for at, _ in delays.ring_steps(0.45, timing)]
    for lag in (2.2 * NS, 4.8 * NS):
        edges = lagged_edges(list(zip(times, (0.4464e9, 0.45e9))), lag, f0=0.45e9, stop=wide.stop)
        found = delays.step_lags(edges, times, wide)
        assert all(abs(value / lag - 1) < 0.01 for value, _, _ in found), (lag, found)
        edges = lagged_edges(list(zip(short, (0.4464e9, 0.45e9))), lag, f0=0.45e9, stop=timing.stop)
        assert fails(delays.step_lags, edges, short, timing)
    assert delays.timing_for(250e6, timing).span > 1.98 * delays.timing_for(500e6, timing).span
    for freq in (0.0, -1e9, math.nan, math.inf):
        assert fails(delays.timing_for, freq, timing), freq

def exponential_tail(time, start, end, current, share, tau, tail_at=None):
    """A rectangular pulse from start to end whose share arrives with tau from tail_at (its end)."""
    tail_at = end if tail_at is None else tail_at
    total = current * (end - start)
    wave = np.where((time >= start) & (time < end), (1 - share) * current, 0.0)
    after = time >= tail_at
    wave[after] += share * total / tau * np.exp(-(time[after] - tail_at) / tau)
    return wave


def split_known():
    # split 0.1 ns after the pulse, where the current is continuous, as the bench splits after its guard
    time = np.arange(0.0, 60 * NS, 2e-12)
    for sign in (1, -1):
        current = 2e-9 + exponential_tail(time, 5 * NS, 6.5 * NS, sign * 3e-6, 0.07, 5 * NS)
        pulse, tail, delay, late = delays.split_charge(time, current, 4.8 * NS, 6.6 * NS, 55 * NS)
        total = sign * 3e-6 * 1.5 * NS
        after = 0.07 * total * (math.exp(-0.1 / 5) - math.exp(-48.5 / 5))
        assert abs(pulse / (total - after) - 1) < 3e-3, pulse
        assert abs(tail / after - 1) < 2e-3, tail
        assert abs(delay / (5 * NS) - 1) < 0.01, delay
        assert abs(late / tail) < 0.01
    assert fails(delays.split_charge, time[::-1], current, 4.8 * NS, 6.5 * NS, 55 * NS)
    assert fails(delays.split_charge, time, current, 4.8 * NS, 6.5 * NS, 65 * NS)
    assert fails(delays.split_charge, time, current, 1 * NS, 6.5 * NS, 55 * NS)
    assert fails(delays.split_charge, time, np.where(time > 30 * NS, math.nan, current), 4.8 * NS, 6.5 * NS, 55 * NS)


def first_order_share():
    # a rectangular pulse through the model's tail, (1 - s) i + s x with x' = (i - x) / tau, leaves
    # s tau (1 - exp(-w / tau)) / w of its charge after the pulse
    for share, tau, width in ((0.08, 5 * NS, 1 * NS), (0.2, 2 * NS, 3 * NS)):
        after = share * tau * -math.expm1(-width / tau) / width
        assert abs(delays.model_share(after, tau, width) / share - 1) < 1e-12
    assert delays.model_share(0.05, 1e-6, 1 * NS) < 0.05 * 1.001
    assert fails(delays.model_share, 0.05, 0.0, 1 * NS)


def pump_waves(reset, sink=(0.07, 5 * NS), source=(0.07, 5 * NS), current=3.4e-6, swapped=False):
    """up, dn and the pump's current into vctl for the deck's two pulses, the lead charged at current
    and each pulse's tail as given. swapped puts the source pulse first."""
    time = np.arange(0.0, delays.PUMP_FIRST + 2 * delays.PUMP_GAP, 2e-12)
    up_pulses, dn_pulses = delays.pump_pulses(reset)
    if swapped:
        up_pulses, dn_pulses = dn_pulses, up_pulses
    level = lambda pulses: sum(np.where((time >= a) & (time < b), VDD, 0.0) for a, b in pulses)
    up, dn = level(up_pulses), level(dn_pulses)
    wave = np.zeros_like(time)
    for (up_at, up_end), (dn_at, _), (share, tau) in zip(up_pulses, dn_pulses, (sink, source)):
        start, end = min(up_at, dn_at), max(up_at, dn_at)
        wave += exponential_tail(time, start, end, current if dn_at < up_at else -current, share, tau, up_end)
    return time, wave, up, dn


def pump_known():
    reset = 0.4 * NS
    for sink, source in (((0.07, 5 * NS), (0.08, 5.5 * NS)), ((0.08, 5.5 * NS), (0.07, 5 * NS))):
        time, current, up, dn = pump_waves(reset, sink, source)
        halves = delays.pump_halves(time, current, up, dn, VDD, reset)
        for name, (share, tau) in (("sink", sink), ("source", source)):
            item = halves[name]
            after = share * math.exp(-delays.SWITCH_GUARD / tau)
            assert abs(item["share"] / after - 1) < 0.01, (name, item)
            assert abs(item["delay"] / tau - 1) < 0.02, (name, item)
            assert (item["pulse"] < 0) == (name == "sink"), (name, item)
        assert abs(halves["sink"]["pulse"] + halves["source"]["pulse"]) < 0.05 * abs(halves["sink"]["pulse"])


def pump_bad_input():
    reset = 0.4 * NS
    time, current, up, dn = pump_waves(reset)
    assert not fails(delays.pump_halves, time, current, up, dn, VDD, reset)

    # source pulse first, a current of the wrong sign, a tail that outlasts its window, no pulse at all
    assert fails(delays.pump_halves, *pump_waves(reset, swapped=True), VDD, reset)
    assert fails(delays.pump_halves, time, -current, up, dn, VDD, reset)
    assert fails(delays.pump_halves, *pump_waves(reset, sink=(0.07, 30 * NS)), VDD, reset)
    assert fails(delays.pump_halves, time, current, np.zeros_like(up), np.zeros_like(dn), VDD, reset)
    assert fails(delays.pump_halves, *pump_waves(reset, sink=(-0.05, 5 * NS)), VDD, reset)


def tail_mean():
    # tails 30% apart average, in either order; a factor of two between them, or one half alone, fails
    sink = {"share": 0.095, "delay": 2.21e-9}
    source = {"share": 0.093, "delay": 2.88e-9}
    for halves in ({"sink": sink, "source": source}, {"source": source, "sink": sink}):
        share, delay = delays.mean_tail(halves)
        assert abs(share - 0.094) < 1e-12 and abs(delay - 2.545e-9) < 1e-21, (share, delay)
    for halves in ({"sink": sink, "source": {"share": 0.093, "delay": 4.42e-9}},
                   {"sink": sink, "source": {"share": 0.19, "delay": 2.21e-9}}, {"sink": sink}):
        try:
            delays.mean_tail(halves)
        except delays.DelayError:
            continue
        raise AssertionError(f"{halves} gave a tail")


def readers():
    assert fails(delays.read_columns, CASES / "garbled.txt", ("time", "v(a)"))
    assert fails(delays.read_columns, CASES / "nan.txt", ("time", "v(a)"))
    assert fails(delays.read_columns, CASES / "empty.txt", ("time", "v(a)"))
    assert fails(delays.read_columns, CASES / "delays_absent.txt", ("time",))
    assert fails(delays.read_columns, CASES / "clock.txt", ("time", "v(ck)"))
    time, ref = delays.read_columns(CASES / "clock.txt", ("time", "v(ref)"))
    assert len(time) == len(ref) and time[0] == 0


def decks_match_benches():
    # the lag deck carries the vco bench's loads, and the tail deck the model bench's pump and its neighbours
    ring = set(delays.ring_lag_deck("h.spice", "c.spice", VDD, 5, 0.45).splitlines())
    point = vco.Point(5, 0.45, 1e9, 1e9, 0.25, 0.75)
    for line in vco.session_deck("h.spice", "c.spice", [point], VDD).splitlines():
        if line[:1] in ("x", "c") or line.startswith((".ic", ".include", "xm")):
            assert line in ring, line
    pump = set(delays.pump_tail_deck("h.spice", "c.spice", VDD, 0.45, 0.4 * NS).splitlines())
    for line in model.pump_deck("h.spice", "c.spice", VDD, 5).splitlines():
        if line.startswith(("xpump", "xfilter", "xprecharge", "xlready", "xbias ", "cw_", ".include")):
            assert line in pump, line
    assert not any(line.startswith("xvco") for line in pump)


def parameter_records():
    lag = {"lag": 4.8e-9, "rise": 4.75e-9, "fall": 4.85e-9}
    halves = {"sink": {"share": 0.07, "delay": 5.8e-9}, "source": {"share": 0.072, "delay": 5.7e-9}}
    tail = {"share": 0.071, "delay": 5.75e-9, "model_share": 0.0775, "halves": halves}
    records = {}
    for line in delays.records(lag, tail):
        words = line.split("#")[0].split()
        if words:
            records.setdefault(words[0], []).append(words[1:])
    assert records == {"ring_lag": [["4.800000e-09"]], "pump_tail": [["0.077500", "5.750000e-09"]]}, records


def main():
    tests = [ring_known_lag, ring_dead_time, ring_both_signs, ring_bad_input, ring_vctl_held, ring_short_timing, ring_slow_site, split_known, tail_mean,
             first_order_share, pump_known, pump_bad_input, readers, decks_match_benches, parameter_records]
    failed = 0
    for test in tests:
        try:
            test()
        except AssertionError as error:
            failed += 1
            print(f"FAIL {test.__name__}: {error}")
    print(f"{len(tests) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
