import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
IDEAL = ROOT / "model" / "ideal.params"
RTL = [ROOT / "rtl" / name for name in ("clock_gate.sv", "frame_flop.sv", "rlsb_encode.sv", "rlsb_decode.sv", "sar_logic.sv")]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import adc_metrics  # noqa: E402
import run_model  # noqa: E402

UNIT = 25e-15
VREF = 1.2


def compile_bench(out, top):
    binary = out / top.stem
    result = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, RTL),
                             str(ROOT / "model" / "neve_sar_model.sv"), str(top)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return binary


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("model"), ROOT / "model" / "tb_model.sv")


def vvp(binary, *plusargs):
    return subprocess.run(["vvp", "-n", str(binary), *plusargs], capture_output=True, text=True, timeout=120)


def edited(tmp_path, changes, drop=(), extra=()):
    """ideal.params with some values changed, some names dropped and some lines added."""
    lines = []
    for line in IDEAL.read_text().splitlines():
        words = line.split()
        if words and words[0] in drop:
            continue
        if words and words[0] in changes:
            line = f"{words[0]} {changes[words[0]]}"
        lines.append(line)
    path = tmp_path / "edited.params"
    path.write_text("\n".join(lines + list(extra)) + "\n")
    return path


def test_ideal_params_come_from_their_generator(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "model" / "ideal_params.py"), str(tmp_path / "ideal.params")], check=True)
    assert (tmp_path / "ideal.params").read_text() == IDEAL.read_text()


def test_sign_conventions_and_single_moves(tmp_path):
    binary = compile_bench(tmp_path, ROOT / "tests" / "model" / "tb_model_sides.sv")
    result = vvp(binary, f"+params={IDEAL}")
    assert "1 passed, 0 failed" in result.stdout, result.stdout


def step_run(bench, tmp_path, params):
    sequence, stop = run_model.step_sequence(VREF)
    inputs = tmp_path / "steps.txt"
    run_model.write_inputs(inputs, sequence)
    (header, frames), _ = run_model.simulate(bench, params, tmp_path / "frames.txt", f"+inputs={inputs}",
                                             f"+stop={stop:.9e}")
    run_model.check_levels(frames, sequence, "steps")
    return header, frames


STEP_CODES = [508, 511, 514, 511, 508, 511, 514, 511, 508] * 2


def test_ideal_step_sequence(bench, tmp_path):
    header, frames = step_run(bench, tmp_path, IDEAL)
    assert [frame["code"] for frame in frames] == STEP_CODES
    assert [frame["mode"] for frame in frames] == ["rlsb"] * 9 + ["msb"] * 9
    assert all(frame["cycles"] == 10 for frame in frames[9:])
    # 514 to 511: from S0 the LSB goes off and on again, one unit pulsed on a 512-unit plate
    for index in (3, 7):
        assert frames[index]["cycles"] == 2
        assert frames[index]["charge_pc"] * 1e-12 == pytest.approx(UNIT * VREF * (1 - 1 / 512), rel=1e-9)


def test_step_frame_with_parasitics_static_currents_and_overhead(bench, tmp_path):
    cpar = 20e-15
    params = edited(tmp_path, {"cpar_p": cpar, "cpar_n": cpar, "cb_n_17": 2e-15, "q_rise_n_17": 1e-15,
                               "q_fall_n_17": 0.5e-15, "pedestal_p": -1.4e-3, "pedestal_n": -1.4e-3,
                               "i_vref_static": 1e-9, "i_avdd_static": 100e-9, "q_avdd_decision": 10e-15,
                               "q_avdd_sample": 50e-15})
    header, frames = step_run(bench, tmp_path, params)
    assert [frame["code"] for frame in frames] == STEP_CODES
    # the pedestal steps at the opening and closing edges cancel in the frame
    pulse = UNIT * VREF * (1 - UNIT / (512 * UNIT + cpar)) + 2e-15 * VREF + 1.5e-15
    for index in (3, 7):
        assert frames[index]["charge_pc"] * 1e-12 == pytest.approx(pulse + 1e-9 * 16e-6, rel=1e-9)
        assert frames[index]["avdd_charge_pc"] * 1e-12 == pytest.approx(100e-9 * 16e-6 + 2 * 10e-15 + 50e-15,
                                                                         rel=1e-9)


def test_bottom_plate_coupling_draws_from_vref(bench, tmp_path):
    # the LSB plate (up array) coupled to b9a, at VREF in S0, and to b9b, at 0 V in S0:
    # the b9a plate refills its coupling when the LSB falls, the LSB fills the b9b one when it rises
    params = edited(tmp_path, {"cbb_n_0_17": 3e-15, "cbb_n_1_17": 5e-15})
    header, frames = step_run(bench, tmp_path, params)
    assert [frame["code"] for frame in frames] == STEP_CODES
    for index in (3, 7):
        assert frames[index]["charge_pc"] * 1e-12 == pytest.approx(UNIT * VREF * (1 - 1 / 512) + 8e-15 * VREF,
                                                                   rel=1e-9)


def test_short_coherent_tone(bench, tmp_path):
    result = vvp(bench, f"+params={IDEAL}", f"+frames={tmp_path / 'tone.txt'}", "+sine_cycles=31", "+samples=256",
                 f"+amplitude={VREF * (1 - 0.5 / 512)}")
    assert result.returncode == 0, result.stdout
    _, frames = adc_metrics.read_frames(tmp_path / "tone.txt")
    figures = adc_metrics.spectrum([frame["code"] for frame in frames], 31)
    assert figures["sndr_db"] == pytest.approx(61.96, abs=1.0)


