#!/usr/bin/env python3
"""Pictures of the drawn cells"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
WIDTH = 900


def picture(gds, png):
    """Draw every layer of the GDS's top cell with the kit's colours."""
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(200, int(WIDTH * box.height() / max(box.width(), 1e-9)))
    view.save_image_with_options(str(png), WIDTH, height, 0, 0, 0, box.enlarged(0.2, 0.2), False)
    print(f"wrote {png} ({box.width():.2f} x {box.height():.2f} um)")


def main():
    if len(sys.argv) < 3:
        print("usage: plot_layout.py OUTPUT_FOLDER CELL.gds ...", file=sys.stderr)
        return 2
    folder = Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    for name in sys.argv[2:]:
        gds = Path(name)
        if not gds.is_file():
            print(f"no GDS at {gds}", file=sys.stderr)
            return 1
        picture(gds, folder / f"{gds.stem}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
