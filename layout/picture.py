"""MAYTAP layout picture"""

import argparse
import os

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description="Draw a GDS cell to a PNG picture with the kit's layer colours")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1600)
    parser.add_argument("--height", type=int, default=420)
    arguments = parser.parse_args()

    print(f"picture: reading {arguments.gds}")
    view = lay.LayoutView()
    view.load_layout(arguments.gds, 0)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.set_config("text-visible", "false")

    # hide the implant and marker layers, which cover the devices
    keep = {"nwell", "diff", "poly", "li1", "met1", "met2", "met3", "met4", "met5", "capm"}
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        name = node.name.split(".")[0].split(" ")[0].lower() if node.name else ""
        node.visible = any(name.startswith(layer) for layer in keep)
        layers.next()

    view.zoom_fit()
    view.save_image(arguments.png, arguments.width, arguments.height)
    print(f"picture: wrote {arguments.png} ({os.path.getsize(arguments.png) // 1024} kB)")


if __name__ == "__main__":
    main()
