"""Sizing look-ups from the ngspice tables in build/sizing/.

Tables (written by the decks in this folder, run from the project root by `make tables`):
  gmid_{nfet,pfet}[_CORNER].dat   gm/ID sweep of a W = 5 um device at |VDS| = 0.9 V
                                  (gmid.sp, gmid_ss_cold.sp, gmid_ff_hot.sp)
  delay_n[_CORNER].dat            the cells' starved stage (falling output for a rising input):
                                  50 %-to-50 % delay by finger count and MIM side, and the delay
                                  of trig_rx's three inverters after it (delay.sp, delay_ss_cold.sp)
  delay_pgen[_CORNER].dat         the same stage at 20 fingers inside pgen's pulse path: the width
                                  of the NAND's low pulse by MIM side (same decks)
  triode_nfet.dat                 on-resistance of one pulser switch finger 1.5/0.15, gate at
                                  1.8 V, against its source voltage (triode.sp, tt only)
CORNER is "" for tt 27 C, "ss_cold" for ss -40 C, "ff_hot" for ff 85 C (gm/ID only).

Units: lengths and widths in um, currents in A, delays in s, voltages in V, resistances in ohm.
For the PMOS every voltage is a magnitude (|VGS|, |vth|).

Every loader refuses a missing file, an unparsed line, a non-finite value or a failed measure
(negative delay) with TableError: a table that cannot be read is never taken as a zero.
"""

from __future__ import annotations

import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "sizing"

DEVICES = ("nfet", "pfet")
CORNERS = ("tt", "ss_cold", "ff_hot")
GMID_COLUMNS = ("l_um", "vgs", "id_per_w", "gm", "gds", "gm_over_id", "vth")
W_CHAR_UM = 5.0  # width of the characterised device (gm and gds columns are for this W)


class TableError(RuntimeError):
    """A table is missing, malformed or outside its range."""


def _suffix(corner: str) -> str:
    if corner not in CORNERS:
        raise TableError(f"unknown corner {corner!r}; known: {', '.join(CORNERS)}")
    return "" if corner == "tt" else "_" + corner


