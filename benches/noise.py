#!/usr/bin/env python3
"""Noise sources of the loop at one lock point, as noise records of the model's parameter file."""
import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import resource
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import bench  # noqa: E402
import run  # noqa: E402

BOLTZMANN = 1.380649e-23
FREF = 50e6
N = 20
MOD = N // 2 - 5
FREQS = [10 ** (3 + k / 3) for k in range(16)]

RING_NODES = ("n1", "n2", "n3")
SUPPLY = "vring"
KICKED = (*RING_NODES, SUPPLY)
# Rs and the control PMOS are the devices on Rs's node, as named in the schematic and in the extraction
RS_NODE = "tsrc"

# ring transient
PROBE_CYCLES = 25
STEPS_PER_CYCLE = 100
SETTLE_CYCLES = 40
KICKS = 12
KICK_SPACING = 2
KICK_CHARGE = 1e-15
KICK_WIDTH = 10e-12
KICK_EDGE = 2e-12
NOISE_POINTS = 24
START_FILE = "start.txt"
STEP_CURRENT = 2e-6
STEP_SETTLE = 5
STEP_CYCLES = 8

# the fb edge passes seven stages from ck: the input inverter, two of the /2 stage, its buffer,
# the clock buffer, the counter flop's output stage and the fb inverter
DIVIDER_STAGES = 7
DIVIDER_CK = 1e9
# The slews take the one fb rise and driver fall after 4 ns, near 8.1 ns (7.95 ns at fast and 8.36 ns at
# slow in the CI rehearsal's runs to 16 ns), and the next ones come after 18 ns, so a run to 11 ns gives
# the same slews.
DIVIDER_STOP = 11e-9

SOURCE_EDGE = 100e-12
SOURCE_R = 200.0
EDGE_CYCLES = 3
EDGE_PERIOD = 5e-9


class NoiseError(Exception):
    pass


# netlist access

def netlist_text(netlist):
    """The cell netlist with its project includes expanded."""
    seen = set()

    def expand(path):
        path = pathlib.Path(path).resolve()
        if path in seen:
            return ""
        seen.add(path)
        out = []
        for line in path.read_text(errors="replace").splitlines():
            match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
            if match:
                target = pathlib.Path(match.group(1).strip("'\""))
                if not target.is_absolute():
                    target = path.parent / target
                if not target.exists():
                    raise NoiseError(f"{path} includes {target}, which does not exist")
                out.append(expand(target))
                continue
            out.append(line)
        return "\n".join(out)

    return expand(netlist)


