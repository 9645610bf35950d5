import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYOUT = Path("build/layout/lna_core.gds")
IMAGE = Path("doc/images/lna_core_layout.png")
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# drawn layers worth seeing: tap and diffusion, poly, local interconnect, metals, mim and labels
SHOWN = {(65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44),
         (68, 5), (69, 5), (70, 5), (71, 5)}
WIDTH_PX = 1400


def main():
    if not LAYOUT.exists():
        sys.exit(f"{LAYOUT} is missing; run 'make layout' first")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "0")
    view.set_config("default-text-size", "4")
    view.set_config("text-color", "#000000")
    view.load_layout(str(LAYOUT))
    if LAYER_PROPERTIES.exists():
        view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()

    # implants and markers hidden
    layout = view.cellview(0).layout()
    for properties in view.each_layer():
        info = layout.get_info(properties.layer_index()) if properties.layer_index() >= 0 else db.LayerInfo()
        properties.visible = (info.layer, info.datatype) in SHOWN

    box = layout.top_cell().dbbox().enlarged(8, 5)
    height_px = round(WIDTH_PX * box.height() / box.width())
    IMAGE.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(IMAGE), WIDTH_PX, height_px, 0, 2, 0, box, False)
    print(f"{IMAGE}: {WIDTH_PX} x {height_px} px, {IMAGE.stat().st_size // 1024} KB")


if __name__ == "__main__":
    main()
