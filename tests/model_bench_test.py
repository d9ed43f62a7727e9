#!/usr/bin/env python3
"""Tests of the model bench's measurements and its area estimate."""
import pathlib
import sys
import tempfile

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402
import ring  # noqa: E402
import vco  # noqa: E402

CASES = ROOT / "tests" / "cases"


def fails(function, *args):
    try:
        function(*args)
    except (model.BenchError, ring.RingError):
        return True
    return False


def area():
    # 2 * (1 * 0.5 + 0.3 + 0.2) for the MOSFET, 2 * 5 for the resistor pair, 100 for the capacitor
    text = (CASES / "area_cell.spice").read_text()
    assert abs(model.active_area([text]) - 112.0) < 1e-9, model.active_area([text])
    assert abs(model.active_area([text, text]) - 224.0) < 1e-9
    for broken in ("xm1 a b 0 0 sg13_lv_nmos l=0.13u", "xm1 a b 0 0 sg13_lv_nmos w=1x l=1u",
                   "xr1 a b 0 rppd w=1u l=1..2u"):
        assert fails(model.active_area, [f".subckt s a b\n{broken}\n.ends\n"]), broken


def drawn():
    # a 10 x 20 um box and a 4 x 5 um cell placed twice, one rotated, out to x = 30 um: 30 x 20 um in all
    import klayout.db
    with tempfile.TemporaryDirectory() as folder:
        layout = klayout.db.Layout()
        layout.dbu = 0.001
        top, unit = layout.create_cell("top"), layout.create_cell("unit")
        layer = layout.layer(8, 0)
        top.shapes(layer).insert(klayout.db.DBox(0, 0, 10, 20))
        unit.shapes(layer).insert(klayout.db.DBox(0, 0, 4, 5))
        top.insert(klayout.db.DCellInstArray(unit.cell_index(), klayout.db.DTrans(klayout.db.DVector(20, 0))))
        top.insert(klayout.db.DCellInstArray(unit.cell_index(), klayout.db.DTrans(klayout.db.DTrans.R90, klayout.db.DVector(30, 10))))
        gds = pathlib.Path(folder) / "top.gds"
        layout.write(str(gds))
        assert abs(model.drawn_area(gds) - 600.0) < 1e-6, model.drawn_area(gds)

        garbled = pathlib.Path(folder) / "garbled.gds"
        garbled.write_text("not a layout\n")
        empty = klayout.db.Layout()
        empty.create_cell("top")
        empty.write(str(pathlib.Path(folder) / "empty.gds"))
        for path in (pathlib.Path(folder) / "missing.gds", garbled, pathlib.Path(folder) / "empty.gds"):
            assert fails(model.drawn_area, path), path


def time_constant():
    time = np.linspace(0, 200e-9, 2001)
    for tau in (12e-9, 24e-9):
        falling = 0.25 + 0.5 * np.exp(-np.clip(time - 5e-9, 0, None) / tau)
        rising = 0.45 - 0.2 * np.exp(-np.clip(time - 5e-9, 0, None) / tau)
        for wave, final in ((falling, 0.25), (rising, 0.45)):
            found = model.time_constant(time, wave, 5e-9, final)
            assert abs(found / tau - 1) < 0.01, (tau, found)
    assert fails(model.time_constant, time, np.full_like(time, 0.3), 5e-9, 0.3)
    assert fails(model.time_constant, time, 0.25 + 0.5 * np.exp(time / 50e-9), 5e-9, 0.25)


def settled():
    time = np.linspace(0, 10e-9, 101)
    assert abs(model.settled_level(time, np.full_like(time, 0.4), 0, 10e-9) - 0.4) < 1e-12
    assert fails(model.settled_level, time, 0.4 + time * 1e6, 0, 10e-9)


