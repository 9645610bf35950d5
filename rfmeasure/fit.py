"""Parameters of the behavioural model from block simulations."""

import math

import numpy as np
from scipy.constants import Boltzmann
from scipy.optimize import nnls

from rfmeasure import MeasureError
from rfmeasure.noise import STANDARD_TEMPERATURE

COMPRESSION_LIMIT_DB = 0.5
LEAST_CLEAN_POINTS = 3

# a product this far below the tones is numerical noise, 180 dB down
PRODUCT_FLOOR = 1e-9


def as_arrays(label, *arrays):
    converted = []
    for array in arrays:
        array = np.asarray(array)
        if array.ndim != 1 or len(array) == 0:
            raise MeasureError(f"{label}: expected a non-empty list of values")
        if len(array) != len(arrays[0]):
            raise MeasureError(f"{label}: lists of unequal length")
        if not np.all(np.isfinite(array)):
            raise MeasureError(f"{label}: a value is not finite")
        converted.append(array)
    return converted


def reactance_fit(omega, reactance):
    """a and b of a*w - b/w, least squares with neither negative."""
    # columns scaled to the centre, since w and 1/w differ by twenty decades
    center = np.sqrt(omega.min() * omega.max())
    design = np.column_stack((omega / center, -center / omega))
    (first, second), _ = nnls(design, reactance)
    return float(first / center), float(second * center)


def positive_result(label, **values):
    for name, value in values.items():
        if not math.isfinite(value) or value <= 0:
            raise MeasureError(f"{label}: fitted {name} of {value:g} is not positive")


def fit_series_rlc(frequency, impedance):
    """R, L and C of R + jwL + 1/(jwC), least squares over the points."""
    frequency, impedance = as_arrays("series rlc", frequency, impedance)
    if len(frequency) < 3 or np.any(frequency <= 0) or len(np.unique(frequency)) < 2:
        raise MeasureError("series rlc: needs three or more points at two or more positive frequencies")
    omega = 2 * np.pi * frequency

    # the reactance is linear in l and 1/c
    inductance, elastance = reactance_fit(omega, impedance.imag)
    resistance = float(np.mean(impedance.real))
    positive_result("series rlc", resistance=resistance, inductance=inductance, elastance=elastance)
    return {"r": resistance, "l": float(inductance), "c": float(1 / elastance)}


def series_rlc_impedance(frequency, r, l, c):
    omega = 2 * np.pi * np.asarray(frequency)
    return r + 1j * omega * l + 1 / (1j * omega * c)


def fit_output_network(frequency, node_impedance, transfer, load_impedance):
    """Rp, Lp and Cp of the parallel tank and the series Cs into the load.

    node_impedance is V/I at the node driven by a test current, transfer is
    V(load)/V(node), and load_impedance is what the series capacitor drives.
    """
    frequency, node_impedance, transfer, load_impedance = as_arrays(
        "output network", frequency, node_impedance, transfer, load_impedance
    )
    if len(frequency) < 3 or np.any(frequency <= 0) or len(np.unique(frequency)) < 2:
        raise MeasureError("output network: needs three or more points at two or more positive frequencies")
    if np.any(transfer == 0) or np.any(node_impedance == 0):
        raise MeasureError("output network: zero transfer or node impedance")
    omega = 2 * np.pi * frequency

    # series capacitor from the divider it forms with the load
    series_impedance = load_impedance * (1 / transfer - 1)
    elastance = float(np.mean(-series_impedance.imag * omega))

    # what is left at the node is the tank, linear in 1/rp, cp and 1/lp
    tank_admittance = 1 / node_impedance - 1 / (1 / (1j * omega / elastance) + load_impedance)
    capacitance, inverse_inductance = reactance_fit(omega, tank_admittance.imag)
    conductance = float(np.mean(tank_admittance.real))
    positive_result(
        "output network", series_elastance=elastance, conductance=conductance, inverse_inductance=inverse_inductance
    )
    return {"rp": 1 / conductance, "lp": float(1 / inverse_inductance), "cp": float(capacitance), "cs": 1 / elastance}


def capacitor_transfer(z_rlc, c, frequency):
    """Share of the input voltage that lies on the capacitor of the series RLC."""
    return (1 / (2j * np.pi * frequency * c)) / z_rlc


def fit_cubic(amplitude, gain, g1, limit_db=COMPRESSION_LIMIT_DB, least_points=LEAST_CLEAN_POINTS):
    """g3 of g1*v + g3*v^3 from a single-tone sweep.

    amplitude is the tone on the input capacitor at each step, gain is the
    fundamental out over the tone in at that step (any common scale). The
    fundamental of the cubic is g1*v + 3/4*g3*v^3, so the gain falls as
    1 + 3/4*(g3/g1)*v^2. Only the points within limit_db of the lowest step
    are fitted, because the cubic does not hold in hard compression.
    """
    amplitude, gain = as_arrays("compression sweep", amplitude, gain)
    if np.any(amplitude <= 0) or np.any(gain <= 0):
        raise MeasureError("compression sweep: amplitudes and gains must be positive")
    if np.any(np.diff(amplitude) <= 0):
        raise MeasureError("compression sweep: amplitudes must rise from step to step")
    if not math.isfinite(g1) or g1 <= 0:
        raise MeasureError(f"compression sweep: g1 of {g1:g} is not positive")

    change_db = 20 * np.log10(gain / gain[0])
    clean = np.abs(change_db) < limit_db
    # a point past the limit ends the clean run, so a later recovery is not used
    if not np.all(clean):
        clean[np.argmin(clean):] = False
    count = int(np.count_nonzero(clean))
    if count < least_points:
        raise MeasureError(
            f"compression sweep: {count} points within {limit_db:g} dB of small signal, fewer than {least_points}"
        )

    design = np.column_stack((np.ones(count), amplitude[clean] ** 2))
    (intercept, slope), *_ = np.linalg.lstsq(design, gain[clean], rcond=None)
    if intercept <= 0:
        raise MeasureError("compression sweep: fitted small-signal gain is not positive")
    return {"g3": float(4 / 3 * g1 * slope / intercept), "clean_points": count, "change_db": change_db}


