#!/usr/bin/env python3
"""Small PNG of each drawn cell for the datasheet: build/gds/CELL.gds -> doc/layout_CELL.png.

Run with the Python that carries KLayout's module ($PYTHON_EXE), after `make layout`.
"""

import os
import pathlib
import sys

import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parents[1]
LYP = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
WIDTH = 640


def plot(cell):
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    if not gds.is_file():
        raise SystemExit(f"no layout {gds}: run make layout first")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LYP))
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(1, round(WIDTH * box.height() / box.width())) if box.width() else WIDTH
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    out = ROOT / "doc" / f"layout_{cell}.png"
    view.save_image(str(out), WIDTH, min(height, 2 * WIDTH))
    print(f"{out.relative_to(ROOT)}: {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    cells = sys.argv[1:] or [path.stem for path in sorted((ROOT / "layout").glob("norquad*.tcl"))]
    if not cells:
        raise SystemExit("no drawn cell under layout/")
    for name in cells:
        plot(name)
