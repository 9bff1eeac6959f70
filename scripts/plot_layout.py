"""Renders the drawn core cells in build/gds side by side as doc/core_layout.png (run with the layout venv after make core)."""

import os
import sys

import pya

ROWS = [["caparray", "trimbank"], ["ota"]]
GAP = 10.0


def main(out="doc/core_layout.png"):
    layout = pya.Layout()
    for row in ROWS:
        for name in row:
            layout.read(f"build/gds/{name}.gds")
    top = layout.create_cell("core")

    # Rows from the top down, each cell left to right
    y = 0.0
    for row in ROWS:
        x, height = 0.0, 0.0
        for name in row:
            cell = layout.cell(name)
            box = cell.dbbox()
            top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x - box.left, y - box.top)))
            x += box.width() + GAP
            height = max(height, box.height())
        y -= height + GAP

    view = pya.LayoutView()
    view.show_layout(layout, False)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(out, 1400, 560)


if __name__ == "__main__":
    main(*sys.argv[1:])
