#!/usr/bin/env python3
"""Tests of the band search, the curve points and the lock point shared by the loop and model benches."""
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import ring  # noqa: E402


def fails(function, *args):
    try:
        function(*args)
    except (ring.RingError, ValueError):
        return True
    return False


def linear_fast(band):
    return 1600e6 - 60e6 * band


def logic_search():
    # 37 counts at N 20 ask for 1156.25 MHz: bands 8, 4, 6 and 7 are tried and 7 stays
    asked = []

    def fast(band):
        asked.append(band)
        return linear_fast(band)
    band, confirmed, visited = ring.search(fast, 1e9)
    assert (band, confirmed, visited) == (7, True, [8, 4, 6, 7]), (band, confirmed, visited)
    assert sorted(set(asked)) == [4, 6, 7, 8], asked
    # one count either way moves the threshold by 1/32
    assert ring.search(linear_fast, 1e9, 4)[0] == 7 and ring.search(linear_fast, 1e9, 6)[0] == 6
    # too slow everywhere: the code ends at 0, which is counted once and fails
    band, confirmed, visited = ring.search(lambda band: 0.9e9, 1e9)
    assert (band, confirmed, visited) == (0, False, [8, 4, 2, 1, 0]), (band, confirmed, visited)


def table_search():
    table = [(band, 0.25, linear_fast(band)) for band in range(16)] + [(3, 0.5, 0.9e9)]
    for order in (table, table[::-1]):
        assert ring.table_search(order, 1e9) == 7
        assert ring.table_search(order, 0.5e9) == 15
    # a visited band without a fast end, and a ring too slow for the threshold
    assert fails(ring.table_search, [row for row in table if row[0] != 6], 1e9)
    assert fails(ring.table_search, [(band, 0.25, 0.9e9) for band in range(16)], 1e9)
    assert ring.fast_ends([(2, 0.5, 1.0e9), (2, 0.25, 1.2e9)]) == {2: 1.2e9}


def crossing():
    table = [(2, 0.25, 1.2e9), (2, 0.5, 1.0e9 - 1e8), (2, 0.75, 0.6e9), (3, 0.25, 0.9e9)]
    for order in (table, table[::-1]):
        vctl, gain = ring.lock_point(order, 2, 1.0e9)
        assert abs(vctl - (0.25 + 0.25 * 0.2 / 0.3)) < 1e-12 and abs(gain + 0.3e9 / 0.25) < 1e-3, (vctl, gain)
    assert fails(ring.lock_point, table, 3, 1.0e9)
    assert fails(ring.lock_point, table, 2, 1.5e9)


def local_grid():
    grid = [0.25 + 0.05 * i for i in range(11)]
    # 1 GHz on a band of 1.6 GHz at the fast end: a straight curve to 0.45 of it crosses at 0.68 of the
    # window, so the five points centre on the 7th grid point; near either end they stay inside
    assert ring.grid_guess(1.6e9, 1e9, grid, 5) == [5, 6, 7, 8, 9]
    assert ring.grid_guess(1.02e9, 1e9, grid, 5) == [0, 1, 2, 3, 4]
    assert ring.grid_guess(0.9e9, 1e9, grid, 5) == [0, 1, 2, 3, 4]
    assert ring.grid_guess(3e9, 1e9, grid, 5) == [6, 7, 8, 9, 10]
    # two points take the grid step that holds the crossing (at 6.8, 4.0 and 4.1 grid steps)
    assert ring.grid_guess(1.6e9, 1e9, grid, 2) == [6, 7]
    assert ring.grid_guess(1.282e9, 1e9, grid, 2) == [3, 4]
    assert ring.grid_guess(1.29e9, 1e9, grid, 2) == [4, 5]
    # points that straddle the target need nothing more, in either order
    table = [(4, grid[i], 1.2e9 - 0.1e9 * i) for i in (2, 3, 4)]
    for order in (table, table[::-1]):
        assert ring.grid_extension(order, 0.95e9, grid, {2, 3, 4}) == []
    # all faster than the target: two more toward the slow end; all slower: two toward the fast end
    assert ring.grid_extension(table, 0.7e9, grid, {2, 3, 4}) == [5, 6]
    assert ring.grid_extension(table, 1.5e9, grid, {2, 3, 4}) == [1, 0]
    # nothing left past the grid's end
    slow = [(4, grid[i], 1.2e9 - 0.01e9 * i) for i in (8, 9, 10)]
    assert ring.grid_extension(slow, 0.5e9, grid, {8, 9, 10}) is None


def band_guess():
    # periods of 0.5 ns plus 0.1 ns a band step
    truth = {band: 1 / (0.5e-9 + 0.1e-9 * band) for band in range(16)}
    for measured in ((8, 4), (4, 8), (8, 4, 2), (2, 12)):
        guess = ring.period_guess({band: truth[band] for band in measured})
        for band in (0, 3, 15):
            assert abs(guess(band, 0.25) / truth[band] - 1) < 1e-9, (measured, band)
    # one band alone takes UNIT_LOAD: 0.7 ns at band 8 is 0.7 / 2.6 ns at band 0
    guess = ring.period_guess({8: 1 / 0.7e-9})
    assert abs(guess(0, 0.25) * 0.7e-9 / (1 + 8 * ring.UNIT_LOAD) - 1) < 1e-9
    assert abs(guess(4, 0.25) * 0.7e-9 * (1 + 4 * ring.UNIT_LOAD) / (1 + 8 * ring.UNIT_LOAD) - 1) < 1e-9
    assert guess(2, 0.25) > guess(3, 0.25)
    for fast in ({}, {8: math.nan}, {8: -1e9}, {8: 1e9, 4: 0.0}, {8: 2e9, 4: 1e9}):
        assert fails(ring.period_guess, fast), fast


def main():
    tests = [logic_search, table_search, crossing, local_grid, band_guess]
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
