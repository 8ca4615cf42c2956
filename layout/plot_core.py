#!/usr/bin/env python3
# ======================================================================================================================
# plot_core.py: renders the drawn core's GDS to a PNG
# ======================================================================================================================
"""Renders build/layout/kedra_core.gds (made by layout/kedra_core.py) to a PNG with KLayout's LayoutView.

Run from the project root: $PYTHON_EXE layout/plot_core.py [--out doc/plots/kedra_core_layout.png]
Only the layers that show the floorplan are drawn (wells, active, poly, metals, MIM), without the
dense cut layers, so that the picture stays small.
"""
import argparse
import os

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SHOWN = [  # (layer, datatype, colour, dither pattern)
    (31, 0, 0x40a040, 5), (1, 0, 0x00c000, 2), (5, 0, 0xd00000, 2), (128, 0, 0xff8000, 1),
    (8, 0, 0x3060ff, 3), (10, 0, 0xc0c0ff, 3), (30, 0, 0x00c0c0, 3), (50, 0, 0xc000c0, 3),
    (67, 0, 0xe0e000, 7), (36, 0, 0xff60a0, 9), (126, 0, 0x808080, 7), (134, 0, 0xb08040, 10),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default=os.path.join(ROOT, "build", "layout", "kedra_core.gds"))
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "plots", "kedra_core_layout.png"))
    parser.add_argument("--size", type=int, default=1100)
    args = parser.parse_args()
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(args.gds, True)
    view.max_hier()
    layout = view.cellview(index).layout()
    for number, datatype, colour, dither in SHOWN:
        if layout.find_layer(db.LayerInfo(number, datatype)) is None:
            continue
        props = lay.LayerProperties()
        props.source = f"{number}/{datatype}@1"
        props.fill_color = props.frame_color = colour
        props.dither_pattern = dither
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    os.makedirs(os.path.dirname(args.out), exist_ok=True)
    view.save_image(args.out, args.size, args.size)
    print(f"wrote {os.path.relpath(args.out, ROOT)} ({os.path.getsize(args.out) // 1024} kB)")


if __name__ == "__main__":
    main()
