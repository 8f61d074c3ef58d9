"""Picture of the drawn core for the documentation."""
import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main(gds=os.path.join(ROOT, "build/gds/core.gds"), png=os.path.join(ROOT, "doc/core_layout.png")):
    if not os.path.exists(gds):
        sys.exit(f"{gds} is missing; build it with make build/gds/core.gds")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds)
    if os.path.exists(LAYERS):
        view.load_layer_props(LAYERS)
    view.max_hier()

    # hide the implant and marker layers, which only hide the devices underneath
    hidden = {(14, 0), (7, 0), (28, 0), (52, 0), (111, 0), (189, 4), (32, 0), (63, 0), (133, 0)}
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        if (node.source_layer, node.source_datatype) in hidden:
            node.visible = False
        layers.next()

    view.zoom_fit()
    view.save_image(png, 600, 720)
    print(f"wrote {png}")


if __name__ == "__main__":
    main(*sys.argv[1:])
