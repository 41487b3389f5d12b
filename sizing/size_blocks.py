#!/usr/bin/env python3
"""MANDOP's block sizes from the sizing tables, checked against the cells.

Run from anywhere after `make tables`:  python3 sizing/size_blocks.py  (or `make sizes`)

Prints one line per sized device, `cell device parameter value reason`, and figure lines in the
same form (gm/ID, VGS, on-resistance, DNL). The reason ends with what the netlist in cells/
carries. Every size except the MIM loads must equal the netlist's (same rounding); the MIM sides
are sized from the delay table and printed beside the netlist's side, with the difference said
plainly, since the netlists' loads were tuned in the block benches.

Exit status: 0 when every non-MIM size equals the netlist's and every check ran; 1 when a size
differs, a check fails, or a table, a cell or a kit parameter cannot be read (the reason goes to
stderr). A check that cannot run is never a pass.

Design figures used (the architecture, sections "Timing: the doublet recipe" and "Amplitude and
headroom"; the specification's lobe rows; the cells' comments):
  pulser unit current 4.0 mA, replica current 20 uA, switch on-resistance about 15 ohm;
  starving finger 0.5/0.5, vbn diode branch 10 uA over 5 diode fingers, 76 fingers a stage in trig_rx and 24 in pgen;
  shifter DAC x = 1/64 with pfet units on vbp whose current error is at most 4% and whose model
  bin keeps Pclm above zero at every process corner, local diode at gm/ID 8 drawn at twice W and
  L; tau0 = 0.62 ns, lobe FWHM 0.72 ns; termination 50 ohm at w = 12 um;
  supply decoupling damped to Q = 2 on the 2 nH bond-wire loop.
"""

from __future__ import annotations

import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tables as T  # noqa: E402

CELLS = T.ROOT / "cells"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
NUM = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"
RES = "sky130_fd_pr__res_generic_po"

# pulser
I_UNIT = 4.0e-3          # unit flat-top current (A)
I_REPLICA = 20e-6        # replica current in the bias block (A)
R_SWITCH = 17.0          # switch on-resistance aimed at (ohm): about 70 mV of the stack at 4 mA
GMID_MODERATE = (5.0, 15.0)  # gm/ID range taken as moderate inversion (1/V)
# pgen trip stage (tuned in the lobe bench): nmos 2/0.15, load 9 fingers 1/0.5 on pm
PGEN_TRIP = ((2.0, 0.15, 1), (9.0, 0.5, 9))
# replica gate levels and driver bias
I_VGL = 5e-6             # vgl and vgh branches (A)
IDLE_FRACTION = 1e-3     # a pulser idles at about this fraction of I_UNIT with its gate at vgl
FEED_STACK = 4           # driver feed: mirror fingers in series on vpg, about I_REPLICA / 4
# starving
I_DIODE = 10e-6          # vbn diode branch (A)
N_DIODE = 5              # fingers in the vbn diode
STARVE_FINGER = (0.5, 0.5)  # w, l of one starving finger (um)
SWITCH_L = 0.15          # always-on and bit switches: 0.5 um of switch a finger at L = 0.15
# trig_rx and pgen: the input switch sits on the starving fingers' drain, their source on vss, so
# the drain idles at vss and every edge starts from the same state; both end in pgen's nmos trip;
# trig_rx takes 76 fingers (152 uA) so that its 43 fF MIM, several times a drawn stage's wiring,
# gives tau0; the drawn pgen takes 24 (48 uA) with its 2 um MIM; both tuned in their benches
DRAIN_SIDE_FINGERS = {"trig_rx": 76, "pgen": 24}
TRIP_CELLS = ("trig_rx", "pgen")
PGEN_TABLE_FINGERS = 20  # the pgen delay table's stage
# timing targets (s)
TAU0 = 0.62e-9
LOBE_FWHM = 0.72e-9
# shifter
SHIFTER_X = 1 / 64        # dI / I0
UNIT_W_GRID = 0.1         # DAC unit widths tried from 1 um up, on this grid (um)
UNIT_SIGMA = 0.04         # largest 1-sigma current error of one unit, worst corner
FET_PROCESS = ("tt", "ss", "ff")
MODELCHECK = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")  # build/sizing/modelcheck/
DAC = ("XDB", "XD0", "XD1", "XD2", "XD3")
DIODE_GMID = 8.0          # local diode, and so the stage devices, near strong inversion
SHIFTER_SWITCH = (0.5, 0.15)      # pfet bit switch a unit, on the units' sources
SHIFTER_STAGE = (10.0, 2.0, 2)    # tuned: with the MIM it sets D0 for a 30 ps mean step
SHIFTER_DECAP = (400.0, 2.0, 40)  # tuned: local bias decoupling, about 3 pF
DIODE_SCALE = 2                   # local diode drawn with W and L doubled: same W/L, half the error
SHIFTER_SQUARE = ((1.0, 0.5, 1), (8.0, 0.5, 2))  # tuned: squaring nfet, pfet on the slow ramps
SHIFTER_BUFFER = ((1.3, 0.15, 1), (2.6, 0.15, 1), (2.0, 0.15, 1), (4.0, 0.15, 1))  # XO2 N P, XO3 N P
# termination
R_TERM = 50.0
W_TERM = 12.0
L_GRID_TERM = 0.1        # the termination's length is drawn to 0.1 um
TAU_OUT = 0.11e-9        # output pole: about 4 dB more rejection at 2 GHz than at the peak
C_PAD = 0.5e-12          # the bench's pad on each output, part of the pole
# supply decoupling
L_LOOP = 2e-9            # the vdd and vss bond wires of the benches, 1 nH each (H)
Q_DECAP = 2.0            # quality factor aimed at for the bond-wire loop on the decoupling
C_MOS_AREA = 7.9e-15     # nfet_01v8 gate at 1.8 V (F/um^2), ngspice AC at tt: taken as tuned
L_GRID_DAMP = 0.5        # the damping resistor's length is drawn to 0.5 um
# poly contacts across a res_generic_po head as Magic's generator draws them: 35 across 12 um
CONTACT_PITCH, CONTACT_SPAN = 0.34, 0.57


class SizingError(RuntimeError):
    """A cell, a stage or a kit parameter cannot be read."""


# netlists

@dataclass
class Device:
    name: str
    nodes: list[str]
    model: str
    params: dict[str, str] = field(default_factory=dict)

    def num(self, key: str, default: float | None = None) -> float:
        if key not in self.params:
            if default is None:
                raise SizingError(f"{self.name}: no {key}=")
            return default
        try:
            return float(self.params[key])
        except ValueError:
            raise SizingError(f"{self.name}: {key}={self.params[key]} is not a number") from None

    @property
    def nf(self) -> int:
        nf = self.num("nf", 1.0)
        if nf != int(nf) or nf < 1:
            raise SizingError(f"{self.name}: nf={nf:g}")
        return int(nf)

    @property
    def finger(self) -> tuple[float, float]:
        return round(self.num("w") / self.nf, 6), self.num("l")

    def geometry(self) -> str:
        nf = f" nf={self.nf}" if self.nf > 1 else ""
        return f"w={self.num('w'):g} l={self.num('l'):g}{nf}"


