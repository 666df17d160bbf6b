import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "switch_stress"
sys.path.insert(0, str(ROOT / "benches"))
import switch_stress  # noqa: E402

NETS = ["in", "inner", "gate", "out", "sample", "avdd", "vss"]
TIME = np.arange(0, 200.001, 0.25) * 1e-9
LEVEL = 1.99


def write_raw(path, vectors, voltage_names=True):
    """Binary ngspice raw file, time first; voltages as v(name) the way ngspice writes them."""
    names = list(vectors)
    header = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names) + 1}", f"No. Points: {len(TIME)}", "Variables:", "\t0\ttime\ttime"]
    for index, name in enumerate(names, 1):
        header.append(f"\t{index}\tv({name})\tvoltage" if voltage_names else f"\t{index}\t{name}\tnotype")
    table = np.column_stack([TIME] + [vectors[name] for name in names])
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.astype(np.float64).tobytes())
    return path


def quiet_case(name):
    """Every pair at or below 1.98 V; a gate pulse from 0 V then crosses only gate to out."""
    levels = {"in": 0.05, "inner": 0.05, "gate": 0.0, "out": 0.0, "sample": 1.98, "avdd": 1.98, "vss": 0.0}
    return {f"{name}__{net}": np.full(len(TIME), levels[net]) for net in NETS}


def pulse(top, start_ns, end_ns):
    """Trapezoid from 0 V to top, 1 ns edges starting at start_ns and end_ns."""
    return np.interp(TIME * 1e9, [0, start_ns, start_ns + 1, end_ns, end_ns + 1, 200], [0, 0, top, top, 0, 0])


def time_above_ns(top, start_ns, end_ns):
    """Time that pulse() spends above 1.99 V."""
    return end_ns - start_ns + 1 - 2 * LEVEL / top


def run(*arguments):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "switch_stress.py"), *map(str, arguments)],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result, figures


def test_gate_to_top_plate_above_the_limit_for_a_known_time(tmp_path):
    vectors = quiet_case("stepup")
    vectors["stepup__gate"] = pulse(2.0, 110, 120)
    result, figures = run(write_raw(tmp_path / "stress.raw", vectors), CASES / "cell.spice")
    assert result.returncode == 0, result.stderr
    assert figures["overstress_ns"] == pytest.approx(time_above_ns(2.0, 110, 120), abs=1e-4)
    assert figures["overstress_ns"] == pytest.approx(9.01, abs=1e-4)
    assert figures["stress_peak_v"] == pytest.approx(2.0, abs=1e-9)
    assert "stepup xswitch gate-out" in result.stdout


def test_a_pair_below_the_resolution_does_not_count(tmp_path):
    vectors = quiet_case("steady")
    vectors["steady__gate"] = np.full(len(TIME), 1.985)
    result, figures = run(write_raw(tmp_path / "stress.raw", vectors), CASES / "cell.spice")
    assert result.returncode == 0, result.stderr
    assert figures["overstress_ns"] == 0
    assert figures["stress_peak_v"] == pytest.approx(1.985)


def test_gate_to_bulk_is_not_a_pair(tmp_path):
    # a boosted gate at 3.5 V sits far above vss, the switch's bulk, for the whole run
    vectors = quiet_case("track")
    for net in ("in", "inner", "out"):
        vectors[f"track__{net}"] = np.full(len(TIME), 1.6)
    vectors["track__gate"] = np.full(len(TIME), 3.5)
    result, figures = run(write_raw(tmp_path / "stress.raw", vectors), CASES / "cell.spice")
    assert result.returncode == 0, result.stderr
    assert figures["overstress_ns"] == 0
    assert figures["stress_peak_v"] == pytest.approx(1.9)


def test_the_initial_conditions_are_left_out(tmp_path):
    vectors = quiet_case("cold")
    vectors["cold__sample"] = np.where(TIME < 50e-9, 2.5, 1.98)
    result, figures = run(write_raw(tmp_path / "stress.raw", vectors), CASES / "cell.spice")
    assert result.returncode == 0, result.stderr
    assert figures["overstress_ns"] == 0
    assert figures["stress_peak_v"] == pytest.approx(1.98)


@pytest.mark.parametrize("order", [("short", "long"), ("long", "short")])
def test_the_longest_case_wins_in_either_order(tmp_path, order):
    vectors = {}
    for name in order:
        vectors.update(quiet_case(name))
    vectors["short__gate"] = pulse(2.1, 105, 108)
    vectors["long__gate"] = pulse(2.02, 105, 130)
    result, figures = run(write_raw(tmp_path / "stress.raw", vectors), CASES / "cell.spice")
    assert result.returncode == 0, result.stderr
    assert figures["overstress_ns"] == pytest.approx(time_above_ns(2.02, 105, 130), abs=1e-4)
    assert figures["stress_peak_v"] == pytest.approx(2.1, abs=1e-9)
    assert "long xswitch gate-out" in result.stdout


