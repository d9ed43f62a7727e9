#!/usr/bin/env python3
"""Tests of the finger merge of Magic's extracted netlist (layout/fingers.py)."""
import collections
import pathlib
import shutil
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "fingers.py"
CASES = ROOT / "tests" / "cases"
CASE = CASES / "fingers_magic.spice"
REAL = ROOT / "build" / "extracted" / "vco.spice"
PLANTED = ("fingers_drop", "fingers_twice", "fingers_keyword")

sys.path.insert(0, str(ROOT / "layout"))
import fingers  # noqa: E402


def run(script, source, folder):
    output = pathlib.Path(folder) / "merged.spice"
    result = subprocess.run([sys.executable, str(script), str(source), str(output)], capture_output=True, text=True)
    return result, output


def devices(path):
    found = {}
    for line in pathlib.Path(path).read_text().splitlines():
        tokens = line.split()
        if tokens and tokens[0].startswith("X") and tokens[5] in fingers.MOS:
            params = dict(token.split("=") for token in tokens[6:])
            found[tokens[0]] = (tokens[1:6], {key: fingers.number(value) if key not in ("ng", "m") else int(value)
                                              for key, value in params.items() if key != "pre_layout"}, params)
    return found


def tally(path):
    """Per net: junction area and perimeter of every transistor (times m) and the capacitance of every C line,
    counted here apart from the merge's own check."""
    totals = collections.Counter()
    for line in pathlib.Path(path).read_text().splitlines():
        tokens = line.split()
        if not tokens or tokens[0].startswith(("*", ".")):
            continue
        if tokens[0][0] in "Cc":
            for net in tokens[1:3]:
                totals[(net, "capacitance")] += fingers.number(tokens[3])
        elif tokens[0][0] in "Xx" and len(tokens) > 5 and tokens[5] in fingers.MOS:
            params = dict(token.split("=") for token in tokens[6:])
            count = fingers.number(params.get("m", "1"))
            for net, area, perimeter in ((tokens[1], "ad", "pd"), (tokens[3], "as", "ps")):
                totals[(net, "area")] += count * fingers.number(params[area])
                totals[(net, "perimeter")] += count * fingers.number(params[perimeter])
    return totals


def close(a, b, tolerance=1e-3):
    return abs(a - b) <= tolerance * max(abs(a), abs(b)) or abs(a - b) < 1e-30


def agrees(source, merged):
    magic, ours = tally(source), tally(merged)
    assert magic.keys() == ours.keys(), sorted(set(magic) ^ set(ours))
    for key in magic:
        assert close(magic[key], ours[key]), f"{key}: {ours[key]} against Magic's {magic[key]}"


def known_answer():
    with tempfile.TemporaryDirectory() as folder:
        result, output = run(SCRIPT, CASE, folder)
        assert result.returncode == 0, result.stderr
        found = devices(output)
        assert sorted(found) == ["X0", "X3", "X5", "X6", "X8"], sorted(found)

        # three pmos fingers, the middle one drawn with drain and source the other way round
        nets, values, params = found["X0"]
        assert nets == ["y", "a", "vdd", "vdd", "sg13_lv_pmos"], nets
        assert values["m"] == 3 and values["ng"] == 1 and params["pre_layout"] == "0", params
        assert close(values["ad"], 8e-12 / 3, 1e-6) and close(values["as"], 5e-12 / 3, 1e-6), values
        assert close(values["pd"], 46e-6 / 3, 1e-6) and close(values["ps"], 34e-6 / 3, 1e-6), values
        assert close(values["w"], 10e-6, 1e-9) and close(values["l"], 0.5e-6, 1e-9), values

        # a finger of another length stays apart; an extracted m counts its fingers
        assert found["X5"][1]["m"] == 1 and close(found["X5"][1]["l"], 0.26e-6, 1e-9), found["X5"]
        assert found["X6"][1]["m"] == 3, found["X6"]
        assert close(found["X6"][1]["ad"], 0.6e-12 / 3, 1e-6) and close(found["X6"][1]["as"], 0.9e-12 / 3, 1e-6)
        assert close(found["X8"][1]["as"], 5.3e-12 / 2, 1e-6), found["X8"]

        # capacitors, resistors and the other kit devices stay as they are
        kept = [line for line in output.read_text().splitlines() if line[:1] in "CR" or "cap_cmim" in line or "rppd" in line]
        assert kept == [line for line in CASE.read_text().splitlines() if line[:1] in "CR" or "cap_cmim" in line
                        or "rppd" in line], kept
        agrees(CASE, output)


def planted(source):
    """Each planted bug, applied to a copy of the merge, is refused by its check on source."""
    for name in PLANTED:
        with tempfile.TemporaryDirectory() as folder:
            copy = pathlib.Path(folder) / "layout" / "fingers.py"
            copy.parent.mkdir()
            shutil.copy(SCRIPT, copy)
            applied = subprocess.run(["patch", "-s", "-p1", "-d", folder, "-i", str(CASES / f"{name}.patch")],
                                     capture_output=True, text=True)
            assert applied.returncode == 0, f"{name}.patch does not apply: {applied.stdout}{applied.stderr}"
            result, output = run(copy, source, folder)
            assert result.returncode != 0 and not output.exists(), f"{name} passed on {source.name}"
            assert "disagrees with Magic's netlist" in result.stderr, f"{name}: {result.stderr}"


def planted_case():
    planted(CASE)


def bad_inputs():
    with tempfile.TemporaryDirectory() as folder:
        folder = pathlib.Path(folder)
        empty = folder / "empty.spice"
        empty.write_text("")
        unclosed = folder / "unclosed.spice"
        unclosed.write_text("\n".join(CASE.read_text().splitlines()[:-1]) + "\n")
        short = folder / "short.spice"
        short.write_text(CASE.read_text().replace(" as=3p ps=22u", " ps=22u", 1))
        stray = folder / "stray.spice"
        stray.write_text(CASE.read_text().replace("C3 z vss 4e-17", "V3 z vss 1.2"))
        for source, says in ((CASES / "fingers_garbled.spice", "line 6: not a number"), (folder / "missing.spice", "No such file"),
                             (empty, "one .subckt"), (unclosed, "one .subckt"), (short, "no as"),
                             (stray, "not a line of an extracted netlist")):
            result, output = run(SCRIPT, source, folder)
            assert result.returncode != 0 and not output.exists(), f"{source.name} passed"
            assert says in result.stderr, f"{source.name}: {result.stderr}"


def real():
    """The ring's own extraction, once make pex has built it."""
    if not REAL.is_file():
        print(f"      no {REAL.relative_to(ROOT)}: the real netlist is checked by make pex")
        return
    with tempfile.TemporaryDirectory() as folder:
        result, output = run(SCRIPT, REAL, folder)
        assert result.returncode == 0, result.stderr
        before = sum(1 for line in REAL.read_text().splitlines() if line.startswith("X") and line.split()[5] in fingers.MOS)
        merged = devices(output)
        assert len(merged) < before and sum(values["m"] for _, values, _ in merged.values()) == before, len(merged)
        agrees(REAL, output)
    planted(REAL)


def main():
    failed = 0
    tests = [known_answer, planted_case, bad_inputs, real]
    for test in tests:
        try:
            test()
            print(f"pass  {test.__name__}")
        except (AssertionError, fingers.NetlistError) as error:
            failed += 1
            print(f"FAIL  {test.__name__}: {error}")
    print(f"{len(tests) - failed} passed, {failed} failed")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