def pulse():
    time = np.linspace(0, 4e-9, 4001)
    wave = np.where((time > 1.5e-9) & (time < 1.8e-9), 1.2, 0.0)
    start, width = model.pulse_width(time, wave, 0.6, 1e-9)
    assert abs(width - 300e-12) < 2e-12 and abs(start - 1.5e-9) < 2e-12, (start, width)
    assert fails(model.pulse_width, time, np.where(time > 3e-9, 1.2, 0.0), 0.6, 1e-9)
    assert fails(model.pulse_width, time, np.zeros_like(time), 0.6, 1e-9)


def edges(period, trigger, delay, high=0.5):
    rises = np.arange(0, 40e-9, period)
    falls = rises + high * period
    moving = (falls if trigger == "fall" else rises)[25]
    return rises, falls, moving + delay


def divider_edge():
    for trigger, high_time in (("fall", 0.5e-9), ("rise", 0.0)):
        runs = [edges(period, trigger, 1.3e-9) for period in (1e-9, 1.25e-9)]
        edge, delay, before = model.trigger_delay(runs)
        assert edge == trigger and abs(delay - 1.3e-9) < 1e-15 and abs(before - high_time) < 1e-15, (edge, delay, before)
    # one period alone cannot tell the edges apart
    assert fails(model.trigger_delay, [edges(1e-9, "rise", 1.3e-9)] * 2)


def choosable():
    # 16 bands from 2.0 GHz, each 8% slower: for N = 10 to 20 the search leaves bands 7 to 15
    table = [(band, 0.25, 2.0e9 / 1.08 ** band) for band in range(16)]
    want = set()
    for n in range(10, 21, 2):
        chosen = max(band for band in range(16) if 2.0e9 / 1.08 ** band >= 37 / 32 * n * 50e6)
        want |= {chosen - 1, chosen, min(15, chosen + 1)}
    assert model.choosable_bands(table) == sorted(want), model.choosable_bands(table)
    assert model.choosable_bands(list(reversed(table))) == sorted(want)
    assert min(want) == 6 and max(want) == 15
    # a ring too slow for every N gives no band
    assert fails(model.choosable_bands, [(band, 0.25, 0.4e9) for band in range(16)])


def curve_table(bands, bend, vctls=(0.25, 0.375, 0.5, 0.625, 0.75)):
    """Bands whose frequency is 2 GHz / (1 + 0.2 band) times a shape with bend(band) of curvature."""
    table = []
    for band in bands:
        for vctl in vctls:
            x = (vctl - 0.25) / 0.5
            table.append((band, vctl, 2e9 / (1 + 0.2 * band) * (1 - 0.55 * x - bend(band) * x * (1 - x))))
    return table


def shape_transfer():
    # a shape whose curvature runs linearly in the band code comes back exactly between two measured bands
    full = curve_table(range(2, 11), lambda band: 0.02 * band)
    truth = {(band, vctl): freq for band, vctl, freq in full}
    references = model.reference_bands([2, 3, 4, 5, 6, 7, 8, 9, 10])
    assert references == [2, 6, 10], references
    measured = [(b, v, f) for b, v, f in full if b in references or v in (0.25, 0.75)]
    for order in (measured, measured[::-1]):
        for band in (3, 5, 9):
            for _, vctl, freq in model.transferred(order, band, references):
                assert abs(freq / truth[(band, vctl)] - 1) < 1e-12, (band, vctl)
        assert model.shape_error(order, references) < 1e-12
    # the middle band bent 1% more than its neighbours: the check sees it, near the size of the bend
    bent = [(b, v, f * (1 - 0.01 * ((v - 0.25) / 0.5) * (1 - (v - 0.25) / 0.5) * 4) if b == 6 else f)
            for b, v, f in measured]
    miss = model.shape_error(bent, references)
    assert 0.005 < miss < 0.02, miss
    assert model.shape_error(measured, [2, 10]) is None
    # a band outside the measured ones, or measured bands without inner points, fail
    assert fails(model.transferred, measured, 12, references)
    assert fails(model.transferred, [row for row in measured if row[0] != 6 or row[1] in (0.25, 0.75)], 5, references)


