# klayout -zz -r layout/vco.py -rd output=build/gds/vco.gds
# The ring is drawn from circuits/vco.spice: every device takes its size and nets from the subcircuit, so
# the drawing follows a resized schematic. Devices stand in one row above a channel of Metal4 tracks, one
# net a track, and the bank capacitors stand in a row below it.
import re
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "circuits" / "vco.spice"

# row order, left to right; a gap starts a new well
PLACEMENT = [
    "well vdd",
    *[f"xmtp0{letter}" for letter in "abcdefghijklm"],
    *[f"xmtp{index}" for index in range(1, 14)],
    "xmt", "xmb", "xmf0", "xmf1", "xmf2",
    "gap",
    "xmtn0", "xmtn1", "xrs",
    "xms00", "xms01", "xms02", "xms03", "xms10", "xms11", "xms12", "xms13", "xms20", "xms21", "xms22", "xms23",
    "gap",
    "well vring",
    "xmp0", "xmp1", "xmp2", "xmrp",
    "gap",
    "xmn0", "xmn1", "xmn2", "xmrn", "xmsnn1", "xmsnn2", "xmsnn3",
    "gap",
    "well vring",
    "xmspn1", "xmspn2", "xmspn3",
    "gap",
    "well vdd",
    "xmca1", "xmcb2", "xmds2a", "xmds2b", "xmds3a", "xmds3b", "xmca2", "xmcb1",
    *[f"xmtaila{index}" for index in range(4)], *[f"xmtailb{index}" for index in range(4)],
    "xmiap", "xmibp", "xmxiap", "xmxibp", "xmo1p", "xmdbp", "xmo2p",
    "gap",
    "xmla1", "xmla2", "xmlb1", "xmlb2", "xmian", "xmibn", "xmxian", "xmxibn", "xmo1n", "xmdbn", "xmo2n",
]
CAPACITORS = ["xc00", "xc01", "xc02", "xc03", "xc10", "xc11", "xc12", "xc13",
              "xc20", "xc21", "xc22", "xc23", "xcmid"]

LAYERS = {
    "activ": (1, 0), "psd": (14, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "metal4_pin": (50, 2), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0),
}

# rules of the kit's deck that the drawing keeps, in um
GRID = 0.005
VIA = 0.19
SOURCE_Y = -0.6
DRAIN_Y = -1.2
BAR = 0.3
COLUMN_PITCH = 0.6
SLOT_MIN = 1.8
SLOT_GAP = 0.6
WELL_GAP = 3.0
TRACK_TOP = -2.2
TRACK_WIDTH = 0.4
POWER_WIDTH = 1.0
TRACK_SPACE = 0.8
CAP_GAP = 1.5
POWER = ("vdd", "vss")
TOPMETAL_WIDTH = 1.8
TAP_EVERY = 12.0


def read_subcircuit(path, name):
    devices, inside = {}, False
    for line in path.read_text().splitlines():
        line = line.split(";")[0].strip()
        if line.lower().startswith(".subckt"):
            inside = line.split()[1] == name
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
        devices[words[0]] = {"model": nodes[-1], "nets": nodes[:-1], "params": params}
    return ports, devices


class Drawing:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("vco")
        self.index = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.columns = {}

    def box(self, layer, left, bottom, right, top):
        left, bottom, right, top = (round(value / GRID) * GRID for value in (left, bottom, right, top))
        self.top.shapes(self.index[layer]).insert(pya.DBox(left, bottom, right, top))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def place(self, name, params, x, y):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
        return cell

    def shapes(self, cell, layer):
        boxes = set()
        iterator = cell.begin_shapes_rec(self.layout.layer(*LAYERS[layer]))
        while not iterator.at_end():
            if iterator.shape().is_box() or iterator.shape().is_polygon():
                box = iterator.shape().dbbox().transformed(iterator.dtrans())
                boxes.add((round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3)))
            iterator.next()
        return sorted(boxes)

    def pin(self, net, x, y):
        """A column from a Metal2 bar at (x, y) down to the net's track."""
        self.square("via2", x, y, VIA / 2)
        self.columns.setdefault(net, []).append(("metal3", x, y))

    def via12(self, x, y):
        self.square("metal1", x, y, 0.145)
        self.square("via1", x, y, VIA / 2)


