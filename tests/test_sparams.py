import numpy as np
import pytest
import skrf

from rfmeasure import raw

Z0 = 50.0
BAND_EDGES = (2.4e9, 2.4835e9)


def rollett(s11, s21, s12, s22):
    delta = s11 * s22 - s12 * s21
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))
    return k, abs(delta)


def decibels(values):
    return 20 * np.log10(np.abs(values))


def phase_error_degrees(measured, expected):
    return np.abs(np.degrees(np.angle(measured / expected)))


def series_rlc(frequency):
    resistance, inductance, resonance = 10.0, 5e-9, 2.44e9
    capacitance = 1 / ((2 * np.pi * resonance) ** 2 * inductance)
    omega = 2 * np.pi * frequency
    impedance = resistance + 1j * omega * inductance + 1 / (1j * omega * capacitance)
    s11 = impedance / (impedance + 2 * Z0)
    s21 = 2 * Z0 / (impedance + 2 * Z0)
    return {"s_1_1": s11, "s_2_1": s21, "s_1_2": s21, "s_2_2": s11}


def test_series_rlc_against_closed_form(ngspice, rfmeasure, tmp_path):
    folder = ngspice("series_rlc_sp.cir", tmp_path)

    # vectors against the closed form
    for name in ("sp_wide.raw", "sp_band.raw"):
        plot = raw.read(folder / name)
        frequency = plot.real_vector("frequency")
        expected = series_rlc(frequency)
        for vector, values in expected.items():
            measured = plot.vector(vector)
            assert np.max(np.abs(decibels(measured) - decibels(values))) < 0.01, (name, vector)
            assert np.max(phase_error_degrees(measured, values)) < 0.1, (name, vector)

    # resonance
    band = raw.read(folder / "sp_band.raw")
    frequency = band.real_vector("frequency")
    resonance = int(np.argmin(np.abs(frequency - 2.44e9)))
    assert frequency[resonance] == pytest.approx(2.44e9, abs=1)
    assert band.vector("s_1_1")[resonance] == pytest.approx(10 / 110, abs=1e-9)
    assert band.vector("s_2_1")[resonance] == pytest.approx(100 / 110, abs=1e-9)

    # figures
    wide_frequency = raw.read(folder / "sp_wide.raw").real_vector("frequency")
    wide = series_rlc(wide_frequency)
    k, delta = rollett(wide["s_1_1"], wide["s_2_1"], wide["s_1_2"], wide["s_2_2"])
    low = wide_frequency <= 20e9 + 1
    high = wide_frequency >= 20e9 - 1
    band_expected = series_rlc(frequency)
    figures = rfmeasure("sp", folder).figures
    assert figures["s21_db"] == pytest.approx(20 * np.log10(100 / 110), abs=1e-4)
    assert figures["s11_band_db"] == pytest.approx(decibels(band_expected["s_1_1"]).max(), abs=1e-4)
    assert figures["k_min"] == pytest.approx(k[low].min(), rel=1e-5)
    assert figures["delta_max"] == pytest.approx(delta[low].max(), rel=1e-5)
    assert figures["k_min_60ghz"] == pytest.approx(k[high].min(), rel=1e-5)
    assert figures["delta_max_60ghz"] == pytest.approx(delta[high].max(), rel=1e-5)

    # 10 ohm in series with the 50 ohm port at resonance
    assert figures["z_in_real_ohm"] == pytest.approx(60, abs=1e-6)
    assert figures["z_in_imag_ohm"] == pytest.approx(0, abs=1e-6)


def feedback_amplifier(frequency):
    omega = 2 * np.pi * frequency
    feedback = 1 / 5e3 + 1j * omega * 20e-15
    y = np.zeros((len(frequency), 2, 2), dtype=complex)
    y[:, 0, 0] = 1 / 75 + 1j * omega * 0.3e-12 + feedback
    y[:, 0, 1] = -feedback
    y[:, 1, 0] = 40e-3 - feedback
    y[:, 1, 1] = 1 / 300 + 1j * omega * 0.1e-12 + feedback
    return skrf.network.y2s(y, z0=Z0)


def test_ngspice_s_matrix_convention(amplifier_runs):
    forward, swapped = amplifier_runs
    plot = raw.read(forward / "sp_wide.raw")
    expected = feedback_amplifier(plot.real_vector("frequency"))

    for row in (1, 2):
        for column in (1, 2):
            measured = plot.vector(f"s_{row}_{column}")
            assert np.allclose(measured, expected[:, row - 1, column - 1], rtol=1e-6, atol=1e-9)
    band = raw.read(forward / "sp_band.raw")
    assert np.all(np.abs(band.vector("s_2_1")) > 10 * np.abs(band.vector("s_1_2")))

    mirrored = raw.read(swapped / "sp_wide.raw")
    assert np.allclose(mirrored.vector("s_1_2"), plot.vector("s_2_1"))
    assert np.allclose(mirrored.vector("s_1_1"), plot.vector("s_2_2"))


