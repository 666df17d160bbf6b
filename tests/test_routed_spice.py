"""Tests of flow/routed_spice.py on three kit cells, and of the failures of flow/spice_power.py."""
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases", "routed_spice")
CONVERTER = os.path.join(ROOT, "flow", "routed_spice.py")
POWER = os.path.join(ROOT, "flow", "spice_power.py")
sys.path.insert(0, os.path.join(ROOT, "flow"))
import spice_power  # noqa: E402


def convert(tmp_path, netlist, spef, *options):
    output = tmp_path / "tiny.spice"
    run = subprocess.run([sys.executable, CONVERTER, os.path.join(CASES, netlist), os.path.join(CASES, spef),
                          str(output), *options], capture_output=True, text=True, timeout=60)
    return run, output


def subcircuit(text):
    """Ports, {instance: (cell, nodes)} and {node: capacitance} of the written subcircuit."""
    lines = text.splitlines()
    ports = next(line.split()[2:] for line in lines if line.startswith(".subckt"))
    instances = {words[0]: (words[-1], words[1:-1]) for words in map(str.split, lines) if words[:1]
                 and words[0].startswith("x")}
    capacitors = {words[1]: float(words[3]) for words in map(str.split, lines) if words[:1]
                  and words[0].startswith("c")}
    return ports, instances, capacitors


def test_three_cells(tmp_path):
    run, output = convert(tmp_path, "tiny.v", "tiny.spef")
    assert run.returncode == 0, run.stderr
    text = output.read_text()
    ports, instances, capacitors = subcircuit(text)
    # module order, buses from left to right, DVDD first
    assert ports == ["DVDD", "clk", "d", "bits_1", "bits_0"]
    assert instances == {
        "xfirst": ("sky130_fd_sc_hd__inv_1", ["d", "0", "0", "DVDD", "DVDD", "bits_0"]),
        "xflop_q": ("sky130_fd_sc_hd__dfrtp_1", ["clk", "bits_0", "d", "0", "0", "DVDD", "DVDD", "state_0"]),
        "xlast": ("sky130_fd_sc_hd__nand2_1", ["state_0", "bits_0", "0", "0", "DVDD", "DVDD", "bits_1"]),
    }
    nodes = {node for _, connections in instances.values() for node in connections}
    assert nodes == {"0", "DVDD", "clk", "d", "bits_0", "bits_1", "state_0"}
    # *D_NET totals in pF, coupling included
    assert capacitors == pytest.approx({"bits_0": 3.1e-15, "bits_1": 2.5e-15, "clk": 1.2e-15, "d": 2.0e-15,
                                        "state_0": 0.7e-15}, rel=1e-6)
    kit = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice",
                       "sky130_fd_sc_hd.spice")
    assert f".include {kit}" in text
    assert "3 from the netlist, 0 from the layout only; 0 tap, 0 fill, 0 decap, 0 diode" in text
    assert "5 nets, 5 with a capacitor (0.0095 pF in all)" in text


def test_layout_cells(tmp_path):
    run, output = convert(tmp_path, "tiny.v", "antenna.spef", "--def", os.path.join(CASES, "tiny.def"))
    assert run.returncode == 0, run.stderr
    ports, instances, capacitors = subcircuit(output.read_text())
    assert len(instances) == 7 and len(capacitors) == 5
    assert instances["xantenna_1"] == ("sky130_fd_sc_hd__diode_2", ["d", "0", "0", "DVDD", "DVDD"])
    assert instances["xtap_tapcell_row_0_2"] == ("sky130_fd_sc_hd__tapvpwrvgnd_1", ["0", "DVDD"])
    assert instances["xphy_edge_row_0_left_1"] == ("sky130_fd_sc_hd__decap_3", ["0", "0", "DVDD", "DVDD"])
    assert "1 tap, 1 fill, 1 decap, 1 diode" in run.stdout


