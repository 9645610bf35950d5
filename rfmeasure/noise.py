"""Noise figure from the input-referred noise of a .noise sweep."""

import numpy as np
from scipy.constants import Boltzmann

from rfmeasure import BAND_START, BAND_STOP, MeasureError
from rfmeasure.sweep import check_ascending, covering

STANDARD_TEMPERATURE = 290.0


def noise_factor(input_density, source_ohms):
    return 1 + input_density**2 / (4 * Boltzmann * STANDARD_TEMPERATURE * source_ohms)


def noise_figure_db(plot, source_ohms, start=None, stop=None):
    """Frequency and noise figure of a .noise sweep, over start to stop when given."""
    frequency = plot.real_vector("frequency")
    density = plot.real_vector("inoise_spectrum")
    check_ascending(frequency, plot.path)
    if np.any(density < 0):
        raise MeasureError(f"{plot.path}: inoise_spectrum holds negative values")
    if start is not None:
        inside = covering(frequency, start, stop, plot.path)
        frequency, density = frequency[inside], density[inside]
    return frequency, 10 * np.log10(noise_factor(density, source_ohms))


def measure(plot, source_ohms):
    _, figure = noise_figure_db(plot, source_ohms, BAND_START, BAND_STOP)
    return {"nf_band_db": float(figure.max())}
