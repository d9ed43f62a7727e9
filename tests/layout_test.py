#!/usr/bin/env python3
"""Tests of the ring drawing's reach from a lower-row device to its substrate taps (layout/vco.py)."""
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "layout"))
import vco  # noqa: E402


def close(value, expected):
    return abs(value - expected) < 1e-9


def wide_device():
    # taps at 0 and 50 (actives 0.4-1.4 and 50.4-51.4), device 2-47 and 11 deep: the middle between the
    # taps, 25.9, is 24.5 from either and 10 below the tap's 1 um
    reach = vco.tie_reach(0.0, 50.0, 2.0, 45.0, 11.0)
    assert close(reach, math.hypot(24.5, 10.0)), reach
    assert reach > vco.TIE_REACH


def near_one_side():
    # device 2-10 between taps at 0 and 30: the far end, 10, is 8.6 from the left active and 20.4 from the
    # right; a shallow device adds nothing below the taps' 1 um
    assert close(vco.tie_reach(0.0, 30.0, 2.0, 8.0, 0.5), 8.6)
    # its mirror image, 22-30 with only a right tap, and the same device with only a left one
    assert close(vco.tie_reach(None, 30.0, 22.0, 8.0, 0.5), 8.4)
    assert close(vco.tie_reach(0.0, None, 2.0, 8.0, 0.5), 8.6)


def no_tap_or_garbled():
    assert vco.tie_reach(None, None, 2.0, 8.0, 3.0) == math.inf
    for width, depth in ((-1.0, 3.0), (8.0, -3.0)):
        try:
            vco.tie_reach(0.0, 30.0, 2.0, width, depth)
        except ValueError:
            continue
        raise AssertionError(f"width {width} and depth {depth} were taken")


if __name__ == "__main__":
    for test in (wide_device, near_one_side, no_tap_or_garbled):
        test()
    print("layout_test: 3 passed")
