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

# The kit's PCell library writes and deletes fixed file names in the temporary folder, so every
# run gets its own folder to keep parallel builds (the faults' copies) apart.
tempfile.tempdir = tempfile.mkdtemp(prefix="comparator-pcells-")
atexit.register(shutil.rmtree, tempfile.tempdir, True)
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

OUTPUT = os.path.join(ROOT, "build/gds/comparator.gds")

# LAYERS
LAYERS = {
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Metal4.pin": (50, 2), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = ["Via1", "Via2", "Via3", "Via4"]

TRACK_PITCH = 0.8
TRUNK_PITCH = 1.5
PORT_PITCH = 2.5
WIRE = 0.2
GRID = 0.005
TAP_SPACING = 10.0  # latch-up rules want a tie within 20 um of every active
DEVICE_GAP = 1.2
BALANCE_WIDTH = 29.2  # um, see balance_plate
CHANNEL_MARGIN = 1.0

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("comparator")
target = top
layer_index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def snap(value):
    return round(value / GRID) * GRID


def box(layer, x1, y1, x2, y2, cell=None):
    x1, y1, x2, y2 = (snap(value) for value in (x1, y1, x2, y2))
    (cell or target).shapes(layer_index[layer]).insert(
        db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, size):
    x, y = snap(x), snap(y)
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via_stack(x, y, lower, upper, metal1_height=0.43):
    first, last = METALS.index(lower), METALS.index(upper)
    for level in range(first, last):
        if level == 0:
            box("Metal1", x - 0.105, y - metal1_height / 2, x + 0.105, y + metal1_height / 2)
        else:
            square(METALS[level], x, y, 0.29 if level == first else 0.4)
        square(CUTS[level], x, y, 0.19)
        square(METALS[level + 1], x, y, 0.29 if level + 1 == last else 0.4)


def wire(layer, x1, y1, x2, y2, width=WIRE):
    half = width / 2
    if abs(y1 - y2) < 1e-9:
        box(layer, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
    else:
        box(layer, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)


def place(cell, x, y, parent=None):
    (parent or target).insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))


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
    devices = {}
    for line in body.group(2).splitlines():
        line = line.split(";")[0].strip()
        if not line.startswith("X"):
            continue
        words = line.split()
        params = dict(word.split("=") for word in words if "=" in word)
        plain = [word for word in words if "=" not in word]
        devices[plain[0]] = {"nets": plain[1:-1], "model": plain[-1], "params": params}
    return body.group(1).split(), devices


def microns(value):
    return float(value.rstrip("u"))


PORT_NAMES, devices = read_subcircuit("spice/comparator.spice", "comparator")

# edge dummies of the sampling array, both plates on VSS, as tall as a unit
unit_length = devices["XCSP1"]["params"]["l"]
for name in ("XDUM1", "XDUM2", "XDUM3", "XDUM4"):
    devices[name] = {"nets": ["VSS", "VSS"], "model": "cap_cmim", "params": {"w": "8u", "l": unit_length}}

# A pin is (net, x, y, direction, layer): a Metal2 stub runs from (x, y) up or down to the net's track.
pins = []


# DEVICES
def mos(name, x, y, units=1, mirrored=False):
    """One PCell of a MOS, or one of `units` equal parts of it; gates joined by a poly bar below."""
    device = devices[name]
    drain, gate, source, _ = device["nets"]
    fingers = int(device["params"].get("ng", 1))
    if fingers % units and fingers > 1:
        raise SystemExit(f"{name}: {fingers} fingers do not split into {units} parts")
    kind = "pmos" if device["model"].endswith("pmos") else "nmos"
    cell = layout.create_cell(kind, "SG13_dev", {
        "w": microns(device["params"]["w"]) / units * 1e-6,
        "l": microns(device["params"]["l"]) * 1e-6, "ng": max(1, fingers // units)})
    bounds = cell.dbbox()
    if mirrored:
        target.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DTrans.M90, db.DVector(
            x + bounds.left + bounds.right, y))))
    else:
        place(cell, x, y)

    def at(u):
        return x + (bounds.left + bounds.right - u if mirrored else u)

    strips = sorted({(round(b.center().x, 3), b.top) for b in shapes_of(cell, "Metal1")})
    for index, (strip_x, strip_top) in enumerate(strips):
        pins.append((source if index % 2 == 0 else drain, snap(at(strip_x)), y + strip_top - 0.215, "up", "Metal1"))
    polys = shapes_of(cell, "GatPoly")
    gates = sorted((min(at(b.left), at(b.right)), max(at(b.left), at(b.right))) for b in polys)
    gates = sorted(set(gates))
    bar = y + min(b.bottom for b in polys)
    first, last = (gates[0][0] + gates[0][1]) / 2, (gates[-1][0] + gates[-1][1]) / 2
    box("GatPoly", min(gates[0][0], first - 0.15), bar - 0.37, max(gates[-1][1], last + 0.15), bar)
    for left, right in gates:
        square("Cont", (left + right) / 2, bar - 0.22, 0.16)
    box("Metal1", first - 0.13, bar - 0.35, last + 0.13, bar - 0.09)
    pins.append((gate, snap(last if mirrored else first), bar - 0.22, "down", "Metal1"))
    return bounds.right


