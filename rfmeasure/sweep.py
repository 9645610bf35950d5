"""Checks and selections on a frequency sweep."""

import numpy as np

from rfmeasure import FREQUENCY_TOLERANCE, MeasureError


def gigahertz(frequency):
    return f"{frequency / 1e9:.6g} GHz"


def check_ascending(frequency, label):
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{label}: frequency is not a rising sweep of two or more points")


def covering(frequency, start, stop, label):
    if frequency[0] > start + FREQUENCY_TOLERANCE or frequency[-1] < stop - FREQUENCY_TOLERANCE:
        raise MeasureError(
            f"{label}: sweep {gigahertz(frequency[0])} to {gigahertz(frequency[-1])} "
            f"does not cover {gigahertz(start)} to {gigahertz(stop)}"
        )
    return (frequency >= start - FREQUENCY_TOLERANCE) & (frequency <= stop + FREQUENCY_TOLERANCE)


def point_at(frequency, target, label):
    index = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[index] - target) > FREQUENCY_TOLERANCE:
        raise MeasureError(
            f"{label}: no point within {FREQUENCY_TOLERANCE:g} Hz of {gigahertz(target)} "
            f"(nearest is {frequency[index]:.9g} Hz)"
        )
    return index
