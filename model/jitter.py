"""Trigger-to-pulse jitter of MANDOP, an estimate from .noise of the delay chain.

ngspice devices are silent in transient and ngspice has no periodic noise analysis, so the
chain is cut into its starved ramps and its inverters, each is taken at its operating point
during the edge (from one transient), and .noise of the real cells gives the noise there:

  starved ramp, own device     sigma^2 = S_w t / (2 I^2) + (t / I)^2 * int S_f df, f_low .. 1/(2 t)
  bias node b, shared          sigma   = sum over the lane's ramps on b of (t gm / I) * v_b
  inverter                     sigma   = v_n / slew at its output, input held where it stood as
                               the output crossed mid-supply (the input-referred noise over the
                               input slew, where the inverter follows a slow ramp)
  trip (nfet against a gated   as an inverter, with the load's gate switch held on
  current load)

1/(2 t) is the noise bandwidth of a ramp that integrates current for t. The bias nodes are
summed coherently, weighted, in one .noise output per lane, so their correlation through the
bias cell is kept. Noise below f_low drifts a whole ranging frame and is left out. A stage's
share is its variance over its lane's; the bias nodes are one row, since they add coherently
over the lane's ramps.
"""

import json
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

# a ranging frame of 1000 triggers at 10 MHz lasts 100 us: slower noise moves the whole frame
F_LOW = 1e4
F_BIAS_HIGH = 1e9
F_TOP = 1e10
CODE = 0
LANES = {1: ("t1", "xs1", "xg1"), 2: ("t2", "xs2", "xg2a"), 3: ("t3", "xs3", "xg3")}
R_ON = 1e-3
R_OFF = 1e12
NGSPICE_TIMEOUT = 300


# arithmetic

def ramp_white(s_w, t, current):
    return s_w * t / (2 * current ** 2)


def ramp_flicker(freq, s_f, t, current, f_low=F_LOW):
    return (t / current) ** 2 * integrate(freq, s_f, f_low, 1 / (2 * t))


def shared(weights, v_rms):
    return sum(weights) * v_rms


def inverter(v_n, slew):
    return v_n / slew


def integrate(freq, density_sq, f_low, f_high):
    """Integral of a power density over [f_low, f_high], a power law between points."""
    freq = np.asarray(freq, float)
    density_sq = np.asarray(density_sq, float)
    if f_low < freq[0] * (1 - 1e-9) or f_high > freq[-1] * (1 + 1e-9) or f_low >= f_high:
        raise ValueError(f"band {f_low:g} .. {f_high:g} Hz outside the analysis")
    inner = (freq > f_low) & (freq < f_high)
    f = np.concatenate(([f_low], freq[inner], [f_high]))
    s = np.exp(np.interp(np.log(f), np.log(freq), np.log(np.maximum(density_sq, 1e-300))))
    ratio = f[1:] / f[:-1]
    slope = np.log(s[1:] / s[:-1]) / np.log(ratio)
    with np.errstate(divide="ignore", invalid="ignore"):
        power = s[:-1] * f[:-1] * (ratio ** (slope + 1) - 1) / (slope + 1)
    log_part = s[:-1] * f[:-1] * np.log(ratio)
    return float(np.sum(np.where(np.abs(slope + 1) < 1e-9, log_part, power)))


def total(variances):
    return math.sqrt(sum(variances))


# ngspice output

def finite(value, what):
    if value is None or not math.isfinite(value):
        raise ValueError(f"{what}: no finite number")
    return value


def read_prints(text, names):
    found = {}
    for line in text.split("\n"):
        match = re.match(r"\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                pass
    return {name: finite(found.get(name.lower()), name) for name in names}


# netlist

def read_subckts(*paths):
    cells, body = {}, None
    for path in paths:
        text = Path(path).read_text().lower().replace("\n+", " ")
        for line in text.split("\n"):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0] == ".subckt":
                body = {"ports": words[2:], "devices": []}
                cells[words[1]] = body
            elif words[0] == ".ends":
                body = None
            elif body is not None and words[0].startswith("x"):
                body["devices"].append(words)
    return cells


def fets(cell):
    found = []
    for words in cell["devices"]:
        model = next((w for w in words if "sky130_fd_pr__" in w), "")
        if "fet" in model:
            drain, gate, source = words[1:4]
            found.append({"name": words[0], "kind": "p" if "pfet" in model else "n", "d": drain,
                          "g": gate, "s": source, "model": model})
    return found


