#!/usr/bin/env python3
"""Tests of the loop bench's measurements."""
import math
import pathlib
import struct
import sys
import tempfile

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402

PS = 1e-12
TARGET = loop.N * loop.FREF


def window(first, last, count=loop.WINDOW_CYCLES):
    return [first + (last - first) * index / (count - 1) for index in range(count)]


def settled():
    locked, max_abs, spread = loop.lock_verdict(window(-52 * PS, -47 * PS), TARGET)
    assert locked
    assert abs(max_abs - 52 * PS) < 1e-15
    assert abs(spread - 5 * PS) < 1e-15


def error_outside():
    # a settled offset of 150 ps either way is not lock
    assert not loop.lock_verdict(window(150 * PS, 150 * PS), TARGET)[0]
    assert not loop.lock_verdict(window(-150 * PS, -150 * PS), TARGET)[0]
    assert loop.lock_verdict(window(90 * PS, 90 * PS), TARGET)[0]


def still_moving():
    # 30 ps of drift over the window, rising or falling, is not lock; half of it is
    assert not loop.lock_verdict(window(-80 * PS, -50 * PS), TARGET)[0]
    assert not loop.lock_verdict(window(-50 * PS, -80 * PS), TARGET)[0]
    locked, _, spread = loop.lock_verdict(window(-65 * PS, -50 * PS), TARGET)
    assert locked and abs(spread - 15 * PS) < 1e-15


def wrong_frequency():
    errors = window(-50 * PS, -50 * PS)
    assert not loop.lock_verdict(errors, TARGET * 1.002)[0]
    assert not loop.lock_verdict(errors, TARGET * 0.998)[0]
    assert not loop.lock_verdict(errors, TARGET / 2)[0]
    assert loop.lock_verdict(errors, TARGET * 1.0005)[0]


def missing_input():
    for errors, freq in (([], TARGET), (window(0, 0, 3), TARGET), (window(0, 0)[:-1] + [math.nan], TARGET),
                         (window(0, 0), math.nan), (window(0, 0), 0.0)):
        try:
            loop.lock_verdict(errors, freq)
        except ValueError:
            continue
        raise AssertionError(f"no error for {len(errors)} edges at {freq} Hz")


def fails(function, *args):
    try:
        function(*args)
    except ValueError:
        return True
    return False


def decaying(step, g, cycles, offset=0.0):
    errors = [step]
    for _ in range(cycles):
        errors.append(errors[-1] - g * errors[-1] + offset)
    return errors


def count_per_period():
    period = 1e-9
    ref = [0.3e-9 + k * loop.TREF for k in range(4)]
    ck = [0.5e-9 + k * period for k in range(3 * loop.N + 1)]
    assert loop.ck_counts(ref, ck) == [loop.N] * 3

    # a ring 5% slow, or a ck edge lost in the second period
    slow = [0.5e-9 + k * period * 1.05 for k in range(3 * loop.N + 1)]
    assert loop.ck_counts(ref, slow) == [loop.N - 1] * 3
    lost = ck[:loop.N + 5] + ck[loop.N + 6:]
    assert loop.ck_counts(ref, lost) == [loop.N, loop.N - 1, loop.N]


def count_bad_input():
    assert fails(loop.ck_counts, [0.0], [1e-9])
    assert fails(loop.ck_counts, [2e-8, 1e-8, 3e-8], [1e-9])
    assert fails(loop.ck_counts, [0.0, 2e-8], [2e-9, 1e-9])
    assert fails(loop.ck_counts, [0.0, math.nan], [1e-9])
    assert fails(loop.count_deviations, [loop.N, loop.N], [0.0, loop.TREF])
    assert fails(loop.counts_hold, [])


def ref_train(step_at=2, count=13):
    return [3e-9 + k * loop.TREF - (loop.PHASE_STEP if k >= step_at else 0.0) for k in range(count)]