@pytest.mark.parametrize("netlist, spef, options, message", [
    ("unknown_cell.v", "tiny.spef", [], "unknown_cell.v:17: sky130_fd_sc_hd__nand2_9 of last is not a kit cell"),
    ("tiny.v", "extra_net.spef", [], "extra_net.spef:96: net spare is not in"),
    ("tiny.v", "garbled.spef", [], "garbled.spef:63: unreadable line '3 *2:D'"),
    ("missing.v", "tiny.spef", [], "can't read"),
    ("tiny.v", "missing.spef", [], "can't read"),
    ("tiny.v", "tiny.spef", ["--def", os.path.join(CASES, "missing.def")], "can't read"),
    ("open_input.v", "tiny.spef", [], "input B of last is open"),
    ("tiny.v", "antenna.spef", [], "ANTENNA_1:DIODE is not on net d"),
    ("tiny.v", "tiny.spef", ["--def", os.path.join(CASES, "tiny.def")], "pin DIODE of ANTENNA_1 is on no net"),
])
def test_failures(tmp_path, netlist, spef, options, message):
    run, output = convert(tmp_path, netlist, spef, *options)
    assert run.returncode == 1
    assert message in run.stderr
    assert not output.exists()


# spice_power, with a stand-in for ngspice

@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """An ngspice that prints $FAKE_LOG, sleeps $FAKE_SLEEP seconds and exits with $FAKE_EXIT."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text('#!/bin/sh\nsleep "${FAKE_SLEEP:-0}"\nprintf "%b" "$FAKE_LOG"\nexit "${FAKE_EXIT:-0}"\n')
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")

    def run(log, exit_code=0, sleep=0, timeout=30):
        monkeypatch.setenv("FAKE_LOG", log)
        monkeypatch.setenv("FAKE_EXIT", str(exit_code))
        monkeypatch.setenv("FAKE_SLEEP", str(sleep))
        return spice_power.ngspice("* deck\n.end\n", tmp_path / "run", timeout)
    return run


def test_figures_read(fake_ngspice, tmp_path):
    figures, _ = fake_ngspice("figure current = -1.5e-09\\nfigure valid_high = 8.1e-06\\n")
    assert figures == {"current": -1.5e-09, "valid_high": 8.1e-06}
    assert "set num_threads=1" in (tmp_path / "run" / ".spiceinit").read_text()


@pytest.mark.parametrize("log, exit_code, message", [
    ("Error: unknown subckt: xrun\\n", 0, "unknown subckt"),
    (" meas tran current avg i(vdd_run) from=1u to=2u failed!\\nfigure current = \\n", 0, "failed!"),
    ("figure current = 1e-9\\n", 1, "exit 1"),
    ("figure current = nan\\n", 0, "current is nan"),
])
def test_run_failures(fake_ngspice, log, exit_code, message):
    with pytest.raises(spice_power.PowerError, match=message):
        fake_ngspice(log, exit_code)


def test_missing_measurement(fake_ngspice, tmp_path):
    figures, _ = fake_ngspice("figure other = 1\\n")
    with pytest.raises(spice_power.PowerError, match="no measurement current"):
        spice_power.need(figures, "current", tmp_path)


def test_time_out(fake_ngspice):
    with pytest.raises(spice_power.PowerError, match="did not finish within 1 s"):
        fake_ngspice("figure current = 1\\n", sleep=5, timeout=1)


def test_no_ngspice(tmp_path):
    run = subprocess.run([sys.executable, POWER, str(tmp_path), "pd_hot"], capture_output=True, text=True,
                         timeout=60, env=dict(os.environ, PATH=str(tmp_path)))
    assert run.returncode == 1
    assert "ngspice is not on PATH" in run.stderr


def test_no_routed_netlist(tmp_path, fake_ngspice):
    run = subprocess.run([sys.executable, POWER, str(tmp_path), "pd_hot"], capture_output=True, text=True,
                         timeout=60)
    assert run.returncode == 1
    assert "6_final.v" in run.stderr


def test_first_frames():
    changes = [(0.0, 0), (100.0, 1), (16100.0, 0), (40000.0, 1)]
    valids = [(1000.0, 5), (17000.0, 6), (33000.0, 7)]
    window = (0.0, 48000.0)
    cut = spice_power.first_frames(changes, valids, window, 2)
    assert cut == (changes[:3], valids[:2], (0.0, 32000.0))
    assert spice_power.first_frames(changes, valids, window, 3) == (changes, valids, window)
    for frames in (0, 4):
        with pytest.raises(spice_power.PowerError):
            spice_power.first_frames(changes, valids, window, frames)
