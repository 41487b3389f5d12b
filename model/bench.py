#!/usr/bin/env python3
import json
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import jitter  # noqa: E402
import runs  # noqa: E402
from model import DT, UNITS, ModelError, Transmitter, figures, load_voltage, measure  # noqa: E402

DRAWS = 10000
CODES = range(16)


def build(runner, vdd):
    """The model's parameters at this corner, from its block runs."""
    net = runs.network(runner.run("network", "network"))
    lobe, unit = runs.lane(runner.run("lane", "lane"), vdd)
    unit = unit[0]
    lane_time = runs.timing(runner.run("timing", "timing"), vdd)
    units = np.array([runs.lane(runner.run("lane", f"lane_seed{s}", s), vdd)[1] for s in runs.SEEDS])
    lanes = np.array([runs.timing(runner.run("timing", f"timing_seed{s}", s), vdd) for s in runs.SEEDS])
    noise = jitter.estimate(runner.workdir / "noise", runner.header, runner.netlist, runner.root,
                            code=runs.DEFAULT_CODE)
    tx = Transmitter(lobe, net, lane_time, unit, *runs.spread(lanes, units), noise["jitter_ps"] * 1e-12)
    return tx, noise


def sigmas(cov):
    s = np.sqrt(np.diag(cov))
    return {"peak_ma": s[0] * 1e3, "fwhm_ns": s[1] * 1e9, "rise_after_shifter_ps": s[2] * 1e12}


def code_space(runner, tx, vdd):
    """The nominal peak at every code of the three shifters, from each shifter's delay at each code."""
    times = np.array([runs.timing(runner.run("timing", f"timing_code{c}", codes=(c, c, c)), vdd)
                      for c in CODES])
    c1, c2, c3 = (a.ravel() for a in np.meshgrid(CODES, CODES, CODES, indexing="ij"))
    lane = np.array([u[0] for u in UNITS])
    lane_time = np.stack([times[c1, 0], times[c2, 1], times[c3, 2]], axis=1)
    rise = lane_time[:, lane] + tx.unit[2]
    height = np.full_like(rise, tx.unit[0])
    width = np.full_like(rise, tx.unit[1])
    peak = np.concatenate([figures(tx.lobe, tx.net, rise[k:k + 512], height[k:k + 512],
                                   width[k:k + 512])["peak_mhz"] for k in range(0, len(rise), 512)])
    np.savetxt(runner.workdir.parent / "code_space.dat", np.column_stack([c1, c2, c3, peak]),
               fmt="%d %d %d %.0f", header="code1 code2 code3 peak_mhz", comments="")
    np.savetxt(runner.workdir.parent / "shifter_delays.dat", np.column_stack([list(CODES), times * 1e12]),
               fmt="%d %.2f %.2f %.2f", header="code lane1_ps lane2_ps lane3_ps", comments="")
    i, j = int(np.argmin(peak)), int(np.argmax(peak))
    return {"code_peak_min_mhz": float(peak[i]), "code_peak_max_mhz": float(peak[j]),
            "codes_at_min": [int(c1[i]), int(c2[i]), int(c3[i])],
            "codes_at_max": [int(c1[j]), int(c2[j]), int(c3[j])]}


def main():
    env = os.environ
    out = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    iref = float(env.get("MANDOP_MODEL_IREF", runs.IREF))
    runner = runs.Runner(out / "blocks", env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], Path.cwd(), iref)
    tx, noise = build(runner, vdd)
    ref = runs.transmitter(runner.run("tx", "tx"))

    nominal = {k: float(v[0]) for k, v in tx.doublet().items()}
    yield_pct, draws = tx.yield_pct(DRAWS)
    result = {
        "peak_mhz": nominal["peak_mhz"], "vpp_mv": nominal["vpp_mv"],
        "lf_rej_db": nominal["lf_rej_db"], "hf_rej_db": nominal["hf_rej_db"],
        "tx_peak_mhz": ref["peak_mhz"], "tx_vpp_mv": ref["vpp_mv"],
        "peak_err_pct": 100 * abs(nominal["peak_mhz"] - ref["peak_mhz"]) / ref["peak_mhz"],
        "vpp_err_pct": 100 * abs(nominal["vpp_mv"] - ref["vpp_mv"]) / ref["vpp_mv"],
        "jitter_ps": noise["jitter_ps"],
        "yield_pct": yield_pct,
        "draw_peak_min_mhz": draws["peak_mhz"].min(), "draw_peak_max_mhz": draws["peak_mhz"].max(),
        "draw_vpp_min_mv": draws["vpp_mv"].min(),
        "vpp_3sigma_mv": draws["vpp_mv"].mean() - 3 * draws["vpp_mv"].std(),
    }

    rise, height, width = tx.nominal()
    wave = load_voltage(tx.lobe, tx.net, rise, height, width)[0]
    t_model = rise.min() - 5e-9 + np.arange(len(wave)) * DT
    np.savetxt(out / "doublet_model.dat", np.column_stack([t_model, wave]),
               header="time_after_trigger vload", comments="")
    m = (ref["t"] >= ref["edge"] - 5e-9)
    np.savetxt(out / "doublet_tx.dat", np.column_stack([ref["t"][m] - ref["edge"], ref["v"][m]]),
               header="time_after_trigger vload", comments="")
    np.savetxt(out / "draws.dat", np.column_stack([draws[k] for k in
               ("peak_mhz", "vpp_mv", "lf_rej_db", "hf_rej_db", "doublet_ok")]),
               header="peak_mhz vpp_mv lf_rej_db hf_rej_db doublet_ok", comments="")
    params = {"lane_time_ps": (tx.lane_time * 1e12).tolist(),
              "lane_sigma_ps": (np.sqrt(np.diag(tx.shared_cov)[:3]) * 1e12).tolist(),
              "unit": {"peak_ma": tx.unit[0] * 1e3, "fwhm_ns": tx.unit[1] * 1e9,
                       "rise_after_shifter_ps": tx.unit[2] * 1e12},
              "unit_sigma_shared": sigmas(tx.shared_cov[3:, 3:]),
              "unit_sigma_local": sigmas(tx.local_cov),
              "jitter": {k: float(v) for k, v in noise.items() if np.isscalar(v)},
              "jitter_stages": noise["stages"],
              "figures": result}
    if env.get("MANDOP_MODEL_RECORD") == "codes":
        params["code_space"] = code_space(runner, tx, vdd)
        result["code_peak_min_mhz"] = params["code_space"]["code_peak_min_mhz"]
        result["code_peak_max_mhz"] = params["code_space"]["code_peak_max_mhz"]
    params["iref_ua"] = iref * 1e6
    (out / "model.json").write_text(json.dumps(params, indent=1) + "\n")
    for name, value in result.items():
        if not np.isfinite(value):
            raise ModelError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError, OSError, ValueError) as e:
        print(f"model: {e}", file=sys.stderr)
        sys.exit(1)
