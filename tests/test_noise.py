import numpy as np
import pytest

from rfmeasure import raw

BOLTZMANN = 1.380649e-23
STANDARD_TEMPERATURE = 290.0


def noise_figure_db(density, source_ohms=50.0):
    return 10 * np.log10(1 + density**2 / (4 * BOLTZMANN * STANDARD_TEMPERATURE * source_ohms))


def test_attenuator_at_290_kelvin_has_noise_figure_equal_to_loss(ngspice, rfmeasure, tmp_path):
    folder = ngspice("pi_attenuator_noise_17c.cir", tmp_path)
    plot = raw.read(folder / "noise.raw")
    loss_db = 10 * np.log10(4)

    assert plot.plotname == "Noise Spectral Density Curves"
    assert plot.names == ["frequency", "inoise_spectrum"]
    assert np.allclose(noise_figure_db(plot.real_vector("inoise_spectrum")), loss_db, atol=1e-4)
    assert rfmeasure("noise", folder).figures["nf_band_db"] == pytest.approx(loss_db, abs=0.01)


def test_attenuator_at_85_celsius_keeps_the_source_at_290_kelvin(ngspice, rfmeasure, tmp_path):
    folder = ngspice("pi_attenuator_noise_85c.cir", tmp_path)
    factor = 1 + (4 - 1) * (273.15 + 85) / STANDARD_TEMPERATURE

    figure = rfmeasure("noise", folder).figures["nf_band_db"]

    assert figure == pytest.approx(10 * np.log10(factor), abs=0.01)
    assert figure - 10 * np.log10(4) > 0.6


BAND = np.concatenate(([2.39e9], np.linspace(2.4e9, 2.4835e9, 84), [2.49e9]))


def write_noise(raw_file, folder, frequency, density):
    vectors = [("frequency", "frequency", frequency), ("inoise_spectrum", "voltage-density", density)]
    raw_file(folder / "noise.raw", "Noise Spectral Density Curves", vectors)
    return folder


@pytest.mark.parametrize("worst", [1, -2], ids=["worst first", "worst last"])
def test_worst_band_point_is_picked(raw_file, rfmeasure, tmp_path, worst):
    density = 0.5e-9 * (1 + 0.1 * np.sin(np.arange(len(BAND))))
    density[worst] = 0.8e-9
    density[[0, -1]] = 1.2e-9
    write_noise(raw_file, tmp_path, BAND, density)

    figure = rfmeasure("noise", tmp_path).figures["nf_band_db"]

    assert figure == pytest.approx(noise_figure_db(0.8e-9), abs=1e-4)
    assert noise_figure_db(density[1 if worst == -2 else -2]) < figure - 0.1


def test_source_resistance_option(raw_file, rfmeasure, tmp_path):
    write_noise(raw_file, tmp_path, BAND, np.full(len(BAND), 1.5e-9))

    assert rfmeasure("noise", tmp_path).figures["nf_band_db"] == pytest.approx(noise_figure_db(1.5e-9), abs=1e-4)
    figure = rfmeasure("noise", tmp_path, "--source-ohms", 100).figures["nf_band_db"]
    assert figure == pytest.approx(noise_figure_db(1.5e-9, 100.0), abs=1e-4)


@pytest.mark.parametrize(
    ("frequency", "phrase"),
    [
        (np.linspace(2.41e9, 2.4835e9, 50), "does not cover"),
        (np.linspace(2.4e9, 2.48e9, 50), "does not cover"),
        (np.array([2.44e9]), "rising sweep"),
    ],
    ids=["late start", "early stop", "single point"],
)
def test_band_not_covered_refused(raw_file, rfmeasure, refused, tmp_path, frequency, phrase):
    write_noise(raw_file, tmp_path, frequency, np.full(len(frequency), 1e-9))
    refused(rfmeasure("noise", tmp_path), phrase)


def test_negative_density_refused(raw_file, rfmeasure, refused, tmp_path):
    density = np.full(len(BAND), 1e-9)
    density[40] = -1e-9
    write_noise(raw_file, tmp_path, BAND, density)
    refused(rfmeasure("noise", tmp_path), "negative")
