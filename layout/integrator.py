import atexit
import os
import re
import shutil
import sys
import tempfile

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
KLAYOUT_PYTHON = os.path.join(PDK, "libs.tech/klayout/python")
sys.path[:0] = [KLAYOUT_PYTHON, os.path.join(KLAYOUT_PYTHON, "pycell4klayout-api/source/python")]

# The kit's PCell library writes and deletes fixed file names in the temporary folder, so two
# builds at once (the faults' copies) removed each other's files. Each run gets its own folder.
tempfile.tempdir = tempfile.mkdtemp(prefix="integrator-pcells-")
atexit.register(shutil.rmtree, tempfile.tempdir, True)
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

OUTPUT = os.path.join(ROOT, "build/gds/integrator.gds")

# LAYERS
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Metal4.pin": (50, 2), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
CUT_SIZE = [0.19, 0.19, 0.19, 0.19, 0.42, 0.9]
# pad around a cut on the metal below and above it
PAD_BELOW = [0.29, 0.29, 0.29, 0.29, 0.62, 1.9]
PAD_ABOVE = [0.29, 0.29, 0.29, 0.29, 1.64, 2.0]

TRACK_PITCH = 0.8      # Metal3 tracks in a channel
TRUNK_PITCH = 1.5      # Metal4 trunks left of the rows
WIRE = 0.2
GRID = 0.005
TAP_SPACING = 10.0  # latch-up rules want a tie within 20 um of every active
TAP_REACH = 19.8    # every part of an active within this of a tie: the 20 um of LU.a and LU.b, less 0.2 um
DEVICE_GAP = 1.2
CHANNEL_MARGIN = 1.0

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("integrator")
layer_index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def snap(value):
    return round(value / GRID) * GRID


def box(layer, x1, y1, x2, y2):
    x1, y1, x2, y2 = (snap(value) for value in (x1, y1, x2, y2))
    top.shapes(layer_index[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, size):
    x, y = snap(x), snap(y)
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via_stack(x, y, lower, upper, metal1_height=0.43):
    """Cuts and landing pads from metal `lower` up to metal `upper` at one point."""
    first, last = METALS.index(lower), METALS.index(upper)
    for level in range(first, last):
        if level == 0:
            box("Metal1", x - 0.105, y - metal1_height / 2, x + 0.105, y + metal1_height / 2)  # fits a 0.16 um strip
        else:
            square(METALS[level], x, y, PAD_BELOW[level] if level == first else max(PAD_BELOW[level], 0.4))
        square(CUTS[level], x, y, CUT_SIZE[level])
        square(METALS[level + 1], x, y, PAD_ABOVE[level] if level + 1 == last else max(PAD_ABOVE[level], 0.4))


def wire(layer, x1, y1, x2, y2, width=WIRE):
    """A straight wire, horizontal or vertical, with square ends."""
    half = width / 2
    if abs(y1 - y2) < 1e-9:
        box(layer, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
    else:
        box(layer, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)


def label(layer, x, y, text, size=0.2):
    pin = layer_index[layer + ".pin"]
    top.shapes(pin).insert(db.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2))
    top.shapes(pin).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def place(cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))


def shapes_of(cell, layer):
    found = []
    iterator = cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))
    while not iterator.at_end():
        if not iterator.shape().is_text():
            found.append(iterator.shape().dbbox().transformed(iterator.dtrans()))
        iterator.next()
    return found


# NETLIST
# Devices are read from the schematic, so names, nets and sizes are exactly those that LVS compares.
def read_subcircuit(path, name):
    text = open(os.path.join(ROOT, path)).read().replace("\n+", " ")
    body = re.search(r"^\.subckt %s (.*?)$(.*?)^\.ends" % name, text, re.M | re.S)
    ports = body.group(1).split()
    devices = {}
    for line in body.group(2).splitlines():
        line = line.split(";")[0].strip()
        if not line.startswith("X"):
            continue
        words = line.split()
        params = dict(word.split("=") for word in words if "=" in word)
        plain = [word for word in words if "=" not in word]
        devices[plain[0]] = {"nets": plain[1:-1], "model": plain[-1], "params": params}
    return ports, devices


