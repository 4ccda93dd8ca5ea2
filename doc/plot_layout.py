# ============================================================================
# plot_layout.py   PNG of the drawn godquar_core
# ============================================================================
"""Renders a GDS file to a PNG: plot_layout.py LAYOUT.gds OUT.png."""

import sys

import klayout.db as db
import klayout.lay as lay

# ---- layer colours ---------------------------------------------------------
# KLayout dither patterns: 0 solid, 1 hollow, 5 and 9 hatched
STYLE = [
    ((65, 20), 0x9ad39a, 0, "diff"),
    ((65, 44), 0x8c564b, 0, "tap"),
    ((66, 20), 0xd62728, 5, "poly"),
    ((67, 20), 0x9467bd, 1, "li1"),
    ((68, 20), 0x1f77b4, 0, "met1"),
    ((69, 20), 0xff7f0e, 0, "met2"),
    ((68, 44), 0x000000, 0, "via"),
    ((68, 5), 0x000000, 1, "met1 label"),
    ((69, 5), 0x000000, 1, "met2 label"),
]

WIDTH, HEIGHT = 2400, 600


def main(source, target):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "0")
    view.set_config("text-color", "#000000")
    index = view.load_layout(source, True)
    layout = view.cellview(index).layout()

    for (layer, datatype), colour, pattern, name in STYLE:
        if layout.find_layer(layer, datatype) is None:
            continue
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = pattern
        view.insert_layer(view.end_layers(), node)

    view.max_hier()
    view.zoom_fit()
    view.save_image(target, WIDTH, HEIGHT)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