def trip_enable(devices, node, out):
    """The gate of the switch over a current load on out (a pfet whose gate is not node, in
    series with a pfet switch to vdd), or None."""
    for load in devices:
        if load["kind"] != "p" or load["g"] == node or out not in (load["d"], load["s"]):
            continue
        top = load["s"] if load["d"] == out else load["d"]
        for switch in devices:
            if switch["kind"] == "p" and {switch["d"], switch["s"]} == {top, "vdd"}:
                return switch["g"]
    return None


def steps_from(devices, node):
    """Inverters, trips and starved ramps that the node drives, as (kind, output, extra)."""
    found = []
    for n in devices:
        if n["kind"] != "n" or n["g"] != node:
            continue
        ends = {n["d"], n["s"]}
        if ends == {"vss"}:
            continue
        if "vss" in ends:
            out = (ends - {"vss"}).pop()
            if any(p["kind"] == "p" and p["g"] == node and {p["d"], p["s"]} == {out, "vdd"}
                   for p in devices):
                found.append(("inverter", out, None))
            else:
                enable = trip_enable(devices, node, out)
                if enable is not None:
                    found.append(("trip", out, {"enable": enable}))
            continue
        for m in ends:
            for starve in devices:
                if (starve["kind"] == "n" and starve is not n and starve["g"] != node
                        and {starve["d"], starve["s"]} == {m, "vss"}):
                    found.append(("ramp", (ends - {m}).pop(),
                                  {"device": starve, "drain": m, "bias": starve["g"]}))
    return found


def chain(devices, start, stop=None):
    """The path of steps from start to stop (or along inverters alone when stop is None)."""
    if stop is None:
        path, node = [], start
        while True:
            nxt = [s for s in steps_from(devices, node) if s[0] == "inverter"]
            if not nxt:
                return path
            path.append((nxt[0][0], node, nxt[0][1], None))
            node = nxt[0][1]
    paths, seen = {start: []}, {start}
    frontier = [start]
    while frontier:
        nxt_frontier = []
        for node in frontier:
            for kind, out, extra in steps_from(devices, node):
                if out not in seen:
                    seen.add(out)
                    paths[out] = paths[node] + [(kind, node, out, extra)]
                    nxt_frontier.append(out)
        frontier = nxt_frontier
    if stop not in paths:
        raise ValueError(f"no path of inverters and ramps from {start} to {stop}")
    return paths[stop]


def lanes(netlist, root):
    cells = read_subckts(netlist, Path(root) / "cells/mandop_tx.spice")
    top = cells["mandop_tx"]
    instances = {words[0]: words[1:-1] for words in top["devices"]}
    top_ports = dict(zip(top["ports"], ["vdd", "0", "trig"]))

    def net(instance, node):
        cell = cells[_cell_of(top, instance)]
        if node in cell["ports"]:
            outer = instances[instance][cell["ports"].index(node)]
            return top_ports.get(outer, f"xdut.{outer}")
        return f"xdut.{instance}.{node}"

    found = {}
    for lane, (tap, shifter, pgen) in LANES.items():
        steps = []
        for instance, start, stop in (("xrx", "in", tap), (shifter, "in", "out"),
                                      (pgen, "in", None)):
            cell = cells[_cell_of(top, instance)]
            for kind, node_in, node_out, extra in chain(fets(cell), start, stop):
                step = {"kind": kind, "in": net(instance, node_in),
                        "out": net(instance, node_out),
                        "block": f"{instance} ({_cell_of(top, instance)})"}
                if extra and "enable" in extra:
                    step["enable"] = net(instance, extra["enable"])
                elif extra:
                    device = extra["device"]["name"]
                    step["device"] = (f"m.xdut.{instance}.{device}."
                                      f"m{extra['device']['model']}")
                    step["drain"] = net(instance, extra["drain"])
                    step["bias"] = net(instance, extra["bias"])
                steps.append(step)
        found[lane] = steps
    return found


def _cell_of(top, instance):
    return next(words[-1] for words in top["devices"] if words[0] == instance)


# decks

