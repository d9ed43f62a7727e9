#!/usr/bin/env python3
"""Tests of the noise bench's conversions and readers."""
import math
import pathlib
import sys
import tempfile

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import noise  # noqa: E402

CASES = ROOT / "tests" / "cases"
PERIOD = 1e-9
CHARGE = 1e-15


def fails(function, *args):
    try:
        function(*args)
    except noise.NoiseError:
        return True
    return False


def kicked_clock(kicks, delays, cycles=200, step=5e-12):
    """A sine clock of PERIOD whose phase steps by -2 pi delay/PERIOD at each kick time."""
    time = np.arange(0, cycles * PERIOD, step)
    lag = np.zeros_like(time)
    for kick, delay in zip(kicks, delays):
        lag += np.where(time >= kick, delay, 0.0)
    return time, 0.6 + 0.6 * np.sin(2 * np.pi * (time - lag) / PERIOD)


def isf_known():
    # delays of a known ISF, positive in the first half cycle and negative in the second
    phases = (np.arange(24) + 0.3) / 24
    kicks = [10 * PERIOD + index * noise.KICK_SPACING * PERIOD + phase * PERIOD for index, phase in enumerate(phases)]
    delays = 2e-12 * np.sin(2 * np.pi * phases) + 0.5e-12
    time, clock = kicked_clock(kicks, delays)
    edges = noise.crossings(time, clock, 0.6)
    found_phases, sensitivity, period = noise.kick_sensitivity(edges, np.array(kicks), CHARGE, PERIOD)
    expected = -2 * math.pi * delays / PERIOD / CHARGE
    # phases count from the rising crossing of the clock as delayed by the kicks before
    lagged = (phases - np.concatenate([[0], np.cumsum(delays)[:-1]]) / PERIOD) % 1
    assert np.allclose(found_phases, lagged, atol=1e-3), found_phases - lagged
    assert np.allclose(sensitivity, expected, rtol=0.01, atol=0.01 * np.max(abs(expected))), sensitivity / expected
    assert abs(period / PERIOD - 1) < 1e-6
    # a kick that delays the edges gives a negative sensitivity
    assert sensitivity[np.argmax(delays)] < 0 and sensitivity[np.argmin(delays)] > 0


def isf_missing_edges():
    time, clock = kicked_clock([], [], cycles=20)
    edges = noise.crossings(time, clock, 0.6)
    assert fails(noise.kick_sensitivity, edges, np.array([30 * PERIOD]), CHARGE, PERIOD)
    assert fails(noise.on_grid, np.array([0.1, 0.2, 0.3]), np.ones(3), np.arange(24) / 24)


def white_to_frequency():
    # a constant sensitivity s: delta f = s i / (2 pi), so S_f = s^2 S_i / (2 pi)^2
    grid = 24
    white = {"xm1": np.full(grid, 2e-24)}
    flicker = {"xm1": np.zeros((grid, 2))}
    psd = noise.ring_frequency_psd({"xm1": np.full(grid, 3e11)}, white, flicker)
    assert np.allclose(psd, 3e11 ** 2 * 2e-24 / (2 * math.pi) ** 2, rtol=1e-12)

    # a sine sensitivity keeps half its power for white noise, and cancels steady slow noise
    sine = 3e11 * np.sin(2 * np.pi * np.arange(grid) / grid)
    flicker = {"xm1": np.tile([1e-20, 1e-22], (grid, 1))}
    psd = noise.ring_frequency_psd({"xm1": sine}, white, flicker)
    assert np.allclose(psd, 0.5 * 3e11 ** 2 * 2e-24 / (2 * math.pi) ** 2, rtol=1e-9)


