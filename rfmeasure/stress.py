"""Largest terminal voltages of devices over a window of a transient."""

from pathlib import Path

import numpy as np

from rfmeasure import MeasureError
from rfmeasure.transient import check_inside, fit_phasor, largest_step, time_axis

KINDS = ("vgs", "vgd", "vds", "vgb")
TERMINALS = ("drain", "gate", "source", "body")


def parse_device(text):
    name, colon, terminals = text.partition(":")
    vectors = terminals.split(",")
    if not colon or not name or len(vectors) != len(TERMINALS) or not all(vectors):
        raise ValueError(f"not NAME:DRAIN,GATE,SOURCE,BODY: {text!r}")
    if not name.replace("_", "").isalnum() or name != name.lower():
        raise ValueError(f"device name {name!r} is not lower case letters, digits and underscores")
    return name, tuple(vectors)


def read_devices(path):
    """Thin and thick devices from a list of NAME OXIDE DRAIN GATE SOURCE BODY lines."""
    thin, thick = [], []
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 6 or words[1] not in ("thin", "thick"):
            raise MeasureError(f"{path}:{number}: not NAME thin|thick DRAIN GATE SOURCE BODY: {line!r}")
        try:
            device = parse_device(f"{words[0]}:{','.join(words[2:])}")
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
        (thin if words[1] == "thin" else thick).append(device)
    if not thin and not thick:
        raise MeasureError(f"{path}: no device")
    return thin, thick


def peaks(drain, gate, source, body):
    return {
        "vgs": float(np.abs(gate - source).max()),
        "vgd": float(np.abs(gate - drain).max()),
        "vds": float(np.abs(drain - source).max()),
        "vgb": float(np.abs(gate - body).max()),
    }


def input_impedance(plot, start, stop, pad, source, source_ohms, frequency):
    """Large-signal impedance at the pad, from the fundamental of its voltage and of the source current."""
    time = time_axis(plot)
    pad_voltage = plot.real_vector(pad)
    current = (plot.real_vector(source) - pad_voltage) / source_ohms
    voltage_phasor = fit_phasor(time, pad_voltage, start, stop, frequency)
    current_phasor = fit_phasor(time, current, start, stop, frequency)
    if abs(current_phasor) == 0:
        raise MeasureError(f"{plot.path}: no current at {frequency:g} Hz into {pad}")
    impedance = voltage_phasor / current_phasor
    reflection = abs((impedance - source_ohms) / (impedance + source_ohms))
    return {
        "z_in_real_ohm": impedance.real,
        "z_in_imag_ohm": impedance.imag,
        "gamma_in_db": 20 * np.log10(max(reflection, 1e-12)),
    }


def measure_stress(
    plot, start, stop, devices, max_step, settled, thick_devices=(), settle_window=None, settle_above=0.0
):
    """Peaks over start to stop. The peaks of the two halves of settle_window (default the
    window itself) must agree within settled, so that a window read after an event still
    shows that the event has died away. Peaks below settle_above in both halves may still
    move, as a bias that is still coming up does."""
    time = time_axis(plot)
    check_inside(time, start, stop, f"{plot.path}: stress")
    settle_start, settle_stop = settle_window or (start, stop)
    check_inside(time, settle_start, settle_stop, f"{plot.path}: settling")
    if not start <= settle_start < settle_stop <= stop:
        raise MeasureError(f"{plot.path}: the settling window lies outside the stress window")
    if not devices:
        raise MeasureError("no device given")
    everything = [(name, vectors, False) for name, vectors in devices]
    everything += [(name, vectors, True) for name, vectors in thick_devices]
    names = [name for name, _, _ in everything]
    if len(set(names)) != len(names):
        raise MeasureError("a device is given more than once")
    step = largest_step(time, start, stop)
    if step > max_step * (1 + 1e-6):
        raise MeasureError(f"{plot.path}: stress window has a {step:g} s step, above the {max_step:g} s limit")

    # samples on the window's own points only, since a peak must not be interpolated
    middle = (settle_start + settle_stop) / 2
    inside = (time >= start) & (time <= stop)
    halves = (
        (time >= settle_start) & (time <= middle),
        (time >= middle) & (time <= settle_stop),
    )
    if any(np.count_nonzero(half) < 2 for half in halves):
        raise MeasureError(f"{plot.path}: fewer than two time points in a half of the settling window")

    figures = {}
    worst = dict.fromkeys(KINDS, 0.0)
    thick_worst = 0.0
    for name, vectors, thick in everything:
        terminals = [plot.real_vector(vector) for vector in vectors]
        whole = peaks(*(values[inside] for values in terminals))
        first, second = (peaks(*(values[half] for values in terminals)) for half in halves)
        for kind in KINDS:
            moving = abs(first[kind] - second[kind]) > settled
            if moving and max(first[kind], second[kind]) >= settle_above:
                raise MeasureError(
                    f"{plot.path}: not settled, the largest |{kind}| of {name} is {first[kind]:.4g} V in the first "
                    f"half of the settling window and {second[kind]:.4g} V in the second, more than "
                    f"{settled * 1e3:g} mV apart"
                )
            figures[f"{name}_{kind}_v"] = whole[kind]
            if thick:
                thick_worst = max(thick_worst, whole[kind])
            else:
                worst[kind] = max(worst[kind], whole[kind])

    # the largest first, because signoff's console line shortens a long list
    summary = {"stress_max_v": max(worst.values())}
    if thick_devices:
        summary["thick_stress_max_v"] = thick_worst
    summary.update({f"{kind}_max_v": worst[kind] for kind in KINDS})
    return {**summary, **figures}
