#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_layout.py  picture of a built GDS
# ------------------------------------------------------------------------------

import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 1000

# SKY130 drawing layers, bottom up: (layer, datatype, colour, dither pattern)
LAYERS = [
    (64, 20, 0xd0e8c0, 0),   # nwell
    (65, 20, 0x20a040, 5),   # diff
    (65, 44, 0x60c0c0, 5),   # tap
    (66, 20, 0xd02020, 9),   # poly
    (67, 20, 0x4060ff, 13),  # li1
    (68, 20, 0x8040c0, 2),   # met1
    (69, 20, 0xff9900, 3),   # met2
    (70, 20, 0x40a0a0, 2),   # met3
    (89, 44, 0xe060a0, 3),   # capm
    (71, 20, 0x808000, 2),   # met4
    (67, 44, 0x202020, 0),   # mcon
    (68, 44, 0x000000, 0),   # via1
    (69, 44, 0x000000, 0),   # via2
    (70, 44, 0x000000, 0),   # via3
]


def main(source, target):
    if not pathlib.Path(source).is_file():
        sys.exit(f"plot_layout: no GDS at {source}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(source, False)
    view.clear_layers()
    for layer, datatype, colour, dither in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = 0xFF000000 | colour
        node.frame_color = 0xFF000000 | colour
        node.dither_pattern = dither
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()

    box = view.cellview(0).layout().top_cell().dbbox()
    height = max(200, round(WIDTH * box.height() / box.width()))
    view.save_image_with_options(target, WIDTH, height, 0, 0, 0, db.DBox(), False)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds IMAGE.png")
    main(sys.argv[1], sys.argv[2])
