"""Draws doc/msb_array.png from the GDS that `make layout` writes.

Run: $PYTHON_EXE layout/plot_layout.py build/layout/dac_msb_array.gds doc/msb_array.png
"""
import sys

import klayout.lay as lay

# kit layers drawn, bottom to top: (layer, datatype, colour)
LAYERS = [
    (65, 20, 0x00A000),   # diffusion
    (66, 20, 0xD02020),   # poly
    (67, 20, 0x8080FF),   # li
    (68, 20, 0x3050FF),   # metal1
    (69, 20, 0xE0A000),   # metal2
    (70, 20, 0x00C0C0),   # metal3
    (71, 20, 0xC000C0),   # metal4
]


# Layers listed in hatched are drawn with a dither pattern, so the layers below stay visible.
def plot(gds, png, layers=LAYERS, width=900, height=780, hatched=(71,), plain=False):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.clear_layers()
    for layer, datatype, colour in layers:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 5 if layer in hatched else (1 if plain else 0)
        properties.transparent = True
        view.insert_layer(view.end_layers(), properties)
    view.set_config("background-color", "#ffffff")
    if plain:
        view.set_config("grid-visible", "false")
        view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds OUT.png")
    plot(sys.argv[1], sys.argv[2])
