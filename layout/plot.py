#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot.py -- generated picture of the drawn pump core
# ---------------------------------------------------------------------------
"""Render build/gds/pump_core.gds into doc/pump_core_layout.png, which is
rebuilt with `make layout-png` and never edited by hand."""

import sys

import klayout.lay as lay

GDS = "build/gds/pump_core.gds"
PNG = "doc/pump_core_layout.png"
WIDTH = 800

# ---------------------------------------------------------------------------
# Layers, top first as KLayout stacks them: GDS layer, name, colour, dither
# ---------------------------------------------------------------------------

LAYERS = [
    ("71/20", "metal 4", "#7b1fa2", 1),
    ("89/44", "MIM", "#fbc02d", 2),
    ("70/20", "metal 3", "#6d4c41", 1),
    ("69/20", "metal 2", "#ef6c00", 11),
    ("68/20", "metal 1", "#1565c0", 10),
    ("66/20", "poly", "#d32f2f", 0),
    ("65/44", "tap", "#2e7d32", 5),
    ("65/20", "diffusion", "#38a838", 5),
    ("64/20", "n-well", "#9fc5e8", 9),
    ("64/18", "deep n-well", "#c8a2c8", 8),
]


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else GDS
    png = sys.argv[2] if len(sys.argv) > 2 else PNG

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "2")
    view.load_layout(gds, True)
    view.clear_layers()

    # Port labels first, so they stay on top
    for source in ("68/5", "69/5", "70/5"):
        node = lay.LayerPropertiesNode()
        node.source = f"{source}@1"
        node.frame_color = 0x000000
        node.fill_color = 0x000000
        view.insert_layer(view.end_layers(), node)

    for source, name, colour, pattern in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{source}@1"
        node.name = name
        node.fill_color = int(colour[1:], 16)
        node.frame_color = int(colour[1:], 16)
        node.dither_pattern = pattern
        node.width = 2 if pattern == 1 else 1
        view.insert_layer(view.end_layers(), node)

    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = round(WIDTH * box.height() / box.width())
    view.save_image(png, WIDTH, height)
    print(f"wrote {png} ({WIDTH} x {height} px)")


if __name__ == "__main__":
    main()
