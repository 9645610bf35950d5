import re
import tomllib

from conftest import ROOT

# the benches' instance of the ip and its nets
TOP = ("xdut", "lna", ["rfin_pad", "rfout_pad", "vdd", "vss", "rfgnd", "iref", "en"])
DEVICE_LIST = ROOT / "benches" / "devices.txt"


def subcircuits():
    found = {}
    for path in sorted((ROOT / "cells").glob("*.spice")):
        text = re.sub(r"\n\+", " ", path.read_text().lower())
        name = None
        for line in text.splitlines():
            words = line.split()
            if not words:
                continue
            if words[0] == ".subckt":
                name = words[1]
                found[name] = {"ports": words[2:], "instances": []}
            elif words[0] == ".ends":
                name = None
            elif name and words[0][0] in "xlrc":
                found[name]["instances"].append(words)
    return found


def mos_terminals():
    """Every mos under the benches' instance, with its four nets as the benches name them."""
    cells = subcircuits()
    devices = {}

    def walk(prefix, cell, nets):
        ports = dict(zip(cells[cell]["ports"], nets))
        for words in cells[cell]["instances"]:
            if words[0][0] != "x":
                continue
            nodes = [word for word in words[1:] if "=" not in word]
            model = nodes.pop()
            named = [ports.get(node, f"{prefix}.{node}") for node in nodes]
            if model in cells:
                walk(f"{prefix}.{words[0]}", model, named)
            elif re.search(r"__[np]fet_", model):
                assert words[0] not in devices, f"two devices named {words[0]}"
                oxide = "thick" if "g5v0d10v5" in model else "thin"
                devices[words[0][1:]] = (oxide, tuple(named))

    name, cell, nets = TOP
    walk(name, cell, nets)
    return devices


def listed_devices():
    devices = {}
    for line in DEVICE_LIST.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        vectors = tuple(re.fullmatch(r"v\((.+)\)", word)[1] for word in words[2:])
        devices[words[0]] = (words[1], vectors)
    return devices


def test_every_mos_of_the_cells_is_listed_with_its_nets():
    cells = mos_terminals()
    assert len(cells) >= 10
    assert listed_devices() == cells


def test_benches_write_every_listed_vector():
    configuration = tomllib.loads((ROOT / "signoff" / "lna.toml").read_text())
    vectors = {vector for _, terminals in listed_devices().values() for vector in terminals}
    users = [bench for bench in configuration["bench"] if "benches/devices.txt" in bench.get("post", "")]
    assert {bench["name"] for bench in users} >= {"stress", "edges", "transmit", "ramp"}
    for bench in users:
        deck = re.sub(r"\n\+", " ", (ROOT / bench["deck"]).read_text())
        written = set(re.findall(r"v\(([^)]+)\)", " ".join(line for line in deck.splitlines() if line.startswith("write"))))
        assert vectors <= written, (bench["name"], sorted(vectors - written))
