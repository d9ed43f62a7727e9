#!/usr/bin/env python3
"""Tests of the vco bench's point measurement."""
import math
import pathlib
import sys
import tempfile

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import vco  # noqa: E402

VDD = 1.2
LOW, HIGH = 0.25, 0.75
CASES = ROOT / "tests" / "cases"
SAMPLE = 4e-12


def waveform(path, point, final_hz, tau, excess=0.01, vctl=None, band=None, stop_share=1.0):
    """A ck that starts excess above final_hz and settles to it with tau, written as ngspice's
    wrdata with the point's vctl and band code unless others are given."""
    time = np.arange(0.0, point.stop * stop_share + SAMPLE / 2, SAMPLE)
    freq = final_hz * (1 + excess * np.exp(-time / tau))
    phase = 0.25 + np.concatenate([[0.0], np.cumsum(freq[1:] * SAMPLE)])
    ck = VDD / 2 + VDD / 2 * np.sin(2 * math.pi * phase)
    level = point.vctl if vctl is None else vctl
    bits = vco.band_bits(point.band if band is None else band)
    columns = [time, ck, np.full_like(time, level), *(np.full_like(time, VDD * bit) for bit in bits)]
    names = " time v(ck) v(vctl) " + " ".join(f"v({name})" for name in vco.BAND_NODES)
    np.savetxt(path, np.column_stack(columns), header=names, comments="", fmt="%.10e")


def point(band=5, vctl=0.5, freq=1e9, scale=1.0, plan=vco.DEFAULT_PLAN):
    return vco.Point(band, vctl, freq, freq, LOW, HIGH, scale, plan=plan)


def bench_point(vctl=0.5, freq=1e9):
    return vco.Point(5, vctl, freq, freq, LOW, HIGH, 1.0, vco.BENCH_STEPS_PER_CYCLE, vco.BENCH_PLAN)


def analysed(target, final_hz, tau, **options):
    with tempfile.TemporaryDirectory() as folder:
        data = pathlib.Path(folder) / "point.dat"
        waveform(data, target, final_hz, tau, **options)
        return vco.analyse(data, target, VDD)


def known_answer():
    # a ring that settles well within the start gives its frequency and a small drift
    for final in (0.9e9, 1.6e9):
        target = point(freq=final)
        freq, drift = analysed(target, final, 1.5e-9)
        assert abs(freq / final - 1) < 1e-4, f"{freq:.6g} Hz, want {final:.6g}"
        assert drift < 1e-4, f"drift {drift:.2e}"


def slow_tail():
    # a tail three times longer than the start allows shows as drift over the retry limit
    target = point(freq=1e9)
    freq, drift = analysed(target, 1e9, 3 * vco.TAU_SLOW)
    assert drift > vco.RETRY_LIMIT, f"drift {drift:.2e} not caught"
    assert freq > 1e9 * (1 + 1e-4), f"{freq:.6g} Hz"


def bench_tail():
    # on a tail of the plan's own time constant the late window is off by at most 1.54 times the
    # windows' difference, and a tail that leaves it 0.7% fast is over the retry limit
    tau = vco.TAU_FAST + (vco.TAU_SLOW - vco.TAU_FAST) * vco.window_share(0.5, LOW, HIGH)
    for excess in (0.01, 0.03, 0.05):
        freq, drift = analysed(bench_point(), 1e9, tau, excess=excess)
        error = freq / 1e9 - 1
        assert 0 < error < 1.6 * drift, f"error {error:.2e}, drift {drift:.2e} at excess {excess}"
    assert drift > vco.BENCH_PLAN.retry_limit and error > 5e-3, (error, drift)
    # a ring that settles well within the start reads true under the bench's plan too
    freq, drift = analysed(bench_point(), 1e9, 1.5e-9)
    assert abs(freq / 1e9 - 1) < 1e-4 and drift < 1e-4, (freq, drift)


