import sys
from pathlib import Path

import klayout.lay as lay

# routing layers drawn, bottom to top: (layer, datatype, colour)
LAYERS = [
    (68, 20, 0x3050FF),   # metal1
    (69, 20, 0xE0A000),   # metal2
    (70, 20, 0x00A0A0),   # metal3
    (71, 20, 0xC000C0),   # metal4
    (72, 20, 0x808080),   # metal5
]


def plot(gds, png, size=640):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.clear_layers()
    for layer, datatype, colour in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 5 if layer >= 71 else 1
        properties.transparent = True
        view.insert_layer(view.end_layers(), properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), size, size)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: image.py RUN_FOLDER TOP OUT.png")
    run, top, png = sys.argv[1:]
    gds = Path(run) / "results" / "sky130hd" / top / "base" / "6_final.gds"
    if not gds.is_file():
        sys.exit(f"no routed layout at {gds}; run make flow first")
    plot(gds, png)
