"""Known-answer tests of benches/measure.py on synthetic waveforms.

The waveforms are sampled on non-uniform time grids (fine, varying steps around each edge and
lobe, coarse, varying steps elsewhere, as a transient run gives) and written in the ngspice
wrdata format; the tx, lobe and failure cases also go through the command line.
"""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
import measure as M  # noqa: E402

H = 0.1                         # unit lobe height at the load (V)
F, R, TAU = 0.72e-9, 0.40e-9, 0.62e-9
PERIOD, HIGH, DELAY = 100e-9, 50e-9, 3e-9   # trigger period, high time, edge-to-doublet delay
FINE = np.array([2.0, 5.0, 3.0, 7.0, 4.0, 9.0, 6.0]) * 1e-12
COARSE = np.array([90.0, 170.0, 130.0, 60.0, 150.0]) * 1e-12


def transient_grid(t_end, busy):
    """Time points from 0 to t_end: FINE steps inside the busy intervals, COARSE steps outside."""
    t, k = [0.0], 0
    while t[-1] < t_end:
        steps = FINE if any(a <= t[-1] <= b for a, b in busy) else COARSE
        t.append(t[-1] + steps[k % len(steps)])
        k += 1
    t[-1] = t_end
    return np.array(t)


def write_wrdata(path, cols):
    """Write {name: array} like ngspice `wrdata` with wr_singlescale and wr_vecnames."""
    with open(path, "w") as fh:
        fh.write("".join(f" {n:<17s}" for n in cols).rstrip() + "\n")
        np.savetxt(fh, np.column_stack(list(cols.values())), fmt="% .10e", delimiter=" ")
    return path


def trapezoid(t, fwhm=F, rise=R, fall=None):
    """Unit trapezoid centred on t = 0 with the given FWHM and 0-100% ramps."""
    fall = rise if fall is None else fall
    a, b = -(fwhm - (rise + fall) / 2) / 2, (fwhm - (rise + fall) / 2) / 2
    return np.clip(np.minimum((t - a + rise) / rise, (b + fall - t) / fall), 0.0, 1.0)


def gaussian(t, sigma=TAU / 2):
    return np.exp(-0.5 * (t / sigma) ** 2)


def tx_file(path, shape=lambda t: H * trapezoid(t), weights=(1.0, -2.0, 1.0), scale=(1.0,) * 5,
            fall_lobe=0.0, offset=0.02, stretch=None, delay=DELAY):
    """Trigger train and load voltage: doublet k = scale[k] * sum_i weights[i] L(t - c + (1-i) tau),
    lanes in time order 1, 2, 3, with doublet k's time axis stretched by stretch[k]; an optional
    lobe of fall_lobe * 3H after the second falling edge; a constant idle offset at the load."""
    stretch = (1.0,) * len(scale) if stretch is None else stretch
    rises = 10e-9 + PERIOD * np.arange(len(scale))
    falls = rises + HIGH
    t = transient_grid(rises[-1] + 90e-9, [(e - 1e-9, e + 7e-9) for e in [*rises, *falls]])
    trig = sum(1.8 * (np.clip((t - r) / 1e-9 + 0.5, 0, 1) - np.clip((t - f) / 1e-9 + 0.5, 0, 1))
               for r, f in zip(rises, falls))
    v = np.full_like(t, offset)
    for r, s, k in zip(rises, scale, stretch):
        for w, shift in zip(weights, (-TAU, 0.0, TAU)):
            v += s * w * shape((t - r - delay) / k - shift)
    if fall_lobe:
        v += fall_lobe * 3 * H * trapezoid(t - falls[1] - delay)
    return write_wrdata(path, {"time": t, "trig": trig, "vload": v})


def run_cli(*args):
    p = subprocess.run([sys.executable, str(BENCHES / "measure.py"), *map(str, args)],
                       capture_output=True, text=True)
    return p.returncode, p.stdout, p.stderr


def cli_figures(*args):
    rc, out, err = run_cli(*args)
    assert rc == 0, err
    pairs = [ln.split(" = ") for ln in out.splitlines()]
    return [(k, float(v)) for k, v in pairs]


def tx(path):
    figs = cli_figures("tx", path)
    assert [k for k, _ in figs] == ["doublet_ok", "vpp_mv", "peak_mhz", "lf_rej_db", "hf_rej_db",
                                    "drift_pct", "burst_drift_pct", "latency_ns"]
    return dict(figs)


