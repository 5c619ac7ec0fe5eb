#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# layout_png.py  renders a GDS layout to a small PNG
# ---------------------------------------------------------------------------

import argparse

import klayout.lay as lay

# Layers shown, as GDS layer/datatype, from the bottom up
SHOWN = [
    ("nwell", 64, 20, 0xc0c0c0), ("diff", 65, 20, 0x00a000), ("poly", 66, 20, 0xd00000),
    ("li1",   67, 20, 0x8000ff), ("met1", 68, 20, 0x0060ff), ("met2", 69, 20, 0xff00ff),
    ("met3",  70, 20, 0x00c0c0), ("capm", 89, 44, 0xff8000), ("met4", 71, 20, 0x806000),
]


def main():
    parser = argparse.ArgumentParser(description="Render a GDS file to PNG.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=420)
    arguments = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(arguments.gds, True)
    view.clear_layers()
    view.set_config("background-color", "#ffffff")
    for name, layer, datatype, color in SHOWN:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.name = name
        properties.fill_color = color
        properties.frame_color = color
        properties.dither_pattern = 5
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(arguments.png, arguments.width, arguments.height)


if __name__ == "__main__":
    main()
