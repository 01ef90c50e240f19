# Generates doc/vga_pair_layout.png from build/gds/vga_pair.gds (make layout-plot)

import os
import sys

import klayout.lay as lay

GDS = "build/gds/vga_pair.gds"
PNG = "doc/vga_pair_layout.png"
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# show the drawing layers of the devices and the wiring only
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}


def main():
    if not os.path.exists(GDS):
        sys.exit(f"{GDS} is missing; run make layout first")

    print(f"reading {GDS}")
    view = lay.LayoutView()
    view.load_layout(GDS, True)
    view.load_layer_props(LAYERS)
    view.max_hier()

    # hide implants, markers and labels
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    view.save_image(PNG, 1600, 240)
    print(f"wrote {PNG} ({os.path.getsize(PNG) // 1024} kB)")


if __name__ == "__main__":
    main()
