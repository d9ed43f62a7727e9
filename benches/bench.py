"""Set-up shared by the command benches: sign-off's files, or a corner of the locked limits or a crossing when run by hand."""
import os
import pathlib
import sys

import run

ROOT = run.ROOT
MEAS = ROOT / "build" / "bin" / "meas"
STDCELL = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
FAST_END = 0.25
SLOW_HEADROOM = 0.45
# the pump's bias input, as the load on ipump where a bench has no pump
PUMP_BIAS_LOAD = "xmipump ipump ipump vdd vdd sg13_lv_pmos w=32u l=2u ng=16 ad=6.08p as=6.68p pd=38.08u ps=42.68u"


def window(vdd, points=5):
    """Control window from the fast end (0.25 V) to vdd - 0.45 V, evenly spaced."""
    slow = vdd - SLOW_HEADROOM
    return [FAST_END + (slow - FAST_END) * i / (points - 1) for i in range(points)]


def setup(corner, folder, name, netlist=None, vdd=None, temp=None):
    """Header, cell netlist, work folder and supply: from sign-off's environment, else from the named corner
    or crossing, whose supply vdd and temperature temp may replace by hand. By hand the cells are
    circuits/, or the netlist that ENACLK_CELLS names (make's runs on the extracted ring)."""
    if os.environ.get("SIGNOFF_HEADER"):
        for key in ("SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
            if not os.environ.get(key):
                sys.exit(f"{name}: {key} is not set")
        return (pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve(), pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
                pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve(), float(os.environ["SIGNOFF_VDD"]))

    try:
        chosen = dict(run.corner(corner))
    except run.CornerError as error:
        sys.exit(f"{name}: {error}")
    if vdd is not None:
        chosen["vdd"] = vdd
    if temp is not None:
        chosen["temp"] = temp
    work = pathlib.Path(folder).resolve() if folder else ROOT / "build" / "run" / name / corner
    work.mkdir(parents=True, exist_ok=True)
    (work / "header.spice").write_text(run.header(chosen, 1))
    if netlist is None and os.environ.get("ENACLK_CELLS"):
        netlist = pathlib.Path(os.environ["ENACLK_CELLS"])
        if not netlist.is_file():
            sys.exit(f"{name}: ENACLK_CELLS names {netlist}, which does not exist")
    if netlist is None:
        netlist = work / "cells.spice"
        netlist.write_text("".join(f".include {path}\n" for path in sorted((ROOT / "circuits").glob("*.spice"))
                                   if path.name != "enaclk.spice"))
    (work / ".spiceinit").write_text(run.spiceinit())
    os.environ["SPICE_USERINIT_DIR"] = str(work)
    return work / "header.spice", pathlib.Path(netlist).resolve(), work, float(chosen["vdd"])


def ngspice(folder, deck, log, env=None):
    """ngspice in batch on folder/deck; exit with the reason when it fails (run.ngspice)."""
    try:
        return run.ngspice(folder, deck, log, env)
    except run.SimulationError as error:
        sys.exit(str(error))


def run_deck(name, header, netlist, folder):
    """Run benches/NAME.sp with the header, the cells and the kit's standard cells in front; return the log."""
    body = (ROOT / "benches" / f"{name}.sp").read_text().splitlines(keepends=True)
    text = body[0] + f".include {header}\n.include {netlist}\n.include {STDCELL}\n" + "".join(body[1:])
    (folder / f"{name}.sp").write_text(text)
    return ngspice(folder, f"{name}.sp", f"{name}.log")
