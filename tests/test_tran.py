import numpy as np
import pytest

FREQUENCY = 2.44e9
NANOSECOND = 1e-9
SOURCE_AMPLITUDE = 0.05
OUTPUT_AMPLITUDE = 3 * SOURCE_AMPLITUDE
RING_AMPLITUDE = 1.5e-3
TONE_START = 2 * NANOSECOND
IDLE = (0.5e-9, 1.8e-9)
TONE = (3e-9, 11.5e-9)


def time_grid(segments):
    generator = np.random.default_rng(11)
    points = [0.0]
    for stop, largest in segments:
        while points[-1] < stop:
            points.append(min(points[-1] + largest * generator.uniform(0.6, 1.0), stop))
    return np.array(points)


def write_tran(raw_file, folder, time, source_start=TONE_START, run_start=0.0, output_name="v(rfout)"):
    time = time[time >= run_start]
    omega = 2 * np.pi * FREQUENCY
    on = time >= source_start
    source = np.where(on, SOURCE_AMPLITUDE * np.cos(omega * time + 0.4), 0.0)
    tone = OUTPUT_AMPLITUDE * np.cos(omega * time + 1.1) + 0.02 * OUTPUT_AMPLITUDE * np.cos(2 * omega * time)
    ring = RING_AMPLITUDE * np.sin(2 * np.pi * 25e9 * time)
    output = 0.2 + np.where(on, tone, ring)
    vectors = [("time", "time", time), (output_name, "voltage", output), ("v(source)", "voltage", source)]
    raw_file(folder / "tran.raw", "Transient Analysis", vectors)
    return folder


def window_options(idle=IDLE, tone=TONE):
    options = []
    if idle:
        options += ["--idle", *idle]
    if tone:
        options += ["--tone", *tone]
    return options


def standard_run(raw_file, folder, run_start=0.0):
    return write_tran(raw_file, folder, time_grid([(12 * NANOSECOND, 1e-12)]), run_start=run_start)


def test_gain_and_idle_ripple(raw_file, rfmeasure, tmp_path):
    standard_run(raw_file, tmp_path)

    figures = rfmeasure("tran", tmp_path, *window_options()).figures

    # a matched output sees half the source EMF, so a 3x amplitude ratio is 6x in gain
    assert figures["gain_db"] == pytest.approx(20 * np.log10(6), abs=3e-3)
    assert figures["idle_mv"] == pytest.approx(2 * RING_AMPLITUDE * 1e3, rel=5e-3)
    assert list(figures) == ["idle_mv", "gain_db"]


def test_single_window_prints_only_its_figure(raw_file, rfmeasure, refused, tmp_path):
    standard_run(raw_file, tmp_path)

    assert list(rfmeasure("tran", tmp_path, *window_options(tone=None)).figures) == ["idle_mv"]
    assert list(rfmeasure("tran", tmp_path, *window_options(idle=None)).figures) == ["gain_db"]
    refused(rfmeasure("tran", tmp_path), "--idle")


@pytest.mark.parametrize(
    ("tone_step", "accepted"),
    [(18e-12, True), (25e-12, False)],
    ids=["22 points per period", "16 points per period"],
)
def test_tone_window_sampling(raw_file, rfmeasure, refused, tmp_path, tone_step, accepted):
    time = time_grid([(2.5 * NANOSECOND, 1e-12), (12 * NANOSECOND, tone_step)])
    write_tran(raw_file, tmp_path, time)

    result = rfmeasure("tran", tmp_path, *window_options())
    if accepted:
        assert result.figures["gain_db"] == pytest.approx(20 * np.log10(6), abs=0.01)
    else:
        refused(result, "points per period")


@pytest.mark.parametrize(
    ("idle_step", "options", "accepted"),
    [
        (1.9e-12, (), True),
        (2.6e-12, (), False),
        (2.6e-12, ("--max-step", 2.7e-12), True),
    ],
    ids=["fine", "coarse", "coarse with a wider limit"],
)
def test_idle_window_sampling(raw_file, rfmeasure, refused, tmp_path, idle_step, options, accepted):
    # the grid draws steps from 0.6 to 1.0 of the given largest step
    time = time_grid([(2 * NANOSECOND, idle_step / 0.99), (12 * NANOSECOND, 1e-12)])
    write_tran(raw_file, tmp_path, time)

    result = rfmeasure("tran", tmp_path, *window_options(tone=None), *options)
    if accepted:
        assert result.figures["idle_mv"] == pytest.approx(2 * RING_AMPLITUDE * 1e3, rel=0.02)
    else:
        refused(result, "step")


@pytest.mark.parametrize(
    ("cycles", "accepted"),
    [(2.1, True), (1.9, False)],
)
def test_tone_window_length(raw_file, rfmeasure, refused, tmp_path, cycles, accepted):
    standard_run(raw_file, tmp_path)
    tone = (3e-9, 3e-9 + cycles / FREQUENCY)

    result = rfmeasure("tran", tmp_path, *window_options(tone=tone))
    if accepted:
        assert result.figures["gain_db"] == pytest.approx(20 * np.log10(6), abs=0.01)
    else:
        refused(result, "fewer than 2")


@pytest.mark.parametrize(
    ("run_start", "idle", "tone", "phrase"),
    [
        (0.0, IDLE, (3e-9, 12.5e-9), "outside the run"),
        (0.6e-9, IDLE, TONE, "outside the run"),
        (0.0, IDLE, (9e-9, 3e-9), "empty"),
        (0.0, IDLE, (1.5e-9, 6e-9), "not a clean"),
    ],
    ids=["tone past the end", "idle before the start", "tone reversed", "tone before the source starts"],
)
def test_bad_windows_refused(raw_file, rfmeasure, refused, tmp_path, run_start, idle, tone, phrase):
    standard_run(raw_file, tmp_path, run_start)
    refused(rfmeasure("tran", tmp_path, *window_options(idle=idle, tone=tone)), phrase)


def test_output_vector_option(raw_file, rfmeasure, refused, tmp_path):
    write_tran(raw_file, tmp_path, time_grid([(12 * NANOSECOND, 1e-12)]), output_name="v(rfout_pad)")

    refused(rfmeasure("tran", tmp_path, *window_options()), "no vector v(rfout)")
    figures = rfmeasure("tran", tmp_path, *window_options(), "--output", "v(rfout_pad)").figures
    assert figures["gain_db"] == pytest.approx(20 * np.log10(6), abs=3e-3)


def test_wrong_tone_frequency_refused(raw_file, rfmeasure, refused, tmp_path):
    standard_run(raw_file, tmp_path)
    refused(rfmeasure("tran", tmp_path, *window_options(), "--frequency", 2.0e9), "not a clean")


def test_ngspice_tone_through_attenuator(ngspice, rfmeasure, tmp_path):
    folder = ngspice("matched_tone_tran.cir", tmp_path)

    figures = rfmeasure("tran", folder, "--idle", 0.2e-9, 1.8e-9, "--tone", 3e-9, 8e-9).figures

    assert figures["gain_db"] == pytest.approx(-10 * np.log10(4), abs=0.01)
    assert figures["idle_mv"] == pytest.approx(0, abs=1e-6)
