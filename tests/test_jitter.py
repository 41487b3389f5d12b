import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import jitter


def approx(value, rel=1e-6):
    # pytest's default absolute tolerance would pass any of these small figures
    return pytest.approx(value, rel=rel, abs=0)


def test_ramp_white_known_numbers():
    # 1e-23 A^2/Hz over 1.2 ns at 36 uA: 1e-23 * 1.2e-9 / (2 * 1.296e-9) = 4.6296e-24 s^2
    assert jitter.ramp_white(1e-23, 1.2e-9, 36e-6) == approx(4.6296e-24, rel=1e-4)
    assert jitter.ramp_white(1e-23, 1.2e-9, 36e-6) != approx(2 * 4.6296e-24, rel=1e-2)


def test_white_density_through_the_ramp_band_gives_the_white_formula():
    freq = np.logspace(3, 10, 141)
    s_w, t, current = 1e-23, 1e-9, 35e-6
    band = (t / current) ** 2 * jitter.integrate(freq, np.full_like(freq, s_w), 1e4, 1 / (2 * t))
    assert band == approx(jitter.ramp_white(s_w, t, current), rel=1e-3)


def test_integrate_flat_and_power_law():
    freq = np.logspace(3, 10, 71)
    assert jitter.integrate(freq, np.full_like(freq, 2e-18), 1e4, 1e6) == approx(
        2e-18 * (1e6 - 1e4), rel=1e-6)
    # 1/f: integral is the log of the band ratio
    assert jitter.integrate(freq, 1e-12 / freq, 1e4, 1e8) == approx(
        1e-12 * math.log(1e4), rel=1e-6)
    with pytest.raises(ValueError):
        jitter.integrate(freq, 1 / freq, 10, 1e6)


def test_flicker_of_a_ramp():
    freq = np.logspace(3, 10, 71)
    t, current = 1e-9, 40e-6
    expected = (t / current) ** 2 * 1e-16 * math.log(5e8 / 1e4)
    assert jitter.ramp_flicker(freq, 1e-16 / freq, t, current) == approx(expected, rel=1e-6)


def test_shared_bias_adds_coherently_and_stages_add_in_power():
    # two ramps of 1 ns at gm / I = 8 on one node with 50 uV rms: 2 * 8e-9 * 50e-6 = 0.8 ps
    assert jitter.shared([8e-9, 8e-9], 50e-6) == approx(0.8e-12)
    assert jitter.total([9e-26, 16e-26]) == approx(5e-13)
    assert jitter.inverter(100e-6, 1e9) == approx(1e-13)


def test_reads_a_table(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(" frequency onoise_spectrum\n 1e3 2e-9\n 1e4 1e-9\n")
    table = jitter.read_table(path)
    assert table["onoise_spectrum"][1] == 1e-9


@pytest.mark.parametrize("text", [
    "",
    " frequency onoise_spectrum\n",
    " frequency onoise_spectrum\n 1e3 nan\n",
    " frequency onoise_spectrum\n 1e3\n",
    " frequency onoise_spectrum\n 1e3 abc\n",
])
def test_garbled_table_raises(tmp_path, text):
    path = tmp_path / "t.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        jitter.read_table(path)


def test_missing_table_raises(tmp_path):
    with pytest.raises(OSError):
        jitter.read_table(tmp_path / "none.txt")


def test_prints_missing_or_nan_raise():
    log = "@m.x[id] = 3.5e-05\n@m.x[gm] = nan\n"
    assert jitter.read_prints(log, ["@m.x[id]"])["@m.x[id]"] == 3.5e-5
    with pytest.raises(ValueError):
        jitter.read_prints(log, ["@m.x[gm]"])
    with pytest.raises(ValueError):
        jitter.read_prints(log, ["@m.y[id]"])


def test_failed_simulation_raises(tmp_path, monkeypatch):
    class Failed:
        returncode = 1
        stdout = "Error: no such vector\n"
        stderr = ""
    monkeypatch.setattr(jitter.subprocess, "run", lambda *a, **k: Failed())
    with pytest.raises(RuntimeError):
        jitter.run(tmp_path, "x", "x\n.end\n")


def test_crossing():
    time = np.array([0.0, 1.0, 2.0])
    wave = np.array([0.0, 1.0, 2.0])
    assert jitter.crossing(time, wave, 0.5, 0) == approx(0.5)
    with pytest.raises(ValueError):
        jitter.crossing(time, wave, 5, 0)


def test_chain_through_a_gated_trip(tmp_path):
    cell = tmp_path / "cell.spice"
    cell.write_text("\n".join([
        ".subckt el vdd vss in vbn pm out",
        "x1 r in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15",
        "x2 r in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15",
        "x3 a r vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15",
        "x4 a r vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15",
        "x5 e a q vss sky130_fd_pr__nfet_01v8 w=4 l=0.15",
        "x6 q vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5",
        "x7 s e vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15",
        "x8 s pm g vdd sky130_fd_pr__pfet_01v8 w=9 l=0.5",
        "x9 g r vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15",
        "x10 out s vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15",
        "x11 out s vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15",
        ".ends el", ""]))
    devices = jitter.fets(jitter.read_subckts(cell)["el"])
    path = jitter.chain(devices, "in", "out")
    assert [(kind, node_out) for kind, _, node_out, _ in path] == [
        ("inverter", "r"), ("inverter", "a"), ("ramp", "e"), ("trip", "s"), ("inverter", "out")]
    assert path[3][3] == {"enable": "r"}
    assert path[2][3]["bias"] == "vbn"


def test_a_load_without_its_switch_is_no_trip(tmp_path):
    cell = tmp_path / "cell.spice"
    cell.write_text("\n".join([
        ".subckt el vdd vss e pm out",
        "x7 s e vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15",
        "x8 s pm vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.5",
        "x10 out s vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15",
        "x11 out s vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15",
        ".ends el", ""]))
    devices = jitter.fets(jitter.read_subckts(cell)["el"])
    with pytest.raises(ValueError):
        jitter.chain(devices, "e", "out")