def deck(header, netlist, root, title, body, control, code=CODE):
    pins = " ".join("vdd" if (code >> bit) & 1 else "0" for _ in range(3) for bit in range(4))
    return "\n".join([
        title,
        f".include {header}",
        f".include {netlist}",
        f".include {Path(root) / 'cells/mandop_tx.spice'}",
        ".option num_threads=1",
        "vsup vdd 0 {vdd}",
        "iref vdd iref 20u",
        f"xdut vdd 0 trig iref {pins} outp outn mandop_tx",
        "cpadp outp 0 0.5p",
        "cpadn outn 0 0.5p",
        "rload outp outn 100",
        *body,
        ".control",
        "set num_threads=1",
        *control,
        ".endc",
        ".end", ""])


def run(workdir, name, text):
    path = Path(workdir) / f"{name}.sp"
    path.write_text(text)
    return measure.run_ngspice(path, timeout=NGSPICE_TIMEOUT)


def at(time, wave, t):
    return float(np.interp(t, time, wave))


def slope(time, wave, t):
    return float(np.interp(t, time, np.gradient(wave, time)))


def edge(workdir, header, netlist, root, all_steps):
    """One rising trigger edge: every step's crossing, trip, slew and ramp drain voltage."""
    nodes = sorted({n for steps in all_steps.values() for s in steps
                    for n in (s["in"], s["out"], s.get("drain")) if n} | {"vdd"})
    probes = " ".join(f"v({n})" for n in nodes)
    body = ["vtrig tsrc 0 pulse(0 {vdd} 1n 1.25n 1.25n 20n 40n)", "rtrig tsrc tp 50",
            "ltrig tp trig 1n", "ctrig trig 0 0.5p", f".save {probes}",
            ".tran 2p 12n 0 5p"]
    control = ["run", "set wr_singlescale", "set wr_vecnames", "set numdgt=10",
               f"wrdata edge.txt {probes}"]
    run(workdir, "edge", deck(header, netlist, root, "MANDOP jitter: one trigger edge", body,
                              control))
    table = measure.read_waveforms(Path(workdir) / "edge.txt", [f"v({n})" for n in nodes])
    time = table["time"]
    wave = {n: table[f"v({n})"] for n in nodes}
    vdd = float(np.median(wave["vdd"]))
    for steps in all_steps.values():
        t_prev = measure.crossing(time, wave[steps[0]["in"]], vdd / 2, after=0)
        for k, step in enumerate(steps):
            t_out = measure.crossing(time, wave[step["out"]], vdd / 2, after=t_prev)
            step["t_in"], step["t_out"] = t_prev, t_out
            step["trip"] = at(time, wave[step["in"]], t_out)
            step["slew"] = abs(slope(time, wave[step["out"]], t_out))
            t_prev = t_out
        for k, step in enumerate(steps):
            if step["kind"] == "ramp":
                after = steps[k + 1]
                step["t_ramp"] = after["t_out"] - step["t_in"]
                step["v_drain"] = at(time, wave[step["drain"]], (step["t_in"] + after["t_out"]) / 2)
    return time, wave, vdd


def unique(all_steps, kind):
    found = {}
    for steps in all_steps.values():
        for step in steps:
            if step["kind"] == kind:
                found.setdefault(step["out"], step)
    return list(found.values())


def noise_deck(ramps, inverters, extra_body=(), extra_control=(), prints=()):
    """Idle operating point with every ramp's drain held at its mid-ramp voltage and every
    inverter's input ready to be held at its trip through a switched resistor."""
    body = ["vtrig trig 0 dc 0 ac 0"]
    for k, step in enumerate(ramps):
        body += [f"vd{k} {step['drain']} 0 dc {step['v_drain']:.6g}",
                 f"hd{k} id{k} 0 vd{k} 1"]
    for k, step in enumerate(inverters):
        if "enable" in step:
            body += [f"ve{k} e{k} 0 dc 0", f"re{k} e{k} {step['enable']} {R_OFF:g}"]
        if step["in"] == "trig":
            continue
        body += [f"vf{k} f{k} 0 dc 0 ac 0", f"rf{k} f{k} {step['in']} {R_OFF:g}"]
    control = ["op", "print " + " ".join(prints)] if prints else []
    return body + list(extra_body), control + list(extra_control)


def noise(output, source, name, columns, plots, f_start=1e3, f_stop=F_TOP, summary=0, step=20):
    """Control lines for one .noise run whose spectra go to name.txt."""
    plots[0] += 2
    return [f"noise v({output}) {source} dec {step} {f_start:g} {f_stop:g}"
            + (f" {summary}" if summary else ""),
            f"setplot noise{plots[0] - 1}", "set wr_singlescale", "set wr_vecnames",
            "set numdgt=10", f"wrdata {name}.txt " + " ".join(columns)]


