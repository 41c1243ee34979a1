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
# run gets its own folder (the faults build copies side by side).
tempfile.tempdir = tempfile.mkdtemp(prefix="clockgen-pcells-")
atexit.register(shutil.rmtree, tempfile.tempdir, True)
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

OUTPUT = os.path.join(ROOT, "build/gds/clockgen.gds")

# LAYERS
LAYERS = {
    "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Metal4.pin": (50, 2), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
CUT_SIZE = 0.19
PAD = 0.29

TRACK_PITCH = 0.8
RISER_STEP = 0.4
PORT_PITCH = 2.0
WIRE = 0.2
TRACK_WIRE = 0.3  # as wide as a via pad, so pads close together leave no notch
SUPPLY_WIRE = 1.0
PORT_WIRE = 0.5
GRID = 0.005
TAP_SPACING = 10.0  # latch-up rules want a tie within 20 um of every active
DEVICE_GAP = 1.2
CHANNEL_MARGIN = 1.0
SUPPLIES = ("VDD", "VSS")

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("clockgen")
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
            square(METALS[level], x, y, PAD if level == first else 0.4)
        square(CUTS[level], x, y, CUT_SIZE if level < 4 else 0.42)
        square(METALS[level + 1], x, y, PAD if level + 1 == last else 0.4)


def wire(layer, x1, y1, x2, y2, width=WIRE):
    half = width / 2
    if abs(y1 - y2) < 1e-9:
        box(layer, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
    else:
        box(layer, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)


def place(cell, x, y, parent=None):
    (parent or target).insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(snap(x), snap(y)))))


def shapes_of(cell, layer):
    found = []
    iterator = cell.begin_shapes_rec(layout.layer(*layer))
    while not iterator.at_end():
        if not iterator.shape().is_text():
            found.append(iterator.shape().dbbox().transformed(iterator.dtrans()))
        iterator.next()
    return found


# NETLIST
# Devices are read from the schematic, so names, nets and sizes are exactly those that LVS compares.
# The four delay elements are flattened with their own rlen and cw.
def read_subcircuits(path):
    text = open(os.path.join(ROOT, path)).read().replace("\n+", " ")
    circuits = {}
    for match in re.finditer(r"^\.subckt (\S+) (.*?)$(.*?)^\.ends", text, re.M | re.S):
        header = match.group(2).split()
        devices = {}
        for line in match.group(3).splitlines():
            line = line.split("$")[0].strip()
            if not line.startswith("X"):
                continue
            words = line.split()
            plain = [word for word in words if "=" not in word]
            devices[plain[0]] = {"nets": plain[1:-1], "model": plain[-1],
                                 "params": dict(word.split("=") for word in words if "=" in word)}
        circuits[match.group(1)] = ([word for word in header if "=" not in word],
                                    dict(word.split("=") for word in header if "=" in word), devices)
    return circuits


def microns(value):
    return float(value.rstrip("u"))


circuits = read_subcircuits("spice/clockgen.spice")
PORTS = circuits["clockgen"][0]
devices = circuits["clockgen"][2]
delay_ports, delay_defaults, delay_devices = circuits["clockgen_delay"]
for instance in [name for name, device in devices.items() if device["model"] == "clockgen_delay"]:
    outer = devices.pop(instance)
    values = dict(delay_defaults, **outer["params"])
    nets = dict(zip(delay_ports, outer["nets"]))
    for name, device in delay_devices.items():
        devices[instance + "." + name] = {
            "nets": [nets.get(net, instance + "." + net) for net in device["nets"]],
            "model": device["model"],
            "params": {key: values.get(value.strip("{}"), value) for key, value in device["params"].items()}}

KIT_PORTS = {}
for line in open(os.path.join(PDK, "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")):
    if line.lower().startswith(".subckt"):
        KIT_PORTS[line.split()[1]] = line.split()[2:]

# DEVICES
# A pin is (net, x, y, direction, layer): a Metal2 stub runs from (x, y) up or down to the net's track.
pins = []


