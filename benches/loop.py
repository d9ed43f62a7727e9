#!/usr/bin/env python3
"""Closed loop at one corner, N = 20 (and N = 10 at slow and fast), from a preset band and vctl with a 1 ns
phase error."""
import argparse
import math
import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import bench  # noqa: E402
import run  # noqa: E402
import delays  # noqa: E402
import ring  # noqa: E402

N = 20
MOD = N // 2 - 5
# N = 10 as well where the ring's lag, the pump's current and the divider's delay differ most from N = 20
MODULI = {"slow": (20, 10), "fast": (20, 10)}
FREF = 50e6
TREF = 1 / FREF
PHASE_STEP = 1e-9
SETTLE = 2.5e-6
WINDOW_CYCLES = 16
MODEL = ROOT / "build" / "bin" / "enaclk_model"
STAND_INS = ROOT / "benches" / "behavioural_ring.spice"
REPLACED = ("vco", "divider", "dcc", "clkgate")

# lock criterion over the last reference cycles
LOCK_MAX_ERROR = 100e-12
LOCK_SPREAD = 20e-12
LOCK_FREQ_ERROR = 1e-3

# settling run. At fast its last 16 cycles spread by 15 ps 2.1 us after the step, against 7 ps
# after 2.5 us (the CI rehearsal's run), and the tail shrinks by about 2.5 ps in 0.1 us there, so
# 2.3 us leaves half the 20 ps lock limit. At typ and slow the spread scatters between 2 and 12 ps.
SETTLING_STEP = 1e-9
SETTLING_TIME = 2.3e-6

# transistor run: reference cycles in lock before the step, and after it. The lock window keeps one
# whole reference period between the first comparison after the PFD's release and the step. Over
# that period the spur read -59.8, -63.3 and -69.3 dBc at typ, slow and fast, against -68.0, -64.7
# and -71.6 over three periods at 20 ps in the CI rehearsal.
LOCK_CYCLES = 2
CHECK_CYCLES = 10
WARM = 37e-9
# 25 ps is 40 steps a period at 1 GHz. At typ the check run of the CI rehearsal gave g = 0.0903
# against 0.0912 at 20 ps and 0.0860 at 30 ps (whose spur moved from -68 to -59 dBc), on a curve
# still taken at 20 ps. 25 ps takes 18% fewer time points than 20 ps.
TRANSISTOR_STEP = 25e-12

# model records: the chosen band's curve in 25 mV steps, where a straight segment stays within 0.02%
# of the ring between its ends, and the pump over the window
CURVE_POINTS = 11
# the curve that the settling run's ring follows: LOCAL_POINTS of the grid around the lock point, at
# the transistor run's step. Two points suffice, because vctl spans under 10 mV in the settling and
# the check runs of the CI rehearsal at every corner, inside the grid step around the lock point.
LOCAL_POINTS = 2
CURVE_STEPS_PER_CYCLE = 40
TABLE_POINTS = 9

# lock verdict: the ring's offset against the stand-in's curve over the warm start's later half, the
# step's errors fitted by the model with a gain scale and a constant charge a cycle, and the model run on
OFFSET_FROM = 0.5
OFFSET_EDGES = 8
RUN_ON_CYCLES = 125
FIT_ITERATIONS = 30
FIT_GAIN_LIMITS = (0.25, 4.0)
CHARGE_UNIT = 1e-15

# blocks whose state the settling run hands on, and the nets between them
CARRIED_BLOCKS = ("xbias", "xpump", "xfilter", "xprecharge")
CARRIED_NETS = ("vctl", "vint", "ipump", "icore", "idcc")

# nets that the deck drives from sources
DRIVEN = {"vdd", "vddl", "ref_src", "band3", "band2", "band1", "band0", "mod2", "mod1", "mod0",
          "bias_en", "pre", "mid", "freeze", "clr", "rst", "en", "hold"}


def lock_verdict(errors, freq_hz):
    """Locked when every phase error of the window is within LOCK_MAX_ERROR, their spread within
    LOCK_SPREAD, and fout within LOCK_FREQ_ERROR of N*fref. Returns (locked, max_abs, spread)."""
    if len(errors) < WINDOW_CYCLES - 1:
        raise ValueError(f"{len(errors)} reference edges in the lock window, at least {WINDOW_CYCLES - 1} needed")
    if not all(map(math.isfinite, [*errors, freq_hz])) or freq_hz <= 0:
        raise ValueError("a phase error or the output frequency is not a finite positive number")
    max_abs = max(abs(error) for error in errors)
    spread = max(errors) - min(errors)
    locked = (max_abs <= LOCK_MAX_ERROR and spread <= LOCK_SPREAD
              and abs(freq_hz / (N * FREF) - 1) <= LOCK_FREQ_ERROR)
    return locked, max_abs, spread


def ck_counts(ref_edges, ck_edges):
    """Rising ck edges in each reference period, from one ref edge at the PFD up to the next."""
    if len(ref_edges) < 2:
        raise ValueError("fewer than two reference edges")
    if any(b <= a for a, b in zip(ref_edges, ref_edges[1:])) or any(b <= a for a, b in zip(ck_edges, ck_edges[1:])):
        raise ValueError("edge times do not increase")
    if not all(map(math.isfinite, [*ref_edges, *ck_edges])):
        raise ValueError("an edge time is not a finite number")
    ck = np.asarray(ck_edges, dtype=float)
    return [int(np.count_nonzero((ck >= start) & (ck < end))) for start, end in zip(ref_edges, ref_edges[1:])]


def count_deviations(counts, ref_edges):
    """Each period's count less the ck cycles of a ring at exactly N * fref over that period."""
    if len(counts) != len(ref_edges) - 1:
        raise ValueError(f"{len(counts)} counts for {len(ref_edges) - 1} reference periods")
    expected = [round(N * (end - start) / TREF) for start, end in zip(ref_edges, ref_edges[1:])]
    return [count - want for count, want in zip(counts, expected)]


def counts_hold(deviations):
    """True when no period is more than one ck edge off and the periods together are at most one off.
    While the loop pulls in the step the ring runs up to 0.5% fast, so an edge can cross a reference
    edge and one period holds N + 1. A ring 1% off loses or gains an edge every five periods."""
    if not deviations:
        raise ValueError("no reference period counted")
    return max(map(abs, deviations)) <= 1 and abs(sum(deviations)) <= 1


def correction_factor(errors):
    """Least-squares g and c of e[k+1] - e[k] = -g*e[k] + c over consecutive phase errors."""
    if len(errors) < 3:
        raise ValueError(f"{len(errors)} phase errors, at least 3 needed for a fit")
    e = np.asarray(errors, dtype=float)
    if not np.all(np.isfinite(e)):
        raise ValueError("a phase error is not a finite number")
    if np.ptp(e[:-1]) <= 1e-3 * max(np.max(np.abs(e)), 1e-15):
        raise ValueError("the phase errors do not move, so no correction can be fitted")
    design = np.column_stack([-e[:-1], np.ones(len(e) - 1)])
    (g, c), *_ = np.linalg.lstsq(design, np.diff(e), rcond=None)
    return float(g), float(c)


def corrects(errors):
    """True when the first cycle moves the error towards zero and the fitted g is positive."""
    g, _ = correction_factor(errors)
    return errors[0] != 0 and (errors[1] - errors[0]) * errors[0] < 0 and g > 0


def use_modulus(n):
    """Sets the modulus of every later run, with the transistor run's step at CURVE_STEPS_PER_CYCLE a
    period, the steps of the curve that the stand-in follows."""
    global N, MOD, TRANSISTOR_STEP
    if n not in range(10, 21, 2):
        raise ValueError(f"N = {n} is not an even modulus from 10 to 20")
    N = n
    MOD = n // 2 - 5
    TRANSISTOR_STEP = 1 / (CURVE_STEPS_PER_CYCLE * n * FREF)


