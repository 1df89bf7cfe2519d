"""Draws the converter's core, the comparator beside the bias generator, into build/layout/core.gds.
With --png it also writes doc/core_layout.png, a plot of that layout.

Run with $PYTHON_EXE layout/core.py [--png].
"""

import os
import re
import sys

PDK_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path.insert(0, PDK_PYTHON)
sys.path.insert(0, os.path.join(PDK_PYTHON, "pycell4klayout-api/source/python"))

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers the SG13_dev library

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build/layout/core.gds")
PORTS = ("INP INN CK CKB OUTP OUTN DIV_EN MID_TRACK PAIR_TRACK PUMP_PRE PUMP_UP_FINE PUMP_DOWN_FINE "
         "PUMP_UP_COARSE PUMP_DOWN_COARSE LOW VB VMID VREP VDD VSS").split()

LAYERS = {
    "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "m2": (10, 0), "via1": (19, 0), "via2": (29, 0), "m3": (30, 0),
    "nwell": (31, 0), "via3": (49, 0), "m4": (50, 0), "pinm4": (50, 2), "textm4": (50, 25),
    "via4": (66, 0), "m5": (67, 0), "pinm5": (67, 2), "textm5": (67, 25), "topvia1": (125, 0), "tm1": (126, 0),
}

# wiring pitch and sizes (um)
TRACK_PITCH = 0.8
WIRE = 0.3
STUB = 0.26
VIA = 0.19
COLUMN_PITCH = 1.0
DEVICE_GAP = 1.0
CAP_GAP = 3.0
SEGMENT_GAP = 6.0
RING_CLEARANCE = 0.5
TAP = 0.78

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("core")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
target = [top]


def rect(name, x1, y1, x2, y2):
    target[0].shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(name, x, y, size):
    rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pcell(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", params)
    target[0].insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
    return cell


# netlists

def value(text):
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6}
    match = re.fullmatch(r"([0-9.eE+-]+)([unp]?)", text)
    return float(match.group(1)) * scale.get(match.group(2), 1e6)


def read_subcircuits(*paths):
    subcircuits = {}
    for path in paths:
        name = None
        for line in open(os.path.join(ROOT, path)):
            line = line.split("$")[0].strip()
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                name, ports, body = words[1], words[2:], []
                subcircuits[name] = (ports, body)
            elif words[0].lower() == ".ends":
                name = None
            elif name and words[0][0].lower() == "x":
                body.append(words)
    return subcircuits


def flatten(subcircuits, name, nets, prefix):
    ports, body = subcircuits[name]
    mapping = dict(zip(ports, nets))
    devices = []
    for words in body:
        params = {k: v for k, v in (w.split("=") for w in words if "=" in w)}
        terminals = [w for w in words[1:] if "=" not in w]
        model = terminals.pop()
        terminals = [mapping.get(t, prefix + t) for t in terminals]
        instance = prefix + words[0].lower()
        if model in subcircuits:
            devices += flatten(subcircuits, model, terminals, instance + ".")
        else:
            devices.append({"name": instance, "model": model, "nets": terminals, "params": params})
    return devices


subcircuits = read_subcircuits("spice/comparator.spice", "spice/bias_gen.spice", "spice/core_inv.spice")
comparator = flatten(subcircuits, "comparator", subcircuits["comparator"][0], "comparator.")
bias = flatten(subcircuits, "bias_gen", subcircuits["bias_gen"][0], "bias.")


# devices and their pins
# every pin is (net, x, y, side, layer): side is -1 for a stub down to the channel below, +1 for up

def draw_mos(device, x, y, mirror=False):
    params = device["params"]
    drain, gate, source = device["nets"][:3]
    width, length = value(params["w"]), value(params["l"])
    fingers = int(params.get("ng", 1))
    kind = "nmos" if device["model"].endswith("nmos") else "pmos"
    pcell(kind, {"w": params["w"], "l": params["l"], "ng": fingers}, x, y)
    finger = width / fingers
    pitch = length + 0.38
    pins = []

    # source and drain straps
    for index in range(fingers + 1):
        center = x + 0.15 + index * pitch
        net = source if (index % 2 == 0) != (mirror and fingers % 2 == 1) else drain
        rect("m1", center - 0.15, y - 0.55, center + 0.15, y + 0.1)
        square("via1", center, y - 0.3, VIA)
        pins.append((net, center, y - 0.3, -1, "m2"))

    # gate strap above the channel
    first = x + 0.34
    last = first + (fingers - 1) * pitch + length
    for index in range(fingers):
        left = first + index * pitch
        rect("poly", left, y + finger, left + length, y + finger + 0.55)
    middle = (first + last) / 2
    rect("poly", min(first, middle - 0.15), y + finger + 0.25, max(last, middle + 0.15), y + finger + 0.55)
    square("cont", middle, y + finger + 0.4, 0.16)
    rect("m1", middle - 0.15, y + finger + 0.25, middle + 0.15, y + finger + 0.65)
    square("via1", middle, y + finger + 0.45, VIA)
    pins.append((gate, middle, y + finger + 0.45, +1, "m2"))
    return pins, finger + 0.65


