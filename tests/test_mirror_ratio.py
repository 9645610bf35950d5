import shutil
from pathlib import Path

import pytest

from rfmeasure import raw

CORE = Path(__file__).resolve().parents[1] / "cells" / "lna_core.spice"


@pytest.mark.parametrize("process, temperature", [("tt", 27), ("ff", -40), ("ss", -40)])
def test_mirror_ratio_is_45(ngspice, tmp_path, process, temperature):
    # m1 and mb must land in the same model bin; ngspice without hsa
    # compatibility bins by total width and puts mb's 7 um in another bin
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    shutil.copy(CORE, tmp_path / "lna_core.spice")
    folder = ngspice(
        "mirror_ratio.cir",
        tmp_path,
        replacements=(("sky130.lib.spice tt", f"sky130.lib.spice {process}"), (".temp 27", f".temp {temperature}")),
    )

    point = raw.read(folder / "mirror_op.raw")
    m1_current = point.real_vector("i(vsource)")[0]
    assert m1_current / 111e-6 == pytest.approx(45, rel=0.03)
    assert 0.6 < point.real_vector("v(xcore.mirror)")[0] < 1.0
    assert point.real_vector("v(iref)")[0] > point.real_vector("v(xcore.mirror)")[0]
