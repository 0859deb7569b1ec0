"""Tests of tools/layout_png.py: a tiny GDS written here with klayout.db, drawn by $PYTHON_EXE.

The tool and the GDS writer run under $PYTHON_EXE (the Python with the klayout module); without it
the tests fail and say so. Each run takes well under a second.
"""
import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools" / "layout_png.py"

# a top cell with a Metal1 bar (8/0) and, in a subcell placed twice, an Activ box (1/0): 20 x 5 um
WRITE_GDS = """
import sys
import klayout.db as db
ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("TINY_TOP")
sub = ly.create_cell("TINY_SUB")
sub.shapes(ly.layer(1, 0)).insert(db.Box(0, 0, 2000, 5000))
top.shapes(ly.layer(8, 0)).insert(db.Box(0, 1000, 20000, 3000))
for x in (3000, 12000):
    top.insert(db.CellInstArray(sub.cell_index(), db.Trans(x, 0)))
if sys.argv[2] == "empty":
    ly = db.Layout()
ly.write(sys.argv[1])
"""


def python_exe():
    exe = os.environ.get("PYTHON_EXE")
    if not exe:
        pytest.fail("PYTHON_EXE is not set: it names the Python with the klayout module that the tool needs")
    return exe


def run(args, env=None):
    return subprocess.run([python_exe(), str(TOOL)] + [str(a) for a in args], capture_output=True,
                          text=True, env=env, timeout=60)


def gds(tmp_path, kind="tiny"):
    path = tmp_path / f"{kind}.gds"
    subprocess.run([python_exe(), "-c", WRITE_GDS, str(path), kind], check=True, timeout=60)
    return path


def test_draws_the_top_cell_900_px_wide_in_colour(tmp_path):
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set: the tool takes its layer colours from the kit")
    png = tmp_path / "out" / "tiny.png"
    proc = run([gds(tmp_path), png])
    assert proc.returncode == 0, proc.stderr
    assert "top cell TINY_TOP" in proc.stdout and "20.00 x 5.00 um" in proc.stdout
    from matplotlib import image
    img = image.imread(png)
    # 20 x 5 um is four times as wide as high; the height is kept at 150 px or more
    assert img.shape[1] == 900 and img.shape[0] == 225
    rgb = img[..., :3]
    drawn = np.any(rgb < 0.9, axis=2)
    assert drawn.mean() > 0.02, "almost nothing drawn"
    # above the Metal1 bar (y over 3 um) only the subcell's Activ lies: the hierarchy is drawn
    assert drawn[: img.shape[0] // 4].mean() > 0.005, "the subcell is not drawn"
    # more than one colour besides white and grey: the layers are coloured
    colours = {tuple(np.round(p, 1)) for p in rgb[drawn]}
    assert len([c for c in colours if max(c) - min(c) > 0.2]) >= 2


def test_fails_without_pdk_root(tmp_path):
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    proc = run([gds(tmp_path), tmp_path / "x.png"], env=env)
    assert proc.returncode != 0 and "PDK_ROOT is not set" in proc.stderr
    assert not (tmp_path / "x.png").exists()


def test_fails_on_a_missing_or_garbled_gds(tmp_path):
    proc = run([tmp_path / "none.gds", tmp_path / "x.png"])
    assert proc.returncode != 0 and "no GDS at" in proc.stderr
    (tmp_path / "bad.gds").write_text("not a stream\n")
    proc = run([tmp_path / "bad.gds", tmp_path / "x.png"])
    assert proc.returncode != 0 and "cannot read" in proc.stderr
    assert not (tmp_path / "x.png").exists()


def test_fails_on_a_gds_with_no_top_cell(tmp_path):
    proc = run([gds(tmp_path, "empty"), tmp_path / "x.png"])
    assert proc.returncode != 0 and "0 top cells" in proc.stderr
    assert not (tmp_path / "x.png").exists()
