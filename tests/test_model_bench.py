import math

import numpy as np
import pytest
from conftest import write_raw
from scipy.constants import Boltzmann

from rfmeasure import MeasureError, fit, model

BAND = np.linspace(2.4e9, 2.4835e9, 168)


def write_front(folder, r, l, c, g1, noise_figure_db):
    impedance = fit.series_rlc_impedance(BAND, r, l, c)
    voltage = impedance / (impedance + 50)
    current = voltage / impedance
    drain = g1 * voltage * fit.capacitor_transfer(impedance, c, BAND)
    write_raw(
        folder / "front_ac.raw",
        "AC Analysis",
        [
            ("frequency", "frequency", BAND + 0j),
            ("v(rfin_ip)", "voltage", voltage),
            ("i(vsense)", "current", current),
            ("i(vdrain)", "current", drain),
        ],
        is_complex=True,
    )
    density = np.full(len(BAND), math.sqrt((10 ** (noise_figure_db / 10) - 1) * 4 * Boltzmann * 290 * 50))
    write_raw(
        folder / "front_noise.raw",
        "Noise Spectral Density Curves",
        [("frequency", "frequency", BAND), ("inoise_spectrum", "voltage", density)],
    )
    return abs(voltage[80] * fit.capacitor_transfer(impedance[80], c, BAND[80]))


def test_front_block_gives_back_its_circuit(tmp_path):
    capacitor = write_front(tmp_path, 44.1, 8.42e-9, 0.516e-12, 0.0386, 2.04)
    front, capacitor_per_volt, noise_figure = model.fit_front(tmp_path)
    assert front["rin"] == pytest.approx(44.1, rel=1e-6)
    assert front["lin"] == pytest.approx(8.42e-9, rel=1e-5)
    assert front["cin"] == pytest.approx(0.516e-12, rel=1e-5)
    assert front["g1"] == pytest.approx(0.0386, rel=1e-5)
    assert capacitor_per_volt == pytest.approx(capacitor, rel=1e-5)
    assert noise_figure == pytest.approx(2.04, abs=1e-6)


