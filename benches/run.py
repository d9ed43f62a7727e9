#!/usr/bin/env python3
"""Run one bench deck at one corner of the locked limits or one crossing, outside sign-off.

The deck carries no models or cells: the header of the corner, every circuit in
circuits/ and the kit's standard cells are put in front of it, as sign-off does.
"""
import argparse
import os
import pathlib
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "enaclk.limits.toml"
CROSSINGS = ROOT / "benches" / "crossings.toml"

PROCESSES = ("tt", "ss", "ff")
PASSIVES = ("typ", "wcs", "bcs")


class CornerError(Exception):
    pass


def read_corners(path):
    try:
        with open(path, "rb") as handle:
            entries = tomllib.load(handle).get("corner")
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CornerError(f"can't read {path.name}: {error}") from error
    if not entries:
        raise CornerError(f"{path.name} lists no corner")
    for entry in entries:
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in entry]
        if missing:
            raise CornerError(f"{path.name}: corner {entry.get('name', '?')} has no {', '.join(missing)}")
        if entry["process"] not in PROCESSES:
            raise CornerError(f"{path.name}: corner {entry['name']} has process {entry['process']}, not one of {', '.join(PROCESSES)}")
        for key in ("res", "cap", "hbt"):
            if entry.get(key, "typ") not in PASSIVES:
                raise CornerError(f"{path.name}: corner {entry['name']} has {key} {entry[key]}, not one of {', '.join(PASSIVES)}")
    return entries


def corner_table(crossings=CROSSINGS):
    """The locked corners, then the crossings of hand runs; a name given twice is an error."""
    table = {}
    for path in (LIMITS, crossings):
        for entry in read_corners(path):
            if entry["name"] in table:
                raise CornerError(f"corner {entry['name']} is given twice ({path.name})")
            table[entry["name"]] = entry
    return table


def corner(name, crossings=CROSSINGS):
    table = corner_table(crossings)
    if name not in table:
        raise CornerError(f"no corner {name} in {LIMITS.name} or {pathlib.Path(crossings).name}")
    return table[name]


def header(corner, seed):
    pdk = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    models = pdk / "libs.tech" / "ngspice" / "models"
    process = corner["process"]
    res = corner.get("res", "typ")
    cap = corner.get("cap", "typ")
    hbt = corner.get("hbt", "typ")
    lines = [
        f"* {corner['name']}",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{res}",
        f".lib {models}/cornerCAP.lib cap_{cap}",
        f".lib {models}/cornerHBT.lib hbt_{hbt}",
        f".lib {models}/cornerDIO.lib dio_{process}",
        f".include {models}/sg13g2_bondpad.lib",
        f".option seed={seed}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def spiceinit():
    osdi = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    return "\n".join(lines) + "\n"


def cells():
    stdcell = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    lines = [f".include {path}" for path in sorted((ROOT / "circuits").glob("*.spice"))]
    lines.append(f".include {stdcell}")
    return "\n".join(lines) + "\n"


class SimulationError(Exception):
    pass


def ngspice(folder, deck, log, env=None):
    """Run ngspice in batch on folder/deck with its output in folder/log, and return the log's text.
    Raise SimulationError when ngspice exits non-zero or prints a line that starts with 'error'."""
    folder = pathlib.Path(folder)
    with open(folder / log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT, env=env)
    text = (folder / log).read_text(errors="replace")
    failed = [line for line in text.splitlines() if line.lstrip().lower().startswith("error")]
    if result.returncode != 0 or failed:
        reason = failed[0].strip() if failed else f"exit code {result.returncode}"
        raise SimulationError(f"ngspice failed in {folder / log}: {reason}")
    return text


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--dir", help="run folder (default build/run/DECK/CORNER)")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE, appended as .param")
    args = parser.parse_args()
    try:
        run_one(args)
    except SimulationError as error:
        sys.exit(f"run.py: {error}")


def run_one(args):
    try:
        chosen = corner(args.corner)
    except CornerError as error:
        sys.exit(f"run.py: {error}")
    deck = pathlib.Path(args.deck).resolve()
    body = deck.read_text().splitlines(keepends=True)
    if not body:
        sys.exit(f"run.py: {deck} is empty")
    folder = pathlib.Path(args.dir) if args.dir else ROOT / "build" / "run" / deck.stem / args.corner
    folder.mkdir(parents=True, exist_ok=True)

    params = "".join(f".param {item}\n" for item in args.param)
    text = body[0] + header(chosen, args.seed) + params + cells() + "".join(body[1:])
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text(spiceinit())

    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), ROOT=str(ROOT))
    try:
        ngspice(folder, "deck.sp", "ngspice.log", env)
    finally:
        # the figures printed before a failure are shown too; the failure still ends the run
        for line in (folder / "ngspice.log").read_text(errors="replace").splitlines():
            parts = line.split("=")
            if len(parts) == 2 and parts[0].strip().isidentifier():
                print(line.strip())


if __name__ == "__main__":
    main()
