"""Picture of a drawn or routed layout for the documents: core_layout_png.py GDS PNG."""

import os
import sys

import klayout.lay as lay


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: core_layout_png.py GDS PNG")
    gds, png = sys.argv[1:]
    props = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                         "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    for path in (gds, props):
        if not os.path.isfile(path):
            sys.exit(f"core_layout_png.py: {path} is missing")

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(props)
    # marker layers such as the routed block's areaid.standardc would hide everything below them
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current().dup()
        if node.name.startswith("areaid."):
            node.visible = False
            view.set_layer_properties(layers, node)
        layers.next()
    view.max_hier()
    view.set_config("text-visible", "false")
    view.zoom_fit()
    os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
    view.save_image(png, 600, 400)


if __name__ == "__main__":
    main()
