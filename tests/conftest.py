import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
CASES = ROOT / "tests" / "cases"
NGSPICE_ERROR = re.compile(r"^\s*error|fatal", re.IGNORECASE | re.MULTILINE)

# keep numpy in the measurement subprocesses on one core
for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[variable] = "1"


@dataclass
class Result:
    returncode: int
    stdout: str
    stderr: str

    @property
    def figures(self):
        assert self.returncode == 0, self.stderr
        assert not self.stderr, self.stderr
        figures = {}
        for line in self.stdout.splitlines():
            name, equals, value = line.partition(" = ")
            assert equals and re.fullmatch(r"[a-z0-9_]+", name), f"unexpected output line {line!r}"
            figures[name] = float(value)
        return figures


def write_raw(path, plotname, vectors, is_complex=False):
    columns = [np.asarray(values) for _, _, values in vectors]
    points = len(columns[0])
    assert all(len(column) == points for column in columns)
    lines = [
        "Title: synthetic case",
        f"Plotname: {plotname}",
        f"Flags: {'complex' if is_complex else 'real'}",
        f"No. Variables: {len(vectors)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind, _) in enumerate(vectors)]
    lines.append("Values:")
    for point in range(points):
        for index, column in enumerate(columns):
            value = column[point]
            text = f"{value.real:.15e},{value.imag:.15e}" if is_complex else f"{value:.15e}"
            lines.append(f" {point}\t{text}" if index == 0 else f"\t{text}")
        lines.append("")
    Path(path).write_text("\n".join(lines) + "\n")


def run_ngspice(deck, folder, replacements=()):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = (CASES / deck).read_text()
    for old, new in replacements:
        assert old in text, f"{deck} has no {old!r}"
        text = text.replace(old, new)
    (folder / deck).write_text(text)
    process = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=120)
    output = process.stdout + process.stderr
    assert process.returncode == 0, output
    assert not NGSPICE_ERROR.search(output), output
    return folder


def run_rfmeasure(kind, folder, *options, use_environment=True):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        if use_environment:
            environment["SIGNOFF_DIR"] = str(folder)
        else:
            options = ("--dir", str(folder)) + tuple(options)
    process = subprocess.run(
        [sys.executable, "-m", "rfmeasure", kind, *map(str, options)],
        cwd=ROOT,
        env=environment,
        capture_output=True,
        text=True,
        timeout=120,
    )
    return Result(process.returncode, process.stdout, process.stderr)


def assert_refused(result, phrase=""):
    assert result.returncode != 0, result.stdout
    assert result.stderr.startswith("error:"), result.stderr
    assert phrase.lower() in result.stderr.lower(), result.stderr
    assert not result.stdout.strip(), result.stdout


@pytest.fixture(scope="session")
def raw_file():
    return write_raw


@pytest.fixture(scope="session")
def ngspice():
    return run_ngspice


@pytest.fixture(scope="session")
def rfmeasure():
    return run_rfmeasure


@pytest.fixture(scope="session")
def refused():
    return assert_refused


@pytest.fixture(scope="session")
def amplifier_runs(tmp_path_factory):
    base = tmp_path_factory.mktemp("amplifier")
    forward = run_ngspice("feedback_amplifier_sp.cir", base / "forward")
    swapped = run_ngspice(
        "feedback_amplifier_sp.cir",
        base / "swapped",
        replacements=(("portnum 1", "portnum @"), ("portnum 2", "portnum 1"), ("portnum @", "portnum 2")),
    )
    return forward, swapped