def subckt(text, name):
    """Ports and body lines of one subcircuit."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            ports = words[2:]
            body = []
            for follow in lines[index + 1:]:
                if follow.startswith("+") and not body:
                    ports += follow[1:].split()
                    continue
                if follow.split()[:1] and follow.split()[0].lower() == ".ends":
                    return ports, body
                body.append(follow)
            break
    raise NoiseError(f"no subcircuit {name} in the netlist")


def devices(text, name):
    """Device label, in lower case as ngspice names it, and node list of every instance line of a
    subcircuit (kit devices have four nodes)."""
    _, body = subckt(text, name)
    found = {}
    for line in body:
        words = line.split(";")[0].split("$")[0].split()
        if not words or words[0][0] in "*.+":
            continue
        found[words[0].lower()] = words[1:]
    return found


def instance(text, label, cell, nodes, driven):
    """Instance that connects each port to nodes[port] or to the node of the same name. Every port
    must be named in nodes or driven, so a new port fails here instead of floating."""
    ports, _ = subckt(text, cell)
    unknown = [port for port in ports if port not in nodes and port not in driven]
    if unknown:
        raise NoiseError(f"{cell} has ports that this bench does not drive: {' '.join(unknown)}")
    return f"x{label} " + " ".join(nodes.get(port, port) for port in ports) + f" {cell}"


def temperature(header):
    for line in pathlib.Path(header).read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".temp":
            return float(words[1])
    raise NoiseError(f"no .temp line in {header}")


# bench pieces

def logic_inputs(vdd, values):
    """Static logic levels through kit buffers, as the logic drives the blocks."""
    lines = []
    for name, bit in values.items():
        lines.append(f"v{name}_in {name}_in 0 {vdd * bit:g}")
        lines.append(f"x{name}_buf {name} {name}_in vdd vss sg13g2_buf_2")
    return lines


def band_values(band):
    if not 0 <= band <= 15:
        raise NoiseError(f"band {band} is outside 0 to 15")
    return dict(zip(("band3", "band2", "band1", "band0"), [(band >> bit) & 1 for bit in (3, 2, 1, 0)]))


def deck_head(title, header, netlist, vdd):
    return [title, f".include {header}", f".include {netlist}", f".include {bench.STDCELL}",
            f"vdd vdd 0 {vdd:g}", "vss vss 0 0"]


def bias_lines(text):
    """Bias block, enabled through a kit buffer, with route loads on its outputs."""
    return [instance(text, "bias", "bias", {"en": "bias_en"}, {"vdd", "vss", "ipump", "icore", "idcc"}),
            "cw_ipump ipump vss 20f", "cw_icore icore vss 20f", "cw_idcc idcc vss 20f"]


def ring_lines(text, vdd, band):
    """Ring with the loads of the vco bench: the corrector in reset at its mid-range preset, into the gate's load,
    a kit buffer for the divider's input, and a diode for the pump's bias input."""
    lines = logic_inputs(vdd, {"bias_en": 1, **band_values(band), "hold": 1, "rst": 1})
    lines += bias_lines(text)
    lines.append(bench.PUMP_BIAS_LOAD)
    lines.append(instance(text, "vco", "vco", {}, {"vdd", "vss", "vctl", "band3", "band2", "band1", "band0",
                                                    "icore", "ck", "vring"}))
    lines.append(instance(text, "dcc", "dcc", {"out": "ckc"}, {"vdd", "vss", "ck", "sense", "hold", "rst", "vring", "band3",
                                                              "band2", "band1", "band0", "idcc"}))
    lines += ["xck_load ck_load ck vdd vss sg13g2_buf_2", "cck_load ck_load vss 2f",
              "xsense sense ckc vdd vss sg13g2_buf_4", "csense sense vss 250f",
              "cw_ck ck vss 12f", "cw_vring vring vss 12f", "cw_ckc ckc vss 4f", "cw_vctl vctl vss 16f"]
    return lines


def control(lines):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set sqrnoise",
            "set filetype=binary", *lines, ".endc", ".end"]


# simulator output

def read_raw(path):
    """Names and values (points by variables) of a real rawfile, binary or ascii."""
    path = pathlib.Path(path)
    if not path.exists():
        raise NoiseError(f"ngspice wrote no {path.name}")
    blob = path.read_bytes()
    names, count, points, values = [], None, None, None
    position = 0
    while position < len(blob):
        end = blob.find(b"\n", position)
        if end < 0:
            break
        line = blob[position:end].decode(errors="replace")
        position = end + 1
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Flags:") and "complex" in line:
            raise NoiseError(f"{path.name} holds complex data")
        elif line.startswith("Variables:"):
            for _ in range(count or 0):
                end = blob.find(b"\n", position)
                fields = blob[position:end].decode(errors="replace").split("\t")
                position = end + 1
                if len(fields) < 3:
                    raise NoiseError(f"{path.name}: garbled variable line")
                names.append(fields[2])
        elif line.startswith("Binary:"):
            values = np.frombuffer(blob[position:position + 8 * count * points], dtype="<f8")
            break
        elif line.startswith("Values:"):
            words = blob[position:].decode(errors="replace").split()
            try:
                numbers = [float(word) for index, word in enumerate(words) if index % (count + 1) != 0]
            except ValueError as error:
                raise NoiseError(f"{path.name}: {error}") from error
            values = np.array(numbers)
            break
    if count is None or points is None or len(names) != count or values is None:
        raise NoiseError(f"{path.name} is not a complete rawfile")
    if values.size != count * points or not np.all(np.isfinite(values)):
        raise NoiseError(f"{path.name} holds {values.size} finite values, {count * points} expected")
    return names, values.reshape(points, count)


def read_table(path, columns):
    """Columns of a wrdata file (single scale, with names), by name."""
    path = pathlib.Path(path)
    if not path.exists():
        raise NoiseError(f"ngspice wrote no {path.name}")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < 3:
        raise NoiseError(f"{path.name} is empty")
    names = lines[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise NoiseError(f"{path.name}: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise NoiseError(f"{path.name} is garbled")
    missing = [name for name in columns if name not in names]
    if missing:
        raise NoiseError(f"{path.name} has no {' '.join(missing)}")
    return {name: data[:, names.index(name)] for name in columns}


def contributions(names, data):
    """Noise of every device instance in the deck at each frequency, whole and flicker part,
    from the per-generator densities of a noise rawfile (set sqrnoise)."""
    if "frequency" not in names or "onoise_spectrum" not in names:
        raise NoiseError("a noise rawfile has no frequency or onoise_spectrum")
    generators = [name for name in names if name.startswith("onoise_") and name not in ("onoise_spectrum", "onoise_total")]
    present = set(generators)
    whole, flicker = {}, {}
    for column, name in enumerate(names):
        if name not in present:
            continue
        parts = name[len("onoise_"):].split(".")
        key = ".".join(parts[1:-1]) if len(parts) >= 3 else ".".join(parts)
        prefixes = [name[:index] for index, char in enumerate(name) if char == "_" and index > len("onoise")]
        if not any(prefix in present for prefix in prefixes):
            whole[key] = whole.get(key, 0) + data[:, column]
        elif re.search(r"flicker|1/f|1overf", name, re.IGNORECASE):
            flicker[key] = flicker.get(key, 0) + data[:, column]
    total = data[:, names.index("onoise_spectrum")]
    summed = sum(whole.values()) if whole else np.zeros_like(total)
    if not np.allclose(summed, total, rtol=1e-3, atol=0):
        raise NoiseError("the devices' noise does not add up to the total")
    freq = data[:, names.index("frequency")]
    return freq, whole, {key: flicker.get(key, np.zeros_like(total)) for key in whole}


def crossings(time, value, level, rising=True):
    """Times at which value crosses level, by linear interpolation between points."""
    above = value >= level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def slew(time, value, level, rising=True):
    """Mean slope at the crossings of level (V/s)."""
    above = value >= level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    if index.size == 0:
        raise NoiseError("no edge to take a slew rate from")
    return float(np.mean((value[index + 1] - value[index]) / (time[index + 1] - time[index])))


def fit_period(edges):
    """Period and offset of a line through equally spaced edges."""
    if len(edges) < 3:
        raise NoiseError(f"{len(edges)} edges where a period needs at least 3")
    count = np.arange(len(edges))
    slope, offset = np.polyfit(count, edges, 1)
    return slope, offset


def kick_sensitivity(edges, kicks, charge, period):
    """Phase of each kick after the clock's rising edge (cycles), the output's phase step per
    charge (rad/C) and the period, from one fit of every edge: a line with a step at each kick. The first edge
    after a kick is left out while the ring's amplitude recovers. A kick that delays the edges
    gives a negative sensitivity."""
    kicks = np.asarray(kicks)
    if np.any(np.diff(kicks) < 1.5 * period):
        raise NoiseError("kicks closer than 1.5 periods")
    edges = edges[(edges > kicks[0] - 8 * period) & (edges < kicks[-1] + 2 * period)]
    if len(edges) < 4 or np.any(np.diff(edges) < 0.5 * period) or np.any(np.diff(edges) > 1.5 * period):
        raise NoiseError("the clock's edges around the kicks are missing or irregular")
    count = np.concatenate([[0.0], np.cumsum(np.round(np.diff(edges) / period))])
    since = edges[:, None] - kicks[None, :]
    keep = ~np.any((since > 0) & (since < period), axis=1)
    steps = (since[keep] > 0).astype(float)
    before = np.count_nonzero(keep & (edges < kicks[0]))
    if before < 3 or np.any(steps.sum(axis=0) < 1) or np.any(np.diff(steps.sum(axis=0)) >= 0):
        raise NoiseError("a kick has no clean edge on each side")
    matrix = np.column_stack([np.ones(steps.shape[0]), count[keep], steps])
    solution, *_ = np.linalg.lstsq(matrix, edges[keep] - edges[0], rcond=None)
    origin, local, delays = edges[0] + solution[0], solution[1], solution[2:]
    lag = np.concatenate([[0.0], np.cumsum(delays)[:-1]])
    phases = ((kicks - origin - lag) / local) % 1.0
    return phases, -2 * math.pi * delays / local / charge, local


def on_grid(phases, values, grid):
    order = np.argsort(phases)
    if np.max(np.diff(np.concatenate([phases[order], [phases[order][0] + 1]]))) > 2.5 / len(grid):
        raise NoiseError("the kicks leave a gap in the cycle")
    return np.interp(grid, phases[order], values[order], period=1.0)


def ring_frequency_psd(weights, white, flicker):
    """Frequency noise (Hz^2/Hz) of the ring from each device's sensitivity on a grid of phases
    (rad/C, the sensitivity of the node its noise current enters less that of the node it leaves)
    and its noise at each grid phase: white[device] (A^2/Hz) and flicker[device] (A^2/Hz at each
    output frequency). White noise counts through the mean of s^2, and flicker through the square
    of the mean of s times its amplitude, since a device's slow noise keeps its sign over the cycle
    while different devices are independent."""
    total = 0.0
    for device, weight in weights.items():
        weight = np.asarray(weight)
        if device not in white or device not in flicker:
            raise NoiseError(f"{device} has a sensitivity but no noise")
        if len(white[device]) != len(weight) or len(flicker[device]) != len(weight):
            raise NoiseError(f"{device}: noise and sensitivity are on different grids")
        amplitude = np.sqrt(np.maximum(np.asarray(flicker[device], dtype=float), 0.0))
        total = total + np.mean(weight ** 2 * np.asarray(white[device])) + np.mean(weight[:, None] * amplitude, axis=0) ** 2
    return total / (2 * math.pi) ** 2


def folded_timing_psd(freq, output, referred, gain, output_slew, points, fref=FREF):
    """Edge-time density (s^2/Hz) of a stage sampled once a reference period. The output noise at
    the switching point is capped at the input-referred noise times the edge's own gain, because a
    real edge passes the high static gain of the switching point too fast to build it up. Noise
    above fref/2 folds into a white floor."""
    freq, output, referred = map(np.asarray, (freq, output, referred))
    if output_slew <= 0 or gain <= 0:
        raise NoiseError("a slew rate or edge gain is not positive")
    capped = np.minimum(output, referred * gain ** 2)
    high = freq >= fref / 2
    if np.count_nonzero(high) < 2:
        raise NoiseError("the noise sweep does not reach past half the reference frequency")
    floor = 2.0 / fref * np.trapezoid(capped[high], freq[high])
    base = np.exp(np.interp(np.log(points), np.log(freq), np.log(np.maximum(capped, 1e-300))))
    return (base + floor) / output_slew ** 2


def gated_current_psd(white, flicker, duty):
    """Density of a current that flows for a share duty of every period: white noise scales with
    the duty and slow noise with its square."""
    if not 0 < duty < 1:
        raise NoiseError(f"pump duty {duty} is outside 0 to 1")
    return duty * np.asarray(white) + duty ** 2 * np.asarray(flicker)


# decks

def simulate(folder, name, lines, environment):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text("\n".join(lines) + "\n")
    try:
        return run.ngspice(folder, f"{name}.sp", f"{name}.log", environment)
    except run.SimulationError as error:
        raise NoiseError(str(error)) from error


def printed(log, name):
    for line in log.splitlines():
        words = line.replace("=", " = ").split()
        if len(words) >= 3 and words[0] == name and words[1] == "=":
            return float(words[2])
    raise NoiseError(f"ngspice printed no {name}")


def fb_driver(text):
    """Gate node of the inverter that drives fb inside the divider."""
    gates = {nodes[1] for nodes in devices(text, "divider").values() if len(nodes) >= 4 and nodes[0] == "fb"}
    if len(gates) != 1:
        raise NoiseError(f"fb is not driven by one inverter inside the divider ({len(gates)} gate nodes)")
    return gates.pop()


def ring_transient(text, header, netlist, vdd, band, vctl, period, stop, kicks=None, step=None, steps=STEPS_PER_CYCLE):
    lines = deck_head("ring with charge kicks", header, netlist, vdd)
    lines += ring_lines(text, vdd, band)
    lines.append(f"vctl vctl 0 {vctl:.6f}")
    current = KICK_CHARGE / (KICK_WIDTH + KICK_EDGE)
    for node, times in (kicks or {}).items():
        points = ["0 0"]
        for start in times:
            points += [f"{start:.6e} 0", f"{start + KICK_EDGE:.6e} {current:.6e}",
                       f"{start + KICK_EDGE + KICK_WIDTH:.6e} {current:.6e}", f"{start + 2 * KICK_EDGE + KICK_WIDTH:.6e} 0"]
        target = SUPPLY if node == SUPPLY else f"xvco.{node}"
        lines.append(f"ikick_{node} vss {target} pwl(" + " ".join(points) + ")")
    if step is not None:
        lines.append(f"istep vss vring pwl(0 0 {step:.6e} 0 {step + 100e-12:.6e} {STEP_CURRENT:.6e})")
    lines.append(f".ic v(xvco.{RING_NODES[0]})=0")
    saved = ["v(ck)", "v(vring)"] + [f"v(xvco.{node})" for node in RING_NODES]
    tick = period / steps
    lines += control(["option method=trap", f"save {' '.join(saved)}", f"tran {tick:.4e} {stop:.6e} 0 {tick:.4e}",
                      f"wrdata ring.dat {' '.join(saved)}", "quit 0"])
    return lines, saved


def divider_transient(text, header, netlist, vdd):
    """Divider at M = 5 from a 1 GHz clock with 40 ps edges through 200 ohm and a kit buffer, into
    the PFD's fb input and the logic's buffer, for the slew of fb and of its driver."""
    driver = fb_driver(text)
    period = 1 / DIVIDER_CK
    lines = deck_head("divider output edges", header, netlist, vdd)
    lines += [f"vck_src ck_src 0 pulse(0 {vdd:g} 0 40p 40p {period / 2 - 40e-12:.6e} {period:.6e})",
              f"rck ck_src ck_pad {SOURCE_R:g}", "xck_buf ck ck_pad vdd vss sg13g2_buf_2", "cw_ck ck vss 12f",
              f"vrst_in rst_in 0 pwl(0 {vdd:g} 2n {vdd:g} 2.05n 0)", "xrst_buf rst rst_in vdd vss sg13g2_buf_2"]
    lines += logic_inputs(vdd, {"mod2": 0, "mod1": 0, "mod0": 0, "clr": 1, "ref": 0})
    lines += fb_lines(text)
    saved = ["v(fb)", f"v(xdiv.{driver})"]
    # straight to source stepping, as in divider_deck
    return lines + control(["option method=trap gminsteps=0", f"save {' '.join(saved)}", f"tran 5p {DIVIDER_STOP:g} 0 5p",
                            f"wrdata divider.dat {' '.join(saved)}", "quit 0"]), saved


def fb_lines(text):
    return [instance(text, "div", "divider", {}, {"vdd", "vss", "ck", "mod2", "mod1", "mod0", "rst", "fb", "slot"}),
            instance(text, "pfd", "pfd", {"up": "pfd_up", "upb": "pfd_upb", "dn": "pfd_dn", "dnb": "pfd_dnb"},
                     {"vdd", "vss", "ref", "fb", "clr"}),
            "xfb_logic fb_l fb vdd vss sg13g2_buf_2", "xslot_logic slot_l slot vdd vss sg13g2_buf_2",
            "cw_fb fb vss 8f", "cw_slot slot vss 8f"]


def held_ring_lines(text, header, netlist, vdd, band, vctl, snapshot, title):
    lines = deck_head(title, header, netlist, vdd)
    lines[4] = f"vdd vdd 0 dc {vdd:g} ac 1"
    lines += ring_lines(text, vdd, band)
    lines.append(f"vctl vctl 0 {vctl:.6f}")
    for node in KICKED:
        target = SUPPLY if node == SUPPLY else f"xvco.{node}"
        lines += [f"vhold_{node} {target} 0 dc {snapshot[node]:.6f}",
                  f"fprobe_{node} 0 probe_{node} vhold_{node} 1", f"rprobe_{node} probe_{node} 0 1 noisy=0"]
    return lines


def start_deck(text, header, netlist, vdd, band, vctl, snapshot):
    lines = held_ring_lines(text, header, netlist, vdd, band, vctl, snapshot, "ring held at the cycle's first bias point")
    return lines + control(["op", f"print all > {START_FILE}", "quit 0"])


def noise_points_deck(text, header, netlist, vdd, band, vctl, snapshots, nodeset=None):
    lines = held_ring_lines(text, header, netlist, vdd, band, vctl, snapshots[0], "ring noise at the cycle's bias points")
    held = {"vdd", "vss", SUPPLY, *(f"xvco.{node}" for node in RING_NODES)}
    lines += [f".nodeset v({node})={value:.10g}" for node, value in (nodeset or {}).items() if node not in held]
    commands = []
    for index, snapshot in enumerate(snapshots):
        commands += [f"alter vhold_{node} dc = {snapshot[node]:.6f}" for node in KICKED]
        for node in RING_NODES:
            commands += [f"noise v(probe_{node}) vdd dec 3 1e3 1e9 1", "setplot noise1",
                         f"write point{index:02d}_{node}.raw", "destroy all"]
    return lines + control(commands + ["quit 0"])


def node_voltages(path):
    """Node voltages of an ngspice 'print all' after an operating point, leaving out branch currents
    and the models' internal nodes."""
    path = pathlib.Path(path)
    if not path.exists():
        raise NoiseError(f"ngspice wrote no {path.name}")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 3 or words[1] != "=":
            raise NoiseError(f"{path.name}: unreadable line {line.strip()!r}")
        try:
            value = float(words[2])
        except ValueError as error:
            raise NoiseError(f"{path.name}: {error}") from error
        if "#" not in words[0] and math.isfinite(value):
            found[words[0]] = value
    if not found:
        raise NoiseError(f"{path.name} holds no node voltage")
    return found