def tap(kind, net, x, y):
    if kind == "ptap1":
        cell = layout.create_cell("ptap1", "SG13_dev", {})
    else:
        cell = layout.create_cell("ntap1", "SG13_dev", {"w": 1e-6, "l": 1e-6})
    place(cell, x, y)
    metal = shapes_of(cell, "Metal1")[0]
    pins.append((net, x + metal.center().x, y + metal.center().y, "up", "Metal1"))
    return cell.dbbox().right


def cap(name, x, y, mirrored=False):
    """A cap_cmim PCell with its bottom-plate tab beside the plate and its top-plate tab above it.

    Mirrored, the two tabs change sides."""
    device = devices[name]
    plate_top, plate_bottom = device["nets"]
    width, length = microns(device["params"]["w"]), microns(device["params"]["l"])
    cell = layout.create_cell("cmim", "SG13_dev", {"w": width * 1e-6, "l": length * 1e-6})
    place(cell, x, y)

    def at(u):
        return x + width - u if mirrored else x + u

    # The bottom-plate tab sits beside the plate, not above it, because a tab above a unit
    # narrower than about 4 um touches the top plate's Metal5 landing.
    box("Metal5", at(-1.6), y + length - 0.4, at(-0.4), y + length + 1.6)
    pins.append((plate_bottom, at(-1.0), y + length + 1.25, "up", "Metal5"))
    box("TopMetal1", at(width - 2.2), y + length - 0.5, at(width - 0.56), y + length + 2.6)
    box("Metal5", at(width - 1.69), y + length + 0.9, at(width - 1.07), y + length + 2.6)
    square("TopVia1", at(width - 1.38), y + length + 1.21, 0.42)
    pins.append((plate_top, at(width - 1.38), y + length + 2.2, "up", "Metal5"))
    return width + 0.6


def balance_plate(name, x, y):
    """A bare Metal5 plate on the top-plate net of a MIM, in that MIM's mirror place on the right."""
    # XCL's bottom plate loads outn with some 12 fF more to the substrate than its top plate loads
    # outp. A mirrored twin MIM would add both plates' share to outp, so the plate is bare Metal5,
    # and its width is set so that outp and outn agree to VSS in the extracted netlist.
    device = devices[name]
    width, length = microns(device["params"]["w"]), microns(device["params"]["l"])
    box("Metal5", x + width + 0.6 - BALANCE_WIDTH, y - 0.6, x + width + 0.6, y + length + 0.6)
    box("Metal5", x + width + 0.4, y + length - 0.4, x + width + 1.6, y + length + 1.6)
    pins.append((device["nets"][0], x + width + 1.0, y + length + 1.25, "up", "Metal5"))
    return width + 0.6


# STANDARD CELLS
cell_library = db.Layout()
cell_library.read(os.path.join(PDK, "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"))
CELL_PORTS = {"sg13g2_nand2_1": ["Y", "A", "B"], "sg13g2_inv_1": ["Y", "A"], "sg13g2_inv_2": ["Y", "A"]}
PORT_BOXES = {}


def standard_cell(name, x, y, mirrored=False):
    model = devices[name]["model"]
    cell = layout.cell(model)
    if cell is None:
        cell = layout.create_cell(model)
        source = cell_library.cell(model)
        cell.copy_tree(source)
        boxes = [s.dbbox() for s in source.shapes(cell_library.layer(8, 2)).each() if not s.is_text()]
        PORT_BOXES[model] = {}
        for text in source.shapes(cell_library.layer(8, 25)).each():
            point = text.dtext.trans.disp
            for pin_box in boxes:
                if pin_box.contains(db.DPoint(point.x, point.y)):
                    PORT_BOXES[model][text.text_string] = pin_box
    width = PORT_BOXES[model]["VDD"].right
    if mirrored:
        target.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DTrans.M90, db.DVector(x + width, y))))
    else:
        place(cell, x, y)
    for port, net in zip(CELL_PORTS[model], devices[name]["nets"]):
        pin_box = PORT_BOXES[model][port]
        pin_x = width - pin_box.center().x if mirrored else pin_box.center().x
        pins.append((net, x + pin_x, y + pin_box.center().y, "up", "Metal1 pin"))
    return width


