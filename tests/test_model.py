"""Known-answer tests of the doublet model (model/model.py) and its block-run readers (model/runs.py)."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import runs  # noqa: E402
from model import (F_FINE, LIMITS, Lobe, ModelError, Network, Transmitter, figures, limits,  # noqa: E402
                   measure, passes)

HEIGHT, FWHM, RAMP, TAU = 4e-3, 0.72e-9, 0.30e-9, 0.62e-9
R_LOAD = 25.0


def trapezoid_lobe(height=HEIGHT, fwhm=FWHM, ramp=RAMP):
    t = np.arange(0, 12e-9, 2e-12)
    a, b = 5e-9 - fwhm / 2, 5e-9 + fwhm / 2
    x = np.clip(np.minimum((t - a) / ramp + 0.5, (b - t) / ramp + 0.5), 0, 1)
    return Lobe(t, height * x)


def flat_network():
    f = np.arange(1, 20001) * 1e6
    return Network(f, -R_LOAD * np.ones(len(f), complex), R_LOAD * np.ones(len(f), complex))


def transmitter(lane_time=(0.0, TAU, 2 * TAU), lane_sigma=0.0, local=0.0, lobe=None):
    lobe = lobe or trapezoid_lobe()
    shared = np.zeros((6, 6))
    shared[:3, :3] = np.eye(3) * lane_sigma ** 2
    return Transmitter(lobe, flat_network(), lane_time, [lobe.height, lobe.width, 1e-9], shared,
                       np.diag([(local * lobe.height) ** 2, (local * lobe.width) ** 2, 0]))


def closed_form_peak_mhz(fwhm=FWHM, ramp=RAMP, tau=TAU):
    f = F_FINE
    mag = np.abs(np.sinc(f * fwhm) * np.sinc(f * ramp)) * np.sin(np.pi * f * tau) ** 2
    return f[np.argmax(mag)] / 1e6


def test_lobe_template_reads_height_width_and_rise():
    lobe = trapezoid_lobe()
    assert lobe.height == pytest.approx(HEIGHT, rel=1e-6)
    assert lobe.width == pytest.approx(FWHM, rel=1e-3)
    assert lobe.t_rise == pytest.approx(5e-9 - FWHM / 2, abs=2e-12)
    assert abs(lobe.spectrum(np.array([0.0]))[0]) == pytest.approx(HEIGHT * FWHM, rel=1e-3)


@pytest.mark.parametrize("ramp", [0.05e-9, 0.30e-9, 0.40e-9])
def test_trapezoid_doublet_peak_and_vpp(ramp):
    fig = transmitter(lobe=trapezoid_lobe(ramp=ramp)).doublet()
    assert fig["peak_mhz"][0] == pytest.approx(closed_form_peak_mhz(ramp=ramp), abs=1.0)
    assert fig["doublet_ok"][0] == 1
    assert fig["vpp_mv"][0] == pytest.approx(3 * R_LOAD * HEIGHT * 1e3, rel=0.02)


def test_stretched_width_moves_the_peak():
    tx = transmitter()
    rise, height, width = tx.nominal()
    wide = figures(tx.lobe, tx.net, rise, height, width * 1.25)
    assert wide["peak_mhz"][0] == pytest.approx(closed_form_peak_mhz(fwhm=1.25 * FWHM, ramp=1.25 * RAMP), abs=2.0)


def test_dead_lane():
    tx = transmitter()
    rise, height, width = tx.nominal()
    for u in (0, 3):
        h = height.copy()
        h[0, u] = 0
        fig = figures(tx.lobe, tx.net, rise, h, width)
        assert fig["doublet_ok"][0] == 0
        assert fig["lf_rej_db"][0] < 12


def test_swapped_lane_order():
    fig = transmitter(lane_time=(TAU, 0.0, 2 * TAU)).doublet()
    assert fig["doublet_ok"][0] == 0


def test_yield_counts_the_rows():
    assert transmitter().yield_pct(200)[0] == 100
    low, fig = transmitter(local=0.15).yield_pct(400)
    assert 0 < low < 100
    assert low == pytest.approx(100 * np.mean((fig["lf_rej_db"] >= 12) & (fig["vpp_mv"] >= 200)
                                              & (fig["doublet_ok"] == 1)
                                              & (fig["peak_mhz"] >= 400) & (fig["peak_mhz"] <= 900)))


def test_spread_separates_shared_and_local():
    rng = np.random.default_rng(3)
    n = 40000
    bias = rng.standard_normal((n, 1))
    lanes = bias * np.array([3.0, 3.0, 3.0]) + rng.standard_normal((n, 3)) * 0.5
    shared = (bias * np.array([1.0, -2.0, 0.0]) + rng.standard_normal((n, 3)) * np.array([0, 0, 0.5]))[:, None, :]
    local = rng.standard_normal((n, 2, 3)) * np.array([0.5, 1.0, 2.0])
    s, loc = runs.spread(lanes, shared + local)
    assert np.sqrt(np.diag(loc)) == pytest.approx([0.5, 1.0, 2.0], rel=0.05)
    assert np.sqrt(np.diag(s)) == pytest.approx([3.04, 3.04, 3.04, 1.0, 2.0, 0.5], rel=0.08)
    assert s[0, 3] == pytest.approx(3.0, rel=0.05)
    assert s[0, 4] == pytest.approx(-6.0, rel=0.05)


def test_mismatch_header():
    header = "* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 \n.temp 27\n"
    text = runs.mismatch_header(header, 7)
    assert ".param MC_MM_SWITCH=1" in text and ".option seed=7" in text
    with pytest.raises(ModelError):
        runs.mismatch_header(header.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1"), 7)


def write_lane(path, rows):
    path.mkdir(exist_ok=True)
    (path / "lane.dat").write_text(" time ilobe ilobeb vs\n" + rows)


def good_lane_rows():
    t = np.arange(0, 16e-9, 5e-12)
    x = HEIGHT * np.clip(np.minimum((t - 6e-9) / RAMP, (7e-9 - t) / RAMP), 0, 1)
    vs = np.where(t > 5e-9, 1.8, 0.0)
    return "".join(f" {a:.10e} {b:.10e} {b:.10e} {c:.10e}\n" for a, b, c in zip(t, x, vs))


def test_lane_reader(tmp_path):
    write_lane(tmp_path / "ok", good_lane_rows())
    lobe, units = runs.lane(tmp_path / "ok", 1.8)
    assert units.shape == (2, 3)
    assert units[0, 0] == pytest.approx(HEIGHT, rel=1e-6)
    assert units[0, 2] == pytest.approx(6.15e-9 - 5.0025e-9, abs=2e-12)


@pytest.mark.parametrize("rows", ["", " 1 2 3\n", " 0 1 1 0\n 1e-9 nan 1 0\n"])
def test_garbled_lane_file_fails(tmp_path, rows):
    write_lane(tmp_path / "bad", rows)
    with pytest.raises(measure.MeasureError):
        runs.lane(tmp_path / "bad", 1.8)


def test_missing_block_files_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        runs.lane(tmp_path, 1.8)
    with pytest.raises(measure.MeasureError):
        runs.timing(tmp_path, 1.8)
    with pytest.raises(measure.MeasureError):
        runs.network(tmp_path)
    with pytest.raises(measure.MeasureError):
        runs.transmitter(tmp_path)


def test_garbled_network_fails(tmp_path):
    (tmp_path / "network_p.dat").write_text(" frequency hr hi\n 1e6 -25 0\n 2e6 -25\n")
    (tmp_path / "network_n.dat").write_text(" frequency hr hi\n 1e6 25 0\n 2e6 25 0\n")
    with pytest.raises(measure.MeasureError):
        runs.network(tmp_path)


def test_network_reader(tmp_path):
    (tmp_path / "network_p.dat").write_text(" frequency hr hi\n 1e6 -25 0.5\n 2e6 -25 1\n")
    (tmp_path / "network_n.dat").write_text(" frequency hr hi\n 1e6 25 -0.5\n 2e6 25 -1\n")
    net = runs.network(tmp_path)
    assert net.at(np.array([1.5e6]), "p")[0] == pytest.approx(-25 + 0.75j)
    assert net.at(np.array([2e6]), "n")[0] == pytest.approx(25 - 1j)
    (tmp_path / "network_n.dat").write_text(" frequency hr hi\n 1e6 25 -0.5\n 3e6 25 -1\n")
    with pytest.raises(ModelError):
        runs.network(tmp_path)


def test_yield_limits_from_the_locked_rows():
    assert limits() == {"peak_mhz": (400, 900), "vpp_mv": (200, np.inf), "lf_rej_db": (12, np.inf)}


def locked_copy(tmp_path, old, new):
    text = LIMITS.read_text()
    assert text.count(old) == 1
    path = tmp_path / "limits.toml"
    path.write_text(text.replace(old, new))
    return path


def test_passes_follows_the_limits_file(tmp_path):
    fig = {"peak_mhz": np.array([450.0, 450.0, 950.0, 450.0]), "vpp_mv": np.array([250.0, 190.0, 250.0, 250.0]),
           "lf_rej_db": np.array([20.0, 20.0, 20.0, 11.0]), "doublet_ok": np.array([1, 1, 1, 1])}
    assert passes(fig).tolist() == [True, False, False, False]
    fig["doublet_ok"][0] = 0
    assert passes(fig).tolist() == [False, False, False, False]
    fig["doublet_ok"][0] = 1
    lower = locked_copy(tmp_path, 'name = "mc_vpp"\nfigure = "tx.vpp_mv"\nmin = 200',
                        'name = "mc_vpp"\nfigure = "tx.vpp_mv"\nmin = 180')
    assert passes(fig, lower).tolist() == [True, True, False, False]


@pytest.mark.parametrize("old, new", [
    ('name = "mc_vpp"', 'name = "mc_vpp_renamed"'),                 # row missing
    ('name = "mc_peak"\nfigure = "tx.peak_mhz"\nmin = 400\nmax = 900',
     'name = "mc_peak"\nfigure = "tx.peak_mhz"'),                    # row without bounds
    ('name = "lf_rejection"\nfigure = "tx.lf_rej_db"', 'name = "lf_rejection"\nfigure = "tx.hf_rej_db"'),
    ('name = "mc_vpp"', 'name = "mc_vpp"\nmin = ['),                 # not TOML
], ids=["missing-row", "no-bounds", "other-figure", "garbled"])
def test_missing_or_garbled_limit_rows_raise(tmp_path, old, new):
    with pytest.raises(ModelError):
        limits(locked_copy(tmp_path, old, new))


def test_missing_limits_file_raises(tmp_path):
    with pytest.raises(ModelError):
        limits(tmp_path / "none.toml")