def ring_offset(ck_edges, vctl, points):
    """The ring's frequency from a line through its ck edges, and its offset from the curve through
    points (vctl, Hz) at vctl, as a share of the curve."""
    if len(ck_edges) < OFFSET_EDGES:
        raise ValueError(f"{len(ck_edges)} ck edges, at least {OFFSET_EDGES} needed for the ring's frequency")
    if not all(map(math.isfinite, [*ck_edges, vctl])) or any(b <= a for a, b in zip(ck_edges, ck_edges[1:])):
        raise ValueError("the ck edges or vctl are not finite, or the edges do not increase")
    points = sorted(points)
    if len(points) < 2 or not all(map(math.isfinite, [value for point in points for value in point])):
        raise ValueError("the curve needs two finite points or more")
    if not points[0][0] <= vctl <= points[-1][0]:
        raise ValueError(f"vctl {vctl:.4f} V lies outside the curve's points")
    period = np.polyfit(np.arange(len(ck_edges)), np.asarray(ck_edges, dtype=float), 1)[0]
    freq = 1 / period
    curve = float(np.interp(vctl, [v for v, _ in points], [f for _, f in points]))
    return float(freq), float(freq / curve - 1)


def fit_terms(errors, respond):
    """Gain scale and charge a cycle with which respond(gain, charge) follows errors in least squares,
    by Gauss-Newton on the gain's logarithm and the charge. Returns both and the rms left over."""
    target = np.asarray(errors, dtype=float)
    if len(target) < 3 or not np.all(np.isfinite(target)):
        raise ValueError("the fit needs three finite phase errors or more")
    bound = math.log(16)

    def left(terms):
        if abs(terms[0]) > bound:
            raise ValueError(f"the fit leaves a gain scale of {math.exp(terms[0]):.3g}, beyond 1/16 to 16")
        model = np.asarray(respond(math.exp(terms[0]), terms[1] * CHARGE_UNIT), dtype=float)
        if model.shape != target.shape or not np.all(np.isfinite(model)):
            raise ValueError(f"the model gave {model.size} finite errors for {target.size} cycles")
        return model - target

    terms = np.zeros(2)
    rest = left(terms)
    for _ in range(FIT_ITERATIONS):
        jacobian = np.column_stack([(left(terms + shift) - rest) / size
                                    for shift, size in ((np.array([0.01, 0.0]), 0.01), (np.array([0.0, 0.05]), 0.05))])
        step = np.linalg.lstsq(jacobian, -rest, rcond=None)[0]

        # halve a step that does not reduce what is left; none at all means the least is reached
        for _ in range(12):
            trial = left(terms + step)
            if np.sum(trial ** 2) <= np.sum(rest ** 2):
                break
            step = step / 2
        else:
            break
        terms, rest = terms + step, trial
        if abs(step[0]) < 1e-5 and abs(step[1]) < 1e-4:
            break
    else:
        raise ValueError(f"the fit did not settle in {FIT_ITERATIONS} iterations")
    return math.exp(terms[0]), float(terms[1] * CHARGE_UNIT), float(np.sqrt(np.mean(rest ** 2)))


def run_on_verdict(errors):
    """The lock criterion over the last WINDOW_CYCLES errors of a run, with fout from the mean fb period
    over them. Returns (locked, max_abs, spread, fout)."""
    if len(errors) < WINDOW_CYCLES:
        raise ValueError(f"{len(errors)} cycles, at least {WINDOW_CYCLES} needed")
    window = list(errors[-WINDOW_CYCLES:])
    if not all(map(math.isfinite, window)):
        raise ValueError("a phase error is not a finite number")
    freq = N * (WINDOW_CYCLES - 1) / ((WINDOW_CYCLES - 1) * TREF + window[-1] - window[0])
    return (*lock_verdict(window, freq), freq)


def lock_judgement(errors, offset, respond):
    """The step's errors fitted by respond(gain, charge, cycles), the model's errors after the same step
    with the ring's measured offset, and the model run on with both terms for RUN_ON_CYCLES. Locked
    when the run on meets the lock criterion and the ring's offset is under LOCK_FREQ_ERROR."""
    if not math.isfinite(offset):
        raise ValueError("the ring's offset is not a finite number")
    gain, charge, residual = fit_terms(errors, lambda g, q: respond(g, q, len(errors)))
    settles, max_abs, spread, freq = run_on_verdict(respond(gain, charge, RUN_ON_CYCLES))
    on_curve = abs(offset) < LOCK_FREQ_ERROR
    return {"gain": gain, "charge": charge, "residual": residual, "max_abs": max_abs, "spread": spread,
            "freq": freq, "settles": settles, "on_curve": on_curve, "locked": settles and on_curve}


def agreement_pct(model_errors, transistor_errors, step):
    """Largest difference of the per-cycle errors as a percentage of the step."""
    if len(model_errors) != len(transistor_errors) or not model_errors:
        raise ValueError(f"{len(model_errors)} model cycles against {len(transistor_errors)} transistor cycles")
    if not step or not all(map(math.isfinite, [*model_errors, *transistor_errors, step])):
        raise ValueError("a phase error or the step is not a finite number")
    return 100 * max(abs(m - t) for m, t in zip(model_errors, transistor_errors)) / abs(step)


def parse_model_step(text):
    """Per-cycle errors and the correction factor from the model's step command."""
    errors = {}
    factor = None
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split()
        if len(words) == 4 and words[0] == "cycle" and words[2] == "error_s":
            cycle, error = int(words[1]), float(words[3])
            if cycle in errors:
                raise ValueError(f"cycle {cycle} given twice")
            errors[cycle] = error
        elif len(words) == 3 and words[0] == "correction_factor" and words[1] == "=":
            factor = float(words[2])
        else:
            raise ValueError(f"unread line from the model: {line.strip()}")
    if not errors or factor is None:
        raise ValueError("the model printed no cycles or no correction_factor")
    if sorted(errors) != list(range(len(errors))):
        raise ValueError("the model's cycles are not numbered 0, 1, 2 and on")
    values = [errors[k] for k in range(len(errors))]
    if not all(map(math.isfinite, [*values, factor])):
        raise ValueError("the model printed a figure that is not a finite number")
    return values, factor


def read_raw_last(path):
    """Names and values of every vector at the last point of an ngspice binary raw file."""
    try:
        data = pathlib.Path(path).read_bytes()
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path}: not a binary raw file")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    fields = dict(line.split(":", 1) for line in header if ":" in line and not line.startswith("\t"))
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: no variable or point count") from None
    if "complex" in fields.get("Flags", ""):
        raise ValueError(f"{path}: complex data")
    start = header.index("Variables:") + 1 if "Variables:" in header else None
    if start is None or len(header) < start + count:
        raise ValueError(f"{path}: fewer variable lines than the count")
    names = [line.split()[1] for line in header[start:start + count]]
    body = data[marker + len(b"Binary:\n"):]
    if points < 1 or len(body) != points * count * 8:
        raise ValueError(f"{path}: {len(body)} bytes of data for {points} points of {count} variables")
    last = np.frombuffer(body[-count * 8:], dtype="<f8")
    return dict(zip(names, map(float, last)))


def measure(*args):
    result = subprocess.run([str(bench.MEAS), *map(str, args)], capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"loop: meas {' '.join(map(str, args))} failed: {result.stderr.strip()}")
    figures = {}
    for line in result.stdout.splitlines():
        if "=" in line:
            name, value = line.split("=", 1)
            figures[name.strip()] = float(value)
    return figures, result.stdout


def edges(waves, signal, level, start=None, stop=None):
    window = (["--from", start] if start is not None else []) + (["--to", stop] if stop is not None else [])
    return [float(x) for x in measure("edges", waves, signal, "--level", level, *window)[1].split()]


def subcircuits(text):
    """Every subcircuit of a netlist by name, following .include lines."""
    chunks = {}
    for line in text.splitlines():
        match = re.match(r"\s*\.include\s+\"?([^\"\s]+)\"?", line, re.I)
        if match:
            chunks.update(subcircuits(pathlib.Path(match.group(1)).read_text()))
    for match in re.finditer(r"(?ims)^\.subckt\s+(\w+)\b.*?^\.ends\b[^\n]*\n?", text):
        chunks.setdefault(match.group(1).lower(), match.group(0))
    return chunks