# ROWS
# Rows from the bottom up, each drawn in a cell of its own and then placed against the trunks on
# the right. A device in SPLIT is drawn as that many equal parts, one for each time it is named,
# and devices after a "|" are drawn mirrored, so that a row is symmetric about that axis. An entry
# "=X" is the balance plate of the MIM X.
# The sampling units form a cross quad with dummies at the outer edges, the preamplifier's pair
# and loads are common-centroid, and the StrongARM is mirrored about its middle.
SPLIT = {"XPIP": 2, "XPIN": 2, "XNDP": 2, "XNDN": 2, "XNXP": 2, "XNXN": 2, "XST": 2}
ROWS = [
    ["XDUM1", "XCSP1", "|", "XCSN1", "XDUM2"],
    ["XDUM3", "XCSN2", "|", "XCSP2", "XDUM4"],
    ["ptap1", "XTINP", "XTFNP", "XRSP", "|", "XRSN", "XTFNN", "XTINN"],
    ["ntap1", "XTIPP", "XTFPP", "|", "XTFPN", "XTIPN"],
    ["ntap1", "XPB", "XPDB", "XPT1", "XPT2", "XPT3", "XPT4", "XPT5", "XPT6"],
    ["ntap1:tail", "XPIP", "XPIN", "|", "XPIN", "XPIP"],
    ["ptap1", "XNB", "XNM", "XEQ", "XNDP", "XNDN", "XNXP", "XNXN", "|", "XNXN", "XNXP", "XNDN", "XNDP"],
    ["XCMP", "XCLP", "XCL", "|", "=XCL", "XCLN", "XCMN"],
    ["ntap1", "XSPP", "XSIP", "XST", "|", "XST", "XSIN", "XSPN"],
    ["ptap1", "XRLP", "XRMP", "XSNP", "|", "XSNN", "XRMN", "XRLN"],
    ["XISP", "XNQ", "XICK", "|", "XNQB", "XISN"],
]


def draw_row(index, entries):
    """Draws one row in its own cell from x = 0, y = 0 and returns the cell and its pins."""
    global target
    target = layout.create_cell(f"row{index}")
    first_pin = len(pins)
    x = 0.0
    tap_entry = entries[0] if "tap1" in entries[0] else None
    last_tap = 0.0

    def add_tap():
        kind, _, net = tap_entry.partition(":")
        return tap(kind, net or ("VDD" if kind == "ntap1" else "VSS"), x, 0.0) + DEVICE_GAP

    # Taps of the right half mirror those of the left, so that both halves see the same ties.
    mirrored = False
    tapped_before = []
    right_devices = 0
    tapped_last = False
    for entry in entries:
        tapped_last = False
        if entry == "|":
            mirrored = True
            if tap_entry and x - last_tap > TAP_SPACING:
                last_tap = x
                x += add_tap()
        elif entry == tap_entry:
            x += add_tap()
        elif entry.startswith("="):
            x += balance_plate(entry[1:], x + 0.6, 0.0) + 1.6 + DEVICE_GAP
        elif devices[entry]["model"].startswith("sg13g2_"):
            x += standard_cell(entry, x, 0.0, mirrored)
        elif devices[entry]["model"] == "cap_cmim" and mirrored:
            x += cap(entry, x + 0.6, 0.0, True) + 1.6 + DEVICE_GAP
        elif devices[entry]["model"] == "cap_cmim":
            x += 1.6
            x += cap(entry, x, 0.0) + DEVICE_GAP
        elif mirrored:
            x += mos(entry, x, 0.0, SPLIT.get(entry, 1), True) + DEVICE_GAP
            right_devices += 1
            if tap_entry and right_devices <= len(tapped_before) and tapped_before[-right_devices]:
                last_tap = x
                x += add_tap()
                tapped_last = True
        else:
            tapped_before.append(x - last_tap > TAP_SPACING)
            if tapped_before[-1]:
                last_tap = x
                x += add_tap()
            x += mos(entry, x, 0.0, SPLIT.get(entry, 1)) + DEVICE_GAP
    if tap_entry and not tapped_last:
        x += add_tap()
    if tap_entry and tap_entry.startswith("ntap1"):
        # margins keep each tap's buried layer inside the one the DRC deck generates under a wide well
        heights = [p[2] for p in pins[first_pin:] if p[3] == "up"]
        box("NWell", -1.4, -1.4, x - DEVICE_GAP + 1.4, max(max(heights) + 0.6, 2.5))
    if devices.get(entries[0], {}).get("model", "").startswith("sg13g2_"):
        # rails run on past both ends of the row, where they are fed
        for start, feed in ((-1.5, -1.2), (x, x + 1.2)):
            box("Metal1", start, -0.22, start + 1.5, 0.22)
            box("Metal1", start, 3.56, start + 1.5, 4.0)
            pins.append(("VSS", feed, 0.0, "down", "Metal1"))
            pins.append(("VDD", feed, 3.78, "up", "Metal1"))
    cell = target
    target = top
    return cell, pins[first_pin:]


