"""Input level at which a device of the stress bench first reaches its voltage limit."""

import argparse
import re
import sys

from rfmeasure import MeasureError

STATES = {"1": "amplifying", "0": "power-down"}
RUN_LINE = re.compile(r"^stress (?P<corner>\S+) (?P<settings>[^:]*): (?P<figures>.*)$")
SETTING = re.compile(r"([a-z0-9_]+)=([^\s,]+)")


def number(text):
    return f"{float(text):g}"


def parse_runs(lines, figure="stress_max_v"):
    runs = {}
    for line in lines:
        match = RUN_LINE.match(line.strip())
        if not match:
            continue
        settings = dict(SETTING.findall(match["settings"]))
        if "enable" not in settings or "tone_dbm" not in settings:
            continue
        figures = dict(SETTING.findall(match["figures"]))
        key = (match["corner"], number(settings["enable"]), number(settings["tone_dbm"]))
        if key in runs:
            raise MeasureError(f"run {key} appears more than once")
        if figure not in figures:
            runs[key] = None
            continue
        try:
            runs[key] = float(figures[figure])
        except ValueError:
            raise MeasureError(f"garbled {figure} in {line.strip()!r}") from None
    return runs


def first_crossing(levels, values, limit):
    """Interpolated level at which values first reach limit, or None when they never do."""
    for index, value in enumerate(values):
        if value >= limit:
            if index == 0:
                return levels[0]
            below, above = values[index - 1], value
            fraction = (limit - below) / (above - below)
            return levels[index - 1] + fraction * (levels[index] - levels[index - 1])
    return None


def summarize(runs, corners, levels, limit, figure="stress_max_v"):
    missing = []
    lines = []
    for corner in corners:
        for enable, state in STATES.items():
            values = []
            for level in levels:
                value = runs.get((corner, enable, number(level)))
                if value is None:
                    missing.append(f"{corner} enable={enable} tone_dbm={level:g}")
                values.append(value)
            if any(value is None for value in values):
                continue
            crossing = first_crossing(levels, values, limit)
            largest = max(values)
            if crossing is None:
                lines.append(
                    f"{corner} {state}: {limit:g} V not reached from {levels[0]:g} to {levels[-1]:g} dBm "
                    f"(largest {largest:.3f} V)"
                )
            elif crossing == levels[0] and values[0] > limit:
                lines.append(
                    f"{corner} {state}: {limit:g} V already exceeded at {levels[0]:g} dBm, the lowest level "
                    f"({values[0]:.3f} V), so the crossing lies below the sweep"
                )
            else:
                index = next(position for position, value in enumerate(values) if value >= limit)
                lines.append(
                    f"{corner} {state}: {limit:g} V first reached at {crossing:.2f} dBm "
                    f"({values[index - 1]:.3f} V at {levels[index - 1]:g} dBm, "
                    f"{values[index]:.3f} V at {levels[index]:g} dBm)"
                )
    if missing:
        raise MeasureError(f"no {figure} from the runs " + ", ".join(missing))
    return lines


def build_parser():
    parser = argparse.ArgumentParser(prog="python3 -m rfmeasure.absolute_max", description=__doc__.splitlines()[0])
    parser.add_argument("log", help="output of the signoff sim runs")
    parser.add_argument("--corners", required=True, help="corners, with commas between them")
    parser.add_argument("--levels", required=True, help="tone levels in dBm, rising, with commas between them")
    parser.add_argument("--limit", type=float, default=2.0, help="voltage limit (default: 2.0)")
    parser.add_argument("--figure", default="stress_max_v", help="figure held to the limit (default: stress_max_v)")
    return parser


def main(arguments=None):
    options = build_parser().parse_args(arguments)
    try:
        levels = [float(level) for level in options.levels.split(",")]
        if len(levels) < 2 or any(low >= high for low, high in zip(levels, levels[1:])):
            raise MeasureError(f"levels {options.levels} do not rise")
        try:
            with open(options.log) as log:
                runs = parse_runs(log, options.figure)
        except OSError as error:
            raise MeasureError(f"{options.log}: {error.strerror}") from None
        lines = summarize(runs, options.corners.split(","), levels, options.limit, options.figure)
    except (MeasureError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
