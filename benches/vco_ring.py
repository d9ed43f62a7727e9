#!/usr/bin/env python3
"""The ring on its own: band 0 at the control window's fast end, with its real loads and the bias block's current."""
import argparse
import os
import resource
import sys

import bench
import vco


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--dir", help="work folder (default build/run/vco_ring/CORNER)")
    args = parser.parse_args()

    # the configuration lists the ring alone, so the bias block and the corrector come from circuits/
    ring = None if os.environ.get("SIGNOFF_HEADER") else bench.ROOT / "circuits" / "vco.spice"
    header, netlist, folder, vdd = bench.setup(args.corner, args.dir, "vco_ring", ring)
    cells = folder / "ring_cells.spice"
    cells.write_text("".join(f".include {path}\n" for path in
                             (netlist, bench.ROOT / "circuits" / "bias.spice", bench.ROOT / "circuits" / "dcc.spice")))

    # band 0 has every bank switch off, so it is the fastest band and carries the row alone
    try:
        table = vco.curves(header, cells, folder, [0], [bench.FAST_END], vdd, dict(os.environ),
                           steps_per_cycle=vco.BENCH_STEPS_PER_CYCLE, plan=vco.BENCH_PLAN)
    except vco.BenchError as error:
        sys.exit(f"vco_ring: {error}")
    fast = [freq for band, vctl, freq in table if band == 0 and abs(vctl - bench.FAST_END) < 1e-6]
    if len(fast) != 1:
        sys.exit("vco_ring: no frequency of band 0 at the window's fast end")
    print(f"fmax_mhz = {fast[0] / 1e6:.1f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")


if __name__ == "__main__":
    main()