def bench_plan():
    # windows of half a tail and at least three periods, 1.5 spare periods, a start of three quarters of a tail
    fast = bench_point(vctl=LOW, freq=2e9)
    assert fast.cycles == 5 and abs(fast.start - 0.75 * vco.TAU_FAST) < 1e-15, (fast.cycles, fast.start)
    assert abs(fast.stop - fast.start - vco.GUESS_MARGIN * 11.5 / 2e9) < 1e-15, fast.stop
    slow = bench_point(vctl=HIGH, freq=0.25e9)
    assert slow.cycles == 3 and abs(slow.start - 0.75 * vco.TAU_SLOW) < 1e-15, (slow.cycles, slow.start)
    # the step is 1/20 of the guessed period, cut to 30 ps but never below 1/40
    for freq, step in ((2e9, 1 / (2e9 * vco.GUESS_MARGIN * 20)), (1.2e9, 30e-12), (0.5e9, 1 / (0.5e9 * vco.GUESS_MARGIN * 40))):
        assert abs(bench_point(freq=freq).step / step - 1) < 1e-9, (freq, bench_point(freq=freq).step, step)
    # the default plan keeps ten periods, two tails and 40 steps a period
    old = point(vctl=LOW, freq=0.5e9)
    assert old.cycles == vco.MEASURE_CYCLES and abs(old.start - 2 * vco.TAU_FAST) < 1e-15
    assert abs(old.stop - old.start - vco.GUESS_MARGIN * 22 / 0.5e9) < 1e-15
    assert abs(old.step * 0.5e9 * vco.GUESS_MARGIN * vco.STEPS_PER_CYCLE - 1) < 1e-12


def adjacent_windows():
    # periods of 1 ns, then of 1.25 ns from the 20th edge on: the late window holds the slow periods
    # alone and the early one ends where it begins, so they read 0.8 and 1 GHz in that order
    edges = np.concatenate([np.arange(20) * 1e-9, 19e-9 + np.arange(1, 11) * 1.25e-9])
    early, late = vco.windows(edges, 0.0, 0.0)
    assert abs(early / 1e9 - 1) < 1e-9 and abs(late / 0.8e9 - 1) < 1e-9, (early, late)
    # a start after the early window's first edge leaves no pair
    assert vco.windows(edges, 9.5e-9, 0.0) is None
    # four periods a window: the late one within the slow periods, the early one across the change
    early, late = vco.windows(edges, 0.0, 0.0, 4)
    assert abs(late / 0.8e9 - 1) < 1e-9 and abs(early / (4 / (4 * 1.25e-9)) - 1) < 1e-9, (early, late)
    early, late = vco.windows(edges[:20], 0.0, 0.0, 4)
    assert abs(early / 1e9 - 1) < 1e-9 and abs(late / 1e9 - 1) < 1e-9, (early, late)


def swapped_files():
    # a file that holds another point's vctl or band code must fail
    target = point(band=5, vctl=0.5)
    for options in ({"vctl": 0.25}, {"band": 10}, {"band": 4}):
        try:
            analysed(target, 1e9, 1.5e-9, **options)
        except vco.BenchError:
            continue
        raise AssertionError(f"a file with {options} was read as band 5 at 0.5 V")


def truncated():
    try:
        analysed(point(), 1e9, 1.5e-9, stop_share=0.7)
    except vco.BenchError:
        return
    raise AssertionError("a run that stopped early was read")


def bad_files():
    target = point()
    for path in (CASES / "vco_missing.txt", CASES / "vco_garbled.txt", CASES / "empty.txt"):
        try:
            vco.analyse(path, target, VDD)
        except vco.BenchError:
            continue
        raise AssertionError(f"{path.name} was read")


