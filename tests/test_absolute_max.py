import subprocess
import sys

import pytest

from conftest import ROOT

LEVELS = [-10, -8, -6, -4]


def run_line(corner, enable, level, stress_max):
    return (
        f"stress {corner} enable={enable:.1f}, tone_dbm={level}: m1_vgs_v=0.9, vgs_max_v=1.2, vgd_max_v=1.1, "
        f"vds_max_v=1.3, stress_max_v={stress_max}, thick_stress_max_v={2.5 * stress_max:.4f}\n"
    )


def write_log(path, amplifying, power_down, corner="tt", skip=None):
    lines = ["Not a sign-off. Schematic of lna_core\n", "row stress_amplifying_v, missed at tt\n"]
    for enable, values in ((1, amplifying), (0, power_down)):
        for level, value in zip(LEVELS, values):
            if (enable, level) != skip:
                lines.append(run_line(corner, enable, level, value))
    path.write_text("".join(lines))
    return path


def absolute_max(log, corners="tt", levels=LEVELS, extra=()):
    process = subprocess.run(
        [
            sys.executable,
            "-m",
            "rfmeasure.absolute_max",
            str(log),
            "--corners",
            corners,
            "--levels=" + ",".join(str(level) for level in levels),
            *extra,
        ],
        cwd=ROOT,
        capture_output=True,
        text=True,
        timeout=60,
    )
    return process


def test_crossing_interpolated_and_no_crossing_stated(tmp_path):
    # 1.9 V at -8 dBm and 2.1 V at -6 dBm put 2.0 V at -7 dBm
    log = write_log(tmp_path / "sweep.log", [1.80, 1.90, 2.10, 2.30], [1.84, 1.85, 1.86, 1.88])

    process = absolute_max(log)

    assert process.returncode == 0, process.stderr
    lines = process.stdout.splitlines()
    assert lines[0].startswith("tt amplifying: 2 V first reached at -7.00 dBm")
    assert lines[1] == "tt power-down: 2 V not reached from -10 to -4 dBm (largest 1.880 V)"


def test_crossing_below_the_sweep_stated(tmp_path):
    log = write_log(tmp_path / "sweep.log", [2.03, 2.10, 2.20, 2.30], [1.84, 1.99, 2.00, 2.10])

    lines = absolute_max(log).stdout.splitlines()

    assert lines[0].startswith("tt amplifying: 2 V already exceeded at -10 dBm")
    assert lines[1].startswith("tt power-down: 2 V first reached at -6.00 dBm")


def test_missing_run_refused(tmp_path):
    log = write_log(tmp_path / "sweep.log", [1.80, 1.90, 2.10, 2.30], [1.84, 1.85, 1.86, 1.88], skip=(0, -6))

    process = absolute_max(log)

    assert process.returncode != 0
    assert "tt enable=0 tone_dbm=-6" in process.stderr
    assert not process.stdout


def test_missing_corner_refused(tmp_path):
    log = write_log(tmp_path / "sweep.log", [1.80, 1.90, 2.10, 2.30], [1.84, 1.85, 1.86, 1.88])

    process = absolute_max(log, corners="tt,ff_cold")

    assert process.returncode != 0
    assert "ff_cold enable=1 tone_dbm=-10" in process.stderr


def test_failed_run_refused(tmp_path):
    log = write_log(tmp_path / "sweep.log", [1.80, 1.90, 2.10, 2.30], [1.84, 1.85, 1.86, 1.88], skip=(1, -4))
    with log.open("a") as text:
        text.write("stress tt enable=1.0, tone_dbm=-4: the post of bench stress exited with 1: error: not settled\n")

    process = absolute_max(log)

    assert process.returncode != 0
    assert "tt enable=1 tone_dbm=-4" in process.stderr


@pytest.mark.parametrize("levels", [[-10], [-8, -10, -6, -4]], ids=["one level", "not rising"])
def test_bad_levels_refused(tmp_path, levels):
    log = write_log(tmp_path / "sweep.log", [1.80, 1.90, 2.10, 2.30], [1.84, 1.85, 1.86, 1.88])
    assert absolute_max(log, levels=levels).returncode != 0


def test_thick_device_figure_against_its_own_limit(tmp_path):
    # the thick figure is 2.5 times the thin one, so 5.0 V falls where the thin one is 2.0 V
    log = write_log(tmp_path / "sweep.log", [1.80, 1.90, 2.10, 2.30], [1.84, 1.85, 1.86, 1.88])

    process = absolute_max(log, extra=("--figure", "thick_stress_max_v", "--limit", "5.0"))

    assert process.returncode == 0, process.stderr
    lines = process.stdout.splitlines()
    assert lines[0].startswith("tt amplifying: 5 V first reached at -7.00 dBm")
    assert lines[1] == "tt power-down: 5 V not reached from -10 to -4 dBm (largest 4.700 V)"

    missing = absolute_max(log, extra=("--figure", "no_such_v"))
    assert missing.returncode != 0
    assert "no no_such_v" in missing.stderr
