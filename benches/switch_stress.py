"""Longest time that any terminal pair of a boot_switch device spends above 1.98 V."""

import math
import os
import re
import sys

import numpy as np

LIMIT_V = 1.98

# At ff_hot the supply is the limit itself, so every rail-driven pair sits exactly at 1.98 V.
# Coupling from a slewing neighbour, and floating nodes a millivolt over the rail, push such
# pairs past it for as long as a neighbour moves, which no circuit avoids. A pair counts only
# above the limit plus this resolution; the figure at STRICT_V is printed beside it.
RESOLUTION_V = 0.010
STRICT_V = 0.001

# the bench's initial conditions settle before this time
START_S = 0.1e-6

SEPARATOR = "__"


class StressError(ValueError):
    pass


def read_raw(path):
    """{name: array} of a binary ngspice raw file with real vectors, the scale as 'time'."""
    if not os.path.isfile(path):
        raise StressError(f"{path}: no such file")
    with open(path, "rb") as raw:
        data = raw.read()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise StressError(f"{path}: not a binary raw file")
    header = data[:marker].decode(errors="replace")
    counts = [re.search(rf"^{key}: *(\d+)", header, re.MULTILINE) for key in ("No. Variables", "No. Points")]
    if not all(counts) or "Flags: real" not in header:
        raise StressError(f"{path}: header without real vectors and their counts")
    variables, points = (int(count.group(1)) for count in counts)
    lines = header.split("Variables:\n", 1)[-1].splitlines()
    names = [line.split()[1] for line in lines[:variables] if len(line.split()) >= 3]
    if len(names) != variables or names[0] != "time":
        raise StressError(f"{path}: expected {variables} variables with time first")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) < 8 * variables * points or points < 2:
        raise StressError(f"{path}: {points} points announced, data cut short")
    table = np.frombuffer(body[:8 * variables * points], dtype=np.float64).reshape(points, variables)
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) < 0):
        raise StressError(f"{path}: non-finite values or a time scale that runs backwards")
    # ngspice writes a voltage vector named x as v(x)
    names = [re.sub(r"^v\((.*)\)$", r"\1", name) for name in names]
    return {name: table[:, index] for index, name in enumerate(names)}


def device_pairs(path, cell):
    """[(device, net, net)] for every terminal pair of the cell's devices.

    MOSFETs give their drain, gate and source pairwise. The bulk is left out: its pairs are
    reverse junctions, or the gate over an inverted channel, where the oxide sees the channel
    and not the substrate. Kit resistors and capacitors give their two terminals. Plain R and
    C elements are an extracted netlist's wiring, across inter-metal oxide, and give none.
    """
    if not os.path.isfile(path):
        raise StressError(f"{path}: no such file")
    lines = []
    for line in open(path):
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    pairs = []
    inside = found = False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = found = True
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside:
            continue
        name = words[0]
        models = [index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__")]
        if keyword[0] == "x" and models:
            nets, model = words[1:models[0]], words[models[0]]
        elif keyword[0] in "rc":
            continue
        elif keyword[0] == "m":
            nets, model = words[1:5], "fet"
        else:
            raise StressError(f"{path}: {name} in {cell} is not a transistor, resistor or capacitor")
        terminals = nets[:3] if "fet" in model else nets[:2]
        if len(terminals) != (3 if "fet" in model else 2):
            raise StressError(f"{path}: {name} has too few nets")
        for first in range(len(terminals)):
            for second in range(first + 1, len(terminals)):
                if terminals[first] != terminals[second]:
                    pairs.append((name, terminals[first], terminals[second]))
    if not found or not pairs:
        raise StressError(f"{path}: no devices of {cell}")
    return pairs


def longest_above(time, voltage, threshold):
    """(duration, start) of the longest run of voltage above threshold, with crossings interpolated."""
    above = voltage > threshold
    if not above.any():
        return 0.0, math.nan

    def crossing(index):
        # time where the segment from index to index + 1 crosses the threshold
        v0, v1 = voltage[index], voltage[index + 1]
        return time[index] + (threshold - v0) / (v1 - v0) * (time[index + 1] - time[index])

    edges = np.diff(above.astype(int))
    begin = ([time[0]] if above[0] else []) + [crossing(index) for index in np.nonzero(edges == 1)[0]]
    finish = [crossing(index) for index in np.nonzero(edges == -1)[0]] + ([time[-1]] if above[-1] else [])
    runs = [(end - start, start) for start, end in zip(begin, finish)]
    return max(runs, key=lambda run: run[0])


def worst(results):
    """The result with the longest time above; the higher peak breaks a tie."""
    return max(results, key=lambda result: (result["ns"], result["peak"]))


def check(vectors, pairs, start=START_S, limit=LIMIT_V, resolution=RESOLUTION_V):
    """One result per case and device pair, from vectors named CASE__NET."""
    time = vectors["time"]
    window = time >= start
    if window.sum() < 2:
        raise StressError(f"no time points after {start * 1e6:g} us")
    cases = sorted({name.split(SEPARATOR)[0] for name in vectors if SEPARATOR in name})
    if not cases:
        raise StressError("no vectors named CASE__NET")
    results = []
    for case in cases:
        for device, first, second in pairs:
            missing = [net for net in (first, second) if f"{case}{SEPARATOR}{net}" not in vectors]
            if missing:
                raise StressError(f"case {case}: no vector for net {', '.join(missing)} of {device}")
            across = np.abs(vectors[f"{case}{SEPARATOR}{first}"] - vectors[f"{case}{SEPARATOR}{second}"])
            duration, since = longest_above(time[window], across[window], limit + resolution)
            results.append({"case": case, "device": device, "pair": f"{first}-{second}",
                            "ns": duration * 1e9, "since_us": since * 1e6, "peak": float(across[window].max())})
    return results


def main(arguments):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    raw = arguments[0] if arguments else os.path.join(folder, "boot_stress.raw")
    cells = arguments[1] if len(arguments) > 1 else os.path.join(folder, "cells.spice")
    try:
        vectors, pairs = read_raw(raw), device_pairs(cells, "boot_switch")
        results = check(vectors, pairs)
        strict = worst(check(vectors, pairs, resolution=STRICT_V))
    except StressError as error:
        print(f"switch_stress: {error}", file=sys.stderr)
        return 1
    longest = worst(results)
    peak = max(results, key=lambda result: result["peak"])
    cases = len({result["case"] for result in results})
    print(f"switch stress: {cases} cases, {len(results) // cases} pairs each; longest above "
          f"{LIMIT_V:g} V + {RESOLUTION_V * 1e3:g} mV: {longest['case']} {longest['device']} {longest['pair']}; "
          f"peak {peak['peak']:.3f} V at {peak['case']} {peak['device']} {peak['pair']}")
    print(f"overstress_ns = {longest['ns']:.4f}")
    print(f"stress_peak_v = {peak['peak']:.4f}")
    print(f"strict: longest above {LIMIT_V:g} V + {STRICT_V * 1e3:g} mV: {strict['case']} {strict['device']} "
          f"{strict['pair']}")
    print(f"overstress_strict_ns = {strict['ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
