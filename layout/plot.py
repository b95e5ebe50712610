"""Picture of the pulse_core layout."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(
    os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def plot(gds, png, width=1200, height=420):
    print(f"plot: reading {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    if os.path.exists(LAYER_PROPERTIES):
        view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()

    # leave out the implant and marker layers, which hide the devices
    hidden = {(14, 0), (7, 0), (28, 0), (111, 0), (52, 0), (63, 0), (235, 4)}
    for props in view.each_layer():
        if (props.source_layer, props.source_datatype) in hidden:
            props.visible = False
    view.zoom_fit()
    view.save_image(png, width, height)
    print(f"plot: wrote {png}")


if __name__ == "__main__":
    plot(sys.argv[1], sys.argv[2])