def mos(name, x, y, side):
    """One PCell of a MOS with every pin stubbing to one side, its gates joined by a poly bar there.

    The gate contact sits on the bar left of the device, clear of the source and drain stubs.
    """
    device = devices[name]
    drain, gate, source, _ = device["nets"]
    kind = "pmos" if device["model"].endswith("pmos") else "nmos"
    cell = layout.create_cell(kind, "SG13_dev", {
        "w": microns(device["params"]["w"]) * 1e-6, "l": microns(device["params"]["l"]) * 1e-6,
        "ng": int(device["params"].get("ng", 1))})
    x += 0.8
    place(cell, x, y)
    strips = sorted({(round(b.center().x, 3), b.bottom, b.top) for b in shapes_of(cell, LAYERS["Metal1"])})
    for index, (strip_x, bottom, strip_top) in enumerate(strips):
        pin_y = y + (strip_top - 0.215 if side == "up" else bottom + 0.215)
        pins.append((source if index % 2 == 0 else drain, snap(x + strip_x), pin_y, side, "Metal1"))
    polys = shapes_of(cell, LAYERS["GatPoly"])
    gates = sorted({(b.left, b.right) for b in polys})
    sign = 1 if side == "up" else -1
    bar = y + (max(b.top for b in polys) if side == "up" else min(b.bottom for b in polys))
    contact = x + strips[0][0] - 0.6
    box("GatPoly", contact - 0.15, bar, x + max(gates[-1][1], (gates[-1][0] + gates[-1][1]) / 2 + 0.15), bar + sign * 0.37)
    for centre in [contact] + [x + (left + right) / 2 for left, right in gates]:
        square("Cont", centre, bar + sign * 0.22, 0.16)
    box("Metal1", contact - 0.13, bar + sign * 0.09, x + (gates[-1][0] + gates[-1][1]) / 2 + 0.13, bar + sign * 0.35)
    pins.append((gate, snap(contact), bar + sign * 0.22, side, "Metal1"))
    return 0.8 + cell.dbbox().right


def tap(kind, x, y, side):
    if kind == "ptap1":
        cell = layout.create_cell("ptap1", "SG13_dev", {})
    else:
        cell = layout.create_cell("ntap1", "SG13_dev", {"w": 1e-6, "l": 1e-6})  # 1 um for NBL.a
    place(cell, x, y)
    metal = shapes_of(cell, LAYERS["Metal1"])[0]
    pins.append(("VDD" if kind == "ntap1" else "VSS", x + metal.center().x, y + metal.center().y, side, "Metal1"))
    return cell.dbbox().right


def resistor(name, x, y, node_down, hold_down):
    """A straight rppd, its RC node at the end that faces its own delay element's devices.

    Where the driver of HOLD sits on the same side, the far end steps aside on Metal2 and its stub
    runs back past the body.
    """
    node, hold, _ = devices[name]["nets"]
    length = microns(devices[name]["params"]["l"])
    cell = layout.create_cell("rppd", "SG13_dev", {
        "w": microns(devices[name]["params"]["w"]) * 1e-6, "l": length * 1e-6, "b": 0})
    place(cell, x + 0.2, y + 0.61)
    ends = {"down": y + 0.33, "up": y + length + 0.89}
    near, far = ("down", "up") if node_down else ("up", "down")
    pins.append((node, x + 0.45, ends[near], near, "Metal1 pin"))
    if node_down != hold_down:
        pins.append((hold, x + 0.45, ends[far], far, "Metal1 pin"))
    else:
        via_stack(x + 0.45, ends[far], "Metal1", "Metal2", metal1_height=0.29)
        wire("Metal2", x + 0.45, ends[far], x + 1.35, ends[far])
        pins.append((hold, x + 1.35, ends[far], near, "Metal2"))
    return 0.9


def cap(name, x, y, down):
    """A cap_cmim with a Metal5 tab for its bottom plate and a TopMetal1 tab down to Metal5 for its top."""
    plate_top, plate_bottom = devices[name]["nets"]
    size = microns(devices[name]["params"]["w"])
    cell = layout.create_cell("cmim", "SG13_dev", {"w": size * 1e-6, "l": microns(devices[name]["params"]["l"]) * 1e-6})
    x0, y0 = x + 0.6, y + 0.6
    place(cell, x0, y0)

    def edge(offset):
        return y0 - offset if down else y0 + size + offset

    direction = "down" if down else "up"
    box("Metal5", x0, edge(0.5), x0 + 1.0, edge(1.6))
    pins.append((plate_bottom, x0 + 0.5, edge(1.25), direction, "Metal5"))
    box("TopMetal1", x0 + size - 2.2, edge(-0.5), x0 + size - 0.56, edge(2.6))
    box("Metal5", x0 + size - 1.69, edge(0.9), x0 + size - 1.07, edge(2.6))
    square("TopVia1", x0 + size - 1.38, edge(1.21), 0.42)
    pins.append((plate_top, x0 + size - 1.38, edge(2.2), direction, "Metal5"))
    return size + 1.2


