import numpy as np
import pytest

FREQUENCY = 2.44e9
NANOSECOND = 1e-9
WINDOW = (10 * NANOSECOND, 10 * NANOSECOND + 48 / FREQUENCY)
STEP = 4e-12

# drain, gate and source of one device as offset, amplitude and phase
DRAIN = (1.8, 0.5, 0.0)
GATE = (0.8, 0.3, 2.0)
SOURCE = (0.05, 0.1, 0.0)
BODY = (-0.02, 0.0, 0.0)


def phasor_peak(offset, first, second):
    # largest |offset + a*cos(wt + p) - b*cos(wt + q)| is |offset| plus the magnitude of the difference
    difference = abs(first[1] * np.exp(1j * first[2]) - second[1] * np.exp(1j * second[2]))
    return abs(offset) + difference


EXPECTED = {
    "vgs": phasor_peak(GATE[0] - SOURCE[0], GATE, SOURCE),
    "vgd": phasor_peak(GATE[0] - DRAIN[0], GATE, DRAIN),
    "vds": phasor_peak(DRAIN[0] - SOURCE[0], DRAIN, SOURCE),
    "vgb": phasor_peak(GATE[0] - BODY[0], GATE, BODY),
}
M1 = "m1:v(d),v(g),v(s),v(b)"


def wave(time, offset, amplitude, phase):
    return offset + amplitude * np.cos(2 * np.pi * FREQUENCY * time + phase)


def write_stress(raw_file, folder, step=STEP, growth=0.0, leave_out=None):
    time = np.arange(0, WINDOW[1] + 1 * NANOSECOND, step)
    grow = 1 + growth * (time - WINDOW[0]) / (WINDOW[1] - WINDOW[0])
    vectors = [
        ("time", "time", time),
        ("v(d)", "voltage", wave(time, DRAIN[0], DRAIN[1] * grow, DRAIN[2])),
        ("v(g)", "voltage", wave(time, *GATE)),
        ("v(s)", "voltage", wave(time, *SOURCE)),
        ("v(b)", "voltage", wave(time, *BODY)),
        ("v(vdd)", "voltage", np.full_like(time, 1.8)),
        ("v(vss)", "voltage", np.zeros_like(time)),
        ("v(high)", "voltage", np.full_like(time, 3.3)),
    ]
    vectors = [vector for vector in vectors if vector[0] != leave_out]
    raw_file(folder / "stress.raw", "Transient Analysis", vectors)
    return folder


def stress_options(*devices, thick=()):
    options = ["--window", *WINDOW]
    for device in devices:
        options += ["--device", device]
    for device in thick:
        options += ["--thick-device", device]
    return options


def test_known_sinusoid_peaks(raw_file, rfmeasure, tmp_path):
    write_stress(raw_file, tmp_path)

    figures = rfmeasure("stress", tmp_path, *stress_options(M1, "tie:v(vdd),v(vss),v(vss),v(vss)")).figures

    # 4 ps steps at 2.44 GHz leave a sampled peak at most 0.2 % of an amplitude low
    for kind, value in EXPECTED.items():
        assert figures[f"m1_{kind}_v"] == pytest.approx(value, abs=2e-3)
    assert figures["tie_vgs_v"] == 0
    assert figures["tie_vgd_v"] == pytest.approx(1.8)
    assert figures["tie_vds_v"] == pytest.approx(1.8)
    assert figures["tie_vgb_v"] == 0
    assert figures["vgs_max_v"] == pytest.approx(EXPECTED["vgs"], abs=2e-3)
    assert figures["vgd_max_v"] == pytest.approx(max(EXPECTED["vgd"], 1.8), abs=2e-3)
    assert figures["vds_max_v"] == pytest.approx(EXPECTED["vds"], abs=2e-3)
    assert figures["vgb_max_v"] == pytest.approx(EXPECTED["vgb"], abs=2e-3)
    assert figures["stress_max_v"] == pytest.approx(max(*EXPECTED.values(), 1.8), abs=2e-3)
    assert list(figures)[:5] == ["stress_max_v", "vgs_max_v", "vgd_max_v", "vds_max_v", "vgb_max_v"]
    assert "thick_stress_max_v" not in figures


def test_terminals_in_both_orders(raw_file, rfmeasure, tmp_path):
    write_stress(raw_file, tmp_path)

    forward = rfmeasure("stress", tmp_path, *stress_options(M1)).figures
    reversed_terminals = rfmeasure("stress", tmp_path, *stress_options("m1:v(s),v(g),v(d),v(b)")).figures

    # drain and source exchange the gate voltages, and the worst is the same
    assert reversed_terminals["m1_vgs_v"] == forward["m1_vgd_v"]
    assert reversed_terminals["m1_vgd_v"] == forward["m1_vgs_v"]
    assert reversed_terminals["m1_vds_v"] == forward["m1_vds_v"]
    assert reversed_terminals["stress_max_v"] == forward["stress_max_v"]
    assert forward["stress_max_v"] == pytest.approx(max(EXPECTED.values()), abs=2e-3)


def test_step_above_the_limit_refused(raw_file, rfmeasure, refused, tmp_path):
    write_stress(raw_file, tmp_path, step=6e-12)

    refused(rfmeasure("stress", tmp_path, *stress_options(M1)), "above the 5e-12 s limit")
    figures = rfmeasure("stress", tmp_path, *stress_options(M1), "--max-step", 6.1e-12).figures
    assert figures["m1_vds_v"] == pytest.approx(EXPECTED["vds"], abs=5e-3)


def test_missing_vector_refused(raw_file, rfmeasure, refused, tmp_path):
    write_stress(raw_file, tmp_path, leave_out="v(g)")
    refused(rfmeasure("stress", tmp_path, *stress_options(M1)), "no vector v(g)")