def estimate(workdir, header, netlist, root, code=CODE):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    header, netlist, root = (Path(p).resolve() for p in (header, netlist, root))
    all_steps = lanes(netlist, root)
    time, wave, vdd = edge(workdir, header, netlist, root, all_steps)
    ramps = unique(all_steps, "ramp")
    inverters = unique(all_steps, "inverter") + unique(all_steps, "trip")

    # ramps: own device noise into the held drain, inverters: output noise at the trip
    prints = [f"@{s['device']}[{q}]" for s in ramps for q in ("id", "gm")]
    plots, control = [0], []
    for k, step in enumerate(ramps):
        control += noise(f"id{k}", "vtrig", f"ramp{k}",
                         [f"onoise.{step['device']}", f"onoise.{step['device']}.1overf"],
                         plots, summary=1)
    for k, step in enumerate(inverters):
        source = "vtrig" if step["in"] == "trig" else f"vf{k}"
        control += [f"alter {source} dc = {step['trip']:.6g}", f"alter {source} acmag = 1"]
        if source != "vtrig":
            control.append(f"alter rf{k} = {R_ON:g}")
        if "enable" in step:
            control.append(f"alter re{k} = {R_ON:g}")
        control += noise(step["out"], source, f"inv{k}", ["onoise_spectrum"], plots, step=10)
        control += [f"alter {source} dc = 0" if source == "vtrig" else f"alter rf{k} = {R_OFF:g}",
                    f"alter {source} acmag = 0"]
        if "enable" in step:
            control.append(f"alter re{k} = {R_OFF:g}")
    body, control = noise_deck(ramps, inverters, extra_control=control, prints=prints)
    log = run(workdir, "stages", deck(header, netlist, root, "MANDOP jitter: stages at their edge",
                                      body, control, code))
    op = read_prints(log, prints)

    for k, step in enumerate(ramps):
        step["i"] = abs(op[f"@{step['device']}[id]"])
        step["gm"] = op[f"@{step['device']}[gm]"]
        own, flicker = f"onoise.{step['device']}", f"onoise.{step['device']}.1overf"
        spectra = measure.read_waveforms(workdir / f"ramp{k}.txt", [own, flicker], "frequency")
        freq = spectra["frequency"]
        own, flicker = spectra[own] ** 2, spectra[flicker] ** 2
        step["s_w"] = float(np.interp(math.log(1e8), np.log(freq), own - flicker))
        step["var_white"] = ramp_white(step["s_w"], step["t_ramp"], step["i"])
        step["var_flicker"] = ramp_flicker(freq, flicker, step["t_ramp"], step["i"])
    for k, step in enumerate(inverters):
        spectra = measure.read_waveforms(workdir / f"inv{k}.txt", ["onoise_spectrum"], "frequency")
        freq, out = spectra["frequency"], spectra["onoise_spectrum"]
        step["v_n"] = math.sqrt(integrate(freq, out ** 2, F_LOW, F_TOP))
        step["sigma"] = inverter(step["v_n"], step["slew"])

    # bias nodes: each alone, then each lane's weighted coherent sum
    biases = sorted({s["bias"] for s in ramps} | {"xdut.vbp"})
    by_ramp = {s["out"]: s for s in ramps}
    by_inverter = {s["out"]: s for s in inverters}
    body, control, plots = [], [], [0]
    for k, node in enumerate(biases):
        control += noise(node, "vtrig", f"bias{k}", ["onoise_spectrum"], plots, F_LOW,
                         F_BIAS_HIGH)
    weights = {}
    for lane, steps in all_steps.items():
        weights[lane] = {b: sum(by_ramp[s["out"]]["t_ramp"] * by_ramp[s["out"]]["gm"]
                                / by_ramp[s["out"]]["i"]
                                for s in steps if s["kind"] == "ramp" and s["bias"] == b)
                         for b in biases}
        below = "0"
        for j, node in enumerate(biases):
            body.append(f"es{lane}_{j} s{lane}_{j} {below} {node} 0 {weights[lane][node]:.6g}")
            below = f"s{lane}_{j}"
        control += noise(below, "vtrig", f"lane{lane}", ["onoise_spectrum"], plots, F_LOW,
                         F_BIAS_HIGH, summary=1)
        control += [f"echo section lane{lane}", f"setplot noise{plots[0]}", "print all"]
    body, control = noise_deck(ramps, inverters, extra_body=body, extra_control=control)
    log = run(workdir, "bias", deck(header, netlist, root, "MANDOP jitter: shared bias nodes",
                                    body, control, code))
    bias_rms = {}
    for k, node in enumerate(biases):
        spectra = measure.read_waveforms(workdir / f"bias{k}.txt", ["onoise_spectrum"], "frequency")
        bias_rms[node] = math.sqrt(integrate(spectra["frequency"], spectra["onoise_spectrum"] ** 2,
                                             F_LOW, F_BIAS_HIGH))

    result = {"jitter_ps": 0.0, "vdd": vdd, "code": code, "f_low_hz": F_LOW}
    lane_sigma, breakdown = {}, {}
    for lane, steps in all_steps.items():
        spectra = measure.read_waveforms(workdir / f"lane{lane}.txt", ["onoise_spectrum"],
                                         "frequency")
        var_shared = integrate(spectra["frequency"], spectra["onoise_spectrum"] ** 2, F_LOW,
                               F_BIAS_HIGH)
        var_white = sum(by_ramp[s["out"]]["var_white"] for s in steps if s["kind"] == "ramp")
        var_flicker = sum(by_ramp[s["out"]]["var_flicker"] for s in steps if s["kind"] == "ramp")
        var_inverters = sum(by_inverter[s["out"]]["sigma"] ** 2 for s in steps
                            if s["kind"] in ("inverter", "trip"))
        sigma = total([var_white, var_flicker, var_shared, var_inverters])
        lane_sigma[lane] = sigma
        breakdown[lane] = stages(steps, by_ramp, by_inverter, var_shared)
        prefix = f"lane{lane}_"
        result[prefix + "jitter_ps"] = sigma * 1e12
        result[prefix + "delay_ns"] = (steps[-1]["t_out"] - steps[0]["t_in"]) * 1e9
        result[prefix + "ramp_white_ps"] = math.sqrt(var_white) * 1e12
        result[prefix + "ramp_flicker_ps"] = math.sqrt(var_flicker) * 1e12
        result[prefix + "bias_ps"] = math.sqrt(var_shared) * 1e12
        result[prefix + "bias_flicker_share"] = flicker_share(log, f"lane{lane}")
        result[prefix + "inverters_ps"] = math.sqrt(var_inverters) * 1e12
        for node in biases:
            ramps_on_node = [by_ramp[s["out"]]["t_ramp"] * by_ramp[s["out"]]["gm"]
                             / by_ramp[s["out"]]["i"]
                             for s in steps if s["kind"] == "ramp" and s["bias"] == node]
            if ramps_on_node:
                label = node.replace("xdut.", "").replace(".", "_")
                result[prefix + f"bias_{label}_ps"] = shared(ramps_on_node, bias_rms[node]) * 1e12
    for node, rms in bias_rms.items():
        result[f"v_{node.replace('xdut.', '').replace('.', '_')}_uv"] = rms * 1e6
    for step in ramps:
        name = step["out"].replace("xdut.", "").replace(".", "_")
        result[f"ramp_{name}_t_ns"] = step["t_ramp"] * 1e9
        result[f"ramp_{name}_i_ua"] = step["i"] * 1e6
        result[f"ramp_{name}_white_fs"] = math.sqrt(step["var_white"]) * 1e15
        result[f"ramp_{name}_flicker_fs"] = math.sqrt(step["var_flicker"]) * 1e15
    for step in inverters:
        name = step["out"].replace("xdut.", "").replace(".", "_")
        result[f"inv_{name}_fs"] = step["sigma"] * 1e15
    result["jitter_ps"] = max(lane_sigma.values()) * 1e12
    result["worst_lane"] = max(lane_sigma, key=lane_sigma.get)
    for key, value in result.items():
        finite(float(value), key)
    for lane, rows in breakdown.items():
        for row in rows:
            finite(row["rms_ps"], f"lane {lane} {row['stage']}")
    result["stages"] = breakdown
    return result