# STANDARD CELLS
# Pins that share their x with another pin of the same cell leave downwards, and the a21oi's A2 via
# moves right to keep clear of A1's.
cell_library = db.Layout()
cell_library.read(os.path.join(PDK, "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"))
PIN_BOXES = {}
PIN_DOWN = {("sg13g2_nor2_1", "B"), ("sg13g2_a21oi_1", "B1"), ("sg13g2_o21ai_1", "Y")}
PIN_X = {("sg13g2_a21oi_1", "A2"): 2.0}


def standard_cell(name, x, y):
    model = devices[name]["model"]
    cell = layout.cell(model)
    if cell is None:
        cell = layout.create_cell(model)
        cell.copy_tree(cell_library.cell(model))
        source = cell_library.cell(model)
        boxes = [s.dbbox() for s in source.shapes(cell_library.layer(8, 2)).each() if not s.is_text()]
        PIN_BOXES[model] = {}
        for text in source.shapes(cell_library.layer(8, 25)).each():
            point = text.dtext.trans.disp
            for pin_box in boxes:
                if pin_box.contains(db.DPoint(point.x, point.y)):
                    PIN_BOXES[model][text.text_string] = pin_box
    place(cell, x, y)
    for port, net in zip(KIT_PORTS[model], devices[name]["nets"]):
        if port in SUPPLIES:
            continue
        pin_box = PIN_BOXES[model][port]
        direction = "down" if (model, port) in PIN_DOWN else "up"
        pins.append((net, x + PIN_X.get((model, port), pin_box.center().x), y + pin_box.center().y,
                     direction, "Metal1 pin"))
    return PIN_BOXES[model]["VDD"].right


# ROWS
# Rows from the bottom up: phase 2's logic and the devices of the delay elements that it reads, the
# shared clock logic, then phase 1 mirrored about it. Every row ends at the right, so the phase
# drivers face the core. A MOS row starts with its tap and repeats it for the latch-up rules. The two
# MOS rows of each half face each other, and every pin of their delay elements leaves into the channel
# between them, which keeps the sense nodes short. The matched resistors and capacitors stand in a
# column left of the rows.
def phase_row(phase, gap):
    return [f"XGR{phase}", f"XLR{phase}", f"XGAP{gap}.XIY", f"XLATE{phase}.XIY", f"XSEL{phase}", f"XSELB{phase}",
            f"XPL{phase}", f"XPLB{phase}", f"XPH{phase}E", f"XPH{phase}EB", f"XPH{phase}", f"XPH{phase}B"]


def pmos_row(phase, gap, side):
    return [f"ntap1 {side}", f"XGAP{gap}.XSP", f"XGAP{gap}.XIP", f"XLATE{phase}.XSP", f"XLATE{phase}.XIP"]


def nmos_row(phase, gap, side):
    return [f"ptap1 {side}", f"XGAP{gap}.XSN", f"XGAP{gap}.XCLR", f"XGAP{gap}.XIN",
            f"XLATE{phase}.XSN", f"XLATE{phase}.XCLR", f"XLATE{phase}.XIN"]


# Each gap element senses on the side of the phase that it releases, next to the logic that reads
# it, and its resistor carries the timed edge across from the other phase's driver.
LOWER = ("XGAP1", "XLATE2")
ROWS = [
    phase_row(2, 1), pmos_row(2, 1, "up"), nmos_row(2, 1, "down"),
    ["XPDN", "XCG", "XC1B", "XARM", "XARMN", "XCK2", "XC2B", "XSELC", "XPHC"],
    nmos_row(1, 2, "up"), pmos_row(1, 2, "down"), phase_row(1, 2),
]
PASSIVES = [("XLATE1.XC", "XLATE2.XC"), "XLATE1.XR", "XLATE2.XR", "XGAP1.XR", "XGAP2.XR", ("XGAP2.XC", "XGAP1.XC")]