def test_ngspice_amplifier_ports_in_both_orders(amplifier_runs, rfmeasure):
    forward, swapped = amplifier_runs

    straight = rfmeasure("sp", forward).figures
    crossed = rfmeasure("sp", swapped, "--input-port", 2, "--output-port", 1).figures
    wrong_way = rfmeasure("sp", swapped).figures

    assert straight.keys() == crossed.keys() == {
        "s21_db", "s11_band_db", "s22_band_db", "k_min", "delta_max", "k_min_60ghz", "delta_max_60ghz",
        "z_in_real_ohm", "z_in_imag_ohm",
    }
    for name, value in straight.items():
        assert crossed[name] == pytest.approx(value, rel=1e-5), name
    assert straight["s21_db"] > 3
    assert wrong_way["s21_db"] < -20
    assert wrong_way["s11_band_db"] != pytest.approx(straight["s11_band_db"], abs=0.5)


def synthetic_two_port(frequency, stress):
    scaled = frequency / 1e9
    s11 = 0.3 * np.exp(-1j * (0.5 + 0.01 * scaled)) * (1 + 0.02 * np.sin(scaled))
    s22 = 0.2 * np.exp(-0.3j) * (1 + 0.02 * np.cos(scaled))
    s21 = 4 * np.exp(2.6j) * (1 + 0.03 * np.sin(3 * scaled))
    s12 = 0.02 * np.exp(0.7j) * np.ones_like(scaled)
    return {"11": s11 * stress, "21": s21 * stress, "12": s12, "22": s22}


def write_sp(raw_file, path, frequency, s, swap):
    names = {"11": "s_2_2", "21": "s_1_2", "12": "s_2_1", "22": "s_1_1"} if swap else {
        "11": "s_1_1", "21": "s_2_1", "12": "s_1_2", "22": "s_2_2"
    }
    columns = {names[key]: values for key, values in s.items()}
    vectors = [("frequency", "frequency", frequency)]
    vectors += [(name, "s-param", columns[name]) for name in ("s_1_1", "s_2_1", "s_1_2", "s_2_2")]
    raw_file(path, "SP Analysis", vectors, is_complex=True)


WIDE = np.concatenate(([0.05e9], np.linspace(0.1e9, 20e9, 200), np.linspace(20.5e9, 60e9, 80), [61e9]))
BAND = np.concatenate(([2.39e9], np.linspace(*BAND_EDGES, 168), [2.49e9]))


def stress_profile(frequency, extremes):
    stress = np.ones(len(frequency))
    for target, factor in extremes.items():
        stress[np.argmin(np.abs(frequency - target))] = factor
    return stress


CASES = {
    "extremes first": (
        {0.05e9: 3.5, 0.1e9: 2.2, 20e9: 1.6, 61e9: 3.5},
        {2.39e9: 3.0, 2.4e9: 2.0, 2.49e9: 3.0},
    ),
    "extremes last": (
        {0.05e9: 3.5, 20e9: 2.2, 60e9: 2.8, 61e9: 3.5},
        {2.39e9: 3.0, 2.4835e9: 2.0, 2.49e9: 3.0},
    ),
}


def expected_figures(wide, band):
    k, delta = rollett(wide["11"], wide["21"], wide["12"], wide["22"])
    low = (WIDE >= 0.1e9) & (WIDE <= 20e9)
    high = (WIDE >= 20e9) & (WIDE <= 60e9)
    in_band = (BAND >= BAND_EDGES[0]) & (BAND <= BAND_EDGES[1])
    center = int(np.argmin(np.abs(BAND - 2.44e9)))
    figures = {
        "s21_db": decibels(band["21"][center]),
        "s11_band_db": decibels(band["11"][in_band]).max(),
        "s22_band_db": decibels(band["22"][in_band]).max(),
        "k_min": k[low].min(),
        "delta_max": delta[low].max(),
        "k_min_60ghz": k[high].min(),
        "delta_max_60ghz": delta[high].max(),
        "z_in_real_ohm": (50 * (1 + band["11"][center]) / (1 - band["11"][center])).real,
        "z_in_imag_ohm": (50 * (1 + band["11"][center]) / (1 - band["11"][center])).imag,
    }
    ends = {
        "s11_band_db": decibels(band["11"][in_band][[0, -1]]),
        "k_min": k[low][[0, -1]],
        "delta_max": delta[low][[0, -1]],
        "k_min_60ghz": k[high][[0, -1]],
        "delta_max_60ghz": delta[high][[0, -1]],
    }
    return figures, ends


