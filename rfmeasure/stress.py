"""Largest terminal voltages of devices over a window of a transient."""

import numpy as np

from rfmeasure import MeasureError
from rfmeasure.transient import check_inside, largest_step, time_axis

KINDS = ("vgs", "vgd", "vds")


def parse_device(text):
    name, colon, terminals = text.partition(":")
    vectors = terminals.split(",")
    if not colon or not name or len(vectors) != 3 or not all(vectors):
        raise ValueError(f"not NAME:DRAIN,GATE,SOURCE: {text!r}")
    if not name.replace("_", "").isalnum() or name != name.lower():
        raise ValueError(f"device name {name!r} is not lower case letters, digits and underscores")
    return name, tuple(vectors)


def peaks(drain, gate, source):
    return {
        "vgs": float(np.abs(gate - source).max()),
        "vgd": float(np.abs(gate - drain).max()),
        "vds": float(np.abs(drain - source).max()),
    }


def measure_stress(plot, start, stop, devices, max_step, settled):
    time = time_axis(plot)
    check_inside(time, start, stop, f"{plot.path}: stress")
    if not devices:
        raise MeasureError("no device given")
    names = [name for name, _ in devices]
    if len(set(names)) != len(names):
        raise MeasureError("a device is given more than once")
    step = largest_step(time, start, stop)
    if step > max_step * (1 + 1e-6):
        raise MeasureError(f"{plot.path}: stress window has a {step:g} s step, above the {max_step:g} s limit")

    # samples on the window's own points only, since a peak must not be interpolated
    middle = (start + stop) / 2
    inside = (time >= start) & (time <= stop)
    halves = ((time >= start) & (time <= middle), (time >= middle) & (time <= stop))
    if any(np.count_nonzero(half) < 2 for half in halves):
        raise MeasureError(f"{plot.path}: fewer than two time points in a half of the stress window")

    figures = {}
    worst = dict.fromkeys(KINDS, 0.0)
    for name, vectors in devices:
        drain, gate, source = (plot.real_vector(vector) for vector in vectors)
        whole = peaks(drain[inside], gate[inside], source[inside])
        first, second = (peaks(drain[half], gate[half], source[half]) for half in halves)
        for kind in KINDS:
            if abs(first[kind] - second[kind]) > settled:
                raise MeasureError(
                    f"{plot.path}: not settled, the largest |{kind}| of {name} is {first[kind]:.4g} V in the first "
                    f"half of the window and {second[kind]:.4g} V in the second, more than {settled * 1e3:g} mV apart"
                )
            figures[f"{name}_{kind}_v"] = whole[kind]
            worst[kind] = max(worst[kind], whole[kind])

    # the largest first, because signoff's console line shortens a long list
    summary = {"stress_max_v": max(worst.values())}
    summary.update({f"{kind}_max_v": worst[kind] for kind in KINDS})
    return {**summary, **figures}
