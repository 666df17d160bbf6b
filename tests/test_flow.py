"""Tests of flow/check_figures.py: figure lines and route violation counting."""
import importlib.util
import os
import re
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases", "flow")
SCRIPT = os.path.join(ROOT, "flow", "check_figures.py")

# figures.log: the lines of a full run, its power-down figure from a later run; route_drc_12.rpt: the first twelve records of the
# router's report on sar_logic after two passes
FIGURES_LOG = os.path.join(CASES, "figures.log")
ROUTE_REPORT = os.path.join(CASES, "route_drc_12.rpt")
KNOWN = {
    "route_violations": "0", "setup_slack_ns": "47.089", "hold_slack_ns": "0.215",
    "power_uw": "6.926", "power_rlsb_first_uw": "6.090", "power_msb_first_uw": "7.747",
    "power_pd_uw": "2.2311", "pd_current_na": "1239.50",
    "cells": "1646", "area_um2": "33616.0",
}


def load_module():
    spec = importlib.util.spec_from_file_location("check_figures", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def check(log, report):
    run = subprocess.run([sys.executable, SCRIPT, str(log), str(report)], capture_output=True,
                         text=True, timeout=30)
    printed = dict(re.findall(r"^(\w+) = (\S+)$", run.stdout, re.MULTILINE))
    return run, printed


@pytest.fixture
def clean_report(tmp_path):
    """The router leaves an empty report when no violation is left."""
    path = tmp_path / "5_route_drc.rpt"
    path.write_text("")
    return path


def test_known_figures(clean_report):
    run, printed = check(FIGURES_LOG, clean_report)
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.splitlines() == [f"{name} = {value}" for name, value in KNOWN.items()]


def test_route_report_count():
    with open(ROUTE_REPORT) as stream:
        assert load_module().count_route_violations(stream.read()) == 12


def test_count_from_report_and_figures_agree(tmp_path):
    log = tmp_path / "figures.log"
    with open(FIGURES_LOG) as stream:
        log.write_text(stream.read().replace("flow.route_violations = 0", "flow.route_violations = 12"))
    run, printed = check(log, ROUTE_REPORT)
    assert run.returncode == 0, run.stdout
    assert printed["route_violations"] == "12"


def test_count_from_report_and_figures_differ():
    run, printed = check(FIGURES_LOG, ROUTE_REPORT)
    assert run.returncode != 0 and not printed
    assert "report holds 12" in run.stdout


def test_garbled_route_report_fails():
    # the router's log line is not a report
    run, printed = check(FIGURES_LOG, os.path.join(CASES, "garbled_route_violations.txt"))
    assert run.returncode != 0 and not printed


def test_garbled_figures_fail(clean_report):
    run, printed = check(os.path.join(CASES, "garbled_figures.log"), clean_report)
    assert run.returncode != 0 and not printed
    assert "power_uw" in run.stdout


@pytest.mark.parametrize("old, new", [
    ("flow.cells = 1646\n", ""),
    ("flow.cells = 1646\n", "flow.cells = 1646\nflow.cells = 1646\n"),
    ("flow.cells = 1646", "flow.cells = 1646.0"),
    ("flow.hold_slack_ns = 0.215", "flow.hold_slack_ns = inf"),
    ("flow.setup_slack_ns = 47.089", "flow.setup_slack_ns = 47,089"),
    ("flow.area_um2 = 33616.0", "flow.area_um2 ="),
    ("flow.area_um2", "flow.core_area_um2"),
])
def test_each_figure_once_as_a_number(tmp_path, clean_report, old, new):
    with open(FIGURES_LOG) as stream:
        text = stream.read()
    assert old in text
    log = tmp_path / "figures.log"
    log.write_text(text.replace(old, new))
    run, printed = check(log, clean_report)
    assert run.returncode != 0 and not printed


def test_missing_inputs_fail(tmp_path, clean_report):
    run, printed = check(tmp_path / "none.log", clean_report)
    assert run.returncode != 0 and not printed
    run, printed = check(FIGURES_LOG, tmp_path / "none.rpt")
    assert run.returncode != 0 and not printed
