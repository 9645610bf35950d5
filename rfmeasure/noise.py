"""Noise figure from the input-referred noise of a .noise sweep."""

import numpy as np
from scipy.constants import Boltzmann

from rfmeasure import BAND_START, BAND_STOP, MeasureError
from rfmeasure.sweep import check_ascending, covering

STANDARD_TEMPERATURE = 290.0


def noise_factor(input_density, source_ohms):
    return 1 + input_density**2 / (4 * Boltzmann * STANDARD_TEMPERATURE * source_ohms)


def measure(plot, source_ohms):
    frequency = plot.real_vector("frequency")
    density = plot.real_vector("inoise_spectrum")
    check_ascending(frequency, plot.path)
    if np.any(density < 0):
        raise MeasureError(f"{plot.path}: inoise_spectrum holds negative values")
    in_band = covering(frequency, BAND_START, BAND_STOP, plot.path)
    return {"nf_band_db": float(10 * np.log10(noise_factor(density[in_band], source_ohms).max()))}