def draw_tap(kind, net, x, y):
    # an n-tap's buried layer must lie inside the one that the deck makes 1 um in from the well's edge
    size = 1.0 if kind == "ntap1" else TAP
    lift = 1.0 if kind == "ntap1" else 0.0
    pcell(kind, {"w": f"{size}u", "l": f"{size}u"}, x, y + lift)
    square("via1", x + size / 2, y + lift + size / 2, VIA)
    return [(net, x + size / 2, y + lift + size / 2, -1, "m2")], size


def draw_resistor(device, x, y):
    params = device["params"]
    box = pcell("rppd", {"w": params["w"], "l": params["l"], "b": int(params["b"])}, x, y).dbbox()
    pins = []
    for net, center in ((device["nets"][0], x + 0.25), (device["nets"][1], x + box.right - 0.45)):
        rect("m1", center - 0.23, y - 0.43, center + 0.23, y - 0.13)
        square("via1", center, y - 0.28, VIA)
        pins.append((net, center, y - 0.28, -1, "m2"))
    return pins, box.top - box.bottom


def draw_capacitor(device, x, y):
    params = device["params"]
    top_net, bottom_net = device["nets"][:2]
    side = value(params["w"])
    plate = pcell("cmim", {"w": params["w"], "l": params["l"]}, x, y).dbbox_per_layer(layer["tm1"])
    center = x + side / 2

    # bottom plate tab on the left
    rect("m5", x - 1.6, y - 2.6, x - 0.3, y - 0.3)
    square("via4", x - 1.0, y - 2.3, VIA)
    rect("m4", x - 1.15, y - 2.5, x - 0.85, y - 2.1)

    # top plate brought out below the bottom plate
    # a narrow top plate is widened over its whole length to the metal's minimum width
    rect("tm1", center - 0.82, y - 2.25, center + 0.82, y + (plate.top if plate.width() < 1.64 else 1.0))
    rect("m5", center - 0.45, y - 2.6, center + 0.45, y - 1.25)
    square("topvia1", center, y - 1.6, 0.42)
    square("via4", center, y - 2.3, VIA)
    rect("m4", center - 0.15, y - 2.5, center + 0.15, y - 2.1)
    return [(bottom_net, x - 1.0, y - 2.3, -1, "m4"), (top_net, center, y - 2.3, -1, "m4")], side


# placement
# a row is a list of (item, left edge, mirrored), an item being a device or a tap

MIRRORED = [("INP", "INN"), ("OUTP", "OUTN"), ("FP", "FN"), ("EP", "EN"), ("GP", "GN"), ("GPS", "GNS"),
            ("KP", "KN"), ("KPB", "KNB"), ("KPS", "KNS"), ("LP", "LN"), ("OUTPB", "OUTNB")]


# the bias comparator's twins, from its switching nets outwards to its sampled pair and the ports that feed it
BIAS_MIRRORED = [("D1", "D2"), ("S1", "S2"), ("O1", "O2"), ("QA", "QC"), ("QL", "QH"), ("LOWB", "LOW"),
                 ("SREP", "SMID"), ("VREP", "VMID")]
QUIET = {"VB", "VMID", "VREP", "bias.SREP", "bias.SMID"}


def comparator_net(name):
    return name if name in PORTS else "comparator." + name


def bias_net(name):
    return name if name in PORTS else "bias." + name


twin_net = {}
for block_net, twins in ((comparator_net, MIRRORED), (bias_net, BIAS_MIRRORED)):
    for plus, minus in twins:
        twin_net[block_net(plus)] = block_net(minus)
        twin_net[block_net(minus)] = block_net(plus)
plus_side = {comparator_net(plus) for plus, _ in MIRRORED} | {bias_net(plus) for plus, _ in BIAS_MIRRORED}


def footprint(device):
    params = device["params"]
    if device["model"] == "cap_cmim":
        return value(params["w"]) + 3.2
    if device["model"] == "rppd":
        bends = int(params["b"])
        return (bends + 1) * value(params["w"]) + bends * value(params.get("ps", "0.18u")) + 0.4
    return int(params.get("ng", 1)) * (value(params["l"]) + 0.38) + 0.3


def draw_item(item, x, y, mirror, well):
    if item == "tap":
        return draw_tap("ntap1" if well else "ptap1", well or "VSS", x, y)
    if item["model"] == "cap_cmim":
        return draw_capacitor(item, x + 1.6, y)
    if item["model"] == "rppd":
        return draw_resistor(item, x + 0.2, y)
    return draw_mos(item, x, y, mirror)


def item_width(item, well):
    return (1.0 if well else TAP) if item == "tap" else footprint(item)