def test_ramp_follows_the_ideal_quantizer(bench, tmp_path):
    lsb = 2 * VREF / 1024
    result = vvp(bench, f"+params={IDEAL}", f"+frames={tmp_path / 'ramp.txt'}", "+samples=80",
                 f"+ramp_from={-9.875 * lsb}", f"+ramp_to={10.125 * lsb}", "+msb_first=1")
    assert result.returncode == 0, result.stdout
    _, frames = adc_metrics.read_frames(tmp_path / "ramp.txt")
    assert [frame["code"] for frame in frames] == [502 + index // 4 for index in range(80)]
    assert all(frame["mode"] == "msb" for frame in frames)


def test_lines_file(bench, tmp_path):
    lines = tmp_path / "lines.txt"
    result = vvp(bench, f"+params={IDEAL}", f"+lines={lines}", "+sine_cycles=3", "+samples=4", "+amplitude=0.1")
    assert result.returncode == 0, result.stdout
    names = [f"dac{index}" for index in range(20)] + ["sample", "comp_en", "vcm_fast"]
    records = [line.split() for line in lines.read_text().splitlines()]
    assert [record[1] for record in records[:23]] == names
    assert all(record[0] == "initial" for record in records[:23])
    # S0 after reset: split halves a at 1, b at 0, b1 a half, LSB 1, DIR 0
    assert [int(record[2]) for record in records[:20]] == [1, 0] * 8 + [1, 0, 1, 0]
    changes = records[23:]
    assert changes and all(record[0] == "change" and record[2] in names and record[3] in "01" for record in changes)
    times = [float(record[1]) for record in changes]
    assert times == sorted(times)
    assert sum(record[2] == "sample" for record in changes) >= 8


@pytest.mark.parametrize("change, message", [
    ({"drop": ["cb_p_3"]}, "parameter 'cb_p_3' missing"),
    ({"extra": ["c_p_18 25e-15"]}, "unknown parameter 'c_p_18'"),
    ({"extra": ["vref 1.2"]}, "'vref' given twice"),
    ({"extra": ["noise 1e-4 V"]}, "expected 'name value'"),
    ({"extra": ["offset one"]}, "expected 'name value'"),
    ({"changes": {"c_n_4": "-8e-13"}}, "needs c > 0"),
    ({"changes": {"cbb_p_2_9": "-1e-15"}}, "cbb_p_2_9 is negative"),
    ({"drop": ["cbb_n_16_17"]}, "parameter 'cbb_n_16_17' missing"),
])
def test_bad_parameter_files_are_fatal(bench, tmp_path, change, message):
    params = edited(tmp_path, change.get("changes", {}), change.get("drop", ()), change.get("extra", ()))
    result = vvp(bench, f"+params={params}", "+sine_cycles=3", "+samples=4", "+amplitude=0.1")
    assert result.returncode != 0 and "FATAL" in result.stdout and message in result.stdout


def test_missing_parameter_file_is_fatal(bench, tmp_path):
    for plusargs in ([f"+params={tmp_path / 'absent.params'}"], []):
        result = vvp(bench, *plusargs, "+sine_cycles=3", "+samples=4", "+amplitude=0.1")
        assert result.returncode != 0 and "FATAL" in result.stdout


def test_comments_and_blank_lines_are_read(bench, tmp_path):
    params = edited(tmp_path, {}, extra=["", "   # a comment line", ""])
    text = params.read_text().replace("offset 0", "offset 0   # volts")
    params.write_text(text)
    result = vvp(bench, f"+params={params}", "+sine_cycles=3", "+samples=4", "+amplitude=0.1")
    assert result.returncode == 0, result.stdout


@pytest.mark.parametrize("text, message", [
    ("0 0.0 0\n1e-6 0.001\n", "expected 'time_s vdiff_V msb_first'"),
    ("0 0.0 2\n", "expected 'time_s vdiff_V msb_first'"),
    ("1e-6 0.0 0\n", "times must start at 0 and increase"),
    ("0 0.0 0\n0 0.1 0\n", "times must start at 0 and increase"),
])
def test_bad_input_files_are_fatal(bench, tmp_path, text, message):
    inputs = tmp_path / "inputs.txt"
    inputs.write_text(text)
    result = vvp(bench, f"+params={IDEAL}", f"+inputs={inputs}", "+stop=20e-6")
    assert result.returncode != 0 and message in result.stdout


def test_driver_fails_on_a_bad_parameter_file(tmp_path):
    params = edited(tmp_path, {}, drop=["noise"])
    result = subprocess.run([sys.executable, str(ROOT / "model" / "run_model.py"), "--params", str(params),
                             "--out", str(tmp_path / "out"), "step"], capture_output=True, text=True, timeout=300)
    assert result.returncode == 1 and "parameter 'noise' missing" in result.stderr
    assert "model." not in result.stdout


def test_step_deck_is_read_as_the_transistor_bench_drives_it():
    sequence, stop = run_model.step_sequence(VREF)
    lsb = 2 * VREF / 1024
    assert stop == pytest.approx(299.2e-6)
    assert sequence[0] == (0.0, pytest.approx(-3.5 * lsb), 0)
    assert sequence[1] == (pytest.approx(26.91e-6), pytest.approx(-0.5 * lsb), 0)
    assert [mode for _, _, mode in sequence].index(1) > 0
    assert next(when for when, _, mode in sequence if mode) == pytest.approx(154.71e-6)
    shifted, _ = run_model.step_sequence(VREF, 16)
    assert shifted[2][1] == pytest.approx((2.5 + 16) * lsb)
