# ==============================================================================
# layout/plot_tile.py  PNG of the drawn tile from its GDS
# ==============================================================================
# Run with the Python that carries the klayout module ($PYTHON_EXE):
#   $PYTHON_EXE layout/plot_tile.py build/layout/nectile_tile.gds doc/tile_layout.png
import os
import sys

import klayout.lay as lay

WIDTH_PX = 900
HEIGHT_PX = 900


def main(argv):
    if len(argv) != 3:
        print("usage: plot_tile.py GDS PNG", file=sys.stderr)
        return 2
    gds, png = argv[1], argv[2]
    if not os.path.isfile(gds):
        print(f"plot_tile: missing {gds}", file=sys.stderr)
        return 1
    layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH_PX, HEIGHT_PX)
    print(f"wrote {png} ({os.path.getsize(png)} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
