"""Charge and current after EN falls, and device voltages through entry and wake-up."""

import numpy as np

from rfmeasure import MeasureError
from rfmeasure.stress import measure_stress
from rfmeasure.transient import check_inside, time_axis, window_mean, window_samples


def supply_charge(time, current, start, stop):
    window_time, window_current = window_samples(time, current, start, stop)
    return float(np.trapezoid(window_current, window_time))


def measure_entry(plot, amplifying, fall, off_stop, reference, current_tolerance):
    """Charge drawn from the supply after EN falls above the off current, against the
    charge of reference seconds of amplifying. The off current is the mean of the last
    quarter before off_stop, and must agree with the quarter before it."""
    time = time_axis(plot)
    current = -plot.real_vector("i(vsupply)")
    check_inside(time, *amplifying, f"{plot.path}: amplifying")
    check_inside(time, fall, off_stop, f"{plot.path}: entry")
    if amplifying[1] > fall:
        raise MeasureError(f"{plot.path}: the amplifying window ends after EN falls")

    amplifying_current = window_mean(time, current, *amplifying)
    if amplifying_current <= 0:
        raise MeasureError(f"{plot.path}: the supply delivers no current while amplifying")
    quarter = (off_stop - fall) / 4
    off_current = window_mean(time, current, off_stop - quarter, off_stop)
    earlier = window_mean(time, current, off_stop - 2 * quarter, off_stop - quarter)
    if abs(off_current - earlier) > current_tolerance:
        raise MeasureError(
            f"{plot.path}: not settled, the off current moved from {earlier * 1e6:.4g} uA to "
            f"{off_current * 1e6:.4g} uA between the last two quarters before {off_stop:g} s"
        )

    entry_charge = supply_charge(time, current, fall, off_stop) - off_current * (off_stop - fall)
    amplifying_charge = amplifying_current * reference
    return {
        "entry_charge_ratio": entry_charge / amplifying_charge,
        "entry_charge_nc": entry_charge * 1e9,
        "amplifying_charge_nc": amplifying_charge * 1e9,
        "off_current_entry_ua": off_current * 1e6,
        "i_amplifying_ma": amplifying_current * 1e3,
    }


def measure_edges(plot, windows, thin, thick, max_step, settled, settle_above=0.0):
    """Largest device voltages over the windows after each edge of EN. A window given a
    settling span must show that the edge has died away within it, in every peak at or
    above settle_above."""
    figures = {}
    worst = 0.0
    thick_worst = 0.0
    for name, start, stop, settle in windows:
        found = measure_stress(
            plot, start, stop, thin, max_step, settled if settle else np.inf, thick, settle, settle_above
        )
        figures[f"{name}_stress_v"] = found["stress_max_v"]
        worst = max(worst, found["stress_max_v"])
        if thick:
            figures[f"{name}_thick_stress_v"] = found["thick_stress_max_v"]
            thick_worst = max(thick_worst, found["thick_stress_max_v"])
    summary = {"edge_stress_max_v": worst}
    if thick:
        summary["edge_thick_stress_max_v"] = thick_worst
    return {**summary, **figures}
