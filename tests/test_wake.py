import numpy as np
import pytest

FREQUENCY = 2.44e9
NANOSECOND = 1e-9
SUPPLY = 1.8
OFF_CURRENT = 3.5e-9
OFF = (400 * NANOSECOND, 600 * NANOSECOND)
EDGE_START = 610 * NANOSECOND
EDGE = 10 * NANOSECOND
DELAY = 100 * NANOSECOND
TAU = 50 * NANOSECOND
SOURCE_AMPLITUDE = 6.325e-3
OUTPUT_AMPLITUDE = 16e-3
NODES = {"x": 0.04e-3, "casb": 4e-3, "iref": SUPPLY}



def wake_up_ns(limit_db, tau=TAU):
    # 1 - exp(-t/tau) reaches 10**(-limit/20) of its final value at -tau*ln(1 - 10**(-limit/20))
    return (DELAY - tau * np.log(1 - 10 ** (-limit_db / 20))) / NANOSECOND


def node_options(nodes=NODES):
    options = []
    for name in nodes:
        options += ["--node", f"{name}=v({name})"]
    return options


def write_off(raw_file, folder, current=None, nodes=None, enable=0.0):
    time = np.linspace(0, OFF[1] + 5 * NANOSECOND, 6051)
    supply = SUPPLY * np.clip(time / (100 * NANOSECOND), 0, 1)
    ripple = 0.2e-9 * np.sin(2 * np.pi * time / (7 * NANOSECOND))
    supply_current = -(OFF_CURRENT + ripple if current is None else current(time))
    vectors = [
        ("time", "time", time),
        ("v(vdd)", "voltage", supply),
        ("v(en)", "voltage", enable * supply),
        ("i(vsupply)", "current", supply_current),
    ]
    for name, value in NODES.items():
        voltage = value * np.ones_like(time) if nodes is None or name not in nodes else nodes[name](time)
        vectors.append((f"v({name})", "voltage", voltage))
    raw_file(folder / "off.raw", "Transient Analysis", vectors)


def write_wake(raw_file, folder, stop=1400 * NANOSECOND, tau=TAU):
    generator = np.random.default_rng(5)
    coarse = np.arange(0, EDGE_START, 1 * NANOSECOND)
    fine = np.arange(EDGE_START, stop - 5e-12, 15e-12)
    fine = fine + generator.uniform(0, 4e-12, len(fine)) * (fine > EDGE_START)
    time = np.concatenate((coarse, fine, [stop]))
    omega = 2 * np.pi * FREQUENCY
    supply = SUPPLY * np.clip(time / (100 * NANOSECOND), 0, 1)
    enable = SUPPLY * np.clip((time - EDGE_START) / EDGE, 0, 1)
    awake = time - EDGE_START - EDGE / 2 - DELAY
    envelope = np.where(awake > 0, 1 - np.exp(-np.clip(awake, 0, None) / tau), 0)
    source = np.where(time >= EDGE_START, SOURCE_AMPLITUDE * np.sin(omega * (time - EDGE_START)), 0)
    leak = 0.005 * OUTPUT_AMPLITUDE * np.sin(omega * time + 0.3)
    output = OUTPUT_AMPLITUDE * envelope * np.cos(omega * time + 1.2) + np.where(time >= EDGE_START, leak, 0)
    vectors = [
        ("time", "time", time),
        ("v(rfout)", "voltage", output),
        ("v(source)", "voltage", source),
        ("v(en)", "voltage", enable),
        ("v(vdd)", "voltage", supply),
    ]
    raw_file(folder / "wake.raw", "Transient Analysis", vectors)


def wake_options(*extra):
    return ("--off", *OFF, *node_options(), *extra)


@pytest.fixture
def wake_run(raw_file, tmp_path):
    write_off(raw_file, tmp_path)
    write_wake(raw_file, tmp_path)
    return tmp_path


def test_off_current_nodes_and_wake_up(wake_run, rfmeasure):
    figures = rfmeasure("wake", wake_run, *wake_options()).figures

    assert figures["off_current_ua"] == pytest.approx(OFF_CURRENT * 1e6, rel=1e-3)
    assert figures["off_current_earlier_ua"] == pytest.approx(OFF_CURRENT * 1e6, rel=1e-3)
    for name, value in NODES.items():
        assert figures[f"v_{name}_off_v"] == pytest.approx(value, rel=1e-9)
    # measured from the 50 % crossing of EN, so the start of its 10 ns edge would read 5 ns more
    assert figures["wake_up_ns"] == pytest.approx(wake_up_ns(0.5), abs=1.0)
    assert figures["wake_up_01_ns"] == pytest.approx(wake_up_ns(0.1), abs=1.0)
    assert list(figures) == [
        "off_current_ua",
        "off_current_earlier_ua",
        "v_x_off_v",
        "v_casb_off_v",
        "v_iref_off_v",
        "wake_up_ns",
        "wake_up_01_ns",
    ]


def test_run_ending_before_the_envelope_settles_refused(raw_file, rfmeasure, refused, tmp_path):
    write_off(raw_file, tmp_path)
    write_wake(raw_file, tmp_path, stop=EDGE_START + 400 * NANOSECOND)
    refused(rfmeasure("wake", tmp_path, *wake_options()), "not settled")


