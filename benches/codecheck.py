"""Whole-circuit bench post: every code against the ideal quantizer, charge, power, VCM settling."""
import argparse
import math
import os
import sys

import numpy as np

CODES = 1024
MID_CODE = 512


class BenchDataError(Exception):
    pass


def ideal_code(vin, vref):
    """Ideal offset-binary code of a differential input; 511|512 lies at 0 V."""
    if not vref > 0:
        raise BenchDataError(f"reference must be positive, got {vref}")
    lsb = 2.0 * vref / CODES
    code = math.floor(vin / lsb) + MID_CODE
    return min(max(code, 0), CODES - 1)


def read_frames(path):
    """Reads the table a deck writes: 'vref V', 'frames N', then 'frame K key value ...' lines."""
    if not os.path.isfile(path):
        raise BenchDataError(f"no frame table at {path}")
    header = {}
    frames = []
    with open(path) as table:
        for number, line in enumerate(table, 1):
            words = line.split()
            if not words:
                continue
            try:
                if words[0] in ("vref", "frames", "pd_fall_us"):
                    if len(words) != 2:
                        raise ValueError
                    header[words[0]] = float(words[1])
                elif words[0] == "frame":
                    if len(words) % 2 != 0:
                        raise ValueError
                    record = {"index": int(words[1])}
                    for key, value in zip(words[2::2], words[3::2]):
                        record[key] = value if key == "mode" else float(value)
                    frames.append(record)
                else:
                    raise ValueError
            except ValueError:
                raise BenchDataError(f"{path}:{number}: cannot read '{line.strip()}'") from None
    for key in ("vref", "frames"):
        if key not in header:
            raise BenchDataError(f"{path}: no '{key}' line")
    if len(frames) != int(header["frames"]):
        raise BenchDataError(f"{path}: {len(frames)} frames written, {int(header['frames'])} expected")
    if [frame["index"] for frame in frames] != list(range(len(frames))):
        raise BenchDataError(f"{path}: frames out of order")
    # a measure that fails in ngspice keeps its old value, so a repeated instant is a lost frame
    instants = [frame["sampled_us"] for frame in frames if "sampled_us" in frame]
    if any(later <= earlier for earlier, later in zip(instants, instants[1:])):
        raise BenchDataError(f"{path}: sampling instants do not increase, a frame was lost")
    for frame in frames:
        for key in ("vin", "code"):
            if key not in frame or not math.isfinite(frame[key]):
                raise BenchDataError(f"{path}: frame {frame['index']} has no valid '{key}'")
        if frame["code"] != round(frame["code"]) or not 0 <= frame["code"] < CODES:
            raise BenchDataError(f"{path}: frame {frame['index']} code {frame['code']} is not a code")
    return header, frames


def code_errors(frames, vref, skip=0):
    """Absolute code error of each frame from `skip` on."""
    return [abs(int(frame["code"]) - ideal_code(frame["vin"], vref)) for frame in frames[skip:]]


def worst(values):
    if len(values) == 0:
        raise BenchDataError("nothing to judge")
    return max(values)


def mean_charge(frames, mode):
    """Mean reference charge per conversion of the frames of one mode."""
    charges = [frame["charge_pc"] for frame in frames if frame.get("mode") == mode and "charge_pc" in frame]
    if not charges:
        raise BenchDataError(f"no charge figures for mode {mode}")
    return sum(charges) / len(charges)


def charge_ratio(frames):
    """Mean reference charge per conversion in RLSB-first mode over MSB-first mode."""
    msb = mean_charge(frames, "msb")
    if not msb > 0:
        raise BenchDataError(f"MSB-first charge is {msb} pC, not positive")
    return mean_charge(frames, "rlsb") / msb


def without_warm_up(frames):
    """Drops the first frame of each run of one mode, which starts from an unrelated code."""
    kept = []
    for position, frame in enumerate(frames):
        if position > 0 and frames[position - 1].get("mode") == frame.get("mode"):
            kept.append(frame)
    return kept


def mean_power_uw(frames, mode):
    """Mean AVDD plus VREF power over the frames of one mode, from their energy and length."""
    chosen = [frame for frame in frames if frame.get("mode") == mode]
    if not chosen or any("energy_pj" not in frame or "length_us" not in frame for frame in chosen):
        raise BenchDataError(f"no energy figures for mode {mode}")
    return sum(frame["energy_pj"] for frame in chosen) / sum(frame["length_us"] for frame in chosen)


def read_trace(path):
    """Two columns (time, value) as written by ngspice wrdata."""
    if not os.path.isfile(path):
        raise BenchDataError(f"no trace at {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchDataError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] < 2 or not np.all(np.isfinite(data[:, :2])):
        raise BenchDataError(f"{path}: not a trace of time and value")
    return data[:, 0], data[:, 1]


def settle_time(time, value, start, tolerance, hold=1e-6):
    """Time after `start` from which the value stays within `tolerance` of its last sample.

    The trace must then stay there for at least `hold` to count as settled.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if np.any(np.diff(time) < 0):
        raise BenchDataError("time is not monotonic")
    after = time >= start
    if not np.any(after):
        raise BenchDataError("no samples after the start")
    final = value[-1]
    outside = np.nonzero(after & (np.abs(value - final) > tolerance))[0]
    if outside.size == 0:
        return 0.0
    settled_from = time[outside[-1] + 1] if outside[-1] + 1 < len(time) else time[-1]
    if time[-1] - settled_from < hold:
        raise BenchDataError("the trace does not stay settled to its end")
    return settled_from - start


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["dc", "sequence", "step", "wake"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)

    try:
        header, frames = read_frames(os.path.join(args.dir, "frames.txt"))
        vref = header["vref"]
        errors = code_errors(frames, vref)
        print(f"{'frame':>5}  {'input (mV)':>10}  {'code':>4}  {'ideal':>5}  {'error':>5}  {'bit-cycles':>10}")
        for frame, error in zip(frames, errors):
            cycles = f"{int(frame['cycles'])}" if "cycles" in frame else "-"
            print(f"{frame['index']:>5}  {frame['vin'] * 1e3:>10.3f}  {int(frame['code']):>4}  "
                  f"{ideal_code(frame['vin'], vref):>5}  {error:>5}  {cycles:>10}")
        if args.bench in ("dc", "sequence"):
            print(f"max_error_lsb = {worst(errors)}")
        elif args.bench == "step":
            max_error = worst(errors)
            print(f"max_error_lsb = {max_error}")
            if max_error <= 2:
                measured = without_warm_up(frames)
                print(f"charge_ratio = {charge_ratio(measured):.4f}")
                print(f"power_uw = {mean_power_uw(measured, 'rlsb'):.4f}")
            else:
                print("charge and power not printed: a code is more than 2 LSB off")
        elif args.bench == "wake":
            if len(frames) < 2:
                raise BenchDataError("the wake bench needs a first and a settled conversion")
            first, settled = int(frames[0]["code"]), int(frames[-1]["code"])
            print(f"code_error_lsb = {max(abs(first - settled), errors[0])}")
            time, vcm = read_trace(os.path.join(args.dir, "vcm.txt"))
            if "pd_fall_us" not in header:
                raise BenchDataError("no PD fall time")
            start = header["pd_fall_us"] * 1e-6
            print(f"vcm_settle_us = {settle_time(time, vcm, start, 1e-3) * 1e6:.3f}")
    except BenchDataError as error:
        print(f"codecheck: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
