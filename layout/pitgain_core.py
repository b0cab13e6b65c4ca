import os

import pya

LIBRARY = "SG13_dev"
OUT_DIR = os.environ.get("GDS_DIR", "build/gds")

LAYER = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "via1": (19, 0),
    "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0),
    "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0), "nwell": (31, 0),
}
LABEL = {"metal3": (30, 25), "metal4": (50, 25)}

PAD = 0.145            # half of a 0.29 um via landing, 0.05 um around a 0.19 um cut
CUT = 0.095
STUB = 0.1             # half width of a Metal2 riser
TRACK = 0.14           # half width of a Metal3 track or Metal4 spine
TRACK_PITCH = 0.5
SPINE_PITCH = 1.0
PIN_SPACE = 0.6        # least distance between two risers in one row
DEVICE_GAP = 0.8
ROW_GAP = 1.2

# DEVICES
# name: (type, w, l, ng, drain, gate, source), bulk on the row's well or substrate
OTA = {
    "XMINP": ("n", 40, 5, 8, "dp", "ip", "xp"),
    "XMINN": ("n", 40, 5, 8, "dn", "in", "xn"),
    "XMIBP": ("p", 12, 60, 8, "dp", "vps", "vdd"),
    "XMIBN": ("p", 12, 60, 8, "dn", "vps", "vdd"),
    "XMSHP": ("p", 4, 20, 2, "xp", "dp", "vdd"),
    "XMSHN": ("p", 4, 20, 2, "xn", "dn", "vdd"),
    "XMI2P": ("n", 7, 40, 7, "xp", "vns", "vss"),
    "XMI2N": ("n", 7, 40, 7, "xn", "vns", "vss"),
    "XMPR": ("p", 1.5, 60, 1, "vps", "vps", "vdd"),
    "XMPRF": ("n", 1, 4, 1, "vps", "vbn", "vss"),
    "XMNR": ("n", 0.5, 40, 1, "vns", "vns", "vss"),
    "XMNRF": ("p", 1, 4, 1, "vns", "vbp", "vdd"),
    "XMMRP": ("p", 2, 20, 1, "ap", "dp", "vdd"),
    "XMMRN": ("p", 2, 20, 1, "an", "dn", "vdd"),
    "XMLDP": ("p", 3, 12, 1, "ap", "cmx", "vdd"),
    "XMLDN": ("p", 3, 12, 1, "an", "cmx", "vdd"),
    "XMSCP": ("n", 6, 2, 1, "ap", "vbnc", "skp"),
    "XMSCN": ("n", 6, 2, 1, "an", "vbnc", "skn"),
    "XMSKP": ("n", 2.5, 40, 1, "skp", "vns", "vss"),
    "XMSKN": ("n", 2.5, 40, 1, "skn", "vns", "vss"),
    "XMKP": ("p", 0.15, 4, 1, "ap", "ap", "cmx"),
    "XMKN": ("p", 0.15, 4, 1, "an", "an", "cmx"),
    "XMRL": ("p", 1.2, 12, 1, "rs", "rs", "vdd"),
    "XMRR": ("p", 7.5, 10, 1, "vbmr", "vbmr", "rs"),
    "XMRS": ("n", 1, 4, 1, "vbmr", "vbn", "vss"),
    "XM6P": ("p", 6, 8, 2, "on", "ap", "vdd"),
    "XM6N": ("p", 6, 8, 2, "op", "an", "vdd"),
    "XM5P": ("n", 4, 16, 1, "on", "vcmfb", "vss"),
    "XM5N": ("n", 4, 16, 1, "op", "vcmfb", "vss"),
}
for side, first in (("1", "ap"), ("2", "an")):
    chain = [first] + [f"mr{side}{k}" for k in range(1, 8)] + ["cmx"]
    for k in range(8):
        OTA[f"XMR{side}{k}"] = ("p", 0.15, 10, 1, chain[k], "vbmr", chain[k + 1])

