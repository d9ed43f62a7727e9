#!/usr/bin/env python3
"""Tests of the filter check's substitution and its reading of the model's figures."""
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model_filter  # noqa: E402

FILE = """corner typ
vdd 1.2
curve 0 0.25 2e9
r1 3.000000e+04
c1 4.000000e-11
# c2 is the filter's own C2 (0.400 pF) and every other load on vctl
c2 6.000000e-13
precharge_fast 0.25
"""
ROWS = {"bandwidth_low": {"figure": "model.bw_min_mhz", "min": 0.5},
        "bandwidth_high": {"figure": "model.bw_max_mhz", "max": 2.0},
        "peaking": {"figure": "model.peaking_db", "max": 1.5}}


def fails(function, *args):
    try:
        function(*args)
    except model_filter.CheckError:
        return True
    return False


def values(text):
    return {line.split()[0]: float(line.split()[1]) for line in text.splitlines()
            if line.split()[:1] in (["r1"], ["c1"], ["c2"])}


def substitution():
    # r1 doubled, c1 unchanged, the filter's own C2 0.1 pF larger: c2 moves by 0.1 pF, not to 0.5 pF
    out = model_filter.substituted(FILE, {"r1": 6e4, "c1": 4e-11, "c2": 5e-13})
    found = values(out)
    assert abs(found["r1"] - 6e4) < 1, found
    assert abs(found["c1"] - 4e-11) < 1e-16, found
    assert abs(found["c2"] - 7e-13) < 1e-17, found
    assert "(0.500 pF)" in out and "curve 0 0.25 2e9" in out and "precharge_fast 0.25" in out
    # a smaller C2 moves it down
    assert abs(values(model_filter.substituted(FILE, {"r1": 3e4, "c1": 4e-11, "c2": 3e-13}))["c2"] - 5e-13) < 1e-17


def broken_files():
    measured = {"r1": 3e4, "c1": 4e-11, "c2": 4e-13}
    no_note = "\n".join(line for line in FILE.splitlines() if not line.startswith("#"))
    assert fails(model_filter.substituted, no_note, measured)
    assert fails(model_filter.substituted, FILE.replace("r1 3.000000e+04\n", ""), measured)
    assert fails(model_filter.substituted, FILE + "r1 1e3\n", measured)
    assert fails(model_filter.substituted, FILE.replace("c1 4.000000e-11", "c1 4.0e-11x"), measured)
    assert fails(model_filter.substituted, FILE, {"r1": 3e4, "c1": 4e-11, "c2": -3e-13})


def misses():
    good = {"bw_min_mhz": 1.4, "bw_max_mhz": 1.7, "peaking_db": 0.8}
    assert model_filter.misses(good, ROWS) == []
    high = dict(good, bw_max_mhz=3.7)
    assert model_filter.misses(high, ROWS) == ["bandwidth_high missed: bw_max_mhz 3.7 over 2"]
    low = dict(good, bw_min_mhz=0.4)
    assert model_filter.misses(low, ROWS) == ["bandwidth_low missed: bw_min_mhz 0.4 under 0.5"]
    both = dict(good, bw_min_mhz=0.3, peaking_db=2.0)
    assert len(model_filter.misses(both, ROWS)) == 2
    # a limit exactly met is no miss
    assert model_filter.misses(dict(good, bw_max_mhz=2.0), ROWS) == []
    missing = dict(good)
    del missing["peaking_db"]
    assert fails(model_filter.misses, missing, ROWS)


def figures():
    text = "# model figures\nbw_min_mhz = 1.402\nbw_max_mhz = 1.698\n# bw_max_mhz at band 5\npeaking_db = 0.7774\n"
    assert model_filter.figures(text, ROWS) == {"bw_min_mhz": 1.402, "bw_max_mhz": 1.698, "peaking_db": 0.7774}
    for broken in (text.replace("peaking_db = 0.7774\n", ""), text + "bw_max_mhz = 1.7\n", text.replace("1.698", "nan")):
        try:
            model_filter.figures(broken, ROWS)
        except model_filter.model.BenchError:
            continue
        raise AssertionError(broken)


def locked_rows():
    rows = model_filter.limits()
    assert rows["bandwidth_high"]["figure"] == "model.bw_max_mhz" and "max" in rows["bandwidth_high"]
    assert rows["bandwidth_low"]["figure"] == "model.bw_min_mhz" and "min" in rows["bandwidth_low"]


if __name__ == "__main__":
    tests = [substitution, broken_files, misses, figures, locked_rows]
    for test in tests:
        test()
    print(f"model_filter_test: {len(tests)} passed")