def static_ring_deck(text, header, netlist, vdd, band, vctl, vring):
    lines = deck_head("ring current noise at the lock point", header, netlist, vdd)
    lines[4] = f"vdd vdd 0 dc {vdd:g} ac 1"
    lines += ring_lines(text, vdd, band)
    lines += [f"vctl vctl 0 {vctl:.6f}", f"vhold_vring vring_hold 0 dc {vring:.6f}", "vsense vring_hold vring 0",
              "fprobe 0 probe vsense 1", "rprobe probe 0 1 noisy=0"]
    return lines + control(["noise v(probe) vdd dec 3 1e3 1e9 1", "setplot noise1", "write ring_current.raw", "quit 0"])


def pump_deck(text, header, netlist, vdd, vctl):
    """Pump with both halves conducting into vctl, and the filter resistor alone for R1."""
    lines = deck_head("pump while it conducts, and the filter resistor", header, netlist, vdd)
    lines[4] = f"vdd vdd 0 dc {vdd:g} ac 1"
    lines += logic_inputs(vdd, {"bias_en": 1, "freeze": 0, "up": 1, "upb": 0, "dn": 1, "dnb": 0})
    lines += bias_lines(text)
    lines.append(instance(text, "pump", "pump", {"ibias": "ipump"}, {"vdd", "vss", "up", "upb", "dn", "dnb",
                                                                     "freeze", "vctl"}))
    lines += ["cw_up up vss 4f", "cw_upb upb vss 4f", "cw_dn dn vss 4f", "cw_dnb dnb vss 4f",
              f"vhold_vctl vctl_hold 0 dc {vctl:.6f}", "vsense vctl_hold vctl 0",
              "fprobe 0 probe vsense 1", "rprobe probe 0 1 noisy=0",
              instance(text, "filter", "filter", {"vctl": "r1_a", "vint": "r1_b"}, {"vss"}),
              f"vr1_a r1_a 0 dc {vctl:.6f}", f"vr1_b r1_b 0 dc {vctl - 0.01:.6f}"]
    return lines + control(["op", "let r1_ohm = 0.01/abs(i(vr1_b))", "print r1_ohm",
                            "let ipump_net_na = 1e9*i(vsense)", "print ipump_net_na",
                            "noise v(probe) vdd dec 3 1e3 1e9 1", "setplot noise1", "write pump.raw", "quit 0"])