def stages(steps, by_ramp, by_inverter, var_shared):
    """Each step of a lane in order, numbered by kind within its block, then the shared bias
    nodes: its rms jitter and its share of the lane's variance. The bias nodes add coherently
    over the lane's ramps, so they are one row."""
    rows, count = [], {}
    for step in steps:
        if step["kind"] == "ramp":
            ramp = by_ramp[step["out"]]
            var = ramp["var_white"] + ramp["var_flicker"]
        else:
            var = by_inverter[step["out"]]["sigma"] ** 2
        n = count[step["block"], step["kind"]] = count.get((step["block"], step["kind"]), 0) + 1
        rows.append((step["block"], f"{step['kind']} {n}", step["out"].replace("xdut.", ""), var))
    rows.append(("bias", "shared nodes", "", var_shared))
    whole = sum(row[-1] for row in rows)
    return [{"block": block, "stage": stage, "node": node, "rms_ps": math.sqrt(var) * 1e12,
             "share_pct": 100 * var / whole} for block, stage, node, var in rows]


def stage_table(runs):
    """Markdown lines: each stage of the worst lane, its rms jitter and its share of the lane's
    variance, a column pair for each run. runs: {name: a model bench's model.json}."""
    columns, names = [], None
    for name, run in runs.items():
        try:
            lane = int(run["jitter"]["worst_lane"])
            total_ps = float(run["jitter"][f"lane{lane}_jitter_ps"])
            rows = {int(k): v for k, v in run["jitter_stages"].items()}[lane]
        except (KeyError, TypeError, ValueError) as error:
            raise ValueError(f"{name}: no stage breakdown of the worst lane: {error!r}") from None
        stage_names = [(r["block"], r["stage"], r["node"]) for r in rows]
        if names is not None and stage_names != names:
            raise ValueError(f"{name}: the worst lane's stages differ from the first run's")
        names = stage_names
        columns.append((f"{name}, lane {lane}", rows, total_ps))
    lines = ["| block | stage | output | "
             + " | ".join(f"{c}: rms (ps) | share (%)" for c, _, _ in columns) + " |",
             "|---|---|---|" + "---|---|" * len(columns)]
    for k, (block, stage, node) in enumerate(names):
        cells = [f"{rows[k]['rms_ps']:.3f} | {rows[k]['share_pct']:.1f}" for _, rows, _ in columns]
        lines.append(f"| {block} | {stage} | {node} | " + " | ".join(cells) + " |")
    lines.append("| lane | total | | " + " | ".join(f"{t:.3f} | 100" for _, _, t in columns)
                 + " |")
    return lines


