"""Known-answer tests of layout/fold.py on small netlists in Magic's format."""
import subprocess
import sys
from pathlib import Path

import pytest

LAYOUT = Path(__file__).resolve().parents[1] / "layout"
sys.path.insert(0, str(LAYOUT))
import fold as F  # noqa: E402

MAGIC = """* NGSPICE file created from cell_flat.ext - technology: sky130A

.subckt cell_flat d g vss
X0 d g a_1# vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=1.5 l=0.15
X1 a_1# g d vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.1 ps=1 w=1.5 l=0.15
X2 d g a_1# vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=1.5 l=0.15
X3 a_1# g d vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.1
+ ps=1 w=1.5 l=0.15
X4 a_1# vss vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1.5 l=0.5
X5 d vss sky130_fd_pr__cap_mim_m3_1 l=2 w=2
C0 d g 1.5f
C1 a_1# VSUBS 0.4f $ **FLOATING
.ends
"""
SCHEMATIC = ".subckt cell vss g d\nXM d g s vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=4\n.ends\n"


def run(tmp_path, magic=MAGIC, schematic=SCHEMATIC):
    (tmp_path / "m.spice").write_text(magic)
    (tmp_path / "s.spice").write_text(schematic)
    out = tmp_path / "out.spice"
    F.main(["fold.py", "cell", str(tmp_path / "m.spice"), str(tmp_path / "s.spice"), str(out)])
    return out.read_text()


def test_fingers_fold_into_one_device(tmp_path):
    text = run(tmp_path)
    mos = [l for l in text.splitlines() if l.startswith("XM")]
    assert len(mos) == 2
    f = mos[0].split()
    assert f[1:5] == ["a_1_", "g", "d", "vss"]
    p = dict(x.split("=") for x in f[6:])
    assert float(p["w"]) == pytest.approx(6.0)
    assert int(p["nf"]) == 4
    assert float(p["ad"]) == pytest.approx(0.8)
    assert float(p["as"]) == pytest.approx(0.4)
    assert "m" not in p


def test_other_lines_kept_and_ports_in_schematic_order(tmp_path):
    text = run(tmp_path)
    assert ".subckt cell vss g d" in text
    assert "d vss sky130_fd_pr__cap_mim_m3_1 l=2 w=2" in text
    assert " d g 1.5f" in text
    assert " a_1_ VSUBS 0.4f" in text and "FLOATING" not in text


def test_line_order_does_not_matter(tmp_path):
    lines = MAGIC.splitlines()
    head, body, tail = lines[:3], lines[3:-1], lines[-1:]
    joined = []
    for line in body:
        if line.startswith("+"):
            joined[-1] += "\n" + line
        else:
            joined.append(line)
    shuffled = "\n".join(head + joined[::-1] + tail) + "\n"
    assert run(tmp_path, magic=shuffled) == run(tmp_path)


def test_missing_port_fails(tmp_path):
    with pytest.raises(SystemExit):
        run(tmp_path, schematic=".subckt cell vss g d out\n.ends\n")


def test_garbled_netlist_fails(tmp_path):
    with pytest.raises(SystemExit):
        run(tmp_path, magic="X0 d g s vss sky130_fd_pr__nfet_01v8 ad=0.1\n")
    with pytest.raises(SystemExit):
        run(tmp_path, magic=".subckt cell_flat d g vss\nX0 d g s vss sky130_fd_pr__nfet_01v8 w=1\n.ends\n")


def test_command_line_usage():
    r = subprocess.run([sys.executable, str(LAYOUT / "fold.py")], capture_output=True, text=True)
    assert r.returncode != 0


RES_MAGIC = """.subckt term_flat vdd outp outn
X0 vdd outp sky130_fd_pr__res_generic_po w=12 l=12.4
X1 outn vdd sky130_fd_pr__res_generic_po w=12 l=12.4
X2 vdd vdd sky130_fd_pr__res_generic_po w=2 l=12.4
.ends
"""
RES_SCHEMATIC = """.subckt cell vdd outp outn
XRP vdd outp sky130_fd_pr__res_generic_po w=12 l=12.4 r={2*rcp1/35}
XRN vdd outn sky130_fd_pr__res_generic_po w=12 l=12.4 r={3*rcp1/35}
.ends
"""


def test_heads_carried_by_nets_and_size(tmp_path):
    text = run(tmp_path, RES_MAGIC, RES_SCHEMATIC)
    res = {tuple(sorted(l.split()[1:3])): l for l in text.splitlines() if "res_generic_po" in l}
    assert res[("outp", "vdd")].endswith("r={2*rcp1/35}")
    assert res[("outn", "vdd")].endswith("r={3*rcp1/35}")
    assert "r=" not in res[("vdd", "vdd")]


def test_heads_without_their_resistor_fail(tmp_path):
    magic = RES_MAGIC.replace("w=12 l=12.4\nX1", "w=11 l=12.4\nX1")
    with pytest.raises(SystemExit, match="heads"):
        run(tmp_path, magic, RES_SCHEMATIC)
