#!/usr/bin/env python3
# ======================================================================================================================
# flow/plot_layout.py: a PNG of the routed kedra_timing's GDS
# ======================================================================================================================
"""Draws build/flow/.../6_final.gds with the kit's layer colours into a small PNG (default
doc/plots/kedra_timing_layout.png). Run after flow/run.sh."""
import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# ---- settings --------------------------------------------------------------------------------------------------------
ROOT     = Path(__file__).resolve().parent.parent
GDS      = ROOT / "build/flow/results/ihp-sg13g2/kedra_timing/base/6_final.gds"
OUT      = ROOT / "doc/plots/kedra_timing_layout.png"
LYP      = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/ihp-sg13g2/sg13g2.lyp"
SIZE_PX  = 900                                                     # square picture, well under 150 kB
HIDDEN   = {(189, 4), (8, 2), (8, 25)}                             # cell outlines, Metal1 pins and their texts


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--gds", type=Path, default=GDS)
    parser.add_argument("--out", type=Path, default=OUT)
    args = parser.parse_args()
    if not args.gds.is_file():
        print(f"flow/plot_layout.py: missing {args.gds}: run flow/run.sh first", file=sys.stderr)
        return 1

    # ---- view: the whole die, every layer of the kit's colour table --------------------------------------------------
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(args.gds), True)
    if LYP.is_file():
        view.load_layer_props(str(LYP))
    view.max_hier()
    for node in view.each_layer():
        info = view.cellview(node.cellview()).layout().get_info(node.layer_index()) if node.layer_index() >= 0 \
            else None
        if info is not None and (info.layer, info.datatype) in HIDDEN:
            node.visible = False
    view.zoom_fit()

    # ---- picture -----------------------------------------------------------------------------------------------------
    args.out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.out), SIZE_PX, SIZE_PX)
    size_kb = args.out.stat().st_size / 1024
    print(f"flow/plot_layout.py: {args.out} ({size_kb:.0f} kB)")
    if size_kb >= 150:
        print("flow/plot_layout.py: the picture is 150 kB or more", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