def parse_cell(path: Path) -> tuple[str, dict[str, Device]]:
    """One .subckt a file; every line is a comment, .subckt, .ends or an instance. Anything else
    stops the check (an unparsed line is never skipped)."""
    if not path.is_file():
        raise SizingError(f"{path}: missing")
    lines: list[str] = []
    for raw in path.read_text().splitlines():
        text = raw.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise SizingError(f"{path}: continuation without a line")
            lines[-1] += " " + text[1:]
        else:
            lines.append(text)
    name = None
    devices: dict[str, Device] = {}
    ended = False
    for text in lines:
        tokens = text.split()
        head = tokens[0].lower()
        if head == ".subckt":
            if name is not None:
                raise SizingError(f"{path}: a second .subckt")
            name = tokens[1]
            continue
        if head == ".ends":
            ended = True
            continue
        if name is None or ended:
            raise SizingError(f"{path}: line outside the subcircuit: {text!r}")
        if head[0] == "x":
            pos = [t for t in tokens[1:] if "=" not in t]
            params = dict(t.split("=", 1) for t in tokens[1:] if "=" in t)
            if len(pos) < 2:
                raise SizingError(f"{path}: unparsed instance {text!r}")
            dev = Device(tokens[0].upper(), pos[:-1], pos[-1], params)
        elif head[0] in "crl":
            if len(tokens) != 4:
                raise SizingError(f"{path}: unparsed element {text!r}")
            dev = Device(tokens[0].upper(), tokens[1:3], head[0], {"value": tokens[3]})
        else:
            raise SizingError(f"{path}: unparsed line {text!r}")
        if dev.name in devices:
            raise SizingError(f"{path}: {dev.name} appears twice")
        devices[dev.name] = dev
    if name is None or not ended:
        raise SizingError(f"{path}: no complete .subckt")
    return name, devices


def load_cells() -> dict[str, dict[str, Device]]:
    cells = {}
    for cell in ("bias", "pulser", "shifter", "trig_rx", "pgen", "term"):
        name, devices = parse_cell(CELLS / f"{cell}.spice")
        if name != cell:
            raise SizingError(f"cells/{cell}.spice holds .subckt {name}")
        cells[cell] = devices
    return cells


# kit parameters (read from the kit, so a changed kit shows)

def kit_param(relpath: str, pattern: str, what: str) -> float:
    path = KIT / relpath
    if not path.is_file():
        raise SizingError(f"{path}: missing (is PDK_ROOT right?)")
    m = re.search(pattern, path.read_text())
    if not m:
        raise SizingError(f"{path}: {what} not found")
    return float(m.group(1))


def kit_term() -> tuple[float, float]:
    """(sheet resistance ohm/sq, width change um) of res_generic_po at tt, nominal res."""
    rsh = kit_param("continuous/parameters_res_nom.spice",
                    r"\.param\s+sw_rp1\s*=\s*\{\s*" + NUM, "sw_rp1")
    poly_dw = kit_param("continuous/models_resistors.spice",
                        r"poly_dw\s*=\s*" + NUM + "u", "poly_dw")
    polycd = kit_param("continuous/parameters_fet_tt.spice",
                       r"\.param\s+sw_polycd\s*=\s*\{\s*" + NUM, "sw_polycd")
    formula = "r_tot = {sw_rp1*l/(w-1e6*(sw_polycd*4-poly_dw))+r}"
    if formula not in (KIT / "continuous/models_resistors.spice").read_text():
        raise SizingError(f"the kit's res_generic_po no longer reads {formula}")
    # w_eff = w - (4 polycd - poly_dw) in um
    return rsh, -(polycd * 1e6 * 4 - poly_dw)


def kit_contact() -> float:
    """rcp1, one poly contact's resistance (ohm) at the typical r+c corner."""
    return kit_param("rescap/res_typical__cap_typical.spice", r"rcp1\s*=\s*" + NUM, "rcp1")


def head_contacts(w: float) -> int:
    return math.floor((w - CONTACT_SPAN) / CONTACT_PITCH) + 1


def kit_mim() -> tuple[float, float]:
    """(capacitance per um^2 in F, added side in um) of cap_mim_m3_1, nominal."""
    ca = kit_param("continuous/parameters_cap_nom.spice",
                   r"\.param\s+sw_cap_mim_ca\s*=\s*\{\s*" + NUM, "sw_cap_mim_ca")
    dw = kit_param("continuous/parameters_cap_nom.spice",
                   r"\.param\s+sw_cap_mim_dw\s*=\s*\{\s*" + NUM, "sw_cap_mim_dw")
    return ca, dw * 1e6


# output

class Report:
    def __init__(self) -> None:
        self.differs: list[str] = []
        self.failed: list[str] = []
        self.mim: list[str] = []

    @staticmethod
    def line(cell: str, device: str, parameter: str, value: str, reason: str) -> None:
        print(f"{cell} {device} {parameter} {value} {reason}")

    def size(self, cell: str, device: str, parameter: str, value: str, reason: str,
             carried: str, equal: bool) -> None:
        """A non-MIM size: the reason ends with the netlist's value; a difference is counted."""
        if equal:
            tail = f"; netlist {carried}"
        else:
            tail = f"; netlist {carried}: DIFFERS"
            self.differs.append(f"{cell} {device} {parameter}: sized {value}, netlist {carried}")
        self.line(cell, device, parameter, value, reason + tail)

    def check(self, ok: bool, what: str) -> str:
        if not ok:
            self.failed.append(what)
            return "FAILS"
        return "ok"


def find(cell: dict[str, Device], name: str, cellname: str) -> Device:
    if name not in cell:
        raise SizingError(f"cells/{cellname}.spice: no {name}")
    return cell[name]


def geom_equal(dev: Device, w: float, l: float, nf: int) -> bool:
    return (math.isclose(dev.num("w"), w, abs_tol=1e-6) and math.isclose(dev.num("l"), l, abs_tol=1e-6)
            and dev.nf == nf)


def fmt_geom(w: float, l: float, nf: int) -> str:
    return f"w={w:g} l={l:g}" + (f" nf={nf}" if nf > 1 else "")


# pulser