def trapezoid_sum_db(weights):
    """Analytic lf_rej_db of sum_i w_i L(t + (1-i) tau), L the H trapezoid, on the 1 MHz grid:
    |S(f)| = H F |sinc(f F) sinc(f R)| |w1 e^{j theta} + w2 + w3 e^{-j theta}|, theta = 2 pi f tau."""
    f = np.arange(1, 3001) * 1e6
    th = 2 * np.pi * f * TAU
    s = H * F * np.abs(np.sinc(f * F) * np.sinc(f * R)) * np.abs(
        weights[0] * np.exp(1j * th) + weights[1] + weights[2] * np.exp(-1j * th))
    return 20 * np.log10(s[f >= 10e6].max() / s[49])


def closed_form(ramp):
    """|sinc(f F) sinc(f r)| sin^2(pi f tau) on the 1 MHz grid: peak (Hz), lf and hf rejection (dB)."""
    f = np.arange(1, 3001) * 1e6
    s = np.abs(np.sinc(f * F) * np.sinc(f * ramp)) * np.sin(np.pi * f * TAU) ** 2
    hf = s[(f >= 1.5e9) & (f <= 3e9)].max()
    return f[np.argmax(s)], 20 * np.log10(s.max() / s[49]), 20 * np.log10(s.max() / hf)


@pytest.mark.parametrize("ramp, hf_db", [(0.05e-9, 12.0), (0.40e-9, 27.0)])
def test_trapezoid_doublet_high_band(tmp_path, ramp, hf_db):
    """Rectangles keep a second lobe about 12 dB down; 0.40 ns ramps put it about 27 dB down."""
    f_peak, lf, hf = closed_form(ramp)
    assert hf == pytest.approx(hf_db, abs=1.5)
    r = tx(tx_file(tmp_path / "h.txt", shape=lambda t: H * trapezoid(t, rise=ramp)))
    assert abs(r["peak_mhz"] * 1e6 - f_peak) <= 2e6
    assert r["lf_rej_db"] == pytest.approx(lf, abs=0.3)
    assert r["hf_rej_db"] == pytest.approx(hf, abs=0.3)


@pytest.mark.parametrize("stretch", [(1.0, 1.0, 1.0, 1.0, 1.05), (1.05, 1.0, 1.0, 1.0, 1.0)])
def test_burst_drift_first_against_last(tmp_path, stretch):
    """A doublet 5% longer peaks 5% lower: 5.0% one way round, 4.76% the other."""
    r = tx(tx_file(tmp_path / "b.txt", stretch=stretch))
    first, last = 1 / stretch[0], 1 / stretch[-1]
    assert r["burst_drift_pct"] == pytest.approx(100 * abs(last - first) / last, abs=0.3)
    assert r["burst_drift_pct"] > 4


def test_gaussian_doublet_peak_solves_u_tan_u_2(tmp_path):
    lo, hi = 0.1, np.pi / 2 - 1e-9                # u tan u - 2 changes sign on (0, pi/2)
    for _ in range(100):
        mid = 0.5 * (lo + hi)
        lo, hi = (mid, hi) if mid * np.tan(mid) < 2 else (lo, mid)
    f_peak = 0.5 * (lo + hi) / (np.pi * TAU)      # u = pi f tau, ~571 MHz
    r = tx(tx_file(tmp_path / "g.txt", shape=lambda t: H * gaussian(t)))
    assert r["doublet_ok"] == 1
    assert abs(r["peak_mhz"] * 1e6 - f_peak) <= 1e6


