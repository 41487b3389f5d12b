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


def test_prints_missing_or_nan_raise():
    log = "@m.x[id] = 3.5e-05\n@m.x[gm] = nan\n"
    assert jitter.read_prints(log, ["@m.x[id]"])["@m.x[id]"] == 3.5e-5
    with pytest.raises(ValueError):
        jitter.read_prints(log, ["@m.x[gm]"])
    with pytest.raises(ValueError):
        jitter.read_prints(log, ["@m.y[id]"])


def test_stage_shares_add_to_the_lane():
    # two ramps of 3 and 4 fs on their own, an inverter of 12 fs and 84 fs of shared bias: 85 fs
    steps = [{"kind": "ramp", "out": "xdut.xrx.a", "block": "xrx (trig_rx)"},
             {"kind": "inverter", "out": "xdut.xrx.b", "block": "xrx (trig_rx)"},
             {"kind": "ramp", "out": "xdut.xrx.c", "block": "xrx (trig_rx)"}]
    by_ramp = {"xdut.xrx.a": {"var_white": 5e-30, "var_flicker": 4e-30},
               "xdut.xrx.c": {"var_white": 16e-30, "var_flicker": 0.0}}
    by_inverter = {"xdut.xrx.b": {"sigma": 12e-15}}
    rows = jitter.stages(steps, by_ramp, by_inverter, 84e-15 ** 2)
    assert [r["stage"] for r in rows] == ["ramp 1", "inverter 1", "ramp 2", "shared nodes"]
    assert [r["node"] for r in rows] == ["xrx.a", "xrx.b", "xrx.c", ""]
    assert [r["rms_ps"] for r in rows] == pytest.approx([3e-3, 12e-3, 4e-3, 84e-3], rel=1e-12)
    assert [r["share_pct"] for r in rows] == pytest.approx(
        [100 * v / 85 ** 2 for v in (9, 144, 16, 84 ** 2)], rel=1e-12)
    assert sum(r["share_pct"] for r in rows) == pytest.approx(100, rel=1e-12)


def test_stage_table_of_the_worst_lane():
    rows = {"1": [{"block": "xrx (trig_rx)", "stage": "ramp 1", "node": "xrx.a", "rms_ps": 3.0,
                   "share_pct": 36.0},
                  {"block": "bias", "stage": "shared nodes", "node": "", "rms_ps": 4.0,
                   "share_pct": 64.0}]}
    run = {"jitter": {"jitter_ps": 5.0, "worst_lane": 1.0, "lane1_jitter_ps": 5.0},
           "jitter_stages": rows}
    table = jitter.stage_table({"tt": run, "ff_cold": run})
    assert table[0] == ("| block | stage | output | tt, lane 1: rms (ps) | share (%) | "
                        "ff_cold, lane 1: rms (ps) | share (%) |")
    assert table[2] == "| xrx (trig_rx) | ramp 1 | xrx.a | 3.000 | 36.0 | 3.000 | 36.0 |"
    assert table[-1] == "| lane | total | | 5.000 | 100 | 5.000 | 100 |"
    with pytest.raises(ValueError):
        jitter.stage_table({"tt": {"jitter": run["jitter"]}})
    with pytest.raises(ValueError):
        jitter.stage_table({"tt": run, "ff_cold": {**run, "jitter_stages": {"1": rows["1"][1:]}}})


def test_stage_table_command_fails_on_a_missing_run(tmp_path, capsys):
    assert jitter.main(["jitter.py", "table", str(tmp_path), "tt"]) == 1
    assert "model.json" in capsys.readouterr().err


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