BIAS = {
    "XMREF1": ("n", 1, 4, 1, "vbn", "vbn", "vss"),
    "XMREF2": ("n", 1, 4, 1, "vbn", "vbn", "vss"),
    "XMPD": ("p", 1, 4, 1, "vbp", "vbp", "vdd"),
    "XMPC": ("n", 0.5, 16, 1, "vbp", "vbnc", "pf"),
    "XMPF": ("n", 1, 4, 1, "pf", "vbn", "vss"),
    "XMAF": ("n", 0.5, 4, 1, "pa", "vbn", "vss"),
    "XMAD": ("p", 0.5, 4, 1, "pa", "pa", "vdd"),
    "XMCS": ("p", 0.5, 4, 1, "vbnc", "pa", "vdd"),
    "XMCU": ("n", 0.5, 16, 1, "vbnc", "vbnc", "nc"),
    "XMCL": ("n", 0.5, 8, 1, "nc", "nc", "vss"),
    "XMMIDH": ("p", 0.3, 100, 1, "vcm", "vcm", "vdd"),
    "XMMIDL": ("p", 0.3, 100, 1, "vss", "vss", "vcm"),
}

# FLOOR PLANS
# Rows from the bottom up. A token is one finger of a device, "D:NAME" a dummy
# finger of NAME's size with every terminal on the rail, "RX" the R_X pair.
OTA_ROWS = [
    ("n", "vss", ["D:XMINP"] + ["XMINP", "XMINN", "XMINN", "XMINP"] * 2 + ["D:XMINP"]),
    ("n", "vss", ["D:XMINP"] + ["XMINN", "XMINP", "XMINP", "XMINN"] * 2 + ["D:XMINP"]),
    ("n", "vss", ["XMI2P", "XMI2N"] * 2 + ["XMNR"] + ["XMI2N", "XMI2P"] * 2),
    ("n", "vss", ["XMI2N", "XMI2P", "XMI2N", "XMSKP", "XMSKN", "XMI2P", "XMI2N", "XMI2P"]),
    ("n", "vss", ["RX", "D:XMRS", "XMRS", "XMPRF", "D:XMRS", "D:XMSCP", "XMSCP", "XMSCN", "D:XMSCP",
                  "XM5P", "XM5N"]),
    ("p", "vdd", ["XMIBP", "XMIBN"] * 3),
    ("p", "vdd", ["XMIBP", "XMIBN", "XMPR", "XMIBN", "XMIBP", "XMIBN"]),
    ("p", "vdd", ["XMIBP", "XMIBN", "XMIBP", "XMIBN", "XMIBP"]),
    ("p", "vdd", ["D:XMSHP", "XMSHP", "XMSHN", "XMMRP", "XMMRN", "XMSHN", "XMSHP", "D:XMSHP",
                  "D:XMNRF", "XMNRF", "D:XMNRF"]),
    ("p", "vdd", ["XMKP", "XMKN", "D:XMLDP", "XMLDP", "XMRL", "XMLDN", "D:XMLDP"]),
    ("p", "vdd", ["XCMP"] + [f"XMR{side}{k}" for k in range(4) for side in "12"] + ["XMRR"]
     + [f"XMR{side}{k}" for k in range(4, 8) for side in "12"] + ["XCMN"]),
    ("p", "vdd", ["XCCP", "D:XM6P", "XM6P", "XM6P", "XM6N", "XM6N", "D:XM6P", "XCCN"]),
]
OTA_RESISTORS = [  # R_X halves, (w, l) in um, then the two ends
    ((0.5, 60), "xp", "xm"),
    ((0.5, 60), "xm", "xn"),
]
OTA_CAPS = {  # top plate, bottom plate, side in um
    "XCMP": ("ap", "cmx", 8.1),
    "XCMN": ("an", "cmx", 8.1),
    "XCCP": ("ap", "on", 18.2),
    "XCCN": ("an", "op", 18.2),
}

BIAS_ROWS = [
    ("n", "vss", ["D:XMREF1", "XMAF", "XMREF1", "XMPF", "XMREF2", "D:XMREF1",
                  "D:XMPC", "XMPC", "XMCU", "D:XMPC", "XMCL"]),
    ("p", "vdd", ["D:XMPD", "XMPD", "XMAD", "XMCS", "D:XMPD", "XMMIDH"]),
    ("p", "vcm", ["XMMIDL"]),
]

SIGNAL_PAIRS = {"ip", "in", "op", "on", "dp", "dn", "xp", "xn", "ap", "an", "skp", "skn"}
DIFFERENTIAL = SIGNAL_PAIRS | {f"mr{side}{k}" for side in "12" for k in range(1, 8)}

OTA_PORTS = "ip in op on vcmfb vbn vbnc vbp vdd vss".split()
BIAS_PORTS = "vbn vcm vbnc vbp vdd vss".split()


