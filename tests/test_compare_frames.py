"""Tests of the frame-by-frame comparison of two runs of one bench."""
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import compare_frames  # noqa: E402
from codecheck import BenchDataError, read_frames  # noqa: E402

CASES = os.path.join(HERE, "cases", "compare_frames")
SCRIPT = os.path.join(HERE, "..", "scripts", "compare_frames.py")


def frames(name):
    return read_frames(os.path.join(CASES, name))[1]


def test_same_run_within_bars():
    rows, faults = compare_frames.compare(frames("reference.txt"), frames("same.txt"))
    assert faults == []
    # frame 0 against the run's mean of 17.33 pC, frame 1 against its own 40 pC
    assert rows[0][5] == pytest.approx(100 * 0.05 / (52 / 3))
    assert rows[1][5] == pytest.approx(0.5)
    assert rows[2][5] == pytest.approx(-100 * 0.1 / (52 / 3))


@pytest.mark.parametrize("name, fault", [("code_changed.txt", "frame 1: code 65 against 64"),
                                         ("cycles_changed.txt", "frame 2: 4.0 bit-cycles against 3.0"),
                                         ("charge_moved.txt", "frame 1: charge +2.25 %")])
def test_each_difference_found(name, fault):
    _, faults = compare_frames.compare(frames("reference.txt"), frames(name))
    assert faults == [fault]


def test_difference_found_in_either_order():
    _, forward = compare_frames.compare(frames("reference.txt"), frames("charge_moved.txt"))
    _, backward = compare_frames.compare(frames("charge_moved.txt"), frames("reference.txt"))
    assert forward == ["frame 1: charge +2.25 %"]
    assert backward == ["frame 1: charge -2.20 %"]


def test_skipped_first_frame():
    rows, faults = compare_frames.compare(frames("reference.txt"), frames("without_first.txt"), skip=1)
    assert faults == []
    assert [row[1] for row in rows] == [64, 64]
    with pytest.raises(BenchDataError):
        compare_frames.compare(frames("reference.txt"), frames("without_first.txt"))


def test_other_inputs_fail():
    with pytest.raises(BenchDataError):
        compare_frames.compare(frames("reference.txt"), frames("other_inputs.txt"))


@pytest.mark.parametrize("name", ["garbled.txt", "missing.txt"])
def test_bad_table_fails_from_the_command(name):
    result = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, "reference.txt"),
                             os.path.join(CASES, name)], capture_output=True, text=True)
    assert result.returncode == 1
    assert "compare_frames:" in result.stderr


def test_command_passes_and_fails():
    same = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, "reference.txt"),
                           os.path.join(CASES, "same.txt")], capture_output=True, text=True)
    assert same.returncode == 0
    moved = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, "reference.txt"),
                            os.path.join(CASES, "code_changed.txt")], capture_output=True, text=True)
    assert moved.returncode == 1
