"""Give the devices of a merged extraction the schematic's names where the match is unique.

Magic numbers the devices it extracts, so a bench that names a device (a noise contribution such as
onoise_total_n.xdut.xrsp...) finds nothing in the extracted netlist. A merged device takes the name
of the one schematic device with the same model, gate, bulk, length and drain and source nets
(either way round). Parallel schematic devices, which the merge joins, keep Magic's name.
"""
import re
import sys


def key(nets, model, length):
    drain, gate, source, bulk = nets
    return model, tuple(sorted((drain, source))), gate, bulk, float(length.rstrip("u"))


def schematic_devices(path, name):
    text = open(path).read().replace("\n+", " ")
    body = re.search(r"^\.subckt %s .*?$(.*?)^\.ends" % name, text, re.M | re.S).group(1)
    found = {}
    for line in body.splitlines():
        words = line.split(";")[0].split()
        if len(words) < 6 or not words[0].startswith("X") or not words[5].startswith("sg13_lv_"):
            continue
        params = dict(word.split("=") for word in words if "=" in word)
        found.setdefault(key(words[1:5], words[5], params["l"]), []).append(words[0])
    return {match: names[0] for match, names in found.items() if len(names) == 1}


def main(schematic, cell, source, target):
    names = schematic_devices(schematic, cell)
    lines, renamed = [], 0
    for line in open(source):
        words = line.split()
        if len(words) > 5 and words[0][0] in "xX" and words[5].startswith("sg13_lv_"):
            params = dict(word.split("=") for word in words[6:])
            length = params["l"]
            length = str(float(length) * 1e6) if "e" in length else length
            match = names.get(key(words[1:5], words[5], length))
            if match:
                line = line.replace(words[0], match, 1)
                renamed += 1
        lines.append(line)
    with open(target, "w") as handle:
        handle.writelines(lines)
    print(f"{renamed} devices take their schematic names")


if __name__ == "__main__":
    main(*sys.argv[1:5])
