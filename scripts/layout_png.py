#!/usr/bin/env python3
# ==============================================================================
# layout_png.py  Picture of the drawn core from its GDS
# ==============================================================================
"""Render build/gds/ibas_core.gds to doc/ibas_core_layout.png with KLayout."""

import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

from png_text import add_text

GDS = pathlib.Path("build/gds/ibas_core.gds")
PNG = pathlib.Path("doc/ibas_core_layout.png")
LAYERS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
WIDTH = 1600


def main():
    if not GDS.is_file():
        sys.exit(f"layout_png: {GDS} is missing (make layout)")
    if not LAYERS.is_file():
        sys.exit(f"layout_png: {LAYERS} is missing")

    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")

    box = view.cellview(0).layout().top_cell().dbbox().enlarged(2.0, 2.0)
    height = int(WIDTH * box.height() / box.width())
    PNG.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(PNG), WIDTH, height, 0, 0, 0, box, False)
    add_text(PNG, "Software", "scripts/layout_png.py (make layout-png) from build/gds/ibas_core.gds")
    print(f"wrote {PNG} ({PNG.stat().st_size // 1024} kB, {WIDTH} x {height})")


if __name__ == "__main__":
    main()
