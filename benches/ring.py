"""The ring as the loop sees it, for the loop and model benches: the logic's band search, the curve
points around a lock point, and the lock point itself."""
import math

import numpy as np

import bench

WINDOW_COUNTS = 32
MARGIN_COUNTS = 5
BANDS = range(16)
# a band step's rise of the period over band 0's, for the search's second trial: 0.18 at fast, 0.20
# at typ and 0.23 at slow from bands 8 and 4 of the CI rehearsal
UNIT_LOAD = 0.2
# a band's frequency at the window's slow end over its fast end, for the first guess of a lock point
SLOW_SHARE = 0.45


class RingError(Exception):
    pass


def search(fast, target, margin=MARGIN_COUNTS):
    """The logic's search: from the MSB down a trial bit stays set when the band's count over the
    window, WINDOW_COUNTS * fast(band) / target, reaches WINDOW_COUNTS + margin, and the final code is
    counted once more. fast is asked only for the bands that the search visits. Returns (band,
    confirmed, visited bands in order)."""
    def passes(band):
        return WINDOW_COUNTS * fast(band) / target >= WINDOW_COUNTS + margin

    code, visited = 0, []
    for bit in (3, 2, 1, 0):
        trial = code | (1 << bit)
        visited.append(trial)
        if passes(trial):
            code = trial
    if code not in visited:
        visited.append(code)
    return code, passes(code), visited


def fast_ends(table):
    """Each band's frequency at the lowest vctl it has in a (band, vctl, freq) table."""
    ends = {}
    for band, vctl, freq in table:
        if band not in ends or vctl < ends[band][0]:
            ends[band] = (vctl, freq)
    return {band: freq for band, (_, freq) in ends.items()}


def table_search(table, target, margin=MARGIN_COUNTS):
    """The band that the search leaves on the fast ends of table."""
    ends = fast_ends(table)

    def fast(band):
        if band not in ends:
            raise RingError(f"the search visits band {band}, which has no fast end")
        return ends[band]
    band, confirmed, _ = search(fast, target, margin)
    if not confirmed:
        raise RingError(f"no band reaches {(WINDOW_COUNTS + margin) / WINDOW_COUNTS * target / 1e6:.0f} MHz "
                        "at the window's fast end")
    return band


def lock_point(table, band, target):
    """vctl where the band's curve crosses target, and the gain there (Hz/V)."""
    points = sorted((vctl, freq) for b, vctl, freq in table if b == band)
    for (v0, f0), (v1, f1) in zip(points, points[1:]):
        if (f0 - target) * (f1 - target) <= 0 and f0 != f1:
            return v0 + (target - f0) * (v1 - v0) / (f1 - f0), (f1 - f0) / (v1 - v0)
    raise RingError(f"band {band} does not reach {target / 1e6:.0f} MHz inside the control window")


def period_guess(fast):
    """Fast-end frequency of any band from the bands measured so far (band: Hz), with the period
    straight in the band code: fitted through two or more bands, or through one with UNIT_LOAD."""
    if not fast or not all(freq > 0 and math.isfinite(freq) for freq in fast.values()):
        raise ValueError("no measured band with a finite positive frequency to guess from")
    bands = sorted(fast)
    periods = [1 / fast[band] for band in bands]
    if len(bands) == 1:
        base = periods[0] / (1 + UNIT_LOAD * bands[0])
        slope = UNIT_LOAD * base
    else:
        slope, base = np.polyfit(bands, periods, 1)
    if base <= 0 or base + slope * 15 <= 0:
        raise ValueError("the measured bands give no positive period for every band")
    return lambda band, vctl: 1 / (base + slope * band)


def measured_search(header, netlist, folder, vdd, target, steps_per_cycle, environment=None):
    """The logic's search on the ring, each band measured at the window's fast end when the search
    first asks for it. Every trial after the first sizes its step and length from the bands measured
    before it. Returns the band and the measured fast ends in the order of the trials."""
    import vco
    fast = {}

    def trial(band):
        if band not in fast:
            guess = period_guess(fast) if fast else None
            (_, _, freq), = vco.curves(header, netlist, folder / f"search_band{band:02d}", [band], [bench.FAST_END],
                                       vdd, environment, steps_per_cycle=steps_per_cycle, guess=guess)
            fast[band] = freq
        return fast[band]

    band, confirmed, _ = search(trial, target)
    if not confirmed:
        raise RingError(f"band {band} runs {fast[band] / 1e6:.0f} MHz at the window's fast end, under the search threshold")
    return band, fast


def grid_guess(fast_hz, target, grid, count):
    """Indices of count neighbouring grid points centred where a straight curve from fast_hz at the
    grid's fast end to SLOW_SHARE of it at the slow end crosses target."""
    share = min(max((1 - target / fast_hz) / (1 - SLOW_SHARE), 0.0), 1.0)
    first = min(max(round(share * (len(grid) - 1) - (count - 1) / 2), 0), len(grid) - count)
    return list(range(first, first + count))


def grid_extension(table, target, grid, measured, count=2):
    """Grid indices to add when the measured points do not straddle target: count more past the end
    that the target lies beyond; [] when they straddle it, None when the grid has no more there."""
    freqs = [freq for _, _, freq in sorted(table, key=lambda row: row[1])]
    if freqs[0] >= target >= freqs[-1]:
        return []
    if freqs[-1] > target:
        more = [index for index in range(max(measured) + 1, len(grid))][:count]
    else:
        more = [index for index in range(min(measured) - 1, -1, -1)][:count]
    return more or None


def local_curve(header, netlist, folder, vdd, band, fast_hz, target, grid_points, local_points, steps_per_cycle):
    """The band's curve at local_points neighbouring points of a grid of grid_points across the window,
    around its lock point as guessed from its fast-end frequency, extended along the grid until the
    points straddle target, with the window's ends (the fast end's from the search)."""
    import vco
    grid = bench.window(vdd, grid_points)
    chosen = grid_guess(fast_hz, target, grid, local_points)
    guess = vco.ends_guess([(band, grid[0], fast_hz), (band, grid[-1], SLOW_SHARE * fast_hz)])
    measured, table = set(), []
    for attempt in range(len(grid)):
        todo = [index for index in chosen if index not in measured]
        table += vco.curves(header, netlist, folder / f"curve{attempt}", [band], [grid[i] for i in todo], vdd,
                            steps_per_cycle=steps_per_cycle, guess=guess)
        measured |= set(todo)
        more = grid_extension(table, target, grid, measured)
        if more is None:
            break
        if more:
            chosen = more
            continue

        # the model's parameter file holds curves that span the window. The search has measured the
        # fast end already, at the same steps a period of the guessed period or more, and so far from
        # the lock point that the difference to the transistor run's step does not matter.
        if 0 not in measured:
            table.append((band, grid[0], fast_hz))
        ends = [index for index in (len(grid) - 1,) if index not in measured]
        if ends:
            table += vco.curves(header, netlist, folder / "curve_ends", [band], [grid[i] for i in ends], vdd,
                                steps_per_cycle=steps_per_cycle, guess=guess)
        return sorted(table, key=lambda row: row[1])
    raise RingError(f"band {band} does not reach {target / 1e6:.0f} MHz inside the control window")