def reference_chain(text, vdd, vctl, source):
    """ref and fb from equal sources with real edges through 200 ohm into kit buffers, so the PFD
    sees zero error, with the pump on its outputs."""
    lines = [source("ref_src"), source("fb_src"),
             f"rref ref_src ref_pad {SOURCE_R:g}", "xrefin ref ref_pad vdd vss sg13g2_buf_2",
             f"rfb fb_src fb_pad {SOURCE_R:g}", "xfbin fb fb_pad vdd vss sg13g2_buf_2",
             "cw_ref ref vss 8f", "cw_fb fb vss 8f", "xref_logic ref_l ref vdd vss sg13g2_buf_2",
             "xfb_logic fb_l fb vdd vss sg13g2_buf_2"]
    lines += logic_inputs(vdd, {"bias_en": 1, "freeze": 0, "clr": 0})
    lines += bias_lines(text)
    lines.append(instance(text, "pfd", "pfd", {}, {"vdd", "vss", "ref", "fb", "clr", "up", "upb", "dn", "dnb"}))
    lines.append(instance(text, "pump", "pump", {"ibias": "ipump"}, {"vdd", "vss", "up", "upb", "dn", "dnb",
                                                                     "freeze", "vctl"}))
    lines += ["cw_up up vss 4f", "cw_upb upb vss 4f", "cw_dn dn vss 4f", "cw_dnb dnb vss 4f",
              f"vctl vctl 0 {vctl:.6f}"]
    return lines


