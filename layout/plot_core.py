"""Draw the five drawn blocks side by side into doc/core.png.

    python3 layout/plot_core.py        (after make layout)

The image is generated from build/gds with the kit's KLayout layer properties; the PNG is
committed with this generator, the GDS is not.
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import BLOCK_SPACE  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = ["bpa_drv", "bpa_out", "bpa_bias", "bpa_det", "bpa_cmp"]


def main():
    combined = db.Layout()
    combined.dbu = 0.001
    top = combined.create_cell("birange_pa_core")
    x = 0.0
    for name in CELLS:
        path = os.path.join(ROOT, "build", "gds", f"{name}.gds")
        if not os.path.exists(path):
            raise SystemExit(f"{path} is missing: run make layout first")
        source = db.Layout()
        source.read(path)
        cell = combined.create_cell(name)
        cell.copy_tree(source.top_cell())
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + BLOCK_SPACE
    view = lay.LayoutView()
    index = view.create_layout(True)
    view.cellview(index).layout().assign(combined)
    view.cellview(index).cell = view.cellview(index).layout().top_cell()
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout",
                              "tech", "sky130A.lyp")
    if not os.path.exists(properties):
        raise SystemExit(f"{properties} is missing")
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    target = os.path.join(ROOT, "doc", "core.png")
    view.save_image(target, 1000, 600)
    print(f"wrote doc/core.png ({', '.join(CELLS)}, left to right)")


if __name__ == "__main__":
    main()