def predicted_ends():
    # periods linear in the band code come back exactly, and each slow end takes the nearest band's ratio
    def fast(band):
        return 2e9 / (1 + 0.1 * band)
    ratio = {0: 0.4, **{band: 0.5 for band in range(6, 16)}}
    table = [(band, 0.25, fast(band)) for band in [0, *range(5, 16)]]
    table += [(band, 0.75, fast(band) * share) for band, share in ratio.items()]
    for order in (table, table[::-1]):
        ends, predicted = model.predicted_ends(order, 0.25, 0.75)
        assert len(ends) == 32 and len(predicted) == 9, (len(ends), len(predicted))
        found = {(band, vctl): freq for band, vctl, freq in ends}
        for band in range(16):
            assert abs(found[(band, 0.25)] / fast(band) - 1) < 1e-12, band
            share = 0.4 if band <= 3 else 0.5
            assert abs(found[(band, 0.75)] / (fast(band) * share) - 1) < 1e-12, band
        assert {(band, vctl) for band, vctl, _ in predicted} == {*((b, 0.25) for b in range(1, 5)),
                                                                  *((b, 0.75) for b in range(1, 6))}
    # the outer bands' fast ends bracket every prediction, and a slow end needs a band measured at both
    assert fails(model.predicted_ends, [row for row in table if row[:2] != (15, 0.25)], 0.25, 0.75)
    assert fails(model.predicted_ends, [row for row in table if row[:2] != (0, 0.25)], 0.25, 0.75)
    assert fails(model.predicted_ends, [row for row in table if row[1] == 0.25], 0.25, 0.75)


def ends_choice():
    # a ring whose period bends in the band code, so the pilots' guess misplaces the choosable bands
    # and the choice has to widen; every choosable band ends up measured at both ends
    def freq(band, vctl):
        return 2e9 / (1 + 0.05 * band + 0.03 * band ** 2) * (1 - 0.6 * (vctl - 0.25) / 0.56)
    truth = [(band, vctl, freq(band, vctl)) for band in range(16) for vctl in (0.25, 0.81)]
    calls = []

    def curves(header, netlist, folder, bands, levels, vdd, environment, details, guess=None):
        calls.append((list(bands), list(levels), guess))
        for band in bands:
            details[band] = {"settle": 1e-4, "fast_hz": freq(band, 0.25), "scale": 1, "cpu_s": 1.0}
        return [(band, vctl, freq(band, vctl)) for band in bands for vctl in levels]
    saved = vco.curves, vco.write_settling
    vco.curves, vco.write_settling = curves, lambda path, details: None
    try:
        details = {}
        ends, predicted = model.measure_ends("h", "c", pathlib.Path("unused"), 1.26, None, details)
    finally:
        vco.curves, vco.write_settling = saved
    chosen = model.choosable_bands(truth)
    assert model.choosable_bands(ends) == chosen and ring.table_search(ends, 1e9) == ring.table_search(truth, 1e9)
    measured = {(band, vctl) for bands, levels, _ in calls for band in bands for vctl in levels}
    assert len(measured) == sum(len(bands) * len(levels) for bands, levels, _ in calls), "an end measured twice"
    assert all((band, vctl) in measured for band in chosen for vctl in (0.25, 0.81)), sorted(measured)
    assert {(0, 0.25), (0, 0.81), (15, 0.25)} <= measured
    assert not measured & {(band, vctl) for band, vctl, _ in predicted}
    assert len(measured) + len(predicted) == 32 and len(predicted) > 0
    assert calls[0][2] is None and calls[1][2] is None and all(guess for _, _, guess in calls[2:])
    assert len(calls) == 6, [bands for bands, _, _ in calls]
    assert len(details) == len(calls[0][0]) + sum(len(bands) for bands, _, _ in calls[1:])