def test_trapezoid_doublet_vpp_peak_and_rejection(tmp_path):
    f = np.arange(10e6, 3e9, 1e4)
    s = np.abs(np.sinc(f * F) * np.sinc(f * R)) * np.sin(np.pi * f * TAU) ** 2
    f_peak = f[np.argmax(s)]                      # ~613 MHz
    r = tx(tx_file(tmp_path / "t.txt"))
    assert r["doublet_ok"] == 1
    assert r["vpp_mv"] == pytest.approx(3 * H * 1e3, rel=0.01)
    assert abs(r["peak_mhz"] * 1e6 - f_peak) <= 2e6
    assert r["lf_rej_db"] == pytest.approx(trapezoid_sum_db((1, -2, 1)), abs=0.3)
    assert r["drift_pct"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("delay", [3e-9, 4.2e-9])
def test_latency_to_the_middle_lobe(tmp_path, delay):
    r = tx(tx_file(tmp_path / "l.txt", delay=delay))
    assert r["latency_ns"] == pytest.approx(delay * 1e9, abs=0.003)


@pytest.mark.parametrize("weights", [(-1.0, 2.0, -1.0),    # swapped: -, +, -
                                     (1.0, -0.8, 1.0)])    # middle lobe not the largest
def test_malformed_doublet(tmp_path, weights):
    assert tx(tx_file(tmp_path / "s.txt", weights=weights))["doublet_ok"] == 0


@pytest.mark.parametrize("weights", [(0.0, -2.0, 1.0), (1.0, -2.0, 0.0)])   # lane 1 / lane 3 dead
def test_dead_lane(tmp_path, weights):
    r = tx(tx_file(tmp_path / "d.txt", weights=weights))
    expected = trapezoid_sum_db(weights)
    assert r["doublet_ok"] == 0
    assert r["lf_rej_db"] == pytest.approx(expected, abs=0.3)
    assert r["lf_rej_db"] < trapezoid_sum_db((1, -2, 1)) - 20


def test_charge_imbalance_rejection(tmp_path):
    weights = (1.0, -2.0, 0.5)
    r = tx(tx_file(tmp_path / "i.txt", weights=weights))
    assert r["lf_rej_db"] == pytest.approx(trapezoid_sum_db(weights), abs=0.3)


@pytest.mark.parametrize("frac, ok", [(0.04, 1), (0.06, 0)])   # limit: 5% of the doublet vpp
def test_falling_edge_lobe(tmp_path, frac, ok):
    assert tx(tx_file(tmp_path / "f.txt", fall_lobe=frac))["doublet_ok"] == ok


def test_drift_last_two_doublets(tmp_path):
    r = tx(tx_file(tmp_path / "r.txt", scale=(1.0, 1.0, 1.0, 1.0, 0.98)))
    assert r["vpp_mv"] == pytest.approx(0.98 * 3 * H * 1e3, rel=0.002)
    assert r["drift_pct"] == pytest.approx(100 * 0.02 / 0.98, abs=0.01)   # 2.04, not 2.00


@pytest.mark.parametrize("rise, fall", [(0.4e-9, 0.4e-9), (0.4e-9, 0.6e-9)])
def test_lobe(tmp_path, rise, fall):
    t = transient_grid(20e-9, [(3e-9, 8e-9)])
    i = 0.3e-3 + 4e-3 * trapezoid(t - 5e-9, rise=rise, fall=fall)   # on a 0.3 mA baseline
    path = write_wrdata(tmp_path / "l.txt", {"time": t, "ilobe": i})
    figs = cli_figures("lobe", path)
    assert [k for k, _ in figs] == ["charge_pc", "peak_ma", "fwhm_ns", "rise_ns", "fall_ns"]
    expected = {"charge_pc": 2.88, "peak_ma": 4.0, "fwhm_ns": 0.72,
                "rise_ns": 0.8 * rise * 1e9, "fall_ns": 0.8 * fall * 1e9}
    for k, v in figs:
        assert v == pytest.approx(expected[k], rel=0.01), k


def test_lobe_absent():
    t = np.linspace(0, 20e-9, 500)
    with pytest.raises(M.MeasureError):
        M.lobe_figures(t, np.full_like(t, 0.3e-3) + 1e-6 * np.sin(t * 1e9))


def test_shifter():
    equal = 100e-12 + 20e-12 * np.arange(16)
    assert M.shifter_figures(equal) == pytest.approx(
        {"monotonic": 1, "step_ps": 20.0, "dnl_lsb": 0.0}, abs=1e-9)
    steps = np.array([50.0] + [20.0] * 14) * 1e-12   # mean 22 ps, worst step first
    dnl = 28 / 22
    for d in (np.cumsum(np.r_[0, steps]), np.cumsum(np.r_[0, steps[::-1]]),
              np.cumsum(np.r_[0, steps])[::-1]):
        assert M.shifter_figures(d) == pytest.approx(
            {"monotonic": 1, "step_ps": 22.0, "dnl_lsb": dnl}, rel=1e-9)
    back = equal.copy()
    back[7] = back[8] + 1e-12                          # one step backwards
    assert M.shifter_figures(back)["monotonic"] == 0
    flat = equal.copy()
    flat[7] = flat[8]                                  # one zero step
    assert M.shifter_figures(flat)["monotonic"] == 0
    for bad in (equal[:15], np.r_[equal, 420e-12], np.r_[equal[:15], np.nan]):
        with pytest.raises(M.MeasureError):
            M.shifter_figures(bad)


def shifter_rows(step=lambda s: 20e-12 + s * 1e-12, victim_slope=None):
    """`swept code d1 d2 d3` rows: shifter s alone at code k has delay 100 ps + k step(s); the
    others sit at code 8, plus victim_slope[(aggressor, victim)] * k where given."""
    victim_slope = victim_slope or {}
    rows = []
    for a in (1, 2, 3):
        for k in range(16):
            d = [100e-12 + (k if v == a else 8) * step(v) + victim_slope.get((a, v), 0.0) * k
                 for v in (1, 2, 3)]
            rows.append(f"{a} {k} " + " ".join(f"{x:.9e}" for x in d))
    return rows


def shifter_cli(tmp_path, rows):
    path = tmp_path / "sh.txt"
    path.write_text("# swept code d1 d2 d3\n" + "\n".join(rows) + "\n")
    figs = cli_figures("shifter", path)
    assert [k for k, _ in figs] == ["monotonic", "step_ps", "dnl_lsb", "xtalk_lsb"] * 3
    return [dict(figs[i:i + 4]) for i in range(0, 12, 4)]


def test_shifter_cli(tmp_path):
    figs = shifter_cli(tmp_path, shifter_rows())
    assert [f["step_ps"] for f in figs] == pytest.approx([21.0, 22.0, 23.0])
    assert [f["xtalk_lsb"] for f in figs] == pytest.approx([0.0, 0.0, 0.0], abs=1e-6)
    path = tmp_path / "bad.txt"
    path.write_text("\n".join(shifter_rows()[:-1]) + "\n")      # shifter 3 lacks code 15
    assert run_cli("shifter", path)[:2] == (1, "")
    path.write_text("\n".join(shifter_rows()[:-1] + ["3 15 1e-10 1e-10"]) + "\n")   # short row
    assert run_cli("shifter", path)[:2] == (1, "")
    path.write_text("\n".join(shifter_rows()[:-1] + ["4 15 1e-10 1e-10 1e-10"]) + "\n")
    assert run_cli("shifter", path)[:2] == (1, "")


@pytest.mark.parametrize("slopes, worst", [
    ({(1, 3): 2e-12, (2, 3): 1e-12}, 30 / 23),      # aggressor 1 the worse
    ({(1, 3): 1e-12, (2, 3): 2e-12}, 30 / 23),      # aggressor 2 the worse
    ({(1, 3): -2e-12}, 30 / 23),                    # the victim speeds up
])
def test_shifter_crosstalk(tmp_path, slopes, worst):
    """The victim's range while another shifter sweeps, in its own mean step (23 ps here)."""
    figs = shifter_cli(tmp_path, shifter_rows(victim_slope=slopes))
    assert figs[2]["xtalk_lsb"] == pytest.approx(worst, rel=1e-5)
    assert figs[0]["xtalk_lsb"] == pytest.approx(0.0, abs=1e-6)


@pytest.fixture(scope="module")
def good_tx(tmp_path_factory):
    path = tx_file(tmp_path_factory.mktemp("tx") / "ok.txt", scale=(1.0, 1.0))
    return path.read_text().splitlines(keepends=True)


def _garble(lines):
    return lines[:50] + [lines[50].replace("e", "x", 1)] + lines[51:]


def _nan(lines):
    fields = lines[50].split()
    return lines[:50] + [f"{fields[0]} nan {fields[2]}\n"] + lines[51:]


@pytest.mark.parametrize("make", [
    None,                                              # missing file
    lambda s: [],                                      # empty file
    lambda s: s[:2],                                   # one data row
    lambda s: [s[0].replace("vload", "vout")] + s[1:],  # missing column
    _garble,                                           # garbled row
    lambda s: s[:50] + [s[50].rstrip() + " 1.0\n"] + s[51:],  # extra field
    _nan,                                              # NaN
    lambda s: s[:50] + [s[49]] + s[50:],               # time not increasing
], ids=["missing", "empty", "one-row", "no-column", "garbled", "extra-field", "nan", "time"])
def test_bad_input_fails(tmp_path, good_tx, make):
    path = tmp_path / "bad.txt"
    assert tx(write_lines(tmp_path / "good.txt", good_tx))["doublet_ok"] == 1
    if make is not None:
        write_lines(path, make(good_tx))
    with pytest.raises(M.MeasureError):
        M.read_waveforms(path, ["trig", "vload"])
    rc, out, err = run_cli("tx", path)
    assert (rc, out) == (1, "") and err


def test_bench_without_two_doublets_fails(tmp_path):
    path = tx_file(tmp_path / "one.txt", scale=(1.0,))
    assert run_cli("tx", path)[:2] == (1, "")
    assert run_cli("nomode", path)[:2] == (1, "")


def write_lines(path, lines):
    path.write_text("".join(lines))
    return path


DIVIDER = "divider\nv1 a 0 dc 1\nr1 a b 1k\nr2 b 0 3k\n{device}\n.control\nop\n{line}\n.endc\n.end\n"


def test_run_ngspice_known_answer(tmp_path):
    deck = tmp_path / "d.sp"
    deck.write_text(DIVIDER.format(device="", line="print v(b)"))
    log = M.run_ngspice(deck)
    assert float(log.split("v(b) = ")[1].split()[0]) == pytest.approx(0.75, rel=1e-6)
    assert (tmp_path / "d.log").read_text() == log
    assert "set num_threads=1" in (tmp_path / ".spiceinit").read_text().splitlines()


@pytest.mark.parametrize("device, line", [("", "nosuchcommand"),    # exit 0, an error line
                                          ("m1 a b 0 0 nosuchmodel w=1u l=1u", "print v(b)")])
def test_run_ngspice_failures_raise(tmp_path, device, line):
    deck = tmp_path / "d.sp"
    deck.write_text(DIVIDER.format(device=device, line=line))
    with pytest.raises(M.MeasureError):
        M.run_ngspice(deck)
    with pytest.raises(M.MeasureError):
        M.run_ngspice(tmp_path / "none.sp")


def test_run_ngspice_status_time_out_and_no_simulator(tmp_path, monkeypatch):
    deck = tmp_path / "d.sp"
    deck.write_text(DIVIDER.format(device="", line="print v(b)"))

    def failed(*a, **k):
        return subprocess.CompletedProcess(a, 1, b"v(b) = 7.5e-01\n", b"")

    def slow(*a, **k):
        raise subprocess.TimeoutExpired(a, 1)
    for fake in (failed, slow):
        monkeypatch.setattr(M.subprocess, "run", fake)
        with pytest.raises(M.MeasureError):
            M.run_ngspice(deck)
    monkeypatch.undo()
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(M.MeasureError):
        M.run_ngspice(deck)


def test_read_waveforms_frequency_scale(tmp_path):
    path = tmp_path / "n.txt"
    path.write_text(" frequency onoise_spectrum\n 1e3 2e-9\n 1e4 1e-9\n")
    table = M.read_waveforms(path, ["onoise_spectrum"], "frequency")
    assert list(table) == ["frequency", "onoise_spectrum"]
    assert table["onoise_spectrum"].tolist() == [2e-9, 1e-9]
    with pytest.raises(M.MeasureError):
        M.read_waveforms(path, ["onoise_spectrum"])              # no time column


@pytest.mark.parametrize("text", [
    "",
    " frequency onoise_spectrum\n",
    " frequency onoise_spectrum\n 1e3 nan\n 1e4 1e-9\n",
    " frequency onoise_spectrum\n 1e3\n 1e4 1e-9\n",
    " frequency onoise_spectrum\n 1e3 abc\n 1e4 1e-9\n",
    " frequency onoise_spectrum\n 1e4 2e-9\n 1e3 1e-9\n",
], ids=["empty", "header-only", "nan", "short-row", "garbled", "not-increasing"])
def test_read_waveforms_garbled_frequency_table(tmp_path, text):
    path = tmp_path / "n.txt"
    path.write_text(text)
    with pytest.raises(M.MeasureError):
        M.read_waveforms(path, ["onoise_spectrum"], "frequency")


def test_crossings_of_a_sine():
    """sin(2 pi t) on a grid of 1/1000 crosses 0.5 at 1/12, 5/12, 13/12, 17/12: rising, falling."""
    t = np.linspace(0, 1.5, 1501)
    tc, way = M.crossings(t, np.sin(2 * np.pi * t), 0.5)
    assert tc == pytest.approx([1 / 12, 5 / 12, 13 / 12, 17 / 12], abs=1e-6)
    assert way.tolist() == [1, -1, 1, -1]


def test_crossing_after_and_before():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 2.0, 0.0, 2.0, 0.0])
    assert M.crossing(t, v, 1.0, after=0.0) == 0.5
    assert M.crossing(t, v, 1.0, after=0.7) == 0.5        # its interval ends after 0.7
    assert M.crossing(t, v, 1.0, after=1.0) == 1.5
    assert M.crossing(t, v, 1.0, after=2.0) == 2.5
    assert M.crossing(t, v, 1.0, before=3.0) == 2.5       # its interval starts before 3
    assert M.crossing(t, v, 1.0, before=2.0) == 1.5
    for bad in ({"after": 4.0}, {"before": 0.0}, {}, {"after": 0.0, "before": 4.0}):
        with pytest.raises(M.MeasureError):
            M.crossing(t, v, 1.0, **bad)
    with pytest.raises(M.MeasureError):
        M.crossing(t, v, 5.0, after=0.0)

