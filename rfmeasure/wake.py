"""Off current in power-down and wake-up time after EN rises."""

import numpy as np

from rfmeasure import MeasureError
from rfmeasure.transient import (
    POINTS_PER_PERIOD,
    SOURCE_RESIDUAL_LIMIT,
    check_inside,
    fit_tone,
    largest_step,
    time_axis,
    window_mean,
)


def measure_off(plot, start, stop, nodes, current_tolerance, node_tolerance):
    time = time_axis(plot)
    check_inside(time, start, stop, f"{plot.path}: off")
    middle = (start + stop) / 2
    for window_start, window_stop in ((start, middle), (middle, stop)):
        if np.count_nonzero((time >= window_start) & (time <= window_stop)) < 2:
            raise MeasureError(f"{plot.path}: fewer than two time points in the off window from {window_start:g} s")

    supply = plot.real_vector("v(vdd)")
    enable = plot.real_vector("v(en)")
    inside = (time >= start) & (time <= stop)
    if np.any(enable[inside] >= supply[inside] / 2):
        raise MeasureError(f"{plot.path}: EN is not low over the off window")

    # a source that delivers current reports it as negative
    current = -plot.real_vector("i(vsupply)")
    previous = window_mean(time, current, start, middle)
    last = window_mean(time, current, middle, stop)
    if abs(last - previous) > current_tolerance:
        raise MeasureError(
            f"{plot.path}: not settled, the off current moved from {previous * 1e6:.6g} uA to {last * 1e6:.6g} uA "
            f"between the two off windows, more than {current_tolerance * 1e6:g} uA"
        )
    figures = {"off_current_ua": last * 1e6, "off_current_earlier_ua": previous * 1e6}

    for name, vector in nodes:
        voltage = plot.real_vector(vector)
        moved = window_mean(time, voltage, middle, stop) - window_mean(time, voltage, start, middle)
        if abs(moved) > node_tolerance:
            raise MeasureError(
                f"{plot.path}: not settled, {vector} moved by {moved * 1e3:.3g} mV between the two off windows, "
                f"more than {node_tolerance * 1e3:g} mV"
            )
        figures[f"v_{name}_off_v"] = float(np.interp(stop, time, voltage))
    return figures


def enable_rise(time, enable, supply, after):
    high = enable >= supply / 2
    rising = np.flatnonzero(~high[:-1] & high[1:] & (time[1:] > after))
    if not len(rising):
        raise MeasureError("EN does not rise through half the supply after the off window")
    index = rising[0]
    if not np.all(high[index + 1:]):
        raise MeasureError("EN falls again after it rises")
    before = enable[index] - supply[index] / 2
    after_rise = enable[index + 1] - supply[index + 1] / 2
    fraction = before / (before - after_rise)
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def envelope(time, values, start, stop, frequency, periods):
    length = periods / frequency
    count = int((stop - start) / length * (1 + 1e-9))
    centres = start + length * (np.arange(count) + 0.5)
    amplitudes = np.array(
        [fit_tone(time, values, centre - length / 2, centre + length / 2, frequency)[0] for centre in centres]
    )
    return centres, amplitudes


def settling_time(centres, error_db, limit_db):
    outside = np.flatnonzero(np.abs(error_db) > limit_db)
    if not len(outside):
        return None
    last = outside[-1]
    if last == len(centres) - 1:
        return float(centres[-1])

    # crossing between the last window outside the band and the next one
    before, after = abs(error_db[last]), abs(error_db[last + 1])
    fraction = (before - limit_db) / (before - after)
    return float(centres[last] + fraction * (centres[last + 1] - centres[last]))


def measure_wake(plot, off_stop, frequency, periods, final_window, settled_db, limits_db, output_name):
    time = time_axis(plot)
    supply = plot.real_vector("v(vdd)")
    enable = plot.real_vector("v(en)")
    output = plot.real_vector(output_name)
    source = plot.real_vector("v(source)")
    try:
        rise = enable_rise(time, enable, supply, off_stop)
    except MeasureError as error:
        raise MeasureError(f"{plot.path}: {error}") from None

    stop = time[-1]
    period = 1 / frequency
    if stop - rise < 2 * final_window + periods * period:
        raise MeasureError(
            f"{plot.path}: run ends {(stop - rise) * 1e9:.4g} ns after EN rises, "
            f"too short for the envelope and two {final_window * 1e9:g} ns final windows"
        )
    step = largest_step(time, rise, stop)
    if step > period / POINTS_PER_PERIOD * (1 + 1e-6):
        raise MeasureError(
            f"{plot.path}: the run after EN rises has a {step:g} s step, "
            f"sparser than {POINTS_PER_PERIOD} points per period"
        )

    # final amplitude from whole periods at the end of the run
    final_periods = max(1, int(final_window * frequency))
    final_length = final_periods * period
    final_start = stop - final_length
    earlier_start = final_start - final_length
    check_inside(time, earlier_start, stop, f"{plot.path}: final")
    source_amplitude, source_residual = fit_tone(time, source, final_start, stop, frequency)
    if source_amplitude == 0 or source_residual > SOURCE_RESIDUAL_LIMIT * source_amplitude:
        raise MeasureError(f"{plot.path}: v(source) is not a clean {frequency:g} Hz tone at the end of the run")
    final, _ = fit_tone(time, output, final_start, stop, frequency)
    earlier, _ = fit_tone(time, output, earlier_start, final_start, frequency)
    if final <= 0 or earlier <= 0:
        raise MeasureError(f"{plot.path}: {output_name} holds no tone at the end of the run")
    change = 20 * np.log10(final / earlier)
    if abs(change) > settled_db:
        raise MeasureError(
            f"{plot.path}: not settled, the output amplitude moved by {change:.3g} dB between the last two "
            f"{final_length * 1e9:.4g} ns windows, more than {settled_db:g} dB"
        )

    centres, amplitudes = envelope(time, output, rise, stop, frequency, periods)
    with np.errstate(divide="ignore"):
        error_db = 20 * np.log10(amplitudes / final)
    figures = {}
    for name, limit_db in limits_db:
        settled = settling_time(centres, error_db, limit_db)
        if settled is None:
            raise MeasureError(
                f"{plot.path}: the output is within {limit_db:g} dB of its final amplitude from EN's rise on, "
                "so the run shows no wake-up"
            )
        if settled > earlier_start:
            raise MeasureError(
                f"{plot.path}: not settled, the output is {limit_db:g} dB or more from its final amplitude "
                "within the final windows"
            )
        figures[name] = (settled - rise) * 1e9
    return figures
