import math

import numpy as np
import pytest
from scipy.constants import Boltzmann

from rfmeasure import MeasureError, fit

BAND = np.linspace(2.4e9, 2.4835e9, 168)


def series_rlc(frequency, r, l, c):
    omega = 2 * np.pi * frequency
    return r + 1j * omega * l + 1 / (1j * omega * c)


def test_series_rlc_comes_back():
    result = fit.fit_series_rlc(BAND, series_rlc(BAND, 46.2, 7.98e-9, 0.495e-12))
    assert result["r"] == pytest.approx(46.2, rel=1e-9)
    assert result["l"] == pytest.approx(7.98e-9, rel=1e-6)
    assert result["c"] == pytest.approx(0.495e-12, rel=1e-6)


def test_series_rlc_tells_l_from_c():
    # the same reactance at the centre, with l and c each a factor of 2 apart
    first = fit.fit_series_rlc(BAND, series_rlc(BAND, 50, 8e-9, 0.5e-12))
    second = fit.fit_series_rlc(BAND, series_rlc(BAND, 50, 16e-9, 0.5e-12 / 2.8))
    assert first["l"] == pytest.approx(8e-9, rel=1e-6)
    assert second["l"] == pytest.approx(16e-9, rel=1e-6)


@pytest.mark.parametrize(
    "frequency, impedance",
    [
        ([], []),
        (BAND[:2], series_rlc(BAND[:2], 50, 8e-9, 0.5e-12)),
        (BAND, np.where(BAND > 2.44e9, np.nan, 50)),
        (BAND, series_rlc(BAND[:-1], 50, 8e-9, 0.5e-12)),
        (BAND, -series_rlc(BAND, 50, 8e-9, 0.5e-12)),
    ],
    ids=["empty", "two points", "not finite", "unequal lengths", "negative elements"],
)
def test_series_rlc_refuses_bad_input(frequency, impedance):
    with pytest.raises(MeasureError):
        fit.fit_series_rlc(frequency, impedance)


def output_block(frequency, rp, lp, cp, cs, load):
    omega = 2 * np.pi * frequency
    branch = 1 / (1j * omega * cs) + load
    node = 1 / (1 / rp + 1j * omega * cp + 1 / (1j * omega * lp) + 1 / branch)
    return node, load / branch


def test_output_network_comes_back():
    load = 1 / (1 / 50 + 2j * np.pi * BAND * 150e-15)
    node, transfer = output_block(BAND, 203, 5.96e-9, 0.30e-12, 0.66e-12, load)
    result = fit.fit_output_network(BAND, node, transfer, load)
    assert result == pytest.approx({"rp": 203, "lp": 5.96e-9, "cp": 0.30e-12, "cs": 0.66e-12}, rel=1e-6)


def test_output_network_refuses_a_dead_node():
    load = np.full(len(BAND), 50.0 + 0j)
    with pytest.raises(MeasureError):
        fit.fit_output_network(BAND, np.zeros(len(BAND)), np.ones(len(BAND)), load)


STEPS_DBM = np.arange(-40.0, -4.0, 5.0)


def sweep_amplitudes(volts_at_minus_40=0.004):
    return volts_at_minus_40 * 10 ** ((STEPS_DBM + 40) / 20)


def cubic_gain(amplitude, g1, g3):
    return g1 + 0.75 * g3 * amplitude**2


def test_known_cubic_comes_back_within_one_percent():
    amplitude = sweep_amplitudes(0.002)
    result = fit.fit_cubic(amplitude, cubic_gain(amplitude, 0.12, -0.9), 0.12)
    assert result["g3"] == pytest.approx(-0.9, rel=0.01)
    assert result["clean_points"] == 7


def test_expansion_keeps_its_sign():
    amplitude = sweep_amplitudes(0.002)
    result = fit.fit_cubic(amplitude, cubic_gain(amplitude, 0.12, 0.9), 0.12)
    assert result["g3"] == pytest.approx(0.9, rel=0.01)