def settling_cells(netlist, folder):
    """The cell netlist with the ring, divider, corrector and gate replaced by the bench stand-ins."""
    cells = subcircuits(pathlib.Path(netlist).read_text())
    missing = [name for name in ("bias", "pfd", "pump", "filter", "precharge") if name not in cells]
    if missing:
        sys.exit(f"loop: the cell netlist has no {', '.join(missing)}")
    kept = [chunk for name, chunk in cells.items() if name not in REPLACED]
    path = folder / "settling_cells.spice"
    path.write_text("".join(kept) + "\n" + STAND_INS.read_text())
    return path


def reference_pwl(rises, vdd, edge=100e-12):
    """A reference source with a rising edge at each time of rises, high for half a period each."""
    if not rises or not all(map(math.isfinite, rises)) or rises[0] < 0:
        raise ValueError("the reference needs edge times that are finite and not negative")
    if any(b - a < TREF / 2 + 2 * edge for a, b in zip(rises, rises[1:])):
        raise ValueError("reference edges closer than half a period")
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise, 0.0), (rise + edge, vdd), (rise + TREF / 2, vdd), (rise + TREF / 2 + edge, 0.0)]
    if points[1][0] == 0.0:
        points.pop(0)
    pairs = [f"{t:.12e} {v:g}" for t, v in points]
    lines = [" ".join(pairs[start:start + 4]) for start in range(0, len(pairs), 4)]
    return "pwl(" + "\n+ ".join(lines) + ")"


def controls(vdd, band, ref_delay, clr_release, started=False, reference=None):
    """Sources for the reference and the logic's static settings. reference, when given, is the
    reference source's waveform in place of a pulse train from ref_delay."""
    bits = [(band >> bit) & 1 for bit in (3, 2, 1, 0)]
    mods = [(MOD >> bit) & 1 for bit in (2, 1, 0)]
    level = lambda bit: f"{vdd * bit:g}"
    if started:
        resets = ["vrst rst 0 0", f"ven en 0 {vdd:g}", "vhold hold 0 0"]
    else:
        resets = [
            f"vrst rst 0 pwl(0 {vdd:g} 5n {vdd:g} 5.1n 0)",
            f"ven en 0 pwl(0 0 10n 0 10.1n {vdd:g})",
            "* the logic lowers the corrector's hold on the third fb edge after en, once the gate's open",
            "* report has passed its two flops",
            f"vhold hold 0 pwl(0 {vdd:g} 70n {vdd:g} 70.1n 0)",
        ]
    return [
        f"vdd vdd 0 {vdd:g}",
        f"vddl vddl 0 {vdd:g}",
        "vref ref_src 0 " + (reference or f"pulse(0 {vdd:g} {ref_delay:.12e} 100p 100p {TREF / 2 - 100e-12:.12e} {TREF:.12e})"),
        "rref ref_src ref_pad 200",
        "cload clk_out 0 250f",
        f"vb3 band3 0 {level(bits[0])}",
        f"vb2 band2 0 {level(bits[1])}",
        f"vb1 band1 0 {level(bits[2])}",
        f"vb0 band0 0 {level(bits[3])}",
        f"vm2 mod2 0 {level(mods[0])}",
        f"vm1 mod1 0 {level(mods[1])}",
        f"vm0 mod0 0 {level(mods[2])}",
        f"vbias_en bias_en 0 {vdd:g}",
        "vpre pre 0 0",
        "vmid mid 0 0",
        "vfreeze freeze 0 0",
        f"vclr clr 0 pwl(0 {vdd:g} {clr_release:.12e} {vdd:g} {clr_release + 100e-12:.12e} 0)",
        *resets,
        "xpll vdd vddl 0 ref_pad clk_out band3 band2 band1 band0 mod2 mod1 mod0",
        "+ bias_en pre mid freeze clr rst en hold ref_l fb_l slot_l ready_l closed_l enaclk",
    ]


def initial_conditions(state):
    lines = []
    items = sorted(state.items())
    for start in range(0, len(items), 6):
        lines.append(".ic " + " ".join(f"v({name})={value:.9g}" for name, value in items[start:start + 6]))
    return lines


