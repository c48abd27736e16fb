#!/usr/bin/env python3
# ============================================================================
# picture.py : PNG of a drawn cell for the documents
# ============================================================================
"""Writes a small PNG of a GDS with the kit's KLayout colours.

    python3 layout/picture.py build/pass_array.gds doc/pass_array_layout.png
"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH = 320


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__.strip())
    gds, png = Path(sys.argv[1]), Path(sys.argv[2])
    if not gds.exists():
        raise SystemExit(f"picture: {gds} is missing; run make layout")
    colours = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not colours.exists():
        raise SystemExit(f"picture: {colours} is missing")

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(colours))
    view.max_hier()

    # Pin names are left off, because the two tracks that leave at the top
    # lie 2.8 um apart and their names would overlap at this width.
    view.set_config("text-visible", "false")
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = round(WIDTH * box.height() / box.width())
    view.save_image(str(png), WIDTH, height)
    print(f"picture: wrote {png} ({WIDTH} x {height})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
