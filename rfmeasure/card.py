"""Model card of lna.va from a run of the model bench, for system simulation."""

import argparse
import math
import sys
from pathlib import Path

from rfmeasure import MeasureError
from rfmeasure.model import PARAMETERS, card_lines
from rfmeasure.touchstone import core_netlist


def read_parameters(folder):
    path = Path(folder) / "parameters.txt"
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from error
    parameters = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        try:
            parameters[name] = float(value)
        except ValueError:
            equals = ""
        if not equals or not math.isfinite(parameters[name]):
            raise MeasureError(f"{path}: unparsed line {line!r}")
    if tuple(parameters) != PARAMETERS:
        raise MeasureError(f"{path}: parameters {', '.join(parameters)} are not those of lna.va")
    return parameters


def fitted_corner(folder):
    # the bench names its corner in the first line of model.spice
    path = Path(folder) / "model.spice"
    try:
        first = path.read_text().splitlines()[0]
    except (OSError, IndexError) as error:
        raise MeasureError(f"{path}: no model of the run") from error
    words = first.split()
    if "corner" not in words or words.index("corner") + 1 >= len(words):
        raise MeasureError(f"{path}: first line names no corner")
    return words[words.index("corner") + 1]


def write_card(folder, corner, command, out):
    folder = Path(folder)
    if fitted_corner(folder) != corner:
        raise MeasureError(f"{folder}: the run was fitted at corner {fitted_corner(folder)}, not {corner}")
    parameters = read_parameters(folder)
    lines = [
        f"* lna_model at corner {corner}, written by rfmeasure.card from {folder / 'parameters.txt'}"
        f" of the run '{command}', lna_core is the {core_netlist(folder)}",
        *card_lines(parameters),
    ]
    out = Path(out)
    try:
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text("\n".join(lines) + "\n")
    except OSError as error:
        raise MeasureError(f"{out}: {error.strerror}") from error
    return parameters


def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m rfmeasure.card", description="Write the model card of one corner from a model bench run."
    )
    parser.add_argument("--dir", required=True, help="run folder of the model bench at the corner")
    parser.add_argument("--corner", required=True, help="corner that the run was fitted at")
    parser.add_argument("--command", required=True, help="command of the run, for the card's first line")
    parser.add_argument("--out", required=True, help="card to write")
    options = parser.parse_args(arguments)
    try:
        write_card(options.dir, options.corner, options.command, options.out)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{options.out}: lna_model at corner {options.corner}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
