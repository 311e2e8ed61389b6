#!/usr/bin/env python3
"""Pictures of the drawn cells: render.py GDS_FOLDER PNG_FOLDER."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
CELLS = ["gm_cell", "cmff", "gm_replica", "cmfb_dda", "tune_amp", "tune_sense", "bias_gen", "trim_dac", "int_caps"]


def render(gds, png, pixels=640):
    """The cell fitted into a picture PIXELS wide (or high, if it is taller than wide)."""
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().layout().top_cell().dbbox()
    scale = pixels / max(box.width(), box.height())
    view.save_image(str(png), max(64, round(box.width() * scale)), max(64, round(box.height() * scale)))


def main():
    source = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    target = Path(sys.argv[2] if len(sys.argv) > 2 else "layout")
    for cell in CELLS:
        render(source / f"{cell}.gds", target / f"{cell}.png")
        print(f"{target / cell}.png: {(target / f'{cell}.png').stat().st_size // 1000} kB")


if __name__ == "__main__":
    main()