def flicker_share(log, label):
    """Share of flicker in the integrated noise of one lane's sum, from its generators."""
    section = log.split(f"section {label}\n")[-1].split("section ")[0]
    totals = {}
    for match in re.finditer(r"^onoise_total(\S*)\s*=\s*(\S+)", section, re.M):
        totals[match.group(1)] = float(match.group(2))
    whole = finite(totals.get(""), f"{label} onoise_total")
    flicker = math.sqrt(sum(v ** 2 for k, v in totals.items() if k.endswith(".1overf")))
    return flicker ** 2 / whole ** 2


def main(argv):
    if len(argv) >= 4 and argv[1] == "table":
        runs = {}
        for corner in argv[3:]:
            path = Path(argv[2]) / corner / "model.json"
            try:
                runs[corner] = json.loads(path.read_text())
            except (OSError, ValueError) as error:
                print(f"jitter.py table: {path}: {error}", file=sys.stderr)
                return 1
        try:
            print("\n".join(stage_table(runs)))
        except ValueError as error:
            print(f"jitter.py table: {error}", file=sys.stderr)
            return 1
        return 0
    if len(argv) != 4:
        print("usage: jitter.py HEADER NETLIST WORKDIR\n"
              "       jitter.py table MODEL_SPEC_FOLDER CORNER...", file=sys.stderr)
        return 2
    root = Path(__file__).resolve().parent.parent
    result = estimate(argv[3], argv[1], argv[2], root)
    breakdown = result.pop("stages")
    print(f"jitter_ps = {result.pop('jitter_ps'):.4g}")
    for key, value in result.items():
        print(f"  {key} = {value:.4g}")
    for lane, rows in breakdown.items():
        for row in rows:
            print(f"  lane {lane} {row['block']} {row['stage']} {row['node']}: "
                  f"{row['rms_ps']:.3f} ps rms, {row['share_pct']:.1f}% of the variance")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