def count_step():
    # the step's period is one ck period short, so it holds N - 1
    ref = ref_train()
    counts = [loop.N, loop.N - 1] + [loop.N] * 10
    deviations = loop.count_deviations(counts, ref)
    assert deviations == [0] * 12 and loop.counts_hold(deviations)

    # one extra edge while the loop pulls the step in holds, in either order with a short period
    assert loop.counts_hold(loop.count_deviations([loop.N, loop.N - 1, loop.N + 1] + [loop.N] * 9, ref))
    assert loop.counts_hold(loop.count_deviations([loop.N, loop.N - 1] + [loop.N] * 9 + [loop.N - 1], ref))

    # a ring 1% slow loses an edge every five periods, two in all; two edges over, or a period two off
    assert not loop.counts_hold(loop.count_deviations([loop.N, loop.N - 1] + ([loop.N] * 4 + [loop.N - 1]) * 2, ref))
    assert not loop.counts_hold(loop.count_deviations([loop.N, loop.N - 1, loop.N + 1, loop.N + 1] + [loop.N] * 8, ref))
    for pair in ((loop.N + 2, loop.N - 1), (loop.N - 1, loop.N + 2), (loop.N - 2, loop.N + 1), (loop.N + 1, loop.N - 2)):
        assert not loop.counts_hold(loop.count_deviations([loop.N, loop.N - 1, *pair] + [loop.N] * 8, ref)), pair

    # a divider counting N - 1 keeps the ring 5% fast, an edge over in every period
    assert not loop.counts_hold(loop.count_deviations([loop.N + 1, loop.N] + [loop.N + 1] * 10, ref))


def correction_known():
    # a known g and offset are found again, and a g twice as large is told apart
    for g in (0.15, 0.3):
        found, offset = loop.correction_factor(decaying(1000 * PS, g, 10, 2 * PS))
        assert abs(found - g) < 1e-6 and abs(offset - 2 * PS) < 1e-15
    found, _ = loop.correction_factor(decaying(-1000 * PS, 0.15, 10))
    assert abs(found - 0.15) < 1e-6


def correction_sign():
    assert loop.corrects(decaying(1000 * PS, 0.15, 10))
    assert loop.corrects(decaying(-1000 * PS, 0.15, 10))

    # an error that grows, either way round, is the wrong sign
    growing = decaying(1000 * PS, -0.1, 10)
    assert loop.correction_factor(growing)[0] < 0
    assert not loop.corrects(growing)
    assert not loop.corrects(decaying(-1000 * PS, -0.1, 10))


def correction_bad_input():
    assert fails(loop.correction_factor, [1e-9, 0.9e-9])
    assert fails(loop.correction_factor, [1e-9] * 11)
    assert fails(loop.correction_factor, decaying(1e-9, 0.15, 10)[:-1] + [math.nan])


# a discrete type-II loop: the PFD's charge a cycle as a phase, a proportional kick and an integrator
TOY_ICP = 5e-6
TOY_KICK = 0.15
TOY_INTEGRAL = 0.01


def toy_loop(gain, charge, cycles, step=1000 * PS, offset=0.0):
    """Errors of a loop whose settled error is charge / (gain * TOY_ICP) and which removes a ring offset."""
    error, integral, errors = step, 0.0, []
    for _ in range(cycles):
        errors.append(error)
        kick = gain * error - charge / TOY_ICP
        integral += TOY_INTEGRAL * kick
        error = error - TOY_KICK * kick - integral + offset * loop.TREF
    return errors


def toy_response(offset=0.0, step=1000 * PS):
    return lambda gain, charge, cycles: toy_loop(gain, charge, cycles, step, offset)


def fit_known():
    # a gain and a charge are found again, the gain whether it is above or below the model's
    for gain, charge in ((1.25, 0.3e-15), (0.8, -0.2e-15), (2.0, 0.0), (1.0, 0.5e-15)):
        found, fitted, left = loop.fit_terms(toy_loop(gain, charge, 11), lambda g, q: toy_loop(g, q, 11))
        assert abs(found - gain) < 1e-3 * gain and abs(fitted - charge) < 2e-18 and left < 0.01 * PS, (gain, charge)


def fit_bad_input():
    errors = toy_loop(1.0, 0.0, 11)
    respond = lambda g, q: toy_loop(g, q, 11)
    assert fails(loop.fit_terms, errors[:2], respond)
    assert fails(loop.fit_terms, errors[:-1] + [math.nan], respond)
    assert fails(loop.fit_terms, errors, lambda g, q: toy_loop(g, q, 10))
    assert fails(loop.fit_terms, errors, lambda g, q: toy_loop(g, q, 10) + [math.inf])


