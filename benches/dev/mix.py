#!/usr/bin/env python3
"""Cell netlist with the named blocks as transistors and the rest as behavioural stand-ins (development only)."""
import pathlib
import re
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent.parent


def main():
    if len(sys.argv) < 2:
        sys.exit("usage: mix.py OUT [BLOCK,BLOCK,...]")
    text = (HERE / "behavioural.spice").read_text()
    stand_ins = {m.group(1): m.group(0) for m in re.finditer(r"\.subckt (\w+).*?\.ends \1\n", text, re.S)}
    real = [name for name in (sys.argv[2].split(",") if len(sys.argv) > 2 else []) if name]
    unknown = set(real) - set(stand_ins)
    if unknown:
        sys.exit(f"mix.py: no block {', '.join(sorted(unknown))}")
    parts = [f".include {ROOT / 'circuits' / (name + '.spice')}\n" if name in real else chunk
             for name, chunk in stand_ins.items()]
    pathlib.Path(sys.argv[1]).write_text("".join(parts))


if __name__ == "__main__":
    main()
