import argparse
import json
import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402
from model import coder  # noqa: E402

BOLTZMANN = 1.380649e-23
FS = 1.024e6
VREF = 0.250                # VREFP - VREFN of benches/coder_refs.inc

# cap_cmim as the kit's model card gives it (capacitors_mod.lib, cornerCAP.lib). The card passes
# w and l in micrometres, so its CJ and CJSW are per um2 and per um. The cap corners scale the area
# term alone.
CMIM_AREA = 1.5e-3          # F/m2 at cap_typ
CMIM_PERIMETER = 40e-12     # F/m
CMIM_TC1 = 3.6e-6
CMIM_TC2 = 2e-9
CMIM_TNOM = 27.0
CMIM_CORNER = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}
UNIT_MISMATCH = 0.01        # relative sigma of one cap_cmim times sqrt(area in um2)

PARCELS = {
    "p1": [("p1tp", "p1bp"), ("p1tn", "p1bn")],
    "m2": [("m2tp", "m2bp"), ("m2tn", "m2bn")],
}
INTEGRATING = [("vgp", "outn"), ("vgn", "outp")]
SAMPLING = [("topp", "botp"), ("topn", "botn")]

# The OTA's devices whose mismatch sets its offset, one of each pair, and the other side's name
OFFSET_DEVICES = {"input": ("xminp", "xminn"), "sink": ("xmsp", "xmsn"), "load": ("xmlp", "xmln")}
MISMATCH_KEYS = ("delvto", "factuo", "dw", "dl")

# The preamplifier's noise is summed to about 500 times its pole, as in the comparator bench, because
# the induced gate noise of its long devices keeps rising above that and would dominate a wider sum.
COMPARATOR_BAND = (100.0, 100e6)    # Hz
FLICKER_FIT = (10.0, 100e3)         # Hz, where S(f) = K/f + W holds for the OTA

