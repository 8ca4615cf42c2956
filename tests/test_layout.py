"""layout/wide_metal.py: the kit's wide-line spacing rules (M1.e/f, Mn.e/f) on small drawn cases, on the drawn core,
and on the core built from the planted bug tests/faults/core_m5_plates_044.patch."""
import os
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import wide_metal  # noqa: E402


def gds(tmp_path, boxes):
    """A one-cell GDS of boxes (layer name, x1, y1, x2, y2 in um)."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("t")
    for name, *xy in boxes:
        top.shapes(ly.layer(*wide_metal.LAYERS[name])).insert(db.DBox(*xy))
    path = str(tmp_path / "t.gds")
    ly.write(path)
    return path


def counts(path):
    found, _ = wide_metal.check(path)
    return {k: len(v) for k, v in found.items() if v}


def test_two_wide_plates_044_apart_fail_m5f(tmp_path):
    # two plates of the core's unit (10.44 um) 0.44 um apart: M5.f
    p = gds(tmp_path, [("M5", 0, 0, 10.44, 10.44), ("M5", 10.88, 0, 21.32, 10.44)])
    assert counts(p) == {"M5.f": 1}


def test_two_wide_plates_06_apart_pass(tmp_path):
    p = gds(tmp_path, [("M5", 0, 0, 10.44, 10.44), ("M5", 11.04, 0, 21.48, 10.44)])
    assert counts(p) == {}


def test_narrow_line_beside_a_wide_plate_fails(tmp_path):
    # a 1 um trunk 0.44 um from a wide plate over its whole side
    p = gds(tmp_path, [("M4", 0, 0, 10.44, 10.44), ("M4", 10.88, -1, 11.88, 12)])
    assert counts(p) == {"M4.f": 1}


def test_short_run_beside_a_wide_plate_passes(tmp_path):
    # the same trunk beside the plate over 9 um only: the run is not more than 10 um
    p = gds(tmp_path, [("M3", 0, 0, 10.44, 10.44), ("M3", 10.88, 1.44, 11.88, 10.44 + 8)])
    assert counts(p) == {}


def test_two_narrow_lines_pass_f_and_e(tmp_path):
    # 1 um lines 0.44 apart over 20 um: neither is wider than 10 um, and 0.44 is over Mn.e's 0.24
    p = gds(tmp_path, [("M2", 0, 0, 1, 20), ("M2", 1.44, 0, 2.44, 20)])
    assert counts(p) == {}


def test_mn_e_and_m1_e(tmp_path):
    # 0.5 um lines (over 0.39) 0.22 apart over 2 um: Mn.e on Metal2; on Metal1 0.22 is M1.e's own value: no marker
    p = gds(tmp_path, [("M2", 0, 0, 0.5, 2), ("M2", 0.72, 0, 1.22, 2), ("M1", 0, 0, 0.5, 2), ("M1", 0.72, 0, 1.22, 2)])
    assert counts(p) == {"M2.e": 1}


def test_notch_in_one_wide_polygon_fails(tmp_path):
    # a wide plate with a 0.44 um slot 12 um deep: the two sides are one polygon
    p = gds(tmp_path, [("M5", 0, 0, 12, 30), ("M5", 12.44, 0, 24.44, 30), ("M5", 0, 12, 24.44, 30)])
    assert counts(p) == {"M5.f": 1}


def test_missing_file_is_no_pass(tmp_path):
    assert wide_metal.main(["wide_metal.py", str(tmp_path / "none.gds")]) == 2


def build_core(tree):
    """Builds the core from the layout script in tree/layout (the project's schematic) into tree/build/layout."""
    shutil.copytree(os.path.join(ROOT, "ip"), os.path.join(tree, "ip"))
    out = subprocess.run([sys.executable, os.path.join(tree, "layout", "kedra_core.py")], capture_output=True,
                         text=True, timeout=300)
    assert out.returncode == 0, out.stderr
    return os.path.join(tree, "build", "layout", "kedra_core.gds")


def test_drawn_core_passes(tmp_path):
    os.makedirs(tmp_path / "layout")
    shutil.copy(os.path.join(ROOT, "layout", "kedra_core.py"), tmp_path / "layout")
    path = build_core(str(tmp_path))
    assert counts(path) == {}


def test_planted_plates_044_caught(tmp_path):
    os.makedirs(tmp_path / "layout")
    shutil.copy(os.path.join(ROOT, "layout", "kedra_core.py"), tmp_path / "layout")
    patch = os.path.join(ROOT, "tests", "faults", "core_m5_plates_044.patch")
    out = subprocess.run(["git", "apply", patch], cwd=tmp_path, capture_output=True, text=True)
    assert out.returncode == 0, out.stderr
    path = build_core(str(tmp_path))
    found = counts(path)
    assert set(found) == {"M5.f"} and found["M5.f"] > 0
    assert wide_metal.main(["wide_metal.py", path]) == 1