def edges_deck(text, header, netlist, vdd, vctl):
    # the sources run at 200 MHz to keep the run short, since the reset width does not depend on the period
    period = EDGE_PERIOD
    pulse = lambda name: (f"v{name} {name} 0 pulse(0 {vdd:g} 1n {SOURCE_EDGE:g} {SOURCE_EDGE:g} "
                          f"{period / 2 - SOURCE_EDGE:.6e} {period:.6e})")
    lines = deck_head("reference buffer edges and the PFD's reset width", header, netlist, vdd)
    lines += reference_chain(text, vdd, vctl, pulse)
    saved = ["v(ref)", "v(ref_pad)", "v(fb)", "v(up)", "v(dn)"]
    return lines + control(["option method=trap", f"save {' '.join(saved)}",
                            f"tran 5p {EDGE_CYCLES * period:.6e} 0 5p", f"wrdata edges.dat {' '.join(saved)}", "quit 0"])


def switching_deck(lines, source, output, vdd, raw, gmin_steps=True):
    """Sweep source until output crosses vdd/2, then .noise there (output and input-referred)."""
    options = [] if gmin_steps else ["option gminsteps=0"]
    return lines + control([*options, f"dc {source} 0 {vdd:g} 5m", f"let crossing = v({output}) - {vdd / 2:g}",
                            "meas dc level when crossing=0 cross=1", "print level",
                            f"alter {source} dc = $&level", "op", f"print v({output})",
                            f"noise v({output}) {source} dec 10 1e3 2e10", "setplot noise1", f"write {raw}", "quit 0"])


