import shutil

import pytest

OPTIONS = {
    "sp": (),
    "noise": (),
    "power": ("--window-ns", 1, "--node-x", "v(xdut.x)"),
    "tran": ("--idle", 0.2e-9, 1.8e-9, "--tone", 3e-9, 8e-9),
}
FILES = [
    ("sp", "sp_wide.raw", "s_1_2"),
    ("sp", "sp_band.raw", "s_2_1"),
    ("noise", "noise.raw", "inoise_spectrum"),
    ("power", "power.raw", "i(vsupply)"),
    ("power", "power.raw", "v(xdut.x)"),
    ("tran", "tran.raw", "v(source)"),
]


@pytest.fixture(scope="session")
def ngspice_runs(amplifier_runs, ngspice, tmp_path_factory):
    base = tmp_path_factory.mktemp("runs")
    return {
        "sp": amplifier_runs[0],
        "noise": ngspice("pi_attenuator_noise_17c.cir", base / "noise"),
        "power": ngspice("supply_vectors_tran.cir", base / "power"),
        "tran": ngspice("matched_tone_tran.cir", base / "tran"),
    }


@pytest.fixture
def run_copy(ngspice_runs, tmp_path):
    def copy(kind):
        folder = tmp_path / kind
        shutil.copytree(ngspice_runs[kind], folder)
        return folder

    return copy


@pytest.mark.parametrize("kind", OPTIONS)
def test_ngspice_runs_pass_through_environment_and_option(run_copy, rfmeasure, kind):
    folder = run_copy(kind)

    through_environment = rfmeasure(kind, folder, *OPTIONS[kind]).figures
    through_option = rfmeasure(kind, folder, *OPTIONS[kind], use_environment=False).figures

    assert through_environment == through_option
    assert through_environment


def replace_value_line(text, offset, replacement):
    lines = text.split("\n")
    target = lines.index("Values:") + offset
    assert lines[target].startswith("\t")
    is_complex = "," in lines[target]
    lines[target] = "\t" + replacement + (",0.000000000000000e+00" if is_complex else "")
    return "\n".join(lines)


def keep_lines(text, count):
    return "\n".join(text.split("\n")[:count]) + "\n"


CORRUPTIONS = {
    "missing file": (None, "no such file"),
    "empty file": (lambda text, vector: "", "empty"),
    "missing vector": (lambda text, vector: text.replace(f"\t{vector}\t", "\tother\t", 1), "no vector"),
    "garbled number": (lambda text, vector: replace_value_line(text, 2, "1.25e-0q"), "garbled"),
    "not a number": (lambda text, vector: replace_value_line(text, 2, "nan"), "non-finite"),
    "cut mid line": (lambda text, vector: text[: len(text) * 3 // 5], "truncated"),
    "cut at a line end": (lambda text, vector: keep_lines(text, text.count("\n") * 3 // 5), "truncated"),
    "cut in the header": (lambda text, vector: keep_lines(text, 9), "truncated"),
}


@pytest.mark.parametrize("corruption", CORRUPTIONS)
@pytest.mark.parametrize(("kind", "name", "vector"), FILES, ids=[f"{name}:{vector}" for _, name, vector in FILES])
def test_bad_rawfile_refused(run_copy, rfmeasure, refused, kind, name, vector, corruption):
    folder = run_copy(kind)
    path = folder / name
    change, phrase = CORRUPTIONS[corruption]
    if change is None:
        path.unlink()
    else:
        text = path.read_text()
        changed = change(text, vector)
        assert changed != text
        path.write_text(changed)

    refused(rfmeasure(kind, folder, *OPTIONS[kind]), phrase)


@pytest.mark.parametrize("kind", OPTIONS)
def test_missing_run_folder_refused(rfmeasure, refused, tmp_path, kind):
    refused(rfmeasure(kind, None, *OPTIONS[kind]), "SIGNOFF_DIR")
    refused(rfmeasure(kind, tmp_path / "absent", *OPTIONS[kind]), "does not exist")


def test_bad_arguments_refused(run_copy, rfmeasure, refused):
    folder = run_copy("power")

    refused(rfmeasure("power", folder, "--window-ns", "nan"), "finite")
    refused(rfmeasure("power", folder, "--window-ns", 0), "positive")
    refused(rfmeasure("nokind", folder), "invalid choice")
