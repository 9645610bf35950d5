"""Compare the IIP3 of the transistors' two-tone run with that of the fitted model."""

import csv
import sys

LIMIT_DB = 1.0


def value(path, row, corner="tt"):
    with open(path, newline="") as table:
        for record in csv.DictReader(table):
            if record["row"] == row and record["where"] == corner:
                return float(record["value"])
    sys.exit(f"error: {path} has no row {row} at {corner}")


def main(transistor_values, model_values):
    transistors = value(transistor_values, "iip3_transistors_dbm")
    model = value(model_values, "iip3_dbm")
    difference = model - transistors
    print(f"iip3 of the transistors, two tones of -30 dBm at tt: {transistors:.2f} dBm")
    print(f"iip3 of the fitted model at tt: {model:.2f} dBm")
    if abs(difference) <= LIMIT_DB:
        print(f"pass: the model is {difference:+.2f} dB from the transistors, within {LIMIT_DB:g} dB")
        return 0
    print(f"miss: the model is {difference:+.2f} dB from the transistors, beyond {LIMIT_DB:g} dB")
    return 1


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: two_tone.py TRANSISTOR_VALUES_CSV MODEL_VALUES_CSV")
    sys.exit(main(*sys.argv[1:]))
