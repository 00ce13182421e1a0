"""Renders the drawn core to a PNG with the PDK's KLayout layer colours (make picture writes doc/core_layout.png)."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH, HEIGHT = 1400, 560


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: picture.py LAYOUT.gds PICTURE.png")
    layout, picture = Path(sys.argv[1]), Path(sys.argv[2])
    if not layout.is_file() or layout.stat().st_size == 0:
        sys.exit(f"picture.py: no layout at {layout}")
    properties = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not properties.is_file():
        sys.exit(f"picture.py: no layer properties at {properties}")

    view = lay.LayoutView()
    view.load_layout(str(layout), True)
    view.load_layer_props(str(properties))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()

    # Labels and the implant and marker layers only clutter a picture of this size.
    hidden = {(81, 4), (93, 44), (94, 20), (95, 20), (86, 20), (235, 4), (66, 13)}
    for node in view.each_layer():
        if (node.source_layer, node.source_datatype) in hidden or node.source_datatype in (5, 16):
            node.visible = False
    cell = view.active_cellview().layout().top_cell()
    view.zoom_box(cell.dbbox().enlarged(2.0, 2.0))
    view.save_image(str(picture), WIDTH, HEIGHT)
    print(f"picture.py: wrote {picture} from {layout}")


if __name__ == "__main__":
    main()