def still_ring():
    # a ck that never switches must fail
    target = point()
    with tempfile.TemporaryDirectory() as folder:
        data = pathlib.Path(folder) / "point.dat"
        waveform(data, target, 1e9, 1.5e-9)
        table = np.loadtxt(data, skiprows=1)
        table[:, 1] = 0.0
        np.savetxt(data, table, header=data.read_text().splitlines()[0], comments="", fmt="%.10e")
        try:
            vco.analyse(data, target, VDD)
        except vco.BenchError:
            return
    raise AssertionError("a still ck was read")


def fake_settle(sequence, target=None, runs=None, at_guess=False):
    """settle with measure replaced by a list of drifts, one per attempt ("abort" for a run that ngspice
    stopped early); returns the result and the scales that were run. runs, when a list, gets each attempt's points. The ring runs as fast as
    the step allows, or at the guess when at_guess is set."""
    scales = []
    steps = []
    original = vco.measure

    def measure(header, netlist, folder, points, vdd, environment, label):
        drift = sequence[len(scales)]
        scales.append([item.scale for item in points])
        steps.append([item.steps_per_cycle for item in points])
        if runs is not None:
            runs.append(points)
        if drift == "abort":
            return {item: vco.Aborted(f"{item.name} stops early") for item in points}, 1.0
        return {item: (item.step_hz if at_guess else 1 / (item.step * vco.GUESS_MARGIN * item.steps_per_cycle), drift)
                for item in points}, 1.0

    vco.measure = measure
    try:
        return vco.settle(None, None, None, [target or point()], VDD, {}, "test"), scales, steps
    finally:
        vco.measure = original


def unsettled_fails():
    # over the retry limit the point runs again with a longer start, and fails over the settle limit
    (done, _), scales, _ = fake_settle([2e-4])
    assert scales == [[1.0]] and list(done.values())[0][2] == 1.0, scales
    (done, _), scales, steps = fake_settle([7e-4, 2e-4])
    assert scales == [[1.0], [vco.RETRY_SCALE]], scales
    assert steps == [[vco.STEPS_PER_CYCLE], [vco.STEPS_PER_CYCLE + vco.RETRY_STEPS]], steps
    # each retry lengthens the start and refines the step again; the last attempt is judged against the settle limit
    (done, _), scales, steps = fake_settle([7e-4] * vco.ATTEMPTS)
    assert scales == [[vco.RETRY_SCALE ** index] for index in range(vco.ATTEMPTS)], scales
    assert steps == [[vco.STEPS_PER_CYCLE + vco.RETRY_STEPS * index] for index in range(vco.ATTEMPTS)], steps
    try:
        fake_settle([2e-3] * vco.ATTEMPTS)
    except vco.BenchError:
        pass
    else:
        raise AssertionError("a point over the settle limit after its retries was accepted")
    try:
        fake_settle([2e-3] + [None] * (vco.ATTEMPTS - 1))
    except vco.BenchError:
        return
    raise AssertionError("a point without its windows was accepted")


def aborted_run():
    # a run that stops early is read as such, runs again at a finer step with the same start, and fails
    # when its last attempt stops too
    try:
        analysed(point(), 1e9, 1.5e-9, stop_share=0.7)
    except vco.Aborted:
        pass
    else:
        raise AssertionError("a run that stopped early was not taken for an aborted one")
    runs = []
    (done, _), scales, steps = fake_settle(["abort", 2e-4], runs=runs)
    assert scales == [[1.0], [1.0]], scales
    assert steps == [[vco.STEPS_PER_CYCLE], [vco.STEPS_PER_CYCLE + vco.RETRY_STEPS]], steps
    assert runs[1][0].stop == runs[0][0].stop and runs[1][0].step < runs[0][0].step, runs
    assert list(done.values())[0][1] == 2e-4, done
    (done, _), scales, steps = fake_settle(["abort", 7e-4, 2e-4])
    assert scales == [[1.0], [1.0], [vco.RETRY_SCALE]], scales
    try:
        fake_settle(["abort"] * vco.ATTEMPTS)
    except vco.Aborted:
        return
    raise AssertionError("a point that stopped early on every attempt was accepted")