def draw_row(name, entries):
    """Draws one row into a cell of its own, from x = 0, and returns the cell and its pins."""
    global target
    target = layout.create_cell(f"clockgen_{name}")
    del pins[:]
    x = 0.0
    tap_kind, _, side = entries[0].partition(" ") if "tap1" in str(entries[0]) else (None, "", "")
    last_tap = 0.0
    # In the passive column the upper elements' devices hang from the top and the lower ones' stand
    # on the bottom, so each RC node leaves towards its own sense devices on a stub of the same length.
    height = max([microns(devices[entry]["params"]["l"]) + 1.22 for entry in entries
                  if devices.get(entry, {}).get("model") == "rppd"], default=0.0)
    for entry in entries:
        if isinstance(entry, tuple):
            upper, lower = entry
            size = microns(devices[upper]["params"]["w"])
            cap(upper, x, height - size - 1.2, False)
            x += cap(lower, x, 0.0, True) + DEVICE_GAP
            continue
        model = devices.get(entry, {}).get("model", "")
        lower = entry.split(".")[0] in LOWER
        if entry == entries[0] and tap_kind:
            x += tap(tap_kind, x, 0.0, side) + DEVICE_GAP
        elif model.startswith("sg13g2_"):
            x += standard_cell(entry, x, 0.0)
        elif model == "rppd":
            length = microns(devices[entry]["params"]["l"]) + 1.22
            hold_down = entry.split(".")[0].endswith("2")  # XGR2 and XLR2 sit in phase 2's row
            x += resistor(entry, x, 0.0 if lower else height - length, lower, hold_down) + DEVICE_GAP
        else:
            if x - last_tap > TAP_SPACING:
                last_tap = x
                x += tap(tap_kind, x, 0.0, side) + DEVICE_GAP
            x += mos(entry, x, 0.0, side) + DEVICE_GAP
    if tap_kind:
        x += tap(tap_kind, x, 0.0, side)
    if tap_kind == "ntap1":
        # margins keep each tap's buried layer inside the one the DRC deck generates under a wide well
        drawn = target.dbbox()
        box("NWell", -1.4, min(drawn.bottom - 0.6, -1.4), x + 1.4, max(drawn.top + 0.6, 2.5))
    if devices.get(entries[0], {}).get("model", "").startswith("sg13g2_"):
        # rails run on past the last cell, where they are fed
        box("Metal1", x, -0.22, x + 1.5, 0.22)
        box("Metal1", x, 3.56, x + 1.5, 4.0)
        pins.append(("VSS", x + 1.2, 0.0, "down", "Metal1"))
        pins.append(("VDD", x + 1.2, 3.78, "up", "Metal1"))
    cell, placed = target, list(pins)
    target = top
    return cell, placed


def track_order(net):
    return (net in SUPPLIES, net)


# PLACEMENT AND ROUTING
# Each channel holds one Metal3 track for every net of the row below that stubs up, then one for every
# net of the row above that stubs down, so stubs from the two rows never share a height. A net with
# tracks in more than one place joins them with a Metal4 riser near its pins, which may cross rows.
rows = [draw_row(f"row{number}", entries) for number, entries in enumerate(ROWS)]
column, column_pins = draw_row("passives", PASSIVES)
column_x = snap(-column.dbbox().left)
right = snap(column_x + column.dbbox().right + 2.0 + max(cell.dbbox().width() for cell, _ in rows))

tracks = {}
stubs = []  # (track, x, y, layer)
last_port = -PORT_PITCH
port_track = {}
y = 0.0


def add_track(key, y):
    """Places a track at y or above; each port keeps its first track, at least PORT_PITCH from the others."""
    global last_port
    net = key[2]
    if net in PORTS and net not in port_track:
        y = max(y, last_port + PORT_PITCH)
        last_port = port_track[net] = y
    tracks[key] = y
    return y + TRACK_PITCH


for index, (cell, placed) in enumerate(rows):
    up = sorted({p[0] for p in placed if p[3] == "up"}, key=track_order)
    down = sorted({p[0] for p in placed if p[3] == "down"}, key=track_order, reverse=True)
    y += CHANNEL_MARGIN
    for net in down:
        y = add_track((index, "down", net), y)
    y += CHANNEL_MARGIN - TRACK_PITCH
    outline = cell.dbbox()
    dx, dy = snap(right - outline.right), snap(y - outline.bottom)
    place(cell, dx, dy)
    stubs += [((index, direction, net), x + dx, pin_y + dy, layer) for net, x, pin_y, direction, layer in placed]
    y = dy + outline.top + CHANNEL_MARGIN
    for net in up:
        y = add_track((index, "up", net), y)
    y -= TRACK_PITCH
stack_top = y


# passive column
# Every pin of the column stubs to the nearest track of its net. The column's height is chosen so that
# no track runs into a capacitor's via stack and no two stubs at one x overlap.
def column_stubs(x0, y0):
    chosen = []
    for net, x, pin_y, _, layer in column_pins:
        key = min((key for key in tracks if key[2] == net), key=lambda key: abs(tracks[key] - pin_y - y0))
        chosen.append((key, snap(x + x0), snap(pin_y + y0), layer))
    reach = {}
    for key, x, _, _ in stubs + chosen:
        low, high = reach.get(key, (x, x))
        reach[key] = (min(low, x), max(high, x))
    for key, x, pin_y, layer in chosen:
        if 0.01 < abs(tracks[key] - pin_y) < 0.6:  # the two via stacks would crowd each other
            return None
        if layer == "Metal5" and any(key2[2] != key[2] and abs(tracks[key2] - pin_y) < 0.8
                                     and low - 0.6 < x < high + 0.6 for key2, (low, high) in reach.items()):
            return None
    for first in chosen:
        for second in chosen:
            if first is not second and first[0][2] != second[0][2] and abs(first[1] - second[1]) < 0.6:
                span1 = sorted((first[2], tracks[first[0]]))
                span2 = sorted((second[2], tracks[second[0]]))
                if span1[0] < span2[1] + 0.6 and span2[0] < span1[1] + 0.6:
                    return None
    return chosen


