#!/usr/bin/env python3
"""Tests of the dcc bench's judgement of a run: frequency, settled duty and the saved nodes."""
import pathlib
import sys
import tempfile

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import dcc  # noqa: E402

VDD = 1.2
EDGE = 20e-12


def square(time, period, duty, delay=0.0):
    """A clock of the given duty with straight edges of EDGE, high first."""
    phase = np.mod(time - delay, period)
    high = duty * period
    rise = np.clip(phase / EDGE, 0, 1)
    fall = np.clip((phase - high) / EDGE, 0, 1)
    return VDD * (rise - fall)


def waves(folder, freq_hz, ck_duty, out_duty, periods, drift=0.0, name="waves.txt"):
    """Columns as the bench saves them; the output's duty moves by drift (%) over the run."""
    period = 1 / freq_hz
    time = np.linspace(0, periods * period, periods * 200 + 1)
    duty = out_duty / 100 + drift / 100 * time / time[-1]
    columns = {"ck": square(time, period, ck_duty / 100)}
    columns["clk_out"] = square(time, period, duty)
    for index, node in enumerate(dcc.SAVED[2:]):
        columns[node] = np.full_like(time, 0.1 * (index + 1))
    path = pathlib.Path(folder) / name
    with open(path, "w") as handle:
        handle.write(" time " + " ".join(f"v({node})" for node in dcc.SAVED) + "\n")
        for row in zip(time, *(columns[node] for node in dcc.SAVED)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path, periods * period


def expect_failure(action, *args):
    try:
        action(*args)
    except (dcc.BenchError, SystemExit):
        return
    raise AssertionError(f"{action.__name__} passed where it must fail")


def known_clock(folder):
    path, stop = waves(folder, 1e9, 44.0, 50.6, 60)
    freq, raw, duty, settled = dcc.judge(path, VDD, 1000, stop)
    assert abs(freq / 1e9 - 1) < 1e-3, freq
    assert abs(raw - 44.0) < 0.5, raw
    assert abs(duty - 50.6) < 0.5, duty
    assert abs(settled["xdcc.vc"] - 0.1) < 1e-6 and abs(settled["vring"] - 0.6) < 1e-6, settled


def swapped_duty(folder):
    # the raw and the corrected duty must not be confused
    path, stop = waves(folder, 1e9, 56.0, 49.4, 60)
    _, raw, duty, _ = dcc.judge(path, VDD, 1000, stop)
    assert raw > 55 and duty < 50, (raw, duty)


def off_target(folder):
    # half the target frequency and 5% off both fail; 2% off passes
    path, stop = waves(folder, 500e6, 50.0, 50.0, 60)
    expect_failure(dcc.judge, path, VDD, 1000, stop)
    path, stop = waves(folder, 950e6, 50.0, 50.0, 60)
    expect_failure(dcc.judge, path, VDD, 1000, stop)
    path, stop = waves(folder, 980e6, 50.0, 50.0, 60)
    dcc.judge(path, VDD, 1000, stop)


def unsettled(folder):
    # a duty still moving by 2% over the run moves by more than the settled bound between windows
    path, stop = waves(folder, 1e9, 50.0, 49.0, 60, drift=2.0)
    expect_failure(dcc.judge, path, VDD, 1000, stop)
    path, stop = waves(folder, 1e9, 50.0, 51.0, 60, drift=-2.0)
    expect_failure(dcc.judge, path, VDD, 1000, stop)


def missing_or_garbled(folder):
    expect_failure(dcc.judge, pathlib.Path(folder) / "absent.txt", VDD, 1000, 60e-9)
    garbled = pathlib.Path(folder) / "garbled.txt"
    garbled.write_text(" time v(ck)\n 0 0\n 1e-9 nonsense\n")
    expect_failure(dcc.judge, garbled, VDD, 1000, 1e-9)


def start_values(folder):
    # the short run opens the gate at the supply's levels and raises avg by the lead; the full run does neither
    start = dcc.START["fast"][1000]
    line = dcc.initial(1.26, 0.469, 1e-9, start)
    assert "v(xclkgate.q2)=1.2600" in line and "v(xclkgate.e1)=0.0000" in line, line
    assert f"v(xdcc.avg)={start['xdcc.avg'] * (1 + dcc.SENSE_LEAD[1000]):.4f}" in line, line
    assert f"v(xdcc.vc)={start['xdcc.vc']:.4f}" in line, line
    full = dcc.initial(1.26, 0.469, 1e-9, None)
    assert "xclkgate" not in full and "xdcc" not in full, full


def high_pulses(time, pulses):
    """clk_out from (start, width, low, high) pulses with straight edges of EDGE, levels as shares of VDD."""
    value = np.zeros_like(time)
    for start, width, low, high in pulses:
        rise = np.clip((time - start) / EDGE, 0, 1)
        fall = np.clip((time - start - width) / EDGE, 0, 1)
        value += (high - low) * (rise - fall)
    return VDD * value


def opening_waves(folder, changes=None, extra=(), periods=60, freq_hz=1e9):
    """clk_out of 50% at 1 GHz whose pulse in period k is changes[k] ns wide (none where it is None), with the
    extra (start, width, low, high) pulses added, and ck at freq_hz."""
    changes = changes or {}
    time = np.linspace(0, periods * 1e-9, periods * 200 + 1)
    pulses = [(k * 1e-9, changes.get(k, 0.5) * 1e-9, 0, 1) for k in range(periods) if changes.get(k, 0.5) is not None]
    columns = {node: np.full_like(time, 0.5) for node in dcc.SAVED}
    columns["ck"] = square(time, 1 / freq_hz, 0.5)
    columns["clk_out"] = high_pulses(time, pulses + list(extra))
    path = pathlib.Path(folder) / "open.txt"
    with open(path, "w") as handle:
        handle.write(" time " + " ".join(f"v({node})" for node in dcc.SAVED) + "\n")
        for row in zip(time, *(columns[node] for node in dcc.SAVED)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path, periods * 1e-9


OPENED = 20e-9


def opening_known(folder):
    # a short high pulse before the opening is not judged; a 67% pulse after it leaves a 33% low
    path, stop = opening_waves(folder, {5: 0.2, 30: 0.67})
    shortest, count = dcc.judge_opening(path, VDD, 1000, OPENED, stop)
    assert abs(shortest - 33.0) < 0.3, shortest
    assert 38 <= count <= 41, count


def opening_worst_in_both_orders(folder):
    # a 35% low and a 30% high, in either order, give 30%
    for changes in ({30: 0.65, 40: 0.30}, {30: 0.30, 40: 0.65}):
        path, stop = opening_waves(folder, changes)
        shortest, _ = dcc.judge_opening(path, VDD, 1000, OPENED, stop)
        assert abs(shortest - 30.0) < 0.3, (changes, shortest)


def opening_runts(folder):
    # a high runt to 40% of the supply in place of a pulse is seen at 10%: 0.2 ns and half an edge wide
    path, stop = opening_waves(folder, {35: None}, [(35e-9, 0.2e-9, 0, 0.4)])
    shortest, _ = dcc.judge_opening(path, VDD, 1000, OPENED, stop)
    assert abs(shortest - 21.0) < 0.3, shortest
    # a 0.1 ns dip to 70% of the supply in a high phase is seen at 90%: 0.1 ns and a third of an edge wide
    path, stop = opening_waves(folder, {}, [(36.1e-9, 0.1e-9, 0, -0.3)])
    shortest, _ = dcc.judge_opening(path, VDD, 1000, OPENED, stop)
    assert abs(shortest - 10.67) < 0.3, shortest


def opening_bad_inputs(folder):
    # ck at half the target, a missing or garbled file, and no whole low pulse after the opening all fail
    path, stop = opening_waves(folder, {}, freq_hz=500e6)
    expect_failure(dcc.judge_opening, path, VDD, 1000, OPENED, stop)
    expect_failure(dcc.judge_opening, pathlib.Path(folder) / "absent.txt", VDD, 1000, OPENED, 60e-9)
    garbled = pathlib.Path(folder) / "garbled.txt"
    garbled.write_text(" time v(ck) v(clk_out)\n 0 0 0\n 1e-9 nonsense 0\n")
    expect_failure(dcc.judge_opening, garbled, VDD, 1000, OPENED, 1e-9)
    path, stop = opening_waves(folder, {})
    expect_failure(dcc.judge_opening, path, VDD, 1000, stop - 0.6e-9, stop)


def opening_controls(folder):
    # en and hold leave the logic through its output resistance, with hold falling HOLD_LAG after en
    lines = "\n".join(dcc.controls(1.14, 1e-9, None))
    at = dcc.OPEN_AT
    assert f"pwl(0 0 {at:g} 0 {at + dcc.EDGE:g} 1.14)" in lines, lines
    assert f"pwl(0 1.14 {at + dcc.HOLD_LAG:g} 1.14 {at + dcc.HOLD_LAG + dcc.EDGE:g} 0)" in lines, lines
    assert f"ren en_s en {dcc.LOGIC_OHMS:g}" in lines and f"rhold hold_s hold {dcc.LOGIC_OHMS:g}" in lines, lines


def main():
    tests = [known_clock, swapped_duty, off_target, unsettled, missing_or_garbled, start_values, opening_known,
             opening_worst_in_both_orders, opening_runts, opening_bad_inputs, opening_controls]
    failed = 0
    for test in tests:
        with tempfile.TemporaryDirectory() as folder:
            try:
                test(folder)
                print(f"pass  {test.__name__}")
            except AssertionError as error:
                failed += 1
                print(f"FAIL  {test.__name__}: {error}")
    print(f"{len(tests) - failed} passed, {failed} failed")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