def test_points_past_half_a_db_are_left_out():
    amplitude = sweep_amplitudes(0.002)
    gain = cubic_gain(amplitude, 0.12, -0.9)
    clean = np.abs(20 * np.log10(gain / gain[0])) < 0.5

    # the last steps are clipped hard, far below what the cubic gives
    gain[~clean] *= 0.3
    result = fit.fit_cubic(amplitude, gain, 0.12)
    assert result["clean_points"] == np.count_nonzero(clean) < len(amplitude)
    assert result["g3"] == pytest.approx(-0.9, rel=0.01)


def test_a_recovery_after_compression_is_not_used():
    amplitude = sweep_amplitudes(0.002)
    gain = cubic_gain(amplitude, 0.12, -0.9)
    gain[-3] *= 0.5
    gain[-2:] = gain[0]
    result = fit.fit_cubic(amplitude, gain, 0.12)
    assert result["clean_points"] == 5
    assert result["g3"] == pytest.approx(-0.9, rel=0.01)


def test_too_few_clean_points_fail():
    amplitude = sweep_amplitudes(0.05)
    gain = np.clip(cubic_gain(amplitude, 0.12, -0.9), 1e-3, None)
    with pytest.raises(MeasureError, match="fewer than 3"):
        fit.fit_cubic(amplitude, gain, 0.12)


@pytest.mark.parametrize(
    "amplitude, gain, g1",
    [
        ([], [], 0.1),
        ([0.001, 0.002, 0.003], [0.1, 0.1], 0.1),
        ([0.001, 0.002, 0.003], [0.1, math.nan, 0.1], 0.1),
        ([0.003, 0.002, 0.001], [0.1, 0.1, 0.1], 0.1),
        ([0.001, 0.002, 0.003], [0.1, -0.1, 0.1], 0.1),
        ([0.001, 0.002, 0.003], [0.1, 0.1, 0.1], 0.0),
    ],
    ids=["empty", "unequal lengths", "not finite", "falling amplitude", "negative gain", "no g1"],
)
def test_compression_sweep_refuses_bad_input(amplitude, gain, g1):
    with pytest.raises(MeasureError):
        fit.fit_cubic(amplitude, gain, g1)


def test_input_noise_current_of_3_db():
    current = fit.input_noise_current(10 * math.log10(2), 50)
    assert current == pytest.approx(math.sqrt(4 * Boltzmann * 290 / 50), rel=1e-12)
    assert current == pytest.approx(18.2e-12, rel=0.01)


@pytest.mark.parametrize("figure, ohms", [(-0.1, 50), (math.nan, 50), (3, 0)])
def test_input_noise_current_refuses_bad_input(figure, ohms):
    with pytest.raises(MeasureError):
        fit.input_noise_current(figure, ohms)


def cubic_compression_db(power_dbm, g1, g3, volts_per_root_milliwatt):
    amplitude = volts_per_root_milliwatt * np.sqrt(10 ** (np.asarray(power_dbm) / 10))
    return fit.cubic_gain_change_db(amplitude, g1, g3)


def test_compression_point_of_a_known_cubic():
    # gain ratio 1 - (3/4)*(|g3|/g1)*a^2*p against the first step, solved for 1 dB
    g1, g3, scale = 0.038, -0.059, 0.6
    change = cubic_compression_db(STEPS_DBM, g1, g3, scale)
    change = change - change[0]
    slope = 0.75 * abs(g3) / g1 * scale**2
    first = 1 - slope * 10 ** (STEPS_DBM[0] / 10)
    expected = 10 * math.log10((1 - 10 ** (-1 / 20) * first) / slope)
    assert fit.compression_point_dbm(STEPS_DBM, change) == pytest.approx(expected, abs=1e-6)
    assert -10 < expected < -5


def test_compression_point_lies_between_its_steps():
    change = np.array([0.0, -0.01, -0.03, -0.1, -0.3, -0.9, -1.5, -4.0])
    point = fit.compression_point_dbm(STEPS_DBM, change)
    assert -15 < point < -10


def test_a_sweep_short_of_1_db_has_no_compression_point():
    change = cubic_compression_db(STEPS_DBM, 0.038, -0.059, 0.2)
    change = change - change[0]
    assert change.min() > -1
    with pytest.raises(MeasureError, match="never falls by 1 dB"):
        fit.compression_point_dbm(STEPS_DBM, change)


