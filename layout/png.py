"""Draws a GDS as a PNG in the kit's layer colours."""

import sys

import klayout.lay as lay


def main(gds, png, layer_properties, width=900, height=1000):
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(layer_properties)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(png, int(width), int(height))


if __name__ == "__main__":
    main(*sys.argv[1:6])