outline = column.dbbox()
best = None
for step in range(int(stack_top / 0.5) + 1):
    column_y = snap(step * 0.5 - outline.bottom - outline.height() / 2)
    chosen = column_stubs(column_x, column_y)
    if chosen:
        cost = sum(abs(tracks[key] - pin_y) for key, _, pin_y, _ in chosen)
        if best is None or cost < best[0]:
            best = (cost, column_y, chosen)
if best is None:
    raise SystemExit("no height for the passive column")
place(column, column_x, best[1])
stubs += best[2]

# stubs
obstacles = []  # Metal4 already drawn, as (x, bottom, top, width)
for key, x, pin_y, layer in stubs:
    track_y = tracks[key]
    if layer == "Metal1 pin":
        via_stack(x, pin_y, "Metal1", "Metal2", metal1_height=0.29)  # inside the cell's own pin
    elif layer == "Metal1":
        via_stack(x, pin_y, "Metal1", "Metal2")
    elif layer == "Metal5":
        via_stack(x, pin_y, "Metal2", layer)
        obstacles.append((x, pin_y, pin_y, 0.4))
    wire("Metal2", x, pin_y, x, track_y)
    via_stack(x, track_y, "Metal2", "Metal3")

# risers, the longest placed first
reach = {}
for key, x, _, _ in stubs:
    low, high = reach.get(key, (x, x))
    reach[key] = (min(low, x), max(high, x))
spans = {}
for key, track_y in tracks.items():
    spans.setdefault(key[2], []).append((track_y, *reach[key]))
risers = {}
for net in sorted((net for net in spans if len(spans[net]) > 1),
                  key=lambda net: min(t[0] for t in spans[net]) - max(t[0] for t in spans[net])):
    bottom, upper = min(t[0] for t in spans[net]), max(t[0] for t in spans[net])
    width = SUPPLY_WIRE if net in SUPPLIES else WIRE
    xs = sorted(x for _, low, high in spans[net] for x in (low, high))
    start = snap(xs[len(xs) // 2])
    for step in range(400):
        x = snap(start + RISER_STEP * ((step + 1) // 2) * (1 if step % 2 else -1))
        if all(abs(x - ox) >= (max(width, 0.4) + max(ow, 0.4)) / 2 + 0.21
               or upper + 0.5 < low or bottom - 0.5 > high for ox, low, high, ow in obstacles):
            break
    else:
        raise SystemExit(f"no room for the riser of {net}")
    risers[net] = x
    obstacles.append((x, bottom, upper, width))
    wire("Metal4", x, bottom - 0.15, x, upper + 0.15, width)

# tracks
edge = snap(max([right] + list(risers.values())) + 3.0)
for key, track_y in tracks.items():
    net = key[2]
    xs = list(reach[key])
    if net in risers:
        xs.append(risers[net])
        via_stack(risers[net], track_y, "Metal3", "Metal4")
    if port_track.get(net) == track_y:
        xs.append(edge - 1.0)
    wire("Metal3", min(xs), track_y, max(max(xs), min(xs) + 0.5), track_y, TRACK_WIRE)

# PORTS
# Each port's first track runs on to a Metal4 stub at the right edge.
for net, py in port_track.items():
    width = SUPPLY_WIRE if net in SUPPLIES else PORT_WIRE
    via_stack(edge - 1.0, py, "Metal3", "Metal4")
    box("Metal4", edge - 1.5, py - width / 2, edge, py + width / 2)
    pin = layer_index["Metal4.pin"]
    top.shapes(pin).insert(db.DBox(edge - 0.5, py - width / 2, edge, py + width / 2))
    top.shapes(pin).insert(db.DText(net, db.DTrans(db.DVector(edge - 0.25, py))))

# outline from the origin
shift = -top.dbbox().bottom
top.transform(db.DTrans(db.DVector(0, shift)))
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
outline = top.dbbox()
print(f"clockgen: {outline.width():.2f} x {outline.height():.2f} um, outline {outline}")
for net in PORTS:
    print(f"  {net} {edge:.3f} {port_track[net] + shift:.3f}")
