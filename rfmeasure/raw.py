"""Reader for ngspice ASCII rawfiles."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from rfmeasure import MeasureError

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
NON_FINITE = re.compile(r"[+-]?(?:nan|inf|infinity)", re.IGNORECASE)
HEADER_KEYS = {"title", "date", "plotname", "flags", "no. variables", "no. points", "dimensions", "command", "option"}
REPEATABLE_KEYS = {"command", "option"}


@dataclass
class Plot:
    path: Path
    title: str
    plotname: str
    is_complex: bool
    names: list
    columns: list

    @property
    def points(self):
        return len(self.columns[0])

    def vector(self, name):
        wanted = name.lower()
        matches = [column for vector_name, column in zip(self.names, self.columns) if vector_name.lower() == wanted]
        if not matches:
            raise MeasureError(f"{self.path}: no vector {name} (it holds {', '.join(self.names)})")
        if any(not np.array_equal(matches[0], other) for other in matches[1:]):
            raise MeasureError(f"{self.path}: vector {name} appears more than once with different values")
        return matches[0]

    def real_vector(self, name):
        values = self.vector(name)
        if np.iscomplexobj(values):
            if np.any(values.imag != 0):
                raise MeasureError(f"{self.path}: vector {name} has an imaginary part")
            return values.real.copy()
        return values


def parse_number(text):
    if NON_FINITE.fullmatch(text):
        raise ValueError(f"non-finite value {text!r}")
    if not NUMBER.fullmatch(text):
        raise ValueError(f"garbled number {text!r}")
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(f"non-finite value {text!r}")
    return value


def parse_value(text, is_complex):
    parts = text.split(",")
    if len(parts) != (2 if is_complex else 1):
        kind = "complex" if is_complex else "real"
        raise ValueError(f"garbled {kind} value {text!r}")
    if is_complex:
        return complex(parse_number(parts[0]), parse_number(parts[1]))
    return parse_number(parts[0])


def parse_count(text, where):
    if not re.fullmatch(r"\d+", text):
        raise MeasureError(f"{where}: garbled count {text!r}")
    return int(text)


def read(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        data = path.read_bytes()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from error
    if not data:
        raise MeasureError(f"{path}: empty file")
    try:
        text = data.decode("ascii")
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not an ASCII rawfile (the deck must set filetype=ascii before write)") from None

    # ngspice ends every value line with a newline, so a missing one means the file was cut
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: truncated, the last line is incomplete")
    lines = text[:-1].split("\n")
    position = 0

    def where():
        return f"{path}:{position}"

    def next_line(purpose):
        nonlocal position
        if position == len(lines):
            raise MeasureError(f"{path}: truncated, the file ends before {purpose}")
        position += 1
        return lines[position - 1]

    # header
    header = {}
    while True:
        line = next_line("the variable list")
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        value = value.strip()
        if key == "variables" and colon:
            if value:
                raise MeasureError(f"{where()}: unexpected text after Variables: {value!r}")
            break
        if not colon or key not in HEADER_KEYS:
            raise MeasureError(f"{where()}: unexpected header line {line!r}")
        if key in header and key not in REPEATABLE_KEYS:
            raise MeasureError(f"{where()}: repeated header line {line!r}")
        header[key] = value
    for key in ("plotname", "flags", "no. variables", "no. points"):
        if key not in header:
            raise MeasureError(f"{path}: header has no {key.title()} line")
    if "dimensions" in header:
        raise MeasureError(f"{path}: multi-dimensional plots are not supported")
    flags = header["flags"].lower().split()
    kinds = [flag for flag in flags if flag in ("real", "complex")]
    if len(kinds) != 1 or any(flag not in ("real", "complex", "padded", "unpadded") for flag in flags):
        raise MeasureError(f"{path}: unexpected flags {header['flags']!r}")
    is_complex = kinds[0] == "complex"
    variable_count = parse_count(header["no. variables"], f"{path}: No. Variables")
    point_count = parse_count(header["no. points"], f"{path}: No. Points")
    if variable_count == 0 or point_count == 0:
        raise MeasureError(f"{path}: plot holds no data ({variable_count} variables, {point_count} points)")

    # variables
    names = []
    for index in range(variable_count):
        fields = next_line(f"variable {index}").split()
        if len(fields) < 3 or fields[0] != str(index):
            raise MeasureError(f"{where()}: garbled variable line {lines[position - 1]!r}")
        names.append(fields[1])
    line = next_line("the values")
    if line.strip().lower() == "binary:":
        raise MeasureError(f"{path}: binary rawfile (the deck must set filetype=ascii before write)")
    if line.strip().lower() != "values:":
        raise MeasureError(f"{where()}: expected Values:, found {line!r}")

    # values
    rows = []
    for point in range(point_count):
        while position < len(lines) and not lines[position].strip():
            position += 1
        if position + variable_count > len(lines):
            raise MeasureError(f"{path}: truncated, {point} of {point_count} points")
        block = lines[position:position + variable_count]
        first = block[0].split()
        if len(first) != 2 or first[0] != str(point):
            raise MeasureError(f"{path}:{position + 1}: expected the start of point {point}, found {block[0]!r}")
        fields = [first[1]] + [line.strip() for line in block[1:]]
        try:
            rows.append([parse_value(field, is_complex) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}: point {point}: {error}") from None
        position += variable_count
    for line in lines[position:]:
        position += 1
        if line.strip():
            if line.lower().startswith("title:"):
                raise MeasureError(f"{where()}: file holds more than one plot")
            raise MeasureError(f"{where()}: unexpected line after the last point {line!r}")

    table = np.array(rows, dtype=complex if is_complex else float)
    return Plot(
        path=path,
        title=header.get("title", ""),
        plotname=header["plotname"],
        is_complex=is_complex,
        names=names,
        columns=[table[:, index].copy() for index in range(variable_count)],
    )