def size_pulser(cells: dict[str, dict[str, Device]], rep: Report) -> None:
    pul, bias = cells["pulser"], cells["bias"]
    n = round(I_UNIT / I_REPLICA)
    # the mirror's finger is the replica's (bias XRM), the cascode's is the cascode replica's (XRC)
    xrm, xrc = find(bias, "XRM", "bias"), find(bias, "XRC", "bias")
    wf, lm = xrm.finger
    lc = xrc.finger[1]
    if xrc.finger[0] != wf:
        raise SizingError(f"bias XRC finger {xrc.finger} differs from XRM's {xrm.finger}")
    xmm, xmc, xms = (find(pul, k, "pulser") for k in ("XMM", "XMC", "XMS"))
    rep.size("pulser", "XMM", "fingers", f"{n}",
             f"mirror: I_unit / I_replica = {I_UNIT * 1e3:.1f} mA / {I_REPLICA * 1e6:.0f} uA, fingers "
             f"of the replica (bias XRM {wf:g}/{lm:g}): {fmt_geom(n * wf, lm, n)}",
             xmm.geometry(), geom_equal(xmm, n * wf, lm, n))
    idw = I_REPLICA / wf
    figs = {c: T.at_density("nfet", lm, idw, c) for c in ("tt", "ss_cold", "ff_hot")}
    g = figs["tt"]["gm_over_id"]
    lo, hi = GMID_MODERATE
    state = rep.check(lo <= g <= hi, f"pulser XMM gm/ID {g:.1f} outside {lo:g} to {hi:g}")
    rep.line("pulser", "XMM", "gm_over_id", f"{g:.1f}",
             f"{wf:g}/{lm:g} finger at {I_REPLICA * 1e6:.0f} uA ({idw * 1e6:.1f} uA/um), gm/ID table "
             f"(W = 5 um device, |VDS| = 0.9 V): tt {g:.1f}, ss_cold {figs['ss_cold']['gm_over_id']:.1f}, "
             f"ff_hot {figs['ff_hot']['gm_over_id']:.1f}; moderate inversion ({lo:g} to {hi:g}): {state}")
    vdsat = T.vdsat_like(g)
    rep.line("pulser", "XMM", "vgs_v", f"{figs['tt']['vgs']:.3f}",
             f"mirror VGS at {idw * 1e6:.1f} uA/um: tt {figs['tt']['vgs']:.3f} V, ss_cold "
             f"{figs['ss_cold']['vgs']:.3f} V, ff_hot {figs['ff_hot']['vgs']:.3f} V; 2/(gm/ID) = "
             f"{vdsat:.2f} V at tt")
    rep.size("pulser", "XMC", "fingers", f"{n}",
             f"cascode: as many fingers as the mirror (same current density), of the cascode "
             f"replica (bias XRC {wf:g}/{lc:g}): {fmt_geom(n * wf, lc, n)}",
             xmc.geometry(), geom_equal(xmc, n * wf, lc, n))
    cfig = {c: T.at_density("nfet", lc, idw, c) for c in ("tt", "ss_cold", "ff_hot")}
    rep.line("pulser", "XMC", "vgs_v", f"{cfig['tt']['vgs']:.3f}",
             f"cascode VGS at {idw * 1e6:.1f} uA/um, L = {lc:g} (|VDS| = 0.9 V in the table): tt "
             f"{cfig['tt']['vgs']:.3f} V, ss_cold {cfig['ss_cold']['vgs']:.3f} V, ff_hot "
             f"{cfig['ff_hot']['vgs']:.3f} V; gm/ID {cfig['tt']['gm_over_id']:.1f} at tt")
    # switch: its source sits on the mirror's drain, taken at the mirror's 2/(gm/ID), the lowest
    # the drain may go with the mirror still saturated
    ls = xms.finger[1]
    vs = vdsat
    r_f = T.ron_finger(vs)
    ns = math.ceil(r_f / R_SWITCH - 1e-9)
    r_f0 = T.ron_finger(0.0)
    carried_n = xms.nf
    r_carried = r_f / carried_n
    rep.size("pulser", "XMS", "fingers", f"{ns}",
             f"switch: one {wf:g}/{ls:g} finger is {r_f:.0f} ohm with its gate at 1.8 V and its source "
             f"at the mirror's 2/(gm/ID) = {vs:.2f} V (triode table, tt), so {R_SWITCH:g} ohm takes "
             f"{r_f / R_SWITCH:.1f} -> {ns} fingers ({fmt_geom(ns * wf, ls, ns)}); the netlist's "
             f"{carried_n} give {r_carried:.1f} ohm there, {r_carried * I_UNIT * 1e3:.0f} mV at "
             f"{I_UNIT * 1e3:.1f} mA",
             xms.geometry(), geom_equal(xms, ns * wf, ls, ns))
    rep.line("pulser", "XMS", "gate_top", "vgh",
             "the replica-clamped drive tops the gate near vgh (about 1.45 V at tt), not 1.8 V, so "
             "the on-resistance there is higher than below; the 40 fingers are kept, as they set "
             "the current's gate window (0.78 to 1.26 V at tt) and the charge the driver moves")
    rep.line("pulser", "XMS", "ron_ohm", f"{r_carried:.1f}",
             f"the netlist's {carried_n} fingers at source {vs:.2f} V; {r_f0 / carried_n:.1f} ohm with "
             f"the source at 0 (no body effect, gate-source 1.8 V), where {R_SWITCH:g} ohm would take "
             f"{math.ceil(r_f0 / R_SWITCH - 1e-9)} fingers")


# replica gate levels and the pgen driver

def size_driver(cells: dict[str, dict[str, Device]], rep: Report) -> None:
    bias, pul, pg = cells["bias"], cells["pulser"], cells["pgen"]
    xms, xrm = find(pul, "XMS", "pulser"), find(bias, "XRM", "bias")
    wf_sw, l_sw = xms.finger
    w_sw = xms.num("w")
    density = IDLE_FRACTION * I_UNIT / w_sw
    n = round(I_VGL / density / wf_sw)
    xgl = find(bias, "XGL", "bias")
    rep.size("bias", "XGL", "fingers", f"{n}",
             f"vgl diode: switch fingers {wf_sw:g}/{l_sw:g} at the density where the pulser's "
             f"{w_sw:g} um switch passes {IDLE_FRACTION:g} of {I_UNIT * 1e3:.1f} mA "
             f"({density * 1e6:.3f} uA/um), fed {I_VGL * 1e6:.1f} uA: {fmt_geom(n * wf_sw, l_sw, n)}",
             xgl.geometry(), geom_equal(xgl, n * wf_sw, l_sw, n))
    rep.line("pulser", "XMS", "idle_ua", f"{IDLE_FRACTION * I_UNIT * 1e6:.1f}",
             f"switch current with its gate at vgl, {IDLE_FRACTION:g} of the unit current")
    wf_m, l_m = xrm.finger
    # vgh: the replica stack at the replica's own density, so many fingers as 2.5 uA units
    k = round(I_VGL / 2.5e-6)
    for name, (w, l), what in (("XGH", (wf_sw, l_sw), "switch fingers"),
                               ("XGM", (wf_m, l_m), "mirror fingers (bias XRM)")):
        dev = find(bias, name, "bias")
        rep.size("bias", name, "geometry", fmt_geom(k * w, l, k),
                 f"vgh stack: {k} pulser {what} at {I_VGL * 1e6:.1f} uA, diode-connected",
                 dev.geometry(), geom_equal(dev, k * w, l, k))
    feed = [d for d in pg.values() if d.model == NFET and d.nodes[1] == "vpg"]
    ok = len(feed) == FEED_STACK and all(geom_equal(d, wf_m, l_m, 1) for d in feed)
    rep.size("pgen", "XFN", "stack", f"{FEED_STACK}",
             f"driver feed: {FEED_STACK} mirror fingers {wf_m:g}/{l_m:g} in series on vpg, about "
             f"{I_REPLICA / FEED_STACK * 1e6:.0f} uA of dc, the one reference whose current holds "
             "over the corners; vpg sees only their gates",
             f"{len(feed)} x " + ", ".join(sorted({d.geometry() for d in feed})), ok)
    for name in ("XDSP", "XDSN", "XCS"):
        dev = find(pg, name, "pgen")
        rep.line("pgen", name, "fingers", f"{dev.nf}",
                 f"taken as tuned in the lobe bench ({dev.geometry()}): the pull-up and pull-down "
                 "set the gate slew for 0.24 to 0.36 ns current edges at every corner; the clamp "
                 "tail exceeds the pull-up")
    dev = find(pg, "XTP", "pgen")
    rep.line("pgen", "XTP", "fingers", f"{dev.nf}",
             f"taken as tuned in the lobe bench ({dev.geometry()}): the detector trips early enough "
             "that the pull-down's overshoot ends near vgl, so the keepers draw little net charge "
             "from vgl")


# starved stages

@dataclass
class Stage:
    cell: str
    out: str
    inp: str
    mim: Device
    pin: Device          # PMOS input switch
    preset: Device       # PMOS reset fingers on vbp
    nin: Device          # NMOS input switch
    sq: tuple[Device, Device]  # squaring inverter (n, p)
    fingers: list[tuple[Device, Device | None]]  # (starving fingers, their switch or None)
    drain_side: bool = False  # input switch on the fingers' drain, fingers' source on vss