def bench_limits():
    # the bench's plan retries over 0.25% and fails over 0.3%, and keeps its plan on a retry
    (done, _), scales, _ = fake_settle([2e-3], bench_point())
    assert scales == [[1.0]], scales
    runs = []
    (done, _), scales, _ = fake_settle([3e-3, 2e-3], bench_point(), runs, True)
    assert scales == [[1.0], [vco.RETRY_SCALE]], scales
    # the retry sizes its step from the guess, not from the step that the limit shortened
    assert [items[0].step for items in runs] == [30e-12, 30e-12], [items[0].step for items in runs]
    (done, _), scales, _ = fake_settle([2.9e-3] * vco.ATTEMPTS, bench_point())
    assert len(scales) == vco.ATTEMPTS and list(done.values())[0][1] == 2.9e-3, scales
    try:
        fake_settle([3.1e-3] * vco.ATTEMPTS, bench_point())
    except vco.BenchError:
        return
    raise AssertionError("a point over the bench's settle limit was accepted")


def guess_fit():
    # periods linear in the band code, frequency linear in vctl: the fit recovers them in either order
    truth = vco.Guess(2.0e9, 0.2, 0.45, LOW, HIGH)
    pilots = [(0, LOW, truth(0, LOW)), (0, HIGH, truth(0, HIGH)), (15, LOW, truth(15, LOW))]
    for order in (pilots, pilots[::-1]):
        fitted = vco.Guess.fitted(order, LOW, HIGH)
        for band in (0, 7, 15):
            for vctl in (LOW, 0.5, HIGH):
                assert abs(fitted(band, vctl) / truth(band, vctl) - 1) < 1e-9, (band, vctl)
    try:
        vco.Guess.fitted(pilots[:2], LOW, HIGH)
    except vco.BenchError:
        return
    raise AssertionError("two points of one band fixed the guess")


def measured_guess():
    # straight between a band's measured points, in either order; a band never measured fails
    table = [(3, HIGH, 0.6e9), (3, LOW, 1.2e9), (4, LOW, 1.0e9), (4, HIGH, 0.5e9)]
    for order in (table, table[::-1]):
        guess = vco.ends_guess(order)
        assert abs(guess(3, 0.5) - 0.9e9) < 1 and abs(guess(4, LOW) - 1.0e9) < 1
    try:
        vco.ends_guess(table)(5, 0.5)
    except vco.BenchError:
        return
    raise AssertionError("a band with no measured point was guessed")


def deck():
    points = [point(band=0, vctl=LOW, freq=2e9), point(band=9, vctl=HIGH, freq=4e8)]
    text = vco.session_deck("header.spice", "cells.spice", points, VDD)
    assert text.count("\ntran ") == 2 and text.count(".include header.spice") == 1
    assert "alter vband3 dc=1.2" in text and "alter vband0 dc=1.2" in text and "alter vctl dc=0.75" in text
    assert text.index("alter vctl dc=0.75") > text.index("wrdata band00_02500.dat")
    assert "wrdata band09_07500.dat" in text
    for item, freq in zip(points, (2e9, 4e8)):
        assert abs(item.step * freq * vco.GUESS_MARGIN * vco.STEPS_PER_CYCLE - 1) < 1e-12
    # only the bench's plan skips the direct Newton attempt at the operating point
    assert "noopiter" not in text
    text = vco.session_deck("header.spice", "cells.spice", [bench_point(vctl=LOW, freq=2e9)], VDD)
    assert "option noopiter" in text and "tran 2.381e-11 " in text, text


