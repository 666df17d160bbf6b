import sys
from collections import Counter
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import cdac_map  # noqa: E402

SINGLE_UNITS = {"b2a", "b2b", "b1", "bx"}


@pytest.fixture(scope="module")
def grid():
    return cdac_map.unit_map()


def cells_of(grid, name):
    return np.array([(row, column) for row, line in enumerate(grid) for column, each in enumerate(line) if each == name])


def test_unit_counts(grid):
    counts = Counter(name for line in grid for name in line)
    assert sum(counts[name] for name in cdac_map.GROUPS) == 512
    expected = {f"b{bit}{half}": 2 ** (bit - 2) for bit in range(2, 10) for half in "ab"} | {"b1": 1, "bx": 1}
    assert {name: counts[name] for name in cdac_map.GROUPS} == expected
    assert set(counts) == set(cdac_map.GROUPS) | {cdac_map.DUMMY}


def test_dummy_ring(grid):
    assert all(len(line) == len(grid[0]) for line in grid)
    ring = grid[0] + grid[-1] + [line[0] for line in grid] + [line[-1] for line in grid]
    assert set(ring) == {cdac_map.DUMMY}


def test_centroids(grid):
    centre = (np.array([len(grid), len(grid[0])]) - 1) / 2
    for name in cdac_map.GROUPS:
        offset = cells_of(grid, name).mean(axis=0) - centre
        # within half a unit pitch in each axis; every group of more than one unit exactly centred
        assert np.all(np.abs(offset) <= 0.5), name
        if name not in SINGLE_UNITS:
            assert np.allclose(offset, 0), name


def test_halves_spread_alike(grid):
    # both halves of a bit reach out to about the same radius, so a quadratic gradient hits them alike
    centre = (np.array([len(grid), len(grid[0])]) - 1) / 2
    for bit in range(5, 10):
        radii = [np.sqrt(((cells_of(grid, f"b{bit}{half}") - centre) ** 2).sum(axis=1).mean()) for half in "ab"]
        assert abs(radii[0] - radii[1]) < 0.5, bit


def test_netlist_is_current(tmp_path):
    written = tmp_path / "cdac_array.spice"
    cdac_map.main(["--spice", str(written)])
    assert written.read_text() == (ROOT / "cells" / "cdac_array.spice").read_text()


def test_netlist(grid):
    text = cdac_map.spice(grid)
    lines = text.splitlines()
    assert "scripts/cdac_map.py" in lines[0] and "do not edit" in lines[0]
    assert lines[1].split()[1:] == ["cdac_array", "top", *cdac_map.GROUPS, "vss"]
    units = [line.split() for line in lines if line.startswith("xunit")]
    dummies = [line.split() for line in lines if line.startswith("xdummy")]
    assert len(units) == 512 and all(words[1] == "top" for words in units)
    assert Counter(words[2] for words in units) == Counter(name for line in grid for name in line if name != cdac_map.DUMMY)
    assert all(words[1:3] == ["vss", "vss"] for words in dummies)
    assert all("w=4 l=4" in " ".join(words) and "m=" not in " ".join(words) for words in units + dummies)


def test_layout_map_is_the_grid(grid, tmp_path):
    written = tmp_path / "cdac_map.txt"
    cdac_map.main(["--map", str(written)])
    lines = [line.split() for line in written.read_text().splitlines() if not line.startswith("#")]
    assert lines == grid
    assert sum(len(line) for line in lines) == 624
