#!/usr/bin/env python3
"""Draws a cell's layout from its GDS as a small PNG, with KLayout's Python module."""

import sys

import klayout.db as db
import klayout.lay as lay

# (layer, datatype): fill colour, drawn bottom to top
LAYERS = [
    ((64, 20), 0xc8e6c8),  # nwell
    ((65, 20), 0x30a030),  # diffusion
    ((66, 20), 0xd03030),  # poly
    ((68, 20), 0x3050e0),  # metal1
    ((69, 20), 0xc040c0),  # metal2
    ((70, 20), 0x20b0b0),  # metal3
    ((89, 44), 0x905020),  # MIM top plate
    ((71, 20), 0xe08020),  # metal4
]


def main(argv):
    if len(argv) != 3:
        print("usage: plot_layout.py CELL.gds OUT.png", file=sys.stderr)
        return 2
    gds, png = argv[1], argv[2]

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, False)
    view.clear_layers()
    for (layer, datatype), colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1200, 720)

    layout = view.cellview(index).layout()
    box = layout.top_cell().dbbox()
    print(f"{png}: {layout.top_cell().name}, {box.width():.1f} x {box.height():.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
