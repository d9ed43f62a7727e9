# klayout -zz -r layout/vco.py -rd output=build/gds/vco.gds
# Sizes and nets are read from the vco subcircuit of circuits/vco.spice, so a resized schematic is redrawn as
# it stands; only the placement below is written here.
import math
import re
import sys
from itertools import zip_longest
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "circuits" / "vco.spice"

# left to right as (upper, lower) pairs, or as two lists that fill the rows side by side; "well NET" opens an
# NWell tied to NET in the upper row, "gap" closes it. A wide PMOS is drawn as parallel units and a long
# resistor as segments in series, each unit or segment a pair of its own. A PMOS must not share a pair with
# a much wider device, which would hold the next well tap beyond LU.a's 20 um.
PLACEMENT = [
    "well vdd",
    ("xmt", "xrs"), (None, "xmtn0"), (None, "xrsn0"), (None, "xmtn1"), (None, "xrsn1"), (None, "xrsp0"),
    ([f"xmtp0{letter}" for letter in "abcdefghijklm"], None),
    (["xmtd0", "xmtd1", "xmtd2", "xmtd3", "xmfd", *[f"xmtp{index}" for index in range(1, 14)]], ["xmnd", "xrsp"]),
    (["xmb", "xmdp", "xmdc", "xmip", "xmq1", "xmq2"], ["xrf", "xmbp", "xmdn", "xmin", "xmdr", "xmq3", "xmq4"]),
    (["xmf0", "xmf1", "xmf2"], ["xrsf"]),
    "gap",
    "well vring",
    (None, "xmpd0"), (None, "xmpd1"), (None, "xmpd2"),
    "gap",
    "well vdd",
    ("xmv3p", "xmv3n"), ("xmd3p", "xmd3n"), ("xmr3p", "xmr3n"), ("xmr3fp", "xmr3fn"),
    "gap",
    "well vring",
    *[(None, f"xms2{bit}") for bit in (3, 0, 2, 1)],
    ("xmspn3", "xmsnn3"), ("xmp1", "xmn1"),
    *[(None, f"xms1{bit}") for bit in (3, 0, 2, 1)],
    ("xmp2", "xmn2"), ("xmp0", "xmn0"), ("xmspn2", "xmsnn2"),
    *[(None, f"xms0{bit}") for bit in (3, 0, 2, 1)],
    ("xmspn1", "xmsnn1"),
    "gap",
    "well vdd",
    ("xmvp", "xmvn"), ("xmrfp", "xmrfn"), ("xmrap", "xmran"), ("xmo1p", "xmo1n"), ("xmo2p", "xmo2n"),
    ("xmr2p", "xmr2n"), ("xmr2fp", "xmr2fn"), ("xmd2p", "xmd2n"),
    "gap",
]

# each capacitor over the upper row or under the lower one near the device that it hangs on; the two large
# bits of each bank sit right over their switches, bottom plate on the drain
CAPACITORS = {**{f"xc{node}{bit}": f"xms{node}{bit}" for node in range(3) for bit in range(4)},
              "xcc1": "xmspn1", "xcc2": "xmspn2", "xcc3": "xmspn3",
              "xcf0": "xmtp1", "xcf1": "xmtp5", "xcf2": "xmtp9", "xcf3": "xmtp13", "xcdly": "xmdc"}
LOWER_BAND = {f"xc{node}{bit}" for node in range(3) for bit in (2, 3)}

LAYERS = {
    "activ": (1, 0), "psd": (14, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "metal2_pin": (10, 2), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "metal4_pin": (50, 2), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0),
}

# um
GRID = 0.005
VIA = 0.19
SOURCE_Y = -1.2
DRAIN_Y = -0.6
GATE_Y = -1.8
BAR = 0.3
COLUMN_PITCH = 0.9
SLOT_GAP = 0.6
WELL_GAP = 2.1
EDGE = 2.2
TRACK_WIDTH = 0.3
POWER_WIDTH = 0.6
TRACK_SPACE = 0.5
CAP_Y = -0.9
CAP_GAP = 1.5
CORNER = 0.3
TOPMETAL_WIDTH = 1.8
TAP_EVERY = 16.0
FIRST_TAP = 8.0
UNIT_WIDTH = 12.0
TAP_LEFT = 0.4
TAP_SIDE = 1.0
TIE_GAP = 0.6
# LU.b: every part of N+ active in PWell within 20 um of a substrate tie
TIE_REACH = 20.0
SEGMENT = 60.0
POWER = ("vdd", "vss")