def cubic_gain_change_db(amplitude, g1, g3):
    return 20 * np.log10(np.abs(1 + 0.75 * g3 / g1 * np.asarray(amplitude) ** 2))


def compression_point_dbm(power_dbm, change_db, compression_db=1.0):
    """Available power at which the gain has first fallen by compression_db.

    power_dbm are the steps of a rising sweep and change_db the gain at each
    step against the first. The crossing is interpolated between the two steps
    around it, linearly in gain ratio against power in watts, which is exact
    for a cubic.
    """
    power_dbm, change_db = as_arrays("compression point", power_dbm, change_db)
    if len(power_dbm) < 2 or np.any(np.diff(power_dbm) <= 0):
        raise MeasureError("compression point: needs two or more steps of rising power")
    if not compression_db > 0:
        raise MeasureError(f"compression point: {compression_db:g} dB is not a compression")
    compressed = np.flatnonzero(change_db <= -compression_db)
    if len(compressed) == 0:
        raise MeasureError(
            f"compression point: the gain never falls by {compression_db:g} dB "
            f"(least change {change_db.min():.3f} dB up to {power_dbm[-1]:g} dBm)"
        )
    last = int(compressed[0])
    if last == 0:
        raise MeasureError(f"compression point: the first step at {power_dbm[0]:g} dBm is already compressed")

    ratio = 10 ** (change_db[last - 1 : last + 1] / 20)
    watts = 10 ** (power_dbm[last - 1 : last + 1] / 10)
    target = 10 ** (-compression_db / 20)
    crossing = watts[0] + (target - ratio[0]) * (watts[1] - watts[0]) / (ratio[1] - ratio[0])
    return float(10 * np.log10(crossing))


def input_noise_current(noise_figure_db, source_ohms):
    """Noise current density (A/sqrt(Hz)) at the input that gives this noise figure.

    A noise current i at the input node refers to the source as a voltage i*Rs
    whatever the input impedance, so F = 1 + i^2*Rs/(4*k*T0).
    """
    if not math.isfinite(noise_figure_db) or noise_figure_db < 0:
        raise MeasureError(f"noise figure of {noise_figure_db:g} dB is not a noise figure")
    if not math.isfinite(source_ohms) or source_ohms <= 0:
        raise MeasureError(f"source of {source_ohms:g} ohm is not positive")
    factor = 10 ** (noise_figure_db / 10)
    return math.sqrt(4 * Boltzmann * STANDARD_TEMPERATURE * (factor - 1) / source_ohms)


def available_power_dbm(emf_amplitude, source_ohms):
    return 10 * np.log10(np.asarray(emf_amplitude) ** 2 / (8 * source_ohms) / 1e-3)


def two_tone_iip3(time, output, start, stop, low, high, tone_dbm):
    """IIP3 in dBm from the output of a two-tone run, worst of both sides.

    tone_dbm is the available power of each tone. The window must hold whole
    cycles of the tone spacing.
    """
    time, output = as_arrays("two-tone run", time, output)
    if not 0 < low < high:
        raise MeasureError(f"two-tone run: tones at {low:g} and {high:g} Hz are not two rising frequencies")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("two-tone run: time does not rise")
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"two-tone run: window {start:g} to {stop:g} s lies outside the run")
    spacing = high - low
    cycles = (stop - start) * spacing
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise MeasureError(f"two-tone run: window holds {cycles:.6g} cycles of the tone spacing, not a whole number")

    amplitude = {}
    for name, frequency in (("low", low), ("high", high), ("im3_low", 2 * low - high), ("im3_high", 2 * high - low)):
        amplitude[name] = fit_two_tone_component(time, output, start, stop, frequency, (low, high))
    fundamental = min(amplitude["low"], amplitude["high"])
    product = max(amplitude["im3_low"], amplitude["im3_high"])
    if not product > PRODUCT_FLOOR * fundamental:
        raise MeasureError("two-tone run: no third-order product at the output")
    return float(tone_dbm + 10 * np.log10(fundamental / product))


def fit_two_tone_component(time, values, start, stop, frequency, tones):
    """Amplitude at one frequency, fitted jointly with the tones and products."""
    low, high = tones
    frequencies = sorted({low, high, 2 * low - high, 2 * high - low, frequency})
    selected = (time >= start) & (time <= stop)
    sample_time = time[selected]
    spacing = np.diff(sample_time)
    weights = np.concatenate(([spacing[0]], spacing[:-1] + spacing[1:], [spacing[-1]])) / 2
    columns = [np.ones_like(sample_time)]
    for tone in frequencies:
        phase = 2 * np.pi * tone * sample_time
        columns += [np.cos(phase), np.sin(phase)]
    design = np.column_stack(columns)
    root = np.sqrt(weights)
    coefficients = np.linalg.lstsq(design * root[:, None], values[selected] * root, rcond=None)[0]
    index = 1 + 2 * frequencies.index(frequency)
    return float(np.hypot(coefficients[index], coefficients[index + 1]))
