"""Tests of the energy budget per conversion frame against a small Liberty file of round tables."""
import os
import re
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "flow"))
import energy_budget  # noqa: E402
from energy_budget import BudgetError  # noqa: E402

CASES = os.path.join(HERE, "cases", "energy_budget")
SCRIPT = os.path.join(HERE, "..", "flow", "energy_budget.py")
TINY = os.path.join(CASES, "tiny.lib")

# per event, by hand, V = 2 V
CLOCK_FJ = 20 + 40 + 2 * 4           # rise and fall at 0.3 ns, 2 fF pin
TOGGLE_FJ = (35 - 4) / 2 + 6 * 4 / 2  # rise 35, fall -4 at 0.2 ns and 6 fF
GATE_A_FJ = (8 - 1) / 2 + 3.5 * 4 / 2  # mean of the two A groups: rise (11 + 5) / 2, fall (-3 + 1) / 2
GATE_B_FJ = (20 + 10) / 2 + 3.5 * 4 / 2
FRAME_PJ = {"clock_tree": 3 * CLOCK_FJ / 1000, "result_bank": 10 * TOGGLE_FJ / 1000,
            "search_gate": 2.5 * GATE_A_FJ / 1000}


@pytest.fixture(scope="module")
def tiny():
    return energy_budget.Library(TINY)


def run(liberty, parts):
    return subprocess.run([sys.executable, SCRIPT, liberty, os.path.join(CASES, parts)],
                          capture_output=True, text=True)


def test_library_units(tiny):
    assert tiny.voltage == 2.0
    assert tiny.energy_fj == 1000.0
    assert tiny.load_ff == 1000.0


@pytest.mark.parametrize("slew, energy", [(0.3, CLOCK_FJ), (0.1, 10 + 20 + 8), (2.0, 30 + 60 + 8)])
def test_clock_event(tiny, slew, energy):
    assert energy_budget.event_fj(tiny, "dfxtp_1", "CLK", "clock", 0, slew) == pytest.approx(energy, abs=1e-9)


def test_toggle_between_points_of_both_indices(tiny):
    assert energy_budget.event_fj(tiny, "dfxtp_1", "Q", "toggle", 6, 0.2) == pytest.approx(TOGGLE_FJ, abs=1e-9)
    # 6 ns clamps to 0.5 ns and 0.2 fF to 1 fF in the tables; the load term keeps 0.2 fF
    assert energy_budget.event_fj(tiny, "dfxtp_1", "Q", "toggle", 0.2, 6) == pytest.approx(
        (0.050 + 0.006) / 2 * 1000 + 0.2 * 2, abs=1e-9)


def test_toggle_from_each_input(tiny):
    # the nand2 tables are load first, slew second
    assert energy_budget.event_fj(tiny, "nand2_1", "A->Y", "toggle", 3.5, 0.3) == pytest.approx(GATE_A_FJ, abs=1e-9)
    assert energy_budget.event_fj(tiny, "nand2_1", "B->Y", "toggle", 3.5, 0.3) == pytest.approx(GATE_B_FJ, abs=1e-9)
    with pytest.raises(BudgetError, match="name the switching input"):
        energy_budget.event_fj(tiny, "nand2_1", "Y", "toggle", 3.5, 0.3)


@pytest.mark.parametrize("parts", ["frame.csv", "frame_reversed.csv"])
def test_rows_and_total(tiny, parts):
    results, total = energy_budget.budget(tiny, energy_budget.read_parts(os.path.join(CASES, parts)))
    assert {row[0]: row[5] for row in results} == pytest.approx(FRAME_PJ, abs=1e-12)
    assert total == pytest.approx(0.50525, abs=1e-12)


def test_command_prints_table_and_figures():
    result = run(TINY, "frame_reversed.csv")
    assert result.returncode == 0, result.stderr
    rows = re.findall(r"^\| (\w+) \| ([\w>-]+ [\w>-]+) \| (\w+) \| ([\d.]+) \| ([\d.]+) \| ([\d.]+) \|$",
                      result.stdout, re.M)
    assert [row[0] for row in rows] == ["search_gate", "result_bank", "clock_tree"]
    assert [float(row[4]) for row in rows] == pytest.approx([GATE_A_FJ, TOGGLE_FJ, CLOCK_FJ], abs=1e-3)
    total = re.search(r"^\| total \|[ |]*\| ([\d.]+) \|$", result.stdout, re.M)
    assert total and float(total[1]) == pytest.approx(0.50525, abs=1e-4)
    assert "budget.total_pj = 0.505250" in result.stdout
    assert "budget.power_uw = 0.031578" in result.stdout
    assert "Supply: 2 V" in result.stdout


@pytest.mark.parametrize("liberty, parts, message", [
    ("missing.lib", "frame.csv", "no Liberty file"),
    ("tiny.lib", "missing.csv", "no parts file"),
    ("tiny.lib", "unknown_cell.csv", "unknown cell 'dfxtp_9'"),
    ("tiny.lib", "unknown_pin.csv", "no pin 'QN'"),
    ("tiny.lib", "unknown_kind.csv", "unknown kind 'glitch'"),
    ("tiny.lib", "non_numeric.csv", "'ten' is not a number"),
    ("tiny.lib", "missing_field.csv", "6 fields, expected 7"),
    ("tiny.lib", "no_load.csv", "no load_ff"),
    ("tiny.lib", "either_input.csv", "name the switching input"),
    ("garbled_row.lib", "frame.csv", "values 2x1 for a 2x2 table"),
    ("garbled_number.lib", "frame.csv", "'0.06O0000000' is not a number"),
    ("garbled_syntax.lib", "frame.csv", "':' where ';' was expected"),
])
def test_bad_input_fails(liberty, parts, message):
    result = run(os.path.join(CASES, liberty), parts)
    assert result.returncode == 1
    assert message in result.stderr
    assert "budget.total_pj" not in result.stdout