def find_stages(cellname: str, cell: dict[str, Device]) -> list[Stage]:
    """Every MIM whose node is the drain of NMOS fingers on vbn (source-side input switch), or of
    an NMOS input switch over fingers on vbn (drain-side input switch), with the devices around it."""
    stages = []
    for mim in (d for d in cell.values() if d.model == MIM):
        o = mim.nodes[0]
        if "vss" not in mim.nodes:
            raise SizingError(f"{cellname} {mim.name}: MIM not to vss")
        fdevs = [d for d in cell.values() if d.model == NFET and d.nodes[0] == o and d.nodes[1] == "vbn"]
        under = {d.nodes[2]: d for d in cell.values() if d.model == NFET and d.nodes[0] == o
                 and d.nodes[1] != "vbn" and d.nodes[2] != "vss"}
        below = {m: [f for f in cell.values() if f.model == NFET and f.nodes[0] == m
                     and f.nodes[1] == "vbn"] for m in under}
        below = {m: fs for m, fs in below.items() if fs}
        if not fdevs and not below:
            continue

        def one(devs: list[Device], what: str) -> Device:
            if len(devs) != 1:
                raise SizingError(f"{cellname} stage {o}: {len(devs)} devices for the {what}")
            return devs[0]

        pin = one([d for d in cell.values() if d.model == PFET and d.nodes[0] == o
                   and d.nodes[1] not in ("vbp", o)], "PMOS input switch")
        inp, t = pin.nodes[1], pin.nodes[2]
        preset = one([d for d in cell.values() if d.model == PFET and d.nodes[0] == t
                      and d.nodes[1] == "vbp" and d.nodes[2] == "vdd"], "PMOS reset fingers")
        fingers: list[tuple[Device, Device | None]] = []
        drain_side = not fdevs
        if drain_side:
            if len(below) != 1:
                raise SizingError(f"{cellname} stage {o}: {len(below)} switches over starving fingers")
            m, fs = next(iter(below.items()))
            nin = under[m]
            if nin.nodes[1] != inp:
                raise SizingError(f"{cellname} stage {o}: {nin.name}'s gate {nin.nodes[1]} is not the "
                                  f"input {inp}")
            for f in fs:
                if f.nodes[2] != "vss":
                    raise SizingError(f"{cellname} stage {o}: {f.name}'s source is {f.nodes[2]}, not vss")
                fingers.append((f, None))
        else:
            m = None
            for f in fdevs:
                sw = one([d for d in cell.values() if d.model == NFET and d.nodes[0] == f.nodes[2]
                          and d is not f], f"switch under {f.name}")
                if m is None:
                    m = sw.nodes[2]
                elif sw.nodes[2] != m:
                    raise SizingError(f"{cellname} stage {o}: switches end on {m} and {sw.nodes[2]}")
                fingers.append((f, sw))
            nin = one([d for d in cell.values() if d.model == NFET and d.nodes[0] == m
                       and d.nodes[1] == inp and d.nodes[2] == "vss"], "NMOS input switch")
        sqn = one([d for d in cell.values() if d.model == NFET and d.nodes[1] == o
                   and d is not nin], "squaring NMOS")
        sqps = [d for d in cell.values() if d.model == PFET and d.nodes[1] == o]
        if cellname in TRIP_CELLS and not sqps:
            # the stage trips at an nmos threshold against a mirror load on pm instead of an inverter
            sqps = [d for d in cell.values() if d.model == PFET and d.nodes[0] == sqn.nodes[0]
                    and d.nodes[1] == "pm"]
        sqp = one(sqps, "squaring PMOS")
        stages.append(Stage(cellname, o, inp, mim, pin, preset, nin, (sqn, sqp), fingers, drain_side))
    return stages


def size_starving(cells: dict[str, dict[str, Device]], rep: Report) -> dict[str, list[Stage]]:
    bias = cells["bias"]
    di = I_DIODE / N_DIODE
    wf, lf = STARVE_FINGER
    # the vbn diode: nfet devices with drain = gate = vbn, source vss
    diode = [d for d in bias.values() if d.model == NFET and d.nodes[:3] == ["vbn", "vbn", "vss"]]
    if not diode:
        raise SizingError("bias: no vbn diode (nfet with drain and gate on vbn, source on vss)")
    d_fingers = sum(d.nf for d in diode)
    d_geo = sorted({d.finger for d in diode})
    names = diode[0].name if len(diode) == 1 else f"{diode[0].name}-{diode[-1].name}"
    geos = [d.geometry() for d in diode]
    if len(set(geos)) == 1:
        carried = f"{len(diode)} x {geos[0]}" if len(diode) > 1 else geos[0]
    else:
        carried = ", ".join(geos)
    ok = d_fingers == N_DIODE and d_geo == [(wf, lf)]
    rep.size("bias", names, "fingers", f"{N_DIODE}",
             f"vbn diode: {N_DIODE} starving fingers {wf:g}/{lf:g} ({fmt_geom(N_DIODE * wf, lf, N_DIODE)}) "
             f"carrying the {I_DIODE * 1e6:.0f} uA branch, so one finger copies dI = {di * 1e6:.1f} uA; "
             f"a diode finger of another size copies another current",
             f"{d_fingers} fingers of {' and '.join(f'{w:g}/{l:g}' for w, l in d_geo)} ({carried})", ok)
    fig = {c: T.at_density("nfet", lf, di / wf, c) for c in ("tt", "ss_cold", "ff_hot")}
    rep.line("bias", names, "gm_over_id", f"{fig['tt']['gm_over_id']:.1f}",
             f"a {wf:g}/{lf:g} starving finger at {di * 1e6:.1f} uA ({di / wf * 1e6:.1f} uA/um), gm/ID "
             f"table (W = 5 um device): tt {fig['tt']['gm_over_id']:.1f}, ss_cold "
             f"{fig['ss_cold']['gm_over_id']:.1f}, ff_hot {fig['ff_hot']['gm_over_id']:.1f}; vbn "
             f"(its VGS) tt {fig['tt']['vgs']:.3f} V, ss_cold {fig['ss_cold']['vgs']:.3f} V, ff_hot "
             f"{fig['ff_hot']['vgs']:.3f} V")
    stages: dict[str, list[Stage]] = {}
    for cellname in ("trig_rx", "pgen"):
        found = find_stages(cellname, cells[cellname])
        if not found:
            raise SizingError(f"{cellname}: no starved stage found")
        stages[cellname] = found
        for st in found:
            if st.drain_side:
                n = DRAIN_SIDE_FINGERS.get(cellname)
                if n is None:
                    raise SizingError(f"{cellname} stage {st.out}: drain-side switch not expected here")
                fs = [f for f, _ in st.fingers]
                got = sum(f.nf for f in fs)
                ok = len(fs) == 1 and geom_equal(fs[0], n * wf, lf, n)
                rep.size(cellname, fs[0].name, "fingers", f"{n}",
                         f"stage {st.out}: {n} x {di * 1e6:.1f} uA = {n * di * 1e6:.0f} uA (chosen, taken as "
                         f"tuned), fingers {wf:g}/{lf:g} ({fmt_geom(n * wf, lf, n)}) with their source on "
                         f"vss under the input switch {st.nin.name}",
                         ", ".join(f.geometry() for f in fs) + (f" ({got} fingers)" if len(fs) > 1 else ""),
                         ok)
            else:
                raise SizingError(f"{cellname} stage {st.out}: input switch not on the fingers' drain")
            size_rest(cellname, st, rep)
    return stages


# shifter

def kit_avt(device: str) -> float:
    """Threshold matching constant of the device (V um), from the kit's matching table."""
    return kit_param("continuous/models_global.spice",
                     r"sw_mm_vth0_sky130_fd_pr__" + device + r"_01v8\s*=\s*" + NUM, f"{device} matching")


