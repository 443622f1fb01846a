#!/usr/bin/env python3
# ==============================================================================
# plot.py   PNG picture of the drawn core for the documents
# ==============================================================================
# Generates doc/lmv_core_layout.png from the built GDS with the kit's layer
# colours; run by `make layout-png`.
import os
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH = 1000
HEIGHT = 680


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: plot.py LAYOUT.gds OUT.png")
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not properties.is_file():
        raise SystemExit(f"plot: no layer properties at {properties}")
    view = lay.LayoutView()
    view.load_layout(argv[1])
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    view.save_image(argv[2], WIDTH, HEIGHT)
    print(f"plot: wrote {argv[2]}")


if __name__ == "__main__":
    main(sys.argv)
