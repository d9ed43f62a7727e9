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


def point(band=5, vctl=0.5, freq=1e9, scale=1.0):
    return vco.Point(band, vctl, freq, freq, LOW, HIGH, scale)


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


def adjacent_windows():
    # periods of 1 ns, then of 1.25 ns from the 20th edge on: the late window holds the slow periods
    # alone and the early one ends where it begins, so they read 0.8 and 1 GHz in that order
    edges = np.concatenate([np.arange(20) * 1e-9, 19e-9 + np.arange(1, 11) * 1.25e-9])
    early, late = vco.windows(edges, 0.0, 0.0)
    assert abs(early / 1e9 - 1) < 1e-9 and abs(late / 0.8e9 - 1) < 1e-9, (early, late)
    # a start after the early window's first edge leaves no pair
    assert vco.windows(edges, 9.5e-9, 0.0) is None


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


def fake_settle(sequence):
    """settle with measure replaced by a list of drifts, one per attempt; returns the result and
    the scales that were run."""
    scales = []
    steps = []
    original = vco.measure

    def measure(header, netlist, folder, points, vdd, environment, label):
        drift = sequence[len(scales)]
        scales.append([item.scale for item in points])
        steps.append([item.steps_per_cycle for item in points])
        return {item: (1 / (item.step * vco.GUESS_MARGIN * item.steps_per_cycle), drift) for item in points}, 1.0

    vco.measure = measure
    try:
        return vco.settle(None, None, None, [point()], VDD, {}, "test"), scales, steps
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


def main():
    tests = [known_answer, slow_tail, adjacent_windows, swapped_files, truncated, bad_files, still_ring, unsettled_fails,
             guess_fit, measured_guess, deck, range_figures]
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
