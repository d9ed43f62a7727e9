#!/usr/bin/env python3
"""Render the drawn ring's GDS to a PNG with the klayout module."""
import sys

import klayout.lay as lay

# layer, fill, frame, hollow
STYLE = [
    ((31, 0), 0xd8ecd8, 0x5a9a5a, True),
    ((1, 0), 0x4caf50, 0x2e7d32, False),
    ((5, 0), 0xe53935, 0xb71c1c, False),
    ((8, 0), 0x1e88e5, 0x0d47a1, False),
    ((10, 0), 0x8e24aa, 0x4a148c, False),
    ((30, 0), 0xfb8c00, 0xe65100, False),
    ((50, 0), 0x00897b, 0x004d40, False),
    ((67, 0), 0x6d4c41, 0x3e2723, False),
    ((36, 0), 0xfdd835, 0xf57f17, False),
    ((126, 0), 0x757575, 0x424242, True),
]


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: layout.py GDS PNG")
    view = lay.LayoutView()
    view.load_layout(sys.argv[1], True)
    if view.cellview(0).layout().top_cell() is None:
        sys.exit(f"layout.py: {sys.argv[1]} holds no cell")
    view.clear_layers()
    for (layer, datatype), fill, frame, hollow in STYLE:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.fill_color = fill
        properties.frame_color = frame
        properties.dither_pattern = 1 if hollow else 0
        view.insert_layer(view.end_layers(), properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(sys.argv[2], 1800, 300)


if __name__ == "__main__":
    main()
