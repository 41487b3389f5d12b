import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

F_FINE = np.arange(1, 3001) * 1e6
T_SPAN = 40e-9
DT = 10e-12
F_TABLE = 1e6
F_TOP = 20e9
LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "mandop.limits.toml"
# the model's figure and the locked row that bounds it in the yield
YIELD_ROWS = {"peak_mhz": "mc_peak", "vpp_mv": "mc_vpp", "lf_rej_db": "lf_rejection"}

# each unit pulser: its lane and the output that it sinks from; lane 2 is two units on outp
UNITS = ((0, "n"), (1, "p"), (1, "p"), (2, "n"))


class ModelError(measure.MeasureError):
    pass


class Lobe:
    """The unit pulser's simulated current lobe, referenced to its 50% rising crossing.

    A unit of height h and width w is the template stretched in time about that crossing by
    s = w / w0 and scaled by a = h / h0, so its spectrum is a s T(s f).
    """

    def __init__(self, t, i):
        fig = measure.lobe_figures(t, i)
        x = i - measure.idle(t, i, t[0], t[-1])
        p = int(np.argmax(x))
        self.t_rise = measure.crossing(t, x, 0.5 * x[p], before=t[p])
        self.height = fig["peak_ma"] * 1e-3
        self.width = fig["fwhm_ns"] * 1e-9
        tu = t[0] + 1e-12 * np.arange(int((t[-1] - t[0]) / 1e-12) + 1)
        xu = np.interp(tu, t, x)
        n = int(round(1 / (F_TABLE * 1e-12)))
        spec = np.fft.rfft(xu, n)[: int(F_TOP / F_TABLE) + 1] * 1e-12
        self.f = np.arange(len(spec)) * F_TABLE
        self.table = spec * np.exp(2j * np.pi * self.f * (self.t_rise - tu[0]))

    def spectrum(self, f):
        """T(f), zero above the table."""
        f = np.abs(f)
        out = np.interp(f, self.f, self.table.real) + 1j * np.interp(f, self.f, self.table.imag)
        return np.where(f <= self.f[-1], out, 0)


class Network:
    """Load voltage per ampere sunk from outp (hp) and from outn (hn), from the .ac run."""

    def __init__(self, f, hp, hn):
        if not (len(f) == len(hp) == len(hn) and np.all(np.diff(f) > 0)):
            raise ModelError("network: frequency grids differ or do not increase")
        self.f = np.concatenate([[0.0], f])
        self.hp = np.concatenate([[hp[0].real], hp])
        self.hn = np.concatenate([[hn[0].real], hn])

    def at(self, f, out):
        h = self.hp if out == "p" else self.hn
        y = np.interp(f, self.f, h.real) + 1j * np.interp(f, self.f, h.imag)
        return np.where(f <= self.f[-1], y, 0)


def load_spectrum(f, lobe, net, rise, height, width, t0=0.0):
    """V(f) = sum over units of H_out(f) a s T(s f) exp(-j 2 pi f (t_rise - t0)).

    rise, height, width: (draws, units) arrays of each unit's 50% rising time, peak and FWHM.
    """
    a = height / lobe.height
    s = width / lobe.width
    v = np.zeros((rise.shape[0], len(f)), complex)
    for u, (_, out) in enumerate(UNITS):
        su = s[:, u, None]
        v += (net.at(f, out) * a[:, u, None] * su * lobe.spectrum(su * f)
              * np.exp(-2j * np.pi * f * (rise[:, u, None] - t0)))
    return v


