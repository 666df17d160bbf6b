"""Tests of the CDAC array's met5 keep-out: the check, the built layout, a planted omission."""
import os
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import cdac_keepout as keepout  # noqa: E402

CASES = os.path.join(HERE, "cases", "cdac_keepout")
BUILT = os.path.join(ROOT, "build", "layout")


def small_gds(path, keepout_boxes, cell="cdac_array"):
    """A cell with met4 over 0..10 x 0..20 um and the given 117/4 boxes, in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    top.shapes(layout.layer(71, 20)).insert(db.DBox(0, 0, 10, 20))
    for box in keepout_boxes:
        top.shapes(layout.layer(117, 4)).insert(db.DBox(*box))
    layout.write(str(path))
    return str(path)


def test_gds_covered(tmp_path):
    path = small_gds(tmp_path / "a.gds", [(0, 0, 6, 20), (6, 0, 10, 20)])
    assert keepout.gds_problems(path) == []


@pytest.mark.parametrize("boxes", [[], [(0, 0, 10, 19)], [(0.5, 0, 10, 20)], [(0, 0, 5, 20)]])
def test_gds_open(tmp_path, boxes):
    assert keepout.gds_problems(small_gds(tmp_path / "a.gds", boxes))


def test_gds_missing_or_wrong_cell(tmp_path):
    with pytest.raises(keepout.LayoutError):
        keepout.gds_problems(str(tmp_path / "missing.gds"))
    with pytest.raises(keepout.LayoutError):
        keepout.gds_problems(small_gds(tmp_path / "b.gds", [(0, 0, 10, 20)], cell="other_cell"))
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file")
    with pytest.raises(keepout.LayoutError):
        keepout.gds_problems(str(garbled))


def test_lef_covered():
    origin, size, rects = keepout.lef_macro(os.path.join(CASES, "covered.lef"))
    assert origin == (-1.0, -2.0)
    assert size == (10.0, 20.0)
    assert len(rects) == 2
    assert keepout.lef_problems(os.path.join(CASES, "covered.lef")) == []


@pytest.mark.parametrize("name", ["short.lef", "unshifted.lef", "met4_only.lef"])
def test_lef_open(name):
    assert keepout.lef_problems(os.path.join(CASES, name))


@pytest.mark.parametrize("name", ["garbled_size.lef", "other_macro.lef", "missing.lef"])
def test_lef_unreadable(name):
    with pytest.raises(keepout.LayoutError):
        keepout.lef_problems(os.path.join(CASES, name))


def test_built_array_carries_the_keepout():
    assert keepout.gds_problems(os.path.join(BUILT, "cdac_array.gds")) == []
    assert keepout.lef_problems(os.path.join(BUILT, "cdac_array.lef")) == []


def test_planted_missing_keepout_is_caught(tmp_path):
    script = tmp_path / "cdac_layout.tcl"
    shutil.copy(os.path.join(ROOT, "scripts", "cdac_layout.tcl"), script)
    patch = os.path.join(HERE, "faults", "cdac_keepout_missing.patch")
    subprocess.run(["patch", "--quiet", str(script), patch], check=True)
    rcfile = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/magic/sky130A.magicrc")
    env = dict(os.environ, CDAC_MAP=os.path.join(BUILT, "cdac_map.txt"), CDAC_OUT=str(tmp_path / "out"))
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile, str(script)], env=env,
                   stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT,
                   check=True, timeout=300)
    assert keepout.gds_problems(str(tmp_path / "out" / "cdac_array.gds"))
    assert keepout.lef_problems(str(tmp_path / "out" / "cdac_array.lef"))
