#!/usr/bin/env python3
# ======================================================================================================================
# wide_metal.py: the kit's wide-line spacing rules (M1.e, M1.f, Mn.e, Mn.f) on a GDS
# ======================================================================================================================
"""The kit's wide-line spacing rules on a GDS: M1.e and M1.f on Metal1, Mn.e and Mn.f on Metal2 to Metal5.

    python3 layout/wide_metal.py [build/layout/kedra_core.gds]

Rule Mn.f, in the kit's words: "Min. space of Metal(n) lines if, at least one line is wider than 10.0 um and the
parallel run is more than 10.0 um is 0.60 um"; Mn.e the same with 0.39 um, 1.0 um and 0.24 um, M1.e with 0.3, 1.0
and 0.22, M1.f as Mn.f. The values are read from the kit's rule table (sg13g2_tech_default.json).

Why this script: the kit's KLayout deck writes these rules as a separation between a metal and its own wide part
(`met.sep(met.sized(-w/2).sized(w/2), ...)`), which under this machine's KLayout (0.30.8) returns no marker even
where two 10.44 um Metal5 plates stand 0.44 um apart; signoff's drc check runs that deck, so it does not show them.
Here each rule is the metal's space check (between polygons and within one, projection metric, a run of more than
the rule's length) kept where one of the two edges lies on the boundary of a part wider than the rule's width (the
kit's opening: sized in by half the width and out again) over more than the rule's length.

Prints one line per rule, with up to three places (um, the marker's centre), and exits 1 if any rule has a marker,
2 if the file or the kit's table can't be read.
"""
import json
import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "kedra_core.gds")
# the kit's metal layers (layers_def.drc): drawing purpose 0
LAYERS = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0)}


def kit_rules():
    """[(rule name, metal, width, run, space)] in um, from the kit's rule table."""
    path = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "drc",
                        "rule_decks", "sg13g2_tech_default.json")
    with open(path) as f:
        r = json.load(f)["drc_rules"]
    rules = []
    for metal in LAYERS:
        key = "M1" if metal == "M1" else "Mn"
        for tag in ("e", "f"):
            k = f"{key}_{tag}"
            rules.append((f"{metal}.{tag}", metal, float(r[k + "_w"]), float(r[k + "_cr"]), float(r[k])))
    return rules


def markers(layout, cell, metal, width, run, space):
    """Edge pairs of the rule on metal (layer of layout, through cell's hierarchy), in database units."""
    dbu = layout.dbu
    m = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[metal])))
    m.merge()
    half = int(round(width / 2 / dbu))
    wide_edges = m.sized(-half).sized(half).edges()
    run_dbu = int(round(run / dbu))
    pairs = m.space_check(int(round(space / dbu)), False, db.Metrics.Projection, None, run_dbu + 1, None)
    found = []
    for p in pairs.each():
        if any((db.Edges([e]) & wide_edges).length() > run_dbu for e in (p.first, p.second)):
            found.append(p)
    return found


def check(path):
    """{rule name: [edge pairs]} for the GDS at path (its one top cell)."""
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path}: {len(tops)} top cells, expected one")
    return {name: markers(layout, tops[0], metal, w, run, s) for name, metal, w, run, s in kit_rules()}, layout.dbu


def main(argv):
    path = argv[1] if len(argv) > 1 else GDS
    try:
        found, dbu = check(path)
    except (OSError, RuntimeError, ValueError, KeyError) as e:
        print(f"wide_metal: can't check {path}: {e}", file=sys.stderr)
        return 2
    total = 0
    for name, pairs in found.items():
        total += len(pairs)
        where = ", ".join(f"({p.bbox().center().x * dbu:.2f}, {p.bbox().center().y * dbu:.2f})" for p in pairs[:3])
        print(f"wide_metal {name}: {len(pairs)}" + (f" at {where}" + (" and more" if len(pairs) > 3 else "")
                                                     if pairs else ""))
    print(f"wide_metal: {total} markers in {os.path.relpath(path, ROOT)}: " + ("FAIL" if total else "pass"))
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