def run_on():
    # settled at 50 ps is lock, at 120 ps either side is not, and neither is a run still moving
    period = lambda errors: loop.N * (loop.WINDOW_CYCLES - 1) / ((loop.WINDOW_CYCLES - 1) * loop.TREF + errors[-1] - errors[-16])
    settled = [2000 * PS] * 100 + [50 * PS] * 25
    locked, max_abs, spread, freq = loop.run_on_verdict(settled)
    assert locked and abs(max_abs - 50 * PS) < 1e-18 and spread == 0 and abs(freq - TARGET) < 1e-3
    for level in (120 * PS, -120 * PS):
        assert not loop.run_on_verdict([level] * 125)[0]
    moving = [-1.5 * PS * k for k in range(125)]
    locked, _, spread, freq = loop.run_on_verdict(moving)
    assert not locked and abs(spread - 22.5 * PS) < 1e-18
    assert abs(freq - period(moving)) < 1e-6 and freq > TARGET
    assert fails(loop.run_on_verdict, [0.0] * 15)
    assert fails(loop.run_on_verdict, [0.0] * 124 + [math.nan])


def judgement_toy():
    # converging from a 1 ns step with the gain 25% off and a small charge: locked, with the gain found
    verdict = loop.lock_judgement(toy_loop(1.25, 0.2e-15, 11, offset=0.0002), 0.0002, toy_response(0.0002))
    assert verdict["locked"] and abs(verdict["gain"] - 1.25) < 2e-3 and abs(verdict["charge"] - 0.2e-15) < 5e-18

    # a charge that settles 120 ps off, either side, is refused by the run on
    for charge in (0.6e-15, -0.6e-15):
        verdict = loop.lock_judgement(toy_loop(1.0, charge, 11), 0.0, toy_response())
        assert not verdict["settles"] and not verdict["locked"] and verdict["on_curve"], charge
        assert abs(verdict["max_abs"] - 120 * PS) < 2 * PS

    # a ring 0.5% off, either side, is refused by its offset even though the loop removes it
    for offset in (0.005, -0.005):
        verdict = loop.lock_judgement(toy_loop(1.0, 0.0, 11, offset=offset), offset, toy_response(offset))
        assert verdict["settles"] and not verdict["on_curve"] and not verdict["locked"], offset
    assert loop.lock_judgement(toy_loop(1.0, 0.0, 11, offset=0.0009), 0.0009, toy_response(0.0009))["locked"]
    assert fails(loop.lock_judgement, toy_loop(1.0, 0.0, 11), math.nan, toy_response())


def offset_known():
    # a ring 0.05% above a straight curve, in either direction of slope, and 0.5% below
    points = [(0.40, 1.05e9), (0.45, 0.98e9)]
    vctl = 0.43
    curve = 1.05e9 - (1.05e9 - 0.98e9) * 0.6
    for share in (0.0005, -0.005):
        ck = [1e-9 + k / (curve * (1 + share)) for k in range(20)]
        freq, offset = loop.ring_offset(ck, vctl, points)
        assert abs(offset - share) < 1e-9 and abs(freq - curve * (1 + share)) < 1e-3
        freq, offset = loop.ring_offset(ck, vctl, [(v, f) for v, f in reversed(points)])
        assert abs(offset - share) < 1e-9


def offset_bad_input():
    points = [(0.40, 1.05e9), (0.45, 0.98e9)]
    ck = [1e-9 + k * 1e-9 for k in range(20)]
    assert fails(loop.ring_offset, ck[:loop.OFFSET_EDGES - 1], 0.43, points)
    assert fails(loop.ring_offset, ck[:-1] + [math.nan], 0.43, points)
    assert fails(loop.ring_offset, list(reversed(ck)), 0.43, points)
    assert fails(loop.ring_offset, ck, 0.46, points)
    assert fails(loop.ring_offset, ck, 0.43, points[:1])
    assert fails(loop.ring_offset, ck, math.nan, points)


def modulus_names():
    ten, twenty = loop.Printer(10), loop.Printer(20)
    for name, tagged in (("gain_match_pct", "gain_match_n10_pct"), ("locked", "locked_n10"),
                         ("agreement_pct", "agreement_n10_pct"), ("kvco_mhz_per_v", "kvco_n10_mhz_per_v"),
                         ("ring_lag_ns", "ring_lag_n10_ns"), ("cpu_search_s", "cpu_search_n10_s")):
        assert ten.name(name) == tagged and twenty.name(name) == name, name
    try:
        loop.use_modulus(10)
        assert loop.N == 10 and loop.MOD == 0 and abs(loop.TRANSISTOR_STEP - 50e-12) < 1e-24
        loop.use_modulus(20)
        assert loop.N == 20 and loop.MOD == 5 and abs(loop.TRANSISTOR_STEP - 25e-12) < 1e-24
        for n in (9, 11, 22, 8):
            assert fails(loop.use_modulus, n), n
    finally:
        loop.use_modulus(20)


