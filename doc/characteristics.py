"""Print the datasheet's tables from the values of a sign-off run."""

import argparse
import csv
import sys
from collections import defaultdict
from pathlib import Path

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]

# label, row, unit, source, digits
CHARACTERISTICS = [
    ("S21 at 2.44 GHz", "s21_db", "dB", "extracted", 2),
    ("S11, worst over the band", "s11_band_db", "dB", "extracted", 1),
    ("noise figure, worst over the band", "nf_band_db", "dB", "extracted", 2),
    ("noise figure without the Lr tank", "nf_without_tank_db", "dB", "extracted", 2),
    ("Rollett K, least from 0.1 to 20 GHz", "rollett_k", "", "extracted", 2),
    ("\\|delta\\|, greatest from 0.1 to 20 GHz", "rollett_delta", "", "extracted", 3),
    ("Rollett K, least from 20 to 60 GHz", "k_min_60ghz", "", "extracted", 2),
    ("transient gain of a -40 dBm tone after power-up", "function_db", "dB", "extracted", 1),
    ("output with no input after power-up, peak to peak", "idle_output_mv", "mV", "extracted", 2),
    ("supply power with the reference branch", "power_corners_mw", "mW", "extracted", 2),
    ("IIP3", "iip3_dbm", "dBm", "model", 1),
    ("fT of M1 at its bias", "ft_bias_ghz", "GHz", "extracted", 1),
    ("peak fT of M1 at its VDS", "ft_peak_ghz", "GHz", "extracted", 1),
    ("current density of M1", "density_bias_ua_um", "uA/um", "extracted", 1),
    ("VDS - VDSAT of M1", "headroom_m1_v", "V", "extracted", 2),
    ("VDS - VDSAT of M2", "headroom_m2_v", "V", "extracted", 2),
]

# label, row, unit, worst is the least
PACKAGE = [
    ("S21 at 2.44 GHz", "s21_package_db", "dB", True),
    ("S11, worst over the band", "s11_band_package_db", "dB", False),
    ("noise figure, worst over the band", "nf_band_package_db", "dB", False),
    ("Rollett K, least from 0.1 to 20 GHz", "rollett_k_package", "", True),
    ("Rollett K, least from 20 to 60 GHz", "k_min_60ghz_package", "", True),
    ("change of S21 from no VDD bond to 1 nH", "s21_vdd_bond_shift_db", "dB", False),
]

AGREEMENT = [
    ("\\|S21 of the model - S21 of the transistors\\| at 2.44 GHz", "model_s21_error_db", "dB"),
    ("\\|worst S11 of the model - that of the transistors\\|", "model_s11_band_error_db", "dB"),
    ("\\|noise figure of the model - that of the transistors\\|, greatest", "model_nf_band_error_db", "dB"),
    ("\\|gain compression of the model - that of the transistors\\|, to 1 dB", "model_compression_error_db", "dB"),
]

# parameter, label, unit, scale
PARAMETERS = [
    ("rin", "input resistance, noiseless", "ohm", 1),
    ("lin", "input inductance", "nH", 1e9),
    ("cin", "input capacitance", "pF", 1e12),
    ("g1", "linear transconductance", "mS", 1e3),
    ("g3", "cubic transconductance", "mS/V²", 1e3),
    ("rp", "output tank resistance", "ohm", 1),
    ("lp", "output tank inductance", "nH", 1e9),
    ("cp", "output tank capacitance", "pF", 1e12),
    ("cs", "output series capacitance", "pF", 1e12),
    ("noise_current", "noise current density at the input", "pA/√Hz", 1e12),
]


def read_values(path):
    values = defaultdict(dict)
    try:
        with open(path, newline="") as table:
            for record in csv.DictReader(table):
                values[record["row"]][record["where"]] = float(record["value"])
    except (OSError, KeyError, ValueError) as error:
        sys.exit(f"error: {path}: {error}")
    return values


def corner_values(values, row):
    found = values.get(row, {})
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        sys.exit(f"error: row {row} has no value at {', '.join(missing)}")
    return [found[corner] for corner in CORNERS]


def worst_by_corner(values, row, least):
    found = values.get(row, {})
    result = []
    for corner in CORNERS:
        cases = [value for where, value in found.items() if where.split()[0] == corner]
        if not cases:
            sys.exit(f"error: row {row} has no value at {corner}")
        result.append(min(cases) if least else max(cases))
    return result


def number(value, digits):
    return f"{value:.{digits}f}" if abs(value) >= 10 ** -digits else f"{value:.2g}"


def characteristics(values):
    lines = ["| Characteristic | Min | Typ | Max | Unit | From |", "|---|---|---|---|---|---|"]
    for label, row, unit, source, digits in CHARACTERISTICS:
        corners = corner_values(values, row)
        cells = [number(value, digits) for value in (min(corners), corners[0], max(corners))]
        lines.append(f"| {label} | {' | '.join(cells)} | {unit} | {source} |")

    samples = [value for where, value in values.get("power_mismatch_mw", {}).items() if where.startswith("tt sample")]
    if len(samples) != 16:
        sys.exit(f"error: power_mismatch_mw has {len(samples)} samples at tt, not 16")
    lines.append(
        f"| supply power, 16 mismatch samples at tt | {min(samples):.2f} | | {max(samples):.2f} | mW | extracted |"
    )
    return lines


def per_corner(values, rows):
    lines = ["| | " + " | ".join(CORNERS) + " | Unit |", "|---|" + "---|" * (len(CORNERS) + 1)]
    for label, row, unit, least in rows:
        cells = [f"{value:.2f}" for value in worst_by_corner(values, row, least)]
        lines.append(f"| {label} | {' | '.join(cells)} | {unit} |")
    return lines


def agreement(values):
    lines = ["| | " + " | ".join(CORNERS) + " | Unit |", "|---|" + "---|" * (len(CORNERS) + 1)]
    for label, row, unit in AGREEMENT:
        cells = [f"{value:.2f}" for value in corner_values(values, row)]
        lines.append(f"| {label} | {' | '.join(cells)} | {unit} |")
    return lines


def read_parameters(path):
    parameters = {}
    try:
        for line in path.read_text().splitlines():
            name, equals, value = line.partition(" = ")
            if not equals:
                raise ValueError(f"unparsed line {line!r}")
            parameters[name] = float(value)
    except (OSError, ValueError) as error:
        sys.exit(f"error: {path}: {error}")
    return parameters


def parameters(spec):
    by_corner = [read_parameters(spec / "model" / corner / "parameters.txt") for corner in CORNERS]
    lines = ["| Parameter | Meaning | " + " | ".join(CORNERS) + " | Unit |", "|---|---|" + "---|" * (len(CORNERS) + 1)]
    for name, label, unit, scale in PARAMETERS:
        cells = []
        for found in by_corner:
            if name not in found:
                sys.exit(f"error: model parameter {name} is missing")
            cells.append(f"{found[name] * scale:.3g}")
        lines.append(f"| {name} | {label} | {' | '.join(cells)} | {unit} |")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", nargs="?", default="build/signoff/lna/spec", help="spec folder of a sign-off run")
    spec = Path(parser.parse_args().spec)
    values = read_values(spec / "values.csv")
    for title, lines in (
        ("Electrical characteristics", characteristics(values)),
        ("In the package, worst over the bond ranges", per_corner(values, PACKAGE)),
        ("Model against transistors", agreement(values)),
        ("Model parameters", parameters(spec)),
    ):
        print(f"{title}\n")
        print("\n".join(lines))
        print()


if __name__ == "__main__":
    main()
