"""Tests of flow/figures.tcl on a tiny design with known slack, size and violation count."""
import os
import re
import shutil
import subprocess

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases", "flow")
KIT_LIB = os.path.join(os.environ.get("PDK_ROOT", "/missing"), "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib")
SLOW = os.path.join(KIT_LIB, "sky130_fd_sc_hd__ss_n40C_1v60.lib")
FAST = os.path.join(KIT_LIB, "sky130_fd_sc_hd__ff_n40C_1v95.lib")
TYPICAL = os.path.join(KIT_LIB, "sky130_fd_sc_hd__tt_025C_1v80.lib")


def openroad(script, env, cwd):
    assert shutil.which("openroad"), "openroad is not on PATH"
    return subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", script],
                          cwd=cwd, env=env, capture_output=True, text=True, timeout=120)


@pytest.fixture(scope="module")
def tiny(tmp_path_factory):
    """Results folder of the tiny design, as the flow would leave it."""
    work = tmp_path_factory.mktemp("tiny")
    results = work / "results"
    reports = work / "reports"
    results.mkdir()
    reports.mkdir()
    env = dict(os.environ, TINY_VERILOG=os.path.join(CASES, "tiny.v"), TINY_DB=str(results / "6_final.odb"))
    run = openroad(os.path.join(CASES, "tiny_db.tcl"), env, work)
    assert run.returncode == 0, run.stdout + run.stderr
    shutil.copy(os.path.join(CASES, "tiny.spef"), results / "6_final.spef")
    (reports / "route_violations.txt").write_text("3\n")
    return work


def figures(work, **changes):
    env = dict(os.environ,
               RESULTS_DIR=str(work / "results"), REPORTS_DIR=str(work / "reports"),
               FLOW_SDC=os.path.join(CASES, "tiny.sdc"),
               SLOW_LIB=SLOW, FAST_LIB=FAST, TYPICAL_LIB=TYPICAL,
               ACTIVITY_VCD=os.path.join(CASES, "tiny.vcd"), ACTIVITY_SCOPE="tb/dut",
               ACTIVITY_RLSB_VCD=os.path.join(CASES, "tiny.vcd"),
               ACTIVITY_MSB_VCD=os.path.join(CASES, "tiny.vcd"),
               ACTIVITY_PD_VCD=os.path.join(CASES, "tiny.vcd"))
    env.update(changes)
    run = openroad(os.path.join(ROOT, "flow", "figures.tcl"), env, work)
    values = {name: float(value) for name, value in
              re.findall(r"^flow\.(\w+) = (-?[0-9.]+)$", run.stdout, re.MULTILINE)}
    corners = {corner: (float(setup), float(hold)) for corner, setup, hold in
               re.findall(r"^slack at (\w+): setup (-?[0-9.]+) ns, hold (-?[0-9.]+) ns$", run.stdout, re.MULTILINE)}
    return run, values, corners


def test_known_figures(tiny):
    run, values, corners = figures(tiny)
    assert run.returncode == 0, run.stdout + run.stderr
    assert values["route_violations"] == 3
    assert values["cells"] == 3
    # core 10.12..89.7 by 10.88..89.76 um
    assert values["area_um2"] == pytest.approx(79.58 * 78.88, abs=0.1)
    # q: 500 - 400 less clock-to-Q; the external hold of 200 ns gives about -199.5
    assert 99.0 < values["setup_slack_ns"] < 99.9
    assert -200.0 < values["hold_slack_ns"] < -199.0
    assert 0.0 < values["power_uw"] < 10.0
    assert values["power_rlsb_first_uw"] == values["power_uw"]
    # the figure is the Total column of report_power at typical, in uW
    total = re.search(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)", run.stdout, re.MULTILINE)
    assert values["power_uw"] == pytest.approx(float(total.group(1)) * 1e6, rel=0.01)


def test_worst_over_corners_in_either_order(tiny):
    run, values, corners = figures(tiny)
    swapped_run, swapped, swapped_corners = figures(tiny, SLOW_LIB=FAST, FAST_LIB=SLOW)
    assert run.returncode == 0 and swapped_run.returncode == 0
    slow_setup, slow_hold = corners["slow"]
    fast_setup, fast_hold = corners["fast"]
    assert slow_setup != fast_setup and slow_hold != fast_hold
    assert values["setup_slack_ns"] == min(slow_setup, fast_setup)
    assert values["hold_slack_ns"] == min(slow_hold, fast_hold)
    assert swapped["setup_slack_ns"] == values["setup_slack_ns"]
    assert swapped["hold_slack_ns"] == values["hold_slack_ns"]


def test_garbled_violation_count_fails(tiny, tmp_path):
    reports = tmp_path / "reports"
    reports.mkdir()
    shutil.copy(os.path.join(CASES, "garbled_route_violations.txt"), reports / "route_violations.txt")
    run, values, _ = figures(tiny, REPORTS_DIR=str(reports))
    assert run.returncode != 0
    assert not values


def test_missing_inputs_fail(tiny, tmp_path):
    run, values, _ = figures(tiny, REPORTS_DIR=str(tmp_path))
    assert run.returncode != 0 and not values
    run, values, _ = figures(tiny, ACTIVITY_MSB_VCD=str(tmp_path / "none.vcd"))
    assert run.returncode != 0 and not values


def test_slew_violation_fails(tiny):
    run, values, _ = figures(tiny, FLOW_SDC=os.path.join(CASES, "tiny_heavy_load.sdc"))
    assert run.returncode != 0
    assert "slew or capacitance violations" in run.stdout + run.stderr
    assert not values
