#!/usr/bin/env python3
"""Tests of the extraction ratio's table."""
import math
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import extraction_ratio  # noqa: E402


def known_ratio():
    # an extraction at half the schematic's frequency gives 0.5, not 2
    schematic = {("typ", 0, 0.25): 2000e6, ("typ", 15, 0.75): 220e6}
    extracted = {("typ", 0, 0.25): 1000e6, ("typ", 15, 0.75): 176e6}
    rows = extraction_ratio.ratio_table(schematic, extracted)
    assert [row[:3] for row in rows] == [("typ", 0, 0.25), ("typ", 15, 0.75)], rows
    assert abs(rows[0][5] - 0.5) < 1e-12 and abs(rows[1][5] - 0.8) < 1e-12, rows


def corner_order():
    # corners come out typ, slow, fast whatever order the points arrive in
    keys = [("fast", 0, 0.25), ("typ", 0, 0.25), ("slow", 0, 0.25)]
    for order in (keys, keys[::-1]):
        schematic = {key: 1e9 for key in order}
        extracted = {key: 0.6e9 for key in order}
        corners = [row[0] for row in extraction_ratio.ratio_table(schematic, extracted)]
        assert corners == ["typ", "slow", "fast"], corners


def refused(schematic, extracted, why):
    try:
        extraction_ratio.ratio_table(schematic, extracted)
    except ValueError:
        return
    raise AssertionError(f"{why} passed")


def bad_inputs():
    point = ("typ", 0, 0.25)
    refused({point: 1e9}, {}, "a point missing from the extraction")
    refused({}, {point: 1e9}, "a point missing from the schematic")
    refused({}, {}, "an empty table")
    refused({point: 1e9}, {point: math.nan}, "a frequency that is not a number")
    refused({point: 0.0}, {point: 1e9}, "a zero frequency")
    refused({point: 1e9}, {point: "1e9"}, "a frequency given as text")


def markdown():
    text = extraction_ratio.markdown([("slow", 8, 0.69, 500e6, 300e6, 0.6)])
    assert "| slow | 8 | 0.69 | 500.0 | 300.0 | 0.600 |" in text, text


def main():
    failed = 0
    tests = [known_ratio, corner_order, bad_inputs, markdown]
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
