#!/usr/bin/env python3
"""Gate bench: runs benches/gate.sp and benches/gate_start.sp and measures every pulse that reaches the converter's pin."""
import argparse
import subprocess
import sys

import bench

# waveform prefix and the outputs in it, for each deck
OUTPUTS = {"gate": ("en", "rs"), "start": ("pa", "pb", "pc")}
FREQUENCIES_MHZ = (1000, 500)


def pulses(data, column, vdd, period):
    result = subprocess.run([str(bench.MEAS), "pulses", str(data), column, "--level", f"{vdd / 2:g}", "--period", f"{period:g}"],
                            capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"gate: meas pulses {data.name} {column} failed: {result.stderr.strip()}")
    return {name.strip(): float(value) for name, value in (line.split("=", 1) for line in result.stdout.splitlines() if "=" in line)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--dir")
    args = parser.parse_args()
    header, netlist, folder, vdd = bench.setup(args.corner, args.dir, "gate")

    for name in ("gate", "gate_start"):
        bench.run_deck(name, header, netlist, folder)

    shortest_high, lows, count = float("inf"), [], 0
    for prefix, outputs in OUTPUTS.items():
        for mhz in FREQUENCIES_MHZ:
            data = folder / f"{prefix}_{mhz}"
            if not data.exists():
                sys.exit(f"gate: no waveform {data}")
            for output in outputs:
                figures = pulses(data, f"v(out_{output})", vdd, 1e-6 / mhz)
                count += int(figures["pulses"])
                shortest_high = min(shortest_high, figures["min_pulse_pct"])
                if "min_low_pct" in figures:
                    lows.append(figures["min_low_pct"])
    print(f"pulses = {count}")
    if lows:
        print(f"min_low_pct = {min(lows):.2f}")
    print(f"min_pulse_pct = {shortest_high:.2f}")


if __name__ == "__main__":
    main()