def test_growing_peak_refused(raw_file, rfmeasure, refused, tmp_path):
    # the drain swing grows by 8 % over the window, about 20 mV between the peaks of its halves
    write_stress(raw_file, tmp_path, growth=0.08)
    refused(rfmeasure("stress", tmp_path, *stress_options(M1)), "not settled")


@pytest.mark.parametrize(
    "device",
    ["m1:v(d),v(g),v(s)", "m1 v(d),v(g),v(s),v(b)", "M1:v(d),v(g),v(s),v(b)", "m1:v(d),,v(s),v(b)"],
    ids=["three terminals", "no colon", "upper case", "empty terminal"],
)
def test_bad_device_refused(raw_file, rfmeasure, refused, tmp_path, device):
    write_stress(raw_file, tmp_path)
    refused(rfmeasure("stress", tmp_path, *stress_options(device)), "device")


def test_window_outside_the_run_refused(raw_file, rfmeasure, refused, tmp_path):
    write_stress(raw_file, tmp_path)
    options = ["--window", WINDOW[0], WINDOW[1] + 2 * NANOSECOND, "--device", M1]
    refused(rfmeasure("stress", tmp_path, *options), "outside the run")


def test_thick_device_judged_apart(raw_file, rfmeasure, tmp_path):
    write_stress(raw_file, tmp_path)

    # the thick device holds 3.3 V, above every peak of m1, and stays out of stress_max_v
    figures = rfmeasure(
        "stress", tmp_path, *stress_options(M1, thick=("switch:v(high),v(vss),v(vss),v(vss)",))
    ).figures
    assert figures["thick_stress_max_v"] == pytest.approx(3.3)
    assert figures["switch_vds_v"] == pytest.approx(3.3)
    assert figures["stress_max_v"] == pytest.approx(max(EXPECTED.values()), abs=2e-3)
    assert figures["stress_max_v"] < 3.0


def test_device_list_from_a_file(raw_file, rfmeasure, tmp_path):
    write_stress(raw_file, tmp_path)
    listed = tmp_path / "devices.txt"
    listed.write_text("# drain gate source body\nm1 thin v(d) v(g) v(s) v(b)\ntie thick v(vdd) v(vss) v(vss) v(vss)\n")

    from_file = rfmeasure("stress", tmp_path, "--window", *WINDOW, "--devices", listed).figures
    from_options = rfmeasure(
        "stress", tmp_path, *stress_options(M1, thick=("tie:v(vdd),v(vss),v(vss),v(vss)",))
    ).figures
    assert from_file == from_options


@pytest.mark.parametrize(
    "line",
    ["m1 thin v(d) v(g) v(s)", "m1 medium v(d) v(g) v(s) v(b)", "M1 thin v(d) v(g) v(s) v(b)"],
    ids=["three terminals", "unknown oxide", "upper case"],
)
def test_garbled_device_list_refused(raw_file, rfmeasure, refused, tmp_path, line):
    write_stress(raw_file, tmp_path)
    listed = tmp_path / "devices.txt"
    listed.write_text(line + "\n")
    refused(rfmeasure("stress", tmp_path, "--window", *WINDOW, "--devices", listed), "devices.txt:1")


def test_settling_window_and_level(raw_file, rfmeasure, refused, tmp_path):
    # the drain grows over the whole window, so only a settling span that is
    # told to ignore the drain's peaks below 2.5 V lets it pass
    write_stress(raw_file, tmp_path, growth=0.08)
    settle = ["--settle-window", (WINDOW[0] + WINDOW[1]) / 2, WINDOW[1]]
    refused(rfmeasure("stress", tmp_path, *stress_options(M1), *settle), "not settled")
    figures = rfmeasure("stress", tmp_path, *stress_options(M1), *settle, "--settle-above", 2.5).figures
    assert figures["m1_vds_v"] == pytest.approx(EXPECTED["vds"] + 0.08 * DRAIN[1], abs=5e-3)
    refused(
        rfmeasure("stress", tmp_path, *stress_options(M1), "--settle-window", WINDOW[0] - 1e-9, WINDOW[1]),
        "settling window",
    )


def test_input_impedance_of_a_known_load(raw_file, rfmeasure, tmp_path):
    # 50 ohm source into 20 - j30 ohm: the pad voltage is the divider of the phasors
    impedance = 20 - 30j
    time = np.arange(0, WINDOW[1] + NANOSECOND, STEP)
    omega = 2 * np.pi * FREQUENCY
    pad = impedance / (impedance + 50) * 1.2
    vectors = [
        ("time", "time", time),
        ("v(source)", "voltage", 1.2 * np.cos(omega * time)),
        ("v(pad)", "voltage", np.abs(pad) * np.cos(omega * time + np.angle(pad)) + 0.3),
        ("v(d)", "voltage", np.full_like(time, 1.0)),
    ]
    raw_file(tmp_path / "stress.raw", "Transient Analysis", vectors)
    options = ["--window", *WINDOW, "--device", "m1:v(d),v(pad),v(d),v(d)"]

    figures = rfmeasure("stress", tmp_path, *options, "--input-impedance", "v(pad),v(source)").figures
    assert figures["z_in_real_ohm"] == pytest.approx(20, abs=0.01)
    assert figures["z_in_imag_ohm"] == pytest.approx(-30, abs=0.01)
    gamma = abs((impedance - 50) / (impedance + 50))
    assert figures["gamma_in_db"] == pytest.approx(20 * np.log10(gamma), abs=1e-3)

    # source and pad exchanged give another impedance, not the same one
    swapped = rfmeasure("stress", tmp_path, *options, "--input-impedance", "v(source),v(pad)").figures
    assert swapped["z_in_real_ohm"] != pytest.approx(20, abs=1)
