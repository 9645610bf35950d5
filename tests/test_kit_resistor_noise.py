import os
from pathlib import Path

import numpy as np

from rfmeasure import raw

BOLTZMANN = 1.380649e-23
TEMPERATURE = 273.15 + 27
TEST_CURRENT = 1e-6


def test_poly_resistors_make_thermal_noise(ngspice, tmp_path):
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set, so the kit models cannot be loaded"
    assert (Path(pdk_root) / "sky130A/libs.tech/combined/sky130.lib.spice").is_file()

    folder = ngspice("poly_resistor_noise.cir", tmp_path)
    operating_point = raw.read(folder / "resistor_op.raw")

    checked = []
    for node, rawfile in (("high", "high_po_noise.raw"), ("generic", "generic_po_noise.raw")):
        resistance = operating_point.real_vector(f"v({node})")[0] / TEST_CURRENT
        noise = raw.read(folder / rawfile)
        density = noise.real_vector("onoise_spectrum")
        thermal = np.sqrt(4 * BOLTZMANN * TEMPERATURE * resistance)

        assert noise.points == 3
        assert np.allclose(density**2, thermal**2, rtol=0.02), (node, resistance, density, thermal)
        checked.append(resistance)

    high, generic = checked
    assert 1e3 < high < 1e5
    assert 1 < generic < 100