def test_worst_in_either_order():
    short = {"case": "a", "ns": 1.0, "peak": 2.5}
    long = {"case": "b", "ns": 3.0, "peak": 2.1}
    assert switch_stress.worst([short, long]) is long
    assert switch_stress.worst([long, short]) is long
    low = {"case": "c", "ns": 0.0, "peak": 1.8}
    high = {"case": "d", "ns": 0.0, "peak": 1.95}
    assert switch_stress.worst([low, high]) is high
    assert switch_stress.worst([high, low]) is high


def test_a_run_that_ends_above_the_limit_counts_to_the_end():
    voltage = np.where(TIME >= 150e-9, 2.5, 1.0)
    duration, start = switch_stress.longest_above(TIME, voltage, LEVEL)
    # the step is drawn from 149.75 to 150 ns and crosses 1.99 V 0.66 of the way up
    assert start == pytest.approx(149.75e-9 + 0.25e-9 * 0.99 / 1.5, rel=1e-12)
    assert duration == pytest.approx(200e-9 - start, rel=1e-12)


def test_a_run_from_the_first_point_and_the_longest_of_several():
    voltage = np.where((TIME < 20e-9) | ((TIME >= 60e-9) & (TIME < 70e-9)), 2.5, 1.0)
    duration, start = switch_stress.longest_above(TIME, voltage, LEVEL)
    assert start == 0
    assert duration == pytest.approx(19.75e-9 + 0.25e-9 * 0.51 / 1.5, rel=1e-12)


def test_pairs_of_the_cell():
    pairs = switch_stress.device_pairs(CASES / "cell.spice", "boot_switch")
    assert sorted(pairs) == sorted([
        ("xseries", "in", "inner"),
        ("xswitch", "inner", "gate"), ("xswitch", "inner", "out"), ("xswitch", "gate", "out"),
        ("xboost", "gate", "inner"),
        ("xcharge", "avdd", "sample"), ("xcharge", "avdd", "gate"), ("xcharge", "sample", "gate"),
    ])


def test_wiring_of_an_extracted_cell_is_not_a_pair(tmp_path):
    assert sorted(switch_stress.device_pairs(CASES / "extracted.spice", "boot_switch")) == \
        sorted(switch_stress.device_pairs(CASES / "cell.spice", "boot_switch"))
    vectors = quiet_case("hold")
    vectors["hold__gate"] = pulse(2.5, 20, 180)  # gate to vss over 1.98 V through the wiring capacitor
    vectors["hold__out"] = vectors["hold__gate"]  # gate to out stays at 0 V
    vectors["hold__inner"] = pulse(2.5, 20, 180)
    vectors["hold__in"] = pulse(2.5, 20, 180)
    result, figures = run(write_raw(tmp_path / "stress.raw", vectors), CASES / "extracted.spice")
    assert result.returncode == 0, result.stderr
    assert figures["overstress_ns"] == 0


def test_missing_raw_file_fails(tmp_path):
    result, figures = run(tmp_path / "none.raw", CASES / "cell.spice")
    assert result.returncode == 1
    assert "overstress_ns" not in figures


def test_cut_short_raw_file_fails(tmp_path):
    path = write_raw(tmp_path / "stress.raw", quiet_case("hold"))
    path.write_bytes(path.read_bytes()[:-80])
    result, figures = run(path, CASES / "cell.spice")
    assert result.returncode == 1
    assert "cut short" in result.stderr
    assert not figures


def test_garbled_raw_header_fails(tmp_path):
    path = tmp_path / "stress.raw"
    path.write_bytes(b"Title: test\nNo. Variables: x\nBinary:\n" + bytes(64))
    result, figures = run(path, CASES / "cell.spice")
    assert result.returncode == 1
    assert not figures


def test_a_net_without_a_vector_fails(tmp_path):
    vectors = quiet_case("hold")
    del vectors["hold__inner"]
    result, figures = run(write_raw(tmp_path / "stress.raw", vectors), CASES / "cell.spice")
    assert result.returncode == 1
    assert "inner" in result.stderr
    assert not figures


def test_no_cases_fails(tmp_path):
    vectors = {"gate": np.zeros(len(TIME))}
    result, figures = run(write_raw(tmp_path / "stress.raw", vectors), CASES / "cell.spice")
    assert result.returncode == 1
    assert not figures


@pytest.mark.parametrize("cell", ["no_cell.spice", "own_subcircuit.spice", "none.spice"])
def test_a_cell_that_cannot_be_read_fails(tmp_path, cell):
    result, figures = run(write_raw(tmp_path / "stress.raw", quiet_case("hold")), CASES / cell)
    assert result.returncode == 1
    assert not figures


def test_plain_vector_names_are_read_too(tmp_path):
    vectors = quiet_case("hold")
    vectors["hold__gate"] = pulse(2.5, 110, 112)
    result, figures = run(write_raw(tmp_path / "stress.raw", vectors, voltage_names=False), CASES / "cell.spice")
    assert result.returncode == 0, result.stderr
    assert figures["overstress_ns"] == pytest.approx(1.408, abs=1e-4)
