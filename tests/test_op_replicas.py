import re

from conftest import ROOT

REPLICAS = {"xm1": "xreplica_m1", "xm2": "xreplica_m2", "xmb": "xreplica_mb"}


def devices(path):
    text = re.sub(r"\n\+", " ", (ROOT / path).read_text())
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("x")}


def model_and_sizes(words):
    return [word for word in words if "=" in word or word.startswith("sky130_fd_pr__")]


def test_replicas_have_the_sizes_of_the_core_devices():
    core = devices("cells/lna_core.spice")
    bench = devices("benches/op.sp")
    for device, replica in REPLICAS.items():
        assert model_and_sizes(core[device]) == model_and_sizes(bench[replica]), device
