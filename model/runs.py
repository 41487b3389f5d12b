import re
from pathlib import Path

import numpy as np

from model import Lobe, ModelError, Network, measure

DECKS = Path(__file__).resolve().parent / "decks"
SEEDS = range(1, 17)
DEFAULT_CODE = 8
IREF = 20e-6


def code_pins(code):
    """The shifter's bit pins b0 to b3 for a code, tied to the supply pads."""
    return " ".join("vddi" if code >> b & 1 else "vssi" for b in range(4))


def mismatch_header(header, seed):
    """signoff's header for the corner, with mismatch on and a fixed seed."""
    text, n1 = re.subn(r"(?m)^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", header)
    text, n2 = re.subn(r"(?m)^\.option seed=\d+", f".option seed={seed}", text)
    if n1 != 1 or n2 != 1:
        raise ModelError("header: no single MC_MM_SWITCH=0 and seed line to turn mismatch on")
    return text


class Runner:
    """Runs the model's block decks at one corner, each in its own folder under workdir."""

    def __init__(self, workdir, header, netlist, root, iref=IREF):
        self.workdir = Path(workdir).resolve()
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.root = Path(root).resolve()
        self.iref = iref
        self.workdir.mkdir(parents=True, exist_ok=True)

    def run(self, deck, tag, seed=None, codes=(DEFAULT_CODE,) * 3):
        folder = self.workdir / tag
        folder.mkdir(exist_ok=True)
        header = self.header
        if seed is not None:
            header = folder / "header.spice"
            header.write_text(mismatch_header(self.header.read_text(), seed))
        text = (DECKS / f"{deck}.sp").read_text()
        text = (text.replace(".include HEADER", f".include {header}")
                .replace(".include NETLIST", f".include {self.netlist}")
                .replace("ROOT/", f"{self.root}/")
                .replace(" IREF\n", f" {self.iref * 1e6:.6g}u\n"))
        for k, code in enumerate(codes, 1):
            text = text.replace(f" CODE{k} ", f" {code_pins(code)} ")
        if re.search(r"\b(CODE\d|IREF|HEADER|NETLIST)\b", text):
            raise ModelError(f"{deck}.sp: a placeholder is left in the deck")
        (folder / "run.sp").write_text(text)
        measure.run_ngspice(folder / "run.sp")
        return folder


def trigger_time(t, trig):
    rising, _ = measure.trigger_edges(t, trig)
    if len(rising) != 1:
        raise ModelError(f"{len(rising)} rising trigger edges, expected one")
    return rising[0]


def lane(folder, vdd):
    """The lane run: unit a's lobe, and each unit's (peak, FWHM, 50% rise after the shifter's
    output edge), a and b in rows."""
    w = measure.read_waveforms(folder / "lane.dat", ["ilobe", "ilobeb", "vs"])
    ts = measure.crossing(w["time"], w["vs"], vdd / 2, after=0.0)
    lobes = [Lobe(w["time"], w[k]) for k in ("ilobe", "ilobeb")]
    if not all(ts < lobe.t_rise for lobe in lobes):
        raise ModelError("a lobe rises before the shifter's output switches")
    return lobes[0], np.array([[lobe.height, lobe.width, lobe.t_rise - ts] for lobe in lobes])


def spread(lanes, pairs):
    """Spread of the lane timing and of the units' (peak, FWHM, rise) from seeded runs.

    lanes: (runs, 3) lane times; pairs: (runs, 2, 3) the two units of the lane run of the same
    seed. The bias is the first instance of both decks, so one seed gives both runs the same bias
    draw. The two units of a run share it and see their own mismatch, so the local part is
    cov(a - b) / 2; the shared part is the joint covariance of the lane times and (a + b) / 2, less
    half the local part on the units.
    Returns the shared (6, 6) covariance of (t1, t2, t3, peak, FWHM, rise) and the local (3, 3).
    """
    a, b = pairs[:, 0], pairs[:, 1]
    local = np.cov((a - b).T) / 2
    shared = np.cov(np.hstack([lanes, (a + b) / 2]).T)
    shared[3:, 3:] -= local / 2
    value, vector = np.linalg.eigh(shared)
    return vector @ np.diag(np.clip(value, 0, None)) @ vector.T, local


def timing(folder, vdd):
    """Trigger to each shifter's output edge."""
    w = measure.read_waveforms(folder / "timing.dat", ["trig", "vs1", "vs2", "vs3"])
    t0 = trigger_time(w["time"], w["trig"])
    return np.array([measure.crossing(w["time"], w[k], vdd / 2, after=t0) - t0
                     for k in ("vs1", "vs2", "vs3")])


def network(folder):
    p, n = (measure.read_waveforms(folder / f"network_{side}.dat", ["hr", "hi"], "frequency")
            for side in ("p", "n"))
    if not np.array_equal(p["frequency"], n["frequency"]):
        raise ModelError("network: the two runs' frequencies differ")
    return Network(p["frequency"], p["hr"] + 1j * p["hi"], n["hr"] + 1j * n["hi"])


def transmitter(folder):
    """The transistors' doublet: its spectral peak and peak-to-peak, as the tx bench measures them."""
    w = measure.read_waveforms(folder / "tx.dat", ["trig", "vload"])
    t, v = w["time"], w["vload"]
    edge = trigger_time(t, w["trig"])
    f, mag = measure.spectrum(t, v, edge - 5e-9, t[-1])
    peak, lf, hf = measure.peak_and_rejection(f, mag)
    m = t >= edge
    return {"peak_mhz": peak, "lf_rej_db": lf, "hf_rej_db": hf, "vpp_mv": np.ptp(v[m]) * 1e3,
            "t": t, "v": v, "edge": edge}
