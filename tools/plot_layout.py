"""Layout picture of a drawn cell.

The PNG is generated from the GDS, so rerun this script (make layout-plot) after the
layout changes instead of editing the picture.

Usage: plot_layout.py LAYOUT.gds OUT.png [WIDTH_PIXELS]
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: plot_layout.py LAYOUT.gds OUT.png [WIDTH_PIXELS]")
    gds, png = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) == 4 else 1000
    if not os.path.isfile(gds):
        sys.exit(f"missing layout {gds}")

    # Load the layout with the kit's layer colours
    layer_props = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                               "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    if os.path.isfile(layer_props):
        view.load_layer_props(layer_props)
    else:
        print(f"no layer colours at {layer_props}, using defaults")

    # Show the whole hierarchy without text clutter
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.zoom_fit()

    # Size the picture to the cell's aspect ratio
    cell = view.active_cellview().cell
    box = cell.dbbox()
    if box.empty():
        sys.exit(f"{gds} has an empty top cell")
    height = max(200, int(width * box.height() / box.width()))
    print(f"{cell.name}: {box.width():.2f} x {box.height():.2f} um, {width} x {height} px")

    os.makedirs(os.path.dirname(os.path.abspath(png)), exist_ok=True)
    view.save_image(png, width, height)
    print(f"wrote {png} ({os.path.getsize(png) // 1024} kB)")


if __name__ == "__main__":
    main()