def load_voltage(lobe, net, rise, height, width):
    """v(t) of each draw on a DT grid over T_SPAN, starting 5 ns before the earliest lobe."""
    n = int(round(T_SPAN / DT))
    f = np.arange(n // 2 + 1) / T_SPAN
    t0 = rise.min(axis=1, keepdims=True) - 5e-9
    v = load_spectrum(f, lobe, net, rise, height, width, t0)
    return np.fft.irfft(v / DT, n, axis=1)


def figures(lobe, net, rise, height, width):
    """Per draw: peak_mhz, lf_rej_db, hf_rej_db, vpp_mv, doublet_ok."""
    mag = np.abs(load_spectrum(F_FINE, lobe, net, rise, height, width))
    wave = load_voltage(lobe, net, rise, height, width)
    out = {k: np.empty(len(rise)) for k in ("peak_mhz", "lf_rej_db", "hf_rej_db", "vpp_mv", "doublet_ok")}
    for d in range(len(rise)):
        out["peak_mhz"][d], out["lf_rej_db"][d], out["hf_rej_db"][d] = measure.peak_and_rejection(F_FINE, mag[d])
        out["vpp_mv"][d] = np.ptp(wave[d]) * 1e3
        out["doublet_ok"][d] = measure.well_formed(wave[d])
    return out


def limits(path=LIMITS):
    """{figure: (min, max)} of the locked rows in YIELD_ROWS, an absent bound infinite."""
    try:
        rows = tomllib.loads(Path(path).read_text())["spec"]
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError, KeyError) as e:
        raise ModelError(f"{path}: no specification rows: {e!r}") from None
    bounds = {}
    for figure, name in YIELD_ROWS.items():
        row = [r for r in rows if r.get("name") == name]
        if len(row) != 1:
            raise ModelError(f"{path}: {len(row)} rows named {name}, expected one")
        row = row[0]
        if row.get("figure", "").split(".")[-1] != figure or not ({"min", "max"} & row.keys()):
            raise ModelError(f"{path}: row {name} does not bound {figure}")
        lo, hi = float(row.get("min", -np.inf)), float(row.get("max", np.inf))
        if not lo < hi:
            raise ModelError(f"{path}: row {name} has no range")
        bounds[figure] = (lo, hi)
    return bounds


def passes(fig, path=LIMITS):
    """Every figure within its locked row (mc_peak, mc_vpp, lf_rejection) and a well-formed
    doublet (R6)."""
    ok = fig["doublet_ok"] == 1
    for figure, (lo, hi) in limits(path).items():
        ok = ok & (fig[figure] >= lo) & (fig[figure] <= hi)
    return ok


class Transmitter:
    """Lane timing, unit lobes and their spreads at one corner.

    lane_time: trigger to each shifter's output (3,). unit: the lane run's lobe (peak, FWHM, rise
    after the shifter's output). shared_cov (6, 6): the joint spread of the lane times and of the
    part of every unit's lobe that the bias sets. local_cov (3, 3): each unit's own spread.
    jitter: rms trigger-to-pulse jitter of a lane, drawn on each unit's timing.
    """

    def __init__(self, lobe, net, lane_time, unit, shared_cov, local_cov, jitter=0.0):
        self.lobe, self.net = lobe, net
        self.lane_time = np.asarray(lane_time, float)
        self.unit = np.asarray(unit, float)
        self.shared_cov = np.asarray(shared_cov, float)
        self.local_cov = np.asarray(local_cov, float)
        self.jitter = float(jitter)
        if self.lane_time.shape != (3,) or self.unit.shape != (3,):
            raise ModelError("lane_time and unit need three values each")
        if self.shared_cov.shape != (6, 6) or self.local_cov.shape != (3, 3):
            raise ModelError("shared_cov must be 6 by 6 and local_cov 3 by 3")

    def nominal(self):
        lane = np.array([u[0] for u in UNITS])
        rise = (self.lane_time[lane] + self.unit[2])[None, :]
        return rise, np.full_like(rise, self.unit[0]), np.full_like(rise, self.unit[1])

    def draw(self, n, rng):
        lane = np.array([u[0] for u in UNITS])
        x = rng.multivariate_normal(np.concatenate([self.lane_time, self.unit]), self.shared_cov, n)
        u = x[:, None, 3:] + rng.multivariate_normal(np.zeros(3), self.local_cov, (n, len(UNITS)))
        rise = x[:, lane] + u[:, :, 2] + self.jitter * rng.standard_normal((n, len(UNITS)))
        return rise, u[:, :, 0], u[:, :, 1]

    def doublet(self):
        return figures(self.lobe, self.net, *self.nominal())

    def yield_pct(self, n=10000, seed=1, chunk=1000):
        rng = np.random.default_rng(seed)
        fig = {}
        for start in range(0, n, chunk):
            part = figures(self.lobe, self.net, *self.draw(min(chunk, n - start), rng))
            for k, v in part.items():
                fig.setdefault(k, []).append(v)
        fig = {k: np.concatenate(v) for k, v in fig.items()}
        return 100 * np.mean(passes(fig)), fig