def mosfet(drawing, device, x):
    params = device["params"]
    drain, gate, source, _ = device["nets"]
    kind = "nmos" if device["model"].endswith("nmos") else "pmos"
    cell = drawing.place(kind, {"w": params["w"], "l": params["l"], "ng": int(params.get("ng", 1))}, x, 0)
    strips = sorted({(left, right) for left, bottom, right, top in drawing.shapes(cell, "metal1")})
    fingers = sorted({(left, right) for left, bottom, right, top in drawing.shapes(cell, "poly")})
    activ_top = max(top for _, _, _, top in drawing.shapes(cell, "activ"))
    poly_top = max(top for _, _, _, top in drawing.shapes(cell, "poly"))
    width = max(right for _, _, right, _ in drawing.shapes(cell, "activ"))
    slot = max(width, SLOT_MIN)

    # drain and source strips down to their bars
    for number, (left, right) in enumerate(strips):
        middle = x + (left + right) / 2
        y = SOURCE_Y if number % 2 == 0 else DRAIN_Y
        drawing.box("metal1", x + left, y, x + right, 0.1)
        drawing.via12(middle, y)

    # gate fingers joined by a poly bar above the channel
    bar = max(poly_top, activ_top + 0.18)
    first, last = x + fingers[0][0], x + fingers[-1][1]
    if bar > poly_top:
        for left, right in fingers:
            drawing.box("poly", x + left, poly_top - 0.1, x + right, bar)
    middle = (first + last) / 2
    contacts = [x + (left + right) / 2 for left, right in fingers]
    drawing.box("poly", min(contacts[0], middle) - 0.15, bar, max(contacts[-1], middle) + 0.15, bar + 0.3)
    for contact in contacts:
        drawing.square("cont", contact, bar + 0.15, 0.08)
    gate_y = bar + 0.15
    drawing.box("metal1", min(contacts[0] - 0.13, middle - 0.3), gate_y - 0.13,
                max(contacts[-1] + 0.13, middle + 0.3), gate_y + 0.13)
    drawing.square("via1", middle, gate_y, VIA / 2)

    # bars across the slot, one column each
    for y, net, column in ((gate_y, gate, 0), (SOURCE_Y, source, 1), (DRAIN_Y, drain, 2)):
        drawing.box("metal2", x, y - BAR / 2, x + slot, y + BAR / 2)
        drawing.pin(net, x + 0.3 + column * COLUMN_PITCH, y)
    return slot, width, activ_top


def resistor(drawing, device, x):
    params = device["params"]
    first, second, _ = device["nets"]
    cell = drawing.place("rppd", {"w": params["w"], "l": params["l"], "b": 0}, x + 0.4, 1.0)
    ends = drawing.shapes(cell, "metal1")
    slot = SLOT_MIN
    for (left, bottom, right, top), net, column in zip(ends, (first, second), (0, 1)):
        y = 1.0 + (bottom + top) / 2
        drawing.square("via1", x + 0.4 + (left + right) / 2, y, VIA / 2)
        drawing.box("metal2", x, y - BAR / 2, x + slot, y + BAR / 2)
        drawing.pin(net, x + 0.3 + column * 1.2, y)
    return slot


def tap(drawing, kind, net, x):
    drawing.place(kind, {"w": "1u", "l": "1u"}, x + 0.4, 0)
    drawing.square("via1", x + 0.9, 0.5, VIA / 2)
    drawing.box("metal2", x, 0.5 - BAR / 2, x + SLOT_MIN, 0.5 + BAR / 2)
    drawing.pin(net, x + 0.3, 0.5)
    return SLOT_MIN


def capacitor(drawing, device, x, top):
    upper, lower = device["nets"]
    side = float(device["params"]["w"].rstrip("u"))
    left, bottom = x + 0.6, top - 0.6 - side
    cell = drawing.place("cmim", {"w": device["params"]["w"], "l": device["params"]["l"]}, left, bottom)
    plate = drawing.shapes(cell, "topmetal1")[0]

    # bottom plate rises on Metal5 from its margin
    drawing.columns.setdefault(lower, []).append(("metal5", left - 0.3, top - 0.3))

    # top plate steps down through TopVia1 onto a Metal5 island clear of the plate
    island = left + plate[2] - TOPMETAL_WIDTH / 2
    drawing.box("topmetal1", island - TOPMETAL_WIDTH / 2, top - 1.2, island + TOPMETAL_WIDTH / 2, top + 1.24)
    drawing.square("topvia1", island, top + 0.61, 0.21)
    drawing.square("metal5", island, top + 0.61, 0.31)
    drawing.columns.setdefault(upper, []).append(("metal5", island, top + 0.61))
    return side + 1.2


def lanes(spans):
    """Left-edge packing of the nets' spans into tracks, power first and wider."""
    order = sorted(spans, key=lambda net: (net not in POWER, spans[net][0]))
    packed, lane_of = [], {}
    for net in order:
        left, right = spans[net]
        for number, lane in enumerate(packed):
            if net not in POWER and lane["power"]:
                continue
            if all(left > used_right + 1.0 or right < used_left - 1.0 for used_left, used_right in lane["spans"]):
                lane["spans"].append((left, right))
                lane_of[net] = number
                break
        else:
            packed.append({"power": net in POWER, "spans": [(left, right)]})
            lane_of[net] = len(packed) - 1
    y, heights = TRACK_TOP, []
    for lane in packed:
        width = POWER_WIDTH if lane["power"] else TRACK_WIDTH
        heights.append((y - width / 2, width))
        y -= width + TRACK_SPACE
    return {net: heights[number] for net, number in lane_of.items()}, y


