"""Compares two frame tables of one whole-circuit bench: codes, bit-cycles and charge frame by frame."""
import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
from codecheck import BenchDataError, read_frames  # noqa: E402

# largest charge difference, of the frame's own charge or of the run's mean, whichever is larger
CHARGE_PCT = 1.0
# inputs of matched frames agree to 1 uV
INPUT_V = 1e-6


def compare(reference, candidate, skip=0):
    """Rows (frame, reference code, code, reference cycles, cycles, charge difference %) and
    the list of differences beyond the bars. `skip` reference frames come first with no match."""
    ours = reference[skip:]
    if len(ours) != len(candidate):
        raise BenchDataError(f"{len(ours)} reference frames after {skip} skipped, {len(candidate)} to compare")
    if not ours:
        raise BenchDataError("no frame to compare")
    charges = [abs(frame.get("charge_pc", float("nan"))) for frame in ours]
    if any(charge != charge for charge in charges):
        raise BenchDataError("a reference frame has no charge")
    mean_charge = sum(charges) / len(charges)
    rows, faults = [], []
    for index, (old, new) in enumerate(zip(ours, candidate)):
        if "charge_pc" not in new:
            raise BenchDataError(f"frame {index} has no charge")
        if abs(old["vin"] - new["vin"]) > INPUT_V:
            raise BenchDataError(f"frame {index}: inputs differ, {old['vin']} V against {new['vin']} V")
        scale = max(abs(old["charge_pc"]), mean_charge)
        charge_pct = 100.0 * (new["charge_pc"] - old["charge_pc"]) / scale
        rows.append((index, int(old["code"]), int(new["code"]), old.get("cycles"), new.get("cycles"), charge_pct))
        if int(old["code"]) != int(new["code"]):
            faults.append(f"frame {index}: code {int(new['code'])} against {int(old['code'])}")
        if old.get("cycles") != new.get("cycles"):
            faults.append(f"frame {index}: {new.get('cycles')} bit-cycles against {old.get('cycles')}")
        if abs(charge_pct) > CHARGE_PCT:
            faults.append(f"frame {index}: charge {charge_pct:+.2f} %")
    return rows, faults


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("reference", help="frames.txt of the reference run")
    parser.add_argument("candidate", help="frames.txt of the run to compare")
    parser.add_argument("--skip", type=int, default=0, help="reference frames with no counterpart, at the start")
    args = parser.parse_args()
    try:
        _, reference = read_frames(args.reference)
        _, candidate = read_frames(args.candidate)
        rows, faults = compare(reference, candidate, args.skip)
    except BenchDataError as error:
        print(f"compare_frames: {error}", file=sys.stderr)
        return 1
    print(f"{'frame':>5} {'code':>11} {'bit-cycles':>11} {'charge':>8}")
    for index, old_code, new_code, old_cycles, new_cycles, charge_pct in rows:
        cycles = f"{int(old_cycles)}/{int(new_cycles)}" if old_cycles is not None and new_cycles is not None else "-"
        print(f"{index:>5} {old_code:>5}/{new_code:<5} {cycles:>11} {charge_pct:>+7.3f}%")
    for fault in faults:
        print(f"compare_frames: {fault}")
    print("same codes and bit-cycles, charge within 1 %" if not faults else f"{len(faults)} differences")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