@pytest.mark.parametrize("swap", [False, True], ids=["ports 1 to 2", "ports 2 to 1"])
@pytest.mark.parametrize("case", CASES)
def test_worst_point_is_picked_inside_its_range(raw_file, rfmeasure, tmp_path, case, swap):
    wide_extremes, band_extremes = CASES[case]
    wide = synthetic_two_port(WIDE, stress_profile(WIDE, wide_extremes))
    band = synthetic_two_port(BAND, stress_profile(BAND, band_extremes))
    write_sp(raw_file, tmp_path / "sp_wide.raw", WIDE, wide, swap)
    write_sp(raw_file, tmp_path / "sp_band.raw", BAND, band, swap)
    expected, ends = expected_figures(wide, band)

    # the worst must sit at exactly one end of each range, apart from the other end
    picked_end = 0 if case == "extremes first" else -1
    for name, end_values in ends.items():
        assert end_values[picked_end] == pytest.approx(expected[name], rel=1e-12), name
        assert abs(end_values[-1 - picked_end] - expected[name]) > 0.02 * abs(expected[name]), name

    options = ("--input-port", 2, "--output-port", 1) if swap else ()
    figures = rfmeasure("sp", tmp_path, *options).figures
    assert figures.keys() == expected.keys()
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-5), name


@pytest.fixture
def synthetic_run(raw_file, tmp_path):
    def build(wide=WIDE, band=BAND):
        write_sp(raw_file, tmp_path / "sp_wide.raw", wide, synthetic_two_port(wide, np.ones(len(wide))), False)
        write_sp(raw_file, tmp_path / "sp_band.raw", band, synthetic_two_port(band, np.ones(len(band))), False)
        return tmp_path

    return build


def test_synthetic_run_passes(synthetic_run, rfmeasure):
    figures = rfmeasure("sp", synthetic_run()).figures
    assert len(figures) == 9


def band_with_centre(centre):
    return np.concatenate((np.linspace(2.4e9, 2.4395e9, 80), [centre], np.linspace(2.4405e9, 2.4835e9, 87)))


@pytest.mark.parametrize(
    ("band", "phrase"),
    [
        (np.linspace(2.401e9, 2.4835e9, 166), "does not cover"),
        (np.linspace(2.4e9, 2.483e9, 167), "does not cover"),
        (np.linspace(2.4835e9, 2.4e9, 168), "rising"),
        (np.linspace(2.4e9, 2.4835e9, 167), "no point within"),
        (band_with_centre(2.440002e9), "no point within"),
    ],
    ids=["late start", "early stop", "falling", "centre between points", "centre 2 kHz off"],
)
def test_band_sweep_refused(synthetic_run, rfmeasure, refused, band, phrase):
    refused(rfmeasure("sp", synthetic_run(band=band)), phrase)


def test_centre_within_a_kilohertz_accepted(synthetic_run, rfmeasure):
    assert "s21_db" in rfmeasure("sp", synthetic_run(band=band_with_centre(2.4400005e9))).figures


@pytest.mark.parametrize(
    "wide",
    [np.linspace(0.2e9, 60e9, 300), np.linspace(0.1e9, 50e9, 300), np.linspace(0.1e9, 19e9, 300)],
    ids=["late start", "stops at 50 GHz", "stops below 20 GHz"],
)
def test_wide_sweep_refused(synthetic_run, rfmeasure, refused, wide):
    refused(rfmeasure("sp", synthetic_run(wide=wide)), "does not cover")


def test_port_options_refused(synthetic_run, rfmeasure, refused):
    folder = synthetic_run()
    refused(rfmeasure("sp", folder, "--input-port", 1, "--output-port", 1), "both port 1")
    refused(rfmeasure("sp", folder, "--output-port", 3), "no vector s_1_3")
    refused(rfmeasure("sp", folder, "--input-port", 0), "port")


def test_real_or_unilateral_data_refused(raw_file, rfmeasure, refused, tmp_path):
    s = synthetic_two_port(WIDE, np.ones(len(WIDE)))
    write_sp(raw_file, tmp_path / "sp_band.raw", BAND, synthetic_two_port(BAND, np.ones(len(BAND))), False)

    s["12"][5] = 0
    write_sp(raw_file, tmp_path / "sp_wide.raw", WIDE, s, False)
    refused(rfmeasure("sp", tmp_path), "K is undefined")

    vectors = [("frequency", "frequency", WIDE)] + [(f"s_{key[0]}_{key[1]}", "s-param", np.abs(s[key])) for key in s]
    raw_file(tmp_path / "sp_wide.raw", "SP Analysis", vectors)
    refused(rfmeasure("sp", tmp_path), "must be complex")
