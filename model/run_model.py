"""Runs the real-number model in Icarus: step sequence, coherent tone, charge against operating code."""
import argparse
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import adc_metrics  # noqa: E402
import codecheck  # noqa: E402

SOURCES = ["rtl/clock_gate.sv", "rtl/frame_flop.sv", "rtl/rlsb_encode.sv", "rtl/rlsb_decode.sv", "rtl/sar_logic.sv",
           "model/neve_sar_model.sv", "model/tb_model.sv"]
STEP_DECK = ROOT / "benches" / "step.sp"
CODES = 1024
FRAME_S = 16e-6
WINDOW_AFTER_S = 14.25e-6      # a frame's charge window ends this long after its sampling edge
OFFSETS = [-256, -64, -16, 0, 16, 64, 256]
TONE_CYCLES = {4096: 67, 16384: 263}
RUNS = ["step", "tone", "sweep", "lines", "linearity", "spectrum"]
seed = 1                       # of the model's noise generator, the same in every run of one call


class ModelRunError(Exception):
    pass


def read_parameters(path):
    """The few values the driver needs; the model itself checks the whole file."""
    values = {}
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelRunError(f"cannot read parameter file {path}: {error}") from None
    for line in text.splitlines():
        words = line.split("#", 1)[0].split()
        if len(words) == 2 and words[0] in ("vref", "avdd"):
            values[words[0]] = float(words[1])
    for name in ("vref", "avdd"):
        if name not in values:
            raise ModelRunError(f"{path}: no '{name}' line")
    return values


# step sequence of the transistor bench

SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)", text.lower())
    if not match:
        raise ModelRunError(f"{STEP_DECK.name}: cannot read the number '{text}'")
    return float(match.group(1)) * SPICE_SCALE[match.group(2)]


def pwl_points(deck, source):
    """(time, text of value) pairs of one PWL source, continuation lines joined."""
    statement = None
    for line in deck.splitlines():
        if statement is not None:
            if line.startswith("+"):
                statement += " " + line[1:]
                continue
            break
        if line.split()[:1] == [source]:
            statement = line
    if statement is None:
        raise ModelRunError(f"{STEP_DECK.name}: no source '{source}'")
    match = re.search(r"pwl\((.*)\)", statement)
    if not match:
        raise ModelRunError(f"{STEP_DECK.name}: '{source}' is not a PWL source")
    words = match.group(1).split()
    if len(words) % 2 != 0 or not words:
        raise ModelRunError(f"{STEP_DECK.name}: '{source}' has an odd PWL list")
    return [(spice_number(words[index]), words[index + 1]) for index in range(0, len(words), 2)]


def steps_of(points, value_of):
    """Piecewise-constant levels of a PWL list: each change takes effect where its ramp ends."""
    steps = [(0.0, value_of(points[0][1]))]
    for (_, before), (end, after) in zip(points, points[1:]):
        if value_of(after) != value_of(before):
            steps.append((end, value_of(after)))
    return steps


def step_sequence(vref, offset_lsb=0.0):
    """Input steps of the step deck, (time_s, vdiff_V, msb_first), shifted by offset_lsb."""
    deck = STEP_DECK.read_text()
    lsb = 2 * vref / CODES

    def level(text):
        match = re.fullmatch(r"\{([-+]?[0-9.]+)\*lsb\}", text)
        if not match:
            raise ModelRunError(f"{STEP_DECK.name}: input level '{text}' is not '{{k*lsb}}'")
        return float(match.group(1))

    def mode(text):
        if text not in ("0", "{vdd}"):
            raise ModelRunError(f"{STEP_DECK.name}: MSB_FIRST level '{text}' is not 0 or {{vdd}}")
        return int(text != "0")

    inputs = steps_of(pwl_points(deck, "vdiff"), level)
    modes = steps_of(pwl_points(deck, "vmsb"), mode)
    stop = re.search(r"^tran\s+\S+\s+(\S+)", deck, re.MULTILINE)
    if not stop:
        raise ModelRunError(f"{STEP_DECK.name}: no tran line")
    times = sorted({when for when, _ in inputs} | {when for when, _ in modes})

    def at(steps, when):
        return [value for start, value in steps if start <= when][-1]

    sequence = [(when, (at(inputs, when) + offset_lsb) * lsb, at(modes, when)) for when in times]
    return sequence, spice_number(stop.group(1))


def write_inputs(path, sequence):
    with open(path, "w") as file:
        for when, vdiff, mode in sequence:
            file.write(f"{when:.9e} {vdiff:.12e} {mode}\n")


# Icarus

