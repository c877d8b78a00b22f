#!/usr/bin/env python3
import os
from pathlib import Path

import klayout.lay as lay

GDS = Path("build/layout/frolc_floorplan.gds")
PNG = Path("doc/layout.png")
LYP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main():
    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(LYP))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    PNG.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(PNG), 1200, 900)


if __name__ == "__main__":
    main()
