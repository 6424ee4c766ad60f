# ==============================================================================
# plot_layout.py  generates the layout picture from the core's GDS
# ==============================================================================

import os
import sys

import klayout.lay as lay

WIDTH_PX = 900
HEIGHT_PX = 720

# Drawn layers only, so that implants and markers do not hide the devices
SHOWN = {
    (64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20),
    (66, 44), (67, 44), (68, 44), (69, 44), (66, 13), (95, 20),
}


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layer_props(lyp)

    layers = view.begin_layers()
    while not layers.at_end():
        props = layers.current().dup()
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
        view.set_layer_properties(layers, props)
        layers.next()

    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH_PX, HEIGHT_PX)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
