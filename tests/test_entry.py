import numpy as np
import pytest

NANOSECOND = 1e-9
FALL = 200 * NANOSECOND
OFF_STOP = FALL + 400 * NANOSECOND
RISE = 700 * NANOSECOND
STOP = RISE + 60 * NANOSECOND
AMPLIFYING = 5e-3
OFF_CURRENT = 20e-9
PEAK = 20e-3
TAU = 10 * NANOSECOND
STEP = 4e-12


def time_axis():
    coarse = np.arange(0, FALL, 1 * NANOSECOND)
    entry = np.arange(FALL, FALL + 80 * NANOSECOND, STEP)
    middle = np.arange(FALL + 80 * NANOSECOND, RISE - NANOSECOND / 2, 1 * NANOSECOND)
    wake = np.arange(RISE, STOP + STEP / 2, STEP)
    return np.concatenate((coarse, entry, middle, wake))


def write_entry(raw_file, folder, peak=PEAK, off_drift=0.0, spike=("wake", 1.9), leave_out=None):
    time = time_axis()
    after = np.clip(time - FALL, 0, None)
    current = np.where(
        time < FALL, AMPLIFYING, OFF_CURRENT + off_drift * after / (OFF_STOP - FALL) + peak * np.exp(-after / TAU)
    )
    drain = np.full_like(time, 1.5)
    window, level = spike
    start = FALL + 10 * NANOSECOND if window == "entry" else RISE + 10 * NANOSECOND
    drain[(time >= start) & (time <= start + 20e-12)] = level
    vectors = [
        ("time", "time", time),
        ("i(vsupply)", "current", -current),
        ("v(d)", "voltage", drain),
        ("v(g)", "voltage", np.full_like(time, 0.8)),
        ("v(s)", "voltage", np.zeros_like(time)),
        ("v(high)", "voltage", np.full_like(time, 3.0)),
    ]
    vectors = [vector for vector in vectors if vector[0] != leave_out]
    raw_file(folder / "entry.raw", "Transient Analysis", vectors)
    raw_file(folder / "edges.raw", "Transient Analysis", vectors)
    devices = folder / "devices.txt"
    devices.write_text("m1 thin v(d) v(g) v(s) v(s)\nsg thick v(high) v(s) v(s) v(s)\n")
    return devices


def entry_options(devices=None, amplifying=(90 * NANOSECOND, 190 * NANOSECOND)):
    return ["--amplifying", *amplifying, "--fall", FALL, "--off-stop", OFF_STOP]


def edge_options(devices):
    return [
        "--devices", devices,
        "--entry-window", FALL + NANOSECOND, FALL + 79 * NANOSECOND,
        "--entry-settle", FALL + 59 * NANOSECOND, FALL + 79 * NANOSECOND,
        "--wake-window", RISE + NANOSECOND, STOP,
    ]


def test_known_entry_charge(raw_file, rfmeasure, tmp_path):
    devices = write_entry(raw_file, tmp_path)
    figures = rfmeasure("entry", tmp_path, *entry_options(devices)).figures

    # an exponential of 20 mA and 10 ns above the off current holds 0.2 nC, against 0.5 nC of 100 ns at 5 mA
    assert figures["entry_charge_nc"] == pytest.approx(PEAK * TAU * 1e9, rel=2e-3)
    assert figures["amplifying_charge_nc"] == pytest.approx(0.5, rel=1e-6)
    assert figures["entry_charge_ratio"] == pytest.approx(0.4, rel=2e-3)
    assert figures["off_current_entry_ua"] == pytest.approx(OFF_CURRENT * 1e6, rel=1e-3)
    assert figures["i_amplifying_ma"] == pytest.approx(5.0)

    # twice the peak doubles the charge
    write_entry(raw_file, tmp_path, peak=2 * PEAK)
    doubled = rfmeasure("entry", tmp_path, *entry_options(devices)).figures
    assert doubled["entry_charge_ratio"] == pytest.approx(0.8, rel=2e-3)


@pytest.mark.parametrize("window", ["entry", "wake"])
def test_largest_edge_voltage_from_either_window(raw_file, rfmeasure, tmp_path, window):
    devices = write_entry(raw_file, tmp_path, spike=(window, 1.9))
    figures = rfmeasure("edges", tmp_path, *edge_options(devices)).figures
    other = "wake" if window == "entry" else "entry"
    assert figures[f"{window}_stress_v"] == pytest.approx(1.9)
    assert figures[f"{other}_stress_v"] == pytest.approx(1.5)
    assert figures["edge_stress_max_v"] == pytest.approx(1.9)
    assert figures["edge_thick_stress_max_v"] == pytest.approx(3.0)


def test_drifting_off_current_refused(raw_file, rfmeasure, refused, tmp_path):
    devices = write_entry(raw_file, tmp_path, off_drift=0.2e-6)
    refused(rfmeasure("entry", tmp_path, *entry_options(devices)), "off current moved")


def test_unsettled_entry_window_refused(raw_file, rfmeasure, refused, tmp_path):
    # a spike in the last span of the entry window, which must be quiet
    devices = write_entry(raw_file, tmp_path, spike=("entry", 1.9))
    options = edge_options(devices)
    settle = options.index("--entry-settle")
    options[settle + 1 : settle + 3] = [FALL + 5 * NANOSECOND, FALL + 45 * NANOSECOND]
    refused(rfmeasure("edges", tmp_path, *options), "not settled")


def test_amplifying_window_after_the_fall_refused(raw_file, rfmeasure, refused, tmp_path):
    devices = write_entry(raw_file, tmp_path)
    options = entry_options(devices, amplifying=(150 * NANOSECOND, 250 * NANOSECOND))
    refused(rfmeasure("entry", tmp_path, *options), "after EN falls")


def test_missing_supply_current_refused(raw_file, rfmeasure, refused, tmp_path):
    devices = write_entry(raw_file, tmp_path, leave_out="i(vsupply)")
    refused(rfmeasure("entry", tmp_path, *entry_options(devices)), "i(vsupply)")


def test_small_moving_peaks_allowed_above_a_level(raw_file, rfmeasure, refused, tmp_path):
    # a 1.7 V spike in the first half of the settling span moves a peak that only a level above it lets through
    devices = write_entry(raw_file, tmp_path, spike=("entry", 1.7))
    options = edge_options(devices)
    settle = options.index("--entry-settle")
    options[settle + 1 : settle + 3] = [FALL + 5 * NANOSECOND, FALL + 45 * NANOSECOND]
    refused(rfmeasure("edges", tmp_path, *options, "--settle-above", 1.6), "not settled")
    figures = rfmeasure("edges", tmp_path, *options, "--settle-above", 1.8).figures
    assert figures["entry_stress_v"] == pytest.approx(1.7)
