#!/usr/bin/env python3
"""Write doc/crossings.md from the runs of make crossings."""
import argparse
import math
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import run  # noqa: E402

LIMITS = ROOT / "signoff" / "enaclk.limits.toml"
BENCHES = ("vco", "dcc", "model")
OUTPUTS = (1000, 500)
COMMAND = "make crossings (python3 doc/crossings.py build/run/crossings doc/crossings.md --revision REVISION)"

# label, bench, figure, row of the locked limits
ROWS = [
    ("fmin (MHz)", "vco", "fmin_mhz", "range_low"),
    ("fmax (MHz)", "vco", "fmax_mhz", "range_high"),
    ("overlap (%)", "vco", "overlap_pct", "band_overlap"),
    ("duty at 1000 MHz (%)", "dcc", "duty_pct_1000", "duty"),
    ("duty at 500 MHz (%)", "dcc", "duty_pct_500", "duty"),
    ("bw_min (MHz)", "model", "bw_min_mhz", "bandwidth_low"),
    ("bw_max (MHz)", "model", "bw_max_mhz", "bandwidth_high"),
    ("peaking (dB)", "model", "peaking_db", "peaking"),
    ("jitter (ps, estimate)", "model", "jitter_ps", "jitter"),
    ("lock time (µs)", "model", "lock_time_us", "lock_time"),
    ("holdover (%)", "model", "hold_drift_pct", "holdover"),
]

# figures that help to read the rows, printed where the bench gave them (the first of several names found)
DETAILS = [
    ("s, largest", "vco", "s_max"),
    ("r, largest", "vco", "r_max"),
    ("band 0 at the fast end (MHz)", "vco", "band0_fast_mhz"),
    ("band 15 at the slow end (MHz)", "vco", "band15_slow_mhz"),
    ("dcc band at 1000 MHz", "dcc", ("search_band_1000", "band_1000")),
    ("dcc control at 1000 MHz (V)", "dcc", "vctl_v_1000"),
    ("ring at 1000 MHz (MHz)", "dcc", "freq_mhz_1000"),
    ("raw duty at 1000 MHz (%)", "dcc", "raw_pct_1000"),
    ("corrector's vc at 1000 MHz (V)", "dcc", "vc_v_1000"),
    ("dcc band at 500 MHz", "dcc", ("search_band_500", "band_500")),
    ("dcc control at 500 MHz (V)", "dcc", "vctl_v_500"),
    ("ring at 500 MHz (MHz)", "dcc", "freq_mhz_500"),
    ("raw duty at 500 MHz (%)", "dcc", "raw_pct_500"),
    ("corrector's vc at 500 MHz (V)", "dcc", "vc_v_500"),
    ("model's band at N = 20", "model", "band_case"),
    ("model's lock point at N = 20 (V)", "model", "vctl_case_v"),
    ("jitter from bias and mirrors (ps)", "model", "jitter_bias_ps"),
    ("jitter from R1 (ps)", "model", "jitter_r1_ps"),
    ("jitter from the ring's stages (ps)", "model", "jitter_ring_ps"),
    ("jitter from Rs (ps)", "model", "jitter_rs_ps"),
    ("jitter from the pump (ps)", "model", "jitter_pump_ps"),
]

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
OUTPUT_BAND = re.compile(r"^band_(\d+)$")
# the model's notes on a cold start that fails or a lock point that the search cannot leave
MODEL_NOTE = re.compile(r"^#\s*(no lock point|lock_time .*(cal_fail|no lock))")


class InputError(Exception):
    pass


def limits(path=LIMITS):
    try:
        with open(path, "rb") as handle:
            specs = {spec["name"]: spec for spec in tomllib.load(handle)["spec"]}
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise InputError(f"can't read the limits in {path}: {error}") from error
    for _, _, _, name in ROWS:
        if name not in specs or ("min" not in specs[name] and "max" not in specs[name]):
            raise InputError(f"{path.name} has no limit for row {name}")
    return specs