CASES = pathlib.Path(__file__).resolve().parent / "cases"


def recorded_run(path):
    """The step's transistor errors, band, preset vctl and ring offset from the loop bench's printed lines."""
    errors, figures = {}, {}
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None
    for line in text.splitlines():
        words = line.replace(",", "").split()
        if words[:2] == ["#", "cycle"]:
            if len(words) < 6 or words[3] != "error" or words[5] != "ps" or int(words[2]) in errors:
                raise ValueError(f"unread line: {line}")
            errors[int(words[2])] = float(words[4]) * PS
        elif len(words) == 3 and words[1] == "=" and words[0] in ("band", "vctl_preset_v", "ring_offset_pct"):
            figures[words[0]] = float(words[2])
    if not errors or sorted(errors) != list(range(len(errors))):
        raise ValueError(f"{path}: no transistor errors numbered from 0")
    missing = {"band", "vctl_preset_v", "ring_offset_pct"} - set(figures)
    if missing:
        raise ValueError(f"{path}: no {', '.join(sorted(missing))}")
    return [errors[k] for k in range(len(errors))], int(figures["band"]), figures["vctl_preset_v"], \
        figures["ring_offset_pct"] / 100


def model_response(params, band, vctl, step, offset):
    return lambda gain, charge, cycles: loop.model_step(params, band, vctl, step, cycles, 20, gain, charge, offset)[0]


def lock_vctl(params, band):
    """The lock point of band on the curve of a parameter file, as the bench gave it to the model; the
    printed preset has too few digits for the model's first cycles."""
    try:
        text = pathlib.Path(params).read_text()
    except OSError as error:
        raise ValueError(f"{params}: {error.strerror}") from None
    curve = [(int(words[1]), float(words[2]), float(words[3])) for words in map(str.split, text.splitlines())
             if words[:1] == ["curve"] and len(words) == 4]
    try:
        return loop.ring.lock_point(curve, band, 20 * loop.FREF)[0]
    except loop.ring.RingError as error:
        raise ValueError(f"{params}: {error}") from None


def recorded_verdict(name, params=None):
    params = params or CASES / f"{name}_params.txt"
    errors, band, vctl, offset = recorded_run(CASES / f"{name}.txt")
    vctl = lock_vctl(params, band)
    respond = model_response(params, band, vctl, errors[0], offset)
    return loop.lock_judgement(errors, offset, respond)


def scaled_pump(path, scale):
    lines = []
    for line in pathlib.Path(path).read_text().splitlines():
        words = line.split()
        if words[:1] == ["pump"]:
            line = f"pump {words[1]} {float(words[2]) * scale:.6e} {float(words[3]) * scale:.6e}"
        lines.append(line)
    with tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False) as handle:
        handle.write("\n".join(lines) + "\n")
    return pathlib.Path(handle.name)


