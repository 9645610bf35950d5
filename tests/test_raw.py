import numpy as np
import pytest

from rfmeasure import MeasureError, raw


def write_noise(raw_file, path, frequency, density):
    vectors = [("frequency", "frequency", frequency), ("inoise_spectrum", "voltage-density", density)]
    raw_file(path, "Noise Spectral Density Curves", vectors)


def band_file(amplifier_runs):
    return amplifier_runs[0] / "sp_band.raw"


def test_reads_ngspice_complex_sweep(amplifier_runs):
    plot = raw.read(band_file(amplifier_runs))

    assert plot.plotname == "SP Analysis"
    assert plot.is_complex
    assert plot.names == ["frequency", "s_1_1", "s_2_1", "s_1_2", "s_2_2"]
    assert plot.points == 168
    frequency = plot.real_vector("frequency")
    assert frequency[0] == 2.4e9
    assert frequency[-1] == pytest.approx(2.4835e9, abs=1)
    assert np.allclose(np.diff(frequency), 0.5e6)
    assert np.iscomplexobj(plot.vector("S_2_1"))
    assert np.all(np.abs(plot.vector("s_2_1")) > 1)


def test_synthetic_writer_matches_ngspice_layout(amplifier_runs, raw_file, tmp_path):
    original = band_file(amplifier_runs)
    plot = raw.read(original)
    kinds = ["frequency"] + ["s-param"] * 4
    vectors = [(name, kind, column) for name, kind, column in zip(plot.names, kinds, plot.columns)]
    rewritten = tmp_path / "sp_band.raw"
    raw_file(rewritten, plot.plotname, vectors, is_complex=True)

    def body(path):
        return [line for line in path.read_text().splitlines() if not line.startswith(("Title:", "Date:", "Command:"))]

    assert body(rewritten) == body(original)


def test_ngspice_ends_each_point_with_a_blank_line(amplifier_runs):
    text = band_file(amplifier_runs).read_text()
    assert text.endswith("\n\n")
    assert "\n 167\t" in text


def cut_variants(text):
    lines = text.split("\n")
    values = lines.index("Values:")
    return {
        "mid line": text[: len(text) - 20],
        "whole points missing": "\n".join(lines[: values + 1 + 6 * 100]) + "\n",
        "inside a point": "\n".join(lines[: values + 1 + 6 * 100 + 3]) + "\n",
        "inside the header": "\n".join(lines[:8]) + "\n",
        "empty": "",
    }


@pytest.mark.parametrize(
    "variant", ["mid line", "whole points missing", "inside a point", "inside the header", "empty"]
)
def test_truncated_file_refused(amplifier_runs, tmp_path, variant):
    path = tmp_path / "sp_band.raw"
    path.write_text(cut_variants(band_file(amplifier_runs).read_text())[variant])

    with pytest.raises(MeasureError, match="truncated|empty"):
        raw.read(path)


@pytest.mark.parametrize(
    ("old", "new", "message"),
    [
        ("e-01,", "e-0l,", "garbled"),
        ("e+09,", "e+09x,", "garbled"),
        ("e+00,", "e+0.0,", "garbled"),
        ("e-01,", "e-01;", "garbled"),
        ("e-01,", "e-01,1.0,", "garbled"),
        ("e-01,", "e-01 ", "garbled"),
    ],
)
def test_garbled_number_refused(amplifier_runs, tmp_path, old, new, message):
    text = band_file(amplifier_runs).read_text()
    head, values = text.split("Values:\n")
    assert old in values
    path = tmp_path / "sp_band.raw"
    path.write_text(head + "Values:\n" + values.replace(old, new, 1))

    with pytest.raises(MeasureError, match=message):
        raw.read(path)


@pytest.mark.parametrize("token", ["nan", "-nan", "inf", "-inf", "1e999"])
def test_non_finite_value_refused(raw_file, tmp_path, token):
    path = tmp_path / "noise.raw"
    write_noise(raw_file, path, [1e9, 2e9], [1e-9, 2e-9])
    path.write_text(path.read_text().replace("2.000000000000000e-09", token))

    with pytest.raises(MeasureError, match="non-finite"):
        raw.read(path)


def test_missing_file_and_vector(amplifier_runs, tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        raw.read(tmp_path / "sp_band.raw")

    plot = raw.read(band_file(amplifier_runs))
    with pytest.raises(MeasureError, match="no vector s_3_1"):
        plot.vector("s_3_1")


def test_appended_plot_refused(amplifier_runs, tmp_path):
    text = band_file(amplifier_runs).read_text()
    path = tmp_path / "sp_band.raw"
    path.write_text(text + text)

    with pytest.raises(MeasureError, match="more than one plot"):
        raw.read(path)


def test_binary_file_refused(tmp_path):
    path = tmp_path / "power.raw"
    header = (
        "Title: t\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 1\nNo. Points: 1\n"
        "Variables:\n\t0\ttime\ttime\nBinary:\n"
    )
    path.write_bytes(header.encode() + np.array([1.5e-9]).tobytes() + b"\xff\xfe")

    with pytest.raises(MeasureError, match="ASCII|binary"):
        raw.read(path)


def test_point_count_mismatch_refused(raw_file, tmp_path):
    path = tmp_path / "noise.raw"
    write_noise(raw_file, path, [1e9, 2e9, 3e9], [1e-9, 2e-9, 3e-9])
    text = path.read_text()

    path.write_text(text.replace("No. Points: 3", "No. Points: 4"))
    with pytest.raises(MeasureError, match="truncated, 3 of 4 points"):
        raw.read(path)

    path.write_text(text.replace("No. Points: 3", "No. Points: 2"))
    with pytest.raises(MeasureError, match="after the last point"):
        raw.read(path)


def test_complex_value_in_real_file_refused(raw_file, tmp_path):
    path = tmp_path / "noise.raw"
    write_noise(raw_file, path, [1e9, 2e9], [1e-9, 2e-9])
    path.write_text(path.read_text().replace("2.000000000000000e-09", "2.0e-09,0.0"))

    with pytest.raises(MeasureError, match="garbled real value"):
        raw.read(path)