def snap(value):
    return round(value / 0.005) * 0.005


class Cell:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.index = {key: layout.layer(*spec) for key, spec in LAYER.items()}
        self.text_index = {key: layout.layer(*spec) for key, spec in LABEL.items()}
        self.pcells = {}

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.index[layer]).insert(
            pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.text_index[layer]).insert(pya.DText(text, snap(x), snap(y)))

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, LIBRARY, params)
        return self.pcells[key]

    def place(self, cell, x, y, rotation=0):
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, False, snap(x), snap(y))))

    def boxes(self, cell, layer, rotation=0):
        found = set()
        shapes = cell.begin_shapes_rec(self.index[layer])
        while not shapes.at_end():
            found.add(shapes.shape().dbbox().transformed(shapes.dtrans()).transformed(pya.DTrans(rotation, False, 0, 0)))
            shapes.next()
        return sorted(found, key=lambda b: (b.left, b.bottom))

    def stack(self, lower, upper, x, y):
        # Metal2 to Metal4 landings in a stack stand alone, so they get Mn.d's 0.144 um^2
        order = ["metal1", "metal2", "metal3", "metal4", "metal5"]
        for layer in order[order.index(lower):order.index(upper)]:
            self.via(layer, x, y)
        for layer in order[order.index(lower) + 1:order.index(upper)]:
            self.square(layer, x, y, 0.2)

    def via(self, lower, x, y):
        cut = {"metal1": "via1", "metal2": "via2", "metal3": "via3", "metal4": "via4"}[lower]
        upper = {"metal1": "metal2", "metal2": "metal3", "metal3": "metal4", "metal4": "metal5"}[lower]
        if lower == "metal1":
            self.box(lower, x - PAD, y - 0.2, x + PAD, y + 0.2)  # M1.d, a square landing is under 0.09 um^2
        else:
            self.square(lower, x, y, PAD)
        self.square(cut, x, y, CUT)
        self.square(upper, x, y, PAD)


# PLACEABLE ITEMS
# An item is drawn at (x, y) = its lower left corner and offers pins (net, x, y) on Metal1.
class Item:
    def __init__(self, width, height, pins, draw):
        self.width, self.height, self.pins, self.draw = width, height, pins, draw


def mos_finger(cell, kind, w, l, nets):
    drain, gate, source = nets
    device = cell.pcell("nmos" if kind == "n" else "pmos",
                        {"w": f"{w:g}u", "l": f"{l:g}u", "ng": "1"})
    frame = device.dbbox()
    strips = cell.boxes(device, "metal1")
    strips = [strips[0], strips[-1]]
    poly = cell.boxes(device, "gatpoly")[0]
    gate_x, gate_y = poly.center().x, poly.top + 0.15
    dx, dy = -frame.left, -frame.bottom

    def draw(x, y):
        cell.place(device, x + dx, y + dy)
        cx, cy = x + dx + gate_x, y + dy + gate_y
        cell.box("gatpoly", cx - 0.2, cy - 0.2, cx + 0.2, cy + 0.15)
        cell.square("cont", cx, cy, 0.08)
        cell.box("metal1", cx - PAD, cy - 0.2, cx + PAD, cy + 0.2)

    pins = [(source, strips[0].center().x + dx, strips[0].center().y + dy),
            (drain, strips[1].center().x + dx, strips[1].center().y + dy),
            (gate, gate_x + dx, gate_y + dy)]
    return Item(frame.width(), max(frame.height(), poly.top + 0.35 - frame.bottom), pins, draw)


def resistor_pair(cell, size, nets_a, nets_b):
    # R90 lays the rppd bodies along x, and the upper body is offset so that no riser lands on a contact
    width, length = size
    device = cell.pcell("rppd", {"w": f"{width:g}u", "l": f"{length:g}u"})
    frame = device.dbbox().transformed(pya.DTrans(1, False, 0, 0))
    heads = cell.boxes(device, "metal1", rotation=1)
    heads = [heads[0], heads[-1]]
    dx, dy = -frame.left, -frame.bottom
    shift_x, shift_y = 1.5, frame.height() + 1.0

    def draw(x, y):
        cell.place(device, x + dx, y + dy, rotation=1)
        cell.place(device, x + dx + shift_x, y + dy + shift_y, rotation=1)

    pins = []
    for (nets, ox, oy) in ((nets_a, 0, 0), (nets_b, shift_x, shift_y)):
        for net, head in zip(nets, heads):
            pins.append((net, head.center().x + dx + ox, head.center().y + dy + oy))
    return Item(frame.width() + shift_x, frame.height() + shift_y, pins, draw)


