"""Figures of merit from ngspice rawfiles of the cacao-tank benches."""

BAND_START = 2.400e9
BAND_STOP = 2.4835e9
CENTER = 2.44e9
FREQUENCY_TOLERANCE = 1e3


class MeasureError(Exception):
    pass