def flicker_to_frequency():
    # a device conducting for the first half cycle, where the sensitivity is s: its slow noise
    # counts as (s/2)^2, and two such devices add
    grid = 24
    weight = np.full(grid, 2e11)
    slow = np.array([[4e-20, 4e-22] if index < grid // 2 else [0, 0] for index in range(grid)])
    psd = noise.ring_frequency_psd({"xm1": weight}, {"xm1": np.zeros(grid)}, {"xm1": slow})
    expected = (2e11 / 2) ** 2 * np.array([4e-20, 4e-22]) / (2 * math.pi) ** 2
    assert np.allclose(psd, expected, rtol=1e-12)
    psd = noise.ring_frequency_psd({"xm1": weight, "xm2": -weight}, {"xm1": np.zeros(grid), "xm2": np.zeros(grid)},
                                   {"xm1": slow, "xm2": slow})
    assert np.allclose(psd, 2 * expected, rtol=1e-12)
    assert fails(noise.ring_frequency_psd, {"xm1": weight}, {"xm1": np.zeros(grid - 1)}, {"xm1": slow})
    assert fails(noise.ring_frequency_psd, {"xm1": weight}, {}, {})


def device_sensitivity():
    # a pull-up between vring and n2 takes its current out of vring; a pull-down does not
    text = (".subckt vco vdd vss vctl band3 band2 band1 band0 icore ck vring\n"
            "xmp0 n2 n1 vring vring sg13_lv_pmos w=6u l=0.13u\n"
            "xmn0 n2 n1 vss vss sg13_lv_nmos w=3u l=0.13u\n.ends vco\n")
    sensitivity = {"n1": np.full(4, 1.0), "n2": np.full(4, 5.0), "vring": np.full(4, 2.0)}
    weights = noise.device_weights(text, sensitivity, [("xvco.xmp0", "n2"), ("xvco.xmn0", "n2"), ("xvco.xmp0", "n1")])
    assert np.allclose(weights[("xvco.xmp0", "n2")], 3.0)
    assert np.allclose(weights[("xvco.xmn0", "n2")], 5.0)
    assert np.allclose(weights[("xvco.xmp0", "n1")], 1.0)


def pump_duty():
    white, flicker = np.array([1e-24, 1e-24]), np.array([1e-22, 1e-24])
    psd = noise.gated_current_psd(white, flicker, 0.02)
    assert np.allclose(psd, 0.02 * white + 0.0004 * flicker, rtol=1e-12)
    assert fails(noise.gated_current_psd, white, flicker, 0.0)
    assert fails(noise.gated_current_psd, white, flicker, 1.5)


def timing_fold():
    # flat output noise S up to 10 GHz, gain not limiting: base S plus the fold 2/fref of S over
    # fref/2 to 10 GHz, over the slew squared
    freq = np.logspace(3, 10, 71)
    output = np.full(freq.size, 1e-16)
    referred = np.full(freq.size, 1e-14)
    points = [1e4, 1e6]
    psd = noise.folded_timing_psd(freq, output, referred, 1.0, 1e10, points)
    expected = (1e-16 + 2 / noise.FREF * 1e-16 * (1e10 - noise.FREF / 2)) / 1e20
    assert np.allclose(psd, expected, rtol=1e-3), psd / expected

    # the edge's gain caps the static gain of the switching point
    capped = noise.folded_timing_psd(freq, output * 100, referred * 1e-4, 1e2, 1e10, points)
    assert np.allclose(capped, expected, rtol=1e-3)
    assert fails(noise.folded_timing_psd, freq[:5], output[:5], referred[:5], 1.0, 1e10, points)
    assert fails(noise.folded_timing_psd, freq, output, referred, 1.0, -1e10, points)


def raw_reader():
    names, data = noise.read_raw(CASES / "noise_raw.txt")
    freq, whole, flicker = noise.contributions(names, data)
    assert list(freq) == [1e3, 1e9]
    assert sorted(whole) == ["xa.xm1", "xb.xr1"]
    assert np.allclose(whole["xa.xm1"], [3e-20, 2e-24])
    assert np.allclose(flicker["xa.xm1"], [2.9e-20, 1e-26])
    assert np.allclose(flicker["xb.xr1"], [1e-21, 0])


def raw_reader_failures():
    assert fails(noise.read_raw, CASES / "no_such_file.raw")
    assert fails(noise.read_raw, CASES / "noise_raw_garbled.txt")
    assert fails(noise.read_raw, CASES / "empty.txt")
    # devices that do not add up to the total
    names, data = noise.read_raw(CASES / "noise_raw.txt")
    data = data.copy()
    data[:, names.index("onoise_spectrum")] *= 2
    assert fails(noise.contributions, names, data)


def table_reader():
    with tempfile.TemporaryDirectory() as folder:
        path = pathlib.Path(folder) / "ring.dat"
        path.write_text("time v(ck)\n0 0\n1e-12 0.5\n2e-12 1.0\n")
        table = noise.read_table(path, ["time", "v(ck)"])
        assert list(table["v(ck)"]) == [0, 0.5, 1.0]
        assert fails(noise.read_table, path, ["v(fb)"])
        path.write_text("time v(ck)\n0 0\n1e-12 x\n2e-12 1.0\n")
        assert fails(noise.read_table, path, ["time"])
        assert fails(noise.read_table, pathlib.Path(folder) / "none.dat", ["time"])


def operating_point():
    found = noise.node_voltages(CASES / "noise_op.txt")
    assert found == {"band0": 1.1999998987, "xvco.n1": 0.801138, "xvco.b00": 9.3139203806e-09}, found
    assert fails(noise.node_voltages, CASES / "garbled.txt")
    assert fails(noise.node_voltages, CASES / "empty.txt")
    assert fails(noise.node_voltages, CASES / "none.txt")
    with tempfile.TemporaryDirectory() as folder:
        path = pathlib.Path(folder) / "start.txt"
        path.write_text("xvco.n1 = 0.8x\n")
        assert fails(noise.node_voltages, path)
    # held nodes take no nodeset, every other node takes its voltage
    snapshot = {"n1": 0.8, "n2": 0.1, "n3": 0.7, "vring": 0.85}
    cells = "\n".join(path.read_text() for path in sorted((ROOT / "circuits").glob("*.spice")))
    text = "\n".join(noise.noise_points_deck(cells, "h.spice", "c.spice", 1.2, 3, 0.45, [snapshot],
                                              {"xvco.n1": 0.8, "vring": 0.85, "ck": 1.19, "xvco.b00": 1e-8}))
    assert ".nodeset v(ck)=1.19" in text and ".nodeset v(xvco.b00)=1e-08" in text, text
    assert ".nodeset v(xvco.n1)" not in text and ".nodeset v(vring)" not in text


def groups_by_node():
    # extraction-style labels: upper case, no schematic names, one device split in two
    text = """.subckt vco vdd vss vctl n1
X6 tn vctl tsrc vdd sg13_lv_pmos w=13u l=0.5u
X9 tsrc vctl tn vdd sg13_lv_pmos w=13u l=0.5u
X141 vdd tsrc vss rppd l=2u w=1u b=0
X3 n2 n1 vring vring sg13_lv_pmos w=6u l=0.13u
X7 vring icf fsrc vdd sg13_lv_pmos w=79.5u l=2u
.ends vco
"""
    labels = noise.devices(text, "vco")
    assert set(labels) == {"x6", "x9", "x141", "x3", "x7"}, labels
    whole = {"xvco.x6": 1.0, "xvco.x9": 2.0, "xvco.x141": 4.0, "xvco.x3": 8.0, "xvco.x7": 16.0, "xbias.xmo3": 32.0,
             "xpump.xmsrc": 64.0}
    groups = noise.grouped(labels, whole)
    assert groups == {"rs": 7.0, "ring": 8.0, "bias": 48.0, "other": 64.0}, groups
    # a vco with nothing on Rs's node is refused before any run
    with tempfile.TemporaryDirectory() as folder:
        cells = pathlib.Path(folder) / "cells.spice"
        cells.write_text(text.replace("tsrc", "tsource"))
        assert fails(noise.records, "h.spice", cells, pathlib.Path(folder) / "run", 1.2, 3, 0.45)


def main():
    tests = [isf_known, isf_missing_edges, white_to_frequency, flicker_to_frequency, device_sensitivity, pump_duty, timing_fold,
             raw_reader, raw_reader_failures, table_reader, operating_point, groups_by_node]
    failed = 0
    for test in tests:
        try:
            test()
        except Exception as error:
            failed += 1
            print(f"FAIL {test.__name__}: {type(error).__name__} {error}")
    print(f"{len(tests) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