def range_figures():
    # band 0 spans 600 to 1200 MHz and band 1 400 to 900 MHz: overlap 300 of the narrower 500 MHz
    table = [(0, LOW, 1200e6), (0, HIGH, 600e6), (1, LOW, 900e6), (1, HIGH, 400e6)]
    for order in (table, list(reversed(table))):
        result = vco.figures(order, VDD)
        assert abs(result["fmax_mhz"] - 1200) < 1e-9 and abs(result["fmin_mhz"] - 400) < 1e-9, result
        assert abs(result["overlap_pct"] - 60.0) < 1e-9, result
        assert abs(result["s_max"] - 0.5) < 1e-9 and abs(result["r_max"] - 1.5) < 1e-9, result
        assert "k_secant_min_per_v" in result and "k_fast_min_per_v" not in result
    # a band that misses the window's slow end fails
    try:
        vco.figures([(0, LOW, 1200e6), (0, 0.5, 900e6), (1, LOW, 900e6), (1, HIGH, 400e6)], VDD)
    except vco.BenchError:
        return
    raise AssertionError("a band short of the window passed")


def ring_nodes(rise, fall, cycles=8, edge=20e-12, swing=0.9):
    """Three ring nodes whose stages rise after rise and fall after fall, on a fine time grid, with a ck
    that follows the first node; returns time, ck and the nodes."""
    events = [[], [], []]
    moment, node, level = 50e-12, 0, 0.0
    for _ in range(6 * cycles):
        events[node].append((moment, level))
        delay = rise if level == 0.0 else fall
        node, level, moment = (node + 1) % 3, swing - level, moment + delay
    time = np.arange(0.0, moment + 2 * edge, 1e-12)
    nodes = []
    for index, items in enumerate(events):
        values = np.full_like(time, swing if items[0][1] == 0.0 else 0.0)
        for at, target in items:
            ramp = np.clip((time - at + edge / 2) / edge, 0.0, 1.0)
            values = np.where(time >= at - edge / 2, (1 - ramp) * (swing - target) + ramp * target, values)
        nodes.append(values)
    return time, VDD * (nodes[0] > swing / 2), nodes


def ring_shape():
    # stages that rise twice as slowly as they fall give x = 2, the swapped ring x = 0.5
    for rise, fall, want in ((60e-12, 30e-12, 2.0), (30e-12, 60e-12, 0.5), (45e-12, 45e-12, 1.0)):
        time, ck, nodes = ring_nodes(rise, fall)
        x, duty = vco.ring_shape(time, ck, nodes, 0.0, VDD)
        assert abs(x / want - 1) < 0.02, f"x {x:.3f}, want {want}"
        # a ck cut from one node of a three-stage ring is high for (2 + x) / (3 (1 + x)) of the period
        expected = 100 * (2 + want) / (3 * (1 + want))
        assert abs(duty - expected) < 0.5, f"duty {duty:.2f}%, want {expected:.2f}%"
    # a ring that stops swinging after the start fails
    time, ck, nodes = ring_nodes(60e-12, 30e-12)
    try:
        vco.ring_shape(time, ck, nodes, time[-1] - 100e-12, VDD)
    except vco.BenchError:
        return
    raise AssertionError("a still ring gave x")


def shape_deck():
    # the probes are saved and written beside ck, and the plan's own file holds them
    text = vco.session_deck("header.spice", "cells.spice", [point()], VDD, vco.RING_NODES)
    assert "v(xvco.n1) v(xvco.n2) v(xvco.n3)" in text.split("wrdata")[1].split("\n")[0], text
    with tempfile.TemporaryDirectory() as folder:
        data = pathlib.Path(folder) / "point.dat"
        waveform(data, point(), 1e9, 1e-9)
        try:
            vco.read_table(data, vco.RING_NODES)
        except vco.BenchError:
            return
    raise AssertionError("a file without the ring nodes was read for x")


def main():
    tests = [known_answer, slow_tail, bench_tail, bench_plan, adjacent_windows, swapped_files, truncated, bad_files,
             still_ring, unsettled_fails, aborted_run, bench_limits, guess_fit, measured_guess, deck, range_figures, ring_shape,
             shape_deck]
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
