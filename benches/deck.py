#!/usr/bin/env python3
"""Run one block bench deck (benches/NAME.sp) under sign-off and pass on the figures that it prints."""
import argparse
import re

import bench

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("name")
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--dir")
    parser.add_argument("--figures", nargs="+", required=True, help="names of the figures to pass on, every value of each; each must be printed")
    args = parser.parse_args()
    header, netlist, folder, _ = bench.setup(args.corner, args.dir, args.name)

    log = bench.run_deck(args.name, header, netlist, folder)
    found = [match.groups() for match in map(FIGURE.match, log.splitlines()) if match and match.group(1) in args.figures]
    missing = [name for name in args.figures if name not in {name for name, _ in found}]
    if missing:
        raise SystemExit(f"{args.name}: the deck printed no {', '.join(missing)}")
    for name, value in found:
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