def ends_with_cross():
    # bands that only a search at the other temperature leaves are measured at both ends as well
    def freq(band, vctl):
        return 2e9 / (1 + 0.1 * band) * (1 - 0.6 * (vctl - 0.25) / 0.56)
    calls = []

    def curves(header, netlist, folder, bands, levels, vdd, environment, details, guess=None):
        calls.append((pathlib.Path(folder).name, list(bands), list(levels)))
        for band in bands:
            details[band] = {"settle": 1e-4, "fast_hz": freq(band, 0.25), "scale": 1, "cpu_s": 1.0}
        return [(band, vctl, freq(band, vctl)) for band in bands for vctl in levels]
    seen = []
    saved = vco.curves, vco.write_settling
    vco.curves, vco.write_settling = curves, lambda path, details: None
    try:
        ends, predicted = model.measure_ends("h", "c", pathlib.Path("unused"), 1.26, None, {},
                                             lambda table: seen.append(len(table)) or {1, 2})
    finally:
        vco.curves, vco.write_settling = saved
    assert seen == [32], seen
    labels = [label for label, _, _ in calls]
    assert "cross_fast" in labels and labels.index("cross_fast") < labels.index("slow"), labels
    slow = next(bands for label, bands, _ in calls if label == "slow")
    assert {1, 2} <= set(slow), slow
    assert not {(band, vctl) for band in (1, 2) for vctl in (0.25, 0.81)} & {(b, v) for b, v, _ in predicted}


def readers():
    assert fails(model.read_table, CASES / "model_bench_missing.txt", ("time",))
    assert fails(model.read_table, CASES / "vco_garbled.txt", ("time", "v(ck)"))
    assert fails(model.read_table, CASES / "empty.txt", ("time",))
    assert fails(model.read_table, CASES / "clock.txt", ("time", "v(ck)"))
    log = "r1 = 3.0e4\nc1 = 4e-11\n"
    assert model.printed(log, ("r1", "c1")) == {"r1": 3.0e4, "c1": 4e-11}
    assert fails(model.printed, log, ("r1", "c2"))
    assert fails(model.printed, log + "r1 = 3.1e4\n", ("r1",))
    assert fails(model.printed, "r1 = 3.0x4\n", ("r1",))


def parameter_file():
    # every record of the model's format, and the slower pre-charge approach whichever it is
    curves = [(band, vctl, 2e9 / (1 + 0.1 * band) * (1 - vctl)) for band in range(16) for vctl in (0.25, 0.5, 0.75)]
    level = np.array([0.25, 0.5, 0.75])
    pump = (level, np.full(3, 3.6e-6), np.full(3, 3.5e-6), np.array([1e-11, 0.0, -1e-11]))
    divider = {modulus: ("fall", 5e-10 + 1e-11 * modulus, 5e-10) for modulus in range(5, 11)}
    sites = [(2, 0.41, "bw_max, band 2", ["ring_lag 3e-09"]), (3, 0.37, "jitter, band 3", ["noise r1 series 1000 1e-16"])]
    for taus in ({"pre": 1e-8, "mid": 2e-8}, {"pre": 2e-8, "mid": 1e-8}):
        text = model.parameter_lines("typ", 1.2, 25, curves, pump, (3.2e-10, 3.4e-10), divider,
                                     {"r1": 3e4, "c1": 4e-11, "c2": 4e-13}, (0.25, 0.5, taus), sites,
                                     cross={-40: {8: 1.1e9, 4: 1.4e9}})
        records = {}
        for line in text.splitlines():
            words = line.split("#")[0].split()
            if words:
                records.setdefault(words[0], []).append(words[1:])
        assert records["precharge_tau"] == [["2.000000e-08"]], records["precharge_tau"]
        assert records["pfd_reset"] == [["3.300000e-10"]]
        assert records["divider_delay"][0] == ["5", "1.050000e-09"] and records["divider_delay"][-1] == ["10", "1.100000e-09"]
        assert len(records["divider_delay"]) == 6
        assert len(records["curve"]) == 48 and len(records["pump"]) == 3 and len(records["leak"]) == 3
        assert records["window"] == [["0.25", "0.75"]] and records["noise"] == [["r1", "series", "1000", "1e-16"]]
        assert records["point"] == [["2", "0.410000"], ["3", "0.370000"]]
        assert records["cross"] == [["-40", "4", "1.400000e+09"], ["-40", "8", "1.100000e+09"]]
        # each site's records follow its own point line
        body = text.split("point 3 ")[1]
        assert "noise r1" in body and "ring_lag" not in body
        for name in ("corner", "vdd", "temp", "fref", "r1", "c1", "c2", "precharge_fast", "precharge_mid"):
            assert len(records[name]) == 1, name


