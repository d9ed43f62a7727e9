#!/usr/bin/env python3
"""Merge the parallel fingers of Magic's extracted netlist into one kit device each, and check the result
against Magic's netlist before writing it."""
import argparse
import collections
import math
import pathlib
import re
import sys

MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
JUNCTION = ("ad", "as", "pd", "ps")
TOLERANCE = 1e-3
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$")


class NetlistError(Exception):
    pass


Mos = collections.namedtuple("Mos", "name drain gate source bulk model params")


def number(text, where=None):
    match = NUMBER.match(text.lower())
    if not match:
        raise NetlistError(f"{f'line {where}: ' if where else ''}not a number: {text!r}")
    value = float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)
    if not math.isfinite(value):
        raise NetlistError(f"not a finite number: {text!r}")
    return value


def lines(text):
    joined = []
    for number_, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"line {number_}: continuation with nothing to continue")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:].strip())
        else:
            joined.append((number_, line))
    return joined


def parse(text):
    """Items in order: ("mos", Mos) for a kit transistor, ("keep", line) for every other line, ("cap", nets,
    farads) for a capacitor line. Anything else is refused."""
    items = []
    opened = closed = 0
    for where, line in lines(text):
        tokens = line.split()
        if not tokens or line.startswith("*"):
            items.append(("comment", line))
            continue
        head = tokens[0].lower()
        if head == ".subckt":
            opened += 1
            items.append(("keep", line))
        elif head == ".ends":
            closed += 1
            items.append(("keep", line))
        elif head[0] in "cr":
            if len(tokens) != 4:
                raise NetlistError(f"line {where}: expected NAME NET NET VALUE: {line}")
            value = number(tokens[3], where)
            items.append(("cap", line, tokens[1:3], value) if head[0] == "c" else ("keep", line))
        elif head[0] == "x":
            first = next((i for i, token in enumerate(tokens) if "=" in token), len(tokens))
            if first < 3:
                raise NetlistError(f"line {where}: no nets or no model: {line}")
            model = tokens[first - 1]
            params = {}
            for token in tokens[first:]:
                key, _, value = token.partition("=")
                if not key or not value or key.lower() in params:
                    raise NetlistError(f"line {where}: bad parameter {token!r}: {line}")
                params[key.lower()] = value
            if model.lower() not in MOS:
                items.append(("keep", line))
                continue
            nets = tokens[1:first - 1]
            if len(nets) != 4:
                raise NetlistError(f"line {where}: a transistor needs four nets: {line}")
            missing = [key for key in ("w", "l") + JUNCTION if key not in params]
            if missing:
                raise NetlistError(f"line {where}: no {', '.join(missing)}: {line}")
            for key in ("w", "l") + JUNCTION:
                number(params[key], where)
            if number(params.get("ng", "1")) != 1:
                raise NetlistError(f"line {where}: a device of several gate fingers is not merged: {line}")
            count = number(params.get("m", "1"))
            if count < 1 or count != int(count):
                raise NetlistError(f"line {where}: m is no whole count: {line}")
            items.append(("mos", Mos(tokens[0], *nets, model.lower(), params)))
        else:
            raise NetlistError(f"line {where}: not a line of an extracted netlist: {line}")
    if opened != 1 or closed != 1:
        raise NetlistError(f"expected one .subckt and one .ends, found {opened} and {closed}")
    return items


def shape(device):
    """What parallel fingers share: model, gate, bulk, the two diffusion nets in either order and every
    parameter but the junction and m, numbers compared as numbers (ng=1 is the default)."""
    params = {key: value for key, value in device.params.items() if key not in JUNCTION + ("m",)}
    params.setdefault("ng", "1")
    values = []
    for key, value in sorted(params.items()):
        try:
            values.append((key, round(number(value), 18)))
        except NetlistError:
            values.append((key, value))
    return (device.model, device.gate, device.bulk, frozenset((device.drain, device.source)), tuple(values))


def junction(device):
    """Junction areas and perimeters on each diffusion net, times the device's own m (the kit's m scales
    its junctions too)."""
    count = number(device.params.get("m", "1"))
    totals = collections.Counter()
    for net, area, perimeter in ((device.drain, "ad", "pd"), (device.source, "as", "ps")):
        if device.drain == device.source:
            net = f"{net}:{area}"
        totals[(net, "area")] += count * number(device.params[area])
        totals[(net, "perimeter")] += count * number(device.params[perimeter])
    return totals


