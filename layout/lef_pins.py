import sys

lef_path, spice_path = sys.argv[1], sys.argv[2]

# ports of the bare top, continuation lines included
lines = open(spice_path).read().split(".subckt dm_coder ")[1].split("\n")
ports = []
for line in lines:
    if ports and not line.startswith("+"):
        break
    ports += line.lstrip("+").split()

pins, name = set(), None
for line in open(lef_path):
    words = line.split()
    if words[:1] == ["PIN"]:
        name = words[1]
    elif words[:1] == ["RECT"] and name:
        pins.add(name)
    elif words[:1] == ["END"] and words[1:] == [name]:
        name = None

missing = [port for port in ports if port not in pins]
if missing:
    sys.exit(f"{lef_path}: no pin shape for {' '.join(missing)}")
print(f"{lef_path}: {len(ports)} pins")