def test_an_expanding_sweep_has_no_compression_point():
    change = cubic_compression_db(STEPS_DBM, 0.038, 0.059, 0.6)
    with pytest.raises(MeasureError, match="never falls"):
        fit.compression_point_dbm(STEPS_DBM, change - change[0])


@pytest.mark.parametrize(
    "power, change",
    [
        ([-40.0], [0.0]),
        ([-40.0, -45.0, -30.0], [0.0, -0.5, -2.0]),
        ([-40.0, -35.0, -30.0], [-1.5, -2.0, -3.0]),
        ([-40.0, -35.0, -30.0], [0.0, math.nan, -2.0]),
    ],
    ids=["one step", "falling power", "compressed from the first step", "not finite"],
)
def test_compression_point_refuses_bad_input(power, change):
    with pytest.raises(MeasureError):
        fit.compression_point_dbm(power, change)


def two_tone_output(time, amplitude, g1, g3, low=2.435e9, high=2.445e9):
    tones = amplitude * (np.cos(2 * np.pi * low * time) + np.cos(2 * np.pi * high * time + 0.3))
    return g1 * tones + g3 * tones**3


def power_dbm(amplitude):
    return 10 * math.log10(amplitude**2 / (8 * 50) / 1e-3)


def test_two_tone_iip3_of_a_known_cubic():
    time = np.linspace(0, 220e-9, 110001)
    amplitude, g1, g3 = 0.003, 0.12, -0.9
    output = two_tone_output(time, amplitude, g1, g3)
    iip3 = fit.two_tone_iip3(time, output, 20e-9, 220e-9, 2.435e9, 2.445e9, power_dbm(amplitude))
    assert iip3 == pytest.approx(power_dbm(math.sqrt(4 / 3 * g1 / abs(g3))), abs=0.05)


@pytest.mark.parametrize("strong", ["im3_low", "im3_high"])
def test_two_tone_takes_the_stronger_product(strong):
    time = np.linspace(0, 220e-9, 110001)
    output = two_tone_output(time, 0.003, 0.12, -0.9)
    reference = fit.two_tone_iip3(time, output, 20e-9, 220e-9, 2.435e9, 2.445e9, -40)

    # the product on one side doubled, in phase with the cubic's own
    product = 0.75 * 0.9 * 0.003**3
    frequency, phase = (2.425e9, -0.3) if strong == "im3_low" else (2.455e9, 0.6)
    output = output - product * np.cos(2 * np.pi * frequency * time + phase)
    worse = fit.two_tone_iip3(time, output, 20e-9, 220e-9, 2.435e9, 2.445e9, -40)
    assert worse == pytest.approx(reference - 10 * math.log10(2), abs=0.05)


@pytest.mark.parametrize("weak", ["low", "high"])
def test_two_tone_takes_the_weaker_tone(weak):
    time = np.linspace(0, 220e-9, 110001)
    reference = fit.two_tone_iip3(time, two_tone_output(time, 0.003, 0.12, -0.9), 20e-9, 220e-9, 2.435e9, 2.445e9, -40)

    # one tone at the output halved, as a slope across the band would
    frequency, phase = (2.435e9, 0.0) if weak == "low" else (2.445e9, 0.3)
    output = two_tone_output(time, 0.003, 0.12, -0.9) - 0.5 * 0.12 * 0.003 * np.cos(2 * np.pi * frequency * time + phase)
    weaker = fit.two_tone_iip3(time, output, 20e-9, 220e-9, 2.435e9, 2.445e9, -40)
    assert weaker == pytest.approx(reference - 10 * math.log10(2), abs=0.05)


def test_two_tone_refuses_a_window_of_broken_cycles():
    time = np.linspace(0, 220e-9, 110001)
    output = two_tone_output(time, 0.003, 0.12, -0.9)
    with pytest.raises(MeasureError, match="whole number"):
        fit.two_tone_iip3(time, output, 20e-9, 170e-9, 2.435e9, 2.445e9, -40)


def test_two_tone_refuses_a_linear_output():
    time = np.linspace(0, 220e-9, 110001)
    output = two_tone_output(time, 0.003, 0.12, 0.0)
    with pytest.raises(MeasureError, match="third-order"):
        fit.two_tone_iip3(time, output, 20e-9, 220e-9, 2.435e9, 2.445e9, -40)
