"""Table of the timing elements' delays over the corners, each as a ratio to its tt delay,
from the summary lines of `signoff sim sizing/element.toml element` (make elements)."""
import re
import sys

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "ff_hot_low_vdd", "ss_cold_high_vdd"]
COLUMNS = [("mid_ps", "(a) inverter midpoint"), ("gate_width_ps", "(b) pgen gate pulse"),
           ("lobe_fwhm_ps", "(b) lobe FWHM"), ("vbp_ps", "(c) nmos trip, vbp load"),
           ("rx_ps", "(d) nmos trip, local load (trig_rx)")]


def read(path):
    rows = {}
    for line in open(path):
        m = re.match(r"element (\w+): (.*)", line)
        if m:
            rows[m.group(1)] = {k: float(v) for k, v in re.findall(r"(\w+)=([-0-9.e+]+)", m.group(2))}
    return rows


def table(rows):
    missing = [c for c in CORNERS if c not in rows]
    if missing:
        raise SystemExit(f"elements: no figures at {', '.join(missing)}")
    tt = rows["tt"]
    out = ["| corner | " + " | ".join(name for _, name in COLUMNS) + " |",
           "|---" * (len(COLUMNS) + 1) + "|"]
    for c in CORNERS:
        cells = [f"{rows[c][k]:.0f} ps, {rows[c][k] / tt[k]:.3f}" for k, _ in COLUMNS]
        out.append(f"| {c} | " + " | ".join(cells) + " |")
    return "\n".join(out)


if __name__ == "__main__":
    print(table(read(sys.argv[1])))