def merge(items):
    """One device for every set of parallel fingers, in the place of the first, with that finger's w, l, nets
    and parameters, ng=1, m the finger count, and each junction the per-net total over m."""
    groups = collections.OrderedDict()
    for kind, *rest in items:
        if kind == "mos":
            groups.setdefault(shape(rest[0]), []).append(rest[0])

    out = []
    for kind, *rest in items:
        if kind != "mos":
            out.append((kind, *rest))
            continue
        fingers = groups[shape(rest[0])]
        if rest[0] is not fingers[0]:
            continue
        first = fingers[0]
        count = 0
        totals = collections.Counter()
        for finger in fingers:
            count += int(number(finger.params.get("m", "1")))
            totals.update(junction(finger))
        params = dict(first.params)
        params["ng"] = "1"
        params["m"] = str(count)
        for net, area, perimeter in ((first.drain, "ad", "pd"), (first.source, "as", "ps")):
            if first.drain == first.source:
                net = f"{net}:{area}"
            params[area] = f"{totals[(net, 'area')] / count:.7g}"
            params[perimeter] = f"{totals[(net, 'perimeter')] / count:.7g}"
        out.append(("mos", first._replace(params=params)))
    return out


def line(device):
    params = " ".join(f"{key}={value}" for key, value in device.params.items())
    return f"{device.name} {device.drain} {device.gate} {device.source} {device.bulk} {device.model} {params}"


def write(items):
    text = []
    for kind, *rest in items:
        text.append(line(rest[0]) if kind == "mos" else rest[0])
    return "\n".join(text) + "\n"


def summary(items):
    """Per shape of parallel fingers: finger count and junction totals per net; per net: capacitance; and
    the other lines as they stand."""
    shapes = collections.defaultdict(lambda: [0, collections.Counter()])
    capacitance = collections.Counter()
    others = collections.Counter()
    for kind, *rest in items:
        if kind == "mos":
            entry = shapes[shape(rest[0])]
            entry[0] += int(number(rest[0].params.get("m", "1")))
            entry[1].update(junction(rest[0]))
        elif kind == "cap":
            for net in rest[1]:
                capacitance[net] += rest[2]
            others[" ".join(rest[0].split())] += 1
        elif kind == "keep":
            others[" ".join(rest[0].split())] += 1
    return shapes, capacitance, others


def near(a, b):
    return abs(a - b) <= TOLERANCE * max(abs(a), abs(b)) or abs(a - b) < 1e-30


def check(magic, merged):
    """Disagreements of a merged netlist with Magic's: every net's capacitance and every set of fingers'
    count and per-net junction within 0.1%, and every other line kept."""
    problems = []
    magic_shapes, magic_caps, magic_others = summary(magic)
    merged_shapes, merged_caps, merged_others = summary(merged)

    for net in sorted(set(magic_caps) | set(merged_caps)):
        if not near(magic_caps[net], merged_caps[net]):
            problems.append(f"net {net}: {merged_caps[net]:.6g} F against Magic's {magic_caps[net]:.6g} F")
    for text in sorted((magic_others - merged_others) + (merged_others - magic_others)):
        problems.append(f"line not kept as it was: {text}")

    for key in magic_shapes.keys() - merged_shapes.keys():
        problems.append(f"no merged device for the fingers on {describe(key)}")
    for key in merged_shapes.keys() - magic_shapes.keys():
        problems.append(f"merged device on {describe(key)} matches no finger of Magic's")
    for key in magic_shapes.keys() & merged_shapes.keys():
        (count, totals), (merged_count, merged_totals) = magic_shapes[key], merged_shapes[key]
        if count != merged_count:
            problems.append(f"{describe(key)}: m {merged_count} against {count} fingers")
        for item in sorted(set(totals) | set(merged_totals)):
            if not near(totals[item], merged_totals[item]):
                problems.append(f"{describe(key)}: {item[1]} on {item[0]} {merged_totals[item]:.6g} "
                                f"against Magic's {totals[item]:.6g}")
    return problems


def describe(key):
    model, gate, bulk, nets, params = key
    return f"{model} gate {gate} bulk {bulk} nets {'/'.join(sorted(nets))} " + " ".join(f"{k}={v:g}" if isinstance(v, float) else f"{k}={v}" for k, v in params)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("magic", help="Magic's extracted netlist")
    parser.add_argument("output", help="the merged netlist")
    args = parser.parse_args()

    try:
        magic = parse(pathlib.Path(args.magic).read_text())
        merged = merge(magic)
        problems = check(magic, parse(write(merged)))
    except (OSError, NetlistError) as error:
        sys.exit(f"fingers: {error}")
    if problems:
        sys.exit("fingers: the merge disagrees with Magic's netlist:\n  " + "\n  ".join(problems))

    before = sum(1 for kind, *_ in magic if kind == "mos")
    after = sum(1 for kind, *_ in merged if kind == "mos")
    output = pathlib.Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(f"* merged from {args.magic} by layout/fingers.py: {before} fingers into {after} devices\n"
                      + write(merged))
    print(f"fingers: {before} fingers into {after} devices, {output}")


if __name__ == "__main__":
    main()
