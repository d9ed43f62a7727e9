#!/usr/bin/env python3
"""Logic benches of enaclk_ctrl, printing their figures as name = value lines."""
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "enaclk_ctrl.sv"
RESET_TEST = ROOT / "tests" / "logic" / "reset_test.sv"
LOGIC_BENCH = "build/bin/logic_bench"


class BenchError(Exception):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not installed")
    return path


def parse_unknown_outputs(text):
    """The count from the reset test's one 'unknown_outputs = N' line."""
    found = re.findall(r"^unknown_outputs = (\S*)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"expected one unknown_outputs line from the reset test, found {len(found)}")
    if not found[0].isdigit():
        raise BenchError(f"unparsed unknown_outputs value '{found[0]}'")
    return int(found[0])


def parse_failures(text):
    """The failed-check count from the logic bench's one 'failures = K' line, checked against its case lines."""
    found = re.findall(r"^failures = (\S*)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"expected one failures line from the logic bench, found {len(found)}")
    if not found[0].isdigit():
        raise BenchError(f"unparsed failures value '{found[0]}'")
    failures = int(found[0])
    cases = re.findall(r"^case (\S+) (pass|FAIL: .+)$", text, re.MULTILINE)
    if not cases:
        raise BenchError("the logic bench printed no case")
    failed = sum(1 for _, verdict in cases if verdict != "pass")
    if failures < failed or (failures > 0) != (failed > 0):
        raise BenchError(f"failures = {failures} does not match {failed} failed cases of {len(cases)}")
    return failures


def logic_bench(folder=None, report=None):
    """Builds the logic bench, runs it on the parameter files and returns its count of failed checks.
    Its case lines and notes go to report, as comments."""
    make = tool("make")
    built = subprocess.run([make, "-s", LOGIC_BENCH], cwd=ROOT, capture_output=True, text=True)
    if built.returncode != 0:
        raise BenchError(f"the logic bench does not build:\n{built.stderr.strip()}")
    command = [str(ROOT / LOGIC_BENCH)] + ([str(folder)] if folder else [])
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if report is not None:
        report += [line if line.startswith("#") else f"# {line}" for line in run.stdout.splitlines()
                   if line.startswith(("#", "case "))]
    if run.returncode != 0:
        raise BenchError(f"the logic bench exited with {run.returncode}:\n{run.stderr.strip()}")
    return parse_failures(run.stdout)


def reset_test(rtl=RTL):
    """Icarus run of the reset test on the given logic source. Returns the number of unknown output bits."""
    iverilog = tool("iverilog")
    vvp = tool("vvp")
    with tempfile.TemporaryDirectory(prefix="enaclk_logic_") as folder:
        image = pathlib.Path(folder) / "reset_test.vvp"
        built = subprocess.run([iverilog, "-g2012", "-o", str(image), str(rtl), str(RESET_TEST)],
                               capture_output=True, text=True)
        if built.returncode != 0 or not image.exists():
            raise BenchError(f"iverilog failed on {rtl}:\n{built.stderr.strip()}")
        run = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True)
    if run.returncode != 0:
        raise BenchError(f"vvp exited with {run.returncode}:\n{run.stderr.strip()}")
    for line in run.stdout.splitlines():
        if line.startswith("unknown "):
            print(f"# {line}", file=sys.stderr)
    return parse_unknown_outputs(run.stdout)


def main():
    status = 0
    report = []
    for name, measure in (("unknown_outputs", reset_test), ("failures", lambda: logic_bench(report=report))):
        try:
            value = measure()
        except BenchError as error:
            print(f"logic: {error}", file=sys.stderr)
            status = 1
            value = None
        for line in report:
            print(line)
        report.clear()
        if value is not None:
            print(f"{name} = {value}")
    return status


if __name__ == "__main__":
    sys.exit(main())