def build(out):
    binary = out / "tb_model"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(ROOT / name) for name in SOURCES],
                            capture_output=True, text=True)
    # Icarus prints a "sorry" note for every constant part-select in the logic's always_comb blocks
    messages = [line for line in (result.stdout + result.stderr).splitlines() if "sorry: constant selects" not in line]
    if result.returncode != 0 or not binary.is_file():
        raise ModelRunError("iverilog failed:\n" + "\n".join(messages))
    return binary


def simulate(binary, params, frames, *plusargs, timeout=1800):
    command = ["vvp", "-n", str(binary), f"+params={params}", f"+frames={frames}", f"+seed={seed}", *plusargs]
    started = time.monotonic()
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise ModelRunError(f"{' '.join(command)}: no end after {timeout} s") from None
    output = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in output or "tb_model:" not in output:
        raise ModelRunError(f"{' '.join(command)} failed:\n{output}")
    return adc_metrics.read_frames(frames), time.monotonic() - started


def check_levels(frames, sequence, label):
    """Every frame sampled the level that the sequence holds at its sampling instant."""
    for frame in frames:
        when = frame["sampled_us"] * 1e-6
        expected = [vdiff for start, vdiff, _ in sequence if start <= when][-1]
        if abs(frame["vin"] - expected) > 1e-9:
            raise ModelRunError(f"{label}: frame {frame['index']} sampled {frame['vin']} V, "
                                f"the sequence holds {expected} V there")


def step_charges(frames, label):
    """Mean VREF charge per conversion in each mode, the first frame of each mode left out."""
    kept = codecheck.without_warm_up(frames)
    charges = {}
    for mode in ("rlsb", "msb"):
        values = [frame["charge_pc"] for frame in kept if frame["mode"] == mode]
        if len(values) != 8:
            raise ModelRunError(f"{label}: {len(values)} {mode} conversions after the warm-up, 8 expected")
        charges[mode] = sum(values) / len(values)
    return charges


def offset_name(offset):
    return "0" if offset == 0 else f"{'p' if offset > 0 else 'm'}{abs(offset)}"


def run_steps(binary, params, out, vref, offset):
    sequence, stop = step_sequence(vref, offset)
    inputs = out / f"steps_{offset_name(offset)}.txt"
    write_inputs(inputs, sequence)
    (header, frames), seconds = simulate(binary, params, out / f"frames_steps_{offset_name(offset)}.txt",
                                         f"+inputs={inputs}", f"+stop={stop:.9e}")
    check_levels(frames, sequence, f"steps {offset:+d} LSB")
    return frames, seconds


