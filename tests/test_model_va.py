import math
import re
import shutil
import subprocess

import numpy as np
import pytest
from conftest import NGSPICE_ERROR, ROOT
from scipy.constants import Boltzmann

from rfmeasure import MeasureError, fit, model, noise, raw

PARAMETERS = {
    "rin": 44.0,
    "lin": 8.4e-9,
    "cin": 0.52e-12,
    "g1": 0.039,
    "g3": -0.064,
    "rp": 235.0,
    "lp": 6.3e-9,
    "cp": 0.05e-12,
    "cs": 0.66e-12,
    "noise_current": fit.input_noise_current(10 * math.log10(2), 50),
}


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not installed")
    folder = tmp_path_factory.mktemp("va")
    result = subprocess.run(
        ["openvaf", str(ROOT / "model" / "lna.va"), "-o", str(folder / "lna.osdi")], capture_output=True, text=True
    )
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def simulate(folder, body, control):
    card = " ".join(f"{name}={value:.9g}" for name, value in PARAMETERS.items())
    deck = folder / "case.cir"
    deck.write_text(
        f"model case\n.model lna_model lna {card}\n{body}\n.control\npre_osdi lna.osdi\nset filetype=ascii\n"
        f"{control}\n.endc\n.end\n"
    )
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0 and not NGSPICE_ERROR.search(result.stdout + result.stderr), result.stdout


def test_parameters_are_those_of_the_verilog_a():
    text = (ROOT / "model" / "lna.va").read_text()
    assert tuple(re.findall(r"parameter real (\w+)", text)) == model.PARAMETERS == tuple(PARAMETERS)


def test_every_parameter_states_its_unit():
    text = (ROOT / "model" / "lna.va").read_text()
    declarations = re.findall(r'\(\*\s*desc\s*=\s*"([^"]*)"[^*]*\*\)\s*parameter real (\w+)', text)
    assert [name for _, name in declarations] == list(model.PARAMETERS)
    for desc, name in declarations:
        assert re.search(r"\((ohm|H|F|A/V|A/V\^3|A/sqrt\(Hz\))\)$", desc), f"{name}: {desc!r} states no unit"


def test_small_signal_follows_the_equations(compiled):
    simulate(
        compiled,
        "nlna in out 0 lna_model\niin 0 in dc 0 ac 1\nrload out 0 50",
        "ac lin 3 2.2e9 2.7e9\nwrite ac.raw v(in) v(out)",
    )
    plot = raw.read(compiled / "ac.raw")
    frequency = plot.real_vector("frequency")
    omega = 2 * np.pi * frequency
    impedance = fit.series_rlc_impedance(frequency, PARAMETERS["rin"], PARAMETERS["lin"], PARAMETERS["cin"])
    capacitor = 1 / (1j * omega * PARAMETERS["cin"])
    branch = 1 / (1j * omega * PARAMETERS["cs"]) + 50
    tank = 1 / (1 / PARAMETERS["rp"] + 1j * omega * PARAMETERS["cp"] + 1 / (1j * omega * PARAMETERS["lp"]))
    node = 1 / (1 / tank + 1 / branch)

    # the output current leaves the tank node, so the output is inverted
    output = -PARAMETERS["g1"] * capacitor * node * 50 / branch
    np.testing.assert_allclose(plot.vector("v(in)"), impedance, rtol=1e-6)
    np.testing.assert_allclose(plot.vector("v(out)"), output, rtol=1e-6)


def test_noise_figure_follows_the_input_noise(compiled):
    simulate(
        compiled,
        "nlna in out 0 lna_model\nvsource source 0 dc 0 ac 1\nrsource source in 50 noisy=0\n"
        "rload out 0 50 noisy=0",
        "noise v(out) vsource lin 3 2.4e9 2.4835e9\nsetplot noise1\nwrite noise.raw inoise_spectrum",
    )
    plot = raw.read(compiled / "noise.raw")
    factor = noise.noise_factor(plot.real_vector("inoise_spectrum"), 50)
    np.testing.assert_allclose(10 * np.log10(factor), 10 * math.log10(2), atol=0.01)
    assert PARAMETERS["noise_current"] == pytest.approx(math.sqrt(4 * Boltzmann * 290 / 50))


def test_model_bench_refuses_a_missing_run(tmp_path):
    with pytest.raises(MeasureError):
        model.fit_front(tmp_path)


def test_model_bench_refuses_a_truncated_run(tmp_path):
    (tmp_path / "output_ac.raw").write_text("Title: case\nPlotname: AC Analysis\nFlags: complex\nNo. Variables: 4\n")
    with pytest.raises(MeasureError):
        model.fit_output(tmp_path)


def test_model_bench_fails_outside_a_run(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
