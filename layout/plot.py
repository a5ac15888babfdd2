# Generates doc/tempo_ref_layout.png from build/gds/tempo_ref.gds.
import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp")
SHOWN = {"64/20", "65/20", "65/44", "66/20", "67/20", "68/20", "69/20", "70/20", "71/20", "89/44", "86/20"}


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    if os.path.exists(LAYER_PROPERTIES):
        view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()

    # Keep the plot to the device and wiring layers, so that markers do not hide them.
    properties = view.begin_layers()
    while not properties.at_end():
        node = properties.current()
        node.visible = f"{node.source_layer}/{node.source_datatype}" in SHOWN
        properties.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(png, 900, 900)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/tempo_ref.gds",
         sys.argv[2] if len(sys.argv) > 2 else "doc/tempo_ref_layout.png")
