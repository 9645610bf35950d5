"""Gain, band match and Rollett stability from .sp sweeps."""

import numpy as np
import skrf

from rfmeasure import BAND_START, BAND_STOP, CENTER, MeasureError
from rfmeasure.sweep import check_ascending, covering, gigahertz, point_at

WIDE_START = 0.1e9
SPLIT = 20e9
WIDE_STOP = 60e9


def two_port(plot, input_port, output_port):
    if not plot.is_complex:
        raise MeasureError(f"{plot.path}: S-parameters must be complex, the file is real")
    frequency = plot.real_vector("frequency")
    check_ascending(frequency, plot.path)
    ports = (input_port, output_port)
    s = np.empty((len(frequency), 2, 2), dtype=complex)
    for row, port_out in enumerate(ports):
        for column, port_in in enumerate(ports):
            s[:, row, column] = plot.vector(f"s_{port_out}_{port_in}")
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=50)


def stability(network, label):
    s = network.s
    transfer = np.abs(s[:, 0, 1] * s[:, 1, 0])
    if np.any(transfer == 0):
        first = network.f[np.argmax(transfer == 0)]
        raise MeasureError(f"{label}: S12*S21 is zero at {gigahertz(first)}, so K is undefined")
    delta = np.abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0])
    return network.stability, delta


def measure(wide_plot, band_plot, input_port, output_port):
    band = two_port(band_plot, input_port, output_port)
    wide = two_port(wide_plot, input_port, output_port)

    center = point_at(band.f, CENTER, band_plot.path)
    in_band = covering(band.f, BAND_START, BAND_STOP, band_plot.path)
    if band.s[center, 1, 0] == 0:
        raise MeasureError(f"{band_plot.path}: S21 is zero at {gigahertz(CENTER)}")
    for index, name in ((0, "S11"), (1, "S22")):
        if np.any(band.s[in_band, index, index] == 0):
            raise MeasureError(f"{band_plot.path}: {name} is zero in the band, its level in dB is undefined")

    low = covering(wide.f, WIDE_START, SPLIT, wide_plot.path)
    high = covering(wide.f, SPLIT, WIDE_STOP, wide_plot.path)
    k, delta = stability(wide, wide_plot.path)

    # input impedance at the pad, for the transmit match in power-down
    reflection = band.s[center, 0, 0]
    impedance = band.z0[center, 0] * (1 + reflection) / (1 - reflection)

    return {
        "s21_db": float(band.s_db[center, 1, 0]),
        "s11_band_db": float(band.s_db[in_band, 0, 0].max()),
        "s22_band_db": float(band.s_db[in_band, 1, 1].max()),
        "k_min": float(k[low].min()),
        "delta_max": float(delta[low].max()),
        "k_min_60ghz": float(k[high].min()),
        "delta_max_60ghz": float(delta[high].max()),
        "z_in_real_ohm": float(impedance.real),
        "z_in_imag_ohm": float(impedance.imag),
    }
