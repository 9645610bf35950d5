import re

from conftest import ROOT

REPLICAS = {
    "benches/op.sp": {"xreplica_m1": "xm1", "xreplica_m2": "xm2", "xreplica_mb": "xmb"},
    "benches/ft.sp": {"xreplica_m1": "xm1", "xsweep_m1": "xm1"},
}


def devices(path):
    text = re.sub(r"\n\+", " ", (ROOT / path).read_text())
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("x")}


def parameters(words):
    model = [word for word in words if word.startswith("sky130_fd_pr__")]
    return model, dict(word.split("=") for word in words if "=" in word)


def test_replicas_are_one_finger_of_the_core_devices():
    core = devices("cells/lna_core.spice")
    for bench, replicas in REPLICAS.items():
        found = devices(bench)
        for replica, device in replicas.items():
            core_model, core_sizes = parameters(core[device])
            replica_model, replica_sizes = parameters(found[replica])
            assert replica_model == core_model, (bench, replica)
            assert replica_sizes["l"] == core_sizes["l"], (bench, replica)
            assert replica_sizes["nf"] == "1", (bench, replica)
            finger = float(core_sizes["w"]) / float(core_sizes["nf"])
            assert float(replica_sizes["w"]) == finger, (bench, replica)
