"""Supply current of the routed sar_logic on transistors: spice_power.py WORK RUN [RUN ...]

The routed netlist of a flow work folder goes through flow/routed_spice.py, and ngspice runs it on
the kit's models in batch, one thread a run. Runs:
  pd_hot, pd_tt  PD high from the start, CLK at 2 MHz from a host source; the DVDD current over
                 eight cycles once the logic has parked, and the same with CLK stopped (leakage)
  step           the RLSB-first +/-3 LSB step sequence at tt, with the comparator decisions of
                 the real-number model's own run (flow/tb_decisions.sv) as a PWL; DVDD power over
                 the nine frames and the codes read at each VALID. The routed netlist replays the
                 same decisions in Icarus first (flow/tb_replay.sv) and must give the model's codes
Figures are printed as 'NAME = number'. Anything that can't be run or read stops it with a message.
"""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import routed_spice  # noqa: E402

RESULTS = Path("results/sky130hd/sar_logic/base")
CORNERS = {"hot": ("ff", 1.98, 70), "tt": ("tt", 1.8, 25)}
RUNS = ("pd_hot", "pd_tt", "step")
PERIOD_NS = 500.0
RELEASE_NS = 600.0              # RST_N rises 100 ns after the second rising edge
# eight cycles each: CLK running from three cycles after the reset, then CLK stopped low
PD_WINDOWS_NS = ((2100.0, 6100.0), (6600.0, 10600.0))
TRAN_STEP_NS = 10.0
DECISION_DELAY_NS = 50.0        # comparator at tt, as flow/tb_activity.sv
# Outputs loaded as flow/constraint.sdc says
LOADS = {"dac": 15e-15, "comp_en": 15e-15, "vcm_fast": 15e-15, "sample": 15e-15,
         "code": 20e-15, "valid": 20e-15, "cycles": 20e-15}
INPUTS = ("clk", "rst_n", "start", "pd", "msb_first", "decision")
# against a hung run only; the step sequence takes hours
TIMEOUT_S = {"pd_hot": 1800, "pd_tt": 1800, "step": 6 * 3600}
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|is not a valid .* line|^Undefined parameter|"
                   r"Unable to open|^Too (few|many) parameters for subcircuit|failed!")
FIGURE = re.compile(r"^figure (\w+) = (\S+)$", re.MULTILINE)


class PowerError(Exception):
    pass


# netlist

def subcircuit(work, out):
    """The routed logic as out/sar_logic.spice; its port names in order."""
    results = Path(work) / RESULTS
    try:
        text, summary = routed_spice.convert(results / "6_final.v", results / "6_final.spef",
                                             routed_spice.kit_cells(), results / "6_final.def")
    except routed_spice.ConvertError as error:
        raise PowerError(f"routed_spice: {error}") from None
    # written whole and then renamed, for runs that share the folder
    path, draft = out / "sar_logic.spice", out / f"sar_logic.spice.{os.getpid()}"
    draft.write_text(text)
    draft.replace(path)
    print(f"spice_power: {routed_spice.describe(summary)}")
    ports = [port.lower() for port in summary["ports"]]
    for name in ("dvdd",) + INPUTS:
        if name not in ports:
            raise PowerError(f"{path}: no port {name}")
    return path, ports


def load_of(port):
    for prefix, capacitance in LOADS.items():
        if re.fullmatch(rf"{prefix}(_\d+)?", port):
            return capacitance
    return None


def logic(ports):
    """The logic on the bench's inputs, its DVDD source vdd_run, and the loads on its outputs."""
    outputs = [port for port in ports if port not in INPUTS and port != "dvdd"]
    nodes = {port: f"run_{port}" for port in outputs}
    nodes.update({port: port for port in INPUTS}, dvdd="dvdd_run")
    lines = [f"xrun {' '.join(nodes[port] for port in ports)} sar_logic", "vdd_run dvdd_run 0 {vdd}"]
    for port in outputs:
        if load_of(port) is None:
            raise PowerError(f"no load for output {port}")
        lines.append(f"crun_{port} {nodes[port]} 0 {load_of(port):.3e}")
    return lines, [nodes[port] for port in outputs]