def microns(value):
    return float(value.rstrip("u"))


_, devices = read_subcircuit("spice/integrator.spice", "integrator")
ota_ports, ota_devices = read_subcircuit("spice/ota.spice", "ota")
ota_nets = dict(zip(ota_ports, devices.pop("XOTA")["nets"]))
for name, device in ota_devices.items():
    device["nets"] = [ota_nets.get(net, "XOTA." + net) for net in device["nets"]]
    devices[name] = device
devices.pop("XPAR")

# PINS
# A pin is (net, x, y, direction, layer): a Metal2 stub runs from (x, y) up or down to the net's track.
pins = []


def mos(name, x, y, units=1):
    """One PCell of a MOS, or one of `units` equal parts of it; gates joined by a poly bar below."""
    drain, gate, source, _ = devices[name]["nets"]
    cell = mos_cell(name, units)
    place(cell, x, y)
    strips = sorted({(round(b.center().x, 3), b.top) for b in shapes_of(cell, "Metal1")})
    for index, (strip_x, strip_top) in enumerate(strips):
        pins.append((source if index % 2 == 0 else drain, snap(x + strip_x), y + strip_top - 0.215, "up", "Metal1"))
    polys = shapes_of(cell, "GatPoly")
    gates = sorted({(b.left, b.right) for b in polys})
    bar = y + min(b.bottom for b in polys)
    box("GatPoly", x + min(gates[0][0], (gates[0][0] + gates[0][1]) / 2 - 0.15), bar - 0.37,
        x + max(gates[-1][1], (gates[-1][0] + gates[-1][1]) / 2 + 0.15), bar)
    for left, right in gates:
        square("Cont", x + (left + right) / 2, bar - 0.22, 0.16)
    box("Metal1", x + (gates[0][0] + gates[0][1]) / 2 - 0.13, bar - 0.35,
        x + (gates[-1][0] + gates[-1][1]) / 2 + 0.13, bar - 0.09)
    pins.append((gate, snap(x + (gates[0][0] + gates[0][1]) / 2), bar - 0.22, "down", "Metal1"))
    return cell.dbbox().right


