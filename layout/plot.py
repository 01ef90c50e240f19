# Generates doc/CELL_layout.png from build/gds/CELL.gds (make layout-plot)

import os
import sys

import klayout.lay as lay

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# show the drawing layers of the devices and the wiring only
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: plot.py CELL")
    cell = sys.argv[1]
    gds = f"build/gds/{cell}.gds"
    png = f"doc/{cell}_layout.png"
    if not os.path.exists(gds):
        sys.exit(f"{gds} is missing; run make layout first")

    print(f"reading {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    view.max_hier()

    # hide implants, markers and labels
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    # keep the picture's shape, 1000 pixels on its long side
    box = view.box()
    scale = 1000 / max(box.width(), box.height())
    view.save_image(png, max(200, round(box.width() * scale)), max(200, round(box.height() * scale)))
    print(f"wrote {png} ({os.path.getsize(png) // 1024} kB)")


if __name__ == "__main__":
    main()
