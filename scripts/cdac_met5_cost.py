"""Top-plate load of a met5 plane over one CDAC array: two extractions, with and without it."""
import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
# offset from mid-scale at which the gain error is stated, 7/8 of full scale
CODES_FROM_MID = 448
UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9}
# unit capacitor in the kit model at nominal (CDAC block document, unit capacitor)
UNIT_F = 34.44e-15
MIM = "sky130_fd_pr__cap_mim_m3_1"


class ExtractionError(Exception):
    pass


def farads(text):
    """A capacitance as ext2spice writes it: a number with an optional a/f/p/n scale."""
    scale = UNITS.get(text[-1:].lower())
    number = text[:-1] if scale else text
    try:
        value = float(number) * (scale or 1.0)
    except ValueError:
        raise ExtractionError(f"cannot read capacitance '{text}'") from None
    if not value >= 0:
        raise ExtractionError(f"negative capacitance '{text}'")
    return value


def read_capacitors(path):
    """Capacitors of an extracted netlist as {(node, node): farads}, MIM units as a
    count under the key ("units", node) of their top-plate node."""
    if not os.path.isfile(path):
        raise ExtractionError(f"no extracted netlist at {path}")
    pairs = {}
    with open(path) as netlist:
        for number, line in enumerate(netlist, 1):
            # ext2spice marks a capacitor to an unconnected substrate with '**FLOATING'
            words = line.split("**")[0].split()
            if words[:1] and words[0][:1] in ("X", "x") and MIM in words:
                key = ("units", words[1])
                pairs[key] = pairs.get(key, 0) + 1
                continue
            if not words or not words[0][:1] in ("C", "c"):
                continue
            if len(words) != 4:
                raise ExtractionError(f"{path}:{number}: cannot read '{line.strip()}'")
            key = tuple(sorted(words[1:3]))
            pairs[key] = pairs.get(key, 0.0) + farads(words[3])
    if not pairs:
        raise ExtractionError(f"{path}: no capacitor")
    return pairs


def load_of(pairs, node, towards):
    """Total capacitance between node and each node of `towards`."""
    return sum(value for (first, second), value in pairs.items()
               if (first == node and second in towards) or (second == node and first in towards))


def top_plate_figures(plain, shielded, groups, fixed):
    """Signal and parasitic capacitance of the top plate in both extractions, and the plane's cost."""
    figures = {}
    for name, pairs in (("plain", plain), ("plane", shielded)):
        units = pairs.get(("units", "top"), 0)
        if units != 512:
            raise ExtractionError(f"{name}: {units} MIM units on the top plate, expected 512")
        figures[f"{name}_groups_f"] = units * UNIT_F + load_of(pairs, "top", groups)
        figures[f"{name}_fixed_f"] = load_of(pairs, "top", fixed | {"plane"})
    figures["top_to_plane_f"] = load_of(shielded, "top", {"plane"})
    if figures["top_to_plane_f"] <= 0:
        raise ExtractionError("the plane does not load the top plate")
    added = figures["plane_fixed_f"] - figures["plain_fixed_f"]
    figures["added_fixed_f"] = added
    total = figures["plain_groups_f"] + figures["plain_fixed_f"]
    figures["gain_change_pct"] = 100.0 * added / total
    figures["error_at_seven_eighths_lsb"] = CODES_FROM_MID * added / total
    return figures


def extract(gds, out, plane):
    env = dict(os.environ, CDAC_GDS=str(gds), CDAC_OUT=str(out), CDAC_PLANE="1" if plane else "0")
    out.mkdir(parents=True, exist_ok=True)
    log = out.parent / f"{out.name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC),
                                 str(ROOT / "scripts/cdac_met5_plane.tcl")],
                                stdin=subprocess.DEVNULL, stdout=handle, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        raise ExtractionError(f"magic failed, see {log}")
    return read_capacitors(out / "cdac_flat.spice")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default=str(ROOT / "build/layout/cdac_array.gds"))
    parser.add_argument("--out", default=str(ROOT / "build/layout/met5"))
    args = parser.parse_args()
    sys.path.insert(0, str(ROOT / "scripts"))
    import cdac_map
    # absolute paths: magic works in the output folder
    gds = Path(args.gds).resolve()
    out = Path(args.out).resolve()
    if not gds.is_file():
        print(f"cdac_met5_cost: no layout at {gds}", file=sys.stderr)
        return 1
    try:
        plain = extract(gds, out / "plain", plane=False)
        shielded = extract(gds, out / "plane", plane=True)
        figures = top_plate_figures(plain, shielded, set(cdac_map.GROUPS), {"vss", "VSUBS"})
    except ExtractionError as error:
        print(f"cdac_met5_cost: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        scaled = value * 1e15 if name.endswith("_f") else value
        unit_name = name[:-2] + "_ff" if name.endswith("_f") else name
        print(f"{unit_name} = {scaled:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