def recorded_runs():
    # the unpatched run converges and reads locked, with the model's gain within 10%
    converging = recorded_verdict("loop_run_slow")
    assert converging["locked"] and abs(converging["gain"] - 1) < 0.1, converging

    # the model's pump, and with it its loop gain, 25% low or high: still locked, with the scale found
    for scale in (0.75, 1.25):
        params = scaled_pump(CASES / "loop_run_slow_params.txt", scale)
        try:
            verdict = recorded_verdict("loop_run_slow", params)
        finally:
            params.unlink()
        assert verdict["locked"] and abs(verdict["gain"] * scale / converging["gain"] - 1) < 0.02, (scale, verdict)

    # A constant charge a cycle is added to the converging run through the model's response to it, sized
    # so that the run settles 120 ps off. The run is made here from the recording, not simulated.
    errors, band, _, offset = recorded_run(CASES / "loop_run_slow.txt")
    params = CASES / "loop_run_slow_params.txt"
    respond = model_response(params, band, lock_vctl(params, band), errors[0], offset)
    gain, charge = converging["gain"], converging["charge"]
    settles = lambda extra: respond(gain, charge + extra, loop.RUN_ON_CYCLES)[-1]
    per_charge = (settles(1e-15) - settles(0.0)) / 1e-15
    plain = respond(gain, charge, len(errors))
    for target, held in ((120 * PS, False), (-120 * PS, False), (80 * PS, True)):
        extra = (target - settles(0.0)) / per_charge
        charged = [e + a - b for e, a, b in zip(errors, respond(gain, charge + extra, len(errors)), plain)]
        verdict = loop.lock_judgement(charged, offset, respond)
        assert verdict["locked"] == held and verdict["on_curve"], (target, verdict)
        assert abs(verdict["max_abs"] - abs(target)) < 10 * PS and abs(verdict["charge"] - charge - extra) < 0.02e-15, \
            (target, verdict)

    # the stand-in 0.5% above the ring's curve is refused by the ring's own offset
    standin = recorded_verdict("loop_run_standin_offset")
    assert not standin["on_curve"] and not standin["locked"], standin
    assert abs(recorded_run(CASES / "loop_run_standin_offset.txt")[3] + 0.005) < 0.001

    # the leak into vctl settles outside the lock criterion
    leak = recorded_verdict("loop_run_vctl_leak")
    assert leak["on_curve"] and not leak["settles"] and not leak["locked"], leak
    assert leak["max_abs"] > loop.LOCK_MAX_ERROR

    for name in ("garbled.txt", "empty.txt", "missing.txt"):
        assert fails(recorded_run, CASES / name), name
    assert fails(recorded_verdict, "loop_run_slow", CASES / "model_missing.txt")
    assert fails(recorded_verdict, "loop_run_slow", CASES / "absent_params.txt")


def header_text(process, temp, res="typ", cap="typ", hbt="typ"):
    models = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"
    return (f"* any\n.lib {models}/cornerMOSlv.lib mos_{process}\n.lib {models}/cornerMOShv.lib mos_{process}\n"
            f".lib {models}/cornerRES.lib res_{res}\n.lib {models}/cornerCAP.lib cap_{cap}\n"
            f".lib {models}/cornerHBT.lib hbt_{hbt}\n.temp {temp}\n.param vdd=1.2\n")


def corner_names():
    # the header's first line is not read: process, passives, temperature and supply name the corner
    assert loop.header_corner(header_text("tt", 25), 1.2) == "typ"
    assert loop.header_corner(header_text("ss", 125, "wcs", "wcs", "wcs"), 1.14) == "slow"
    assert loop.header_corner(header_text("ss", 125, "bcs", "bcs", "bcs"), 1.14) == "slow_fastrc"
    assert loop.header_corner(header_text("ss", -40, "wcs", "wcs", "wcs"), 1.14) == "slow_cold"
    assert loop.header_corner(header_text("ff", -40, "bcs", "bcs", "bcs"), 1.26) == "fast"

    # a supply, process or temperature of no corner, a missing or doubled line, is refused
    for text, vdd in ((header_text("tt", 25), 1.14), (header_text("xx", 25), 1.2), (header_text("tt", 27), 1.2),
                      (header_text("tt", 25).replace(".temp 25\n", ""), 1.2),
                      (header_text("tt", 25) + ".temp 25\n", 1.2), (header_text("tt", "2x5"), 1.2),
                      (header_text("tt", 25).replace("res_typ", "resistors"), 1.2), ("", 1.2)):
        assert fails(loop.header_corner, text, vdd), text


def agreement():
    transistor = decaying(1000 * PS, 0.15, 10)
    model = [error + (30 * PS if k == 4 else 0) for k, error in enumerate(transistor)]
    assert abs(loop.agreement_pct(model, transistor, 1000 * PS) - 3.0) < 1e-9
    assert abs(loop.agreement_pct(transistor, model, -1000 * PS) - 3.0) < 1e-9

    # the larger of two differences counts, in either order
    for early, late in ((10 * PS, 30 * PS), (30 * PS, 10 * PS)):
        shifted = [error + (early if k == 2 else late if k == 7 else 0) for k, error in enumerate(transistor)]
        assert abs(loop.agreement_pct(shifted, transistor, 1000 * PS) - 3.0) < 1e-9

    # a model with twice the loop gain is far off after a few cycles
    assert loop.agreement_pct(decaying(1000 * PS, 0.3, 10), transistor, 1000 * PS) > 20
    assert fails(loop.agreement_pct, model[:-1], transistor, 1000 * PS)
    assert fails(loop.agreement_pct, model, transistor, 0.0)