def kit_cd(process: str) -> dict[str, float]:
    """The corner's critical-dimension offsets sw_polycd and sw_activecd (m), corner_factor 1."""
    out = {}
    text = kit_text(f"continuous/parameters_fet_{process}.spice")
    for name in ("sw_polycd", "sw_activecd"):
        m = re.search(r"\.param\s+" + name + r"\s*=\s*\{\s*" + NUM + r"\s*\+\s*corner_factor\s*\*\s*"
                      + NUM + r"\s*\}", text)
        if not m:
            raise SizingError(f"parameters_fet_{process}.spice: {name} not found")
        out[name] = float(m.group(1)) + float(m.group(2))
    return out


def kit_text(relpath: str) -> str:
    path = KIT / relpath
    if not path.is_file():
        raise SizingError(f"{path}: missing (is PDK_ROOT right?)")
    return path.read_text()


_PFET_BINS: list[dict[str, str]] = []


def kit_pfet_bins() -> list[dict[str, str]]:
    """The pshort_model bins of pfet_01v8 (continuous models): each a dict of its card's keys."""
    if not _PFET_BINS:
        text = kit_text("continuous/models_fet.spice")
        m = re.search(r"^\.subckt\s+sky130_fd_pr__pfet_01v8\s(.*?)^\.ends\s+sky130_fd_pr__pfet_01v8\s*$",
                      text, re.S | re.M)
        if not m:
            raise SizingError("models_fet.spice: no subcircuit sky130_fd_pr__pfet_01v8")
        for num, card in re.findall(r"^\.model\s+pshort_model\.(\d+)\s+pmos\s*\n((?:\+.*\n?)*)",
                                    m.group(1), re.M):
            keys = dict(re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", re.sub(r"^\+", " ", card, flags=re.M)))
            keys["bin"] = num
            _PFET_BINS.append(keys)
        if not _PFET_BINS:
            raise SizingError("models_fet.spice: no pshort_model bins")
    return _PFET_BINS


def pfet_pclm(w: float, l: float, process: str) -> tuple[str, float]:
    """(bin, Pclm) of a pfet_01v8 finger w by l (um) at a process corner: the bin whose lmin <= l
    < lmax and wmin <= w < wmax, Pclm = pclm + lpclm / Leff + wpclm / Weff + ppclm / (Leff Weff)
    in metres (binunit 2), Leff = l - 2 lint, Weff = w - 2 wint with the corner's lint and wint."""
    cd = kit_cd(process)

    def value(card: dict[str, str], key: str) -> float:
        v = card.get(key, "0").strip("{}")
        for name, x in cd.items():
            v = v.replace(name, repr(x))
        if not re.fullmatch(r"[-+*/().0-9eE ]+", v):
            raise SizingError(f"pshort_model.{card['bin']}: {key} = {card.get(key)} cannot be read")
        return float(eval(v))  # noqa: S307 - numbers and operators only, checked above

    lm, wm = l * 1e-6, w * 1e-6
    for card in kit_pfet_bins():
        if value(card, "lmin") <= lm < value(card, "lmax") and value(card, "wmin") <= wm < value(card, "wmax"):
            if value(card, "binunit") != 2:
                raise SizingError(f"pshort_model.{card['bin']}: binunit {card.get('binunit')}, not metres")
            leff = lm - 2 * value(card, "lint")
            weff = wm - 2 * value(card, "wint")
            pclm = (value(card, "pclm") + value(card, "lpclm") / leff + value(card, "wpclm") / weff
                    + value(card, "ppclm") / (leff * weff))
            return card["bin"], pclm
    raise SizingError(f"no pfet_01v8 bin holds w={w:g} l={l:g}")


def model_check(corner: str) -> tuple[dict[str, list[str]], float | None]:
    """The BSIM4 parameter check's messages by shifter device at a corner, and the base's current
    (A) at code 15, from the model-check run (build/sizing/modelcheck/, `make tables`)."""
    log = T.BUILD / "modelcheck" / f"{corner}.log"
    out = T.BUILD / "modelcheck" / f"{corner}.bsim4v5.out"
    for f in (log, out):
        if not f.is_file():
            raise T.TableError(f"{f}: missing")
    msgs: dict[str, list[str]] = {}
    name, where = "", ""
    for ln in out.read_text().splitlines():
        m = re.match(r"Checking parameters for BSIM \S+ model xs\.(\w+):(\S+)", ln)
        if m:
            name, where = m.group(1).upper(), m.group(2)
        elif name and re.match(r"(Warning|Fatal):", ln.strip()):
            msgs.setdefault(name, []).append(f"{where} {ln.strip()}")
    text = log.read_text()
    m = re.search(r"@m\.xs\.xdb\.msky130_fd_pr__pfet_01v8\[id\]\s*=\s*" + NUM, text)
    return msgs, (float(m.group(1)) if m and "aborted" not in text else None)


def size_shifter(cells: dict[str, dict[str, Device]], rep: Report) -> None:
    sh, bias = cells["shifter"], cells["bias"]

    def dev(name: str, model: str, nodes: list[str]) -> Device:
        d = find(sh, name, "shifter")
        if d.model != model or d.nodes != nodes:
            raise SizingError(f"shifter {name}: {d.model} {' '.join(d.nodes)}, expected "
                              f"{model} {' '.join(nodes)}")
        return d

    # vbp: the bias block's diode of reset fingers, one finger's current at its density
    vbp_diode = [d for d in bias.values() if d.model == PFET and d.nodes[:3] == ["vbp", "vbp", "vdd"]]
    if len(vbp_diode) != 1:
        raise SizingError("bias: no single vbp diode (pfet with drain and gate on vbp, source on vdd)")
    pw, pl = vbp_diode[0].finger
    idw_vbp = I_DIODE / vbp_diode[0].nf / pw
    avt_p, avt_n = kit_avt("pfet"), kit_avt("nfet")

    # unit: at each tabulated L, the narrowest width from 1 um whose bin keeps Pclm above zero at
    # every process corner; the shortest L whose current error at vbp is then within UNIT_SIGMA
    unit = None
    for length in (lt for lt in T.lengths("pfet") if lt >= pl):
        uw = 1.0
        while not all(pfet_pclm(uw, length, p)[1] > 0 for p in FET_PROCESS):
            uw = round(uw + UNIT_W_GRID, 6)
            if uw > 3.0:
                raise SizingError(f"no pfet width up to 3 um keeps Pclm above zero at L = {length:g}")
        rows = {}
        for c in ("tt", "ss_cold", "ff_hot"):
            vgs = T.at_density("pfet", pl, idw_vbp, c)["vgs"]
            b = T.load_gmid("pfet", c)[length]
            rows[c] = (float(np.interp(vgs, b["vgs"], b["id_per_w"])),
                       float(np.interp(vgs, b["vgs"], b["gm_over_id"])))
        sigma = max(g for _, g in rows.values()) * avt_p / math.sqrt(uw * length)
        if sigma <= UNIT_SIGMA:
            unit = (length, uw, rows, sigma)
            break
    if unit is None:
        raise SizingError(f"no tabulated pfet length keeps a unit within {UNIT_SIGMA:.0%}")
    ul, uw, rows, sigma = unit
    i_unit = rows["tt"][0] * uw
    pclm = {p: pfet_pclm(uw, ul, p) for p in FET_PROCESS}
    below = round(uw - UNIT_W_GRID, 6)
    narrower = ""
    if below >= 1.0:
        bb, pb = pfet_pclm(below, ul, "ss")
        narrower = f"; at {below:g} um, bin {bb} gives {pb:.4f} at ss"
    rep.line("shifter", "unit", "w_um", f"{uw:g}",
             f"the narrowest width on {UNIT_W_GRID:g} um from 1 um whose model bin keeps Pclm above zero "
             f"at every process corner (the BSIM4 check stops a run on Pclm <= 0): bin {pclm['tt'][0]}, "
             "Pclm " + ", ".join(f"{p} {v:.4f}" for p, (_, v) in pclm.items()) + narrower)
    rep.line("shifter", "unit", "l_um", f"{ul:g}",
             f"pfet {uw:g}/L on vbp ({pw:g}/{pl:g} diode finger at {idw_vbp * 1e6:.1f} uA/um): the "
             f"shortest tabulated L whose current error, gm/ID x {avt_p * 1e3:.3f} mV um / sqrt(W L), "
             f"is within {UNIT_SIGMA:.0%}: {sigma:.1%} (gm/ID tt {rows['tt'][1]:.1f}, ss_cold "
             f"{rows['ss_cold'][1]:.1f}, ff_hot {rows['ff_hot'][1]:.1f}); {i_unit * 1e9:.0f} nA at tt "
             f"(ss_cold {rows['ss_cold'][0] * uw * 1e9:.0f}, ff_hot {rows['ff_hot'][0] * uw * 1e9:.0f}) "
             "from the W = 5 um table")

    # base and bits: 1/x units in one device, bit j 2^j units, each behind its switch
    n_base = round(1 / SHIFTER_X)
    xdb = dev("XDB", PFET, ["vbs", "vbp", "vdd", "vdd"])
    rep.size("shifter", "XDB", "fingers", f"{n_base}",
             f"base: 1 / x = {n_base} units ({fmt_geom(n_base * uw, ul, n_base)}), so x is a "
             "finger ratio", xdb.geometry(), geom_equal(xdb, n_base * uw, ul, n_base))
    for c in MODELCHECK:
        msgs, i_base = model_check(c)
        dac = {d: m for d, m in msgs.items() if d in DAC}
        if i_base is None and not dac:
            raise SizingError(f"build/sizing/modelcheck/{c}.log: no operating point")
        state = rep.check(not dac, f"shifter DAC model check at {c}: " + "; ".join(
            f"{d} {' '.join(m)}" for d, m in dac.items()))
        others = "; ".join(f"{d} {' '.join(m)}" for d, m in sorted(msgs.items()) if d not in DAC)
        unit_na = f"{i_base / n_base * 1e9:.1f}" if i_base is not None else "none"
        rep.line("shifter", "DAC", f"model_check_{c}", unit_na,
                 f"nA a unit (the base's current over {n_base}, code 15, vbp from a {pw:g}/{pl:g} diode finger "
                 f"at {idw_vbp * 1e6:.1f} uA/um) with the BSIM4 parameter check on (signoff runs it off): "
                 f"base and bits {'no message' if not dac else 'messages'}: {state}"
                 + (f"; other devices: {others}" if others else ""))
    sw, sl = SHIFTER_SWITCH
    for j in range(4):
        k = 2 ** j
        d = dev(f"XD{j}", PFET, ["vbs", "vbp", f"s{j}", "vdd"])
        rep.size("shifter", d.name, "fingers", f"{k}", f"bit {j}: 2^{j} units ({fmt_geom(k * uw, ul, k)})",
                 d.geometry(), geom_equal(d, k * uw, ul, k))
        s = dev(f"XS{j}", PFET, [f"s{j}", f"n{j}", "vdd", "vdd"])
        rep.size("shifter", s.name, "fingers", f"{k}",
                 f"bit {j} switch on the units' sources, gate b{j} inverted: {sw:g} um a unit, so every "
                 f"unit drops the same ({fmt_geom(k * sw, sl, k)})",
                 s.geometry(), geom_equal(s, k * sw, sl, k))

    inverters = [(dev(f"XK{j}N", NFET, [f"n{j}", f"b{j}", "vss", "vss"]), 0.65) for j in range(4)]
    inverters += [(dev(f"XK{j}P", PFET, [f"n{j}", f"b{j}", "vdd", "vdd"]), 1.3) for j in range(4)]
    bad = [f"{d.name} {d.geometry()}" for d, w in inverters if not geom_equal(d, w, 0.15, 1)]
    rep.size("shifter", "XK", "code_inverters", f"{len(inverters) - len(bad)}/{len(inverters)}",
             "code inverters for the pfet switches, the minimum 0.65/1.3 inverter",
             "as sized" if not bad else "; ".join(bad), not bad)

    # local diode at DIODE_GMID, the unit's L, fed the base current; drawn DIODE_SCALE times longer
    # and wider, since its threshold error moves both stages of the shifter the same way
    i_base = n_base * i_unit
    idw_n = T.id_per_w("nfet", ul, DIODE_GMID)
    wd = max(1, round(i_base / idw_n))
    xdn = dev("XDN", NFET, ["vbs", "vbs", "vss", "vss"])
    fig = T.at_density("nfet", ul, i_base / wd, "tt")
    wdd, ldd = DIODE_SCALE * wd, DIODE_SCALE * ul
    rep.size("shifter", "XDN", "w", f"{wdd:g}",
             f"local diode: {i_base * 1e6:.2f} uA of base at gm/ID {DIODE_GMID:g} and L = {ul:g} "
             f"({idw_n * 1e6:.2f} uA/um) takes {i_base / idw_n:.2f} um, whole um: {fmt_geom(wd, ul, 1)}, "
             f"gm/ID {fig['gm_over_id']:.1f}, vbs {fig['vgs']:.3f} V; drawn at {DIODE_SCALE} times W and L "
             f"(same W/L, past the table's longest L): {fmt_geom(wdd, ldd, 1)}, threshold error "
             f"{avt_n / math.sqrt(wdd * ldd) * 1e3:.2f} mV, current error "
             f"{fig['gm_over_id'] * avt_n / math.sqrt(wdd * ldd):.2%}",
             xdn.geometry(), geom_equal(xdn, wdd, ldd, 1))

    # taken as tuned
    w, l, nf = SHIFTER_DECAP
    xcb = dev("XCB", NFET, ["vss", "vbs", "vss", "vss"])
    rep.size("shifter", "XCB", "geometry", fmt_geom(w, l, nf),
             "tuned: local bias decoupling, an nfet to vss", xcb.geometry(), geom_equal(xcb, w, l, nf))
    w, l, nf = SHIFTER_STAGE
    for out, (name, sname, pname, rname, cname, inp, mid) in {
            "na": ("XAN", "XANI", "XAPI", "XAPR", "XAC", "in", "am"),
            "nc": ("XBN", "XBNI", "XBPI", "XBPR", "XBC", "nb", "bm")}.items():
        st = dev(name, NFET, [mid, "vbs", "vss", "vss"])
        rep.size("shifter", name, "geometry", fmt_geom(w, l, nf),
                 f"tuned: stage {out}'s one starving device on vbs (source on vss, so its channel "
                 "charge returns within the edge), with the MIM it sets D0",
                 st.geometry(), geom_equal(st, w, l, nf))
        mim = find(sh, cname, "shifter")
        rep.line("shifter", cname, "mim_side_um", f"{mim.num('w'):g}",
                 f"tuned: stage {out}'s load with the drawn cell's wiring, the 30 ps mean step in the "
                 "shifter bench with the shifter extracted (not from the delay table, whose stage is "
                 "trig_rx's)")
        sq, sqo = {"na": (("XI1N", "XI1P"), "nb"), "nc": (("XO1N", "XO1P"), "no1")}[out]
        (qnw, qnl, qnf), (qpw, qpl, qpf) = SHIFTER_SQUARE
        want = [(dev(pname, PFET, [out, inp, pname[1].lower() + "t", "vdd"]), 2.0, 0.15, 1),
                (dev(rname, PFET, [pname[1].lower() + "t", "vbp", "vdd", "vdd"]), 20.0, 0.5, 20),
                (dev(sname, NFET, [out, inp, mid, "vss"]), 4.0, 0.15, 2),
                (dev(sq[0], NFET, [sqo, out, "vss", "vss"]), qnw, qnl, qnf),
                (dev(sq[1], PFET, [sqo, out, "vdd", "vdd"]), qpw, qpl, qpf)]
        bad = [f"{d.name} {d.geometry()}" for d, w2, l2, nf2 in want if not geom_equal(d, w2, l2, nf2)]
        rep.size("shifter", f"stage_{out}", "stage_devices", f"{len(want) - len(bad)}/{len(want)}",
                 f"input switches 2/0.15 P and 4/0.15 nf=2 N, 20 reset fingers 1/0.5 (the delay table's "
                 f"stage); tuned: squaring {qnw:g}/{qnl:g} N and {qpw:g}/{qpl:g} nf={qpf} P, whose trip on "
                 f"the ramp is a delay: threshold errors {avt_n / math.sqrt(qnw * qnl) * 1e3:.1f} and "
                 f"{avt_p / math.sqrt(qpw * qpl) * 1e3:.1f} mV before the kit's short-device terms",
                 "as wanted" if not bad else "; ".join(bad), not bad)

    (bnw, bnl, bnf), (bpw, bpl, bpf), (onw, onl, onf), (opw, opl, opf) = SHIFTER_BUFFER
    want = [(dev("XO2N", NFET, ["no2", "no1", "vss", "vss"]), bnw, bnl, bnf),
            (dev("XO2P", PFET, ["no2", "no1", "vdd", "vdd"]), bpw, bpl, bpf),
            (dev("XO3N", NFET, ["out", "no2", "vss", "vss"]), onw, onl, onf),
            (dev("XO3P", PFET, ["out", "no2", "vdd", "vdd"]), opw, opl, opf)]
    bad = [f"{d.name} {d.geometry()}" for d, w2, l2, nf2 in want if not geom_equal(d, w2, l2, nf2)]
    rep.size("shifter", "XO", "output_buffer", f"{len(want) - len(bad)}/{len(want)}",
             f"tuned: output buffer {bnw:g}/{bpw:g} then {onw:g}/{opw:g} at L = {bnl:g}; the first is twice "
             "the minimum, as the squaring pfet's slower edge makes its threshold a delay too",
             "as wanted" if not bad else "; ".join(bad), not bad)

    x = SHIFTER_X
    rep.line("shifter", "DAC", "x", f"{x:.4f}", f"dI / I0, {n_base} units of base")
    rep.line("shifter", "DAC", "span", f"{15 * x:.3f}", "15 dI / I0")
    rep.line("shifter", "DAC", "dnl_lsb", f"{14 * x / (1 + x):.3f}",
             "systematic DNL of the inverse law d = d_fix + D0 / (1 + k x), 14x / (1 + x) at code 0")
    rep.line("shifter", "DAC", "dnl_sigma_lsb", f"{math.sqrt(15) * sigma:.3f}",
             f"1-sigma error of the 7 to 8 step, sqrt(15) unit errors of {sigma:.1%}")


def size_rest(cellname: str, st: Stage, rep: Report) -> None:
    """The switches, reset fingers and squaring devices must be the delay table's stage."""
    # the rest of the stage must be the delay table's stage
    sq = PGEN_TRIP if cellname in TRIP_CELLS else ((0.65, 0.15, 1), (1.3, 0.15, 1))
    want = [(st.pin, 2.0, 0.15, 1, "PMOS input switch"),
            (st.preset, 20.0, 0.5, 20, "reset fingers"),
            (st.nin, 4.0, 0.15, 2, "NMOS input switch"),
            (st.sq[0], *sq[0], "squaring NMOS"),
            (st.sq[1], *sq[1], "squaring PMOS")]
    bad = [f"{d.name} {d.geometry()}" for d, w, l, nf, _ in want if not geom_equal(d, w, l, nf)]
    about = ("input switches 2/0.15 P and 4/0.15 nf=2 N, 20 reset fingers 1/0.5, squaring "
             "0.65/1.3: the delay table's stage")
    if cellname == "pgen":
        about = ("input switches and reset fingers as the delay table's stage; the output trips "
                 "at an nmos threshold (2/0.15) against 9 mirror fingers 1/0.5 on pm, tuned in "
                 "the lobe bench so the width tracks vdd as the stage current does")
    elif cellname == "trig_rx":
        about = ("input switches and reset fingers as the delay table's stage; the output trips "
                 "as pgen's does, at an nmos threshold (2/0.15) against 9 fingers 1/0.5 on a local "
                 "pm at 5 uA a finger, so tau0 scales as the lobe width does")
    rep.size(cellname, f"stage_{st.out}", "stage_devices",
             f"{len(want) - len(bad)}/{len(want)}", about,
             "as wanted" if not bad else "; ".join(bad), not bad)


# MIM loads

def solve_side(sides: np.ndarray, values: np.ndarray, target: float, ca: float, dw: float
               ) -> tuple[float | None, str]:
    """MIM side (um) where values (s, against side) reach target, linear in the MIM's capacitance
    between table points; beyond the largest side, extrapolated from the last two points."""
    cap = np.where(sides > 0, ca * (sides + dw) ** 2, 0.0)
    if np.any(np.diff(values) <= 0):
        raise SizingError("the delay does not rise with the MIM side; cannot invert")
    if target < values[0]:
        return None, f"none: without MIM the table gives {values[0] * 1e9:.3f} ns, above the target"
    if target <= values[-1]:
        c = float(np.interp(target, values, cap))
        note = "interpolated"
    else:
        slope = (values[-1] - values[-2]) / (cap[-1] - cap[-2])
        c = float(cap[-1] + (target - values[-1]) / slope)
        note = f"extrapolated beyond the table's largest side {sides[-1]:g} um"
    if c <= 0:
        return 0.0, note
    return math.sqrt(c / ca) - dw, note


def value_at(sides: np.ndarray, values: np.ndarray, side: float, ca: float, dw: float) -> float:
    cap = np.where(sides > 0, ca * (sides + dw) ** 2, 0.0)
    c = ca * (side + dw) ** 2 if side > 0 else 0.0
    if c > cap[-1]:
        slope = (values[-1] - values[-2]) / (cap[-1] - cap[-2])
        return float(values[-1] + (c - cap[-1]) * slope)
    return float(np.interp(c, cap, values))


def size_mims(stages: dict[str, list[Stage]], rep: Report) -> None:
    ca, dw = kit_mim()
    n_of = {"pgen": PGEN_TABLE_FINGERS}
    curves = {}
    for corner in ("tt", "ss_cold"):
        pg = T.load_pgen(corner)
        curves[corner] = {"pgen": (pg["side"], pg["pw"])}
    # trig_rx's stage ends in the nmos trip, which the delay table (an inverter) does not hold
    for st in stages["trig_rx"]:
        w = st.mim.num("w")
        rep.line("trig_rx", st.mim.name, "mim_side_um", f"{w:g}",
                 f"stage {st.out}: {ca * (w + dw) ** 2 * 1e15:.0f} fF, four to eight times a drawn "
                 f"stage's 5 to 10 fF of wiring, at {DRAIN_SIDE_FINGERS['trig_rx']} fingers for "
                 f"tau0 = {TAU0 * 1e9:.2f} ns; tuned on sizing/element.sp and the tx bench (the "
                 "delay table's stage squares with an inverter, not the trip)")
    what = {
        "pgen": (LOBE_FWHM, f"lobe FWHM {LOBE_FWHM * 1e9:.2f} ns = the NAND's low pulse (stage, "
                            "squaring pair and NAND; the buffers and driver are not in the table, "
                            "and the cell's threshold trip is slower than the table's inverter, so "
                            f"its load was tuned on the extracted lobe bench at "
                            f"{DRAIN_SIDE_FINGERS['pgen']} fingers)"),
    }
    for cellname in ("pgen",):
        target, about = what[cellname]
        sides, vals = curves["tt"][cellname]
        side, note = solve_side(sides, vals, target, ca, dw)
        for st in stages[cellname]:
            w, l = st.mim.num("w"), st.mim.num("l")
            if not math.isclose(w, l):
                raise SizingError(f"{cellname} {st.mim.name}: MIM not square ({w:g} x {l:g})")
            tt_at = value_at(sides, vals, w, ca, dw)
            ss_sides, ss_vals = curves["ss_cold"][cellname]
            ss_at = value_at(ss_sides, ss_vals, w, ca, dw)
            if side is None:
                shown, diff = "none", True
                at_side = ""
            else:
                shown = f"{side:.2f}"
                diff = abs(side - w) > 0.05
                at_side = (f"; ss_cold at {side:.2f} um: "
                           f"{value_at(ss_sides, ss_vals, side, ca, dw) * 1e9:.3f} ns")
            verdict = (f"DIFFERS: the netlist's side is {abs(w - side):.2f} um "
                       f"{'below' if w < side else 'above'} the table's; the netlist's load was tuned "
                       "in the block benches (the signoff tx and lobe runs), not taken from this table"
                       if diff and side is not None else
                       "DIFFERS: the table has no side for the target; the netlist's load was tuned in "
                       "the block benches (the signoff tx and lobe runs)" if diff else
                       "equal within 0.05 um")
            rep.line(cellname, st.mim.name, "mim_side_um", shown,
                     f"stage {st.out} at {n_of[cellname]} fingers: {about}; tt table, {note}{at_side}; netlist "
                     f"{w:g} um, where the table gives {tt_at * 1e9:.3f} ns at tt and "
                     f"{ss_at * 1e9:.3f} ns at ss_cold: {verdict}")
            if diff:
                rep.mim.append(f"{cellname} {st.mim.name}: table {shown} um, netlist {w:g} um")


# termination

def find_model(cell: dict[str, Device], name: str, cellname: str, model: str) -> Device:
    dev = find(cell, name, cellname)
    if dev.model != model:
        raise SizingError(f"{cellname} {name}: model {dev.model}, expected {model}")
    return dev


def size_term(cells: dict[str, dict[str, Device]], rep: Report) -> None:
    rsh, dw = kit_term()
    w_eff = W_TERM + dw
    l_exact = R_TERM * w_eff / rsh
    l_drawn = round(round(l_exact / L_GRID_TERM) * L_GRID_TERM, 6)
    r_drawn = rsh * l_drawn / w_eff
    for name in ("XRP", "XRN"):
        dev = find_model(cells["term"], name, "term", RES)
        ok = math.isclose(dev.num("w"), W_TERM) and math.isclose(dev.num("l"), l_drawn)
        rep.size("term", name, "l", f"{l_drawn:g}",
                 f"R = {rsh:g} ohm/sq x l / (w {dw:+.3f} um) at w = {W_TERM:g} um (the kit's nominal "
                 f"sheet resistance and width bias): {R_TERM:g} ohm at l = {l_exact:.3f} um, drawn to "
                 f"{L_GRID_TERM:g} um: {r_drawn:.2f} ohm at 27 C",
                 f"w={dev.num('w'):g} l={dev.num('l'):g}", ok)

    # output pole: the termination in parallel with half the load, against the MIM and the pad
    ca, cdw = kit_mim()
    r_out = R_TERM / 2
    c_mim = TAU_OUT / r_out - C_PAD
    # four equal units a side: the MIM generator draws squares up to 30 um
    units = 4
    side = round(math.sqrt(c_mim / units / ca) - cdw)
    for name in [f"{p}{k}" for p in ("XCP", "XCN") for k in range(1, units + 1)]:
        dev = find_model(cells["term"], name, "term", MIM)
        ok = math.isclose(dev.num("w"), side) and math.isclose(dev.num("l"), side)
        rep.size("term", name, "side_um", f"{side:g}",
                 f"tau {TAU_OUT * 1e9:.2f} ns on {r_out:g} ohm (the termination and half the load) "
                 f"less the {C_PAD * 1e12:g} pF pad: {c_mim * 1e12:.2f} pF of MIM, {units} squares "
                 f"of {side:g} um", f"w={dev.num('w'):g} l={dev.num('l'):g}", ok)


# supply decoupling

def size_decap(rep: Report) -> None:
    name, cell = parse_cell(CELLS / "decap.spice")
    if name != "decap":
        raise SizingError(f"cells/decap.spice holds .subckt {name}")
    ca, dw = kit_mim()
    mos = [d for d in cell.values() if d.model == NFET]
    mim = [d for d in cell.values() if d.model == MIM]
    if not mos or not mim:
        raise SizingError("decap: no MOS bank or no MIM")
    c_mos = sum(d.num("w") * d.num("l") for d in mos) * C_MOS_AREA
    c_mim = sum((d.num("w") + dw) * (d.num("l") + dw) for d in mim) * ca
    c_all = c_mos + c_mim
    z0 = math.sqrt(L_LOOP / c_all)
    r_damp = z0 / Q_DECAP
    rsh, rdw = kit_term()
    dev = find_model(cell, "XRD", "decap", RES)
    w = dev.num("w")
    n = head_contacts(w)
    heads = 2 * kit_contact() / n
    l_exact = (r_damp - heads) * (w + rdw) / rsh
    l_drawn = round(round(l_exact / L_GRID_DAMP) * L_GRID_DAMP, 6)
    rep.size("decap", "XRD", "l", f"{l_drawn:g}",
             f"bank {c_mos * 1e12:.0f} pF of MOS and {c_mim * 1e12:.0f} pF of MIM (taken as tuned in "
             f"the shifter and tx benches) on the {L_LOOP * 1e9:g} nH bond-wire loop: Z0 = "
             f"{z0:.2f} ohm, so {r_damp:.2f} ohm for Q = {Q_DECAP:g}; less {heads:.3f} ohm of heads "
             f"({n} contacts an end), l = {l_exact:.2f} um at w = {w:g} um, drawn to {L_GRID_DAMP:g} um",
             f"w={w:g} l={dev.num('l'):g}", math.isclose(dev.num("l"), l_drawn))
    r_heads = f"{{2*rcp1/{n}}}"
    rep.size("decap", "XRD", "r", r_heads, f"two heads of {n} contacts, rcp1 each at the corner",
             f"r={dev.params.get('r', '')}", dev.params.get("r") == r_heads)



def main() -> int:
    rep = Report()
    try:
        cells = load_cells()
        size_pulser(cells, rep)
        size_driver(cells, rep)
        stages = size_starving(cells, rep)
        size_shifter(cells, rep)
        size_mims(stages, rep)
        size_term(cells, rep)
        size_decap(rep)
    except (T.TableError, SizingError) as err:
        print(f"size_blocks.py: error: {err}", file=sys.stderr)
        if isinstance(err, T.TableError):
            print("size_blocks.py: the tables are made by `make tables` from the project root",
                  file=sys.stderr)
        return 1
    if rep.mim:
        print("size_blocks.py: MIM sides that differ from the delay table (reported, not a failure): "
              + "; ".join(rep.mim), file=sys.stderr)
    status = 0
    if rep.differs:
        print(f"size_blocks.py: {len(rep.differs)} non-MIM size(s) differ from the netlists: "
              + "; ".join(rep.differs), file=sys.stderr)
        status = 1
    if rep.failed:
        print("size_blocks.py: failed check(s): " + "; ".join(rep.failed), file=sys.stderr)
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
