import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py LAYOUT.gds IMAGE.png")
    gds, image = sys.argv[1], sys.argv[2]
    if not os.path.isfile(gds):
        sys.exit(f"plot.py: no layout at {gds}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, 0)
    properties = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.isfile(properties):
        view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()

    # Implants and markers hide the devices, so only wells, active, poly and metals are shown
    shown = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44), (67, 44), (68, 44), (69, 44), (70, 44)}
    for layer in view.each_layer():
        source = (layer.source_layer, layer.source_datatype)
        layer.visible = source in shown
    view.save_image(image, 640, 640)
    if not os.path.getsize(image):
        sys.exit(f"plot.py: {image} is empty")


if __name__ == "__main__":
    main()