def wire(drawing, ports, spans, placed):
    for net, (y, width) in placed.items():
        left, right = spans[net]
        drawing.box("metal4", left, y - width / 2, right, y + width / 2)
        for layer, x, start in drawing.columns[net]:
            if layer == "metal3":
                drawing.box("metal3", x - 0.15, y - 0.15, x + 0.15, start + 0.15)
                drawing.square("via3", x, y, VIA / 2)
            else:
                drawing.box("metal5", x - 0.2, start - 0.2, x + 0.2, y + 0.2)
                drawing.square("via4", x, y, VIA / 2)

        # port labels on the track's left end
        if net in ports:
            label = min(1.0, right - left)
            drawing.box("metal4_pin", left, y - width / 2, left + label, y + width / 2)
            drawing.top.shapes(drawing.index["metal4_pin"]).insert(pya.DText(net, left + label / 2, y))


class Row:
    """Devices left to right, with a tap at least every TAP_EVERY um and one pSD a run of PMOS."""

    def __init__(self, drawing):
        self.drawing = drawing
        self.x = 0.0
        self.well_net = None
        self.well_left = None
        self.last_tap = None
        self.run = None

    def tap(self):
        self.end_run()
        if self.well_net:
            self.x += tap(self.drawing, "ntap1", self.well_net, self.x) + 1.0
        else:
            self.x += tap(self.drawing, "ptap1", "vss", self.x) + SLOT_GAP
        self.last_tap = self.x

    def well(self, net):
        self.well_net, self.well_left = net, self.x
        self.tap()

    def gap(self):
        if self.last_tap is not None and self.x - self.last_tap > 4.0:
            self.tap()
        self.end_run()
        if self.well_net:
            top = self.drawing.top.dbbox_per_layer(self.drawing.index["activ"]).top
            self.drawing.box("nwell", self.well_left - 0.4, -0.4, self.x - SLOT_GAP + 0.4, top + 0.4)
        self.well_net = None
        self.x += WELL_GAP
        self.last_tap = None

    def end_run(self):
        if self.run:
            left, right, top = self.run
            self.drawing.box("psd", left - 0.18, -0.3, right + 0.18, top + 0.3)
        self.run = None

    def device(self, device):
        if self.last_tap is None or self.x - self.last_tap > TAP_EVERY:
            self.tap()
        if device["model"] == "rppd":
            slot, width, top = resistor(self.drawing, device, self.x), 0, 0
        else:
            slot, width, top = mosfet(self.drawing, device, self.x)
        if device["model"].endswith("pmos"):
            left, right, high = self.run or (self.x, 0, 0)
            self.run = (left, self.x + width, max(high, top))
        self.x += slot + SLOT_GAP


def main(output):
    ports, devices = read_subcircuit(SCHEMATIC, "vco")
    drawn = [name for name in PLACEMENT if name.startswith("x")] + CAPACITORS
    missing = sorted(set(devices) - set(drawn))
    unknown = sorted(set(drawn) - set(devices))
    if missing or unknown:
        raise SystemExit(f"vco.py: placement and schematic differ: missing {missing}, unknown {unknown}")

    drawing = Drawing()
    row = Row(drawing)
    for entry in PLACEMENT:
        if entry == "gap":
            row.gap()
        elif entry.startswith("well"):
            row.well(entry.split()[1])
        else:
            if entry == "xms00":
                bank_x = row.x
            row.device(devices[entry])
    row.gap()

    # bank capacitors below the channel, under the ring's own devices; the channel's depth is known once
    # every column is, and the capacitors' columns depend only on their x
    probe = Drawing()
    cap_x = bank_x
    for name in CAPACITORS:
        cap_x += capacitor(probe, devices[name], cap_x, 0.0) + CAP_GAP
    columns = {net: list(points) for net, points in drawing.columns.items()}
    for net, points in probe.columns.items():
        columns.setdefault(net, []).extend(points)
    spans = {net: (min(x for _, x, _ in points) - 0.4, max(x for _, x, _ in points) + 0.4)
             for net, points in columns.items()}
    placed, floor = lanes(spans)

    cap_x = bank_x
    for name in CAPACITORS:
        cap_x += capacitor(drawing, devices[name], cap_x, floor - 1.5) + CAP_GAP
    wire(drawing, ports, spans, placed)

    Path(output).parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(output)


main(globals().get("output", "build/gds/vco.gds"))