def header(title, corner, netlist, clock=True):
    """Models, corner and the host's sources.

    KLU, because Sparse takes a minute to factor the logic's forty thousand equations. At the
    default reltol of 1e-3 the transient stepped 0.3 ns across clock edges: the falling-edge
    register of SAMPLE took its data on the rising edge, and the power-down current moved by 6%.
    With reltol 1e-4, as in the sign-off benches, Gear and the trapezoidal rule agree within 1%,
    and Gear runs several times faster here. Bypass skips the devices whose voltages have not
    moved, a quarter of the transient.
    """
    models, vdd, temperature = CORNERS[corner]
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/ngspice/sky130.lib.spice"
    lines = [f"* sar_logic {title}, {models} at {vdd} V and {temperature} C",
             f".lib {library} {models}", f".include {netlist}", f".temp {temperature}",
             ".options klu bypass=1 method=gear reltol=1e-4",
             f".param vdd={vdd}", f"vreset rst_n 0 pwl(0 0 {RELEASE_NS - 0.5:g}n 0 {RELEASE_NS + 0.5:g}n {{vdd}})",
             "vstart start 0 {vdd}", "vmode msb_first 0 0"]
    if clock:
        lines.append(f"vclk clk 0 pulse(0 {{vdd}} 0 1n 1n {PERIOD_NS / 2 - 1:g}n {PERIOD_NS:g}n)")
    return lines


def echo(name):
    return f'echo "figure {name} = $&{name}"'


# decks

