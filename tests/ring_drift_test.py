#!/usr/bin/env python3
"""Tests of the ring drift bench's arithmetic."""
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import ring_drift  # noqa: E402


def spread():
    # 920 MHz cold and 1080 MHz hot is +-8%, whichever end is the faster
    table = {("tt", 0): {-40: 920e6, 125: 1080e6}, ("ss", 1): {-40: 1050e6, 125: 950e6}}
    result = ring_drift.drift(table)
    assert abs(result[("tt", 0)] - 0.08) < 1e-12, result
    assert abs(result[("ss", 1)] - 0.05) < 1e-12, result


def inequality():
    # the plan's case: m = 5/32, q = 1/32, d = 0.08, r = 1.30, s = 0.60
    low, high = ring_drift.search_holds(0.08, 1.30, 0.60)
    assert abs(low - (1 + 4 / 32) * 0.92) < 1e-12 and abs(high - (1 + 6 / 32) * 1.30 * 0.60 * 1.08) < 1e-12
    assert low >= 1 and high > 1
    # a larger drift breaks the first condition
    assert ring_drift.search_holds(0.12, 1.30, 0.60)[0] < 1


def worst_point():
    # the worst process at each point, whichever comes first
    spread = {("tt", 0): 0.03, ("ss", 0): 0.05, ("ff", 1): 0.09, ("tt", 1): 0.02}
    for order in (spread, dict(reversed(list(spread.items())))):
        assert ring_drift.worst_by_point(order) == {0: 0.05, 1: 0.09}


def by_end():
    # 4% at the fast end goes to the first condition and 16% at the slow end to the second, in any order
    for by_point in ({0: 0.04, 1: 0.09, 2: 0.16}, {2: 0.16, 1: 0.09, 0: 0.04}):
        low, high = ring_drift.search_by_end(by_point, 1.22, 0.52)
        assert abs(low - ring_drift.search_holds(0.04, 1.22, 0.52)[0]) < 1e-12
        assert abs(high - ring_drift.search_holds(0.16, 1.22, 0.52)[1]) < 1e-12


def missing_end():
    try:
        ring_drift.drift({("tt", 0): {-40: 1e9}})
    except KeyError:
        return
    raise AssertionError("a point with one temperature passed")


def main():
    failed = 0
    tests = [spread, inequality, worst_point, by_end, missing_end]
    for test in tests:
        try:
            test()
            print(f"pass  {test.__name__}")
        except AssertionError as error:
            failed += 1
            print(f"FAIL  {test.__name__}: {error}")
    print(f"{len(tests) - failed} passed, {failed} failed")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
