#!/usr/bin/env python3
"""Tests of the logic benches: the reset test's count of unknown outputs and the logic bench's failed checks."""
import os
import pathlib
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402

SOURCE = logic.RTL.read_text()


def planted(folder, note, old, new):
    """A copy of the logic with one deliberate fault, marked as such in its first line."""
    assert SOURCE.count(old) == 1, f"the planted fault no longer matches the logic: {old!r}"
    path = pathlib.Path(folder) / "enaclk_ctrl.sv"
    path.write_text(f"// deliberate test bug: {note}\n" + SOURCE.replace(old, new))
    return path


def expect_error(action, *args):
    try:
        action(*args)
    except logic.BenchError:
        return
    raise AssertionError(f"{action.__name__} passed where it must fail")


def clean_logic():
    assert logic.reset_test() == 0


def undriven_output():
    # hold left unassigned stays Z, one output bit
    with tempfile.TemporaryDirectory() as folder:
        rtl = planted(folder, "hold is left undriven", "  assign hold = hold_q | ~en_q;\n", "")
        assert logic.reset_test(rtl) == 1


def band_without_reset():
    # band stays X through reset, seen on band and on its read-back, eight bits
    with tempfile.TemporaryDirectory() as folder:
        rtl = planted(folder, "band has no reset value", "      band_q <= RESET_BAND;\n", "")
        assert logic.reset_test(rtl) == 8


def broken_source():
    with tempfile.TemporaryDirectory() as folder:
        rtl = planted(folder, "the module is not closed", "endmodule\n", "")
        expect_error(logic.reset_test, rtl)
    expect_error(logic.reset_test, ROOT / "tests" / "cases" / "missing.sv")


def garbled_output():
    assert logic.parse_unknown_outputs("checks = 4\nunknown_outputs = 3\n") == 3
    assert logic.parse_unknown_outputs("unknown_outputs = 0\n") == 0
    for text in ("", "checks = 4\n", "unknown_outputs = \n", "unknown_outputs = x\n", "unknown_outputs = -1\n",
                 "unknown_outputs = 1\nunknown_outputs = 0\n", "unknown_outputs = 2.5\n"):
        expect_error(logic.parse_unknown_outputs, text)


def failures_parsed():
    assert logic.parse_failures("case a pass\ncase b pass\nfailures = 0\n") == 0
    assert logic.parse_failures("# a: band 2\ncase a pass\ncase b FAIL: en rose\nfailures = 3\n") == 3
    for text in ("", "case a pass\n", "failures = 0\n", "case a pass\nfailures = \n", "case a pass\nfailures = x\n",
                 "case a pass\nfailures = -1\n", "case a pass\nfailures = 2.5\n",
                 "case a pass\nfailures = 0\nfailures = 0\n", "case a FAIL: en rose\nfailures = 0\n",
                 "case a pass\nfailures = 2\n", "case a FAIL: x\ncase b FAIL: y\nfailures = 1\n"):
        expect_error(logic.parse_failures, text)


def bench_inputs_missing_or_garbled():
    with tempfile.TemporaryDirectory() as folder:
        expect_error(logic.logic_bench, folder)
        garbled = (ROOT / "tests" / "cases" / "model_garbled.txt").read_text()
        for name in ("typ", "slow", "fast", "supply_high", "supply_low"):
            (pathlib.Path(folder) / f"model_{name}.txt").write_text(garbled)
        expect_error(logic.logic_bench, folder)


def listed_misses():
    # a listed case that passes, or one the bench does not have, counts as a failure; a miss needs a reason
    import shutil
    with tempfile.TemporaryDirectory() as folder:
        for path in (ROOT / "tests" / "cases").glob("model_*.txt"):
            shutil.copy(path, folder)
        misses = pathlib.Path(folder) / "logic_misses.txt"
        misses.write_text("supply_step  known\nbad_modulus  listed, but it passes\nno_such_case  listed\n")
        assert logic.logic_bench(folder) == 2
        misses.write_text("supply_step\n")
        expect_error(logic.logic_bench, folder)
        misses.unlink()
        expect_error(logic.logic_bench, folder)


def missing_icarus():
    with tempfile.TemporaryDirectory() as empty:
        saved = os.environ["PATH"]
        os.environ["PATH"] = empty
        try:
            expect_error(logic.reset_test)
        finally:
            os.environ["PATH"] = saved
        run = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py")], capture_output=True, text=True,
                             env={**os.environ, "PATH": empty})
    assert run.returncode != 0
    assert "unknown_outputs" not in run.stdout and "failures =" not in run.stdout


def main():
    tests = [clean_logic, undriven_output, band_without_reset, broken_source, garbled_output, failures_parsed, listed_misses,
             bench_inputs_missing_or_garbled, missing_icarus]
    failed = 0
    for test in tests:
        try:
            test()
        except (AssertionError, logic.BenchError) as error:
            failed += 1
            print(f"FAIL {test.__name__}: {error}")
    print(f"{len(tests) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
