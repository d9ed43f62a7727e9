#!/usr/bin/env python3
"""Tests of the crossings: the corner table of hand runs, the dcc bench's band and control, and doc/crossings.py."""
import importlib.util
import os
import pathlib
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import bench  # noqa: E402
import dcc  # noqa: E402
import run  # noqa: E402

spec = importlib.util.spec_from_file_location("crossings", ROOT / "doc" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

CORNER = """
[[corner]]
name = "{name}"
process = "{process}"
vdd = 1.14
temp = {temp}
res = "bcs"
cap = "bcs"
hbt = "bcs"
"""


def fails(action, *args, errors=(Exception,)):
    try:
        action(*args)
    except errors as error:
        return str(error) or "failed"
    except SystemExit as error:
        return str(error.code)
    return None


def corner_file(folder, *entries):
    path = pathlib.Path(folder) / "crossings.toml"
    path.write_text("".join(CORNER.format(**entry) for entry in entries))
    return path


def corner_table(folder):
    table = run.corner_table()
    assert [name for name in table][:3] == ["typ", "slow", "fast"], list(table)
    assert table["slow"]["process"] == "ss" and table["slow"]["temp"] == 125 and table["slow"]["res"] == "wcs"

    # each crossing reaches the header with its own models, supply and temperature
    text = run.header(run.corner("fast_hot"), 1)
    for line in (".lib", "mos_ff", "res_bcs", "cap_bcs", ".temp 125", ".param vdd=1.14"):
        assert line in text, line
    text = run.header(run.corner("slow_cold"), 1)
    for line in ("mos_ss", "res_wcs", "cap_wcs", ".temp -40"):
        assert line in text, line
    assert "mos_ss" in run.header(run.corner("slow_fastrc"), 1) and "res_bcs" in run.header(run.corner("slow_fastrc"), 1)
    assert "mos_ff" in run.header(run.corner("fast_slowrc"), 1) and ".param vdd=1.26" in run.header(run.corner("fast_slowrc"), 1)

    # a wrong name fails with that name, here and through the benches' set-up
    message = fails(run.corner, "nocorner", errors=(run.CornerError,))
    assert message and "nocorner" in message, message
    message = fails(bench.setup, "nocorner", folder, "dcc")
    assert message and "nocorner" in message, message

    # a crossing that repeats a locked name, a kit corner that the header can't take, a missing field
    # or a garbled file fail
    path = corner_file(folder, {"name": "slow", "process": "ss", "temp": 125})
    message = fails(run.corner_table, path, errors=(run.CornerError,))
    assert message and "slow" in message, message
    assert fails(run.corner_table, corner_file(folder, {"name": "odd", "process": "xx", "temp": 125}), errors=(run.CornerError,))
    path = corner_file(folder, {"name": "odd", "process": "ss", "temp": 125})
    path.write_text(path.read_text().replace("temp = 125\n", ""))
    assert fails(run.corner_table, path, errors=(run.CornerError,))
    path.write_text("[[corner]\nname = \n")
    assert fails(run.corner_table, path, errors=(run.CornerError,))
    assert fails(run.corner_table, pathlib.Path(folder) / "absent.toml", errors=(run.CornerError,))


def band_search(folder):
    # 2 GHz / (1 + 0.2 band) at the fast end: thresholds of 1156 and 578 MHz leave bands 3 and 12
    fast = {band: 2e9 / (1 + 0.2 * band) for band in range(16)}
    assert dcc.search(fast, 1000e6) == 3
    assert dcc.search(fast, 500e6) == 12
    # bands faster than every threshold leave band 15; band 0 under the threshold fails
    assert dcc.search({band: 5e9 for band in range(16)}, 1000e6) == 15
    assert fails(dcc.search, {band: 1.1e9 for band in range(16)}, 1000e6, errors=(dcc.BenchError,))
    assert fails(dcc.search, {band: fast[band] for band in range(8)}, 1000e6, errors=(dcc.BenchError,))


def control_point(folder):
    # a falling curve crosses 1 GHz a quarter of the way from 0.36 to 0.47 V, in either order of points
    curve = [(0.25, 1.3e9), (0.36, 1.1e9), (0.47, 0.7e9), (0.58, 0.6e9)]
    for order in (curve, curve[::-1]):
        assert abs(dcc.crossing_point(order, 1.0e9) - 0.3875) < 1e-9
    assert abs(dcc.crossing_point(curve, 1.3e9) - 0.25) < 1e-9
    for target in (1.4e9, 0.5e9):
        message = fails(dcc.crossing_point, curve, target, errors=(dcc.BenchError,))
        assert message and "never crosses" in message, message
    assert fails(dcc.crossing_point, [], 1e9, errors=(dcc.BenchError,))


VCO_OUT = "fmin_mhz = 201.5\nfmax_mhz = 1890\noverlap_pct = 80.2\ns_max = 0.5\ncpu_s = 800\n"
DCC_SEARCH = ("search_band_1000 = 3\nsearch_fast_mhz_1000 = 1200\nvctl_v_1000 = 0.45\n"
              "search_band_500 = 9\nsearch_fast_mhz_500 = 600\nvctl_v_500 = 0.52\n")
DCC_1000 = "band_1000 = 3\nfreq_mhz_1000 = 997.0\nraw_pct_1000 = 44.0\nvc_v_1000 = 0.5\nduty_pct = 49.8\n"
DCC_500 = "band_500 = 9\nfreq_mhz_500 = 496.0\nraw_pct_500 = 45.0\nvc_v_500 = 0.5\nduty_pct = 52.6\n"
DCC_OUT = DCC_SEARCH + DCC_1000 + DCC_500
MODEL_OUT = ("band_case = 2\ninner_bands = 2 6 10\n# model figures from x, corner c\nbw_min_mhz = 1.3\n"
             "bw_max_mhz = 1.8\npeaking_db = 0.7\njitter_ps = 13.9\njitter_bias_ps = 11.8\n"
             "# lock_time N = 10: 6.7 us, band 8, vctl 0.3959 V at en\nlock_time_us = 7.9\nhold_drift_pct = 0.006\n")


def write_run(folder, crossing, name, out, err="", status=0, cpu="100.5 2.5"):
    path = pathlib.Path(folder) / crossing / name
    path.mkdir(parents=True, exist_ok=True)
    (path / "out.txt").write_text(out)
    (path / "err.txt").write_text(err)
    (path / "status").write_text(f"{status}\n")
    if cpu is not None:
        (path / "cpu.txt").write_text(("Command exited with non-zero status 1\n" if status else "") + cpu + "\n")
    return path


def runs_folder(folder, names=("one", "two")):
    for name in names:
        for bench, out in (("vco", VCO_OUT), ("dcc", DCC_OUT), ("model", MODEL_OUT)):
            write_run(folder, name, bench, out)
    return [{"name": name, "process": "ss", "vdd": 1.14, "temp": -40} for name in names]


def generated(folder):
    corners = runs_folder(folder)
    specs = crossings.limits()
    runs = crossings.read_all(folder, ["one", "two"])

    # duty_pct belongs to the output named before it, whichever output comes first
    assert runs[("one", "dcc")]["figures"]["duty_pct_1000"] == 49.8 and runs[("one", "dcc")]["figures"]["duty_pct_500"] == 52.6
    write_run(folder, "two", "dcc", DCC_SEARCH + DCC_500 + DCC_1000)
    runs = crossings.read_all(folder, ["one", "two"])
    assert runs[("two", "dcc")]["figures"]["duty_pct_1000"] == 49.8 and runs[("two", "dcc")]["figures"]["duty_pct_500"] == 52.6

    # a model bench that failed with its figures printed, and a note of a cold start without lock
    write_run(folder, "two", "model", MODEL_OUT.replace("at en\n", "at en, cal_fail\n").replace("bw_max_mhz = 1.8", "bw_max_mhz = 2.3"),
              err="Traceback\nmodel: the model failed: exit code 4\n", status=1)
    # a dcc bench that failed at both outputs, each with its own line
    write_run(folder, "one", "dcc", DCC_SEARCH, err="dcc: 1000 MHz: ring at 950.0 MHz, more than 3% from the target\n"
              "dcc: 500 MHz: duty moved from 47.00% to 48.00% over the last two windows, not settled\n"
              "dcc: failed at 1000 MHz and 500 MHz\n", status=1)
    # a crash that printed no line of its own is recorded by the last line of its traceback
    write_run(folder, "two", "vco", VCO_OUT, err="Traceback (most recent call last):\n  File x\nKeyError: 'band'\n", status=1)
    runs = crossings.read_all(folder, ["one", "two"])
    text = crossings.render(runs, corners, specs, "abc1234")
    assert "two, vco bench: `KeyError: 'band'`" in text and "at revision abc1234." in text
    assert text.splitlines()[0].startswith("<!-- generated by make crossings"), text.splitlines()[0]
    rows = {line.split("|")[1].strip(): [item.strip() for item in line.split("|")[2:-1]] for line in text.splitlines()
            if line.startswith("| ")}
    assert rows["fmin (MHz)"] == ["≤ 500", "201.5", "201.5"], rows["fmin (MHz)"]
    assert rows["fmax (MHz)"] == ["≥ 1000", "1890", "1890"], rows["fmax (MHz)"]
    assert rows["duty at 1000 MHz (%)"] == ["48 to 52", "failed", "49.8"], rows["duty at 1000 MHz (%)"]
    assert rows["duty at 500 MHz (%)"] == ["48 to 52", "failed", "52.6 (missed)"], rows["duty at 500 MHz (%)"]
    assert rows["bw_max (MHz)"] == ["≤ 2", "1.8", "2.3 (missed)"], rows["bw_max (MHz)"]
    assert rows["jitter (ps, estimate)"] == ["≤ 12", "13.9 (missed)", "13.9 (missed)"], rows["jitter (ps, estimate)"]
    assert rows["holdover (%)"] == ["≤ 2 (stretch)", "0.006", "0.006"], rows["holdover (%)"]
    assert rows["dcc"] == ["103", "103"] and rows["all three"] == ["309", "309"], (rows["dcc"], rows["all three"])
    for line in ("`dcc: 1000 MHz: ring at 950.0 MHz", "`dcc: 500 MHz: duty moved", "`dcc: failed at 1000 MHz and 500 MHz`"):
        assert f"one, dcc bench: {line}" in text, line
    assert "two, model bench: `model: the model failed: exit code 4`" in text
    assert "two, model bench: lock_time N = 10" in text and "cal_fail" in text
    assert "two: bw_max (MHz) is 2.3 against ≤ 2" in text and "two: duty at 500 MHz (%) is 52.6" in text
    assert "one: duty at 500 MHz" not in text

    # the dcc's band is the search's at a crossing, else the band of its run
    assert rows["dcc band at 500 MHz"] == ["9", "9"], rows["dcc band at 500 MHz"]
    write_run(folder, "two", "dcc", DCC_1000 + DCC_500.replace("band_500 = 9", "band_500 = 10"))
    text = crossings.render(crossings.read_all(folder, ["one", "two"]), corners, specs)
    assert "| dcc band at 500 MHz | 9 | 10 |" in text

    # the limit's side: a value under a minimum misses, one just inside it meets
    assert not crossings.meets(9.9, specs["band_overlap"]) and crossings.meets(10.1, specs["band_overlap"])
    assert not crossings.meets(47.9, specs["duty"]) and not crossings.meets(52.1, specs["duty"]) and crossings.meets(50, specs["duty"])
    assert not crossings.meets(float("nan"), specs["jitter"])


def bad_runs(folder):
    runs_folder(folder)
    # a bench that passed without its figure, a garbled figure, a missing status or log
    write_run(folder, "one", "vco", VCO_OUT.replace("fmax_mhz = 1890\n", ""))
    message = fails(crossings.read_all, folder, ["one", "two"], errors=(crossings.InputError,))
    assert message and "fmax_mhz" in message, message
    write_run(folder, "one", "vco", VCO_OUT.replace("1890", "1890MHz"))
    assert fails(crossings.read_all, folder, ["one", "two"], errors=(crossings.InputError,))
    write_run(folder, "one", "vco", VCO_OUT)
    (pathlib.Path(folder) / "two" / "model" / "status").unlink()
    assert fails(crossings.read_all, folder, ["one", "two"], errors=(crossings.InputError,))
    write_run(folder, "two", "model", MODEL_OUT)
    (pathlib.Path(folder) / "two" / "model" / "status").write_text("")
    assert fails(crossings.read_all, folder, ["one", "two"], errors=(crossings.InputError,))
    write_run(folder, "two", "model", MODEL_OUT)
    assert fails(crossings.read_all, folder, ["one", "two", "three"], errors=(crossings.InputError,))
    write_run(folder, "two", "dcc", "duty_pct = 50\n" + DCC_OUT)
    assert fails(crossings.read_all, folder, ["one", "two"], errors=(crossings.InputError,))

    # the command itself fails on a missing run folder and writes nothing
    output = pathlib.Path(folder) / "crossings.md"
    result = subprocess.run([sys.executable, str(ROOT / "doc" / "crossings.py"), str(pathlib.Path(folder) / "none"), str(output)],
                            capture_output=True, text=True, env=dict(os.environ))
    assert result.returncode != 0 and not output.exists() and "crossings.py:" in result.stderr, result.stderr


def main():
    tests = [corner_table, band_search, control_point, generated, bad_runs]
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
