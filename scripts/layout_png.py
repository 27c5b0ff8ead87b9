"""Renders a drawn block's GDS to a small PNG in batch, with the kit's layer colours.

Usage: $PYTHON_EXE scripts/layout_png.py build/gds/troca_ota.gds doc/plots/troca_ota_layout.png
"""
import os
import sys

import klayout.lay as lay


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py GDS PNG")
    gds, png = sys.argv[1], sys.argv[2]
    if not os.path.isfile(gds):
        sys.exit(f"no GDS at {gds}")
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view = lay.LayoutView()
    view.load_layout(gds)
    if os.path.isfile(layers):
        view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 800, 600)
    print(f"wrote {png}")


if __name__ == "__main__":
    main()