def mos_cell(name, units=1):
    """The kit PCell of one of `units` equal parts of a MOS; the same variant each time it is asked for."""
    device = devices[name]
    kind = "pmos" if device["model"].endswith("pmos") else "nmos"
    return layout.create_cell(kind, "SG13_dev", {
        "w": microns(device["params"]["w"]) / units * 1e-6, "l": microns(device["params"]["l"]) * 1e-6,
        "ng": int(device["params"].get("ng", 1)) // units})


def active_height(cell):
    active = shapes_of(cell, "Activ")
    return max(b.top for b in active) - min(b.bottom for b in active)


def tap(kind, net, x, y):
    """Places a tie and returns its width and the height of its active."""
    if kind == "ptap1":
        cell = layout.create_cell("ptap1", "SG13_dev", {})
    else:
        cell = layout.create_cell("ntap1", "SG13_dev", {"w": 1e-6, "l": 1e-6})
    place(cell, x, y)
    metal = shapes_of(cell, "Metal1")[0]
    pins.append((net, x + metal.center().x, y + metal.center().y, "up", "Metal1"))
    return cell.dbbox().right, active_height(cell)


def cap(name, x, y):
    """A cap_cmim PCell with a Metal5 tab for its bottom plate and a TopMetal1 tab down to Metal5 for its top."""
    device = devices[name]
    plate_top, plate_bottom = device["nets"]
    width, length = microns(device["params"]["w"]), microns(device["params"]["l"])
    cell = layout.create_cell("cmim", "SG13_dev", {"w": width * 1e-6, "l": length * 1e-6})
    place(cell, x, y)
    box("Metal5", x, y + length + 0.5, x + 1.0, y + length + 1.6)
    pins.append((plate_bottom, x + 0.5, y + length + 1.25, "up", "Metal5"))
    box("TopMetal1", x + width - 2.2, y + length - 0.5, x + width - 0.56, y + length + 2.6)
    box("Metal5", x + width - 1.69, y + length + 0.9, x + width - 1.07, y + length + 2.6)
    square("TopVia1", x + width - 1.38, y + length + 1.21, 0.42)
    pins.append((plate_top, x + width - 1.38, y + length + 2.2, "up", "Metal5"))
    return width + 0.6


# STANDARD CELLS
cell_library = db.Layout()
cell_library.read(os.path.join(PDK, "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"))
PORTS = {}


def standard_cell(name, x, y):
    device = devices[name]
    model = device["model"]
    cell = layout.cell(model)
    if cell is None:
        cell = layout.create_cell(model)
        cell.copy_tree(cell_library.cell(model))
        PORTS[model] = {}
        pin_layer = cell_library.layer(8, 2)
        text_layer = cell_library.layer(8, 25)
        source = cell_library.cell(model)
        boxes = [s.dbbox() for s in source.shapes(pin_layer).each() if not s.is_text()]
        for text in source.shapes(text_layer).each():
            point = text.dtext.trans.disp
            for pin_box in boxes:
                if pin_box.contains(db.DPoint(point.x, point.y)):
                    PORTS[model][text.text_string] = pin_box
    place(cell, x, y)
    subcircuit_ports = {
        "sg13g2_nand2_1": ["Y", "A", "B", "VDD", "VSS"], "sg13g2_nand2b_2": ["Y", "A_N", "B", "VDD", "VSS"],
        "sg13g2_inv_1": ["Y", "A", "VDD", "VSS"],
        "sg13g2_inv_2": ["Y", "A", "VDD", "VSS"], "sg13g2_dlygate4sd3_1": ["X", "A", "VDD", "VSS"]}[model]
    for port, net in zip(subcircuit_ports, device["nets"]):
        if port in ("VDD", "VSS"):
            continue
        pin_box = PORTS[model][port]
        pins.append((net, x + pin_box.center().x, y + pin_box.center().y, "up", "Metal1 pin"))
    return PORTS[model]["VDD"].right


# PARCEL ARRAY
# Twelve columns of 13 units, each column one parcel side, mirrored about the array's middle, inside a
# ring of dummies. Top plates join in a TopMetal1 strip over each column and leave on TopMetal2 buses;
# bottom plates join in a Metal5 strap down each column and leave on Metal4 buses under the array.
PITCH = 4.2
COLUMNS = ["M2P", "M2N", "P1P", "P1N", "M2P", "M2N", "M2N", "M2P", "P1N", "P1P", "M2N", "M2P"]
PARCEL_NETS = {"P1P": ("P1TP", "P1BP"), "P1N": ("P1TN", "P1BN"), "M2P": ("M2TP", "M2BP"), "M2N": ("M2TN", "M2BN")}
# one column of each side holds 13 units; the others leave a dummy in the row given
DUMMY_END = {0: 0, 1: 12, 3: 12, 5: 0, 7: 12, 9: 0, 10: 12, 11: 0}


def parcel_array(x0, y0):
    unit = layout.create_cell("cmim", "SG13_dev", {"w": 2.5e-6, "l": 2.5e-6})

    def centre(column, row):
        return x0 + (column + 1) * PITCH + 1.25, y0 + (row + 1) * PITCH + 1.25

    for column in range(-1, 13):
        for row in range(-1, 14):
            cx, cy = centre(column, row)
            place(unit, cx - 1.25, cy - 1.25)

    # dummy ring and the column-end dummies, both plates on VSS
    left, bottom = centre(-1, -1)
    right, upper = centre(12, 13)
    for layer, width in (("TopMetal1", 2.52), ("Metal5", 1.0)):
        wire(layer, left, bottom, right, bottom, width)
        wire(layer, left, upper, right, upper, width)
        wire(layer, left, bottom, left, upper, width)
        wire(layer, right, bottom, right, upper, width)
    for column, row in DUMMY_END.items():
        cx, cy = centre(column, row)
        _, ring_y = centre(column, -1 if row == 0 else 13)
        wire("TopMetal1", cx, cy, cx, ring_y, 2.52)
        wire("Metal5", cx, cy, cx, ring_y, 1.0)

    # top-plate and bottom-plate columns
    top_buses = {"M2TP": 1, "M2TN": 3, "P1TP": 9, "P1TN": 11, "VSS": 13}
    bottom_buses = {"M2BP": 1.5, "M2BN": 3.5, "P1BP": 8.5, "P1BN": 10.5, "VSS": -0.5}
    for column, side in enumerate(COLUMNS):
        first, last = 0, 12
        if column in DUMMY_END:
            first, last = (1, 12) if DUMMY_END[column] == 0 else (0, 11)
        cx, y_first = centre(column, first)
        _, y_last = centre(column, last)
        top_net, bottom_net = PARCEL_NETS[side]
        wire("TopMetal1", cx, y_first, cx, y_last, 2.52)
        wire("Metal5", cx, y_first, cx, y_last, 1.0)
        square("TopVia2", cx, centre(column, top_buses[top_net])[1], 0.9)
        square("Via4", cx, centre(column, bottom_buses[bottom_net])[1], 0.19)
    for column in (-1, 12):
        cx, _ = centre(column, 13)
        square("TopVia2", cx, centre(column, 13)[1], 0.9)
        square("Via4", cx, centre(column, -0.5)[1], 0.19)

    # buses leave to the right, each to its own exit column
    exit_x = right + 4.0
    for index, (net, row) in enumerate(top_buses.items()):
        _, y = centre(0, row)
        wire("TopMetal2", left - 1.0, y, exit_x + 3.0 * index, y, 2.0)
        via_stack(exit_x + 3.0 * index, y, "Metal2", "TopMetal2")
        pins.append((net, exit_x + 3.0 * index, y, "up", "Metal2"))
    for index, (net, row) in enumerate(bottom_buses.items()):
        _, y = centre(0, row)
        x = exit_x + 1.5 + 3.0 * index
        wire("Metal4", left - 1.0, y, x, y, 0.5)
        via_stack(x, y, "Metal2", "Metal4")
        pins.append((net, x, y, "up", "Metal2"))
    return exit_x + 3.0 * len(top_buses) + 1.0


# ROWS
# Rows from the bottom up. A device in SPLIT is drawn as that many equal parts, one for each time it
# is named, and a row that starts with a tap repeats it often enough for the latch-up rules.
SPLIT = {"XMINP": 2, "XMINN": 2, "XMSP": 2, "XMSN": 2, "XMT": 3}
ROWS = [
    sorted(name for name in devices if name.startswith("XCIP")),
    sorted(name for name in devices if name.startswith("XCIN")),
    ["PARCELS"],
    ["ptap1", "XSTP1", "XSTN1", "XSTP2", "XSTN2", "XSMP1", "XSMN1", "XSMP2", "XSMN2",
     "XBP1N", "XBP2N", "XBN1N", "XBN2N", "XBM1N", "XBM2N", "XBM3N", "XBM4N",
     "XRV1", "XRV2", "XRON", "XRPN", "XRNN", "XPDOP", "XPDON", "XS1P", "XS1N", "XS2P", "XS2N",
     "XS3P", "XS3N", "XS4P", "XS4N", "XRCM", "XMLK"],
    ["ntap1", "XBP1P", "XBP2P", "XBN1P", "XBN2P", "XBM1P", "XBM2P", "XBM3P", "XBM4P",
     "XROP", "XRPP", "XRNP", "XS1PB", "XS1NB", "XS3PB", "XS3NB"],
    ["XGM1", "XGM2", "XGM3", "XGM4", "XRD1", "XRD2", "XRD3", "XRT1", "XRT2"],
    ["XCCA", "XCCB", "XCSP", "XCSN", "XCRP", "XCRN"],
    ["ptap1", "XMB0C", "XMB0", "XMB1C", "XPDB1", "XMB1", "XMB3C", "XPDB3", "XMB3", "XMB6", "XMB7", "XMB8",
     "XMM2P", "XMM1P", "XMM2N", "XMM1N", "XPDGP", "XPDGN", "XMCP", "XMCN", "XMSP", "XMSN", "XMSN", "XMSP"],
    ["ntap1", "XPDVBP", "XMB2", "XMB4", "XMB5", "XMT", "XMT", "XMT", "XMLP", "XMLN", "XMPCP",
     "XMPCN", "XMATP", "XMA1P", "XMA2P", "XMATN", "XMA1N", "XMA2N"],
    ["ntap1:TAIL", "XMINP", "XMINN", "XMINN", "XMINP"],
]


def draw_row(entries, y):
    """Places one row from x = 0 and returns the pins it added."""
    first_pin = len(pins)
    x = 0.0
    tap_entry = entries[0] if "tap1" in entries[0] else None
    last_tap = 0.0
    # the last tie's right edge and active height, and the tallest active placed since it
    tie_right, tie_height, tallest = 0.0, 0.0, 0.0

    def add_tap():
        nonlocal tie_right, tie_height, tallest
        kind, _, net = tap_entry.partition(":")
        width, tie_height = tap(kind, net or ("VDD" if kind == "ntap1" else "VSS"), x, y)
        tie_right, tallest = x + width, 0.0
        return width + DEVICE_GAP

    def reach(height):
        """How far along the row a tie covers the top of an active this tall (both start at the row's y)."""
        return (TAP_REACH ** 2 - max(height - tie_height, 0.0) ** 2) ** 0.5

    for entry in entries:
        if entry == "PARCELS":
            x = parcel_array(x, y)
        elif entry == tap_entry:
            x += add_tap()
        elif devices[entry]["model"].startswith("sg13g2_"):
            x += standard_cell(entry, x, y)
        elif devices[entry]["model"] == "cap_cmim":
            x += 0.6
            x += cap(entry, x, y) + DEVICE_GAP
        else:
            part = mos_cell(entry, SPLIT.get(entry, 1))
            width, height = part.dbbox().right, active_height(part)
            # A tie goes before the device when the next tie, right after it, would leave the top of an
            # active between the two ties out of both ties' reach (latch-up, LU.a and LU.b).
            covered = x + width + DEVICE_GAP - tie_right <= 2 * reach(max(tallest, height))
            if tap_entry and (x - last_tap > TAP_SPACING or not covered):
                last_tap = x
                x += add_tap()
                if x + width + DEVICE_GAP - tie_right > 2 * reach(height):
                    raise RuntimeError("%s is too wide for the ties beside it to reach its middle" % entry)
            tallest = max(tallest, height)
            x += mos(entry, x, y, SPLIT.get(entry, 1)) + DEVICE_GAP
    if tap_entry:
        x += add_tap()
    if tap_entry and tap_entry.startswith("ntap1"):
        # margins keep each tap's buried layer inside the one the DRC deck generates under a wide well
        heights = [p[2] for p in pins[first_pin:] if p[3] == "up"]
        box("NWell", -1.4, y - 1.4, x - DEVICE_GAP + 1.4, max(max(heights) + 0.6, y + 2.5))
    if devices.get(entries[0], {}).get("model", "").startswith("sg13g2_"):
        # rails continue to the row's left end, where they are fed
        box("Metal1", -1.5, y - 0.22, 0, y + 0.22)
        box("Metal1", -1.5, y + 3.56, 0, y + 4.0)
        pins.append(("VSS", -1.2, y, "down", "Metal1"))
        pins.append(("VDD", -1.2, y + 3.78, "up", "Metal1"))
    return pins[first_pin:]


# PLACEMENT AND ROUTING
# Each channel holds one Metal3 track for every net of the row below that stubs up, then one for every
# net of the row above that stubs down, so stubs from the two rows never share a height.
# Top plates and virtual grounds get the first tracks of a channel and switched lines the last, with
# VSS between them, because a switched line beside a top plate injects charge into the integrator.
QUIET = ["VGP", "VGN", "P1TP", "P1TN", "M2TP", "M2TN", "VCMI"]


def track_order(net):
    if net in QUIET:
        return (0, QUIET.index(net), "")
    return (1 if net == "VSS" else 2, 0, net)


def row_nets(entries):
    up, down = set(), set()
    for entry in entries:
        if entry == "PARCELS":
            up |= {"P1TP", "P1BP", "P1TN", "P1BN", "M2TP", "M2BP", "M2TN", "M2BN", "VSS"}
        elif entry.startswith("ntap1") or entry == "ptap1":
            up.add(entry.split(":")[1] if ":" in entry else ("VDD" if entry == "ntap1" else "VSS"))
        elif devices[entry]["model"].startswith("sg13g2_"):
            up |= set(devices[entry]["nets"][:-1])
            down.add("VSS")
        elif devices[entry]["model"] == "cap_cmim":
            up |= set(devices[entry]["nets"])
        else:
            drain, gate, source, _ = devices[entry]["nets"]
            up |= {drain, source}
            down.add(gate)
    return sorted(up, key=track_order), sorted(down, key=track_order)


tracks = {}
row_pins = []
y = 0.0
for index, entries in enumerate(ROWS):
    up, down = row_nets(entries)
    y += CHANNEL_MARGIN + TRACK_PITCH * len(down)
    for number, net in enumerate(down):
        tracks[(index, "down", net)] = y - TRACK_PITCH * number
    y += CHANNEL_MARGIN + 0.6
    placed = draw_row(entries, y)
    row_pins.append(placed)
    y = max(top.dbbox().top, max(p[2] for p in placed)) + CHANNEL_MARGIN
    for number, net in enumerate(up):
        tracks[(index, "up", net)] = y + TRACK_PITCH * number
    y += TRACK_PITCH * len(up)

trunk_order = []
for key in sorted(tracks, key=lambda key: tracks[key]):
    if key[2] not in trunk_order:
        trunk_order.append(key[2])
trunk_x = {net: -4.0 - TRUNK_PITCH * number for number, net in enumerate(trunk_order)}

for index, placed in enumerate(row_pins):
    for net, x, y, direction, layer in placed:
        track_y = tracks[(index, direction, net)]
        if layer == "Metal1 pin":
            via_stack(x, y, "Metal1", "Metal2", metal1_height=0.29)  # inside the cell's own pin
        elif layer == "Metal1":
            via_stack(x, y, "Metal1", "Metal2")
        elif layer != "Metal2":
            via_stack(x, y, "Metal2", layer)
        wire("Metal2", x, y, x, track_y)
        via_stack(x, track_y, "Metal2", "Metal3")
for (index, direction, net), track_y in tracks.items():
    right = max(p[1] for p in row_pins[index] if p[0] == net and p[3] == direction)
    wire("Metal3", trunk_x[net], track_y, right, track_y)
    via_stack(trunk_x[net], track_y, "Metal3", "Metal4")
for net, x in trunk_x.items():
    heights = [track_y for (_, _, track_net), track_y in tracks.items() if track_net == net]
    wire("Metal4", x, min(heights) - 0.3, x, max(heights) + 0.3)

# PORTS
for net in ["VDD", "VSS", "OUTP", "OUTN", "VREFP", "VREFN", "VCM", "VCMI", "IBIAS", "PH1", "PH1B", "PH1E",
            "PH2", "PH2B", "PH2E", "SEL_M2", "INT_RST", "PD", "PDB"]:
    heights = [track_y for (_, _, track_net), track_y in tracks.items() if track_net == net]
    label("Metal4", trunk_x[net], max(heights), net)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
