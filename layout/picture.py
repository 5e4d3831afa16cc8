#!/usr/bin/env python3
"""bor_core layout picture"""

# Draws build/layout/bor_core.gds with the kit's layer colours into doc/bor_core_layout.png.

import os
import pathlib

import klayout.db as db
import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
LAYOUT = ROOT / "build/layout/bor_core.gds"
PICTURE = ROOT / "doc/bor_core_layout.png"
COLOURS = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# Hide the markers that only cover the drawing
HIDDEN = {(44, 0), (63, 0), (51, 0), (52, 0)}


def main():
    print(f"picture: reading {LAYOUT.relative_to(ROOT)}")
    layout = db.Layout()
    layout.read(str(LAYOUT))
    # Flatten, so that the view shows the devices and not their frames
    layout.top_cell().flatten(-1, True)
    # Drop the markers that only cover the drawing
    for index in list(layout.layer_indexes()):
        info = layout.get_info(index)
        if (info.layer, info.datatype) in HIDDEN or info.datatype not in (0, 25):
            layout.clear_layer(index)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.show_layout(layout, False)
    view.load_layer_props(COLOURS, 0, False)
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(str(PICTURE), 1400, 600, 0, 0, 0, db.DBox(), False)
    print(f"picture: wrote {PICTURE.relative_to(ROOT)}, {PICTURE.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