# cap_cmim, both plates brought down to Metal1 pins at its top and bottom edges
def capacitor(cell, side, nets):
    top_net, bottom_net = nets
    mim = cell.pcell("cmim", {"w": f"{side:g}u", "l": f"{side:g}u"})
    top_x, bottom_x = 0.3 * side, 0.7 * side
    pad_y = side + 0.6 + 0.5 + 0.31
    height = pad_y + 0.63 + 0.6

    def draw(x, y):
        ox, oy = x + 0.6, y + 0.6
        cell.place(mim, ox, oy)
        tx = ox + top_x
        cell.box("topmetal1", tx - 0.82, oy + side - 1.0, tx + 0.82, oy + pad_y + 0.63)
        cell.square("topvia1", tx, oy + pad_y, 0.21)
        cell.square("metal5", tx, oy + pad_y, 0.31)
        cell.stack("metal1", "metal5", tx, oy + pad_y)
        cell.stack("metal1", "metal5", ox + bottom_x, oy - 0.3)

    pins = [(top_net, 0.6 + top_x, 0.6 + pad_y), (bottom_net, 0.6 + bottom_x, 0.3)]
    return Item(side + 1.2, height, pins, draw)


# ptap1 on the four sides of a box, joined on Metal1 at the corners
def tap_ring(cell, x0, y0, x1, y1, net):
    thick, gap = 0.78, 0.4
    sides = [
        (x0 - thick, y0 - thick, x1 + thick, y0),
        (x0 - thick, y1, x1 + thick, y1 + thick),
        (x0 - thick, y0 + gap, x0, y1 - gap),
        (x1, y0 + gap, x1 + thick, y1 - gap),
    ]
    for (a, b, c, d) in sides:
        tap = cell.pcell("ptap1", {"w": f"{snap(c - a):.3f}u", "l": f"{snap(d - b):.3f}u"})
        cell.place(tap, a, b)
    for xa, xb in ((x0 - thick + 0.14, x0 - 0.14), (x1 + 0.14, x1 + thick - 0.14)):
        cell.box("metal1", xa, y0 - thick + 0.2, xb, y1 + thick - 0.2)
    return (net, x0 - thick / 2, y1 + thick / 2)


# ntap1 drawn 1 um high, the least nBuLay width that NBL.a allows
def well_strip(cell, x0, x1, y):
    tap = cell.pcell("ntap1", {"w": f"{snap(x1 - x0):.3f}u", "l": "1u"})
    cell.place(tap, x0, y)
    return y + 1.0


# ROWS, CHANNELS AND SPINES
# sort key that puts dp beside dn and mr13 beside mr23
def pair_order(net):
    for first, second in (("p", "n"), ("1", "2")):
        for index, char in enumerate(net):
            if char in (first, second) and index > 0:
                twin = net[:index] + (second if char == first else first) + net[index + 1:]
                if twin in DIFFERENTIAL:
                    return (net[:index] + "*" + net[index + 1:], net)
    return (net, net)