# CHANNELS
# Going away from a row, up or down, a channel side holds VSS, then each differential pair with a
# VSS shield after it, then the other nets and the strobe last. The two nets of a pair run side by
# side between shields at equal distances and over one length, so each sees what its partner sees.
# In the first cut clkb ran beside latn alone, and its 4 fF gave the StrongARM an offset above 10 mV.
PAIRS = [("INP", "INN"), ("FBP", "FBN"), ("botp", "botn"), ("topp", "topn"), ("outp", "outn"),
         ("latp", "latn"), ("midp", "midn")]
partner = {net: other for pair in PAIRS for net, other in (pair, pair[::-1])}
SHIELD_GAP = 2  # pitches between a pair and its shields


def net_of(key):
    return key.split("#")[0]


def track_order(net):
    return (0 if net == "VSS" else 2 if net == "clkb" else 1, net)


def channel(nets):
    """Tracks of one side of a channel, nearest the row first, with their offsets in pitches."""
    pairs = [pair for pair in PAIRS if set(pair) & nets]
    for pair in pairs:
        if not set(pair) <= nets:
            raise SystemExit(f"{pair[0]} and {pair[1]} do not share a channel")
    order, offsets, position = [], [], -1
    if pairs or "VSS" in nets:
        order.append("VSS")
        offsets.append(0)
        position = 0
    for number, (positive, negative) in enumerate(pairs, 1):
        order += [positive, negative, f"VSS#{number}"]
        offsets += [position + SHIELD_GAP, position + SHIELD_GAP + 1, position + 2 * SHIELD_GAP + 1]
        position = offsets[-1]
    for net in sorted(nets - set(partner) - {"VSS"}, key=track_order):
        position += 1
        order.append(net)
        offsets.append(position)
    return order, offsets, position + 1


# PLACEMENT
rows = [draw_row(index, entries) for index, entries in enumerate(ROWS)]
right = max(cell.dbbox().right for cell, _ in rows) + 2.0

tracks = {}
row_pins = []
y = 0.0
for index, (cell, placed) in enumerate(rows):
    order, offsets, span = channel({p[0] for p in placed if p[3] == "down"})
    y += CHANNEL_MARGIN + TRACK_PITCH * span
    for offset, key in zip(offsets, order):
        tracks[(index, "down", key)] = y - TRACK_PITCH * offset
    y += CHANNEL_MARGIN + 0.6
    x = snap(right - 2.0 - cell.dbbox().right)
    place(cell, x, y, top)
    placed = [(net, snap(px + x), snap(py + y), direction, layer) for net, px, py, direction, layer in placed]
    row_pins.append(placed)
    y = max(y + cell.dbbox().top, max(p[2] for p in placed)) + CHANNEL_MARGIN
    order, offsets, span = channel({p[0] for p in placed if p[3] == "up"})
    for offset, key in zip(offsets, order):
        tracks[(index, "up", key)] = y + TRACK_PITCH * offset
    y += TRACK_PITCH * span

# TRUNKS
# A net that stays in one channel is joined by its track alone. Every other net, and every port,
# gets a Metal4 trunk right of the rows, ports outermost. The two trunks of a pair are neighbours
# with a VSS shield trunk on either side.
track_count = {}
for _, _, key in tracks:
    track_count[key] = track_count.get(key, 0) + 1
inner = [net for net in track_count if track_count[net] > 1 and net not in PORT_NAMES and "#" not in net]
bank = ["shield"]
for pair in PAIRS:
    if pair[0] in inner:
        bank += [*pair, "shield"]
bank += sorted((net for net in inner if net not in partner), key=track_order)
for net in PORT_NAMES:
    if net in bank:
        continue
    if net in partner:
        bank += [] if bank[-1] == "shield" else ["shield"]
        bank += [net, partner[net], "shield"]
    else:
        bank.append(net)