def read_figures(text, where):
    """name = value lines of a bench's output; a duty_pct belongs to the output of the band_NNNN line before it."""
    figures, notes = {}, []
    output = None
    for line in text.splitlines():
        if MODEL_NOTE.match(line):
            notes.append(line.lstrip("# ").strip())
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        band = OUTPUT_BAND.match(name)
        if band:
            output = int(band.group(1))
        if name == "duty_pct":
            if output is None:
                raise InputError(f"{where}: duty_pct before any band_NNNN line")
            name = f"duty_pct_{output}"
        try:
            figures[name] = float(value)
        except ValueError as error:
            raise InputError(f"{where}: figure {name} is not a number ({value})") from error
    return figures, notes


def read_run(folder):
    """One bench's run: its figures, exit status, error lines, notes and CPU time."""
    folder = pathlib.Path(folder)
    paths = {name: folder / name for name in ("out.txt", "err.txt", "status", "cpu.txt")}
    for name in ("out.txt", "err.txt", "status"):
        if not paths[name].exists():
            raise InputError(f"{folder} has no {name}")
    try:
        status = int(paths["status"].read_text().split()[0])
    except (IndexError, ValueError) as error:
        raise InputError(f"{paths['status']} holds no exit status") from error
    figures, notes = read_figures(paths["out.txt"].read_text(errors="replace"), paths["out.txt"])
    errors = []
    if status != 0:
        lines = [line.strip() for line in paths["err.txt"].read_text(errors="replace").splitlines() if line.strip()]
        errors = [line for line in lines if line.startswith(f"{folder.name}:")] or lines[-1:]
        errors = errors or [f"exit status {status}, nothing on stderr"]
    cpu = None
    if paths["cpu.txt"].exists():
        try:
            cpu = sum(float(word) for word in paths["cpu.txt"].read_text().split()[-2:])
        except ValueError:
            cpu = None
    return {"status": status, "figures": figures, "errors": errors, "notes": notes, "cpu_s": cpu}


def read_all(folder, crossings):
    runs = {}
    for crossing in crossings:
        for bench in BENCHES:
            runs[(crossing, bench)] = read_run(pathlib.Path(folder) / crossing / bench)
        for _, bench, figure, _ in ROWS:
            item = runs[(crossing, bench)]
            if item["status"] == 0 and figure not in item["figures"]:
                raise InputError(f"{crossing}: the {bench} bench passed without printing {figure}")
    return runs


def limit_text(spec):
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}"
    if "max" in spec:
        return f"≤ {spec['max']:g}"
    return f"≥ {spec['min']:g}"


def meets(value, spec):
    if math.isnan(value):
        return False
    return spec.get("min", -math.inf) <= value <= spec.get("max", math.inf)


def number(value):
    if math.isnan(value) or math.isinf(value):
        return str(value)
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.4g}"


def cell(run_item, figure, spec):
    if figure not in run_item["figures"]:
        return "failed"
    value = run_item["figures"][figure]
    if meets(value, spec):
        return number(value)
    return f"{number(value)} (missed)"


def misses(runs, crossings, specs):
    found = []
    for crossing in crossings:
        for label, bench, figure, name in ROWS:
            item = runs[(crossing, bench)]
            if figure in item["figures"] and not meets(item["figures"][figure], specs[name]):
                stretch = ", a stretch row" if specs[name].get("stretch") else ""
                found.append(f"{crossing}: {label} is {number(item['figures'][figure])} against "
                             f"{limit_text(specs[name])}{stretch}")
    return found


def failures(runs, crossings):
    found = []
    for crossing in crossings:
        for bench in BENCHES:
            item = runs[(crossing, bench)]
            for error in item["errors"]:
                found.append(f"{crossing}, {bench} bench: `{error}`")
            for note in item["notes"]:
                found.append(f"{crossing}, {bench} bench: {note}")
    return found


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


