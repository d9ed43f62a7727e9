#!/usr/bin/env python3
"""The extracted ring's frequency against the schematic's, or against another netlist of the ring: bands 0,
8 and 15 at both ends of the control window, at each corner, read on ring node n1 with the vco bench's curve
machinery."""
import argparse
import math
import pathlib
import sys

import bench
import vco

CORNERS = ("typ", "slow", "fast")
BANDS = (0, 8, 15)


def ratio_table(schematic, extracted):
    """Rows (corner, band, vctl, schematic Hz, extracted Hz, extracted / schematic) for every point of
    the schematic, which the extraction must hold too."""
    rows = []
    for key in sorted(schematic, key=lambda key: (CORNERS.index(key[0]) if key[0] in CORNERS else 99, key[1:])):
        if key not in extracted:
            raise ValueError(f"the extraction has no point {key}")
        reference, drawn = schematic[key], extracted[key]
        if not all(isinstance(value, float) and math.isfinite(value) and value > 0 for value in (reference, drawn)):
            raise ValueError(f"point {key} has no positive frequency: {reference!r}, {drawn!r}")
        rows.append((*key, reference, drawn, drawn / reference))
    if not rows:
        raise ValueError("no point to compare")
    extra = sorted(set(extracted) - set(schematic))
    if extra:
        raise ValueError(f"the schematic has no point {extra[0]}")
    return rows


def markdown(rows, reference_name="Schematic", extracted_name="Extracted", digits=3):
    lines = [f"| Corner | Band | vctl (V) | {reference_name} (MHz) | {extracted_name} (MHz) | Ratio |",
             "|---|---|---|---|---|---|"]
    for corner, band, vctl, reference, drawn, ratio in rows:
        lines.append(f"| {corner} | {band} | {vctl:.2f} | {reference / 1e6:.1f} | {drawn / 1e6:.1f} | {ratio:.{digits}f} |")
    return "\n".join(lines) + "\n"


def measure(corner, netlist, folder):
    header, cells, work, vdd = bench.setup(corner, folder, "extraction_ratio", netlist)
    ring = work / "ring_cells.spice"
    ring.write_text("".join(f".include {path}\n" for path in
                            (cells, bench.ROOT / "circuits" / "bias.spice", bench.ROOT / "circuits" / "dcc.spice")))
    ends = [bench.FAST_END, vdd - bench.SLOW_HEADROOM]
    table = vco.curves(header, ring, work, list(BANDS), ends, vdd, steps_per_cycle=vco.BENCH_STEPS_PER_CYCLE,
                       plan=vco.BENCH_PLAN)
    return {(corner, band, round(vctl, 4)): float(freq) for band, vctl, freq in table}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--extracted", default=str(bench.ROOT / "build" / "pex" / "vco.spice"))
    parser.add_argument("--reference", default=str(bench.ROOT / "circuits" / "vco.spice"),
                        help="the ring's netlist to compare with, by default the schematic")
    parser.add_argument("--names", nargs=2, default=["Schematic", "Extracted"], metavar=("REFERENCE", "EXTRACTED"))
    parser.add_argument("--digits", type=int, default=3, help="decimals of the ratio")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--dir", default=str(bench.ROOT / "build" / "run" / "extraction_ratio"))
    args = parser.parse_args()

    extracted_netlist, reference_netlist = pathlib.Path(args.extracted), pathlib.Path(args.reference)
    for netlist in (extracted_netlist, reference_netlist):
        if not netlist.is_file():
            sys.exit(f"extraction_ratio: no netlist {netlist} (make pex)")
    vco.PROBE = "xvco.n1"
    schematic, extracted = {}, {}
    try:
        for corner in args.corners:
            folder = pathlib.Path(args.dir) / corner
            schematic.update(measure(corner, reference_netlist.resolve(), folder / "schematic"))
            extracted.update(measure(corner, extracted_netlist, folder / "extracted"))
        print(markdown(ratio_table(schematic, extracted), *args.names, args.digits), end="")
    except (vco.BenchError, ValueError) as error:
        sys.exit(f"extraction_ratio: {error}")


if __name__ == "__main__":
    main()
