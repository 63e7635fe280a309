"""layout/count_cuts.py on a small GDS with known cuts, run by KLayout's Python ($PYTHON_EXE)."""

import json
import os
import subprocess
from pathlib import Path


ROOT = Path(__file__).resolve().parents[1]

MAKE_GDS = """
import sys, klayout.db as db
ly = db.Layout(); ly.dbu = 0.001
top = ly.create_cell("t")
via2 = ly.layer(69, 44); via3 = ly.layer(70, 44)
child = ly.create_cell("c")
for k in range(5):                       # five via2 cuts at x = 1 .. 3 um, in a child cell
    child.shapes(via2).insert(db.Box(1000 + 500 * k, 1000, 1200 + 500 * k, 1200))
top.insert(db.CellInstArray(child.cell_index(), db.Trans(0, 0)))
top.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Vector(-5000, 0))))
for k in range(3):                       # three via3 cuts on the right only
    top.shapes(via3).insert(db.Box(1000 + 500 * k, 3000, 1200 + 500 * k, 3200))
ly.write(sys.argv[1])
"""

COUNT = """
import json, sys
sys.path.insert(0, sys.argv[2])
import count_cuts as cc
arrays = cc.mirrored(json.loads(sys.argv[3]))
print(json.dumps(cc.count(sys.argv[1], arrays)))
"""


def klayout_python():
    exe = os.environ.get("PYTHON_EXE")
    assert exe, "PYTHON_EXE (a Python with the klayout module) is not set"
    return exe


def run_count(tmp_path, arrays):
    gds = tmp_path / "t.gds"
    exe = klayout_python()
    subprocess.run([exe, "-c", MAKE_GDS, str(gds)], check=True)
    out = subprocess.run([exe, "-c", COUNT, str(gds), str(ROOT / "layout"), json.dumps(arrays)],
                         check=True, capture_output=True, text=True).stdout
    return {name: n for name, _, n in json.loads(out)}


def test_counts_cuts_through_the_hierarchy_and_mirrors(tmp_path):
    got = run_count(tmp_path, [["a_left", "via2", -5.0, 0.0, 0.0, 2.0],
                               ["b_left", "via3", -5.0, 2.5, 0.0, 4.0]])
    # via2: the child placed 5 um left gives 5 cuts left of the axis, the one at 0 the 5 right
    assert got == {"a_left": 5, "a_right": 5, "b_left": 0, "b_right": 3}


def test_a_box_counts_only_its_own_layer_and_area(tmp_path):
    got = run_count(tmp_path, [["c", "via2", 0.9, 0.9, 2.25, 1.3],
                               ["d", "via3", 0.9, 0.9, 2.25, 1.3]])
    assert got == {"c": 3, "d": 0}


def test_the_script_fails_when_an_array_is_empty(tmp_path):
    gds = tmp_path / "t.gds"
    subprocess.run([klayout_python(), "-c", MAKE_GDS, str(gds)], check=True)
    run = subprocess.run([klayout_python(), str(ROOT / "layout" / "count_cuts.py"), "--gds",
                          str(gds)], capture_output=True, text=True)
    assert run.returncode != 0 and "no cut in" in run.stderr


def test_a_missing_gds_fails(tmp_path):
    run = subprocess.run([klayout_python(), str(ROOT / "layout" / "count_cuts.py"), "--gds",
                          str(tmp_path / "none.gds")], capture_output=True, text=True)
    assert run.returncode != 0