trunk_x, shield_x = {}, []
x = right
for number, entry in enumerate(bank):
    if number:
        x += TRUNK_PITCH * (SHIELD_GAP if "shield" in (entry, bank[number - 1]) else 1)
    if entry == "shield":
        shield_x.append(x)
    else:
        trunk_x[entry] = x
bank_end = x
vss_end = max([trunk_x["VSS"]] + shield_x)

# ROUTING
for index, placed in enumerate(row_pins):
    for net, x, pin_y, direction, layer in placed:
        track_y = tracks[(index, direction, net)]
        # A pair's stubs all run on to the farther of its two tracks, so that both nets have
        # stubs of one length beside the same neighbours.
        reach = track_y
        if net in partner:
            reach = max(track_y, tracks[(index, direction, partner[net])], key=lambda t: abs(t - pin_y))
        if layer == "Metal1 pin":
            via_stack(x, pin_y, "Metal1", "Metal2", metal1_height=0.29)  # inside the cell's own pin
        elif layer == "Metal1":
            via_stack(x, pin_y, "Metal1", "Metal2")
        else:
            via_stack(x, pin_y, "Metal2", layer)
        wire("Metal2", x, pin_y, x, reach)
        via_stack(x, track_y, "Metal2", "Metal3")

# The two tracks of a pair end together at the farther trunk, and shields cover every pair track.
for (index, direction, key), track_y in tracks.items():
    net = net_of(key)
    side = [p for p in row_pins[index] if p[3] == direction]
    if net == "VSS":
        xs = [p[1] for p in side if p[0] == "VSS" or p[0] in partner]
        end = vss_end
    else:
        xs = [p[1] for p in side if p[0] in (net, partner.get(net))]
        end = max(trunk_x.get(net, 0.0), trunk_x.get(partner.get(net), 0.0))
    wire("Metal3", min(xs), track_y, max(end, max(xs)), track_y)
    if net in trunk_x:
        via_stack(trunk_x[net], track_y, "Metal3", "Metal4")

# PORTS
# Each port leaves its trunk on Metal3 above the rows and ends at the right edge on a Metal4 stub.
edge = bank_end + 3.0
port_base = max(tracks.values()) + 2.0
port_y = {net: port_base + PORT_PITCH * number for number, net in enumerate(PORT_NAMES)}
span = {}
for net, x in trunk_x.items():
    group = (net, partner.get(net))
    heights = [track_y for (_, _, key), track_y in tracks.items() if net_of(key) in group]
    heights += [port_y[other] for other in group if other in port_y]
    span[net] = (min(heights) - 0.3, max(heights) + 0.3)
    if net in port_y:
        wire("Metal3", x, port_y[net], edge - 0.5, port_y[net])
        via_stack(x, port_y[net], "Metal3", "Metal4")
        via_stack(edge - 0.5, port_y[net], "Metal3", "Metal4")
        box("Metal4", edge - 2.0, port_y[net] - 0.3, edge, port_y[net] + 0.3)
        box("Metal4.pin", edge - 2.0, port_y[net] - 0.3, edge, port_y[net] + 0.3)
        top.shapes(layer_index["Metal4.pin"]).insert(db.DText(net, db.DTrans(db.DVector(edge - 1.0, port_y[net]))))
    wire("Metal4", x, span[net][0], x, span[net][1])

# SHIELDS
# A shield trunk spans both its neighbours and is fed from every VSS track that crosses it.
shields = iter(shield_x)
for number, entry in enumerate(bank):
    if entry != "shield":
        continue
    x = next(shields)
    neighbours = [span[net] for net in bank[max(number - 1, 0):number + 2] if net in span]
    low, high = min(s[0] for s in neighbours), max(s[1] for s in neighbours)
    wire("Metal4", x, low, x, high)
    feeds = [track_y for (_, _, key), track_y in tracks.items() if net_of(key) == "VSS" and low < track_y < high]
    if not feeds:
        raise SystemExit(f"the shield at x = {x:.2f} crosses no VSS track")
    for track_y in feeds:
        via_stack(x, track_y, "Metal3", "Metal4")

# the outline's lower left corner goes to the origin
corner = db.DPoint(snap(top.dbbox().left), snap(top.dbbox().bottom))
top.transform(db.DTrans(-corner.x, -corner.y))

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
outline = top.dbbox()
print(f"comparator outline {outline}")
for net in PORT_NAMES:
    print(f"  {net} ({edge - corner.x:.2f}, {port_y[net] - corner.y:.2f})")
