"""Figures of merit from ngspice rawfiles of the cacao-tank benches."""

BAND_START = 2.400e9
BAND_STOP = 2.4835e9
CENTER = 2.44e9
FREQUENCY_TOLERANCE = 1e3


class MeasureError(Exception):
    pass


def report(measure):
    """Print the figures that measure() returns, or its error; the exit status."""
    import math
    import sys

    try:
        figures = measure()
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite ({value})")
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    # print every digit, so a figure at its limit is never rounded across it
    for name, value in figures.items():
        print(f"{name} = {float(value)!r}")
    return 0
