#!/usr/bin/env python3
"""The model's bandwidth and peaking rows with the loop filter measured now and every other parameter
taken from a parameter file of the model bench."""
import argparse
import os
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import bench  # noqa: E402
import model  # noqa: E402

LIMITS = ROOT / "signoff" / "enaclk.limits.toml"
ROWS = ("bandwidth_low", "bandwidth_high", "peaking")
C2_NOTE = re.compile(r"^#\s*c2 is the filter's own C2 \(([-+0-9.eE]+) pF\)")


class CheckError(Exception):
    pass


def record(lines, name):
    found = [line.split() for line in lines if line.split()[:1] == [name]]
    if len(found) != 1 or len(found[0]) != 2:
        raise CheckError(f"the parameter file needs exactly one '{name} VALUE' record")
    try:
        return float(found[0][1])
    except ValueError:
        raise CheckError(f"unreadable {name} record: {' '.join(found[0])}") from None


def filter_c2(lines):
    """The filter's own C2 in the file, from the note that the model bench writes beside c2."""
    notes = [C2_NOTE.match(line) for line in lines]
    notes = [note for note in notes if note]
    if len(notes) != 1:
        raise CheckError("the parameter file has no note of the filter's own C2 (made before the model bench wrote one)")
    return float(notes[0].group(1)) * 1e-12


def substituted(text, measured):
    """The file with r1 and c1 replaced, and c2 moved by the change of the filter's own C2; the other
    loads on vctl stay as the file has them."""
    lines = text.splitlines()
    old_c2 = record(lines, "c2")
    record(lines, "r1")
    record(lines, "c1")
    new_c2 = old_c2 - filter_c2(lines) + measured["c2"]
    if new_c2 <= 0:
        raise CheckError(f"c2 would be {new_c2:g} F")
    values = {"r1": measured["r1"], "c1": measured["c1"], "c2": new_c2}
    out = []
    for line in lines:
        words = line.split()
        if words[:1] and words[0] in values:
            line = f"{words[0]} {values[words[0]]:.6e}"
        elif C2_NOTE.match(line):
            line = f"# c2 is the filter's own C2 ({measured['c2'] * 1e12:.3f} pF) and every other load on vctl"
        out.append(line)
    return "\n".join(out) + "\n"


def limits(path=LIMITS):
    rows = {row["name"]: row for row in tomllib.loads(pathlib.Path(path).read_text()).get("spec", [])}
    missing = [name for name in ROWS if name not in rows]
    if missing:
        raise CheckError(f"{path.name} has no row {', '.join(missing)}")
    return {name: rows[name] for name in ROWS}


def figures(text, rows):
    """The rows' figures as the model printed them, each exactly once (model.printed)."""
    return model.printed(text, [row["figure"].split(".", 1)[1] for row in rows.values()])


def misses(found, rows):
    """Each row's miss as 'NAME missed: ...', from the model's figures."""
    out = []
    for name, row in rows.items():
        figure = row["figure"].split(".", 1)[1]
        if figure not in found:
            raise CheckError(f"the model printed no {figure}")
        value = found[figure]
        if "min" in row and value < row["min"]:
            out.append(f"{name} missed: {figure} {value:.4g} under {row['min']:g}")
        if "max" in row and value > row["max"]:
            out.append(f"{name} missed: {figure} {value:.4g} over {row['max']:g}")
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", nargs="?", default=str(ROOT / "tests" / "cases" / "model_typ.txt"))
    parser.add_argument("--dir", help="work folder (default build/run/model_filter/CORNER)")
    args = parser.parse_args()

    try:
        text = pathlib.Path(args.params).read_text()
        lines = text.splitlines()
        corner = [line.split() for line in lines if line.split()[:1] == ["corner"]]
        if len(corner) != 1 or len(corner[0]) != 2:
            raise CheckError("the parameter file needs exactly one 'corner NAME' record")
        corner = corner[0][1]
        rows = limits()
        header, netlist, folder, vdd = bench.setup(corner, args.dir, "model_filter")
        if abs(vdd - record(lines, "vdd")) > 1e-9:
            raise CheckError(f"the file's supply differs from corner {corner}'s {vdd:g} V")
        measured = model.measure_filter(folder / "filter", header, netlist, vdd, dict(os.environ))
        params = folder / "model_params.txt"
        params.write_text(substituted(text, measured))
        if not model.MODEL.exists():
            raise CheckError(f"{model.MODEL.relative_to(ROOT)} is not built (make model)")
        result = subprocess.run([str(model.MODEL), "figures", str(params)], capture_output=True, text=True)
        if result.returncode != 0:
            raise CheckError(f"the model failed: {result.stderr.strip() or 'exit code ' + str(result.returncode)}")
        found = figures(result.stdout, rows)
        missed = misses(found, rows)
    except (OSError, CheckError, model.BenchError) as error:
        sys.exit(f"model_filter: {error}")

    print(f"# filter measured at {corner}, every other parameter from {args.params}")
    print(f"r1_kohm = {measured['r1'] / 1e3:.4g}")
    print(f"c1_pf = {measured['c1'] * 1e12:.4g}")
    print(f"c2_pf = {measured['c2'] * 1e12:.4g}")
    for name in ROWS:
        figure = rows[name]["figure"].split(".", 1)[1]
        print(f"{figure} = {found[figure]:.4g}")
    for line in missed:
        print(line)
    if missed:
        sys.exit(1)


if __name__ == "__main__":
    main()