def refbuf_deck(text, header, netlist, vdd, vctl):
    lines = deck_head("reference buffer at its switching point", header, netlist, vdd)
    lines += reference_chain(text, vdd, vctl, lambda name: f"v{name} {name} 0 dc 0 ac 1")
    return switching_deck(lines, "vref_src", "ref", vdd, "refbuf.raw")


def divider_deck(text, header, netlist, vdd):
    mods = dict(zip(("mod2", "mod1", "mod0"), [(MOD >> bit) & 1 for bit in (2, 1, 0)]))
    lines = deck_head("divider output stage at its switching point", header, netlist, vdd)
    # reset holds the dynamic stages in a defined state, so the operating point converges
    lines += logic_inputs(vdd, {**mods, "rst": 1, "ck": 0, "clr": 1, "ref": 0})
    lines += fb_lines(text)
    lines.append(f"vdrive xdiv.{fb_driver(text)} 0 dc 0 ac 1")
    # the divider's operating points fail both gmin steppings before source stepping finds them (7 s of
    # 11 at typ), and source stepping alone finds the same ones
    return switching_deck(lines, "vdrive", "fb", vdd, "divider.raw", gmin_steps=False)


# runs

def measure_period(folder, text, header, netlist, vdd, band, vctl, environment):
    guess = 1 / (N * FREF)
    lines, _ = ring_transient(text, header, netlist, vdd, band, vctl, guess, PROBE_CYCLES * guess, steps=40)
    simulate(folder, "probe", lines, environment)
    wave = read_table(folder / "ring.dat", ["time", "v(ck)"])
    edges = crossings(wave["time"], wave["v(ck)"], vdd / 2)
    return fit_period(edges[edges > PROBE_CYCLES * guess / 2])[0]


def kick_schedule(period):
    """Kick times on each ring node, one node after the other with a free slot between nodes, each
    kick a further 1/KICKS of a cycle into the phase."""
    first = SETTLE_CYCLES * period
    schedule = {}
    for position, node in enumerate(KICKED):
        schedule[node] = [first + ((KICKS + 1) * position + index) * KICK_SPACING * period + index / KICKS * period
                          for index in range(KICKS)]
    step = max(max(times) for times in schedule.values()) + 3 * period
    return schedule, step, step + (STEP_SETTLE + STEP_CYCLES) * period


def ring_kicks(folder, text, header, netlist, vdd, band, vctl, period, environment):
    """Sensitivity of each ring node, the bias points of one cycle and df/dI into vring."""
    schedule, step, stop = kick_schedule(period)
    lines, saved = ring_transient(text, header, netlist, vdd, band, vctl, period, stop, schedule, step)
    simulate(folder, "kicks", lines, environment)
    wave = read_table(folder / "ring.dat", ["time", *saved])
    time = wave["time"]
    edges = crossings(time, wave["v(ck)"], vdd / 2)
    centre = KICK_EDGE + KICK_WIDTH / 2
    kicks = np.sort(np.concatenate([np.array(times) + centre for times in schedule.values()]))
    phases, weights, kicked = kick_sensitivity(edges, kicks, KICK_CHARGE, period)
    sensitivity = {}
    for node, times in schedule.items():
        chosen = np.isin(kicks, np.array(times) + centre)
        sensitivity[node] = (phases[chosen], weights[chosen])

    # one clean cycle before the first kick
    settled = edges[(edges > (SETTLE_CYCLES - 10) * period) & (edges < SETTLE_CYCLES * period)]
    local, origin = fit_period(settled)
    reference = origin + (len(settled) - 2) * local
    grid = np.arange(NOISE_POINTS) / NOISE_POINTS
    snapshots = []
    for phase in grid:
        at = reference + phase * local
        point = {node: float(np.interp(at, time, wave[f"v(xvco.{node})"])) for node in RING_NODES}
        point["vring"] = float(np.interp(at, time, wave["v(vring)"]))
        snapshots.append(point)
    cycle = (time >= reference) & (time < reference + local)
    vring = float(np.mean(wave["v(vring)"][cycle]))

    # frequency step for a current step into vring
    after = edges[(edges > step + STEP_SETTLE * period) & (edges < stop)]
    freq_after = 1 / fit_period(after)[0]
    return {"period": kicked, "sensitivity": sensitivity, "grid": grid, "snapshots": snapshots, "vring": vring,
            "df_di": (freq_after - 1 / kicked) / STEP_CURRENT, "drift_hz": 1 / kicked - 1 / local}


def divider_edges(folder, text, header, netlist, vdd, environment):
    lines, saved = divider_transient(text, header, netlist, vdd)
    simulate(folder, "edges", lines, environment)
    wave = read_table(folder / "divider.dat", ["time", *saved])
    late = wave["time"] > 4e-9
    rise = slew(wave["time"][late], wave[saved[0]][late], vdd / 2, rising=True)
    fall = -slew(wave["time"][late], wave[saved[1]][late], vdd / 2, rising=False)
    return rise, rise / fall