def pd_deck(corner, netlist, ports):
    """The logic parked by PD: eight cycles with CLK running, then eight with CLK stopped low."""
    running, stopped = PD_WINDOWS_NS
    edges = []
    for cycle in range(int(running[1] // PERIOD_NS) + 1):
        begin = cycle * PERIOD_NS
        edges += [f"{begin:g}n 0", f"{begin + 1:g}n {{vdd}}", f"{begin + PERIOD_NS / 2:g}n {{vdd}}",
                  f"{begin + PERIOD_NS / 2 + 1:g}n 0"]
    rows = [" ".join(edges[index:index + 8]) for index in range(0, len(edges), 8)]
    instance, outputs = logic(ports)
    lines = header("in power-down", corner, netlist, clock=False)
    lines += ["vpd pd 0 {vdd}", "vdecision decision 0 0", "vclk clk 0 pwl(" + rows[0]]
    lines += [f"+ {row}" for row in rows[1:]]
    lines[-1] += ")"
    lines += instance + [".control", "save i(vdd_run) " + " ".join(outputs), f"tran {TRAN_STEP_NS:g}n {stopped[1]:g}n"]
    for name, (start, end) in (("running", running), ("stopped", stopped)):
        lines += [f"meas tran current_{name} avg i(vdd_run) from={start:g}n to={end:g}n", echo(f"current_{name}")]
        for node in outputs:
            for kind in ("min", "max"):
                lines += [f"meas tran {kind}_{name}_{node} {kind} v({node}) from={start:g}n to={end:g}n",
                          echo(f"{kind}_{name}_{node}")]
    return "\n".join(lines + ["quit", ".endc", ".end", ""]), outputs


def decisions(out, params):
    """Decision changes, VALIDs with their codes and the power window of the model's run."""
    sources = subprocess.run(["make", "--no-print-directory", "-s", "rtl-list"], cwd=ROOT,
                             capture_output=True, text=True)
    if sources.returncode != 0 or not sources.stdout.split():
        raise PowerError(f"make rtl-list failed: {sources.stdout}{sources.stderr}")
    files = [str(ROOT / name) for name in sources.stdout.split()]
    files += [str(ROOT / "model/neve_sar_model.sv"), str(ROOT / "flow/tb_decisions.sv")]
    binary, table = out / "tb_decisions", out / "decisions.txt"
    table.unlink(missing_ok=True)
    built = run_tool(["iverilog", "-g2012", "-o", str(binary)] + files, out, "iverilog", 300)
    if built.returncode != 0 or not binary.is_file():
        raise PowerError(f"iverilog failed:\n{built.stdout}{built.stderr}")
    simulated = run_tool(["vvp", "-n", str(binary), f"+params={Path(params).resolve()}",
                          f"+release_ns={RELEASE_NS:g}", f"+out={table}"], out, "vvp", 600)
    text = simulated.stdout + simulated.stderr
    if simulated.returncode != 0 or "FATAL" in text or "tb_decisions:" not in text:
        raise PowerError(f"the model's run failed:\n{text}")
    changes, valids, window = [], [], None
    for number, line in enumerate(table.read_text().splitlines(), 1):
        words = line.split()
        try:
            if words[0] == "decision" and len(words) == 3 and words[2] in ("0", "1"):
                changes.append((float(words[1]), int(words[2])))
            elif words[0] == "valid" and len(words) == 3:
                valids.append((float(words[1]), int(words[2])))
            elif words[0] == "window" and len(words) == 3 and window is None:
                window = (float(words[1]), float(words[2]))
            else:
                raise ValueError
        except (ValueError, IndexError):
            raise PowerError(f"{table}:{number}: unreadable line '{line}'") from None
    if not changes or changes[0] != (0.0, 0) or len(valids) != 9 or window is None:
        raise PowerError(f"{table}: expected the initial decision, nine VALIDs and the window")
    return changes, valids, window


def replay(work, out, changes, valids, window):
    """The routed netlist in Icarus with the decisions of the PWL must give the model's VALIDs and codes."""
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    table, binary = out / "replay_decisions.txt", out / "tb_replay"
    table.write_text("".join(f"{when + DECISION_DELAY_NS:.3f} {value}\n" for when, value in changes[1:]))
    sources = [kit / "primitives.v", kit / "sky130_fd_sc_hd.v", (Path(work) / RESULTS / "6_final.v").resolve(),
               ROOT / "flow/tb_replay.sv"]
    built = run_tool(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", str(binary)]
                     + [str(source) for source in sources], out, "iverilog", 600)
    if built.returncode != 0 or not binary.is_file():
        raise PowerError(f"iverilog failed on the routed netlist:\n{built.stdout[-2000:]}{built.stderr[-2000:]}")
    simulated = run_tool(["vvp", "-n", str(binary), f"+release_ns={RELEASE_NS:g}", f"+stop_ns={window[1] + 10:.3f}",
                          f"+decisions={table}"], out, "vvp", 600)
    text = simulated.stdout + simulated.stderr
    (out / "replay.log").write_text(text)
    if simulated.returncode != 0 or "FATAL" in text or "tb_replay: stopped" not in text:
        raise PowerError(f"the replay of the routed netlist failed, see {out / 'replay.log'}")
    found = [(float(words[1]), int(words[2]), int(words[3])) for words in map(str.split, text.splitlines())
             if len(words) == 4 and words[0] == "valid"]
    # unit delays: a VALID edge a few ns after the model's
    same = len(found) == len(valids) and all(abs(rose - when) < 10 and high == 1 and code == expected
                                             for (rose, high, code), (when, expected) in zip(found, valids))
    if not same:
        raise PowerError(f"the routed netlist in Icarus does not give the model's VALIDs and codes with its "
                         f"decisions (a flow run older than the RTL?): {[(rose, code) for rose, _, code in found]} "
                         f"against {valids}; see {out / 'replay.log'}")
    print(f"spice_power: the routed netlist in Icarus gives the model's {len(valids)} codes with its decisions")


def step_deck(netlist, ports, changes, valids, window):
    """The logic on its own with the model's decisions, 50 ns after each comparator firing."""
    levels = ("0", "{vdd}")
    points = ["0 0"]
    for when, value in changes[1:]:
        middle = when + DECISION_DELAY_NS
        points += [f"{middle - 0.5:.3f}n {levels[1 - value]}", f"{middle + 0.5:.3f}n {levels[value]}"]
    rows = [" ".join(points[index:index + 6]) for index in range(0, len(points), 6)]
    instance, outputs = logic(ports)
    codes = [f"run_code_{bit}" for bit in range(9, -1, -1)]
    if not set(codes + ["run_valid"]) <= set(outputs):
        raise PowerError("the subcircuit has no code[9:0] or valid")
    # whole frames, moved 100 ns early so that no clock edge sits on an end of the window
    start, end = window[0] - 100.0, window[1] - 100.0
    lines = header("on the RLSB-first step sequence", "tt", netlist) + [
        "vpd pd 0 0", "vdecision decision 0 pwl(" + rows[0]] + [f"+ {row}" for row in rows[1:]]
    lines[-1] += ")"
    lines += instance + [".control", "save i(vdd_run) run_valid " + " ".join(codes),
                         f"tran {TRAN_STEP_NS:g}n {window[1] + 10:.3f}n",
                         f"meas tran current avg i(vdd_run) from={start:.3f}n to={end:.3f}n", echo("current"),
                         f"meas tran valid_high integ v(run_valid) from={start:.3f}n to={end:.3f}n",
                         echo("valid_high")]
    # pins read 200 ns after the model's VALID edge, mid-way in the VALID cycle
    for index, (when, _) in enumerate(valids):
        for node in ["run_valid"] + codes:
            name = f"{node}_{index}"
            lines += [f"meas tran {name} find v({node}) at={when + 200:.3f}n", echo(name)]
    return "\n".join(lines + ["quit", ".endc", ".end", ""]), codes


# ngspice

def run_tool(command, folder, name, timeout):
    try:
        return subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise PowerError(f"{name} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise PowerError(f"{name} did not finish within {timeout} s") from None


def ngspice(deck, folder, timeout):
    """Runs a deck in its own folder on one thread; its 'figure' lines, and the wall time."""
    folder.mkdir(parents=True, exist_ok=True)
    # the kit's own start-up settings, and one thread
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n")
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    started = time.monotonic()
    with open(folder / "ngspice.log", "w") as stream:
        try:
            result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, stdout=stream,
                                    stderr=subprocess.STDOUT, timeout=timeout)
        except FileNotFoundError:
            raise PowerError("ngspice is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise PowerError(f"ngspice in {folder} did not finish within {timeout} s") from None
    seconds = time.monotonic() - started
    log = (folder / "ngspice.log").read_text(errors="replace")
    errors = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    if result.returncode != 0 or errors:
        raise PowerError(f"ngspice failed in {folder} (exit {result.returncode}): "
                         f"{'; '.join(errors[:3]) or 'see ngspice.log'}")
    figures = {}
    for name, value in FIGURE.findall(log):
        try:
            figures[name] = float(value)
        except ValueError:
            raise PowerError(f"{folder}/ngspice.log: {name} is not a number: '{value}'") from None
        if not math.isfinite(figures[name]):
            raise PowerError(f"{folder}/ngspice.log: {name} is {value}")
    return figures, seconds


def need(figures, name, folder):
    if name not in figures:
        raise PowerError(f"{folder}/ngspice.log: no measurement {name}")
    return figures[name]


def run_pd(corner, netlist, ports, out):
    folder = out / f"pd_{corner}"
    deck, outputs = pd_deck(corner, netlist, ports)
    figures, seconds = ngspice(deck, folder, TIMEOUT_S[f"pd_{corner}"])
    vdd = CORNERS[corner][1]
    # parked: every output at a rail and still in both windows
    for name in ("running", "stopped"):
        for node in outputs:
            low, high = need(figures, f"min_{name}_{node}", folder), need(figures, f"max_{name}_{node}", folder)
            if high - low > 0.1 * vdd or 0.1 * vdd < low < 0.9 * vdd:
                raise PowerError(f"pd_{corner}: output {node} is not parked with CLK {name} "
                                 f"({low:.3f} to {high:.3f} V)")
    print(f"pd_current_{corner}_na = {-need(figures, 'current_running', folder) * 1e9:.4f}")
    print(f"pd_leakage_{corner}_na = {-need(figures, 'current_stopped', folder) * 1e9:.4f}")
    print(f"spice_power: pd_{corner} {seconds:.0f} s", flush=True)


def first_frames(changes, valids, window, frames):
    """The sequence cut after its first frames: the decisions, VALIDs and window of those."""
    if not 1 <= frames <= len(valids):
        raise PowerError(f"--frames must be 1 to {len(valids)}")
    length = (window[1] - window[0]) / len(valids)
    end = window[0] + frames * length
    return [change for change in changes if change[0] < end], valids[:frames], (window[0], end)


def run_step(work, netlist, ports, out, params, frames):
    folder = out / "step"
    folder.mkdir(parents=True, exist_ok=True)
    changes, valids, window = first_frames(*decisions(folder, params), frames)
    replay(work, folder, changes, valids, window)
    deck, codes = step_deck(netlist, ports, changes, valids, window)
    figures, seconds = ngspice(deck, folder, TIMEOUT_S["step"])
    vdd = CORNERS["tt"][1]
    high_time = need(figures, "valid_high", folder) / vdd / (PERIOD_NS * 1e-9)
    errors = 0
    for index, (when, expected) in enumerate(valids):
        levels = [need(figures, f"{node}_{index}", folder) for node in ["run_valid"] + codes]
        bits = [level > vdd / 2 for level in levels]
        unclear = any(0.1 * vdd < level < 0.9 * vdd for level in levels)
        value = sum(bit << (9 - position) for position, bit in enumerate(bits[1:]))
        if unclear or not bits[0] or value != expected:
            print(f"spice_power: frame {index} at {when / 1000:.3f} us gave {value}, {expected} expected"
                  f"{' (a pin between the rails)' if unclear else ''}{'' if bits[0] else ' (VALID low)'}")
            errors += 1
    # VALID high for one cycle a frame and never else
    if abs(high_time - len(valids)) > 0.1:
        raise PowerError(f"step: VALID was high for {high_time:.2f} cycles in the window, {len(valids)} expected")
    print(f"step_power_uw = {-need(figures, 'current', folder) * vdd * 1e6:.4f}")
    print(f"step_code_errors = {errors}")
    print(f"spice_power: step {seconds:.0f} s for {(window[1] + 10) / 1000:.1f} us, "
          f"window {window[0] / 1000:.3f} to {window[1] / 1000:.3f} us", flush=True)
    if errors:
        raise PowerError(f"step: {errors} codes wrong on the transistor netlist")


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("work", help="flow work folder, as given to flow/run_flow.sh")
    parser.add_argument("runs", nargs="+", choices=RUNS)
    parser.add_argument("--out", help="folder for decks and logs (default: WORK/spice)")
    parser.add_argument("--params", default=str(ROOT / "model/ideal.params"), help="parameters of the model")
    parser.add_argument("--frames", type=int, default=9, help="step run: the first FRAMES of the nine frames")
    args = parser.parse_args(arguments)
    out = Path(args.out or Path(args.work) / "spice").resolve()
    try:
        if not os.environ.get("PDK_ROOT"):
            raise PowerError("PDK_ROOT is not set")
        for tool in ("ngspice", "iverilog", "vvp") if "step" in args.runs else ("ngspice",):
            if not shutil.which(tool):
                raise PowerError(f"{tool} is not on PATH")
        out.mkdir(parents=True, exist_ok=True)
        netlist, ports = subcircuit(args.work, out)
        for run in dict.fromkeys(args.runs):
            if run == "step":
                run_step(args.work, netlist, ports, out, args.params, args.frames)
            else:
                run_pd(run[3:], netlist, ports, out)
    except (PowerError, OSError) as error:
        print(f"spice_power: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