def build(layout, name, devices, rows, ports, caps=None, resistors=None):
    caps = caps or {}
    cell = Cell(layout, name)
    used = {key: 0 for key in devices}
    plans = []
    for kind, well, tokens in rows:
        items = []
        for token in tokens:
            if token == "RX":
                (size, *first), (_, *second) = resistors
                items.append(resistor_pair(cell, size, first, second))
                continue
            if token in caps:
                top_net, bottom_net, side = caps[token]
                items.append(capacitor(cell, side, (top_net, bottom_net)))
                continue
            if token.startswith("D:"):
                _, width, length, fingers, *_ = devices[token[2:]]
                items.append(mos_finger(cell, kind, width / fingers, length, (well, well, well)))
                continue
            device_kind, width, length, fingers, drain, gate, source = devices[token]
            assert device_kind == kind, token
            used[token] += 1
            items.append(mos_finger(cell, kind, width / fingers, length, (drain, gate, source)))
        nets = {net for item in items for net, _, _ in item.pins} | {"vss" if kind == "n" else well}
        plans.append((kind, well, tokens, items, nets))

    for key, count in used.items():
        assert count == devices[key][3], (key, count)

    # spines on the left for every net that leaves its row or is a port
    rows_of = {}
    for *_, nets in plans:
        for net in nets:
            rows_of[net] = rows_of.get(net, 0) + 1
    spine_nets = sorted((net for net in rows_of if rows_of[net] > 1 or net in ports), key=pair_order)
    spine_x = {net: 1.0 + i * SPINE_PITCH for i, net in enumerate(spine_nets)}
    reach = {net: [] for net in spine_nets}
    start = 1.0 + len(spine_nets) * SPINE_PITCH + 4.0
    y = 0.0

    for kind, well, tokens, items, nets in plans:
        x = start
        base = y + 1.8
        pins = []
        mos = []
        for token, item in zip(tokens, items):
            item.draw(x, base)
            pins += [(net, x + px, base + py) for net, px, py in item.pins]
            if token != "RX" and token not in caps:
                mos.append((x, x + item.width, base + item.height))
            x += item.width + DEVICE_GAP
        right = x - DEVICE_GAP
        top = base + max(item.height for item in items)

        if kind == "n":
            pins.append(tap_ring(cell, start - 0.6, base - 0.6, right + 0.6, top + 0.6, "vss"))
            row_top = top + 0.6 + 0.78
        else:
            # the well tie runs just above the transistors, so LU.a holds beside a tall capacitor
            well_left = min(a for a, _, _ in mos)
            well_right = max(b for _, b, _ in mos)
            strip_y = max(t for _, _, t in mos) + 0.5
            strip_top = well_strip(cell, well_left - 1.8, well_right, strip_y)
            pins.append((well, well_left - 1.3, strip_y + 0.5))
            cell.box("nwell", well_left - 2.3, base - 0.8, well_right + 0.8, strip_top + 0.5)
            row_top = max(strip_top + 0.5, top)

        # channel above the row, one Metal3 track per net, pairs side by side
        # An empty track on each side of a signal net keeps its coupling low and alike on both halves.
        track_y = {}
        slot = 0
        previous = False
        for net in sorted(nets, key=pair_order):
            signal = net in SIGNAL_PAIRS
            if signal or previous:
                slot += 1
            track_y[net] = row_top + ROW_GAP + 0.3 + slot * TRACK_PITCH
            slot += 1
            previous = signal
        slot += previous
        xs = sorted(px for _, px, _ in pins)
        for a, b in zip(xs, xs[1:]):
            assert b - a >= PIN_SPACE, (name, a, b)
        for net, px, py in pins:
            ty = track_y[net]
            cell.via("metal1", px, py)
            cell.box("metal2", px - STUB, py, px + STUB, ty)
            cell.via("metal2", px, ty)
        for net, ty in track_y.items():
            xs = [px for n, px, _ in pins if n == net]
            x0, x1 = min(xs), max(xs)
            if net in spine_x:
                x0 = spine_x[net]
                cell.via("metal3", x0, ty)
                reach[net].append(ty)
            cell.box("metal3", x0 - PAD, ty - TRACK, max(x1 + PAD, x0 + 1.0), ty + TRACK)
        y = row_top + ROW_GAP + 0.3 + slot * TRACK_PITCH + ROW_GAP

    for net in spine_nets:
        sx = spine_x[net]
        low = min(reach[net]) - PAD
        cell.box("metal4", sx - TRACK, low, sx + TRACK, max(max(reach[net]) + PAD, low + 1.0))

    # port labels on the spine, at its lowest track
    for port in ports:
        assert port in spine_x, (name, port)
        cell.label("metal4", port, spine_x[port], min(reach[port]))

    cell.cell.flatten(True)
    return cell.cell


def main():
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    os.makedirs(OUT_DIR, exist_ok=True)
    cells = {
        "ota": build(layout, "ota", OTA, OTA_ROWS, OTA_PORTS, OTA_CAPS, OTA_RESISTORS),
        "bias": build(layout, "bias", BIAS, BIAS_ROWS, BIAS_PORTS),
    }
    for name, top in cells.items():
        options = pya.SaveLayoutOptions()
        options.select_cell(top.cell_index())
        layout.write(os.path.join(OUT_DIR, f"{name}.gds"), options)
        box = top.dbbox()
        print(f"{name}: {box.width():.2f} um x {box.height():.2f} um = {box.area():.0f} um^2")


main()
