"""Supply power, bias and tone gain from transient runs."""

import numpy as np

from rfmeasure import MeasureError

SETTLING_LIMIT = 0.002
POINTS_PER_PERIOD = 20
SOURCE_RESIDUAL_LIMIT = 0.01


def time_axis(plot):
    time = plot.real_vector("time")
    if len(time) < 2 or np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise MeasureError(f"{plot.path}: time does not rise")
    return time


def check_inside(time, start, stop, label):
    slack = 1e-9 * (time[-1] - time[0])
    if not start < stop:
        raise MeasureError(f"{label} window {start:g} s to {stop:g} s is empty")
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(
            f"{label} window {start:g} s to {stop:g} s lies outside the run ({time[0]:g} s to {time[-1]:g} s)"
        )


def largest_step(time, start, stop):
    inside = time[(time > start) & (time < stop)]
    edges = np.concatenate(([start], inside, [stop]))
    return float(np.diff(edges).max())


def window_samples(time, values, start, stop):
    inside = (time > start) & (time < stop)
    edge_values = np.interp([start, stop], time, values)
    return (
        np.concatenate(([start], time[inside], [stop])),
        np.concatenate(([edge_values[0]], values[inside], [edge_values[1]])),
    )


def window_mean(time, values, start, stop):
    window_time, window_values = window_samples(time, values, start, stop)
    return float(np.trapezoid(window_values, window_time) / (stop - start))


def measure_power(plot, window, node_x_name="v(x)"):
    time = time_axis(plot)
    supply_voltage = plot.real_vector("v(vdd)")
    supply_current = plot.real_vector("i(vsupply)")
    return_current = plot.real_vector("i(lreturn)")
    node_x = plot.real_vector(node_x_name)

    stop = time[-1]
    middle = stop - window
    start = middle - window
    if start < time[0] - 1e-9 * (stop - time[0]):
        raise MeasureError(
            f"{plot.path}: run of {(stop - time[0]) * 1e9:g} ns is shorter than two {window * 1e9:g} ns windows"
        )
    start = max(start, time[0])
    for window_start, window_stop in ((start, middle), (middle, stop)):
        if np.count_nonzero((time >= window_start) & (time <= window_stop)) < 2:
            raise MeasureError(f"{plot.path}: fewer than two time points in the window from {window_start:g} s")

    # a source that delivers current reports it as negative
    power = -supply_voltage * supply_current
    previous = window_mean(time, power, start, middle)
    last = window_mean(time, power, middle, stop)
    if last <= 0:
        raise MeasureError(f"{plot.path}: supply delivers no power ({last * 1e3:g} mW)")
    if abs(last - previous) > SETTLING_LIMIT * last:
        raise MeasureError(
            f"{plot.path}: not settled, power moved from {previous * 1e3:.6g} mW to {last * 1e3:.6g} mW "
            f"between the last two {window * 1e9:g} ns windows"
        )

    return {
        "power_mw": last * 1e3,
        "i_m1_ma": window_mean(time, return_current, middle, stop) * 1e3,
        "v_x": window_mean(time, node_x, middle, stop),
    }


def fit_tone(time, values, start, stop, frequency):
    selected = (time >= start) & (time <= stop)
    sample_time = time[selected]
    sample_values = values[selected]
    spacing = np.diff(sample_time)
    weights = np.concatenate(([spacing[0]], spacing[:-1] + spacing[1:], [spacing[-1]])) / 2
    phase = 2 * np.pi * frequency * sample_time
    design = np.column_stack((np.ones_like(phase), np.cos(phase), np.sin(phase)))
    root = np.sqrt(weights)
    coefficients = np.linalg.lstsq(design * root[:, None], sample_values * root, rcond=None)[0]
    residual = sample_values - design @ coefficients
    amplitude = float(np.hypot(coefficients[1], coefficients[2]))
    residual_rms = float(np.sqrt(np.sum(weights * residual**2) / np.sum(weights)))
    return amplitude, residual_rms


def fit_phasor(time, values, start, stop, frequency):
    """Complex amplitude of values at frequency over the window, as a*cos(wt) - b*sin(wt) = Re((a + jb)e^jwt)."""
    selected = (time >= start) & (time <= stop)
    if np.count_nonzero(selected) < 8:
        raise MeasureError(f"fewer than 8 time points from {start:g} to {stop:g} s")
    phase = 2 * np.pi * frequency * time[selected]
    design = np.column_stack((np.ones_like(phase), np.cos(phase), -np.sin(phase)))
    coefficients = np.linalg.lstsq(design, values[selected], rcond=None)[0]
    return complex(coefficients[1], coefficients[2])


def measure_tran(plot, idle, tone, frequency, max_step, output_name="v(rfout)"):
    time = time_axis(plot)
    output = plot.real_vector(output_name)
    figures = {}

    if idle is not None:
        start, stop = idle
        check_inside(time, start, stop, f"{plot.path}: idle")
        step = largest_step(time, start, stop)
        if step > max_step * (1 + 1e-6):
            raise MeasureError(f"{plot.path}: idle window has a {step:g} s step, above the {max_step:g} s limit")
        _, idle_values = window_samples(time, output, start, stop)
        figures["idle_mv"] = float(idle_values.max() - idle_values.min()) * 1e3

    if tone is not None:
        source = plot.real_vector("v(source)")
        start, stop = tone
        check_inside(time, start, stop, f"{plot.path}: tone")
        period = 1 / frequency
        if stop - start < 2 * period * (1 - 1e-9):
            raise MeasureError(f"{plot.path}: tone window holds {(stop - start) / period:.3g} cycles, fewer than 2")
        step = largest_step(time, start, stop)
        if step > period / POINTS_PER_PERIOD * (1 + 1e-6):
            raise MeasureError(
                f"{plot.path}: tone window has a {step:g} s step, sparser than {POINTS_PER_PERIOD} points per period"
            )
        source_amplitude, source_residual = fit_tone(time, source, start, stop, frequency)
        if source_amplitude == 0:
            raise MeasureError(f"{plot.path}: v(source) has no tone at {frequency:g} Hz in the tone window")
        if source_residual > SOURCE_RESIDUAL_LIMIT * source_amplitude:
            raise MeasureError(
                f"{plot.path}: v(source) is not a clean {frequency:g} Hz tone in the tone window "
                f"(residual {source_residual / source_amplitude:.3g} of its amplitude)"
            )
        output_amplitude, _ = fit_tone(time, output, start, stop, frequency)
        # the output sits on a matched load, so it sees half the source EMF
        figures["gain_db"] = float(20 * np.log10(2 * output_amplitude / source_amplitude))

    return figures
