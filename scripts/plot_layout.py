#!/usr/bin/env python3
"""Layout picture of the core"""
import os
import pathlib
import sys

import klayout.lay as lay


def main():
    gds, png = sys.argv[1], sys.argv[2]
    properties = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    print(f"plot_layout: drawing {gds}", flush=True)
    view = lay.LayoutView()
    view.load_layout(gds, True)
    if properties.exists():
        view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 700)
    print(f"plot_layout: wrote {png}", flush=True)


if __name__ == "__main__":
    main()