def tone(binary, params, out, vref, samples, label):
    if samples not in TONE_CYCLES:
        raise ModelRunError(f"no tone plan for {samples} samples (have {sorted(TONE_CYCLES)})")
    cycles = TONE_CYCLES[samples]
    # half an LSB below full scale, so the ideal converter clips no code
    amplitude = vref * (1 - 0.5 / 512)
    (header, frames), seconds = simulate(binary, params, out / f"frames_{label}.txt",
                                         f"+sine_cycles={cycles}", f"+samples={samples}",
                                         f"+amplitude={amplitude:.12e}", "+msb_first=0")
    codes = [frame["code"] for frame in frames]
    if len(codes) != samples:
        raise ModelRunError(f"{label}: {len(codes)} codes, {samples} expected")
    return adc_metrics.spectrum(codes, cycles), seconds, cycles


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True, help="parameter file of the model")
    parser.add_argument("--out", required=True, help="folder for the runs' files")
    parser.add_argument("runs", nargs="*", help=f"any of {' '.join(RUNS)}; default: step tone sweep")
    parser.add_argument("--samples", type=int, default=16384, help="spectrum length")
    parser.add_argument("--hits", type=int, default=16, help="ramp samples per LSB for linearity")
    parser.add_argument("--lines-offset", type=int, default=0, help="operating code of the lines run, LSB from mid-scale")
    parser.add_argument("--seed", type=int, default=1, help="noise seed, 1 to 2**32 - 1")
    args = parser.parse_args(argv)
    if not 0 < args.seed < 2 ** 32:
        parser.error("--seed must be 1 to 2**32 - 1")
    global seed
    seed = args.seed
    runs = args.runs or ["step", "tone", "sweep"]
    for run in runs:
        if run not in RUNS:
            parser.error(f"unknown run '{run}', choose from {' '.join(RUNS)}")

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    params = Path(args.params).resolve()
    try:
        vref = read_parameters(params)["vref"]
        binary = build(out)

        if "step" in runs or "sweep" in runs:
            frames, seconds = run_steps(binary, params, out, vref, 0)
            ideal_errors = [abs(int(frame["code"]) - codecheck.ideal_code(frame["vin"], vref)) for frame in frames]
            charges = step_charges(frames, "steps")
            print(f"model.step_max_error_lsb = {max(ideal_errors)}")
            print(f"model.step_charge_pc_rlsb = {charges['rlsb']:.5f}")
            print(f"model.step_charge_pc_msb = {charges['msb']:.5f}")
            print(f"model.step_charge_ratio = {charges['rlsb'] / charges['msb']:.5f}")
            print(f"step sequence: {len(frames)} frames, {seconds:.1f} s")

        if "tone" in runs:
            figures, seconds, cycles = tone(binary, params, out, vref, 4096, "tone")
            print(f"model.sndr_db = {figures['sndr_db']:.3f}")
            print(f"model.enob = {figures['enob']:.3f}")
            print(f"tone: {cycles} cycles in 4096 samples ({cycles / 4096 / FRAME_S:.1f} Hz), {seconds:.1f} s")

        if "sweep" in runs:
            started = time.monotonic()
            for offset in OFFSETS:
                frames, _ = run_steps(binary, params, out, vref, offset)
                charges = step_charges(frames, f"steps {offset:+d} LSB")
                for mode in ("rlsb", "msb"):
                    print(f"model.charge_pc_{mode}_{offset_name(offset)} = {charges[mode]:.5f}")
            print(f"sweep: {len(OFFSETS)} operating codes, {time.monotonic() - started:.1f} s")

        if "lines" in runs:
            # RLSB-first part of the step sequence, to the end of the window of its last frame
            sequence, stop = step_sequence(vref, args.lines_offset)
            edge = next((when for when, _, mode in sequence if mode), stop)
            frames, _ = run_steps(binary, params, out, vref, args.lines_offset)
            rlsb = [frame for frame in frames if frame["sampled_us"] * 1e-6 < edge]
            end = rlsb[-1]["sampled_us"] * 1e-6 + WINDOW_AFTER_S + 1e-9
            inputs = out / "steps_rlsb.txt"
            write_inputs(inputs, [step for step in sequence if step[0] < edge])
            lines = out / "step_lines.txt"
            (header, replayed), seconds = simulate(binary, params, out / "frames_steps_rlsb.txt", f"+inputs={inputs}",
                                                   f"+stop={end:.9e}", f"+lines={lines}")
            if [frame["code"] for frame in replayed] != [frame["code"] for frame in rlsb]:
                raise ModelRunError("the lines run does not give the codes of the step sequence")
            print(f"lines: {lines}, {len(replayed)} frames to {end * 1e6:.3f} us, {seconds:.1f} s")

        if "spectrum" in runs:
            figures, seconds, cycles = tone(binary, params, out, vref, args.samples, "spectrum")
            print(f"model.spectrum_sndr_db = {figures['sndr_db']:.3f}")
            print(f"model.spectrum_enob = {figures['enob']:.3f}")
            print(f"model.spectrum_sfdr_db = {figures['sfdr_db']:.3f}")
            print(f"spectrum: {cycles} cycles in {args.samples} samples "
                  f"({cycles / args.samples / FRAME_S:.1f} Hz), {seconds:.1f} s")

        if "linearity" in runs:
            lsb = 2 * vref / CODES
            span = CODES + 4
            samples = span * args.hits
            # half a step off the code edges, two codes of overrange at each end
            ramp_from = (-span / 2 + 0.5 / args.hits) * lsb
            ramp_to = ramp_from + span * lsb
            for mode in ("rlsb", "msb"):
                (header, frames), seconds = simulate(
                    binary, params, out / f"frames_ramp_{mode}.txt", f"+ramp_from={ramp_from:.12e}",
                    f"+ramp_to={ramp_to:.12e}", f"+samples={samples}", f"+msb_first={int(mode == 'msb')}")
                result = adc_metrics.linearity([frame["code"] for frame in frames])
                adc_metrics.write_linearity(out / f"linearity_{mode}.csv", result)
                print(f"model.dnl_max_lsb_{mode} = {result['dnl_max']:.4f}")
                print(f"model.dnl_worst_code_{mode} = {result['dnl_worst_code']}")
                print(f"model.inl_max_lsb_{mode} = {result['inl_max']:.4f}")
                print(f"model.inl_worst_code_{mode} = {result['inl_worst_code']}")
                print(f"model.missing_codes_{mode} = {result['missing_codes']}")
                print(f"linearity {mode}: {samples} ramp samples, {args.hits} a code, {seconds:.1f} s")
    except (ModelRunError, adc_metrics.MetricsError, codecheck.BenchDataError) as error:
        print(f"run_model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
