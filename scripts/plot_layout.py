#!/usr/bin/env python3
"""Layout picture"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main(gds, target):
    print(f"drawing {gds} into {target}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()

    # Hide the fill, pin and text purposes, which only clutter a small picture
    for layer in view.each_layer():
        if layer.source_datatype not in (0, -1):
            layer.visible = False
    view.zoom_fit()
    view.save_image(str(target), 560, 900)
    print(f"wrote {target} ({Path(target).stat().st_size // 1024} kB)")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds PICTURE.png")
    main(*sys.argv[1:])