def write_compression(folder, capacitor_per_volt, g1, g3, scale=1.0, steps=len(model.STEP_DBM)):
    time = np.linspace(model.TONE_START, model.TONE_START + steps * model.STEP, steps * 4000 + 1)
    step = np.minimum(((time - model.TONE_START) // model.STEP).astype(int), len(model.STEP_DBM) - 1)
    level = scale * np.sqrt(8 * 50 * 1e-3 * 10 ** (model.STEP_DBM / 10))[step]
    source = level * np.sin(2 * np.pi * model.CENTER * (time - model.TONE_START))
    voltage = capacitor_per_volt * source
    drain = -4.6e-3 + g1 * voltage + g3 * voltage**3
    write_raw(
        folder / "front_tran.raw",
        "Transient Analysis",
        [("time", "time", time), ("v(source)", "voltage", source), ("i(vdrain)", "current", drain)],
    )


@pytest.mark.parametrize("g3", [-0.064, 0.02])
def test_compression_sweep_gives_back_its_cubic(tmp_path, g3):
    write_compression(tmp_path, 1.343, 0.0386, g3)
    cubic = model.fit_compression(tmp_path, 1.343, 0.0386)
    assert cubic["g3"] == pytest.approx(g3, rel=0.01)
    assert cubic["compression_error_db"] < 0.01
    table = (tmp_path / "compression.csv").read_text().splitlines()
    assert table[0] == "available_dbm,transistors_db,model_db"
    assert len(table) == 1 + len(model.STEP_DBM)


def test_compression_point_of_a_swept_cubic(tmp_path):
    capacitor_per_volt, g1, g3 = 1.343, 0.0386, -0.064
    write_compression(tmp_path, capacitor_per_volt, g1, g3)
    cubic = model.fit_compression(tmp_path, capacitor_per_volt, g1)

    # the gain against the -40 dBm step is linear in power for a cubic
    slope = 0.75 * abs(g3) / g1 * capacitor_per_volt**2 * 8 * 50 * 1e-3
    first = 1 - slope * 10 ** (model.STEP_DBM[0] / 10)
    expected = 10 * math.log10((1 - 10 ** (-1 / 20) * first) / slope)
    assert fit.compression_point_dbm(model.STEP_DBM, cubic["change_db"]) == pytest.approx(expected, abs=0.01)


def test_a_sweep_that_never_compresses_gives_no_compression_point(tmp_path):
    write_compression(tmp_path, 1.343, 0.0386, -0.004)
    cubic = model.fit_compression(tmp_path, 1.343, 0.0386)
    assert cubic["change_db"].min() > -1
    with pytest.raises(MeasureError, match="never falls by 1 dB"):
        fit.compression_point_dbm(model.STEP_DBM, cubic["change_db"])


def test_compression_sweep_refuses_a_sweep_at_the_wrong_level(tmp_path):
    # every step 6 dB low, so the sweep runs from -46 dBm and must not pass as -40
    write_compression(tmp_path, 1.343, 0.0386, -0.064, scale=0.5)
    with pytest.raises(MeasureError, match="tone steps"):
        model.fit_compression(tmp_path, 1.343, 0.0386)


def test_compression_sweep_refuses_a_short_run(tmp_path):
    write_compression(tmp_path, 1.343, 0.0386, -0.064, steps=7)
    with pytest.raises(MeasureError, match="before the last step"):
        model.fit_compression(tmp_path, 1.343, 0.0386)


@pytest.mark.parametrize("order", ["model worse", "transistors worse"])
def test_agreement_compares_worst_with_worst(order):
    band = np.linspace(-21.0, -14.0, 8)
    other = band - 2.0
    s11_model, s11_transistors = (band, other) if order == "model worse" else (other, band)
    figures = model.agreement(14.5, 14.0, s11_model, s11_transistors, [2.0, 2.1], [2.05, 2.3])
    assert figures["s21_error_db"] == pytest.approx(0.5)
    assert figures["s11_band_error_db"] == pytest.approx(2.0)
    assert figures["nf_band_error_db"] == pytest.approx(0.2)


def write_two_tone(folder, product_growth):
    time = np.linspace(0, 400e-9, 200001)
    tones = 0.02 * (np.cos(2 * np.pi * 2.435e9 * time) + np.cos(2 * np.pi * 2.445e9 * time))
    g3 = -0.1 * (1 + product_growth * (time > 200e-9))
    write_raw(
        folder / "two_tone.raw",
        "Transient Analysis",
        [("time", "time", time), ("v(rfout_pad)", "voltage", 0.1 * tones + g3 * tones**3), ("v(source)", "voltage", tones)],
    )


def two_tone_options():
    return ("--window", 200e-9, 400e-9, "--earlier-window", 0, 200e-9, "--tones", 2.435e9, 2.445e9)


def test_two_tone_run_of_a_known_cubic(tmp_path, rfmeasure):
    write_two_tone(tmp_path, 0.0)
    figures = rfmeasure("two-tone", tmp_path, *two_tone_options(), "--output", "v(rfout_pad)").figures
    expected = 10 * math.log10(4 / 3 * 0.1 / 0.1 / (8 * 50) / 1e-3)
    assert figures["tone_dbm"] == pytest.approx(10 * math.log10(0.02**2 / (8 * 50) / 1e-3), abs=1e-6)
    assert figures["iip3_dbm"] == pytest.approx(expected, abs=0.05)
    assert figures["iip3_earlier_dbm"] == pytest.approx(figures["iip3_dbm"], abs=1e-6)


def test_two_tone_run_refuses_an_unsettled_product(tmp_path, rfmeasure, refused):
    write_two_tone(tmp_path, 0.2)
    refused(rfmeasure("two-tone", tmp_path, *two_tone_options(), "--output", "v(rfout_pad)"), "not settled")