def model_output():
    text = ("# model figures\ncycle 0 error_s 1e-9\ncycle 1 error_s 8.5e-10\ncycle 2 error_s 7.2e-10\n"
            "correction_factor = 0.15\n")
    errors, g = loop.parse_model_step(text)
    assert errors == [1e-9, 8.5e-10, 7.2e-10] and g == 0.15


def model_output_garbled():
    good = "cycle 0 error_s 1e-9\ncycle 1 error_s 8.5e-10\ncorrection_factor = 0.15\n"
    for text in ("", good.replace("correction_factor = 0.15\n", ""), good.replace("8.5e-10", "8.5e-1O"),
                 good + "cycle 1 error_s 8e-10\n", good.replace("cycle 1", "cycle 2"), good + "lock_failed = 1\n",
                 good.replace("0.15", "nan")):
        assert fails(loop.parse_model_step, text), text


def raw_file(names, rows, points=None, flags="real"):
    header = ["Title: test", "Plotname: Transient Analysis", f"Flags: {flags}", f"No. Variables: {len(names)}",
              f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    body = b"".join(struct.pack(f"<{len(row)}d", *row) for row in rows)
    handle = tempfile.NamedTemporaryFile(suffix=".raw", delete=False)
    handle.write(("\n".join(header) + "\nBinary:\n").encode() + body)
    handle.close()
    return handle.name


def raw_state():
    path = raw_file(["time", "xpll.vctl", "v(xpll.xbias.vng)", "vdd#branch", "xpll.xfilter.xr1#r"],
                    [[0, 0.4, 0.7, -1e-3, 0.1], [1e-9, 0.41, 0.71, -2e-3, 0.2]])
    values = loop.read_raw_last(path)
    assert values["xpll.vctl"] == 0.41 and values["time"] == 1e-9
    state = loop.node_state(values, lambda node: True)
    assert state == {"xpll.vctl": 0.41, "xpll.xbias.vng": 0.71}
    assert loop.node_state(values, loop.carried) == state
    assert loop.node_state({"xpll.xvco.n1": 0.6, "xpll.ck": 0.3, "xpll.vint": 0.4}, loop.carried) == {"xpll.vint": 0.4}


def raw_garbled():
    names = ["time", "xpll.vctl"]
    for path in (raw_file(names, [[0, 0.4], [1e-9, 0.41]], points=3), raw_file(names, [[0, 0.4]], flags="complex"),
                 raw_file(names, [[0, 0.4, 1.0]])):
        assert fails(loop.read_raw_last, path), path
    empty = tempfile.NamedTemporaryFile(suffix=".raw", delete=False)
    empty.close()
    assert fails(loop.read_raw_last, empty.name)
    assert fails(loop.read_raw_last, empty.name + ".missing")


def pwl_crossings(text, level):
    words = text.replace("pwl(", "").replace(")", "").replace("\n+", " ").split()
    points = [(float(t), float(v)) for t, v in zip(words[::2], words[1::2])]
    assert all(b[0] >= a[0] for a, b in zip(points, points[1:]))
    rises, falls = [], []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - level) * (v1 - level) < 0:
            crossing = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
            (rises if v1 > v0 else falls).append(crossing)
    return rises, falls


def reference_edges():
    # the lock edges one period apart, then a step 1 ns early: each edge where it was asked for
    period = loop.TREF
    rises = [3e-9 + k * period - (1e-9 if k >= 2 else 0.0) for k in range(5)]
    found, falls = pwl_crossings(loop.reference_pwl(rises, 1.2), 0.6)
    assert len(found) == 5 and all(abs(f - (r + 50e-12)) < 1e-15 for f, r in zip(found, rises))
    assert all(abs(f - (r + period / 2 + 50e-12)) < 1e-15 for f, r in zip(falls, rises))
    assert abs((found[2] - found[1]) - (period - 1e-9)) < 1e-15
    assert abs((found[4] - found[3]) - period) < 1e-15


def reference_bad_input():
    assert fails(loop.reference_pwl, [], 1.2)
    assert fails(loop.reference_pwl, [3e-9, 2e-9], 1.2)
    assert fails(loop.reference_pwl, [3e-9, 3e-9 + loop.TREF / 2], 1.2)
    assert fails(loop.reference_pwl, [-1e-9, 2e-8], 1.2)
    assert fails(loop.reference_pwl, [3e-9, math.nan], 1.2)