def _read_numeric(path: Path, min_cols: int) -> tuple[list[str], np.ndarray]:
    """Read a whitespace table with a header line (optionally starting with '#')."""
    if not path.is_file():
        raise TableError(f"{path}: missing (run 'make tables' from the project root)")
    header: list[str] | None = None
    rows: list[list[float]] = []
    for n, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text:
            continue
        tokens = text.lstrip("#").split()
        if header is None:
            header = tokens
            continue
        try:
            row = [float(t) for t in tokens]
        except ValueError:
            raise TableError(f"{path}:{n}: unparsed line: {text!r}") from None
        if len(row) != len(header):
            raise TableError(f"{path}:{n}: {len(row)} values, header has {len(header)}")
        rows.append(row)
    if header is None or not rows:
        raise TableError(f"{path}: no data")
    if len(header) < min_cols:
        raise TableError(f"{path}: {len(header)} columns, expected at least {min_cols}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        bad = np.argwhere(~np.isfinite(data))[0]
        raise TableError(f"{path}: non-finite value in data row {bad[0] + 1}, column {header[bad[1]]}")
    return header, data


# gm/ID tables

_gmid_cache: dict[tuple[str, str], dict[float, dict[str, np.ndarray]]] = {}


def load_gmid(device: str, corner: str = "tt") -> dict[float, dict[str, np.ndarray]]:
    """Return {L_um: {column: array over VGS}} for one device and corner."""
    if device not in DEVICES:
        raise TableError(f"unknown device {device!r}; known: {', '.join(DEVICES)}")
    key = (device, corner)
    if key in _gmid_cache:
        return _gmid_cache[key]
    path = BUILD / f"gmid_{device}{_suffix(corner)}.dat"
    header, data = _read_numeric(path, len(GMID_COLUMNS))
    missing = [c for c in GMID_COLUMNS if c not in header]
    if missing:
        raise TableError(f"{path}: columns {missing} missing from header {header}")
    col = {c: data[:, header.index(c)] for c in GMID_COLUMNS}
    table: dict[float, dict[str, np.ndarray]] = {}
    for length in np.unique(col["l_um"]):
        sel = col["l_um"] == length
        block = {c: col[c][sel] for c in GMID_COLUMNS}
        order = np.argsort(block["vgs"])
        block = {c: v[order] for c, v in block.items()}
        if len(block["vgs"]) < 10 or np.any(np.diff(block["vgs"]) <= 0):
            raise TableError(f"{path}: L = {length} um: VGS sweep too short or repeated")
        if np.any(block["id_per_w"] <= 0):
            raise TableError(f"{path}: L = {length} um: non-positive drain current")
        table[float(length)] = block
    _gmid_cache[key] = table
    return table


def lengths(device: str, corner: str = "tt") -> list[float]:
    return sorted(load_gmid(device, corner))


def _at_gmid_one_l(block: dict[str, np.ndarray], gm_over_id: float) -> tuple[float, float, float]:
    """(VGS, ID/W, gds/ID) where gm/ID falls through gm_over_id on the strong-inversion side.

    gm/ID is not monotonic in VGS everywhere (leakage flattens it at the bottom of the sweep and
    the PMOS shows a hump in moderate inversion), so the crossing taken is the one at the
    highest VGS: the last sample with gm/ID >= target and the next one.
    """
    g = block["gm_over_id"]
    above = np.nonzero(g >= gm_over_id)[0]
    if len(above) == 0:
        raise TableError(f"gm/ID = {gm_over_id} is above the largest value in the table ({g.max():.3g})")
    i = above[-1]
    if i == len(g) - 1:
        raise TableError(f"gm/ID = {gm_over_id} is below the smallest value at VGS = 1.8 V ({g[-1]:.3g})")
    frac = (g[i] - gm_over_id) / (g[i] - g[i + 1])
    vgs = block["vgs"][i] + frac * (block["vgs"][i + 1] - block["vgs"][i])
    log_idw = np.log(block["id_per_w"][i]) + frac * (
        np.log(block["id_per_w"][i + 1]) - np.log(block["id_per_w"][i]))
    gds_id = block["gds"] / (block["id_per_w"] * W_CHAR_UM)
    gds_over_id = gds_id[i] + frac * (gds_id[i + 1] - gds_id[i])
    return float(vgs), float(np.exp(log_idw)), float(gds_over_id)


def _at_gmid(device: str, length: float, gm_over_id: float, corner: str) -> tuple[float, float, float]:
    """As _at_gmid_one_l, interpolating linearly in log(L) between the tabulated lengths."""
    table = load_gmid(device, corner)
    ls = sorted(table)
    if not ls[0] <= length <= ls[-1]:
        raise TableError(f"L = {length} um outside the table ({ls[0]} to {ls[-1]} um)")
    for lt in ls:
        if math.isclose(length, lt, rel_tol=1e-9):
            return _at_gmid_one_l(table[lt], gm_over_id)
    hi = next(k for k, lt in enumerate(ls) if lt > length)
    l0, l1 = ls[hi - 1], ls[hi]
    p0 = _at_gmid_one_l(table[l0], gm_over_id)
    p1 = _at_gmid_one_l(table[l1], gm_over_id)
    t = math.log(length / l0) / math.log(l1 / l0)
    vgs = p0[0] + t * (p1[0] - p0[0])
    idw = math.exp(math.log(p0[1]) + t * (math.log(p1[1]) - math.log(p0[1])))
    gds_id = math.exp(math.log(p0[2]) + t * (math.log(p1[2]) - math.log(p0[2])))
    return vgs, idw, gds_id


def id_per_w(device: str, length: float, gm_over_id: float, corner: str = "tt") -> float:
    """Drain current per um of width (A/um) at |VDS| = 0.9 V."""
    return _at_gmid(device, length, gm_over_id, corner)[1]


def width_for(device: str, length: float, gm_over_id: float, current: float, corner: str = "tt") -> float:
    """Width (um) that carries `current` (A) at the given L (um) and gm/ID (1/V)."""
    if current <= 0:
        raise TableError(f"current must be positive, got {current}")
    return current / id_per_w(device, length, gm_over_id, corner)


def vgs_for(device: str, length: float, gm_over_id: float, corner: str = "tt") -> float:
    """|VGS| (V) at the given L and gm/ID (independent of W and current at fixed gm/ID)."""
    return _at_gmid(device, length, gm_over_id, corner)[0]


def intrinsic_gain(device: str, length: float, gm_over_id: float, corner: str = "tt") -> float:
    """gm/gds at |VDS| = 0.9 V."""
    return gm_over_id / _at_gmid(device, length, gm_over_id, corner)[2]


def vdsat_like(gm_over_id: float) -> float:
    """The 2/(gm/ID) figure (V): the square-law VGS - Vth, a guide to the headroom needed."""
    if gm_over_id <= 0:
        raise TableError(f"gm/ID must be positive, got {gm_over_id}")
    return 2.0 / gm_over_id


def vth_figures(device: str, length: float, corner: str = "tt") -> dict[str, float]:
    """Three threshold-like figures at |VDS| = 0.9 V for one tabulated L.

    cc:    |VGS| where ID = 100 nA * W/L (constant-current definition)
    sqrt:  extrapolation of sqrt(ID) to zero from the point of its steepest slope
    model: the model's own vth output at the bottom of the sweep
    """
    block = load_gmid(device, corner)[length]
    vgs, idw = block["vgs"], block["id_per_w"]
    target = 100e-9 / length  # A/um
    # first crossing from below; ID is monotonic over the sweep above leakage
    j = int(np.argmax(idw >= target))
    if idw[j] < target or j == 0:
        raise TableError(f"{device} L = {length}: 100 nA*W/L not crossed in the sweep")
    f = (math.log(target) - math.log(idw[j - 1])) / (math.log(idw[j]) - math.log(idw[j - 1]))
    v_cc = vgs[j - 1] + f * (vgs[j] - vgs[j - 1])
    s = np.sqrt(idw)
    slope = np.gradient(s, vgs)
    k = int(np.argmax(slope))
    v_sqrt = vgs[k] - s[k] / slope[k]
    return {"cc": float(v_cc), "sqrt": float(v_sqrt), "model": float(block["vth"][0])}


# starved-stage delay tables

STAGE_COLUMNS = ("fingers", "mim_side_um", "delay_s", "inv3_s")
PGEN_COLUMNS = ("mim_side_um", "delay_s", "pw_s")
_stage_cache: dict[str, dict[str, np.ndarray]] = {}
_pgen_cache: dict[str, dict[str, np.ndarray]] = {}


def _check_header(path: Path, header: list[str], columns: tuple[str, ...]) -> None:
    if tuple(header) != columns:
        raise TableError(f"{path}: header {header}, expected {list(columns)}")


def _check_delays(path: Path, data: np.ndarray, first: int) -> None:
    """Refuse the -1 that the bench leaves where a measure found no crossing."""
    bad = np.argwhere(data[:, first:] <= 0)
    if len(bad):
        row = data[bad[0][0]]
        raise TableError(f"{path}: failed measure in the row {' '.join(f'{v:g}' for v in row)}")


def load_stage(corner: str = "tt") -> dict[str, np.ndarray]:
    """Return {'fingers': N (ascending), 'side': MIM side um (ascending), 'delay': [N, side] (s),
    'inv3': [N, side] (s)} from delay_n[_CORNER].dat."""
    if corner in _stage_cache:
        return _stage_cache[corner]
    if corner == "ff_hot":
        raise TableError("no delay table at ff_hot (the delay decks run tt and ss_cold)")
    path = BUILD / f"delay_n{_suffix(corner)}.dat"
    header, data = _read_numeric(path, len(STAGE_COLUMNS))
    _check_header(path, header, STAGE_COLUMNS)
    _check_delays(path, data, 2)
    fingers = np.unique(data[:, 0])
    sides = np.unique(data[:, 1])
    grids = {name: np.full((len(fingers), len(sides)), np.nan) for name in ("delay", "inv3")}
    for row in data:
        a = int(np.searchsorted(fingers, row[0]))
        b = int(np.searchsorted(sides, row[1]))
        if not np.isnan(grids["delay"][a, b]):
            raise TableError(f"{path}: N = {row[0]:g}, side = {row[1]:g} um appears twice")
        grids["delay"][a, b] = row[2]
        grids["inv3"][a, b] = row[3]
    if np.any(np.isnan(grids["delay"])):
        raise TableError(f"{path}: the fingers x side grid is incomplete")
    if len(fingers) < 2 or len(sides) < 2:
        raise TableError(f"{path}: need at least 2 finger counts and 2 sides")
    out = {"fingers": fingers, "side": sides, **grids}
    _stage_cache[corner] = out
    return out


def load_pgen(corner: str = "tt") -> dict[str, np.ndarray]:
    """Return {'side': MIM side um, 'delay': stage delay (s), 'pw': NAND low-pulse width (s)}."""
    if corner in _pgen_cache:
        return _pgen_cache[corner]
    if corner == "ff_hot":
        raise TableError("no delay table at ff_hot (the delay decks run tt and ss_cold)")
    path = BUILD / f"delay_pgen{_suffix(corner)}.dat"
    header, data = _read_numeric(path, len(PGEN_COLUMNS))
    _check_header(path, header, PGEN_COLUMNS)
    _check_delays(path, data, 1)
    order = np.argsort(data[:, 0])
    data = data[order]
    if np.any(np.diff(data[:, 0]) <= 0) or len(data) < 2:
        raise TableError(f"{path}: sides repeated or fewer than 2")
    out = {"side": data[:, 0], "delay": data[:, 1], "pw": data[:, 2]}
    _pgen_cache[corner] = out
    return out


def stage_row(fingers: float, corner: str = "tt") -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """(sides, delay, inv3) at one tabulated finger count."""
    t = load_stage(corner)
    hit = np.nonzero(np.isclose(t["fingers"], fingers))[0]
    if len(hit) == 0:
        raise TableError(f"N = {fingers:g} fingers is not in the table ({t['fingers'].tolist()})")
    return t["side"], t["delay"][hit[0]], t["inv3"][hit[0]]


# triode table of the pulser switch finger

TRIODE_COLUMNS = ("vs_v", "id_a", "ron_ohm")
_triode_cache: dict[str, np.ndarray] = {}


def load_triode() -> dict[str, np.ndarray]:
    if _triode_cache:
        return _triode_cache
    path = BUILD / "triode_nfet.dat"
    header, data = _read_numeric(path, len(TRIODE_COLUMNS) + 1)
    # wrdata writes the sweep column first
    missing = [c for c in TRIODE_COLUMNS if c not in header]
    if missing:
        raise TableError(f"{path}: columns {missing} missing from header {header}")
    col = {c: data[:, header.index(c)] for c in TRIODE_COLUMNS}
    if np.any(col["id_a"] <= 0) or np.any(np.diff(col["vs_v"]) <= 0):
        raise TableError(f"{path}: non-positive current or unsorted source voltage")
    _triode_cache.update(col)
    return _triode_cache


def ron_finger(vs: float) -> float:
    """On-resistance (ohm) of one 1.5/0.15 finger, gate at 1.8 V, source at vs (V), tt."""
    t = load_triode()
    if not t["vs_v"][0] <= vs <= t["vs_v"][-1]:
        raise TableError(f"source voltage {vs:.3g} V outside the triode table "
                         f"({t['vs_v'][0]:g} to {t['vs_v'][-1]:g} V)")
    return float(np.interp(vs, t["vs_v"], t["ron_ohm"]))


# gm/ID at a given current density

def at_density(device: str, length: float, idw: float, corner: str = "tt") -> dict[str, float]:
    """|VGS| and gm/ID where ID/W = idw (A/um) at a tabulated L, |VDS| = 0.9 V.

    ID/W rises with VGS over the whole sweep above leakage; the crossing taken is the last one
    from below, interpolated in log(ID/W).
    """
    table = load_gmid(device, corner)
    hit = [lt for lt in table if math.isclose(lt, length, rel_tol=1e-9)]
    if not hit:
        raise TableError(f"L = {length} um is not a tabulated length ({sorted(table)})")
    b = table[hit[0]]
    log_i = np.log(b["id_per_w"])
    below = np.nonzero(b["id_per_w"] <= idw)[0]
    if len(below) == 0 or below[-1] == len(log_i) - 1:
        raise TableError(f"ID/W = {idw:.3g} A/um outside the {device} L = {length} um sweep")
    k = int(below[-1])
    f = (math.log(idw) - log_i[k]) / (log_i[k + 1] - log_i[k])
    vgs = b["vgs"][k] + f * (b["vgs"][k + 1] - b["vgs"][k])
    gmid = b["gm_over_id"][k] + f * (b["gm_over_id"][k + 1] - b["gm_over_id"][k])
    return {"vgs": float(vgs), "gm_over_id": float(gmid)}


# command line

def summary() -> str:
    out = []
    for corner in CORNERS:
        for device in DEVICES:
            try:
                load_gmid(device, corner)
            except TableError as err:
                if corner == "tt":
                    raise
                out.append(f"[{corner}] {device}: no table ({err})")
                continue
            out.append(f"[{corner}] {device} at |VDS| = 0.9 V, W = 5 um")
            out.append("   L/um  Vth_cc  Vth_sqrt  vth_model  max gm/ID  gm/ID@1.8V  "
                       "VGS@gmid5  ID/W@gmid5 uA/um  gm/gds@gmid5")
            for length in lengths(device, corner):
                b = load_gmid(device, corner)[length]
                v = vth_figures(device, length, corner)
                out.append(
                    f"  {length:5.2f}  {v['cc']:6.3f}  {v['sqrt']:8.3f}  {v['model']:9.3f}  "
                    f"{b['gm_over_id'].max():9.1f}  {b['gm_over_id'][-1]:10.2f}  "
                    f"{vgs_for(device, length, 5.0, corner):9.3f}  "
                    f"{id_per_w(device, length, 5.0, corner) * 1e6:15.2f}  "
                    f"{intrinsic_gain(device, length, 5.0, corner):12.1f}")
    out.append("")
    for device in DEVICES:
        w = width_for(device, 2.0, 5.0, 40e-6)
        out.append(f"{device}: L = 2 um, gm/ID = 5, I = 40 uA -> W = {w:.2f} um, "
                   f"|VGS| = {vgs_for(device, 2.0, 5.0):.3f} V, 2/(gm/ID) = {vdsat_like(5.0):.2f} V")
    out.append("")
    for corner in ("tt", "ss_cold"):
        t = load_stage(corner)
        out.append(f"delay_n [{corner}]: stage delay / trig_rx's three inverters, ns; "
                   "rows N fingers (2 uA each), columns MIM side/um")
        out.append("    N  " + "".join(f"{sd:13.1f}" for sd in t["side"]))
        for a, n in enumerate(t["fingers"]):
            out.append(f"  {n:3.0f}  " + "".join(
                f"  {d * 1e9:5.3f}/{v * 1e9:5.3f}" for d, v in zip(t["delay"][a], t["inv3"][a])))
        g = load_pgen(corner)
        out.append(f"delay_pgen [{corner}] (N = 20): side/um, stage delay/ns, NAND low pulse/ns")
        for sd, d, w in zip(g["side"], g["delay"], g["pw"]):
            out.append(f"  {sd:4.1f}  {d * 1e9:6.3f}  {w * 1e9:6.3f}")
    out.append("")
    out.append("triode_nfet [tt]: one 1.5/0.15 finger, gate 1.8 V, VDS 50 mV: "
               + ", ".join(f"{ron_finger(v):.0f} ohm at VS = {v:g} V" for v in (0.0, 0.2, 0.3, 0.4)))
    return "\n".join(out)


def main(argv: list[str]) -> int:
    try:
        if len(argv) == 1:
            print(summary())
            return 0
    except TableError as err:
        print(f"tables.py: error: {err}", file=sys.stderr)
        return 1
    print("usage: python3 sizing/tables.py", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
