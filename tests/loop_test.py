#!/usr/bin/env python3
"""Tests of the loop bench's lock verdict."""
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402

PS = 1e-12
TARGET = loop.N * loop.FREF


def window(first, last, count=loop.WINDOW_CYCLES):
    return [first + (last - first) * index / (count - 1) for index in range(count)]


def settled():
    locked, max_abs, spread = loop.lock_verdict(window(-52 * PS, -47 * PS), TARGET)
    assert locked
    assert abs(max_abs - 52 * PS) < 1e-15
    assert abs(spread - 5 * PS) < 1e-15


def error_outside():
    # a settled offset of 150 ps either way is not lock
    assert not loop.lock_verdict(window(150 * PS, 150 * PS), TARGET)[0]
    assert not loop.lock_verdict(window(-150 * PS, -150 * PS), TARGET)[0]
    assert loop.lock_verdict(window(90 * PS, 90 * PS), TARGET)[0]


def still_moving():
    # 30 ps of drift over the window, rising or falling, is not lock; half of it is
    assert not loop.lock_verdict(window(-80 * PS, -50 * PS), TARGET)[0]
    assert not loop.lock_verdict(window(-50 * PS, -80 * PS), TARGET)[0]
    locked, _, spread = loop.lock_verdict(window(-65 * PS, -50 * PS), TARGET)
    assert locked and abs(spread - 15 * PS) < 1e-15


def wrong_frequency():
    errors = window(-50 * PS, -50 * PS)
    assert not loop.lock_verdict(errors, TARGET * 1.002)[0]
    assert not loop.lock_verdict(errors, TARGET * 0.998)[0]
    assert not loop.lock_verdict(errors, TARGET / 2)[0]
    assert loop.lock_verdict(errors, TARGET * 1.0005)[0]


def missing_input():
    for errors, freq in (([], TARGET), (window(0, 0, 3), TARGET), (window(0, 0)[:-1] + [math.nan], TARGET),
                         (window(0, 0), math.nan), (window(0, 0), 0.0)):
        try:
            loop.lock_verdict(errors, freq)
        except ValueError:
            continue
        raise AssertionError(f"no error for {len(errors)} edges at {freq} Hz")


def main():
    tests = [settled, error_outside, still_moving, wrong_frequency, missing_input]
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
