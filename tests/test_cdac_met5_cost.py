"""Tests of the met5-plane cost of the CDAC array."""
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import cdac_met5_cost as cost  # noqa: E402

CASES = os.path.join(HERE, "cases", "cdac_met5")
GROUPS = {"b1", "b2a"}
FIXED = {"vss", "VSUBS"}


def test_farads_scales():
    assert cost.farads("2.5f") == pytest.approx(2.5e-15)
    assert cost.farads("0.16p") == pytest.approx(0.16e-12)
    assert cost.farads("30a") == pytest.approx(30e-18)
    assert cost.farads("1e-15") == pytest.approx(1e-15)
    with pytest.raises(cost.ExtractionError):
        cost.farads("2x5f")
    with pytest.raises(cost.ExtractionError):
        cost.farads("-1f")


def test_small_netlist_known_answer():
    pairs = cost.read_capacitors(os.path.join(CASES, "small.spice"))
    assert pairs[("units", "top")] == 2
    assert pairs[("units", "b1")] == 1
    # both orders of a pair add up; the floating substrate capacitor is kept
    assert pairs[("b1", "top")] == pytest.approx(2.5e-15)
    assert pairs[("VSUBS", "top")] == pytest.approx(3e-15)
    assert cost.load_of(pairs, "top", FIXED) == pytest.approx(4.5e-15)
    assert cost.load_of(pairs, "b1", {"vss"}) == pytest.approx(10e-15)


@pytest.mark.parametrize("name", ["garbled.spice", "bad_value.spice", "missing.spice"])
def test_bad_netlists_fail(name):
    with pytest.raises(cost.ExtractionError):
        cost.read_capacitors(os.path.join(CASES, name))


def array(plane_f=0.0, units=512):
    pairs = {("units", "top"): units, ("b1", "top"): 100e-15, ("top", "vss"): 10e-15}
    if plane_f:
        pairs[("plane", "top")] = plane_f
    return pairs


def test_plane_cost_known_answer():
    figures = cost.top_plate_figures(array(), array(600e-15), GROUPS, FIXED)
    groups = 512 * cost.UNIT_F + 100e-15
    assert figures["plain_groups_f"] == pytest.approx(groups)
    assert figures["plain_fixed_f"] == pytest.approx(10e-15)
    assert figures["plane_fixed_f"] == pytest.approx(610e-15)
    assert figures["added_fixed_f"] == pytest.approx(600e-15)
    total = groups + 10e-15
    assert figures["gain_change_pct"] == pytest.approx(100 * 600e-15 / total)
    assert figures["error_at_seven_eighths_lsb"] == pytest.approx(448 * 600e-15 / total)
    assert 15.0 < figures["error_at_seven_eighths_lsb"] < 15.3


def test_plane_cost_grows_with_the_plane():
    small = cost.top_plate_figures(array(), array(300e-15), GROUPS, FIXED)
    large = cost.top_plate_figures(array(), array(600e-15), GROUPS, FIXED)
    assert large["gain_change_pct"] > small["gain_change_pct"] > 0


def test_no_plane_coupling_fails():
    with pytest.raises(cost.ExtractionError):
        cost.top_plate_figures(array(), array(), GROUPS, FIXED)


def test_wrong_unit_count_fails():
    with pytest.raises(cost.ExtractionError):
        cost.top_plate_figures(array(units=511), array(600e-15), GROUPS, FIXED)