def divider_edge_n(period, trigger, delay, count):
    rises = np.arange(0, count * period, period)
    falls = rises + 0.5 * period
    moving = (falls if trigger == "fall" else rises)[count - 5]
    return rises, falls, moving + delay


def divider_moduli():
    # fb follows a falling ck edge by 1.2 ns at M = 10 and by 0.1 ns more a modulus below it
    for trigger in ("fall", "rise"):
        runs = {10: [divider_edge_n(period, trigger, 1.2e-9, 40) for period in (1e-9, 1.25e-9)]}
        for modulus in range(5, 10):
            runs[modulus] = [divider_edge_n(1 / (2 * modulus * 50e6), trigger, 1.2e-9 + 0.1e-9 * (10 - modulus), 40)]
        for order in (runs, dict(reversed(list(runs.items())))):
            found = model.divider_delays(order)
            assert sorted(found) == list(range(5, 11))
            for modulus, (edge, delay, high) in found.items():
                period = 1 / (2 * modulus * 50e6)
                assert edge == trigger and abs(delay - (1.2e-9 + 0.1e-9 * (10 - modulus))) < 1e-15, (modulus, delay)
                assert abs(high - (0.5 * period if trigger == "fall" else 0)) < 1e-15, (modulus, high)
    # a modulus whose delay moved by over a quarter period of its ck cannot be told from its neighbour
    runs[7] = [divider_edge_n(1 / (14 * 50e6), "rise", 1.2e-9 + 0.6e-9, 40)]
    assert fails(model.divider_delays, runs)


def header_copy():
    folder = pathlib.Path(tempfile.mkdtemp())
    original = folder / "corner" / "header.spice"
    original.parent.mkdir()
    original.write_text("* slow\n.lib models/cornerMOSlv.lib mos_ss\n.lib /abs/cornerRES.lib res_wcs\n.temp 125\n"
                        ".param vdd=1.14\n")
    copy = model.header_at(original, -40, folder / "cold")
    text = copy.read_text()
    assert ".temp -40\n" in text and ".temp 125" not in text, text
    assert f".lib {(original.parent / 'models' / 'cornerMOSlv.lib').resolve()} mos_ss" in text, text
    assert ".lib /abs/cornerRES.lib res_wcs" in text and ".param vdd=1.14" in text
    for broken in ("* none\n", ".temp 125\n.temp 27\n", ".temp 125\n.option temp=27\n"):
        original.write_text(broken)
        assert fails(model.header_at, original, -40, folder / "cold"), broken


def linear_fast(band):
    return 1600e6 - 60e6 * band