def plain_row(devices, x, well):
    """Devices left to right from x, with a tap at each end and at most 14 um apart where there are transistors."""
    mos = any(device["model"].startswith("sg13_lv") for device in devices)
    items = (["tap"] if mos else []) + list(devices) + (["tap"] if mos else [])
    row, last_tap = [], x
    for item in items:
        if mos and item != "tap" and x - last_tap > 14.0:
            row.append(("tap", x, False))
            x += item_width("tap", well) + DEVICE_GAP
        if item == "tap":
            last_tap = x
        row.append((item, x, False))
        x += item_width(item, well) + (CAP_GAP if item != "tap" and item["model"] == "cap_cmim" else DEVICE_GAP)
    return row


def mirrored_row(pairs, central, middle, gap, well, split=False):
    """Pairs outwards from the column region on the axis, the right one of each pair mirrored;
    shared devices centred on the axis under the columns, with a tap among them. With split, the
    shared devices that come in equal halves put one half each side of the axis, the right one
    mirrored, and the rest between two taps on the axis."""
    mos = any(left["model"].startswith("sg13_lv") for left, _ in pairs) or central
    row = []
    cursor, last_tap = middle - gap, middle - gap

    def place(left, right=None):
        nonlocal cursor
        width = item_width(left, well)
        x = cursor - width
        row.append((left, x, False))
        if right is not None:
            row.append((right, 2 * middle - x - width, True))
        cursor = x - (CAP_GAP if left != "tap" and left["model"] == "cap_cmim" else DEVICE_GAP)

    for left, right in pairs:
        if mos and last_tap - cursor > 14.0:
            place("tap", "tap")
            last_tap = cursor
        place(left, right)
    if mos:
        place("tap", "tap")
    if central and split:
        halves_left, alone, left_over = [], [], list(central)
        while left_over:
            device = left_over.pop(0)
            twin = next((other for other in left_over if other["model"] == device["model"]
                         and other["params"] == device["params"] and other["nets"] == device["nets"]), None)
            if twin is None:
                alone.append(device)
            else:
                left_over.remove(twin)
                halves_left.append((device, twin))
        items = [left for left, _ in halves_left] + ["tap"] + alone + ["tap"] * bool(alone)
        items += [right for _, right in reversed(halves_left)]
        flips = [False] * (len(halves_left) + 1 + len(alone) + bool(alone)) + [True] * len(halves_left)
        x = middle - (sum(item_width(item, well) for item in items) + DEVICE_GAP * (len(items) - 1)) / 2
        for item, flip in zip(items, flips):
            row.append((item, x, flip))
            x += item_width(item, well) + DEVICE_GAP
    elif central:
        items = central[:len(central) // 2] + ["tap"] + central[len(central) // 2:]
        x = middle - (sum(item_width(item, well) for item in items) + DEVICE_GAP * (len(items) - 1)) / 2
        for item in items:
            row.append((item, x, False))
            x += item_width(item, well) + DEVICE_GAP
    return row


def draw_row(row, well, y):
    """Draws a row with the channel side of its devices at y; returns pins, left and right edges and height."""
    pins, height = [], 0.0
    for item, x, mirror in row:
        item_pins, tall = draw_item(item, x, y, mirror, well)
        pins += item_pins
        height = max(height, tall + (0.6 if item != "tap" and item["model"] == "cap_cmim" else 0.0))
    left = min(x for _, x, _ in row) if row else 0.0
    right = max(x + item_width(item, well) for item, x, _ in row) if row else 0.0
    if well:
        # one n-well under the row, ringed by a substrate tie
        height = max(height, 3.1)
        well_box = (left - 1.3, y - 0.31, right + 1.3, y + height + 0.31)
        rect("nwell", *well_box)
        ring = (well_box[0] - RING_CLEARANCE - TAP, well_box[1] - RING_CLEARANCE - TAP,
                well_box[2] + RING_CLEARANCE + TAP, well_box[3] + RING_CLEARANCE + TAP)
        length = ring[2] - ring[0]
        inner = ring[3] - ring[1] - 2 * TAP
        bottom = pcell("ptap1", {"w": f"{length:.3f}u", "l": f"{TAP}u"}, ring[0], ring[1])
        upper = pcell("ptap1", {"w": f"{length:.3f}u", "l": f"{TAP}u"}, ring[0], ring[3] - TAP)
        sides = [(pcell("ptap1", {"w": f"{TAP}u", "l": f"{inner:.3f}u"}, x, ring[1] + TAP), x) for x in (ring[0], ring[2] - TAP)]
        # the PCell's Metal1 inset depends on its length and left 0.175 um at some corners against M1.b's 0.18, so
        # each side's Metal1 is joined to the bottom and top pieces
        low = bottom.dbbox_per_layer(layer["m1"]).moved(db.DVector(ring[0], ring[1]))
        high = upper.dbbox_per_layer(layer["m1"]).moved(db.DVector(ring[0], ring[3] - TAP))
        for cell, x in sides:
            strip = cell.dbbox_per_layer(layer["m1"]).moved(db.DVector(x, ring[1] + TAP))
            rect("m1", strip.left, low.top - 0.1, strip.right, strip.bottom + 0.1)
            rect("m1", strip.left, strip.top - 0.1, strip.right, high.bottom + 0.1)
        square("via1", ring[0] + TAP / 2, ring[1] + TAP / 2, VIA)
        pins.append(("VSS", ring[0] + TAP / 2, ring[1] + TAP / 2, -1, "m2"))
        left, right, height = ring[0], ring[2], ring[3] - y
    return pins, left, right, height


# comparator: every device of one side has its twin mirrored about the comparator's axis

def mirror_nets(device):
    return [twin_net.get(net, net) for net in device["nets"]]


def same(a, b):
    swapped = b["nets"][2::-1] + b["nets"][3:]
    return a["model"] == b["model"] and a["params"] == b["params"] and \
        (mirror_nets(a) == b["nets"] or (a["model"].startswith("sg13_lv") and mirror_nets(a) == swapped))


def kind(device):
    if device["model"].startswith("sg13_lv"):
        return device["model"][-4:] + (" " + device["nets"][3] if device["model"].endswith("pmos") else "")
    return device["model"]


comparator_pairs, comparator_central, taken = {}, {}, set()
for device in comparator:
    if device["name"] in taken:
        continue
    if mirror_nets(device) == device["nets"]:
        comparator_central.setdefault(kind(device), []).append(device)
        continue
    partner = next(other for other in comparator if other is not device and other["name"] not in taken
                   and same(device, other))
    taken |= {device["name"], partner["name"]}
    first = next(net for net in device["nets"] if net in twin_net)
    pair = (device, partner) if first in plus_side else (partner, device)
    comparator_pairs.setdefault(kind(device), []).append(pair)


def quad_rows(pairs, rail, names):
    """Input pair as a cross-quad: A B in the first row, B A in the second, a shorted dummy beside each."""
    rows = []
    for swap, name in enumerate(names):
        pair = next(p for p in pairs if "comparator." + name in (p[0]["name"], p[1]["name"]))
        pairs.remove(pair)
        spare = {"model": pair[0]["model"], "nets": [rail] * 4, "params": pair[0]["params"]}
        rows.append([(spare, spare), pair[::-1] if swap else pair, (spare, spare)])
    return rows


def halves(items):
    size = -(-len(items) // 2)
    return [items[:size], items[size:]]


def take(pairs, names):
    """Removes the pairs that hold the named devices from pairs and returns them in the order named."""
    chosen = []
    for name in names:
        pair = next(pair for pair in pairs if "comparator." + name in (pair[0]["name"], pair[1]["name"]))
        pairs.remove(pair)
        chosen.append(pair)
    return chosen


# rows from the bottom: nmos, nmos, capacitors, pmos, pmos
# the integration capacitors sit between the two input quads with the detectors' nmos beside them, and the latch
# and its lifts take the rows next to that band, so that no integration or latch node spans all five rows
n_quad = quad_rows(comparator_pairs["nmos"], "VSS", ("xnp1", "xnp2"))
p_quad = quad_rows(comparator_pairs["pmos VB"], "VB", ("xinp1", "xinp2"))
n_inner = take(comparator_pairs["nmos"], ("xcrossp", "xoutpn", "xclearp", "xoutpr", "xsensep"))
n_beside = take(comparator_pairs["nmos"], ("xtrippn", "xresetp", "xcutgp", "xsharpep1", "xtripep", "xkresetp", "xcutkp"))
p_inner = take(comparator_pairs["pmos VB"], ("xrisep1", "xrisep2", "xoutpp", "xtrippp", "xgresetp", "xreleasegp",
                                          "xreleasekp", "xsharpep1p", "xpresetp", "xtripepp", "xsensepp"))
n_outer, p_outer = comparator_pairs["nmos"], comparator_pairs["pmos VB"]
n_central, p_central = halves(comparator_central.get("nmos", [])), halves(comparator_central.get("pmos VB", []))
capacitor_pairs = take(comparator_pairs["cap_cmim"], ("xcfp", "xcep"))

# column region on the comparator's axis
comparator_nets = sorted({net for device in comparator for net in device["nets"]
                          if net.startswith("comparator.") or net in ("INP", "INN", "OUTP", "OUTN", "CK", "CKB")})
axis_nets = [net for net in comparator_nets if net not in twin_net]
pair_nets = [net for net in comparator_nets if net in plus_side]
comparator_pair_nets = list(pair_nets)
# neighbouring columns alternate between the fourth and fifth metal
columns, column_metal = {}, {}
for index, net in enumerate(axis_nets):
    columns[net] = (index - (len(axis_nets) - 1) / 2) * COLUMN_PITCH
    column_metal[net] = "m5" if int(abs(columns[net]) / COLUMN_PITCH + 0.5) % 2 else "m4"
# a grounded column in both metals on each side of the axis nets gives the first pair like neighbours
shields = [-(len(axis_nets) / 2 + 0.5) * COLUMN_PITCH, (len(axis_nets) / 2 + 0.5) * COLUMN_PITCH]
for index, net in enumerate(pair_nets):
    offset = (len(axis_nets) / 2 + index + 1.5) * COLUMN_PITCH
    columns[net], columns[twin_net[net]] = -offset, offset
    column_metal[net] = column_metal[twin_net[net]] = "m5" if index % 2 == 0 else "m4"
axis_gap = (len(axis_nets) / 2 + len(pair_nets) + 2.5) * COLUMN_PITCH

comparator_rows = [
    (None, mirrored_row(n_quad[0] + n_outer, n_central[0], 0.0, axis_gap, None)),
    (None, mirrored_row(n_quad[1] + n_inner, n_central[1], 0.0, axis_gap, None)),
    (None, mirrored_row(n_beside[:2] + capacitor_pairs + n_beside[2:], [], 0.0, axis_gap, None)),
    ("VB", mirrored_row(p_quad[0] + p_inner, p_central[0], 0.0, axis_gap, "VB")),
    ("VB", mirrored_row(p_quad[1] + p_outer, p_central[1], 0.0, axis_gap, "VB")),
]

# bias generator, right of the comparator
# the bias comparator, its decision latch and its sampled pair are mirrored about an axis of their own,
# with the replica beside them and the divider, the VMID hold, the pumps and VB's capacitor in the top band

block_names = ("xckb", "xckp", "xnt", "xnin", "xpr", "xlift", "xstop", "xncross", "xnclr", "xpq", "xnq", "xnlow",
               "xplow", "xnsrep", "xnsmid", "xcsrep", "xcsmid")
block = [device for device in bias if device["name"][len("bias."):].startswith(block_names)]
rest = [device for device in bias if device not in block]

block_pairs, block_central, taken = {}, {}, set()
for device in block:
    if device["name"] in taken:
        continue
    if mirror_nets(device) == device["nets"]:
        block_central.setdefault(kind(device), []).append(device)
        continue
    partner = next(other for other in block if other is not device and other["name"] not in taken
                   and same(device, other))
    taken |= {device["name"], partner["name"]}
    first = next(net for net in device["nets"] if net in twin_net)
    pair = (device, partner) if first in plus_side else (partner, device)
    block_pairs.setdefault(kind(device), []).append(pair)


def take_bias(pairs, names):
    chosen = []
    for name in names:
        pair = next(pair for pair in pairs if "bias." + name in (pair[0]["name"], pair[1]["name"]))
        pairs.remove(pair)
        chosen.append(pair)
    return chosen


block_first_n = take_bias(block_pairs["nmos"], ("xnin1", "xncross1", "xnclr1"))
block_second_n = take_bias(block_pairs["nmos"], ("xnq1", "xnq2", "xnlowb"))
block_switches = take_bias(block_pairs["nmos"], ("xnsrep",))
block_p = take_bias(block_pairs["pmos VSS"], ("xpr1", "xlift1", "xstop1", "xpq1", "xpq2", "xplowb"))
block_capacitors = take_bias(block_pairs["cap_cmim"], ("xcsrep",))

# columns on the bias axis, relative to it: the block's own nets in the middle, then a VSS shield, the
# switching twins, a shield, the sampled pair, a shield, VREP and VMID, and a last shield
block_nets = {net for device in block for net in device["nets"]} - {"VDD", "VSS", "VB"}
bias_axis_nets = sorted(net for net in block_nets if net not in twin_net)
bias_switching = [bias_net(plus) for plus, _ in BIAS_MIRRORED if bias_net(plus) not in QUIET]
bias_quiet = [bias_net(plus) for plus, _ in BIAS_MIRRORED if bias_net(plus) in QUIET]
bias_offsets, bias_shield_offsets = {}, []
for index, net in enumerate(bias_axis_nets):
    bias_offsets[net] = (index - (len(bias_axis_nets) - 1) / 2) * COLUMN_PITCH
offset = (len(bias_axis_nets) / 2 + 0.5) * COLUMN_PITCH
bias_shield_offsets.append(offset)
for group in (bias_switching, *[[net] for net in bias_quiet]):
    for net in group:
        offset += COLUMN_PITCH
        bias_offsets[net] = offset
    offset += COLUMN_PITCH
    bias_shield_offsets.append(offset)
bias_gap = offset + 2.0 * COLUMN_PITCH

bias_central_n = block_central.get("nmos", [])
bias_central_p = block_central.get("pmos VSS", [])


# the nmos and the pmos of the comparator and its latch in neighbouring rows, so that the drains and latch nodes
# stay short
def block_rows(middle):
    return [
        (None, mirrored_row(block_capacitors + block_switches, [], middle, bias_gap, None)),
        ("VB", []),
        (None, mirrored_row(block_first_n + block_second_n, bias_central_n, middle, bias_gap, None, split=True)),
        ("VSS", mirrored_row(block_p, bias_central_p, middle, bias_gap, "VSS", split=True)),
        (None, []),
    ]


def row_span(rows, well_of):
    items = [(item, x, well) for well, row in rows for item, x, _ in row]
    return min(x for _, x, _ in items), max(x + item_width(item, well) for item, x, well in items)


comparator_right = max(x + item_width(item, well) for well, row in comparator_rows for item, x, _ in row)
right_x = comparator_right + RING_CLEARANCE + TAP + 1.3 + SEGMENT_GAP
low, _ = row_span(block_rows(0.0), None)
bias_axis = right_x + 2.6 - low
block_band_rows = block_rows(bias_axis)
_, block_right = row_span(block_band_rows, None)
for net, offset in bias_offsets.items():
    if net in twin_net and net not in plus_side:
        continue
    columns[net] = bias_axis + (-offset if net in twin_net else offset)
    if net in twin_net:
        columns[twin_net[net]] = bias_axis + offset
metal_index = 0
for net in sorted(bias_offsets, key=lambda net: bias_offsets[net]):
    if net in twin_net and net not in plus_side:
        continue
    metal = "m5" if int(abs(bias_offsets[net]) / COLUMN_PITCH + 0.5) % 2 else "m4"
    column_metal[net] = metal
    if net in twin_net:
        column_metal[twin_net[net]] = metal
bias_shields = [bias_axis + sign * offset for offset in bias_shield_offsets for sign in (-1, 1)]

# replica beside the block, the rest in the top band
replica_n = [device for device in rest if kind(device) == "nmos" and device["name"].startswith("bias.xrep")]
replica_p = [device for device in rest if kind(device) == "pmos VB"]
top_band = [device for device in rest if device not in replica_n + replica_p]
plain_x = block_right + RING_CLEARANCE + TAP + 1.3 + SEGMENT_GAP
replica_halves = halves(replica_n)
bias_rows = []
for index, (well, row) in enumerate(block_band_rows):
    if index in (0, 2):
        row = row + plain_row(replica_halves[index // 2], plain_x, None)
    elif index == 1:
        row = plain_row(replica_p, plain_x + 2.6, "VB")
    bias_rows.append((well, row))


def top_order(device):
    # divider and VMID hold on the left, VB's capacitor, then the pumps towards their control columns
    name = device["name"]
    for rank, prefix in enumerate(("bias.xrtop", "bias.xrbot", "bias.xndiv", "bias.xnmid", "bias.xcmid",
                                   "bias.xcvb", "bias.xnpf", "bias.xnsf", "bias.xcf", "bias.xnpc", "bias.xnsc",
                                   "bias.xcc")):
        if name.startswith(prefix):
            return rank, name
    return 99, name


def keep_clear(row, x_low, x_high, well):
    """Moves the items of a plain row that would reach into x_low..x_high to its right, keeping their spacing."""
    shift = 0.0
    placed = []
    for item, x, mirror in row:
        x += shift
        if x < x_high and x + item_width(item, well) > x_low:
            shift += x_high - x
            x = x_high
        placed.append((item, x, mirror))
    return placed


comparator_left = min(x for well, row in comparator_rows for item, x, _ in row) - 3.0
# PUMP_PRE comes up the bias axis to the pumps, so the top band leaves the columns of the bias block clear
large_row = (None, keep_clear(plain_row(sorted(top_band, key=top_order), comparator_left, None),
                              bias_axis - bias_gap, bias_axis + bias_gap, None))


# bands, each between its two channels

band_cells = []
for index, ((left_well, left_row), (right_well, right_row)) in enumerate(
        zip(comparator_rows + [large_row], bias_rows + [(None, [])])):
    cell = layout.create_cell(f"band{index}")
    target[0] = cell
    pins, _, _, height = draw_row(left_row, left_well, 0.0)
    right_pins, _, right_edge, right_height = draw_row(right_row, right_well, 0.0)
    band_cells.append((cell, pins + right_pins, max(height, right_height)))
target[0] = top

right_edge = max(right_x, max(x + item_width(item, well) for well, row in bias_rows + [large_row] for item, x, _ in row))
outer_nets = sorted({pin[0] for _, pins, _ in band_cells for pin in pins} - set(columns))
channel_count = {}
for _, pins, _ in band_cells:
    for side in (-1, 1):
        for net in {pin[0] for pin in pins if pin[3] == side}:
            channel_count[net] = channel_count.get(net, 0) + 1
outer_nets = [net for net in outer_nets if channel_count[net] > 1 or net in PORTS]
# the controls next to the core, then VSS as a shield between them and VB
SUPPLIES = ("VSS", "VB", "VDD")
outer_nets = sorted(outer_nets, key=lambda net: (net in SUPPLIES, SUPPLIES.index(net) if net in SUPPLIES else 0,
                                                 net not in PORTS, net))
for index, net in enumerate(outer_nets):
    columns[net] = right_edge + 4.0 + index * COLUMN_PITCH
    column_metal[net] = "m5" if index % 2 else "m4"


def apart(spans, first, second):
    return spans[first][1] + 1.0 < spans[second][0] or spans[second][1] + 1.0 < spans[first][0]


def pack(pins, side):
    """Gives each net of a channel a track, sharing a track between nets whose spans are apart (left-edge packing).
    The twin nets of both mirrored blocks get tracks of their own, a free track away from every other net, and each
    quiet net's track lies between two VSS shield tracks."""
    spans = {}
    for net, x, _, _, _ in pins:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    for net in spans:
        if net in columns:
            spans[net] = (min(spans[net][0], columns[net]), max(spans[net][1], columns[net]))
    pair_list = [net for net in comparator_pair_nets + [bias_net(plus) for plus, _ in BIAS_MIRRORED]
                 if net not in QUIET]
    shared = sorted((net for net in spans if net not in twin_net and net not in QUIET), key=lambda net: spans[net][0])
    twins = [name for net in pair_list for name in (net, twin_net[net]) if name in spans]
    crossing = [net for net in pair_list if net in spans and twin_net[net] in spans
                and not apart(spans, net, twin_net[net])]
    apart_twins = [net for net in twins if net not in crossing and twin_net[net] not in crossing]

    lane_of = {}

    def left_edge(nets, first):
        lanes = []
        for net in nets:
            low, high = spans[net]
            for index, used in enumerate(lanes):
                if all(high + 1.0 < start or low - 1.0 > end for start, end in used):
                    used.append((low, high))
                    lane_of[net] = first + index
                    break
            else:
                lanes.append([(low, high)])
                lane_of[net] = first + len(lanes) - 1
        return first + len(lanes)

    # quiet nets first, each between VSS shields, a twin pair sharing its track where the two spans are apart;
    # above them the shared nets and then the twins, whose neighbours stay as in a channel without quiet nets
    # The sampled pair takes the quiet track nearest the row. VREP's track runs on past SMID to the replica,
    # and SMID's stubs would otherwise cross it where SREP's cross nothing of VMID.
    sampled = {bias_net("SREP"), bias_net("SMID")}
    quiet = sorted((net for net in spans if net in QUIET),
                   key=lambda net: ((net in sampled) == (side < 0), spans[net][0]))
    groups, placed = [], set()
    for net in quiet:
        if net in placed:
            continue
        twin = twin_net.get(net)
        group = [net, twin] if twin in spans and twin not in placed and apart(spans, net, twin) else [net]
        placed |= set(group)
        groups.append(group)
    shield_lanes, count = [], 0
    for group in groups:
        shield_lanes.append(count)
        for net in group:
            lane_of[net] = count + 1
        count += 2
    shield_span = None
    if groups:
        shield_lanes.append(count)
        count += 1
        low = min(spans[net][0] for net in quiet) - 1.0
        high = max(max(spans[net][1] for net in quiet) + 1.0, columns["VSS"])
        # a shield that starts inside a mirrored block runs on over its whole left half, since it would otherwise
        # lie beside one twin's track and not the other's
        for left, right in ((comparator_left, comparator_right), (right_x, block_right)):
            if left < low < right:
                low = left - 1.0
        shield_span = (low, high)

    count = left_edge(shared, count)
    if apart_twins:
        count = left_edge(apart_twins, count + 1)
    bias_plus = {bias_net(plus) for plus, _ in BIAS_MIRRORED}
    for net in crossing:
        if net not in bias_plus:
            lane_of[net], lane_of[twin_net[net]] = count + 1, count + 2
            count += 3

    # Each crossing pair of the bias block lies between two VSS shield tracks, so that both twins have
    # like neighbours. The stubs of a later pair then cross the earlier pair's two tracks at mirrored places.
    channel_shields = [(lane, shield_span) for lane in shield_lanes]
    paired = [net for net in crossing if net in bias_plus]
    if paired:
        low = min(spans[name][0] for net in paired for name in (net, twin_net[net])) - 1.0
        high = max(max(spans[name][1] for net in paired for name in (net, twin_net[net])) + 1.0, columns["VSS"])
        for net in paired:
            channel_shields.append((count + 1, (low, high)))
            lane_of[net], lane_of[twin_net[net]] = count + 2, count + 3
            count += 3
        channel_shields.append((count + 1, (low, high)))
        count += 2
    return lane_of, count, spans, channel_shields


channels, shield_tracks = [], []
y = 0.0
for cell, pins, height in band_cells:
    below = [pin for pin in pins if pin[3] < 0]
    above = [pin for pin in pins if pin[3] > 0]
    lane_of, count, spans, channel_shields = pack(below, -1)
    tracks = {net: y + 0.6 + lane * TRACK_PITCH for net, lane in lane_of.items()}
    shield_tracks.extend((y + 0.6 + lane * TRACK_PITCH, span) for lane, span in channel_shields)
    origin = y + 0.6 + count * TRACK_PITCH + 3.2
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(0, origin)))
    channels.append((tracks, below, origin, spans))
    y = origin + height + 1.0
    lane_of, count, spans, channel_shields = pack(above, +1)
    tracks = {net: y + lane * TRACK_PITCH for net, lane in lane_of.items()}
    shield_tracks.extend((y + lane * TRACK_PITCH, span) for lane, span in channel_shields)
    channels.append((tracks, above, origin, spans))
    y += count * TRACK_PITCH + 1.0


# stubs, tracks and columns

for tracks, pins, origin, spans in channels:
    for net, x, y_pin, side, metal in pins:
        y_pin += origin
        y_track = tracks[net]
        width = STUB if metal == "m2" else WIRE
        rect(metal, x - width / 2, y_pin - 0.15 * side, x + width / 2, y_track + 0.15 * side)
        square("via2" if metal == "m2" else "via3", x, y_track, VIA)
    for net, y_track in tracks.items():
        low, high = spans[net]
        if net in columns:
            square("via3", columns[net], y_track, VIA)
            if column_metal[net] == "m5":
                rect("m4", columns[net] - WIRE / 2, y_track - 0.25, columns[net] + WIRE / 2, y_track + 0.25)
                square("via4", columns[net], y_track, VIA)
        rect("m3", low - 0.3, y_track - WIRE / 2, high + 0.3, y_track + WIRE / 2)

# shield tracks, each joined to the VSS column
for y_track, (low, high) in shield_tracks:
    rect("m3", low - 0.3, y_track - WIRE / 2, high + 0.3, y_track + WIRE / 2)
    square("via3", columns["VSS"], y_track, VIA)
    if column_metal["VSS"] == "m5":
        rect("m4", columns["VSS"] - WIRE / 2, y_track - 0.25, columns["VSS"] + WIRE / 2, y_track + 0.25)
        square("via4", columns["VSS"], y_track, VIA)

for net, x in columns.items():
    ys = [channel[0][net] for channel in channels if net in channel[0]]
    if net == "VSS":
        ys += [y_track for y_track, _ in shield_tracks]
    if not ys:
        continue
    low, high = min(ys) - 0.3, max(max(ys) + 0.3, min(ys) + 3.0)
    metal = column_metal[net]
    rect(metal, x - WIRE / 2, low, x + WIRE / 2, high)
    if net in PORTS:
        rect("pin" + metal, x - WIRE / 2, low, x + WIRE / 2, high)
        top.shapes(layer["text" + metal]).insert(db.DText(net, db.DTrans(db.DVector(x, high - 0.5))))

for x in shields:
    crossings = [channel[0]["VSS"] for channel in channels
                 if "VSS" in channel[0] and channel[3]["VSS"][0] < x < channel[3]["VSS"][1]]
    for y_track in crossings:
        square("via3", x, y_track, VIA)
        square("via4", x, y_track, VIA)
    low = min(channel[0][net] for channel in channels for net in channel[0]) - 0.3
    high = max(channel[0][net] for channel in channels[:2 * len(comparator_rows)] for net in channel[0]) + 0.3
    for metal in ("m4", "m5"):
        rect(metal, x - WIRE / 2, min(crossings + [low]) - 0.3, x + WIRE / 2, max(crossings + [high]) + 0.3)

# shield columns of the bias block, over the height of its own columns
block_ys = [channel[0][net] for channel in channels for net in channel[0] if net in bias_offsets]
for x in bias_shields:
    crossings = [channel[0]["VSS"] for channel in channels
                 if "VSS" in channel[0] and channel[3]["VSS"][0] < x < channel[3]["VSS"][1]]
    crossings += [y_track for y_track, (low, high) in shield_tracks if low < x < high]
    crossings = [y_track for y_track in crossings if min(block_ys) - 1.0 < y_track < max(block_ys) + 1.0]
    for y_track in crossings:
        square("via3", x, y_track, VIA)
        square("via4", x, y_track, VIA)
    for metal in ("m4", "m5"):
        rect(metal, x - WIRE / 2, min(crossings + block_ys) - 0.6, x + WIRE / 2, max(crossings + block_ys) + 0.6)

missing = [net for net in PORTS if net not in columns]
if missing:
    sys.exit(f"ports without a wire: {' '.join(missing)}")

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
box = top.dbbox()
print(f"core {box.width():.1f} x {box.height():.1f} um, {len(comparator) + len(bias)} devices, written to {OUTPUT}")

if "--png" in sys.argv:
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(OUTPUT, True)
    view.load_layer_props(os.path.join(PDK_PYTHON, "..", "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(os.path.join(ROOT, "doc/core_layout.png"), 1000, 1400)