def test_wake_up_follows_the_time_constant(raw_file, rfmeasure, tmp_path):
    write_off(raw_file, tmp_path)
    write_wake(raw_file, tmp_path, stop=EDGE_START + 1600 * NANOSECOND, tau=2 * TAU)

    figures = rfmeasure("wake", tmp_path, *wake_options()).figures

    assert figures["wake_up_ns"] == pytest.approx(wake_up_ns(0.5, 2 * TAU), abs=1.0)
    assert figures["wake_up_01_ns"] == pytest.approx(wake_up_ns(0.1, 2 * TAU), abs=1.0)


def test_slow_envelope_at_the_end_refused(raw_file, rfmeasure, refused, tmp_path):
    # 0.06 dB still to go at the end, about 0.02 dB between the final windows
    write_off(raw_file, tmp_path)
    write_wake(raw_file, tmp_path, stop=EDGE_START + 600 * NANOSECOND, tau=2 * TAU)
    refused(rfmeasure("wake", tmp_path, *wake_options()), "not settled")


def test_still_charging_off_current_refused(raw_file, rfmeasure, refused, tmp_path):
    # charge through a node left floating, 0.4 uA at 600 ns and decaying over 400 ns
    write_off(raw_file, tmp_path, current=lambda time: OFF_CURRENT + 1.8e-6 * np.exp(-time / (400 * NANOSECOND)))
    write_wake(raw_file, tmp_path)
    refused(rfmeasure("wake", tmp_path, *wake_options()), "off current moved")


def test_off_current_tolerance(raw_file, rfmeasure, refused, tmp_path):
    # a step of 8 nA at the middle of the off windows
    write_off(raw_file, tmp_path, current=lambda time: OFF_CURRENT + 8e-9 * (time > 500 * NANOSECOND))
    write_wake(raw_file, tmp_path)

    figures = rfmeasure("wake", tmp_path, *wake_options()).figures
    assert figures["off_current_ua"] == pytest.approx((OFF_CURRENT + 8e-9) * 1e6, rel=1e-3)
    assert figures["off_current_earlier_ua"] == pytest.approx(OFF_CURRENT * 1e6, rel=1e-3)
    refused(rfmeasure("wake", tmp_path, *wake_options("--current-tolerance-ua", 0.005)), "off current moved")


def test_moving_node_refused(raw_file, rfmeasure, refused, tmp_path):
    # node x pumped up by 5 mV every 100 ns
    write_off(raw_file, tmp_path, nodes={"x": lambda time: 5e-3 * time / (100 * NANOSECOND)})
    write_wake(raw_file, tmp_path)
    refused(rfmeasure("wake", tmp_path, *wake_options()), "v(x) moved")


def test_enable_high_in_the_off_window_refused(raw_file, rfmeasure, refused, tmp_path):
    write_off(raw_file, tmp_path, enable=1.0)
    write_wake(raw_file, tmp_path)
    refused(rfmeasure("wake", tmp_path, *wake_options()), "EN is not low")


def test_off_window_outside_the_run_refused(wake_run, rfmeasure, refused):
    options = ["--off", 500 * NANOSECOND, 700 * NANOSECOND, *node_options()]
    refused(rfmeasure("wake", wake_run, *options), "outside the run")


def cut(text):
    return text[: len(text) * 2 // 3]


def garble(text):
    lines = text.split("\n")
    target = lines.index("Values:") + 40
    while not lines[target].startswith("\t"):
        target += 1
    lines[target] = "\t1.8e+0x"
    return "\n".join(lines)


@pytest.mark.parametrize("name", ["off.raw", "wake.raw"])
@pytest.mark.parametrize(("change", "phrase"), [(cut, "truncated"), (garble, "garbled")], ids=["cut", "garbled"])
def test_bad_rawfile_refused(wake_run, rfmeasure, refused, name, change, phrase):
    path = wake_run / name
    path.write_text(change(path.read_text()))
    refused(rfmeasure("wake", wake_run, *wake_options()), phrase)


def test_missing_rawfile_refused(wake_run, rfmeasure, refused):
    (wake_run / "off.raw").unlink()
    refused(rfmeasure("wake", wake_run, *wake_options()), "no such file")


def test_ngspice_off_and_wake_rawfiles(ngspice, rfmeasure, tmp_path):
    folder = ngspice("wake_envelope_tran.cir", tmp_path)

    options = ["--off", 100 * NANOSECOND, 300 * NANOSECOND, "--node", "x=v(x)"]
    figures = rfmeasure("wake", folder, *options).figures

    assert figures["off_current_ua"] == pytest.approx(1.8 / 500e6 * 1e6, rel=1e-4)
    assert figures["v_x_off_v"] == pytest.approx(0.02, rel=1e-9)
    assert figures["wake_up_ns"] == pytest.approx(wake_up_ns(0.5), abs=1.0)
    assert figures["wake_up_01_ns"] == pytest.approx(wake_up_ns(0.1), abs=1.0)
