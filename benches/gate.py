#!/usr/bin/env python3
"""Gate bench: runs benches/gate.sp and benches/gate_start.sp and measures every pulse that reaches the converter's pin."""
import argparse
import subprocess
import sys

import bench

# waveform prefix and the outputs in it, for each deck
OUTPUTS = {"gate": ("en", "rs"), "start": ("pa", "pb", "pc")}
FREQUENCIES_MHZ = (1000, 500)

# closed as the logic reads it (through its kit buffer), against the control that it reports on: high
# while en is low, and high while rst holds the gate at power-up with en high. The settling time covers
# the close latency (2.2 periods at slow) in the en case, and the idle clear at power-up (8.9 ns at slow)
# in the start case at 1000 MHz.
SENSE = {"gate": [("en", "en", True, 3)], "start": [(name, "rst", False, 12) for name in ("pa", "pb", "pc")]}


def measure(arguments, what):
    result = subprocess.run([str(bench.MEAS), *arguments], capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"gate: meas {what} failed: {result.stderr.strip()}")
    return {name.strip(): float(value) for name, value in (line.split("=", 1) for line in result.stdout.splitlines() if "=" in line)}


def pulses(data, column, vdd, period):
    return measure(["pulses", str(data), column, "--level", f"{vdd / 2:g}", "--period", f"{period:g}"],
                   f"pulses {data.name} {column}")


def sense(data, name, control, inverse, settle, vdd):
    arguments = ["follows", str(data), f"v(sense_{name})", f"v({control}_{name})", "--level", f"{vdd / 2:g}",
                 "--settle", f"{settle:g}"] + (["--inverse"] if inverse else [])
    figures = measure(arguments, f"follows {data.name} sense_{name}")
    return int(figures["intervals"]), int(figures["misses"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--dir")
    args = parser.parse_args()
    header, netlist, folder, vdd = bench.setup(args.corner, args.dir, "gate")

    for name in ("gate", "gate_start"):
        bench.run_deck(name, header, netlist, folder)

    shortest_high, lows, count = float("inf"), [], 0
    judged, misses = 0, 0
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
            for name, control, inverse, periods in SENSE[prefix]:
                intervals, missed = sense(data, name, control, inverse, periods * 1e-6 / mhz, vdd)
                judged += intervals
                misses += missed
    print(f"pulses = {count}")
    if lows:
        print(f"min_low_pct = {min(lows):.2f}")
    print(f"min_pulse_pct = {shortest_high:.2f}")
    print(f"closed_sense_intervals = {judged}")
    print(f"closed_sense_misses = {misses}")


if __name__ == "__main__":
    main()
