import numpy as np
import pytest

from rfmeasure import raw

NANOSECOND = 1e-9
PERIOD = 10 * NANOSECOND


def ripple_grid(stop):
    # dense on the high half of each ripple cycle so a plain sample mean is biased
    dense = np.linspace(0, PERIOD / 2, 500, endpoint=False)
    sparse = np.linspace(PERIOD / 2, PERIOD, 50, endpoint=False)
    cycle = np.concatenate((dense, sparse))
    starts = PERIOD * np.arange(round(stop / PERIOD))
    return np.append((starts[:, None] + cycle[None, :]).ravel(), stop)


def write_power(raw_file, folder, time, supply_voltage, supply_current, return_current, node_x):
    vectors = [
        ("time", "time", time),
        ("v(vdd)", "voltage", supply_voltage),
        ("i(vsupply)", "current", supply_current),
        ("i(lreturn)", "current", return_current),
        ("v(x)", "voltage", node_x),
    ]
    raw_file(folder / "power.raw", "Transient Analysis", vectors)
    return folder


def settled_run(raw_file, folder, settling=None, startup_ns=50):
    time = ripple_grid(300 * NANOSECOND)
    ripple = np.sin(2 * np.pi * time / PERIOD)
    startup = np.where(time < startup_ns * NANOSECOND, 2.0, 1.0)
    drift = 0 if settling is None else settling(time)
    earlier = np.where(time < 200 * NANOSECOND, 1.0, 0.0)
    supply_voltage = 1.8 - 0.01 * ripple
    supply_current = -10e-3 * (1 + 0.3 * ripple + drift) * startup
    return_current = 8e-3 * (1 + 0.2 * ripple) * startup + 0.4e-3 * earlier
    node_x = 0.9 + 0.05 * ripple + 0.05 * earlier
    return write_power(raw_file, folder, time, supply_voltage, supply_current, return_current, node_x)


def test_settled_supply_figures(raw_file, rfmeasure, tmp_path):
    settled_run(raw_file, tmp_path)

    figures = rfmeasure("power", tmp_path).figures

    # mean of -v*i over whole ripple cycles: 10 mA * (1.8 V - 0.01 V * 0.3 / 2)
    assert figures["power_mw"] == pytest.approx(10 * (1.8 - 0.0015), rel=2e-4)
    assert figures["i_m1_ma"] == pytest.approx(8.0, rel=2e-4)
    assert figures["v_x"] == pytest.approx(0.9, rel=2e-4)
    assert list(figures) == ["power_mw", "i_m1_ma", "v_x"]


def exponential_settling(relative_step):
    tail_previous = np.exp(-1) - np.exp(-2)
    tail_last = np.exp(-2) - np.exp(-3)
    amplitude = relative_step / (tail_previous - tail_last - relative_step * tail_last)
    return lambda time: amplitude * np.exp(-time / (100 * NANOSECOND))


def test_power_still_settling_is_refused(raw_file, rfmeasure, refused, tmp_path):
    settled_run(raw_file, tmp_path, exponential_settling(0.003))
    refused(rfmeasure("power", tmp_path), "not settled")


def test_power_settled_within_limit_is_accepted(raw_file, rfmeasure, tmp_path):
    settling = exponential_settling(0.0015)
    settled_run(raw_file, tmp_path, settling)
    last_window_drift = settling(0) * (np.exp(-2) - np.exp(-3))

    figures = rfmeasure("power", tmp_path).figures

    assert figures["power_mw"] == pytest.approx(10 * (1.8 * (1 + last_window_drift) - 0.0015), rel=2e-4)


def test_windows_must_fit_in_the_run(raw_file, rfmeasure, refused, tmp_path):
    settled_run(raw_file, tmp_path, startup_ns=0)

    refused(rfmeasure("power", tmp_path, "--window-ns", 160), "shorter than two")
    assert rfmeasure("power", tmp_path, "--window-ns", 150).figures["power_mw"] == pytest.approx(17.985, rel=2e-4)


def test_reversed_supply_current_refused(raw_file, rfmeasure, refused, tmp_path):
    time = np.linspace(0, 300 * NANOSECOND, 3001)
    constant = np.ones_like(time)
    write_power(raw_file, tmp_path, time, 1.8 * constant, 10e-3 * constant, 8e-3 * constant, 0.9 * constant)
    refused(rfmeasure("power", tmp_path), "no power")


def test_ngspice_supply_vector_names(ngspice, rfmeasure, refused, tmp_path):
    folder = ngspice("supply_vectors_tran.cir", tmp_path)
    plot = raw.read(folder / "power.raw")

    assert plot.names == ["time", "v(vdd)", "i(vsupply)", "i(lreturn)", "v(xdut.x)"]
    assert np.allclose(plot.real_vector("i(vsupply)"), -12e-3)
    assert np.allclose(plot.real_vector("i(lreturn)"), 12e-3)

    figures = rfmeasure("power", folder, "--window-ns", 1, "--node-x", "v(xdut.x)").figures
    assert figures["power_mw"] == pytest.approx(21.6, rel=1e-5)
    assert figures["i_m1_ma"] == pytest.approx(12.0, rel=1e-5)
    assert figures["v_x"] == pytest.approx(0.6, rel=1e-5)
    refused(rfmeasure("power", folder, "--window-ns", 1), "no vector v(x)")
