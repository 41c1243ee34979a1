import os
import re

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")

# nets of the comparator that the integrator's outputs and the input source reach, and the bias
# pin, whose diode the load keeps
FRONT_NETS = {"topp", "topn", "botp", "botn"}
BIAS_PIN = "ibias"


def subcircuit(path, name):
    """Device lines of one subcircuit, by instance name, with continuation lines joined."""
    with open(os.path.join(ROOT, path)) as handle:
        text = re.sub(r"\n\+", " ", handle.read())
    match = re.search(rf"^\.subckt {name}\b.*?^\.ends", text, re.M | re.S)
    if not match:
        raise AssertionError(f"no subcircuit {name} in {path}")
    devices = {}
    for line in match.group(0).splitlines()[1:-1]:
        line = re.split(r"[;$]", line)[0].split()
        if line and line[0][0].upper() == "X":
            devices[line[0].upper()] = line[1:]
    return devices


def split(fields):
    """Nets and model of a device line, and its parameters."""
    nets = [field for field in fields if "=" not in field]
    parameters = {key: value for key, value in (field.split("=") for field in fields if "=" in field)}
    return nets[:-1], nets[-1], parameters


def front_devices(devices):
    front = {}
    for name, fields in devices.items():
        nets = [net.lower() for net in split(fields)[0]]
        if FRONT_NETS & set(nets) or nets[0] == BIAS_PIN:
            front[name] = fields
    return front


def mismatches(comparator, load):
    """Differences between the comparator's front devices and the bench's copy of them. The
    copy's cparasitic lines stand for the drawn comparator's extracted plate wiring, which the
    bare schematic does not carry."""
    front = front_devices(comparator)
    load = {name: fields for name, fields in load.items() if split(fields)[1] != "cparasitic"}
    problems = [f"{name} missing from the load" for name in sorted(set(front) - set(load))]
    problems += [f"{name} not in the comparator" for name in sorted(set(load) - set(front))]
    for name in sorted(set(front) & set(load)):
        nets, model, parameters = split(front[name])
        load_nets, load_model, load_parameters = split(load[name])
        if (model, parameters) != (load_model, load_parameters):
            problems.append(f"{name} differs in model or size")
        # every front net keeps its place, so a capacitor or switch stays on the same plate
        for net, load_net in zip(nets, load_nets):
            if net.lower() in FRONT_NETS and load_net.lower() != net.lower():
                problems.append(f"{name} has {load_net} where the comparator has {net}")
    return problems


def test_comparator_load_follows_the_comparator():
    comparator = subcircuit("spice/comparator.spice", "comparator")
    load = subcircuit("benches/comparator_load.inc", "comparator_load")
    assert front_devices(comparator), "no subtractor devices found in the comparator"
    assert mismatches(comparator, load) == []


def test_a_changed_size_or_missing_device_is_seen():
    comparator = subcircuit("spice/comparator.spice", "comparator")
    load = subcircuit("benches/comparator_load.inc", "comparator_load")
    resized = dict(load, XCSP1=[f.replace("70u", "75u") for f in load["XCSP1"]])
    assert mismatches(comparator, resized) == ["XCSP1 differs in model or size"]
    dropped = {name: fields for name, fields in load.items() if name != "XPIN"}
    assert mismatches(comparator, dropped) == ["XPIN missing from the load"]
    one_square = {name: fields for name, fields in load.items() if name != "XCSN2"}
    assert mismatches(comparator, one_square) == ["XCSN2 missing from the load"]
    moved = dict(load, XRSP=["topn" if f == "topp" else f for f in load["XRSP"]])
    assert mismatches(comparator, moved) == ["XRSP has topn where the comparator has topp"]


def deck_devices(path):
    """Top-level device lines of a deck, by instance name, with continuation lines joined."""
    with open(os.path.join(ROOT, path)) as handle:
        text = re.sub(r"\n\+", " ", handle.read())
    devices, depth = {}, 0
    for line in text.splitlines():
        line = re.split(r"[;$]", line)[0].split()
        if not line:
            continue
        keyword = line[0].lower()
        depth += keyword == ".subckt"
        depth -= keyword == ".ends"
        if depth == 0 and keyword[0] == "x":
            devices[line[0].upper()] = line[1:]
    return devices


def feedback_sampling(devices, plates):
    """Model and size of the sampling capacitors and PH1 switches on each of the given bottom
    plates, as sorted lists, so that instance names and the other nets do not matter."""
    sides = []
    for plate in plates:
        side = []
        for fields in devices.values():
            nets, model, parameters = split(fields)
            nets = [net.lower() for net in nets]
            if plate not in nets:
                continue
            if model == "cap_cmim" or (len(nets) > 1 and nets[1] in {"ph1", "ph1b"}):
                side.append((model, tuple(sorted(parameters.items()))))
        sides.append(sorted(side))
    return sides


def test_ota_bench_load_follows_the_comparator():
    # the ota bench loads y with the comparator's sampling capacitors through its PH1 switches
    comparator = feedback_sampling(subcircuit("spice/comparator.spice", "comparator"), ["botp", "botn"])
    bench = feedback_sampling(deck_devices("benches/ota.spice"), ["bsp", "bsn"])
    assert all(comparator), "no sampling capacitors or PH1 switches found in the comparator"
    assert bench == comparator


def test_a_changed_ota_bench_load_is_seen():
    comparator = feedback_sampling(subcircuit("spice/comparator.spice", "comparator"), ["botp", "botn"])
    devices = deck_devices("benches/ota.spice")
    resized = dict(devices, XCSN2=[f.replace("70u", "40u") for f in devices["XCSN2"]])
    assert feedback_sampling(resized, ["bsp", "bsn"]) != comparator
    dropped = {name: fields for name, fields in devices.items() if name != "XCSP2"}
    assert feedback_sampling(dropped, ["bsp", "bsn"]) != comparator


def test_missing_subcircuit_fails():
    with pytest.raises(AssertionError):
        subcircuit("benches/comparator_load.inc", "nothing_here")
