#!/usr/bin/env python3
"""Figures of the tx, lobe and shifter benches from ngspice wrdata and delay files, and the
ngspice runner, wrdata reader and crossing finder that the model uses too.

    measure.py tx FILE       time, trig, vload: doublet_ok vpp_mv peak_mhz lf_rej_db hf_rej_db
                             drift_pct burst_drift_pct latency_ns
    measure.py lobe FILE     time, ilobe: charge_pc peak_ma fwhm_ns rise_ns fall_ns
    measure.py shifter FILE  `swept code d1 .. dn` lines: monotonic step_ps dnl_lsb xtalk_lsb,
                             once a shifter

Figures are printed only when every one of them was computed; otherwise the reason goes to stderr
and the exit status is 1.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

DT = 1e-12            # resampling step for medians and the Fourier integral
IDLE_SPAN = 2e-9      # idle level: median over 2 ns
WINDOW = 8e-9         # each trigger edge is judged over [edge, edge + 8 ns]
LOBE_FRAC = 0.15      # a doublet lobe counts when |peak| > 15% of that doublet's peak-to-peak
QUIET_FRAC = 0.05     # falling-edge window: no excursion above 5% of the mean doublet peak-to-peak
F_SEARCH = 10e6       # spectral peak searched from 10 MHz up (see peak_and_rejection)
F_LF = 50e6           # low-frequency reference of lf_rej_db
HF_BAND = (1.5e9, 3e9)  # band of hf_rej_db
BURST_SPAN = (-2e-9, 18e-9)  # each doublet's own spectrum window, about its rising edge
MIN_LOBE_A = 10e-6    # a current lobe must peak at least 10 uA above its baseline
NGSPICE_TIMEOUT = 1800
# ng_nomodcheck: signoff runs its benches with BSIM4's parameter check off, so these runs do too
SPICEINIT = ("set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa")
NGSPICE_FAILED = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|"
                            r"timestep too small|no such command|unable to open", re.I | re.M)


class MeasureError(Exception):
    """A figure cannot be computed from the data given."""


def run_ngspice(deck, cwd=None, timeout=NGSPICE_TIMEOUT):
    """Run `ngspice -b deck` on one thread in cwd (default: the deck's folder) and return its log.

    The start-up file SPICEINIT is written into cwd, where ngspice reads it before any other. The
    log, ngspice's output then its error stream, is written beside the deck as NAME.log. A missing
    deck or simulator, a non-zero status, a time-out or an error line in the log raises
    MeasureError.
    """
    deck = Path(deck).resolve()
    cwd = deck.parent if cwd is None else Path(cwd).resolve()
    log_path = deck.with_suffix(".log")
    if not deck.is_file():
        raise MeasureError(f"{deck}: no deck")
    (cwd / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(cwd), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", os.path.relpath(deck, cwd)], cwd=cwd, env=env,
                              capture_output=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{deck}: ngspice ran over {timeout} s") from None
    except OSError as e:
        raise MeasureError(f"{deck}: cannot run ngspice: {e}") from None
    log = (done.stdout + done.stderr).decode(errors="replace")
    log_path.write_text(log)
    failed = NGSPICE_FAILED.search(log)
    if done.returncode != 0 or failed:
        reason = f"exit {done.returncode}" if done.returncode else failed.group(0).strip()
        raise MeasureError(f"{log_path}: ngspice failed ({reason})")
    return log


def read_waveforms(path, names, scale="time"):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames; return
    {scale: values, name: column, ...} as numpy arrays, the scale strictly increasing."""
    try:
        with open(path) as fh:
            lines = [(n, ln.split()) for n, ln in enumerate(fh, 1) if ln.strip()]
    except (OSError, UnicodeDecodeError) as e:
        raise MeasureError(f"{path}: cannot read: {e}") from None
    if not lines:
        raise MeasureError(f"{path}: empty file")
    header = [h.lower() for h in lines[0][1]]
    if len(set(header)) != len(header):
        raise MeasureError(f"{path}: repeated column name in header")
    cols = {}
    for name in [scale, *names]:
        if name.lower() not in header:
            raise MeasureError(f"{path}: no column '{name}' in header {lines[0][1]}")
        cols[name] = header.index(name.lower())
    rows = []
    for n, fields in lines[1:]:
        try:
            if len(fields) != len(header):
                raise ValueError
            row = [float(x) for x in fields]
        except ValueError:
            raise MeasureError(f"{path}:{n}: row does not parse as {len(header)} numbers") from None
        if not np.all(np.isfinite(row)):
            raise MeasureError(f"{path}:{n}: NaN or inf")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than 2 data rows")
    data = np.array(rows)
    out = {name: data[:, i] for name, i in cols.items()}
    if np.any(np.diff(out[scale]) <= 0):
        raise MeasureError(f"{path}: {scale} is not strictly increasing")
    return out


def crossings(t, v, level):
    """Every crossing of level by v, linearly interpolated between the samples on either side:
    (times, +1 where v rises through level and -1 where it falls)."""
    above = v > level
    k = np.nonzero(above[1:] != above[:-1])[0]
    tc = t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
    return tc, np.where(above[k + 1], 1, -1)


def crossing(t, v, level, after=None, before=None):
    """One crossing of level by v, linearly interpolated: the first whose sample interval ends
    after `after`, or the last whose interval starts before `before` (one of the two is given)."""
    if (after is None) == (before is None):
        raise MeasureError("crossing needs one of after and before")
    above = v > level
    k = np.nonzero(above[1:] != above[:-1])[0]
    k = k[t[k + 1] > after] if before is None else k[t[k] < before][::-1]
    if len(k) == 0:
        where = f"after {after:g} s" if before is None else f"before {before:g} s"
        raise MeasureError(f"no crossing of {level:g} {where}")
    k = k[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def _resample(t, v, t0, t1):
    """v linearly interpolated on the uniform grid t0, t0 + DT, ... <= t1."""
    tu = t0 + DT * np.arange(int((t1 - t0) / DT + 1e-6) + 1)
    return tu, np.interp(tu, t, v)


def idle(t, v, t0, t1):
    """Time-weighted median of v over [t0, t1]."""
    return float(np.median(_resample(t, v, t0, t1)[1]))


def spectrum(t, v, t_start, t_stop, f_max=3e9, df=1e6):
    """Return f = df, 2 df, ..., f_max and |V(f)| (V s) of v less its idle level over the window.

    Idle level: median of v over the first 2 ns of [t_start, t_stop]. v is linearly interpolated on
    a 1 ps grid x_n; V(f) = sum_n x_n exp(-j 2 pi f n DT) DT, evaluated at the bins k df by an FFT
    of length N = 1/(df DT): a shorter window is zero-padded, a longer one folded modulo N (both
    give the exact sum at those bins).
    """
    if not (t[0] <= t_start and t_stop <= t[-1] and t_stop - t_start > IDLE_SPAN):
        raise MeasureError("spectrum window is outside the run or shorter than 2 ns")
    n = int(round(1.0 / (df * DT)))
    k = np.arange(1, int(round(f_max / df)) + 1)
    if abs(n * df * DT - 1) > 1e-9 or k[-1] >= n // 2:
        raise MeasureError("df must divide 1/DT and f_max must stay below half the sample rate")
    tu, x = _resample(t, v, t_start, t_stop)
    x = x - np.median(x[tu <= t_start + IDLE_SPAN])
    x = np.concatenate([x, np.zeros(-len(x) % n)]).reshape(-1, n).sum(axis=0)
    return k * df, np.abs(np.fft.rfft(x)[k]) * DT


def peak_and_rejection(f, mag):
    """Return (peak_mhz, lf_rej_db, hf_rej_db): the peak from 10 MHz up, and its density over the
    50 MHz bin and over the highest bin of 1.5 to 3 GHz.

    The search starts at 10 MHz because an idle-level error over a 100 ns window puts its energy
    below 10 MHz, where a doublet has none.
    """
    j = int(np.argmin(np.abs(f - F_LF)))
    if abs(f[j] - F_LF) > 1.0:
        raise MeasureError("no 50 MHz bin in the spectrum")
    band = (f >= HF_BAND[0] - 1.0) & (f <= HF_BAND[1] + 1.0)
    if f[-1] < HF_BAND[1] - 1.0:
        raise MeasureError("the spectrum stops short of 3 GHz")
    i = int(np.argmax(np.where(f >= F_SEARCH - 1.0, mag, -1.0)))
    hf = mag[band].max()
    if not (mag[i] > 0 and mag[j] > 0 and hf > 0):
        raise MeasureError("no signal in the spectrum")
    return f[i] / 1e6, 20 * np.log10(mag[i] / mag[j]), 20 * np.log10(mag[i] / hf)


def trigger_edges(t, trig):
    """Rising and falling 50% crossings of trig (50% of its min-to-max swing), linearly interpolated."""
    lo, hi = trig.min(), trig.max()
    if not hi > lo:
        raise MeasureError("trigger never switches")
    tc, rise = crossings(t, trig, 0.5 * (lo + hi))
    return tc[rise > 0], tc[rise < 0]


def _lobe_peaks(x):
    """Signed peak of each maximal run of x with one sign (zero samples separate runs)."""
    cuts = np.nonzero(np.sign(x[1:]) != np.sign(x[:-1]))[0] + 1
    return np.array([r[np.argmax(np.abs(r))] for r in np.split(x, cuts) if r[0] != 0])


def well_formed(x):
    """Exactly three lobes above 15% of peak-to-peak, signs +, -, +, the middle one the largest."""
    pp = x.max() - x.min()
    p = _lobe_peaks(x)
    p = p[np.abs(p) > LOBE_FRAC * pp]
    return bool(pp > 0 and len(p) == 3 and p[0] > 0 > p[1] and p[2] > 0
                and -p[1] > max(p[0], p[2]))


def doublet_figures(t, vload, trig):
    """tx figures from the load voltage and the trigger (see the module notes)."""
    rising, falling = trigger_edges(t, trig)
    if len(rising) < 2:
        raise MeasureError(f"{len(rising)} rising trigger edge(s); drift needs at least 2")
    edges = np.sort(np.concatenate([rising, falling]))
    if (edges[0] < t[0] + IDLE_SPAN or edges[-1] + WINDOW > t[-1]
            or np.any(np.diff(edges) < IDLE_SPAN + WINDOW)):
        raise MeasureError("trigger edges must be >= 10 ns apart, >= 2 ns after the start, "
                           "and each 8 ns window must end inside the run")

    def excursion(edge):
        m = (t >= edge) & (t <= edge + WINDOW)
        return vload[m] - idle(t, vload, edge - IDLE_SPAN, edge)

    doublets = [excursion(e) for e in rising]
    vpp = np.array([x.max() - x.min() for x in doublets])
    if not vpp[-1] > 0:
        raise MeasureError("last doublet has zero amplitude")
    quiet = all(np.abs(excursion(e)).max() <= QUIET_FRAC * vpp.mean() for e in falling)
    ok = quiet and all(well_formed(x) for x in doublets)
    f, mag = spectrum(t, vload, max(t[0], rising[-1] - 10e-9), min(t[-1], rising[-1] + 90e-9))
    peak_mhz, lf_rej_db, hf_rej_db = peak_and_rejection(f, mag)

    # latency: the trigger's 50% rise to the middle of the last doublet's middle lobe at half height
    tm = t[(t >= rising[-1]) & (t <= rising[-1] + WINDOW)]
    p = int(np.argmin(doublets[-1]))
    centre = 0.5 * sum(lobe_edges(tm, doublets[-1], p, 0.5 * doublets[-1][p]))

    # each doublet's peak from its own 20 ns window, first against last
    burst = [peak_and_rejection(*spectrum(t, vload, e + BURST_SPAN[0], e + BURST_SPAN[1]))[0]
             for e in (rising[0], rising[-1])]
    return {"doublet_ok": int(ok), "vpp_mv": vpp[-1] * 1e3, "peak_mhz": peak_mhz,
            "lf_rej_db": lf_rej_db, "hf_rej_db": hf_rej_db,
            "drift_pct": 100 * abs(vpp[-1] - vpp[-2]) / vpp[-1],
            "burst_drift_pct": 100 * abs(burst[1] - burst[0]) / burst[1],
            "latency_ns": (centre - rising[-1]) * 1e9}


def lobe_edges(t, x, p, level):
    """The crossings of level on either side of the peak at index p: the lobe's rise and fall."""
    try:
        return crossing(t, x, level, before=t[p]), crossing(t, x, level, after=t[p])
    except MeasureError:
        raise MeasureError("lobe does not return to its baseline inside the file") from None


def lobe_figures(t, i):
    """Charge, peak, FWHM and 10-90% rise/fall of one positive current lobe above a flat baseline."""
    tu, iu = _resample(t, i, t[0], t[-1])
    x = i - np.median(iu)
    p = int(np.argmax(x))
    peak = x[p]
    if not peak >= MIN_LOBE_A:
        raise MeasureError(f"no lobe: peak {peak:.3g} A is below {MIN_LOBE_A:g} A")
    if np.mean(iu - np.median(iu) > 0.1 * peak) > 0.25:
        raise MeasureError("file is not mostly idle: baseline unknown")
    ta, tb = lobe_edges(t, x, p, 0.0)
    m = (t > ta) & (t < tb)
    charge = np.trapezoid(np.concatenate([[0.0], x[m], [0.0]]), np.concatenate([[ta], t[m], [tb]]))
    c = {q: lobe_edges(t, x, p, q * peak) for q in (0.1, 0.5, 0.9)}
    return {"charge_pc": charge * 1e12, "peak_ma": peak * 1e3,
            "fwhm_ns": (c[0.5][1] - c[0.5][0]) * 1e9,
            "rise_ns": (c[0.9][0] - c[0.1][0]) * 1e9,
            "fall_ns": (c[0.1][1] - c[0.9][1]) * 1e9}


def shifter_figures(delays):
    """monotonic, step_ps, dnl_lsb of one shifter from its 16 delays d(0..15) in seconds."""
    try:
        d = np.asarray(delays, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("delays are not numbers") from None
    if d.shape != (16,) or not np.all(np.isfinite(d)):
        raise MeasureError(f"need 16 finite delays, got shape {d.shape}")
    span = d[-1] - d[0]
    if span == 0:
        raise MeasureError("d(15) == d(0): no delay range")
    steps = np.diff(d)
    mean = span / 15
    return {"monotonic": int(np.all(np.sign(steps) == np.sign(span))),
            "step_ps": abs(mean) * 1e12, "dnl_lsb": float(np.max(np.abs(steps / mean - 1)))}


def crosstalk(sweeps, victim):
    """Largest range of the victim's delay while another shifter steps over its 16 codes, in
    the victim's own mean step. sweeps[a] is a (16, n) array: every delay while a is swept."""
    own = sweeps[victim][:, victim]
    step = abs(own[-1] - own[0]) / 15
    if step == 0:
        raise MeasureError(f"shifter {victim + 1} has no delay range")
    ranges = [np.ptp(sweeps[a][:, victim]) for a in range(len(sweeps)) if a != victim]
    if not ranges:
        raise MeasureError("crosstalk needs at least two shifters")
    return float(max(ranges) / step)


def read_shifters(path):
    """Lines `swept code d1 .. dn` (delays in seconds of shifters 1 to n in one run; '#' starts a
    comment) -> list of (16, n) arrays, one a swept shifter; each needs codes 0..15 once."""
    table, width = {}, None
    try:
        with open(path) as fh:
            for n, ln in enumerate(fh, 1):
                fields = ln.split("#")[0].split()
                if not fields:
                    continue
                try:
                    values = [float(x) for x in fields]
                    if width is None:
                        width = len(values) - 2
                    s, c, d = values[0], values[1], values[2:]
                    if not (len(d) == width >= 1 and s.is_integer() and c.is_integer()
                            and 1 <= s <= width and np.all(np.isfinite(d))):
                        raise ValueError
                except ValueError:
                    raise MeasureError(f"{path}:{n}: not `swept code d1 .. dn`") from None
                codes = table.setdefault(int(s), {})
                if int(c) in codes:
                    raise MeasureError(f"{path}:{n}: shifter {int(s)} code {int(c)} repeated")
                codes[int(c)] = d
    except (OSError, UnicodeDecodeError) as e:
        raise MeasureError(f"{path}: cannot read: {e}") from None
    if width is None:
        raise MeasureError(f"{path}: no delays")
    for s in range(1, width + 1):
        if sorted(table.get(s, {})) != list(range(16)):
            raise MeasureError(f"{path}: shifter {s} does not have exactly codes 0..15")
    return [np.array([table[s][c] for c in range(16)]) for s in range(1, width + 1)]


def main(argv):
    if len(argv) != 3 or argv[1] not in ("tx", "lobe", "shifter"):
        print("usage: measure.py tx|lobe|shifter FILE", file=sys.stderr)
        return 1
    mode, path = argv[1], argv[2]
    try:
        if mode == "tx":
            w = read_waveforms(path, ["trig", "vload"])
            figures = [doublet_figures(w["time"], w["vload"], w["trig"])]
        elif mode == "lobe":
            w = read_waveforms(path, ["ilobe"])
            figures = [lobe_figures(w["time"], w["ilobe"])]
        else:
            sweeps = read_shifters(path)
            figures = [{**shifter_figures(sweeps[v][:, v]), "xtalk_lsb": crosstalk(sweeps, v)}
                       for v in range(len(sweeps))]
        if not all(np.isfinite(v) for fig in figures for v in fig.values()):
            raise MeasureError("a figure is not finite")
    except MeasureError as e:
        print(f"measure.py {mode}: {e}", file=sys.stderr)
        return 1
    for fig in figures:
        for name, value in fig.items():
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