SUFFIXES = [("meg", 1e6), ("mil", 25.4e-6), ("t", 1e12), ("g", 1e9), ("k", 1e3),
            ("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15), ("a", 1e-18)]


class BenchError(Exception):
    pass


# NETLIST

def spice_number(text):
    """Value of a SPICE number such as 2.5u, 1.5e-15 or 100Meg."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text.strip())
    if not match:
        raise BenchError(f"not a number: {text!r}")
    value = float(match.group(1))
    suffix = match.group(2).lower()
    for name, scale in SUFFIXES:
        if suffix.startswith(name):
            return value * scale
    return value


def logical_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split(" $ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise BenchError("a continuation line opens the netlist")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_netlist(path):
    """Subcircuits of a SPICE netlist: name -> (ports, elements), all names in lower case.

    An element is (name, nodes, model, parameters). Only X and C elements are kept.
    """
    if not os.path.isfile(path):
        raise BenchError(f"no netlist {path}")
    with open(path) as handle:
        text = handle.read()
    subckts, current = {}, None
    for line in logical_lines(text.lower()):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise BenchError(f"{path}: .subckt {words[1]} inside {current}")
            if len(words) < 2:
                raise BenchError(f"{path}: .subckt without a name")
            current = words[1]
            ports = [word for word in words[2:] if "=" not in word]
            subckts[current] = (ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise BenchError(f"{path}: .ends outside a subcircuit")
            current = None
        elif current is not None and words[0][0] in "xc":
            subckts[current][1].append(element(path, words))
    if current is not None:
        raise BenchError(f"{path}: subcircuit {current} has no .ends")
    if not subckts:
        raise BenchError(f"{path}: no subcircuit")
    return subckts


def element(path, words):
    parameters = {}
    positional = []
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            parameters[key] = value
        else:
            positional.append(word)
    if words[0][0] == "c":
        if len(positional) < 3:
            raise BenchError(f"{path}: capacitor {words[0]} is incomplete")
        return words[0], positional[:2], "c", {"c": positional[2], **parameters}
    if len(positional) < 2:
        raise BenchError(f"{path}: instance {words[0]} is incomplete")
    return words[0], positional[:-1], positional[-1], parameters


def flatten(subckts, top):
    """Elements of top with every subcircuit of the netlist expanded, nets named from the top."""
    if top not in subckts:
        raise BenchError(f"no subcircuit {top} in the netlist")
    flat = []

    def expand(name, nets, prefix, depth):
        if depth > 20:
            raise BenchError(f"subcircuit {name} nests too deep")
        ports, elements = subckts[name]
        for element_name, nodes, model, parameters in elements:
            mapped = [nets.get(node, prefix + node) for node in nodes]
            if model in subckts:
                inner_ports = subckts[model][0]
                if len(inner_ports) != len(mapped):
                    raise BenchError(f"{element_name} gives {model} {len(mapped)} nodes, not {len(inner_ports)}")
                expand(model, dict(zip(inner_ports, mapped)), f"{prefix}{element_name}.", depth + 1)
            else:
                flat.append((prefix + element_name, mapped, model, parameters))

    expand(top, {port: port for port in subckts[top][0]}, "", 0)
    return flat


def cmim_capacitance(width, length, corner="typ", temp=CMIM_TNOM):
    """cap_cmim of width and length in metres, as the kit's model card computes it."""
    if corner not in CMIM_CORNER:
        raise BenchError(f"unknown cap corner {corner!r}")
    if width <= 0 or length <= 0:
        raise BenchError("a cap_cmim has no area")
    nominal = CMIM_AREA * CMIM_CORNER[corner] * width * length + CMIM_PERIMETER * 2 * (width + length)
    delta = temp - CMIM_TNOM
    return nominal * (1 + CMIM_TC1 * delta + CMIM_TC2 * delta ** 2)


def between(flat, net_a, net_b, corner, temp):
    """Capacitance between two nets: the cap_cmim devices, their count and unit areas, and the
    plain capacitors (extracted wiring)."""
    devices, wiring, areas = 0.0, 0.0, []
    for name, nodes, model, parameters in flat:
        if sorted(nodes[:2]) != sorted([net_a, net_b]):
            continue
        if model == "cap_cmim":
            try:
                width, length = spice_number(parameters["w"]), spice_number(parameters["l"])
            except KeyError:
                raise BenchError(f"{name} has no w or l") from None
            devices += cmim_capacitance(width, length, corner, temp)
            areas.append(width * length)
        elif model == "c":
            wiring += spice_number(parameters["c"])
    return devices, wiring, areas


def wiring_at(flat, net, exclude):
    """Plain capacitors from net to every net but those in exclude."""
    total = 0.0
    for name, nodes, model, parameters in flat:
        if model == "c" and net in nodes[:2]:
            other = nodes[1] if nodes[0] == net else nodes[0]
            if other not in exclude and other != net:
                total += spice_number(parameters["c"])
    return total


def side_mean(values, what):
    low, high = min(values), max(values)
    if low <= 0:
        raise BenchError(f"{what}: a side has no capacitance")
    if high > 1.05 * low:
        raise BenchError(f"{what}: the two sides differ by more than 5%")
    return sum(values) / len(values)


def plate_pairs(flat, pairs, corner, temp, what):
    """Mean capacitance of one side over the (top, bottom) net pairs, and every unit's area."""
    sides, unit_areas = [], []
    for top, bottom in pairs:
        devices, wiring, areas = between(flat, top, bottom, corner, temp)
        if not areas:
            raise BenchError(f"{what}: no cap_cmim between {top} and {bottom}")
        sides.append(devices + wiring)
        unit_areas += areas
    return side_mean(sides, what), unit_areas


def integrator_capacitances(subckts, corner, temp):
    """Parcels, C_I and the wiring at the virtual grounds, one side each, in F.

    A parcel or C_I is its cap_cmim devices plus whatever plain capacitance lies between its two
    plates' nets, which is where the extraction puts the fringe beside each unit.
    """
    flat = flatten(subckts, "integrator")
    result = {}
    unit_areas = []
    for parcel, pairs in PARCELS.items():
        result[f"c_{parcel}_f"], areas = plate_pairs(flat, pairs, corner, temp, f"parcel {parcel}")
        unit_areas += areas
    result["c_i_f"], _ = plate_pairs(flat, INTEGRATING, corner, temp, "C_I")
    wiring = [wiring_at(flat, virtual, {output}) for virtual, output in INTEGRATING]
    result["c_vg_wiring_f"] = sum(wiring) / len(wiring)
    if max(unit_areas) > 1.001 * min(unit_areas):
        raise BenchError("the parcel units are not all of one size")
    result["unit_area_m2"] = unit_areas[0]
    result["unit_mismatch"] = UNIT_MISMATCH / math.sqrt(unit_areas[0] * 1e12)
    return result


def sampling_capacitance(subckts, corner, temp):
    """The comparator's sampling capacitor, one side, in F."""
    flat = flatten(subckts, "comparator")
    capacitance, _ = plate_pairs(flat, SAMPLING, corner, temp, "comparator sampling capacitors")
    return capacitance


def check_model_card(pdk_root):
    """Raise unless the kit's cmim card still has the area, perimeter and corner factors above."""
    models = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", "models")
    try:
        with open(os.path.join(models, "capacitors_mod.lib")) as handle:
            card = handle.read()
        with open(os.path.join(models, "cornerCAP.lib")) as handle:
            corners = handle.read()
    except OSError as error:
        raise BenchError(f"kit model card: {error}") from None
    core = re.search(r"\.model\s+cmim_core\s+C\s*\(([^)]*)\)", card, re.IGNORECASE)
    if not core:
        raise BenchError("kit model card: no cmim_core")
    fields = dict(re.findall(r"(\w+)=(\S+)", core.group(1)))
    expected = {"CJSW": CMIM_PERIMETER * 1e-6, "TC1": CMIM_TC1, "TC2": CMIM_TC2}
    if any(not math.isclose(spice_number(fields.get(key, "0")), value, rel_tol=1e-9)
           for key, value in expected.items()):
        raise BenchError(f"kit model card: cmim_core is {core.group(1).strip()}")
    for corner, factor in CMIM_CORNER.items():
        section = re.search(rf"\.LIB\s+cap_{corner}\s*\n(.*?)\.ENDL", corners, re.IGNORECASE | re.DOTALL)
        area = re.search(r"cap_carea\s*=\s*([^\n]+)", section.group(1)) if section else None
        if not area:
            raise BenchError(f"kit model card: no cap_carea in cap_{corner}")
        value = math.prod(spice_number(part) for part in area.group(1).split("*"))
        if not math.isclose(value, CMIM_AREA * 1e-12 * factor, rel_tol=1e-9):
            raise BenchError(f"kit model card: cap_{corner} has cap_carea = {area.group(1).strip()}")


# OTA OFFSET

def kit_mismatch(header):
    """The kit's mismatch parameters of the lv devices, from the model directory that the
    corner's header loads: {"nmos": {"delvto": ..., ...}, "pmos": {...}}."""
    try:
        with open(header) as handle:
            text = handle.read()
    except OSError as error:
        raise BenchError(f"header: {error}") from None
    corner_lib = re.search(r"^\.lib\s+(\S*cornerMOSlv\.lib)\s", text, re.IGNORECASE | re.MULTILINE)
    if not corner_lib:
        raise BenchError(f"{header} loads no cornerMOSlv.lib")
    models = os.path.dirname(corner_lib.group(1))
    try:
        with open(os.path.join(models, "sg13g2_moslv_mismatch.lib")) as handle:
            parameters = handle.read()
        with open(os.path.join(models, "sg13g2_moslv_mod_mismatch.lib")) as handle:
            card = handle.read()
    except OSError as error:
        raise BenchError(f"kit mismatch: {error}") from None

    # The offset below follows the card's own scaling, so the bench stops if it changes
    for kind in ("nmos", "pmos"):
        for term in (f"delvto='agauss(0, sg13g2_lv_{kind}_delvto_mm/sqrt(m*l*w*1e12)",
                     f"factuo='agauss(1, sg13g2_lv_{kind}_factuo_mm/sqrt(m*l*w*1e12)",
                     f"w='agauss(w, sg13g2_lv_{kind}_dw_mm", f"l='agauss(l, sg13g2_lv_{kind}_dl_mm"):
            if term not in card:
                raise BenchError(f"kit mismatch: the {kind} card no longer draws {term.split('=')[0]} as {term}")

    result = {}
    for kind in ("nmos", "pmos"):
        result[kind] = {}
        for key in MISMATCH_KEYS:
            found = re.search(rf"^\.param\s+sg13g2_lv_{kind}_{key}_mm\s*=\s*(\S+)", parameters, re.MULTILINE)
            if not found:
                raise BenchError(f"kit mismatch: no sg13g2_lv_{kind}_{key}_mm")
            value = spice_number(found.group(1))
            if not value >= 0:
                raise BenchError(f"kit mismatch: sg13g2_lv_{kind}_{key}_mm = {found.group(1)}")
            result[kind][key] = value
    return result


def offset_devices(subckts):
    """Kind, width and length (m) of the OTA's input pair, sinks and loads, both sides alike."""
    if "ota" not in subckts:
        raise BenchError("no subcircuit ota in the netlist")
    elements = {name: (model, parameters) for name, nodes, model, parameters in subckts["ota"][1]}
    devices = {}
    for role, pair in OFFSET_DEVICES.items():
        sizes = []
        for name in pair:
            if name not in elements:
                raise BenchError(f"ota has no {name}")
            model, parameters = elements[name]
            kind = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}.get(model)
            if kind is None:
                raise BenchError(f"ota {name} is a {model}, not an lv MOS")
            if spice_number(parameters.get("m", "1")) != 1:
                raise BenchError(f"ota {name} has m = {parameters['m']}, which shares one mismatch draw")
            try:
                sizes.append((kind, spice_number(parameters["w"]), spice_number(parameters["l"])))
            except KeyError:
                raise BenchError(f"ota {name} has no w or l") from None
        if sizes[0] != sizes[1]:
            raise BenchError(f"ota {pair[0]} and {pair[1]} differ")
        devices[role] = sizes[0]
    return devices


def offset_sigma(devices, operating, kit):
    """Input-referred sigma of the OTA's differential offset, V.

    Each device of a pair draws its own threshold and current factor. A device's drain current
    error, gm dVt + Id dβ/β, is referred to the input by the input pair's gm. The current factor
    takes the mobility term and the width and length draws, which for the input pair's 1 um
    length is the larger part.
    """
    input_gm = operating["input"]["gm"]
    if not input_gm > 0:
        raise BenchError("the input pair has no gm")
    variance = 0.0
    for role, (kind, width, length) in devices.items():
        gm, current = operating[role]["gm"], operating[role]["id"]
        if not gm > 0 or not current > 0:
            raise BenchError(f"the {role} device has gm = {gm} and Id = {current}")
        mismatch = kit[kind]
        root_area = math.sqrt(width * length * 1e12)
        threshold = mismatch["delvto"] / root_area
        factor = math.sqrt((mismatch["factuo"] / root_area) ** 2 + (mismatch["dw"] / width) ** 2
                           + (mismatch["dl"] / length) ** 2)
        variance += 2 * ((gm * threshold) ** 2 + (current * factor) ** 2) / input_gm ** 2
    return math.sqrt(variance)


# NOISE REDUCTION
# ngspice has no periodic noise analysis. Every clocked noise figure below is therefore an estimate,
# taken from .noise with the circuit held in one phase.

def integrate(frequency, density, band=None):
    """Integral of a density over frequency, by the trapezoid rule, within band if given."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if band is not None:
        inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
        frequency, density = frequency[inside], density[inside]
    if len(frequency) < 2:
        raise BenchError("fewer than two frequencies to integrate over")
    return float(np.trapezoid(density, frequency))


def flicker_fit(frequency, spectrum, band=FLICKER_FIT):
    """K and W of S(f) = K/f + W, fitted to a V2/Hz spectrum in relative error over band."""
    frequency = np.asarray(frequency, dtype=float)
    spectrum = np.asarray(spectrum, dtype=float)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 4:
        raise BenchError("fewer than four noise points in the 1/f fit band")
    f, s = frequency[inside], spectrum[inside]
    if np.any(s <= 0):
        raise BenchError("a noise density is not positive")
    rows = np.column_stack([1 / (f * s), 1 / s])
    (flicker, white), *_ = np.linalg.lstsq(rows, np.ones_like(f), rcond=None)
    if flicker <= 0 or white <= 0:
        raise BenchError(f"the 1/f fit gave K = {flicker:.3g}, W = {white:.3g}")
    return float(flicker), float(white)


def closed_loop_band(frequency, loop):
    """Noise bandwidth of the closed loop, the integral of |T/(1 + T)|^2 over frequency."""
    loop = np.asarray(loop, dtype=complex)
    response = np.abs(loop / (1 + loop)) ** 2
    if np.abs(loop[0]) < 10:
        raise BenchError("the loop gain at the lowest frequency is below 10")
    if response[-1] > 1e-3 * response[0]:
        raise BenchError("the closed loop has not rolled off at the highest frequency")
    return integrate(np.concatenate([[0.0], frequency]), np.concatenate([[response[0]], response]))


def ota_noise(noise, loop):
    """ota_flicker_v2 and ota_sampled_v2 from the OTA's input-referred spectrum (V/rtHz) and
    its differential loop gain in PH2.

    The sampled variance is the fitted white level times the closed loop's noise bandwidth. The
    spectrum above about 1 MHz is not used, because there the open-loop run's input drive reaches
    the output through C_I and the input-referred noise falls.
    """
    frequency = noise["frequency"]
    flicker, white = flicker_fit(frequency, noise["inoise"] ** 2)
    gain = loop["t_re"] + 1j * loop["t_im"]
    band = closed_loop_band(loop["frequency"], gain)
    return {"ota_flicker_v2": flicker, "ota_sampled_v2": white * band,
            "ota_white_nv": math.sqrt(white) * 1e9, "ota_noise_band_hz": band}


def comparator_noise(noise, preamp_gain, strobe_gain, share, sampling, temp_k):
    """Input-referred rms noise of one decision, differential.

    noise holds the copy's output density (total), the two top-plate reset switches' channel
    noise (open at the strobe, so taken out) and the flicker of the preamplifier's own devices,
    one side. The thermal part is referred by the DC gain and scaled up for the partial settling
    at the strobe, sqrt(1 - (1 - s)^2)/s with s = strobe_gain/preamp_gain. The kT/C of both
    sampling capacitors is referred by the top-plate share.
    """
    if preamp_gain <= 0 or strobe_gain <= 0 or not 0 < share <= 1 or sampling <= 0:
        raise BenchError("preamplifier gain, strobe gain, share and sampling capacitance must be positive")
    settled = strobe_gain / preamp_gain
    if settled > 1.05:
        raise BenchError(f"the strobe gain is {settled:.3f} of the DC gain")
    settled = min(settled, 1.0)
    frequency = noise["frequency"]
    total = integrate(frequency, noise["total"] ** 2, COMPARATOR_BAND)
    switches = integrate(frequency, noise["switch_p"] ** 2 + noise["switch_n"] ** 2, COMPARATOR_BAND)
    flicker = 2 * integrate(frequency, noise["flicker_p"] ** 2, COMPARATOR_BAND)
    thermal = total - switches - flicker
    if thermal <= 0:
        raise BenchError("the preamplifier's thermal noise comes out negative")
    thermal_in = math.sqrt(thermal) / preamp_gain * math.sqrt(1 - (1 - settled) ** 2) / settled
    flicker_in = math.sqrt(flicker) / preamp_gain
    sampled_in = math.sqrt(2 * BOLTZMANN * temp_k / (sampling * share))
    return {"comparator_noise_v": math.sqrt(thermal_in ** 2 + flicker_in ** 2 + sampled_in ** 2),
            "comparator_preamp_uv": math.hypot(thermal_in, flicker_in) * 1e6,
            "comparator_ktc_uv": sampled_in * 1e6}


# DECKS

KIT_CELL_PREFIX = "sg13g2_"


def deck_body(path, stop_at_control):
    """A bench's lines without its title, its own cells, and optionally its control section."""
    with open(path) as handle:
        lines = handle.read().splitlines()[1:]
    body = []
    for line in lines:
        words = line.split()
        if stop_at_control and words and words[0].lower() == ".control":
            break
        if words and words[0].lower() == ".include" and "/spice/" in line:
            continue
        body.append(line.replace("$ROOT", ROOT))
    return body


def kit_cells(deck, netlist_path, pdk_root):
    """The kit's standard cells that a deck instantiates and the netlist does not define."""
    defined = set(read_netlist(netlist_path))
    wanted = set()
    for line in logical_lines("\n".join(deck).lower()):
        words = line.split()
        if words[0].startswith("x"):
            model = [word for word in words[1:] if "=" not in word][-1]
            if model.startswith(KIT_CELL_PREFIX) and model not in defined:
                wanted.add(model)
    if not wanted:
        return []
    library = os.path.join(pdk_root, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice",
                           "sg13g2_stdcell.spice")
    if not os.path.isfile(library):
        raise BenchError(f"no standard cell netlist {library}")
    cells, current = [], None
    with open(library) as handle:
        for line in handle:
            words = line.split()
            if words and words[0].lower() == ".subckt" and words[1].lower() in wanted:
                current = words[1].lower()
            if current:
                cells.append(line.rstrip("\n"))
                if words and words[0].lower() == ".ends":
                    wanted.discard(current)
                    current = None
    if wanted:
        raise BenchError(f"the kit has no cell {', '.join(sorted(wanted))}")
    return cells


def write_deck(path, title, header, netlist, cells, body, control, noise=False):
    lines = [title, f".include {header}", f".include {netlist}"] + cells + body + control + [".end"]
    if noise:
        with open(header) as handle:
            settings = handle.read().splitlines() + body + control
        if any(re.search(r"\bklu\b", line, re.IGNORECASE) and not line.lstrip().startswith("*")
               for line in settings):
            raise BenchError(f"{os.path.basename(path)} runs .noise with KLU, which breaks it")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


OTA_CONTROL = """
.control
set num_threads=1
save vdd outp outn lp ln inp inn vdd#branch vtp#branch vtn#branch
op
setplot const
let vcmv = op1.v(vdd)/2

* output common mode to VCM, by bisection on VCMSET, in the PH2 configuration
let lo = 0
let hi = 0.8
let iter = 0
while iter < 30
  let mid = (lo + hi)/2
  alter vcmset dc = mid
  op
  let excess = v(outp) + v(outn) - 2*vcmv
  set excess = "$&excess"
  setplot const
  if $excess > 0
    let lo = mid
  else
    let hi = mid
  end
  let iter = iter + 1
end
let cgg = @n.xota.xminp.nsg13_lv_pmos[cgg]
echo "input_cgg = $&cgg"
let input_gm = @n.xota.xminp.nsg13_lv_pmos[gm]
let input_id = abs(@n.xota.xminp.nsg13_lv_pmos[ids])
let sink_gm = @n.xota.xmsp.nsg13_lv_nmos[gm]
let sink_id = abs(@n.xota.xmsp.nsg13_lv_nmos[ids])
let load_gm = @n.xota.xmlp.nsg13_lv_pmos[gm]
let load_id = abs(@n.xota.xmlp.nsg13_lv_pmos[ids])
echo "input_gm = $&input_gm"
echo "input_id = $&input_id"
echo "sink_gm = $&sink_gm"
echo "sink_id = $&sink_id"
echo "load_gm = $&load_gm"
echo "load_id = $&load_id"

* open-loop gain at 1 Hz, then the input-referred noise
alter cgp = 1
alter cgn = 1
alter @vgp[acmag] = 1
ac lin 1 1 1
let gain = mag((v(outp) - v(outn))/(v(inp) - v(inn)))
echo "ota_gain = $&gain"
delete all
noise v(outp,outn) vgp dec 20 1 1g
setplot previous
let inoise = inoise_spectrum
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata ota_noise.dat inoise
save outp outn lp ln vtp#branch vtn#branch
alter @vgp[acmag] = 0
alter cgp = 1e-18
alter cgn = 1e-18

* differential loop gain, Tian: voltage injection, then current injection
alter @vtp[acmag] = 0.5
alter @vtn[acmag] = 0.5
alter @vtn[acphase] = 180
ac dec 20 1 1g
let tv = -(v(outp) - v(outn))/(v(lp) - v(ln))
set tvplot = $curplot
alter @vtp[acmag] = 0
alter @vtn[acmag] = 0
alter @itp[acmag] = 0.5
alter @itn[acmag] = 0.5
alter @itn[acphase] = 180
ac dec 20 1 1g
let di = i(vtp) - i(vtn)
let ti = di/(1 - di)
let tv = {$tvplot}.tv
let tdm = (tv*ti - 1)/(tv + ti + 2)
let t_re = real(tdm)
let t_im = imag(tdm)
wrdata ota_loop.dat t_re t_im
.endc
"""

COMPARATOR_CONTROL = """
.control
set num_threads=1
noise v(xnoise.outp,xnoise.outn) vnfp dec 20 100 100meg 1
setplot previous
let total = onoise_spectrum
let switch_p = onoise_n.xnoise.xrsp.nsg13_lv_nmos_idid
let switch_n = onoise_n.xnoise.xrsn.nsg13_lv_nmos_idid
let flicker_p = sqrt(onoise_n.xnoise.xpip.nsg13_lv_pmos_flicker^2 + onoise_n.xnoise.xndp.nsg13_lv_nmos_flicker^2 + onoise_n.xnoise.xnxp.nsg13_lv_nmos_flicker^2)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata comparator_noise.dat total switch_p switch_n flicker_p

save v(xdut.outp) v(xdut.outn) v(xnoise.outp) v(xnoise.outn) v(xnoise.topp) v(xnoise.topn)
tran 2n 14.5u
let tper = 976.5625e-9
let t13 = 13*tper + tper/2 - 5e-9
let t14 = 14*tper + tper/2 - 5e-9
meas tran p13 find v(xdut.outp) at=$&t13
meas tran n13 find v(xdut.outn) at=$&t13
meas tran p14 find v(xdut.outp) at=$&t14
meas tran n14 find v(xdut.outn) at=$&t14
meas tran outp_zero find v(xnoise.outp) at=1.95u
meas tran outn_zero find v(xnoise.outn) at=1.95u
meas tran outp_step find v(xnoise.outp) at=6u
meas tran outn_step find v(xnoise.outn) at=6u
meas tran topp_zero find v(xnoise.topp) at=1.95u
meas tran topn_zero find v(xnoise.topn) at=1.95u
meas tran topp_step find v(xnoise.topp) at=6u
meas tran topn_step find v(xnoise.topn) at=6u
let strobe_gain = (p14 - n14 - p13 + n13)/2e-3
let preamp_gain = (outp_step - outn_step - outp_zero + outn_zero)/1e-3
let share = (topp_step - topn_step - topp_zero + topn_zero)/1e-3
echo "strobe_gain = $&strobe_gain"
echo "preamp_gain = $&preamp_gain"
echo "share = $&share"
.endc
"""

FAILURES = re.compile(r"^(error|.*fatal|.*timestep too small|.*simulation\(s\) aborted|.*measurement .* failed"
                      r"|.*no such vector|.*could not find|.*unknown subckt|.*singular matrix)",
                      re.IGNORECASE | re.MULTILINE)


def run_ngspice(directory, deck, outputs):
    """Run one deck in batch mode and raise unless it ended cleanly and wrote its outputs."""
    for name in outputs:
        path = os.path.join(directory, name)
        if os.path.exists(path):
            os.remove(path)
    # ngspice writes its notes to stderr unbuffered, and in a shared log they can split an echoed
    # line, so stderr goes to a log of its own
    log = os.path.splitext(deck)[0] + ".log"
    errors = os.path.splitext(deck)[0] + ".err"
    with open(os.path.join(directory, log), "w") as out, open(os.path.join(directory, errors), "w") as err:
        status = subprocess.run(["ngspice", "-b", deck], cwd=directory, stdout=out, stderr=err,
                                stdin=subprocess.DEVNULL).returncode
    with open(os.path.join(directory, log)) as handle:
        text = handle.read()
    with open(os.path.join(directory, errors)) as handle:
        failure = FAILURES.search(text) or FAILURES.search(handle.read())
    if status != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit status {status}"
        raise BenchError(f"{deck}: {reason} (see {log} and {errors})")
    missing = [name for name in outputs if not os.path.isfile(os.path.join(directory, name))]
    if missing:
        raise BenchError(f"{deck} wrote no {', '.join(missing)}")
    return text


def printed(text, names, where):
    """Values that a deck echoed as 'name = number'."""
    values = {}
    for name in names:
        found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if not found:
            raise BenchError(f"{where}: no {name}")
        try:
            values[name] = float(found[-1])
        except ValueError:
            raise BenchError(f"{where}: {name} = {found[-1]!r} is not a number") from None
        if not math.isfinite(values[name]):
            raise BenchError(f"{where}: {name} is not finite")
    return values


def read_frequency_table(path, columns):
    try:
        table = measure.read_table(path, columns, scale="frequency")
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None
    frequency = table["frequency"]
    if len(frequency) < 4:
        raise BenchError(f"{path}: fewer than four rows")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise BenchError(f"{path}: frequency is not positive and rising")
    return table


# CORNER RUN

def run_corner(directory, header, netlist, corner, vdd, temp, cap_corner, pdk_root):
    temp_k = temp + 273.15
    check_model_card(pdk_root)
    subckts = read_netlist(netlist)
    capacitances = integrator_capacitances(subckts, cap_corner, temp)
    sampling = sampling_capacitance(subckts, cap_corner, temp)

    # OTA gain, noise and loop
    body = deck_body(os.path.join(ROOT, "benches", "ota.spice"), stop_at_control=True)
    write_deck(os.path.join(directory, "model_ota.sp"), "Model bench: OTA gain, noise and loop in PH2",
               header, netlist, [], body, OTA_CONTROL.splitlines(), noise=True)
    text = run_ngspice(directory, "model_ota.sp", ["ota_noise.dat", "ota_loop.dat"])
    ota = printed(text, ["ota_gain", "input_cgg"], "model_ota.sp")
    operating = printed(text, [f"{role}_{name}" for role in OFFSET_DEVICES for name in ("gm", "id")],
                        "model_ota.sp")
    offset = offset_sigma(offset_devices(subckts),
                          {role: {name: operating[f"{role}_{name}"] for name in ("gm", "id")}
                           for role in OFFSET_DEVICES},
                          kit_mismatch(header))
    noise = read_frequency_table(os.path.join(directory, "ota_noise.dat"), ["inoise"])
    loop = read_frequency_table(os.path.join(directory, "ota_loop.dat"), ["t_re", "t_im"])
    ota_figures = ota_noise(noise, loop)

    # comparator preamplifier noise and gains
    body = deck_body(os.path.join(ROOT, "benches", "comparator.spice"), stop_at_control=True)
    cells = kit_cells(body, netlist, pdk_root)
    write_deck(os.path.join(directory, "model_comparator.sp"), "Model bench: comparator preamplifier noise",
               header, netlist, cells, body, COMPARATOR_CONTROL.splitlines(), noise=True)
    text = run_ngspice(directory, "model_comparator.sp", ["comparator_noise.dat"])
    gains = printed(text, ["strobe_gain", "preamp_gain", "share"], "model_comparator.sp")
    noise = read_frequency_table(os.path.join(directory, "comparator_noise.dat"),
                                 ["total", "switch_p", "switch_n", "flicker_p"])
    comparator = comparator_noise(noise, gains["preamp_gain"], gains["strobe_gain"], gains["share"],
                                  sampling, temp_k)

    # step of the integrator core
    body = deck_body(os.path.join(ROOT, "benches", "integrator_step.spice"), stop_at_control=False)
    cells = kit_cells(body, netlist, pdk_root)
    write_deck(os.path.join(directory, "model_step.sp"), "Model bench: integrator core step",
               header, netlist, cells, body, [])
    run_ngspice(directory, "model_step.sp", ["step.dat"])
    try:
        table = measure.read_table(os.path.join(directory, "step.dat"), ["clk", "y", "sel", "int_rst"])
        step = measure.bench_step(table, vdd)
    except measure.MeasureError as error:
        raise BenchError(f"step: {error}") from None

    parameters = {
        "corner": corner,
        "temp_k": temp_k,
        "fs_hz": FS,
        "vref_v": VREF,
        "c_p1_f": capacitances["c_p1_f"],
        "c_m2_f": capacitances["c_m2_f"],
        "c_i_f": capacitances["c_i_f"],
        # estimate: extracted wiring and the input device's gate, without the switches' junctions
        "c_vg_f": capacitances["c_vg_wiring_f"] + ota["input_cgg"],
        "unit_mismatch": capacitances["unit_mismatch"],
        "ota_offset_v": offset,
        "transfer_charge_c": 0.0,
        "ota_gain": ota["ota_gain"],
        "ota_sampled_v2": ota_figures["ota_sampled_v2"],
        "ota_flicker_v2": ota_figures["ota_flicker_v2"],
        "comparator_noise_v": comparator["comparator_noise_v"],
        "step_transistor_mv": step["sigma_mv"],
        "theta_transistor_pct": step["theta_pct"],
    }
    parameters["transfer_charge_c"] = transfer_charge(parameters, step)
    details = {
        "ota_offset_uv": offset * 1e6,
        "input_gm_us": operating["input_gm"] * 1e6,
        "ota_white_nv": ota_figures["ota_white_nv"],
        "ota_noise_band_mhz": ota_figures["ota_noise_band_hz"] / 1e6,
        "comparator_preamp_uv": comparator["comparator_preamp_uv"],
        "comparator_ktc_uv": comparator["comparator_ktc_uv"],
        "comparator_noise_uv": comparator["comparator_noise_v"] * 1e6,
        "sampling_ff": sampling * 1e15,
    }
    return parameters, details


def transfer_charge(parameters, step):
    """The model's charge beyond the parcels, from the up and down steps of the step run."""
    sigma, theta = step["sigma_mv"] * 1e-3, step["theta_pct"] / 100
    try:
        p = coder.Parameters(**{**parameters, "transfer_charge_c": 0.0})
        return coder.transfer_charge(p, sigma * (1 + theta), sigma * (1 - theta))
    except (TypeError, ValueError) as error:
        raise BenchError(f"transfer charge: {error}") from None


MODEL_FIGURES = ["idle_noise_db", "snr_800_db", "step_mv", "step_error_pct", "theta_pct", "theta_error_pct",
                 "idle_noise_worst_db", "idle_noise_worst_seed", "idle_tone_worst_db", "idle_tone_worst_seed",
                 "theta_draw_min_pct", "theta_draw_max_pct"]


def run_model(directory, parameters_path, draws=coder.DRAWS):
    result = subprocess.run([sys.executable, "-m", "model.coder", parameters_path, "--draws", str(draws)],
                            cwd=ROOT, capture_output=True, text=True)
    with open(os.path.join(directory, "model.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"model.coder exited with {result.returncode} (see model.log)")
    return printed(result.stdout, MODEL_FIGURES, "model.coder")


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description="Corner parameters of the coder's model, and its figures")
    parser.parse_args(argv)
    try:
        directory = environment("SIGNOFF_DIR")
        corner = environment("SIGNOFF_CORNER")
        parameters, details = run_corner(
            directory, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), corner,
            float(environment("SIGNOFF_VDD")), float(environment("SIGNOFF_TEMP")),
            os.environ.get("SIGNOFF_CAP", "typ"), environment("PDK_ROOT"))
        path = os.path.join(directory, "parameters.json")
        with open(path, "w") as handle:
            json.dump(parameters, handle, indent=2)
            handle.write("\n")
        figures = run_model(directory, path)
    except BenchError as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    for name, value in parameters.items():
        if name != "corner":
            print(f"{name} = {value:.6g}")
    for name, value in details.items():
        print(f"{name} = {value:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
