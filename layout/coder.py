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
tempfile.tempdir = tempfile.mkdtemp(prefix="coder-pcells-")
atexit.register(shutil.rmtree, tempfile.tempdir, True)
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

OUTPUT = os.path.join(ROOT, "build/gds/dm_coder.gds")
BLOCKS = {name: os.path.join(ROOT, f"build/gds/{name}.gds") for name in ("integrator", "comparator", "clockgen")}
LOGIC_GDS = os.path.join(ROOT, "build/flow/results/ihp-sg13g2/dm_ctrl/base/6_final.gds")
KIT_GDS = os.path.join(PDK, "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
KIT_SPICE = os.path.join(PDK, "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")

# LAYERS
LAYERS = {
    "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Metal4.pin": (50, 2), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0), "TopMetal2.pin": (134, 2),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
CUT_SIZE = [0.19, 0.19, 0.19, 0.19, 0.42, 0.9]
PAD_BELOW = [0.3, 0.3, 0.3, 0.3, 0.62, 1.9]
PAD_ABOVE = [0.4, 0.4, 0.4, 0.4, 1.64, 2.0]

GRID = 0.005
WIRE = 0.3
ROW_WIRE = 0.2         # Metal2 stubs of the kit cells, whose pins are 0.5 um apart
TRACK = 0.5
TRACK_PITCH = 2.0
SUPPLY_TRACK = 3.0
LEVEL_PITCH = 1.0      # Metal3 levels above and below the cell row
STUB_REACH = 1.5       # a block's Metal4 port stub is carried this far out before it drops to Metal3
BLOCK_GAP = 10.0
CHANNEL_GAP = 8.0
RING = 5.0
RING_GAP = 3.0
MARGIN = 12.0          # between the inner ring and the blocks

layout = db.Layout()
layout.dbu = 0.001
layer_index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


# NETLIST
def subcircuits(path):
    text = open(path).read().replace("\n+", " ")
    found = {}
    for match in re.finditer(r"^\.subckt (\S+)([^\n]*)\n(.*?)^\.ends", text, re.M | re.S | re.I):
        ports = [word for word in match.group(2).split() if "=" not in word]
        instances = {}
        for line in match.group(3).splitlines():
            words = line.split("$")[0].split()
            if words and words[0][0] in "Xx":
                plain = [word for word in words if "=" not in word]
                params = dict(word.split("=") for word in words if "=" in word)
                instances[plain[0]] = {"nets": plain[1:-1], "model": plain[-1], "params": params}
        found[match.group(1)] = (ports, instances)
    return found


circuits = subcircuits(os.path.join(ROOT, "spice/dm_coder.spice"))
for block in BLOCKS:
    circuits.update(subcircuits(os.path.join(ROOT, f"spice/{block}.spice")))
circuits.update(subcircuits(os.path.join(ROOT, "spice/dm_logic.spice")))
PINS, coder = circuits["dm_coder"]
analog = circuits["dm_analog"][1]
power_ports, power_devices = circuits["dm_powerdown"]
logic_ports, logic_devices = circuits["dm_logic"]
kit_ports = {line.split()[1]: line.split()[2:] for line in open(KIT_SPICE) if line.lower().startswith(".subckt")}


def block_nets(instance):
    device = analog[instance]
    return dict(zip(circuits[device["model"]][0], device["nets"]))


power_nets = dict(zip(power_ports, analog["XPWR"]["nets"]))
logic_nets = dict(zip(logic_ports, coder["XLOG"]["nets"]))
# the routed logic's pins and their nets, as flow/gates_spice.py names them
LOGIC_PINS = {"clk": "CLK", "rst_n": "RST_N", "pd": "PD", "cmp": "CMP", "ph2": "PH2", "test_en": "TEST_EN",
              "test_bit": "TEST_BIT", "bit_out": "bit_a", "sel_m2": "sel_m2_a", "int_rst": "int_rst_a",
              "ovl": "ovl_a"}


def logic_net(net):
    return logic_nets.get(net, net)


# DRAWING
def snap(value):
    return round(value / GRID) * GRID


def box(layer, x1, y1, x2, y2):
    x1, y1, x2, y2 = (snap(value) for value in (x1, y1, x2, y2))
    top.shapes(layer_index[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, size):
    x, y = snap(x), snap(y)
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via_stack(x, y, lower, upper):
    first, last = METALS.index(lower), METALS.index(upper)
    for level in range(first, last):
        square(METALS[level], x, y, PAD_BELOW[level] if level == first else max(PAD_BELOW[level], PAD_ABOVE[level - 1]))
        square(CUTS[level], x, y, CUT_SIZE[level])
    square(upper, x, y, PAD_ABOVE[last - 1])


def wire(layer, x1, y1, x2, y2, width=WIRE):
    half = width / 2
    if abs(y1 - y2) < 1e-9:
        box(layer, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
    else:
        box(layer, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)


def label(layer, x1, y1, x2, y2, text):
    pin = layer_index[layer + ".pin"]
    top.shapes(pin).insert(db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))
    top.shapes(pin).insert(db.DText(text, db.DTrans(db.DVector(snap((x1 + x2) / 2), snap((y1 + y2) / 2)))))


def labels(cell, pin_layer, text_layer=None):
    """A block's ports as {name: pin box}, from the texts that sit on its pin shapes."""
    pin_index = cell.layout().find_layer(*pin_layer)
    text_index = cell.layout().find_layer(*(text_layer or pin_layer))
    if pin_index is None or text_index is None:
        return {}
    boxes = [shape.dbbox() for shape in cell.shapes(pin_index).each() if not shape.is_text()]
    found = {}
    for text in cell.shapes(text_index).each():
        if text.is_text():
            point = text.dtext.trans.disp
            inside = [pin for pin in boxes if pin.contains(db.DPoint(point.x, point.y))]
            found[text.text_string] = inside[0] if inside else db.DBox(point.x, point.y, point.x, point.y)
    return found


# BLOCKS
options = db.LoadLayoutOptions()
options.cell_conflict_resolution = db.LoadLayoutOptions.CellConflictResolution.RenameCell
for name, path in list(BLOCKS.items()) + [("dm_ctrl", LOGIC_GDS)]:
    if not os.path.exists(path):
        sys.exit(f"{path} is missing; build the block first")
    layout.read(path, options)
cells = {name: layout.cell(name) for name in list(BLOCKS) + ["dm_ctrl"]}
top = layout.create_cell("dm_coder")

kit = db.Layout()
kit.read(KIT_GDS)


def kit_cell(model):
    cell = layout.cell(model)
    if cell is None:
        cell = layout.create_cell(model)
        cell.copy_tree(kit.cell(model))
    return cell


def place(cell, x, y, mirror=None):
    trans = db.DTrans(mirror or db.DTrans.R0, db.DVector(snap(x), snap(y)))
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    return trans


# FLOORPLAN
# One column of the logic, the clock generator and the comparator, right edges at x = 0 and ports
# facing the integrator across a channel of Metal4 tracks. The comparator is flipped upside down so
# that its ports meet the clock generator's, which shortens the phase lines. The logic is mirrored
# so that eight of its pins face the channel, and the kit cells sit in a row under it.
ROW_X = -45.0
ROW_Y = RING * 2 + RING_GAP + MARGIN + 12 * LEVEL_PITCH
LOGIC_Y = ROW_Y + 4.0 + 6 * LEVEL_PITCH
outline = {name: cell.dbbox() for name, cell in cells.items()}
clockgen_y = LOGIC_Y + outline["dm_ctrl"].top + BLOCK_GAP - outline["clockgen"].bottom
junction = clockgen_y + outline["clockgen"].top + BLOCK_GAP / 2
comparator_y = junction + BLOCK_GAP / 2 + outline["comparator"].top
placement = {"clockgen": (-outline["clockgen"].right, clockgen_y, None),
             "comparator": (-outline["comparator"].right, comparator_y, db.DTrans.M0)}

block_ports = {}                       # (net, x, y, height) at each port's stub end
for block, instance in (("clockgen", "XCLK"), ("comparator", "XCMP")):
    trans = place(cells[block], *placement[block])
    nets = block_nets(instance)
    for port, pin in labels(cells[block], LAYERS["Metal4.pin"]).items():
        pin = pin.transformed(trans)
        block_ports.setdefault(block, []).append((nets[port], pin.right, pin.center().y, pin.height()))
logic_trans = place(cells["dm_ctrl"], 0.0, LOGIC_Y, db.DTrans.M90)
logic_pins = {name: pin.transformed(logic_trans) for name, pin in
              {**labels(cells["dm_ctrl"], (30, 2), (30, 25)), **labels(cells["dm_ctrl"], (10, 2), (10, 25))}.items()}


# CHANNEL TRACKS
# Digital lines next to the column, analog lines next to the integrator, and the phases between
# the two supplies, so that no phase line runs beside a reference, a common mode or the comparator's
# inputs.
DIGITAL = ["TEST_BIT", "TEST_EN", "RST_N", "OVL", "BIT", "ovl_a", "bit_a", "int_rst_a", "sel_m2_a", "INT_RST",
           "SEL_M2", "PD", "PDB", "CMP"]
PHASES = ["CLK", "GCLK", "PHC", "PH2E", "PH2B", "PH2", "PH1E", "PH1B", "PH1"]
ANALOG = ["IBIAS_CMP", "IBIAS_OTA", "VCMI", "INP", "INN", "OUTP", "OUTN", "VCM", "VREFN", "VREFP"]
track_x = {}
x = STUB_REACH + 3.0
for group, supply in ((DIGITAL, "VDD"), (PHASES, "VSS"), (ANALOG, None)):
    for net in group:
        track_x[net] = x
        x += TRACK_PITCH
    if supply:
        x += SUPPLY_TRACK / 2
        track_x[supply] = x
        x += SUPPLY_TRACK / 2 + TRACK_PITCH
channel_right = x - TRACK_PITCH
taps = {net: [] for net in track_x}    # heights at which each track is met


def to_track(net, x, y, layer="Metal3"):
    wire(layer, x, y, track_x[net], y)
    square({"Metal3": "Via3", "Metal5": "Via4"}[layer], track_x[net], y, CUT_SIZE[2])
    square(layer, track_x[net], y, PAD_ABOVE[2])
    taps[net].append(y)


for ports in block_ports.values():
    for net, x, y, height in ports:
        if net not in track_x:
            continue                    # the clock generator's inner phases PH1EB and PH2EB
        wire("Metal4", x - 0.3, y, x + STUB_REACH, y, max(height, TRACK))
        via_stack(x + STUB_REACH - 0.3, y, "Metal3", "Metal4")
        to_track(net, x + STUB_REACH - 0.3, y)

# INTEGRATOR
int_origin_x = channel_right + CHANNEL_GAP - outline["integrator"].left
int_ports = labels(cells["integrator"], LAYERS["Metal4.pin"])
port_heights = [pin.center().y for pin in int_ports.values()]
int_origin_y = max(junction - (min(port_heights) + max(port_heights)) / 2, ROW_Y - outline["integrator"].bottom)
place(cells["integrator"], int_origin_x, int_origin_y)
int_nets = block_nets("XINT")
for port, pin in int_ports.items():
    x, y = int_origin_x + pin.center().x, int_origin_y + pin.center().y
    square("Via4", x, y, CUT_SIZE[3])
    to_track(int_nets[port], x, y, "Metal5")

# LOGIC PINS
# clk and ovl come out on the far side: each drops to Metal4 beyond the logic's edge and runs under
# it on Metal5, below the logic's own routing (which starts 22 um up).
logic_left = logic_trans * outline["dm_ctrl"]
for name, pin in logic_pins.items():
    net = logic_net(LOGIC_PINS[name])
    y = pin.center().y
    if name == "bit_out":
        wire("Metal2", pin.center().x, pin.top - 0.2, pin.center().x, pin.top + 1.5, 0.2)
        via_stack(pin.center().x, pin.top + 1.5, "Metal2", "Metal3")
        to_track(net, pin.center().x, pin.top + 1.5)
    elif pin.center().x > logic_left.center().x:
        to_track(net, pin.center().x, y)
    else:
        order = ["clk", "ovl"].index(name)
        jog_x = logic_left.left - 1.5 - 1.5 * order
        jog_y = LOGIC_Y + 9.0 + 2.0 * order
        wire("Metal3", pin.center().x, y, jog_x, y)
        via_stack(jog_x, y, "Metal3", "Metal4")
        wire("Metal4", jog_x, y, jog_x, jog_y)
        via_stack(jog_x, jog_y, "Metal4", "Metal5")
        to_track(net, jog_x, jog_y, "Metal5")

# CELL ROW
# The logic's output buffers and the power-down switches, under the logic. Every kit-cell pin drops
# on Metal2 to a Metal3 level of its own net below the row. The MOS drains and sources rise to levels
# above it instead, because three Metal2 lines do not fit side by side over one finger.
row_cells = [(logic_devices[name], logic_net) for name in ("XBB", "XBO", "XBS", "XBR")]
row_cells += [(power_devices["XPDI"], power_nets.get)]
row_pins = []                          # (net, x, y, "down" or "up")
x = ROW_X
for device, net_of in row_cells:
    cell = kit_cell(device["model"])
    place(cell, x, ROW_Y)
    pins = labels(kit.cell(device["model"]), (8, 2), (8, 25))
    for port, net in zip(kit_ports[device["model"]], device["nets"]):
        if port not in ("VDD", "VSS"):
            row_pins.append((net_of(net), x + pins[port].center().x, ROW_Y + pins[port].center().y, "down"))
    x += cell.dbbox().right + 1.0
rail_right = x + 1.0
box("Metal1", ROW_X, ROW_Y - 0.22, rail_right, ROW_Y + 0.22)
box("Metal1", ROW_X, ROW_Y + 3.56, rail_right, ROW_Y + 4.0)
box("NWell", ROW_X - 0.24, ROW_Y + 1.75, rail_right, ROW_Y + 4.17)
for net, rail_y in (("VSS", ROW_Y), ("VDD", ROW_Y + 3.78)):
    via_stack(rail_right - 0.4, rail_y, "Metal1", "Metal3")
    to_track(net, rail_right - 0.4, rail_y)

x = rail_right + 3.0
tie = layout.create_cell("ptap1", "SG13_dev", {})
place(tie, x, ROW_Y + 1.0)
row_pins.append(("VSS", x + 0.39, ROW_Y + 1.39, "up"))
x += 2.0
for name in ("XPDO", "XPDC"):
    device = power_devices[name]
    drain, gate, source, _ = (power_nets[net] for net in device["nets"])
    params = device["params"]
    cell = layout.create_cell("nmos", "SG13_dev", {"w": float(params["w"].rstrip("u")) * 1e-6,
                                                   "l": float(params["l"].rstrip("u")) * 1e-6, "ng": 1})
    y = ROW_Y + 1.0
    place(cell, x, y)
    strips = sorted({round(shape.dbbox().center().x, 3) for shape in cell.shapes(layer_index["Metal1"]).each()})
    poly = [shape.dbbox() for shape in cell.shapes(layer_index["GatPoly"]).each()][0]
    gate_x, bar = x + poly.center().x, y + poly.bottom
    box("GatPoly", gate_x - 0.15, bar - 0.37, gate_x + 0.15, bar)
    square("Cont", gate_x, bar - 0.22, 0.16)
    box("Metal1", gate_x - 0.13, bar - 0.42, gate_x + 0.13, bar - 0.06)
    top_y = y + cell.dbbox().top - 0.18 - 0.215
    row_pins += [(source, x + strips[0], top_y, "up"), (drain, x + strips[1], top_y, "up"),
                 (gate, gate_x, bar - 0.22, "down")]
    x += 3.0

levels = {}
for direction, start, step in (("down", ROW_Y - 1.5, -LEVEL_PITCH), ("up", ROW_Y + 5.5, LEVEL_PITCH)):
    nets = sorted({net for net, _, _, way in row_pins if way == direction}, key=lambda net: -track_x[net])
    for number, net in enumerate(nets):
        levels[(direction, net)] = start + step * number
for net, x, y, direction in row_pins:
    x, y = snap(x), snap(y)
    level = levels[(direction, net)]
    box("Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    box("Metal2", x - 0.1, y - 0.15, x + 0.1, y + 0.15)
    square("Via1", x, y, CUT_SIZE[0])
    wire("Metal2", x, y, x, level, ROW_WIRE)
    square("Metal2", x, level, PAD_ABOVE[0] - 0.1)
    square("Via2", x, level, CUT_SIZE[1])
for (direction, net), level in levels.items():
    left = min(x for pin_net, x, _, way in row_pins if pin_net == net and way == direction)
    to_track(net, left, level)

# OUTLINE AND RINGS
# VSS outside, VDD inside: TopMetal2 across, TopMetal1 up the sides.
blocks = top.dbbox()
inner = db.DBox(blocks.left - MARGIN, ROW_Y - 12 * LEVEL_PITCH - MARGIN / 2, blocks.right + MARGIN,
                blocks.top + MARGIN)
edge = {"VSS": inner.enlarged(2 * RING + RING_GAP, 2 * RING + RING_GAP), "VDD": inner.enlarged(RING, RING)}
for net, ring in edge.items():
    box("TopMetal2", ring.left, ring.bottom, ring.right, ring.bottom + RING)
    box("TopMetal2", ring.left, ring.top - RING, ring.right, ring.top)
    box("TopMetal1", ring.left, ring.bottom, ring.left + RING, ring.top)
    box("TopMetal1", ring.right - RING, ring.bottom, ring.right, ring.top)
    for corner_x in (ring.left + RING / 2, ring.right - RING / 2):
        for corner_y in (ring.bottom + RING / 2, ring.top - RING / 2):
            for dx in (-1.2, 1.2):
                for dy in (-1.2, 1.2):
                    square("TopVia2", corner_x + dx, corner_y + dy, CUT_SIZE[5])
    label("TopMetal2", ring.left + 2 * RING, ring.bottom, ring.left + 4 * RING, ring.bottom + RING, net)
bottom = edge["VSS"].bottom

# SUPPLIES
# The supply tracks meet the bottom side of their ring through a stack of vias. The logic's own
# rings are fed by TopMetal1 bars up from the macro's rings, clear of its straps.
for net in ("VDD", "VSS"):
    ring_y = edge[net].bottom + RING / 2
    taps[net].append(ring_y)
    via_stack(track_x[net], ring_y, "Metal4", "TopMetal2")
for net, bar_x, logic_ring_y in (("VDD", 22.0, 8.68), ("VSS", 52.0, 15.68)):
    x = logic_trans * db.DPoint(bar_x, 0)
    ring_y = edge[net].bottom + RING / 2
    box("TopMetal1", x.x - 1.5, ring_y - 1.5, x.x + 1.5, LOGIC_Y + logic_ring_y + 1.5)
    for y in (ring_y, LOGIC_Y + logic_ring_y):
        square("TopVia2", x.x, y, CUT_SIZE[5])

# TRACKS AND PINS
for net, x in track_x.items():
    width = SUPPLY_TRACK if net in ("VDD", "VSS") else TRACK
    wire("Metal4", x, min(taps[net]) - 0.3, x, max(taps[net]) + 0.3, width)
    if net in PINS and net not in ("VDD", "VSS"):
        box("Metal4", x - TRACK / 2, bottom, x + TRACK / 2, min(taps[net]))
        label("Metal4", x - TRACK / 2, bottom, x + TRACK / 2, bottom + 1.0, net)

missing = [net for net in PINS if net not in track_x]
if missing:
    sys.exit(f"pins {' '.join(missing)} have no track")
top.transform(db.DTrans(db.DVector(-edge["VSS"].left, -bottom)))
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print(f"dm_coder {edge['VSS'].width():.1f} x {edge['VSS'].height():.1f} um -> {OUTPUT}")