# ring nodes and the output path, on lanes of their own
QUIET = ("n1", "n2", "n3", "s1", "ra", "ia", "ckb")
QUIET_SPACE = 1.0


def read_subcircuit(path, name):
    ports, devices, inside = [], {}, False
    for line in path.read_text().splitlines():
        line = line.split(";")[0].strip()
        if line.lower().startswith(".subckt"):
            inside = line.split()[1] == name
            if inside:
                ports = line.split()[2:]
            continue
        if not inside or not line or line.startswith("*"):
            continue
        if line.lower().startswith(".ends"):
            break
        words = line.split()
        if words[0][0].lower() != "x":
            continue
        params = dict(re.findall(r"(\w+)=(\S+)", line))
        nodes = [word for word in words[1:] if "=" not in word]
        devices[words[0]] = {"name": words[0], "model": nodes[-1], "nets": nodes[:-1], "params": params}
    return ports, devices


def fail(message):
    # klayout -zz exits 0 on a SystemExit that carries a message, so write it and exit with a code
    sys.stderr.write(f"vco.py: {message}\n")
    sys.exit(1)


def microns(text):
    return float(text.rstrip("u"))


def units(devices):
    """Each device as the parallel units or series segments that are drawn: a PMOS wider than UNIT_WIDTH
    splits into equal units so that every part lies near a well tap, and an rppd longer than SEGMENT into
    equal segments joined by nets of its own. Gives the drawn devices and each device's parts."""
    scratch = pya.Layout()
    scratch.technology_name = "sg13g2"
    drawn, parts = {}, {}
    for name, device in devices.items():
        params = device["params"]
        pieces = [device]
        if device["model"].endswith("pmos"):
            fingers = int(params.get("ng", 1))
            cell = scratch.create_cell("pmos", "SG13_dev", {"w": params["w"], "l": params["l"], "ng": fingers})
            width = cell.dbbox().width()
            count = min((count for count in range(1, fingers + 1) if fingers % count == 0
                         and width / count <= UNIT_WIDTH), default=fingers)
            if count > 1:
                unit = {**params, "w": f"{microns(params['w']) / count:g}u", "ng": str(fingers // count)}
                pieces = [{**device, "name": f"{name}_{index}", "params": unit} for index in range(count)]
        elif device["model"] == "rppd" and microns(params["l"]) > SEGMENT:
            length = microns(params["l"])
            count = next(count for count in range(int(length // SEGMENT) + 1, 10 * int(length // SEGMENT) + 2)
                         if abs(round(length / count, 2) * count - length) < 1e-6)
            ends, bulk = device["nets"][:2], device["nets"][2]
            nets = [ends[0], *[f"{name}_{index}" for index in range(1, count)], ends[1]]
            segment = {**params, "l": f"{length / count:g}u"}
            pieces = [{**device, "name": f"{name}_{index}", "nets": [nets[index], nets[index + 1], bulk],
                       "params": segment} for index in range(count)]
        parts[name] = [piece["name"] for piece in pieces]
        drawn.update({piece["name"]: piece for piece in pieces})
    return drawn, parts


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("vco")
        self.index = {name: self.layout.layer(*number) for name, number in LAYERS.items()}

    def box(self, cell, layer, left, bottom, right, top):
        cell.shapes(self.index[layer]).insert(pya.DBox(snap(left), snap(bottom), snap(right), snap(top)))

    def square(self, cell, layer, x, y, half):
        self.box(cell, layer, x - half, y - half, x + half, y + half)

    def pcell(self, cell, name, params, x, y):
        device = self.layout.create_cell(name, "SG13_dev", params)
        cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(snap(x), snap(y))))
        return device

    def shapes(self, cell, layer):
        boxes = set()
        iterator = cell.begin_shapes_rec(self.index[layer])
        while not iterator.at_end():
            box = iterator.shape().dbbox().transformed(iterator.dtrans())
            boxes.add((round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3)))
            iterator.next()
        return sorted(boxes)


class Slot:
    """One device in its own cell with its pins toward negative y; a pin is a Metal2 bar (net, y) that the
    pair's width fixes later, or a Metal5 point (net, x, y) of a capacitor."""

    def __init__(self, drawing, name):
        self.drawing = drawing
        self.cell = drawing.layout.create_cell(name)
        self.bars = []
        self.points = []
        self.width = 0.0
        self.pmos = None

    def box(self, layer, *corners):
        self.drawing.box(self.cell, layer, *corners)

    def square(self, layer, x, y, half):
        self.drawing.square(self.cell, layer, x, y, half)


def mosfet(drawing, device):
    slot = Slot(drawing, device["name"])
    params = device["params"]
    drain, gate, source, _ = device["nets"]
    kind = "nmos" if device["model"].endswith("nmos") else "pmos"
    cell = drawing.pcell(slot.cell, kind, {"w": params["w"], "l": params["l"], "ng": int(params.get("ng", 1))}, 0, 0)
    strips = sorted({(left, right) for left, _, right, _ in drawing.shapes(cell, "metal1")})
    fingers = sorted({(left, right) for left, _, right, _ in drawing.shapes(cell, "poly")})
    activ = drawing.shapes(cell, "activ")
    activ_top = max(top for _, _, _, top in activ)
    slot.width = max(right for _, _, right, _ in activ)
    if kind == "pmos":
        slot.pmos = activ_top

    # drain and source strips down to their bars
    for number, (left, right) in enumerate(strips):
        y = SOURCE_Y if number % 2 == 0 else DRAIN_Y
        slot.box("metal1", left, y, right, 0.1)
        slot.square("metal1", (left + right) / 2, y, 0.145)
        slot.square("via1", (left + right) / 2, y, VIA / 2)

    # gate fingers joined by a poly bar under the source and drain bars, so a gate column ends at the channel
    # instead of running over the device
    poly_bottom = min(bottom for _, bottom, _, _ in drawing.shapes(cell, "poly"))
    for left, right in fingers:
        slot.box("poly", left, GATE_Y, right, poly_bottom + 0.1)
    contacts = [(left + right) / 2 for left, right in fingers]
    middle = (contacts[0] + contacts[-1]) / 2
    slot.box("poly", min(contacts[0], middle) - 0.15, GATE_Y - 0.15, max(contacts[-1], middle) + 0.15, GATE_Y + 0.15)
    for contact in contacts:
        slot.square("cont", contact, GATE_Y, 0.08)
    slot.box("metal1", min(contacts[0] - 0.13, middle - 0.3), GATE_Y - 0.13,
             max(contacts[-1] + 0.13, middle + 0.3), GATE_Y + 0.13)
    slot.square("via1", middle, GATE_Y, VIA / 2)

    slot.bars = [(gate, GATE_Y), (source, SOURCE_Y), (drain, DRAIN_Y)]
    return slot


def resistor(drawing, device):
    slot = Slot(drawing, device["name"])
    params = device["params"]
    cell = drawing.pcell(slot.cell, "rppd", {"w": params["w"], "l": params["l"], "b": 0}, 0.4, 1.0)
    for (left, bottom, right, top), net in zip(drawing.shapes(cell, "metal1"), device["nets"][:2]):
        y = 1.0 + (bottom + top) / 2
        slot.square("via1", 0.4 + (left + right) / 2, y, VIA / 2)
        slot.bars.append((net, y))
    slot.width = max(1.8, 0.4 + max(right for _, _, right, _ in drawing.shapes(cell, "metal1")) + 0.6)
    return slot


def tap(drawing, kind, net, name):
    slot = Slot(drawing, name)
    side = f"{TAP_SIDE:g}u"
    drawing.pcell(slot.cell, kind, {"w": side, "l": side}, TAP_LEFT, 0)
    slot.square("via1", TAP_LEFT + TAP_SIDE / 2, TAP_SIDE / 2, VIA / 2)
    slot.bars.append((net, TAP_SIDE / 2))
    slot.width = 1.8
    return slot


def capacitor(drawing, device):
    slot = Slot(drawing, device["name"])
    top_plate, bottom_plate = device["nets"]
    side = float(device["params"]["w"].rstrip("u"))
    cell = drawing.pcell(slot.cell, "cmim", {"w": device["params"]["w"], "l": device["params"]["l"]}, 0.6, 0.6)
    plate = drawing.shapes(cell, "topmetal1")[0]
    slot.width = side + 1.2

    # bottom plate: its own Metal5 margin
    slot.points.append((bottom_plate, CORNER, CORNER))

    # top plate: down through TopVia1 onto a Metal5 island clear of the plate
    island = 0.6 + plate[2] - TOPMETAL_WIDTH / 2
    slot.box("topmetal1", island - TOPMETAL_WIDTH / 2, -1.24, island + TOPMETAL_WIDTH / 2, 1.2)
    slot.square("topvia1", island, -0.61, 0.21)
    slot.square("metal5", island, -0.61, 0.31)
    slot.points.append((top_plate, island, -0.61))
    return slot


def tie_reach(left, right, start, width, depth):
    """Distance in um from the far side of a lower-row device, start to start + width and depth deep, to the
    nearer of the tap slots at x = left and x = right (None where there is none), whose actives are
    TAP_SIDE square from x + TAP_LEFT, taken at the side's two ends and at its point nearest the middle
    between the taps; infinite with no tap."""
    if width < 0 or depth < 0:
        raise ValueError(f"a device {width} um wide and {depth} um deep")
    edges = ([] if left is None else [left + TAP_LEFT + TAP_SIDE]) + ([] if right is None else [right + TAP_LEFT])
    if not edges:
        return math.inf
    middle = min(max(sum(edges) / len(edges), start), start + width)
    return max(min(math.hypot(abs(x - edge), max(depth - TAP_SIDE, 0.0)) for edge in edges)
               for x in (start, start + width, middle))


class Rows:
    """Pairs left to right, with a tap pair at least every TAP_EVERY um, one pSD a run of PMOS, and a
    substrate-tie strip along an NMOS that lies beyond the taps' reach."""

    def __init__(self, drawing, devices, parts):
        self.drawing = drawing
        self.devices = devices
        self.parts = parts
        self.aligned = {CAPACITORS[name]: name for name in LOWER_BAND}
        self.band_free = None
        self.x = 0.0
        self.pairs = []
        self.well_net = None
        self.well_left = None
        self.last_tap = None
        self.run = None
        self.runs = []
        self.wells = []
        self.taps = 0
        self.group = 0

    def slot(self, name):
        device = self.devices[name]
        return resistor(self.drawing, device) if device["model"] == "rppd" else mosfet(self.drawing, device)

    def add(self, upper, lower, gap=SLOT_GAP):
        nets = []
        for slot in (upper, lower):
            for net, _ in slot.bars if slot else []:
                if net not in nets:
                    nets.append(net)
        width = max([slot.width for slot in (upper, lower) if slot] + [COLUMN_PITCH * len(nets)])
        columns = {net: 0.3 + number * COLUMN_PITCH for number, net in enumerate(nets)}

        # a switch under the lower band waits until its capacitor's bottom plate clears the last one
        if lower and lower.cell.name in self.aligned:
            capacitor_device = self.devices[self.aligned[lower.cell.name]]
            drain = lower.bars[2][0]
            offset = columns[drain] - CORNER
            if self.band_free is not None:
                self.x = max(self.x, self.band_free - offset)
            side = float(capacitor_device["params"]["w"].rstrip("u"))
            self.band_free = self.x + offset + side + 1.2 + CAP_GAP

        self.pairs.append({"x": self.x, "width": width, "upper": upper, "lower": lower, "columns": columns,
                           "group": self.group})
        if upper and upper.pmos:
            left, _, high = self.run or (self.x, 0, 0)
            self.run = (left, self.x + upper.width, max(high, upper.pmos))
        self.x += width + gap

    def tap(self):
        self.end_run()
        self.taps += 1
        upper = tap(self.drawing, "ntap1", self.well_net, f"ntap{self.taps}") if self.well_net else None
        lower = tap(self.drawing, "ptap1", "vss", f"ptap{self.taps}")
        self.add(upper, lower, 1.0)
        self.last_tap = self.x

    def well(self, net):
        # a well's first tap waits until its devices would reach 2 * FIRST_TAP, and a well ends with a tap
        # only where its last devices would be too far from the one before, so that the first slicer and
        # the comparator on either side of the well gap sit close together
        self.well_net, self.well_left = net, self.x

    def gap(self):
        if self.well_net and (self.last_tap is None or self.x - self.last_tap > TAP_EVERY):
            self.tap()
        self.end_run()
        if self.well_net:
            self.wells.append((self.well_left, self.x - SLOT_GAP))
        self.well_net = None
        self.x += WELL_GAP
        self.last_tap = None
        self.group += 1

    def end_run(self):
        if self.run:
            self.runs.append(self.run)
        self.run = None

    def build(self, placement):
        for entry in placement:
            if entry == "gap":
                self.gap()
            elif isinstance(entry, str):
                self.well(entry.split()[1])
            else:
                uppers, lowers = ([] if names is None else self.parts[names] if isinstance(names, str)
                                  else [part for name in names for part in self.parts[name]] for names in entry)
                for upper, lower in zip_longest(uppers, lowers):
                    upper, lower = upper and self.slot(upper), lower and self.slot(lower)
                    width = max(slot.width for slot in (upper, lower) if slot)
                    if self.last_tap is None:
                        if self.x + width - self.well_left > 2 * FIRST_TAP:
                            self.tap()
                    elif self.x - self.last_tap > TAP_EVERY:
                        self.tap()
                    self.add(upper, lower)
        self.gap()

    def finish(self, lower_ys):
        """Each pin's Metal2 bar out to its column and the via2 there, the slots placed with each group's
        lower row at its own height, and the pins as (net, x, y, layer) in the top cell."""
        pins = []
        top = self.drawing.top
        for pair in self.pairs:
            for slot, y0, sign in ((pair["upper"], 0.0, 1), (pair["lower"], lower_ys[pair["group"]], -1)):
                if not slot:
                    continue
                for net, y in slot.bars:
                    column = pair["columns"][net]
                    slot.box("metal2", min(0.0, column - 0.3), y - BAR / 2, max(slot.width, column + 0.3), y + BAR / 2)
                    slot.square("via2", pair["columns"][net], y, VIA / 2)
                    pins.append((net, pair["x"] + pair["columns"][net], y0 + sign * y, "metal3"))
                mirror = pya.DTrans.M0 if sign < 0 else pya.DTrans.R0
                top.insert(pya.DCellInstArray(slot.cell.cell_index(),
                                              pya.DTrans(mirror, snap(pair["x"]), snap(y0))))
        self.tie_strips(lower_ys)
        height = max([high for _, _, high in self.runs] + [1.0])
        for left, right, high in self.runs:
            self.drawing.box(top, "psd", left - 0.18, -0.3, right + 0.18, high + 0.3)
        for left, right in self.wells:
            self.drawing.box(top, "nwell", left - 0.4, -0.4, right + 0.4, height + 0.4)
        return pins

    def tie_strips(self, lower_ys):
        """An NMOS in the lower row whose far side lies more than TIE_REACH from the taps on either side gets
        a substrate-tie strip along that side, joined in Metal1 to those two taps. The reach is taken from the
        slot's box, which holds the active, to the taps' actives. Every other device between the two taps must
        end at least TIE_GAP short of this one's depth, so that the strip passes clear of it."""
        taps = [(pair["group"], pair["x"]) for pair in self.pairs
                if pair["lower"] and pair["lower"].cell.name.startswith("ptap")]
        for pair in self.pairs:
            slot = pair["lower"]
            device = slot and self.devices.get(slot.cell.name)
            if not device or not device["model"].endswith("nmos"):
                continue
            row = [x for group, x in taps if group == pair["group"]]
            left = max((x for x in row if x < pair["x"]), default=None)
            right = min((x for x in row if x > pair["x"]), default=None)
            depth = slot.cell.dbbox().top
            reach = tie_reach(left, right, pair["x"], slot.width, depth)
            if reach <= TIE_REACH:
                continue
            if left is None or right is None:
                fail(f"{slot.cell.name} reaches {reach:.1f} um from a tap with no tap on one side for a tie strip")
            deeper = [other["lower"].cell.name for other in self.pairs if other is not pair and other["lower"]
                      and left < other["x"] < right and other["lower"].cell.dbbox().top > depth - TIE_GAP]
            if deeper:
                fail(f"the tie strip under {slot.cell.name} would run into {deeper}")
            y0 = lower_ys[pair["group"]]
            far = y0 - depth - TIE_GAP
            self.drawing.pcell(self.drawing.top, "ptap1",
                               {"w": f"{snap(right - left + TAP_SIDE):g}u", "l": f"{TAP_SIDE:g}u"},
                               left + TAP_LEFT, far - TAP_SIDE)
            for x in (left, right):
                self.drawing.box(self.drawing.top, "metal1", x + TAP_LEFT + 0.2, far - TAP_SIDE / 2,
                                 x + TAP_LEFT + TAP_SIDE - 0.2, y0 - TAP_SIDE / 2)

    def group_of(self, name):
        name = self.parts[name][0]
        return next(pair["group"] for pair in self.pairs
                    if any(slot and slot.cell.name == name for slot in (pair["upper"], pair["lower"])))

    def column(self, name, net):
        name = self.parts[name][0]
        for pair in self.pairs:
            for slot in (pair["upper"], pair["lower"]):
                if slot and slot.cell.name == name:
                    return pair["x"] + pair["columns"][net]
        raise KeyError(name)

    def where(self, name):
        name = self.parts[name][0]
        for pair in self.pairs:
            for slot in (pair["upper"], pair["lower"]):
                if slot and slot.cell.name == name:
                    return pair["x"] + pair["width"] / 2
        raise KeyError(name)


def lanes(spans, on_metal4, lowness):
    """Left-edge packing of the nets' spans into lanes, power first and wider. Each lane holds a Metal4
    track and a Metal2 track above one another, and the nets that a capacitor reaches on Metal5 keep to
    Metal4. Nets share a lane only with nets whose pins lie mostly in the same row, and lanes are stacked
    by the share of their nets' pins in the lower row, so that columns stay short, with the quiet lanes
    kept together; gives each net's centre, width and layer."""
    order = sorted(spans, key=lambda net: (net not in POWER, net not in QUIET, spans[net][0]))
    packed, lane_of = [], {}
    for net in order:
        left, right = spans[net]
        kind = "power" if net in POWER else "quiet" if net in QUIET else f"signal {lowness[net] > 0.5}"
        layers = ("metal4",) if net in on_metal4 else ("metal2", "metal4")
        for number, lane in enumerate(packed):
            if kind != lane["kind"]:
                continue
            free = [layer for layer in layers if all(left > used_right + 1.0 or right < used_left - 1.0
                                                     for used_left, used_right in lane[layer])]
            if free:
                lane[free[0]].append((left, right))
                lane_of[net] = (number, free[0])
                break
        else:
            packed.append({"kind": kind, "metal2": [], "metal4": [(left, right)]})
            lane_of[net] = (len(packed) - 1, "metal4")

    for lane in packed:
        nets = [net for net, (number, _) in lane_of.items() if packed[number] is lane]
        lane["lowness"] = sum(lowness[net] for net in nets) / len(nets)
    quiet = [lane["lowness"] for lane in packed if lane["kind"] == "quiet"]
    block = sum(quiet) / len(quiet) if quiet else 0.0
    stacked = sorted(range(len(packed)), key=lambda number: (block, packed[number]["lowness"])
                     if packed[number]["kind"] == "quiet" else (packed[number]["lowness"], -1.0))

    # quiet lanes keep a wider space on both sides
    y, placed, previous = -EDGE, {}, None
    for number in stacked:
        lane = packed[number]
        width = POWER_WIDTH if lane["kind"] == "power" else TRACK_WIDTH
        if previous is not None:
            y -= QUIET_SPACE if "quiet" in (lane["kind"], previous) else TRACK_SPACE
        placed[number] = (y - width / 2, width)
        y -= width
        previous = lane["kind"]
    return {net: (*placed[number], layer) for net, (number, layer) in lane_of.items()}


def clear(cap, x, drops):
    """True where none of the capacitor's Metal5 drops at x runs within 1 um of another net's drop; drops of
    one net either overlap or keep the Metal5 spacing."""
    for net, point_x, _ in cap.points:
        for other, drop in drops:
            distance = abs(x + point_x - drop)
            if distance < 1.0 and (net != other or 0.35 <= distance < 0.65):
                return False
    return True


def main(output):
    ports, devices = read_subcircuit(SCHEMATIC, "vco")
    drawn = list(CAPACITORS)
    for entry in PLACEMENT:
        if isinstance(entry, tuple):
            drawn += [name for names in entry if names for name in ([names] if isinstance(names, str) else names)]
    missing = sorted(set(devices) - set(drawn))
    unknown = sorted(set(drawn) - set(devices))
    twice = sorted({name for name in drawn if drawn.count(name) > 1})
    if missing or unknown or twice:
        fail(f"placement and schematic differ: missing {missing}, unknown {unknown}, twice {twice}")

    drawing = Drawing()
    devices, parts = units(devices)
    rows = Rows(drawing, devices, parts)
    rows.build(PLACEMENT)

    # lower band first, each bottom plate corner on its switch's drain column; then the upper band, with the
    # corner on the drain column too where that clears the lower band's Metal5 drops, else centred on its
    # device, pushed right where two would meet and moved the shortest way clear of those drops
    caps, drops = [], []
    for band in (1, 0):
        right = None
        names = [name for name in CAPACITORS if (name in LOWER_BAND) == bool(band)]
        for name in sorted(names, key=lambda name: rows.where(CAPACITORS[name])):
            cap = capacitor(drawing, devices[name])
            if band:
                switch = devices[CAPACITORS[name]]
                x = rows.column(switch["name"], switch["nets"][0]) - CORNER
                drops += [(net, x + point_x) for net, point_x, _ in cap.points if net != switch["nets"][0]]
            else:
                bound = -1e9 if right is None else right + CAP_GAP
                switch = devices[CAPACITORS[name]]
                if devices[name]["nets"][1] == switch["nets"][0]:
                    x = rows.column(switch["name"], switch["nets"][0]) - CORNER
                    if x >= bound and clear(cap, x, drops):
                        caps.append((cap, x, band))
                        right = x + cap.width
                        continue
                x = max(rows.where(CAPACITORS[name]) - cap.width / 2, bound)
                shifts = sorted({round(step * 0.1, 1) for step in range(-200, 201)}, key=abs)
                x = next(x + shift for shift in shifts if x + shift >= bound and clear(cap, x + shift, drops))
            caps.append((cap, x, band))
            right = x + cap.width

    # a net whose pins share one column needs no track
    columns = {}
    for pair in rows.pairs:
        for net, offset in pair["columns"].items():
            columns.setdefault(net, set()).add(round(pair["x"] + offset, 3))
    for cap, x, _ in caps:
        for net, point_x, _ in cap.points:
            columns.setdefault(net, set()).add(round(x + point_x, 3))
    spans = {net: (min(xs) - 0.4, max(xs) + 0.4) for net, xs in columns.items() if len(xs) > 1 or net in ports}
    capacitor_nets = {net for name in CAPACITORS for net in devices[name]["nets"]}
    rows_of = {}
    for pair in rows.pairs:
        for slot, row in ((pair["upper"], 0), (pair["lower"], 1)):
            for net, _ in slot.bars if slot else []:
                rows_of.setdefault(net, []).append(row)
    for cap, _, band in caps:
        for net, _, _ in cap.points:
            rows_of.setdefault(net, []).append(band)
    lowness = {net: sum(rows_of[net]) / len(rows_of[net]) for net in spans}
    placed = lanes(spans, capacitor_nets, lowness)

    # each well group's lower row sits just under the deepest track that crosses the group
    extents = {}
    for pair in rows.pairs:
        left, right = extents.get(pair["group"], (pair["x"], pair["x"] + pair["width"]))
        extents[pair["group"]] = (min(left, pair["x"]), max(right, pair["x"] + pair["width"]))
    floors = {group: min([y - width / 2 for net, (y, width, _) in placed.items()
                          if spans[net][0] <= right and spans[net][1] >= left] + [-EDGE])
              for group, (left, right) in extents.items()}
    lower_ys = {group: group_floor - EDGE for group, group_floor in floors.items()}
    pins = rows.finish(lower_ys)

    top = drawing.top
    points = []
    for cap, x, band in caps:
        origin = lower_ys[rows.group_of(CAPACITORS[cap.cell.name])] - CAP_Y if band else CAP_Y
        mirror = pya.DTrans.M0 if band else pya.DTrans.R0
        top.insert(pya.DCellInstArray(cap.cell.cell_index(), pya.DTrans(mirror, snap(x), snap(origin))))
        points += [(net, x + point_x, origin - point_y if band else origin + point_y) for net, point_x, point_y in cap.points]

    # tracks, with port labels on their left ends
    for net, (y, width, layer) in placed.items():
        left, right = spans[net]
        drawing.box(top, layer, left, y - width / 2, right, y + width / 2)
        if net in ports:
            label = min(1.0, right - left)
            drawing.box(top, f"{layer}_pin", left, y - width / 2, left + label, y + width / 2)
            top.shapes(drawing.index[f"{layer}_pin"]).insert(pya.DText(net, snap(left + label / 2), snap(y)))
    missing_ports = [net for net in ports if net not in placed]
    if missing_ports:
        fail(f"ports with no track to label: {missing_ports}")

    # one Metal3 column a net and pair, from its highest to its lowest pin or track; a plate on a column
    # of its own net joins it at the foot of the channel
    reach = {}
    for net, x, y, _ in pins:
        key = (net, round(x, 3))
        low, high = reach.get(key, (y, y))
        reach[key] = (min(low, y), max(high, y))
    joins = []
    for net, x, y in points:
        if net not in placed:
            key = (net, round(x, 3))
            if key not in reach:
                fail(f"capacitor plate on {net} at x = {x:.3f} has neither track nor column")
            low, high = reach[key]
            group = next(group for group, (left, right) in extents.items() if left <= x <= right)
            join = y if low <= y <= high else floors[group] - 0.5
            reach[key] = (min(low, join), max(high, join))
            joins.append((net, x, y, join))
    for (net, x), (low, high) in reach.items():
        if net in placed:
            track, _, layer = placed[net]
            low, high = min(low, track), max(high, track)
            drawing.square(top, "via3" if layer == "metal4" else "via2", x, track, VIA / 2)
        high = max(high, low + 0.3)
        drawing.box(top, "metal3", x - 0.15, low - 0.15, x + 0.15, high + 0.15)

    # capacitors reach their tracks on Metal5
    for net, x, y, join in joins:
        drawing.box(top, "metal5", x - 0.2, min(join, y) - 0.2, x + 0.2, max(join, y) + 0.2)
        drawing.square(top, "via3", x, join, VIA / 2)
        drawing.box(top, "metal4", x - 0.15, join - 0.25, x + 0.15, join + 0.25)
        drawing.square(top, "via4", x, join, VIA / 2)
    landed = []
    for net, x, y in points:
        if net not in placed:
            continue
        track = placed[net][0]
        drawing.box(top, "metal5", x - 0.2, min(track, y) - 0.2, x + 0.2, max(track, y) + 0.2)

        # two drops of one net that overlap share the first one's via
        if all(abs(x - other) >= 0.65 for other_net, other in landed if other_net == net):
            drawing.square(top, "via4", x, track, VIA / 2)
            landed.append((net, x))

    Path(output).parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(output)


if __name__ == "__main__":
    main(globals().get("output", "build/gds/vco.gds"))