def lock_span():
    period = loop.TREF
    lock = [3e-9 + k * period for k in range(loop.LOCK_CYCLES)]
    step = [3e-9 + k * period - loop.PHASE_STEP for k in range(loop.LOCK_CYCLES, loop.LOCK_CYCLES + 11)]
    start, stop = loop.lock_window(lock + step)
    assert abs(start - (lock[1] - period / 4)) < 1e-15
    assert abs((stop - start) - (loop.LOCK_CYCLES - 1) * period) < 1e-15
    assert stop < step[0]

    # too few edges, or a step inside the window, is refused
    assert fails(loop.lock_window, lock)
    assert fails(loop.lock_window, lock + [lock[-1] + period / 2] + step[1:])


def numbers():
    assert abs(loop.spice_number("16f") - 16e-15) < 1e-27
    assert abs(loop.spice_number("0.4p") - 0.4e-12) < 1e-24
    assert abs(loop.spice_number("2.5Meg") - 2.5e6) < 1e-6
    assert abs(loop.spice_number("1e-12") - 1e-12) < 1e-24
    assert abs(loop.spice_number("3m") - 3e-3) < 1e-15
    for word in ("16x", "f", "", "1.2.3p"):
        assert fails(loop.spice_number, word), word


def wire_loads():
    text = "xpump vdd vss up vctl pump\ncw_vctl vctl vss 16f\ncw_vint vint vss 4f\ncw_vctl2 vss vctl 0.1p\n"
    assert abs(loop.wire_load(text, "vctl") - 116e-15) < 1e-27
    assert abs(loop.wire_load(text, "vint") - 4e-15) < 1e-27
    assert fails(loop.wire_load, text, "ck")
    assert fails(loop.wire_load, "cw_vctl vctl vss 16q\n", "vctl")


def printed():
    log = "Doing analysis\nc_pump = 6.6e-14\nc_ring = 1.28e-13\n  other = 5\n"
    assert loop.printed_values(log, ("c_pump", "c_ring")) == {"c_pump": 6.6e-14, "c_ring": 1.28e-13}
    for text in (log.replace("c_ring = 1.28e-13\n", ""), log + "c_pump = 7e-14\n", log.replace("1.28e-13", "1.28e-1x"),
                 log.replace("6.6e-14", "nan"), ""):
        assert fails(loop.printed_values, text, ("c_pump", "c_ring")), text


def whole_start():
    # the whole run starts from the preset with the ring already running, as the warm start does
    text = loop.whole_deck("header.spice", "cells.spice", 1.2, 3, 0.4499, 5e-9, 1e-6, 160e-9)
    starts = [line for line in text.splitlines() if line.startswith(".ic")]
    assert starts == [".ic v(xpll.vctl)=0.449900 v(xpll.vint)=0.449900 v(xpll.xvco.n1)=0"], starts
    assert "vb3 band3 0 0\n" in text and "vb1 band1 0 1.2\n" in text and "vb0 band0 0 1.2\n" in text


def preset_offsets():
    # fb edges 1% apart from the reference period read as the ring 1% slow or fast
    slow = [100e-9 + k * loop.TREF * 1.01 for k in range(3)]
    fast = [100e-9 + k * loop.TREF / 1.01 for k in range(4)]
    assert abs(loop.preset_offset(slow) + 0.01 / 1.01) < 1e-9
    assert abs(loop.preset_offset(fast) - 0.01) < 1e-9
    for bad in ([], slow[:2], [slow[0], slow[2], slow[1]], [*slow[:2], float("nan")]):
        assert fails(loop.preset_offset, bad), bad


def main():
    tests = [settled, error_outside, still_moving, wrong_frequency, missing_input, count_per_period, count_bad_input,
             count_step, correction_known, correction_sign, correction_bad_input, fit_known, fit_bad_input, run_on,
             judgement_toy, offset_known, offset_bad_input, modulus_names, recorded_runs, corner_names, agreement, model_output, model_output_garbled,
             raw_state, raw_garbled, reference_edges, reference_bad_input, lock_span, numbers, wire_loads, printed,
             whole_start, preset_offsets]
    failed = 0
    for test in tests:
        try:
            test()
        except (AssertionError, ValueError, OSError) as error:
            failed += 1
            print(f"FAIL {test.__name__}: {error}")
    print(f"{len(tests) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