def cross_search():
    own = {band: linear_fast(band) for band in range(16)}
    # every band measured 8% slower at the other end: bands 6 and 5 at N 20, and nothing more to measure
    slower = {band: 0.92 * freq for band, freq in own.items()}
    need, left = model.cross_plan(slower, own)
    assert need == [], need
    assert {6, 5} <= left
    want = set()
    for n in range(10, 21, 2):
        for margin in (4, 5, 6):
            want.add(max(band for band in range(16) if 32 * slower[band] / (n * 50e6) >= 32 + margin))
    assert left == want, (left, want)
    # nothing measured yet: the searches on the own ends visit band 8 first
    need, _ = model.cross_plan({}, own)
    assert 8 in need and all(band in own for band in need)
    # the bench's rounds on a ring 8% slower measure every band the searches visit, and each once
    calls = []

    def curves(header, netlist, folder, bands, levels, vdd, environment, details, steps_per_cycle=None, guess=None,
               plan=None):
        calls.append(list(bands))
        assert levels == [0.25] and plan is vco.BENCH_PLAN and steps_per_cycle == vco.BENCH_STEPS_PER_CYCLE
        for band in bands:
            assert abs(guess(band, 0.25) / slower[band] - 1) < 0.1, band
            details[band] = {"settle": 1e-3, "fast_hz": slower[band], "scale": 1, "cpu_s": 1.0}
        return [(band, 0.25, slower[band]) for band in bands]
    saved = vco.curves, vco.write_settling, model.header_at
    vco.curves, vco.write_settling = curves, lambda path, details: None
    model.header_at = lambda header, temp, folder: "shifted"
    try:
        known, found = model.cross_fast_ends("h", "c", pathlib.Path("unused"), 1.2, -40, own, None, {})
    finally:
        vco.curves, vco.write_settling, model.header_at = saved
    assert found == want, found
    measured = [band for call in calls for band in call]
    assert len(measured) == len(set(measured)) and set(measured) == set(known), calls
    for n in range(10, 21, 2):
        for margin in (4, 5, 6):
            assert set(ring.search(lambda band: known[band], n * 50e6, margin)[2]) <= set(known)


def listed_points():
    text = ("point own 20 1 0.486700 -1.555e+09 1.984e+06 5.37e-01 nan\n"
            "point -40 14 4 0.515000 -1.2e+09 2.09e+06 5.0e-01 nan\n"
            "# lost lock: N 12\n"
            "point own 20 2 0.366600 -1.24e+09 1.53e+06 6.38e-01 nan\n")
    points = model.parse_points(text)
    assert [item["origin"] for item in points] == ["own", "-40", "own"] and points[1]["n"] == 14
    for order in (points, points[::-1]):
        rows = model.deciding_points(order)
        assert rows["bw_max"]["band"] == 4 and rows["bw_min"]["band"] == 2 and rows["peaking"]["band"] == 2
        assert rows["jitter"] is rows["bw_min"]
    noisy = [dict(item, jitter=value) for item, value in zip(points, (12e-12, 14e-12, 13e-12))]
    for order in (noisy, noisy[::-1]):
        assert model.deciding_points(order)["jitter"]["band"] == 4
    assert fails(model.deciding_points, [dict(noisy[0], jitter=float("nan")), *noisy[1:]])
    for broken in ("point own 20 1 0.48\n", "point own 20 1 0.48 x 1 1 nan\n", "pointer own 20 1 0.4 1 1 1 1\n",
                   "point own 20 1 0.48 -1 inf 1 nan\n", ""):
        assert fails(model.parse_points, broken), broken
    rows = model.deciding_points(points)
    kinds = {"bw_max": ("delays",), "bw_min": ("delays",), "peaking": ("delays",), "jitter": ("delays", "noise")}
    missing = model.missing_records(rows, {(2, 0.3666): {"delays": 1}}, kinds)
    assert missing == [(4, 0.515, "delays"), (2, 0.3666, "noise")], missing
    assert model.missing_records(rows, {(2, 0.3666): {"delays": 1, "noise": 1}, (4, 0.515): {"delays": 1}}, kinds) == []
    # a record within SITE_SPAN of the point's vctl serves it from another band, and no further
    span = model.SITE_SPAN
    near = {(2, 0.3666): {"delays": 1}, (5, 0.515 - 0.9 * span): {"delays": 1}, (7, 0.3666 + 0.9 * span): {"noise": 1}}
    assert model.missing_records(rows, near, kinds) == []
    far = {(2, 0.3666): {"delays": 1}, (5, 0.515 - 1.1 * span): {"delays": 1}, (7, 0.3666 + 1.1 * span): {"noise": 1}}
    assert model.missing_records(rows, far, kinds) == [(4, 0.515, "delays"), (2, 0.3666, "noise")]


def main():
    tests = [area, drawn, time_constant, settled, pulse, divider_edge, divider_moduli, choosable, shape_transfer, predicted_ends,
             ends_choice, ends_with_cross, readers, parameter_file, header_copy, cross_search, listed_points]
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
