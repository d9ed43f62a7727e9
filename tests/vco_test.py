#!/usr/bin/env python3
"""Tests of the vco bench's staircase measurement."""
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


def ring(vctl):
    """A band's curve: 2 GHz at the fast end, k of 1.1 /V there, bending like the schematic's."""
    x = np.asarray(vctl) - LOW
    return 2e9 * (1 - 1.1 * x + 0.3 * x ** 2)


def control(holds, time):
    """The deck's staircase: each level from its hold's start, reached after STEP_EDGE."""
    vctl = np.full_like(time, holds[0][0])
    for (previous, _, _, end, _), (level, *_) in zip(holds, holds[1:]):
        ramp = np.clip((time - end) / vco.STEP_EDGE, 0.0, 1.0)
        vctl = np.where(time >= end, previous + (level - previous) * ramp, vctl)
    return vctl


def waveform(path, holds, tau, reverse=False, stop_share=1.0):
    """A ck whose frequency follows vctl through a first-order lag of tau, written as ngspice's wrdata.
    reverse runs the staircase from the fast end instead."""
    stop = holds[-1][3] * stop_share
    time = np.arange(0.0, stop, 4e-12)
    if reverse:
        holds = [(LOW + HIGH - level, *rest) for level, *rest in holds]
    vctl = control(holds, time)
    lagged = np.empty_like(vctl)
    lagged[0] = vctl[0]
    decay = math.exp(-4e-12 / tau)
    for index in range(1, len(time)):
        lagged[index] = vctl[index] + (lagged[index - 1] - vctl[index]) * decay
    phase = np.concatenate([[0.25], 0.25 + np.cumsum(ring(lagged[1:]) * 4e-12)])
    ck = VDD / 2 + VDD / 2 * np.sin(2 * math.pi * phase)
    np.savetxt(path, np.column_stack([time, ck, vctl]), header=" time v(ck) v(vctl)", comments="", fmt="%.10e")


def staircase(tau, passes="full", **options):
    holds = vco.schedule(vco.support_points(vco.window_points(VDD, 9)), lambda level: ring(level) / 1.05, LOW, HIGH,
                         passes=passes)
    with tempfile.TemporaryDirectory() as folder:
        data = pathlib.Path(folder) / "band.dat"
        waveform(data, holds, tau, **options)
        results, drift = vco.analyse(data, holds, VDD / 2)
    curve, settle = vco.combine(results)
    return curve, max(settle, drift)


def known_curve():
    # a settled staircase gives the curve at every requested point, through the polynomial
    for passes in ("full", "ends"):
        curve, settle = staircase(1.5e-9, passes)
        assert settle < 2e-4, f"settling error {settle:.2e} ({passes})"
        points = vco.window_points(VDD, 9)
        for vctl, freq in zip(points, vco.interpolate(curve, points)):
            assert abs(freq / ring(vctl) - 1) < 2e-4, f"{freq:.6g} Hz at {vctl} V, want {ring(vctl):.6g} ({passes})"


def unsettled():
    # a ring five times slower to follow than the holds allow shows a large down and up difference
    for passes in ("full", "ends"):
        _, settle = staircase(8e-9, passes)
        assert settle > vco.SETTLE_LIMIT, f"settling error {settle:.2e} not caught ({passes})"


def swapped_direction():
    # a staircase that ran from the fast end, read against the schedule, must fail
    try:
        staircase(1.5e-9, reverse=True)
    except vco.BenchError:
        return
    raise AssertionError("a reversed staircase was read as the schedule")


def truncated():
    try:
        staircase(1.5e-9, stop_share=0.6)
    except vco.BenchError:
        return
    raise AssertionError("a run that stopped early was read")


def bad_files():
    holds = vco.schedule([LOW, HIGH], lambda level: 2e9, LOW, HIGH)
    for path in (CASES / "vco_missing.txt", CASES / "vco_garbled.txt", CASES / "empty.txt"):
        try:
            vco.analyse(path, holds, VDD / 2)
        except vco.BenchError:
            continue
        raise AssertionError(f"{path.name} was read")


def pairs_either_way():
    # the down and up visits average, and their difference counts whichever is higher
    for down, up in ((1.000e9, 1.002e9), (1.002e9, 1.000e9)):
        curve, settle = vco.combine([(0.5, "down", down), (0.25, "down", 2e9), (0.5, "up", up)])
        assert curve == [(0.25, 2e9), (0.5, 1.001e9)], curve
        assert abs(settle - 0.002 / 1.001) < 1e-9, settle


def interpolation():
    levels = [0.25, 0.375, 0.5, 0.625, 0.75]
    quartic = lambda v: 1e9 * (2 - v + 0.4 * v ** 2 - 0.3 * v ** 3 + 0.2 * v ** 4)
    curve = [(v, quartic(v)) for v in levels]
    for v, f in zip([0.3, 0.6875], vco.interpolate(curve, [0.3, 0.6875])):
        assert abs(f / quartic(v) - 1) < 1e-12, (v, f)
    for outside in ([0.2], [0.8]):
        try:
            vco.interpolate(curve, outside)
        except vco.BenchError:
            continue
        raise AssertionError(f"{outside} outside the curve was interpolated")


def step_guess():
    # periods linear in the band code: the next band's speed follows, with the margin
    measured = {15: 1 / 2.0e-9, 14: 1 / 1.9e-9}
    assert abs(vco.fast_guess(13, measured) * 1.8e-9 / vco.GUESS_MARGIN - 1) < 1e-9
    assert vco.fast_guess(0, {}) == vco.FAST_GUESS_HZ
    fast, speed = vco.band_guess(13, {15: (1 / 2.0e-9, 0.4), 14: (1 / 1.9e-9, 0.5)}, LOW, HIGH)
    assert abs(fast * 1.8e-9 / vco.GUESS_MARGIN - 1) < 1e-9
    assert abs(speed(HIGH) * 1.8e-9 * vco.GUESS_MARGIN / 0.4 - 1) < 1e-9


def main():
    tests = [known_curve, unsettled, swapped_direction, truncated, bad_files, pairs_either_way,
             interpolation, step_guess]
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
