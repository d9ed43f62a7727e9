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
    try:
        figures = {"unknown_outputs": reset_test()}
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