def ring_points(folder, text, header, netlist, vdd, band, vctl, snapshots, environment):
    """Noise current of each device into each ring node at each bias point: white density at the
    top of the sweep, and flicker density at FREQS, keyed by (device, node)."""
    # Every operating point of the points deck starts from the first point's solution. From zero each one
    # took dynamic gmin stepping, about 1 s of the 1.3 s that a point's noise run cost at typ.
    simulate(folder, "start", start_deck(text, header, netlist, vdd, band, vctl, snapshots[0]), environment)
    nodeset = node_voltages(folder / START_FILE)
    simulate(folder, "points", noise_points_deck(text, header, netlist, vdd, band, vctl, snapshots, nodeset),
             environment)
    count = len(snapshots)
    white, flicker = {}, {}
    for index in range(count):
        for node in RING_NODES:
            freq, whole, slow = contributions(*read_raw(folder / f"point{index:02d}_{node}.raw"))
            if len(freq) != len(FREQS) + 3 or not np.allclose(freq[:len(FREQS)], FREQS, rtol=1e-6):
                raise NoiseError(f"point {index}, node {node}: unexpected noise frequencies")
            for device, density in whole.items():
                if not np.any(density > 0):
                    continue
                key = (device, node)
                white.setdefault(key, np.zeros(count))[index] = density[-1] - slow[device][-1]
                flicker.setdefault(key, np.zeros((count, len(FREQS))))[index] = slow[device][:len(FREQS)]
    return white, flicker


def device_weights(text, sensitivity, keys):
    """Sensitivity of each (device, node) noise current: a channel between vring and the node takes
    its current out of vring, so vring's sensitivity is taken off."""
    labels = devices(text, "vco")
    weights = {}
    for device, node in keys:
        path = device.split(".")
        nodes = labels.get(path[1], []) if path[0] == "xvco" and len(path) == 2 else []
        channel = {nodes[0], nodes[2]} if len(nodes) >= 4 else set()
        weight = sensitivity[node]
        if node in channel and SUPPLY in channel:
            weight = weight - sensitivity[SUPPLY]
        weights[(device, node)] = weight
    return weights


def ring_current(folder, text, header, netlist, vdd, band, vctl, vring, environment):
    """Noise of the current into vring, split into the rs path, the bias and mirrors, and the rest."""
    simulate(folder, "current", static_ring_deck(text, header, netlist, vdd, band, vctl, vring), environment)
    freq, whole, _ = contributions(*read_raw(folder / "ring_current.raw"))
    return freq, grouped(devices(text, "vco"), whole)


def grouped(labels, whole):
    """Densities of the current into vring summed by group: the rs path (the devices on Rs's node),
    the ring's stages (on a ring node), the bias and mirrors (the rest of the vco and the bias block)
    and the rest of the bench."""
    ring_devices = {f"xvco.{label}" for label, nodes in labels.items() if set(nodes) & set(RING_NODES)}
    rs_devices = {f"xvco.{label}" for label, nodes in labels.items() if RS_NODE in nodes}
    groups = {"rs": 0, "bias": 0, "ring": 0, "other": 0}
    for key, density in whole.items():
        path = key.split(".")
        if ".".join(path[:2]) in rs_devices:
            groups["rs"] = groups["rs"] + density
        elif key in ring_devices:
            groups["ring"] = groups["ring"] + density
        elif path[0] in ("xvco", "xbias"):
            groups["bias"] = groups["bias"] + density
        else:
            groups["other"] = groups["other"] + density
    return groups


def pump_noise(folder, text, header, netlist, vdd, vctl, environment):
    log = simulate(folder, "pump", pump_deck(text, header, netlist, vdd, vctl), environment)
    freq, whole, slow = contributions(*read_raw(folder / "pump.raw"))
    total = sum(whole.values())
    flicker = sum(slow.values())
    return freq, total - flicker, flicker, printed(log, "r1_ohm")


def reset_width(folder, text, header, netlist, vdd, vctl, environment):
    """PFD up and dn width at zero error, and the reference buffer's edges."""
    simulate(folder, "edges", edges_deck(text, header, netlist, vdd, vctl), environment)
    wave = read_table(folder / "edges.dat", ["time", "v(ref)", "v(ref_pad)", "v(up)", "v(dn)"])
    time = wave["time"]
    late = time > (EDGE_CYCLES - 2) * EDGE_PERIOD
    widths = []
    for name in ("v(up)", "v(dn)"):
        rises = crossings(time[late], wave[name][late], vdd / 2, True)
        falls = crossings(time[late], wave[name][late], vdd / 2, False)
        pairs = [(rise, falls[falls > rise][0]) for rise in rises if np.any(falls > rise)]
        if not pairs:
            raise NoiseError(f"no {name} pulse at zero error")
        widths += [fall - rise for rise, fall in pairs]
    ref_slew = slew(time[late], wave["v(ref)"][late], vdd / 2)
    pad_slew = slew(time[late], wave["v(ref_pad)"][late], vdd / 2)
    return float(np.mean(widths)), ref_slew, ref_slew / pad_slew


def switching_noise(folder, name, lines, environment):
    simulate(folder, name, lines, environment)
    names, data = read_raw(folder / f"{name}.raw")
    for needed in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if needed not in names:
            raise NoiseError(f"{name}.raw has no {needed}")
    return (data[:, names.index("frequency")], data[:, names.index("onoise_spectrum")],
            data[:, names.index("inoise_spectrum")])