def deck(title, header, cells, body, saves, stop, max_step, raw=False, gmin_steps=True, rshunt=None,
         newton_first=True):
    lines = [
        title,
        f".include {header}",
        f".include {cells}",
        f".include {ROOT / 'circuits' / 'enaclk.spice'}",
        f".include {bench.STDCELL}",
        *body,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option method=trap" + ("" if gmin_steps else " gminsteps=0") + (f" rshunt={rshunt:g}" if rshunt else "")
        + ("" if newton_first else " noopiter"),
        "save all" if raw else "save " + " ".join(saves),
        f"tran 20p {stop:.12e} 0 {max_step:.3e}",
        "wrdata waves.txt " + " ".join(saves),
        *(["write state.raw"] if raw else []),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(folder, text, fallback=None):
    """Run text in folder. fallback, when given, is a deck run in its place if text fails."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    for name in ("waves.txt", "state.raw"):
        (folder / name).unlink(missing_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    if fallback is None:
        bench.ngspice(folder, "deck.sp", "ngspice.log")
    else:
        try:
            run.ngspice(folder, "deck.sp", "ngspice.log")
        except run.SimulationError as error:
            print(f"loop: {folder.name}: {error}; run again with the fallback deck", file=sys.stderr)
            (folder / "deck.sp").write_text(fallback)
            bench.ngspice(folder, "deck.sp", "ngspice.log")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    if not (folder / "waves.txt").exists():
        sys.exit(f"loop: no waveform from {folder}")
    return folder / "waves.txt", cpu


def whole_deck(header, netlist, vdd, band, vctl, ref_delay, clr_release, stop):
    # One ring node starts low, as in the vco bench and the warm start, so that the ring runs from the
    # operating point. A still ring there leaves vring 0.2 V high with the fixed sources in triode, and
    # its fall when the ring starts pulls icf 11 mV low, which the gate filter holds for 16 us.
    body = [*controls(vdd, band, ref_delay, clr_release),
            f".ic v(xpll.vctl)={vctl:.6f} v(xpll.vint)={vctl:.6f} v(xpll.xvco.n1)=0"]
    saves = ["v(xpll.ref)", "v(xpll.fb)", "v(xpll.vctl)", "v(clk_out)", "i(vdd)"]
    return deck("enaclk closed loop", header, netlist, body, saves, stop, 20e-12)


def preset_offset(fb_edges):
    """The ring's frequency against N * fref from fb's rising edges while the PFD is held clear."""
    if len(fb_edges) < 3 or not all(map(math.isfinite, fb_edges)):
        raise ValueError(f"{len(fb_edges)} fb edges, at least three finite ones needed")
    if any(b <= a for a, b in zip(fb_edges, fb_edges[1:])):
        raise ValueError("fb edges out of order")
    freq = N * (len(fb_edges) - 1) / (fb_edges[-1] - fb_edges[0])
    return freq / (N * FREF) - 1


def whole_run(header, netlist, folder, vdd, band, vctl, kvco, settle):
    """The whole transistor loop from the preset, with a probe run first for fb's phase."""
    probe_ref = 20e-9
    waves, _ = simulate(folder / "probe", whole_deck(header, netlist, vdd, band, vctl, probe_ref, 1e-6, 160e-9))
    fb_edges = edges(waves, "v(xpll.fb)", vdd / 2, 100e-9)
    ref_edges = edges(waves, "v(xpll.ref)", vdd / 2)
    try:
        offset = preset_offset(fb_edges)
    except ValueError as error:
        sys.exit(f"loop: probe run: {error}")
    print(f"ring_preset_offset_pct = {offset * 100:.3f}")
    buffer_delay = ref_edges[0] - probe_ref
    target_ref = fb_edges[0] - PHASE_STEP
    ref_delay = (target_ref - buffer_delay) % TREF
    clr_release = target_ref - 4e-9

    stop = target_ref + settle
    waves, cpu = simulate(folder / "closed", whole_deck(header, netlist, vdd, band, vctl, ref_delay, clr_release, stop))
    figures = settled_figures(waves, vdd, kvco, target_ref, stop, "v(clk_out)")
    supply, _ = measure("mean", waves, "i(vdd)", "--from", stop - WINDOW_CYCLES * TREF, "--to", stop)
    duty, _ = measure("duty", waves, "v(clk_out)", "--level", vdd / 2, "--from", stop - WINDOW_CYCLES * TREF, "--to", stop)
    print_settled(figures, "whole transistor run")
    print(f"duty_out_pct = {duty['duty_pct']:.2f}")
    print(f"power_mw = {-supply['mean'] * vdd * 1e3:.3f}")
    print(f"loop_cpu_s = {cpu:.0f}")
    print(f"locked = {int(figures['locked'])}")


def settled_figures(waves, vdd, kvco, target_ref, stop, output=None):
    """Phase step, the lock verdict over the last cycles, fout (from fb without an output) and the spur."""
    start = stop - WINDOW_CYCLES * TREF
    first, _ = measure("phase", waves, "v(xpll.ref)", "v(xpll.fb)", "--level", vdd / 2, "--from", target_ref - 1e-9, "--to", target_ref + 2e-9)
    last, listing = measure("phase", waves, "v(xpll.ref)", "v(xpll.fb)", "--level", vdd / 2, "--from", start, "--to", stop, "--list")
    errors = [float(row.split()[1]) for row in listing.splitlines() if "=" not in row and row.strip()]
    if output:
        freq = measure("freq", waves, output, "--level", vdd / 2, "--from", start, "--to", stop)[0]["freq_hz"]
    else:
        fb_edges = edges(waves, "v(xpll.fb)", vdd / 2, start, stop)
        if len(fb_edges) < 2:
            sys.exit("loop: fewer than two fb edges in the lock window")
        freq = N * (len(fb_edges) - 1) / (fb_edges[-1] - fb_edges[0])
    spur, _ = measure("spur", waves, "v(xpll.vctl)", "--fref", FREF, "--kvco", abs(kvco), "--from", start, "--to", stop)
    try:
        locked, max_abs, spread = lock_verdict(errors, freq)
    except ValueError as error:
        sys.exit(f"loop: {error}")
    return {"first": first["phase_first_s"], "last": last["phase_last_s"], "max_abs": max_abs, "spread": spread,
            "freq": freq, "ripple": spur["ripple_fund_v"], "spur": spur["spur_dbc"], "locked": locked}


def print_settled(figures, run, prefix=""):
    print(f"# {run}")
    print(f"{prefix}phase_first_ps = {figures['first'] * 1e12:.1f}")
    print(f"{prefix}phase_last_ps = {figures['last'] * 1e12:.2f}")
    print(f"{prefix}phase_max_abs_ps = {figures['max_abs'] * 1e12:.2f}")
    print(f"{prefix}phase_spread_ps = {figures['spread'] * 1e12:.2f}")
    print(f"{prefix}fout_mhz = {figures['freq'] / 1e6:.4f}")
    print(f"{prefix}ripple_fund_mv = {figures['ripple'] * 1e3:.4f}")
    print(f"{prefix}spur_dbc = {figures['spur']:.2f}")


def node_state(values, keep):
    """Node voltages from a raw file's last point, by node name, for the nodes that keep accepts."""
    state = {}
    for name, value in values.items():
        node = name[2:-1] if name.lower().startswith("v(") and name.endswith(")") else name
        if "#" in node or node.lower().startswith("i(") or node == "time" or not re.fullmatch(r"[\w.]+", node):
            continue
        if keep(node.lower()):
            state[node.lower()] = value
    return state


def carried(node):
    parts = node.split(".")
    return parts[0] == "xpll" and len(parts) > 1 and (parts[1] in CARRIED_BLOCKS or (len(parts) == 2 and parts[1] in CARRIED_NETS))


# fb first rises 15.6 ck periods after the reset (66.4 to 66.9 ns at the three corners), so the run stops at 17
RESET_PERIODS = 17


def divider_delay(header, netlist, folder, vdd):
    """Delay from the ck edge that launches fb to fb, for the transistor divider at M = N/2 with ck from a
    source with 40 ps edges through a kit buffer, and the reference's delay from its source to the PFD.
    ck runs at a quarter of N*fref, so that a delay longer than a ck period at speed is not taken for a
    short one. The first fb rise after the reset comes from the same gates as every later one, so one
    fb cycle is enough."""
    period = 4 / (N * FREF)
    mods = [(MOD >> bit) & 1 for bit in (2, 1, 0)]
    body = [
        f"vdd vdd 0 {vdd:g}",
        f"vck sck 0 pulse(0 {vdd:g} 0 40p 40p {period / 2 - 40e-12:.6e} {period:.6e})",
        "rck sck ack 200",
        "xbck ck ack vdd 0 sg13g2_buf_2",
        "cck ck 0 12f",
        f"vrst srst 0 pwl(0 {vdd:g} 4n {vdd:g} 4.05n 0)",
        "xbrst rst srst vdd 0 sg13g2_buf_2",
        *[f"vm{bit} mod{bit} 0 {vdd * value:g}" for bit, value in zip((2, 1, 0), mods)],
        "xdiv vdd 0 ck mod2 mod1 mod0 rst fb slot divider",
        "vclr sclr 0 0",
        "xbclr clr sclr vdd 0 sg13g2_buf_2",
        f"vref sref 0 pulse(0 {vdd:g} 2n 100p 100p {TREF / 2 - 100e-12:.6e} {TREF:.6e})",
        "rref sref aref 200",
        "xbref ref aref vdd 0 sg13g2_buf_2",
        "xlref refl ref vdd 0 sg13g2_buf_2",
        "cref ref 0 8f",
        "xpfd vdd 0 ref fb clr up upb dn dnb pfd",
        "xlfb fbl fb vdd 0 sg13g2_buf_2",
        "xlslot slotl slot vdd 0 sg13g2_buf_2",
        "cfb fb 0 8f",
        "cslot slot 0 8f",
    ]
    # the operating point fails both gmin steppings before source stepping finds it, and source stepping
    # alone finds the same one
    lines = [
        "divider delay from ck to fb",
        f".include {header}",
        f".include {netlist}",
        f".include {bench.STDCELL}",
        *body,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option method=trap gminsteps=0",
        "save v(ck) v(fb) v(ref)",
        f"tran 10p {4e-9 + RESET_PERIODS * period:.6e} 0 20p",
        "wrdata waves.txt v(ck) v(fb) v(ref)",
        ".endc",
        ".end",
    ]
    waves, _ = simulate(folder / "divider", "\n".join(lines) + "\n")
    falls = measure("edges", waves, "v(ck)", "--level", vdd / 2, "--edge", "fall")[1].split()
    ck = sorted(edges(waves, "v(ck)", vdd / 2) + [float(x) for x in falls])
    fb = edges(waves, "v(fb)", vdd / 2, 4e-9 + N * period / 2)
    delays = [t - max(c for c in ck if c < t) for t in fb if any(c < t for c in ck)]
    if not delays:
        sys.exit("loop: no fb edge after a ck edge in the divider run")
    return float(np.mean(delays)), edges(waves, "v(ref)", vdd / 2)[0] - 2e-9


def settling_run(header, netlist, folder, vdd, band, curve, vctl, kvco, delay, buffer_delay, settle):
    """Bias, PFD, pump, filter and pre-charge on transistors, the ring and divider from their fits."""
    cells = settling_cells(netlist, folder)
    points = sorted((v, f) for b, v, f in curve if b == band)
    table = ", ".join(f"{v:.6g}, {f:.9g}" for v, f in points)

    # the stand-in's fb crosses mid-rail half a period, its delay and half its 30 ps edge after each
    # whole period
    target_ref = 2.5 * TREF + delay + 15e-12 - PHASE_STEP
    ref_delay = target_ref - buffer_delay
    clr_release = target_ref - 4e-9
    stop = target_ref + settle + TREF / 2
    body = [
        f".func ring_freq(x) = pwl(x, {table})",
        f".param ring_n={N} divider_delay={max(delay, 1e-12):.6e}",
        *controls(vdd, band, ref_delay, clr_release),
        f".ic v(xpll.vctl)={vctl:.6f} v(xpll.vint)={vctl:.6f}",
    ]
    saves = ["v(xpll.ref)", "v(xpll.fb)", "v(xpll.vctl)", "v(xpll.vint)", "v(xpll.ck)"]
    text = deck("enaclk settling run, ring and divider fitted", header, cells, body, saves, stop, SETTLING_STEP,
                raw=True)
    waves, _ = simulate(folder / "settling", text)
    figures = settled_figures(waves, vdd, kvco, target_ref, stop)
    try:
        figures["state"] = node_state(read_raw_last(folder / "settling" / "state.raw"), carried)
    except ValueError as error:
        sys.exit(f"loop: settling run: {error}")
    (folder / "settling" / "state.raw").unlink()
    figures["points"] = points
    return figures


def transistor_run(header, netlist, folder, vdd, band, kvco, state):
    """Every block on transistors: a warm start with the PFD held clear from the settling run's slow
    nodes, then the whole state carried into LOCK_CYCLES reference cycles in lock and CHECK_CYCLES
    cycles after a phase step, made by moving the reference's edges."""
    warm_ref = 2e-9
    body = [*controls(vdd, band, warm_ref, 1.0), *initial_conditions(state), ".ic v(xpll.xvco.n1)=0"]
    saves = ["v(xpll.ref)", "v(xpll.fb)", "v(xpll.ck)", "v(xpll.vctl)"]
    # the warm start's operating point fails both gmin steppings before source stepping finds it (63 s
    # of 138 at typ), and source stepping alone finds the same one in 9 s. On the ring with its restore
    # stage all three failed at typ on the merged extraction (a NaN solution, trouble at ref_pad), while
    # the same deck with 1 Tohm from every node to ground found its operating point directly (43.5 s of
    # CPU in a hand run of the deck of revision fd005b2). That shunt draws about a picoampere a node
    # over the warm start's 37 ns, so the deck with it stands behind the first. The second deck also
    # begins with gmin stepping (noopiter). At fast its direct solution ended in NaN and every stepping
    # after it failed, while gmin stepping from the start found the point.
    text = deck("enaclk transistor run, warm start", header, netlist, body, saves, WARM, TRANSISTOR_STEP, raw=True,
                gmin_steps=False)
    fallback = deck("enaclk transistor run, warm start", header, netlist, body, saves, WARM, TRANSISTOR_STEP,
                    raw=True, rshunt=1e12, newton_first=False)
    waves, warm_cpu = simulate(folder / "warm", text, fallback)
    try:
        warm_state = node_state(read_raw_last(folder / "warm" / "state.raw"), lambda node: node not in DRIVEN)
    except ValueError as error:
        sys.exit(f"loop: warm start: {error}")
    (folder / "warm" / "state.raw").unlink()

    # the reference's phase from the warm run's last fb edge, and its buffer's delay. The window is
    # longer than an fb period, since at N = 10 the last fb edge can fall before the warm start's midpoint.
    fb = edges(waves, "v(xpll.fb)", vdd / 2, WARM - 1.25 * TREF)
    ref = edges(waves, "v(xpll.ref)", vdd / 2)
    if not fb or not ref:
        sys.exit("loop: the warm start gave no fb or ref edges")
    buffer_delay = ref[0] - warm_ref
    first = fb[-1] - WARM + TREF
    while first < 2.5e-9:
        first += TREF

    # The reference keeps its own period from that one edge on, with the step PHASE_STEP early, so
    # that a ring off N * fref shows as a drift of the phase error. Only the first edge's phase is
    # taken from fb, because the warm start gives the ring a phase of its own.
    rises = [first + k * TREF - (PHASE_STEP if k >= LOCK_CYCLES else 0.0)
             for k in range(LOCK_CYCLES + CHECK_CYCLES + 1)]
    stop = rises[-1] + 2e-9
    reference = reference_pwl([rise - buffer_delay for rise in rises], vdd)
    body = [*controls(vdd, band, 0.0, rises[0] - 1e-9, started=True, reference=reference),
            *initial_conditions(warm_state)]
    saves = ["v(xpll.ref)", "v(xpll.fb)", "v(xpll.ck)", "v(xpll.vctl)", "v(xpll.vint)", "v(clk_out)", "i(vdd)"]
    text = deck("enaclk transistor run, lock and phase step", header, netlist, body, saves, stop, TRANSISTOR_STEP)
    waves, cpu = simulate(folder / "check", text)

    figures = check_figures(waves, vdd, kvco, rises[0], stop)
    figures.update(warm_cpu=warm_cpu, cpu=cpu)
    return figures


def lock_window(ref_edges):
    """Whole reference periods in lock, from a quarter period before the second compared edge, so
    that the first comparison after the PFD's release and the step's first pulse are both left out."""
    if len(ref_edges) < LOCK_CYCLES + 1:
        raise ValueError(f"{len(ref_edges)} reference edges, at least {LOCK_CYCLES + 1} needed")
    start = ref_edges[1] - TREF / 4
    stop = start + (LOCK_CYCLES - 1) * TREF
    if stop > ref_edges[LOCK_CYCLES] - PHASE_STEP / 2:
        raise ValueError("the lock window reaches the phase step")
    return start, stop


def check_figures(waves, vdd, kvco, first_ref, stop):
    """Phase errors in lock and from the step on, the ck edges in each reference period, the
    correction, and the spur and power over the cycles in lock."""
    span = ("--from", first_ref - 1e-9, "--to", stop)
    _, listing = measure("phase", waves, "v(xpll.ref)", "v(xpll.fb)", "--level", vdd / 2, *span, "--list")
    rows = [row.split() for row in listing.splitlines() if "=" not in row and row.strip()]
    errors = [float(row[1]) for row in rows]
    ref_edges = [float(row[0]) for row in rows]
    if len(errors) != LOCK_CYCLES + CHECK_CYCLES + 1:
        sys.exit(f"loop: {len(errors)} compared reference edges in the transistor run, "
                 f"{LOCK_CYCLES + CHECK_CYCLES + 1} expected")
    try:
        counts = ck_counts(ref_edges, edges(waves, "v(xpll.ck)", vdd / 2, ref_edges[0], ref_edges[-1]))
        deviations = count_deviations(counts, ref_edges)
        start, end = lock_window(ref_edges)
    except ValueError as error:
        sys.exit(f"loop: transistor run: {error}")
    locked = ("--from", start, "--to", end)
    spur, _ = measure("spur", waves, "v(xpll.vctl)", "--fref", FREF, "--kvco", abs(kvco), *locked)
    supply, _ = measure("mean", waves, "i(vdd)", *locked)
    vctl_lock, _ = measure("mean", waves, "v(xpll.vctl)", *locked)
    step = errors[LOCK_CYCLES:]
    try:
        g, _ = correction_factor(step)
        right_sign = corrects(step)
        counted = counts_hold(deviations)
    except ValueError as error:
        sys.exit(f"loop: transistor run: {error}")
    return {"lock_errors": errors[:LOCK_CYCLES], "errors": step, "counts": counts, "deviations": deviations,
            "counted": counted, "g": g, "right_sign": right_sign, "spur": spur["spur_dbc"], "ripple": spur["ripple_fund_v"],
            "power": -supply["mean"] * vdd, "vctl": vctl_lock["mean"]}


def record_deck(header, netlist, vdd):
    """Pump currents and frozen leakage over the window, R1, C1 and C2, the PFD's reset width and the
    pre-charge levels and time constant, each block alone with the bias block's currents."""
    low, high = bench.FAST_END, vdd - bench.SLOW_HEADROOM
    step = (high - low) / (TABLE_POINTS - 1)
    return f"""loop model records
.include {header}
.include {netlist}
.include {bench.STDCELL}
vdd vdd 0 {vdd:g}
vbias_en bias_en_in 0 {vdd:g}
xbias_en bias_en bias_en_in vdd 0 sg13g2_buf_2
xbias vdd 0 bias_en ipump icore idcc bias
xmicore icore icore vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.36u
xmidcc idcc idcc vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
cw_ipump ipump 0 20f

vup upi 0 0
vupb upbi 0 {vdd:g}
vdn dni 0 0
vdnb dnbi 0 {vdd:g}
vfz fzi 0 0
xbup up upi vdd 0 sg13g2_buf_2
xbupb upb upbi vdd 0 sg13g2_buf_2
xbdn dn dni vdd 0 sg13g2_buf_2
xbdnb dnb dnbi vdd 0 sg13g2_buf_2
xbfz fz fzi vdd 0 sg13g2_buf_2
vpump vc 0 {low:g}
xpump vdd 0 up upb dn dnb fz ipump vc pump

vfa fa 0 0 ac 0
vfb fb 0 0 ac 0
xfilter fa fb 0 filter

vref sref 0 pulse(0 {vdd:g} 5n 100p 100p 9.9n 20n)
rref sref aref 200
xbref ref aref vdd 0 sg13g2_buf_2
vfbk sfbk 0 pulse(0 {vdd:g} 5n 100p 100p 9.9n 20n)
rfbk sfbk afbk 200
xbfbk fbk afbk vdd 0 sg13g2_buf_2
vclr clr 0 0
xpfd vdd 0 ref fbk clr pup pupb pdn pdnb pfd
cpup pup 0 7f
cpupb pupb 0 7f
cpdn pdn 0 7f
cpdnb pdnb 0 7f

vpre prei 0 pwl(0 0 10n 0 10.1n {vdd:g} 250n {vdd:g} 250.1n 0)
vmid midi 0 pwl(0 0 250n 0 250.1n {vdd:g})
xbpre pre prei vdd 0 sg13g2_buf_2
xbmid mid midi vdd 0 sg13g2_buf_2
xprecharge vdd 0 pctl pint pre mid ready precharge
xpfilter pctl pint 0 filter
xlready readyl ready vdd 0 sg13g2_buf_2
.ic v(pctl)={vdd / 2:g} v(pint)={vdd / 2:g}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter vdn dc={vdd:g}
alter vdnb dc=0
dc vpump {low:g} {high + step / 2:g} {step:g}
let source = i(vpump)
alter vdn dc=0
alter vdnb dc={vdd:g}
alter vup dc={vdd:g}
alter vupb dc=0
dc vpump {low:g} {high + step / 2:g} {step:g}
let sink = -i(vpump)
alter vup dc=0
alter vupb dc={vdd:g}
alter vfz dc={vdd:g}
dc vpump {low:g} {high + step / 2:g} {step:g}
let leak = i(vpump)
let source = dc1.source
let sink = dc2.sink
wrdata pump.txt source sink leak

alter vfa dc=1
op
let r1 = 1 / abs(i(vfa))
print r1
alter vfa dc=0
alter vfb ac=1
ac lin 1 1meg 1meg
let c1 = abs(imag(i(vfb))) / (2 * pi * 1e6)
print c1
alter vfb ac=0
alter vfa ac=1
ac lin 1 1meg 1meg
let c2 = abs(imag(i(vfa))) / (2 * pi * 1e6)
print c2

tran 5p 450n 0 1n
meas tran up_rise when v(pup)={vdd / 2:g} rise=2
meas tran up_fall when v(pup)={vdd / 2:g} fall=2
meas tran dn_rise when v(pdn)={vdd / 2:g} rise=2
meas tran dn_fall when v(pdn)={vdd / 2:g} fall=2
let pfd_reset = (up_fall - up_rise + dn_fall - dn_rise) / 2
print pfd_reset
meas tran precharge_fast find v(pctl) at=245n
meas tran precharge_mid find v(pctl) at=445n
let level = {vdd / 2:g} + 0.632 * (precharge_fast - {vdd / 2:g})
meas tran reach when v(pint)=$&level fall=1
let precharge_tau = reach - 10.1n
print precharge_fast precharge_mid precharge_tau
.endc
.end
"""


SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(word):
    """A SPICE number with an optional scale suffix (16f, 0.4p, 2.5meg)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", word.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {word}")
    return float(match.group(1)) * SPICE_SCALE.get(match.group(2), 1.0)


def wire_load(text, net):
    """Sum of the capacitors from net to vss at the level of the top subcircuit's text."""
    total = 0.0
    found = False
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 4 and words[0].lower().startswith("c") and {words[1].lower(), words[2].lower()} == {net, "vss"}:
            total += spice_number(words[3])
            found = True
    if not found:
        raise ValueError(f"no wire load on {net}")
    return total


def printed_values(text, names):
    """Each of names from an ngspice log's 'name = value' lines, exactly once and finite."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        if name in values:
            raise ValueError(f"{name} printed twice")
        try:
            values[name] = float(match.group(2))
        except ValueError:
            raise ValueError(f"unread value for {name}: {match.group(2)}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"no {', '.join(missing)} in the log")
    if not all(map(math.isfinite, values.values())):
        raise ValueError("a printed value is not a finite number")
    return values


LOADS = ("c_pump", "c_ring", "c_precharge")


def vctl_load(header, netlist, folder, vdd, band, vctl):
    """Capacitance that the blocks other than the filter put on vctl at the lock point, taken at fref
    (the pump idle, the ring's control input, the pre-charge with pre and mid low), and the top
    level's wire load. The ring is held at its operating point, which sets its control device as
    in the running ring, because that device sees only the slow mirror nodes."""
    bits = [(band >> bit) & 1 for bit in (3, 2, 1, 0)]
    lines = [
        "vctl loads",
        f".include {header}",
        f".include {netlist}",
        f"vdd vdd 0 {vdd:g}",
        f"vbias_en bias_en 0 {vdd:g}",
        "xbias vdd 0 bias_en ipump icore idcc bias",
        "xmidcc idcc idcc vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u",
        "cw_ipump ipump 0 20f",
        "vup up 0 0",
        f"vupb upb 0 {vdd:g}",
        "vdn dn 0 0",
        f"vdnb dnb 0 {vdd:g}",
        "vfz fz 0 0",
        f"vpump pump_out 0 {vctl:.6f} ac 1",
        "xpump vdd 0 up upb dn dnb fz ipump pump_out pump",
        *[f"vb{bit} b{bit} 0 {vdd * value:g}" for bit, value in zip((3, 2, 1, 0), bits)],
        f"vring ring_in 0 {vctl:.6f} ac 1",
        "xvco vdd 0 ring_in b3 b2 b1 b0 icore ck vring vco",
        f"vprecharge precharge_in 0 {vctl:.6f} ac 1",
        f"vprecharge_int precharge_int 0 {vctl:.6f}",
        "xprecharge vdd 0 precharge_in precharge_int 0 0 ready precharge",
        ".control",
        "set num_threads=1",
        f"ac lin 1 {FREF:g} {FREF:g}",
        f"let c_pump = abs(imag(i(vpump))) / (2 * pi * {FREF:g})",
        f"let c_ring = abs(imag(i(vring))) / (2 * pi * {FREF:g})",
        f"let c_precharge = abs(imag(i(vprecharge))) / (2 * pi * {FREF:g})",
        "print " + " ".join(LOADS),
        ".endc",
        ".end",
    ]
    work = folder / "vctl_load"
    work.mkdir(parents=True, exist_ok=True)
    (work / "deck.sp").write_text("\n".join(lines) + "\n")
    log = bench.ngspice(work, "deck.sp", "ngspice.log")
    try:
        loads = printed_values(log, LOADS)
        loads["c_wire"] = wire_load((ROOT / "circuits" / "enaclk.spice").read_text(), "vctl")
    except ValueError as error:
        sys.exit(f"loop: vctl load: {error}")
    return loads


def record_values(header, netlist, folder, vdd):
    """The scalars and the pump table of record_deck's run."""
    work = folder / "records"
    work.mkdir(parents=True, exist_ok=True)
    (work / "deck.sp").write_text(record_deck(header, netlist, vdd))
    log = bench.ngspice(work, "deck.sp", "ngspice.log")
    scalars = {}
    for line in log.splitlines():
        match = re.match(r"\s*(r1|c1|c2|pfd_reset|precharge_fast|precharge_mid|precharge_tau)\s*=\s*(\S+)", line)
        if match:
            scalars[match.group(1)] = float(match.group(2))
    missing = {"r1", "c1", "c2", "pfd_reset", "precharge_fast", "precharge_mid", "precharge_tau"} - set(scalars)
    if missing or not all(map(math.isfinite, scalars.values())):
        sys.exit(f"loop: the record run gave no {', '.join(sorted(missing)) or 'finite figures'}")
    pump = np.loadtxt(work / "pump.txt", skiprows=1, ndmin=2)
    if pump.shape != (TABLE_POINTS, 4):
        sys.exit(f"loop: the record run's pump table has shape {pump.shape}")
    return scalars, pump


def header_corner(text, vdd):
    """Name of the one corner of the locked limits or the crossings whose process, passives and
    temperature the header's text sets, at the supply vdd."""
    found = {}
    for key, pattern in (("process", r"cornerMOSlv\.lib\s+mos_(\w+)"), ("res", r"cornerRES\.lib\s+res_(\w+)"),
                         ("cap", r"cornerCAP\.lib\s+cap_(\w+)"), ("hbt", r"cornerHBT\.lib\s+hbt_(\w+)"),
                         ("temp", r"^\s*\.temp\s+(\S+)")):
        values = re.findall(pattern, text, re.MULTILINE | re.IGNORECASE)
        if len(values) != 1:
            raise ValueError(f"the header sets {key} {len(values)} times")
        found[key] = values[0].lower()
    try:
        temp = float(found["temp"])
    except ValueError:
        raise ValueError(f"unread temperature in the header: {found['temp']}") from None
    names = [name for name, corner in bench.run.corner_table().items()
             if corner["process"] == found["process"] and float(corner["temp"]) == temp
             and abs(float(corner["vdd"]) - vdd) < 1e-6
             and all(corner.get(key, "typ") == found[key] for key in ("res", "cap", "hbt"))]
    if len(names) != 1:
        raise ValueError(f"{len(names)} corners have the header's {found['process']}, {temp:g} C, {vdd:g} V "
                         f"and passives {found['res']}, {found['cap']}, {found['hbt']}")
    return names[0]


def model_params(corner, vdd, curve, delay, load, records, delay_lines):
    """The model's parameter file from the runs at this corner: the chosen band's curve, the divider
    delay, the records of record_deck's run, c2 with load, the other blocks' capacitance on vctl, and
    the lines of the ring's lag and the pump's tail."""
    scalars, pump = dict(records[0]), records[1]
    temp = os.environ.get("SIGNOFF_TEMP") or bench.run.corner_table()[corner]["temp"]
    lines = [f"# written by benches/loop.py at {corner}: the loop bench's own runs", f"corner {corner}",
             f"vdd {vdd:g}", f"temp {temp}", f"fref {FREF:g}",
             f"window {bench.FAST_END:g} {vdd - bench.SLOW_HEADROOM:g}"]
    lines += [f"curve {band} {v:.6f} {f:.6e}" for band, v, f in sorted(curve)]
    lines += [f"pump {row[0]:.6f} {row[1]:.6e} {row[2]:.6e}" for row in pump]
    lines += [f"leak {row[0]:.6f} {row[3]:.6e}" for row in pump]
    scalars["c2"] += load
    lines.append("# c2 holds the filter's c2 and every other block's load on vctl")
    lines += [f"{name} {scalars[name]:.6e}" for name in ("pfd_reset", "r1", "c1", "c2", "precharge_fast",
                                                          "precharge_mid", "precharge_tau")]
    lines.append(f"divider_delay {delay:.6e}")
    lines += delay_lines
    return "\n".join(lines) + "\n"


def model_step(params, band, vctl, step, cycles, n=None, gain=1.0, charge=0.0, offset=0.0):
    """The model's errors after the same step from the same vctl and its correction factor, with the
    pump's current scaled by gain, charge coulombs into vctl each reference cycle and the ring offset
    from its curve by a share."""
    if not MODEL.exists():
        raise ValueError(f"the loop model {MODEL.relative_to(ROOT)} is missing (make model)")
    command = [str(MODEL), "step", str(params), "--band", str(band), "--n", str(n or N), "--vctl", f"{vctl:.6f}",
               "--step", f"{step:.6e}", "--cycles", str(cycles), "--gain", f"{gain:.9g}", "--charge", f"{charge:.9g}",
               "--offset", f"{offset:.9g}"]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise ValueError(f"the model failed: {result.stderr.strip() or result.stdout.strip()}")
    errors, factor = parse_model_step(result.stdout)
    if len(errors) != cycles:
        raise ValueError(f"the model printed {len(errors)} cycles, {cycles} asked for")
    return errors, factor


def child_cpu():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


class Stopwatch:
    """CPU time of the bench's child processes, part by part."""

    def __init__(self):
        self.parts = {}
        self.mark = child_cpu()

    def lap(self, name):
        now = child_cpu()
        self.parts[name] = self.parts.get(name, 0.0) + now - self.mark
        self.mark = now


class Printer:
    """Figures of one modulus: at N = 20 by their own names, at any other with the modulus in the name
    ahead of its unit (gain_match_n10_pct)."""

    UNITS = ("_pct", "_ps", "_ns", "_mhz_per_v", "_mhz", "_per_v", "_v", "_mv", "_dbc", "_mw", "_ff", "_fc", "_s")

    def __init__(self, n):
        self.tag = "" if n == 20 else f"_n{n}"
        self.lead = "" if n == 20 else f"N = {n}: "

    def name(self, name):
        for unit in self.UNITS:
            if name.endswith(unit):
                return name[:-len(unit)] + self.tag + unit
        return name + self.tag

    def figure(self, name, text):
        print(f"{self.name(name)} = {text}")

    def note(self, text):
        print(f"# {self.lead}{text}")


def warm_offset(waves, vdd, points):
    """vctl and the ring's frequency and offset from the stand-in's curve, the points (vctl, Hz) that the
    settling run followed, over the warm start's later part, where the PFD is held clear and the ring
    runs on its own."""
    span = ("--from", WARM * OFFSET_FROM, "--to", WARM)
    ck = edges(waves, "v(xpll.ck)", vdd / 2, *span[1::2])
    vctl = measure("mean", waves, "v(xpll.vctl)", *span)[0]["mean"]
    freq, offset = ring_offset(ck, vctl, points)
    return vctl, freq, offset


def closed_loop(header, netlist, folder, vdd, corner, settle, say):
    """Search, settling run, transistor run, the model on the same step and the lock verdict at the
    modulus that use_modulus set."""
    folder.mkdir(parents=True, exist_ok=True)
    clock = Stopwatch()

    # band and preset from the ring's curves at this corner
    try:
        band, fast = ring.measured_search(header, netlist, folder, vdd, N * FREF, CURVE_STEPS_PER_CYCLE)
        for trial, freq in fast.items():
            say.figure(f"search_band{trial:02d}_mhz", f"{freq / 1e6:.1f}")
        clock.lap("search")
        curve = ring.local_curve(header, netlist, folder, vdd, band, fast[band], N * FREF, CURVE_POINTS,
                                 LOCAL_POINTS, CURVE_STEPS_PER_CYCLE)
        clock.lap("curve")
        vctl, kvco = ring.lock_point(curve, band, N * FREF)
    except ring.RingError as error:
        sys.exit(f"loop: N = {N}: {error}")
    say.figure("band", band)
    say.figure("vctl_preset_v", f"{vctl:.4f}")
    say.figure("kvco_mhz_per_v", f"{kvco / 1e6:.1f}")

    delay, buffer_delay = divider_delay(header, netlist, folder, vdd)
    clock.lap("divider")
    say.figure("divider_delay_ps", f"{delay * 1e12:.1f}")
    say.figure("ref_buffer_delay_ps", f"{buffer_delay * 1e12:.1f}")

    settling = settling_run(header, netlist, folder, vdd, band, curve, vctl, kvco, delay, buffer_delay, settle)
    clock.lap("settling")
    say.note("settling run: ring and divider fitted to their benches, every other block on transistors")
    for name in ("first", "last", "max_abs", "spread"):
        say.figure(f"settling_phase_{name}_ps", f"{settling[name] * 1e12:.2f}")
    say.figure("settling_fout_mhz", f"{settling['freq'] / 1e6:.4f}")
    say.figure("settling_ripple_fund_mv", f"{settling['ripple'] * 1e3:.4f}")
    say.figure("settling_spur_dbc", f"{settling['spur']:.2f}")
    say.figure("settling_locked", int(settling["locked"]))

    check = transistor_run(header, netlist, folder, vdd, band, kvco, settling["state"])
    clock.lap("transistor")
    errors = check["errors"]
    say.note("transistor run: every block on transistors, from the settling run's state")
    counts = check["counts"] + [None]
    for cycle, error in enumerate(check["lock_errors"] + errors):
        name = f"lock cycle {cycle}" if cycle < LOCK_CYCLES else f"cycle {cycle - LOCK_CYCLES}"
        count = "-" if counts[cycle] is None else counts[cycle]
        say.note(f"{name} error {error * 1e12:.1f} ps, ck edges in the reference period that follows {count}")
    say.figure("lock_phase_max_abs_ps", f"{max(abs(error) for error in check['lock_errors'][1:]) * 1e12:.1f}")
    say.figure("step_ps", f"{errors[0] * 1e12:.1f}")
    say.figure("vctl_lock_v", f"{check['vctl']:.4f}")
    say.figure("ck_per_ref_min", min(check["counts"]))
    say.figure("ck_per_ref_max", max(check["counts"]))
    say.figure("ck_count_deviation_max", max(map(abs, check["deviations"])))
    say.figure("ck_count_excess", sum(check["deviations"]))
    say.figure("correction_transistor", f"{check['g']:.4f}")
    say.figure("correction_sign", int(check["right_sign"]))
    say.figure("ripple_fund_mv", f"{check['ripple'] * 1e3:.4f}")
    say.figure("spur_dbc", f"{check['spur']:.2f}")
    say.figure("power_mw", f"{check['power'] * 1e3:.3f}")

    # the ring against the stand-in's curve while the PFD is held clear
    try:
        warm_vctl, warm_freq, offset = warm_offset(folder / "warm" / "waves.txt", vdd, settling["points"])
    except ValueError as error:
        sys.exit(f"loop: N = {N}: warm start: {error}")
    say.figure("warm_vctl_v", f"{warm_vctl:.5f}")
    say.figure("warm_ring_mhz", f"{warm_freq / 1e6:.4f}")
    say.figure("ring_offset_pct", f"{100 * offset:.4f}")

    # the model's records at this modulus' lock point, with the other blocks' load on vctl in c2
    loads = vctl_load(header, netlist, folder, vdd, band, vctl)
    for name, value in loads.items():
        say.figure(f"vctl_load_{name[2:]}_ff", f"{value * 1e15:.1f}")
    records = record_values(header, netlist, folder, vdd)
    clock.lap("records")
    try:
        lag, tail = delays.measure(folder / "delays", header, netlist, vdd, band, vctl, records[0]["pfd_reset"],
                                   timing=delays.timing_for(N * FREF, delays.SHORT_TIMING))
    except delays.DelayError as error:
        sys.exit(f"loop: N = {N}: {error}")
    clock.lap("delays")
    say.figure("ring_lag_ns", f"{lag['lag'] * 1e9:.4g}")
    say.figure("ring_lag_rise_ns", f"{lag['rise'] * 1e9:.4g}")
    say.figure("ring_lag_fall_ns", f"{lag['fall'] * 1e9:.4g}")
    for name, item in tail["halves"].items():
        say.figure(f"pump_{name}_pulse_fc", f"{abs(item['pulse']) * 1e15:.4g}")
        say.figure(f"pump_{name}_tail_fc", f"{abs(item['tail']) * 1e15:.4g}")
    say.figure("pump_tail_share", f"{tail['share']:.4g}")
    say.figure("pump_tail_ns", f"{tail['delay'] * 1e9:.4g}")
    params = folder / "loop_params.txt"
    params.write_text(model_params(corner, vdd, curve, delay, sum(loads.values()), records,
                                   delays.records(lag, tail)))

    # the model on the same step, then fitted with a gain scale and a charge and run on
    def respond(gain, charge, cycles):
        return model_step(params, band, vctl, errors[0], cycles, gain=gain, charge=charge, offset=offset)[0]

    try:
        model_errors, g_model = model_step(params, band, vctl, errors[0], len(errors))
        verdict = lock_judgement(errors, offset, respond)
    except ValueError as error:
        sys.exit(f"loop: N = {N}: {error}")
    clock.lap("model")
    say.note("model: the same step from the lock point of the measured curve")
    for cycle, error in enumerate(model_errors):
        say.note(f"model cycle {cycle} error {error * 1e12:.1f} ps")
    say.figure("correction_model", f"{g_model:.4f}")
    say.figure("agreement_pct", f"{agreement_pct(model_errors, errors, errors[0]):.2f}")
    say.figure("fit_gain", f"{verdict['gain']:.4f}")
    say.figure("fit_charge_fc", f"{verdict['charge'] * 1e15:.4f}")
    say.figure("fit_residual_ps", f"{verdict['residual'] * 1e12:.2f}")
    say.figure("gain_match_pct", f"{100 * abs(verdict['gain'] - 1):.2f}")
    say.figure("run_on_max_abs_ps", f"{verdict['max_abs'] * 1e12:.2f}")
    say.figure("run_on_spread_ps", f"{verdict['spread'] * 1e12:.2f}")
    say.figure("run_on_fout_mhz", f"{verdict['freq'] / 1e6:.5f}")
    locked = settling["locked"] and check["right_sign"] and check["counted"] and verdict["locked"]
    say.figure("locked", int(locked))

    say.figure("warm_cpu_s", f"{check['warm_cpu']:.0f}")
    say.figure("check_cpu_s", f"{check['cpu']:.0f}")
    for name, seconds in clock.parts.items():
        say.figure(f"cpu_{name}_s", f"{seconds:.0f}")
    say.figure("modulus_cpu_s", f"{sum(clock.parts.values()):.0f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--dir")
    parser.add_argument("--netlist", help="cell netlist in place of circuits/ (development)")
    parser.add_argument("--whole", action="store_true", help="the whole transistor loop from the preset instead")
    parser.add_argument("--settle", type=float, help="run time after the phase step, s (default SETTLING_TIME, "
                                                  "SETTLE with --whole)")
    parser.add_argument("--preset", nargs=3, type=float, metavar=("BAND", "VCTL", "KVCO"),
                        help="skip the search and take the curve's lock point as given (development, --whole only)")
    parser.add_argument("--modulus", type=int, action="append",
                        help="run this N alone, again for more (development; default N = 20, and 10 at slow and fast)")
    args = parser.parse_args()
    header, netlist, folder, vdd = bench.setup(args.corner, args.dir, "loop", args.netlist)

    # sign-off passes no --corner, so the parameter file's corner is read back from the header
    try:
        corner = header_corner(pathlib.Path(header).read_text(), vdd)
    except ValueError as error:
        sys.exit(f"loop: {error}")

    if args.whole:
        if args.preset:
            band, vctl, kvco = int(args.preset[0]), args.preset[1], args.preset[2]
        else:
            try:
                band, fast = ring.measured_search(header, netlist, folder, vdd, N * FREF, CURVE_STEPS_PER_CYCLE)
                curve = ring.local_curve(header, netlist, folder, vdd, band, fast[band], N * FREF, CURVE_POINTS,
                                         LOCAL_POINTS, CURVE_STEPS_PER_CYCLE)
                vctl, kvco = ring.lock_point(curve, band, N * FREF)
            except ring.RingError as error:
                sys.exit(f"loop: {error}")
        print(f"band = {band}")
        print(f"vctl_preset_v = {vctl:.4f}")
        print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
        whole_run(header, netlist, folder, vdd, band, vctl, kvco, args.settle or SETTLE)
        return
    if args.preset:
        sys.exit("loop: --preset needs --whole, since the settling run needs the measured curve")

    for n in args.modulus or MODULI.get(corner, (20,)):
        try:
            use_modulus(n)
        except ValueError as error:
            sys.exit(f"loop: {error}")
        closed_loop(header, netlist, folder if n == 20 else folder / f"n{n}", vdd, corner, args.settle or SETTLING_TIME,
                    Printer(n))

    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"bench_cpu_s = {child_cpu() + own.ru_utime + own.ru_stime:.0f}")


if __name__ == "__main__":
    main()
