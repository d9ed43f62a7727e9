#!/usr/bin/env python3
"""Tests of the ring drift bench's arithmetic."""
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import ring_drift  # noqa: E402


def ratio():
    # 1080 MHz cold and 920 MHz hot is 1.174 end to end, and the spread is the same whichever end is faster
    table = {("tt", 0): {-40: 1080e6, 125: 920e6}, ("ss", 1): {-40: 950e6, 125: 1050e6}}
    result = ring_drift.drift(table)
    assert abs(result[("tt", 0)] - 1080 / 920) < 1e-12, result
    assert abs(result[("ss", 1)] - 950 / 1050) < 1e-12, result
    assert abs(ring_drift.spread(result[("ss", 1)]) - 1050 / 950) < 1e-12


def inequality():
    # the plan's case: m = 5/32, q = 1/32, D = 1.08, r = 1.30, s = 0.60
    low, high = ring_drift.search_holds(1.08, 1.30, 0.60)
    assert abs(low - (1 + 4 / 32) / 1.08) < 1e-12 and abs(high - (1 + 6 / 32) * 1.30 * 0.60 * 1.08) < 1e-12
    assert low >= 1 and high > 1
    # the first ring's 1.09 at the fast end still holds, and 1.39 at the slow end breaks the second at s = 0.52
    assert ring_drift.search_holds(1.09, 1.22, 0.52)[0] >= 1
    assert ring_drift.search_holds(1.39, 1.22, 0.52)[1] > 1
    assert ring_drift.search_holds(1.13, 1.30, 0.60)[0] < 1


def worst_point():
    # the worst process at each point, whichever comes first, a ratio under 1 counted by its inverse
    ratios = {("tt", 0): 1.03, ("ss", 0): 1 / 1.05, ("ff", 1): 1.09, ("tt", 1): 1.02}
    for order in (ratios, dict(reversed(list(ratios.items())))):
        result = ring_drift.worst_by_point(order)
        assert abs(result[0] - 1.05) < 1e-12 and abs(result[1] - 1.09) < 1e-12, result


def by_end():
    # 1.09 at the fast end goes to the first condition and 1.39 at the slow end to the second, in any order
    for by_point in ({0: 1.09, 1: 1.2, 2: 1.39}, {2: 1.39, 1: 1.2, 0: 1.09}):
        low, high = ring_drift.search_by_end(by_point, 1.22, 0.52)
        assert abs(low - ring_drift.search_holds(1.09, 1.22, 0.52)[0]) < 1e-12
        assert abs(high - ring_drift.search_holds(1.39, 1.22, 0.52)[1]) < 1e-12


def missing_end():
    try:
        ring_drift.drift({("tt", 0): {-40: 1e9}})
    except KeyError:
        return
    raise AssertionError("a point with one temperature passed")


def main():
    failed = 0
    tests = [ratio, inequality, worst_point, by_end, missing_end]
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