def records(header, netlist, folder, vdd, band, vctl, shared=None):
    """noise records (SOURCE KIND FREQ PSD) of every source at the lock point of band and vctl, with
    the figures behind them written to folder/figures.txt. shared, a dict kept between calls at one
    corner, carries the divider's runs, which no lock point changes."""
    shared = {} if shared is None else shared
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    text = netlist_text(netlist)
    labels = devices(text, "vco")
    missing = [] if any(RS_NODE in nodes for nodes in labels.values()) else [f"device on {RS_NODE}"]
    missing += [name for name in RING_NODES if not any(name in nodes for nodes in labels.values())]
    if missing:
        raise NoiseError(f"the vco has no {' '.join(missing)}")
    kelvin = temperature(header) + 273.15
    environment = dict(os.environ)
    common = (text, header, netlist, vdd)
    start = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        probe = pool.submit(measure_period, folder / "probe", *common, band, vctl, environment)
        pump = pool.submit(pump_noise, folder / "pump", *common, vctl, environment)
        edges = pool.submit(reset_width, folder / "edges", *common, vctl, environment)
        refbuf = pool.submit(switching_noise, folder / "refbuf", "refbuf", refbuf_deck(*common, vctl), environment)
        divider = None if "divider" in shared else pool.submit(switching_noise, folder / "divider", "divider",
                                                               divider_deck(*common), environment)
        divider_slew = None if "divider_slew" in shared else pool.submit(divider_edges, folder / "divider_edges",
                                                                         *common, environment)
        period = probe.result()
        kicks = pool.submit(ring_kicks, folder / "kicks", *common, band, vctl, period, environment).result()
        current = pool.submit(ring_current, folder / "current", *common, band, vctl, kicks["vring"], environment)
        points = pool.submit(ring_points, folder / "points", *common, band, vctl, kicks["snapshots"], environment)
        freq_pump, pump_white, pump_flicker, r1 = pump.result()
        width, ref_slew, ref_gain = edges.result()
        if divider_slew is not None:
            shared["divider_slew"] = divider_slew.result()
        fb_slew, fb_gain = shared["divider_slew"]
        freq_ring, groups = current.result()
        white, flicker = points.result()
        if divider is not None:
            shared["divider"] = divider.result()
        refbuf_out, divider_out = refbuf.result(), shared["divider"]

    count = len(FREQS)
    sensitivity = {node: on_grid(*kicks["sensitivity"][node], kicks["grid"]) for node in KICKED}
    duty = width * FREF
    psd = {
        "ring": ("freq", ring_frequency_psd(device_weights(text, sensitivity, white), white, flicker)),
        "rs": ("freq", kicks["df_di"] ** 2 * groups["rs"][:count]),
        "bias": ("freq", kicks["df_di"] ** 2 * groups["bias"][:count]),
        "r1": ("series", np.full(count, 4 * BOLTZMANN * kelvin * r1)),
        "pump": ("current", gated_current_psd(pump_white[:count], pump_flicker[:count], duty)),
        "refbuf": ("timing", folded_timing_psd(*refbuf_out, ref_gain, ref_slew, FREQS)),
        "divider": ("timing", DIVIDER_STAGES * folded_timing_psd(*divider_out, fb_gain, fb_slew, FREQS)),
    }
    if not np.allclose(freq_pump[:count], FREQS, rtol=1e-6) or not np.allclose(freq_ring[:count], FREQS, rtol=1e-6):
        raise NoiseError("unexpected noise frequencies")
    lines = [f"noise_ring {1 / kicks['period']:.6e}"]
    for source, (kind, values) in psd.items():
        if len(values) != count or not np.all(np.isfinite(values)) or np.any(values < 0):
            raise NoiseError(f"{source}: density is not {count} finite values of at least 0")
        lines += [f"noise {source} {kind} {freq:.6g} {value:.6e}" for freq, value in zip(FREQS, values)]

    figures = {
        "ring_freq_mhz": 1e-6 / kicks["period"],
        "ring_drift_hz": kicks["drift_hz"],
        "df_di_mhz_per_ua": kicks["df_di"] * 1e-12,
        "vring_v": kicks["vring"],
        "ring_other_share_1mhz": float(np.interp(1e6, freq_ring, groups["other"]) / np.interp(1e6, freq_ring, sum(groups.values()))),
        "sensitivity_rms_rad_per_fc": float(np.sqrt(np.mean([np.mean(sensitivity[node] ** 2) for node in RING_NODES]))) * 1e-15,
        "df_di_kicks_mhz_per_ua": float(np.mean(sensitivity[SUPPLY])) / (2 * math.pi) * 1e-12,
        "r1_kohm": r1 / 1e3,
        "reset_width_ps": width * 1e12,
        "pump_duty": duty,
        "ref_slew_v_per_ns": ref_slew * 1e-9,
        "ref_edge_gain": ref_gain,
        "fb_slew_v_per_ns": fb_slew * 1e-9,
        "fb_edge_gain": fb_gain,
        "cpu_s": resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - start,
    }
    (folder / "figures.txt").write_text("".join(f"{name} = {value:.6g}\n" for name, value in figures.items()))
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--vctl", type=float, required=True)
    parser.add_argument("--dir", help="work folder (default build/run/noise/CORNER)")
    args = parser.parse_args()
    header, netlist, folder, vdd = bench.setup(args.corner, args.dir, "noise")
    try:
        lines = records(header, netlist, folder, vdd, args.band, args.vctl)
    except NoiseError as error:
        sys.exit(f"noise: {error}")
    print("\n".join(lines))
    print((folder / "figures.txt").read_text(), end="")


if __name__ == "__main__":
    main()
