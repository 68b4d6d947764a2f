#!/usr/bin/env python3
"""Draw a small PNG of a GDS layout with KLayout's layer colours."""
import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# LAYER COLOURS
LAYERS = [
    ((1, 0), "#30a030", "Activ"),
    ((31, 0), "#c8c800", "NWell"),
    ((5, 0), "#d02020", "GatPoly"),
    ((6, 0), "#ffffff", "Cont"),
    ((8, 0), "#2050ff", "Metal1"),
    ((10, 0), "#d040d0", "Metal2"),
    ((30, 0), "#20c0c0", "Metal3"),
    ((50, 0), "#ff8000", "Metal4"),
    ((67, 0), "#a0a0a0", "Metal5"),
    ((36, 0), "#804000", "MIM"),
    ((126, 0), "#ffff80", "TopMetal1"),
    ((128, 0), "#8080ff", "PolyRes"),
]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1200)
    args = parser.parse_args(argv)

    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, True)
    layout = view.cellview(index).layout()
    if layout.top_cells() == []:
        sys.exit(f"error: {args.gds} holds no cell")
    view.max_hier()

    for (layer, datatype), colour, name in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.name = name
        node.fill_color = int(colour[1:], 16)
        node.frame_color = int(colour[1:], 16)
        node.dither_pattern = 5
        view.insert_layer(view.end_layers(), node)
    view.zoom_fit()

    box = layout.top_cell().dbbox()
    height = max(200, int(args.width * box.height() / max(box.width(), 1e-3)))
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
