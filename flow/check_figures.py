"""Figures of a flow run for the sign-off bench: check_figures.py FIGURES_LOG ROUTE_DRC_REPORT

Each figure must stand once in the log of flow/figures.tcl as 'flow.NAME = number', and the
violation count must agree with the router's own report. The figures are then printed as
'NAME = number', the form that a sign-off command bench reads (its figure is BENCH.NAME).
"""
import math
import re
import sys

FIGURES = ("route_violations", "setup_slack_ns", "hold_slack_ns", "power_uw", "power_rlsb_first_uw",
           "power_msb_first_uw", "power_pd_uw", "pd_current_na", "cells", "area_um2")
COUNTS = ("route_violations", "cells")
NUMBER = re.compile(r"-?\d+(\.\d+)?([eE][-+]?\d+)?")


class FigureError(Exception):
    pass


def read_figures(text):
    """{name: number as printed} of the flow.NAME lines; every figure once, finite, counts whole."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("flow."):
            continue
        parts = re.fullmatch(r"flow\.(\w+) = (\S+)", line.strip())
        if not parts or parts[1] not in FIGURES:
            raise FigureError(f"unexpected line '{line.strip()}'")
        name, text_value = parts[1], parts[2]
        if name in found:
            raise FigureError(f"flow.{name} printed twice")
        if not NUMBER.fullmatch(text_value) or not math.isfinite(float(text_value)):
            raise FigureError(f"flow.{name} is not a number: '{text_value}'")
        if name in COUNTS and not re.fullmatch(r"\d+", text_value):
            raise FigureError(f"flow.{name} is not a count: '{text_value}'")
        found[name] = text_value
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise FigureError(f"no flow.{', flow.'.join(missing)}")
    return found


def count_route_violations(text):
    """Violations in a detailed-route report, one 'violation type:' record each."""
    count = 0
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("violation type:"):
            count += 1
        elif not re.match(r"(srcs:|bbox = |comment:)", stripped):
            raise FigureError(f"unreadable route report line '{stripped}'")
    return count


def main(arguments):
    if len(arguments) != 2:
        raise FigureError("usage: check_figures.py FIGURES_LOG ROUTE_DRC_REPORT")
    log, report = arguments
    try:
        with open(log) as stream:
            figures = read_figures(stream.read())
        with open(report) as stream:
            reported = count_route_violations(stream.read())
    except OSError as error:
        raise FigureError(f"can't read {error.filename}") from None
    if reported != int(figures["route_violations"]):
        raise FigureError(f"flow.route_violations is {figures['route_violations']}, "
                          f"and the router's report holds {reported}")
    for name in FIGURES:
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except FigureError as error:
        print(f"flow: {error}")
        sys.exit(1)