def render(runs, corners, specs, revision=None):
    crossings = [corner["name"] for corner in corners]
    lines = [f"<!-- generated by {COMMAND} -->", "", "# Crossings", ""]
    lines += [
        "The vco, dcc and model benches are run once, outside CI, at each crossing of the specification's "
        "supply, temperature and process ranges that no locked corner holds. A crossing combines a corner of "
        "the MOS models with a supply, a temperature and a corner of the passives (rppd, cap_cmim and the "
        "bipolar models, kit corner names):",
        "",
    ]
    lines += table(["Crossing", "MOS", "vdd (V)", "temp (°C)", "res, cap, hbt"],
                   [[corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
                     ", ".join(corner.get(key, "typ") for key in ("res", "cap", "hbt"))] for corner in corners])
    lines += [
        "",
        "The ring is its merged extraction (make pex) and the other blocks their schematics, as make "
        "crossings runs them. "
        "fmin, fmax and overlap are the vco bench's tuning curves at the control window's ends, and the duty "
        "is clk_out after the corrector and the gate with ck from the ring itself. At each output the dcc "
        "bench takes the band that the logic's search leaves there and the control where that band's curve "
        "crosses the output, and runs from the corrector's preset. The other rows come from the loop model "
        "fitted by the model bench at that crossing, and the jitter is an estimate from simulated "
        "sensitivities and device noise. The holdover is the model's drift of the frozen filter from the "
        "freeze on; the step that the pump puts on vctl before the loss flag freezes it is not included. "
        "Each bench's run is kept in build/run/crossings/CROSSING/BENCH.",
        "",
    ]
    if revision:
        lines += [f"The runs were made at revision {revision}.", ""]
    lines += [
        "## Results",
        "",
    ]
    rows = []
    for label, bench, figure, name in ROWS:
        stretch = " (stretch)" if specs[name].get("stretch") else ""
        rows.append([label, limit_text(specs[name]) + stretch] +
                    [cell(runs[(crossing, bench)], figure, specs[name]) for crossing in crossings])
    lines += table(["Row", "Limit"] + crossings, rows)

    lines += ["", "## Misses and failures", ""]
    missed, failed = misses(runs, crossings, specs), failures(runs, crossings)
    if not missed and not failed:
        lines.append("Every row is met at every crossing, and every bench ran to its end.")
    if missed:
        lines += ["Rows missed:", ""] + [f"- {item}" for item in missed] + [""]
    if failed:
        lines += ["Benches that failed, with their error lines, and the model's notes on cold starts that "
                  "did not lock:", ""] + [f"- {item}" for item in failed]
    if lines[-1] != "":
        lines.append("")

    lines += ["## Operating points", ""]
    rows = []
    for label, bench, names in DETAILS:
        names = (names,) if isinstance(names, str) else names
        values = [next((figures[name] for name in names if name in figures), None)
                  for figures in (runs[(crossing, bench)]["figures"] for crossing in crossings)]
        if any(value is not None for value in values):
            rows.append([label] + ["" if value is None else number(value) for value in values])
    lines += table(["Figure"] + crossings, rows)

    lines += ["", "## CPU", "", "User and system CPU of each bench's run (s), ngspice included.", ""]
    rows = []
    for bench in BENCHES:
        values = [runs[(crossing, bench)]["cpu_s"] for crossing in crossings]
        rows.append([bench] + ["" if value is None else f"{value:.0f}" for value in values])
    totals = [sum(runs[(crossing, bench)]["cpu_s"] or 0 for bench in BENCHES) for crossing in crossings]
    rows.append(["all three"] + [f"{value:.0f}" for value in totals])
    lines += table(["Bench"] + crossings, rows)
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder with CROSSING/BENCH/ of every run")
    parser.add_argument("output")
    parser.add_argument("--revision", help="the revision that the runs were made at")
    args = parser.parse_args()
    try:
        corners = run.read_corners(run.CROSSINGS)
        specs = limits()
        runs = read_all(args.runs, [corner["name"] for corner in corners])
        text = render(runs, corners, specs, args.revision)
    except (InputError, run.CornerError) as error:
        sys.exit(f"crossings.py: {error}")
    pathlib.Path(args.output).write_text(text)


if __name__ == "__main__":
    main()
