"""usage: fold.py CELL MAGIC_SPICE SCHEMATIC OUT

Parallel fingers become one device of summed width with nf; every other line is kept. A poly
resistor takes its contact heads (the schematic's r) from the schematic device of its nets and size."""
import re
import sys

MOS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
RES = "sky130_fd_pr__res_generic_po"


def logical_lines(text):
    out = []
    for raw in text.splitlines():
        raw = raw.split(" $ ")[0]
        if raw.startswith("+") and out:
            out[-1] += " " + raw[1:].strip()
        else:
            out.append(raw.rstrip())
    return out


def ports_of(schematic, cell):
    for line in logical_lines(open(schematic).read()):
        f = line.split()
        if len(f) >= 2 and f[0].lower() == ".subckt" and f[1] == cell:
            return f[2:]
    raise SystemExit(f"fold: no .subckt {cell} in {schematic}")


def resistor_key(fields):
    size = {}
    for f in fields[4:]:
        k, _, v = f.partition("=")
        if k.lower() in ("w", "l"):
            size[k.lower()] = round(float(v), 4)
    if size.keys() != {"w", "l"}:
        raise SystemExit(f"fold: a resistor without w or l: {' '.join(fields)}")
    return frozenset(fields[1:3]), size["w"], size["l"]


def heads_of(schematic, cell):
    """The r of each schematic resistor of the cell, by its nets and size."""
    heads, inside = {}, False
    for line in logical_lines(open(schematic).read()):
        f = line.split()
        if not f:
            continue
        if f[0].lower() == ".subckt":
            inside = len(f) > 1 and f[1] == cell
        elif f[0].lower() == ".ends":
            inside = False
        elif inside and f[0][0] in "xX" and len(f) > 3 and f[3] == RES:
            r = [x.partition("=")[2] for x in f[4:] if x.lower().startswith("r=")]
            if r:
                heads[resistor_key(f)] = r[0]
    return heads


def carry_heads(lines, heads):
    out, used = [], set()
    for line in lines:
        f = line.split()
        if len(f) > 3 and f[0][0] in "xX" and f[3] == RES:
            key = resistor_key(f)
            if key in heads and not any(x.lower().startswith("r=") for x in f[4:]):
                line = f"{line} r={heads[key]}"
                used.add(key)
        out.append(line)
    missing = set(heads) - used
    if missing:
        raise SystemExit(f"fold: no extracted resistor for the schematic's heads on {sorted(missing)}")
    return out


def params(fields):
    p = {}
    for f in fields:
        k, _, v = f.partition("=")
        p[k.lower()] = float(v)
    return p


def fold(lines):
    groups, order, body, ports = {}, [], [], None
    for line in lines:
        f = line.split()
        if not f or line.startswith("*"):
            continue
        head = f[0].lower()
        if head == ".subckt":
            ports = f[2:]
            continue
        if head == ".ends":
            continue
        if head.startswith("x") and len(f) > 5 and f[5] in MOS:
            d, g, s, b, model = f[1:6]
            p = params(f[6:])
            if not {"w", "l"} <= p.keys():
                raise SystemExit(f"fold: a MOS line without w or l: {line}")
            nf = p.get("nf", 1)
            key = (model, g, b, frozenset((d, s)), p["l"], round(p["w"] / nf, 4))
            if key not in groups:
                first, second = sorted((d, s))
                groups[key] = {"d": first, "s": second, "g": g, "b": b, "model": model, "l": p["l"],
                               "w": 0.0, "nf": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
                order.append(key)
            dev = groups[key]
            flip = d != dev["d"]
            dev["w"] += p["w"]
            dev["nf"] += int(nf)
            dev["ad"] += p.get("as" if flip else "ad", 0.0)
            dev["as"] += p.get("ad" if flip else "as", 0.0)
            dev["pd"] += p.get("ps" if flip else "pd", 0.0)
            dev["ps"] += p.get("pd" if flip else "ps", 0.0)
            continue
        body.append(line)
    if ports is None:
        raise SystemExit("fold: no .subckt line in Magic's netlist")
    # Magic writes its lines in no fixed order; sorted, the same layout gives the same netlist
    body = sorted(body, key=lambda line: (line.split()[0][0].upper(), sorted(line.split()[1:3]),
                                          line.split()[3:]))
    body = [f"{line.split()[0][0]}{i} " + " ".join(line.split()[1:]) for i, line in enumerate(body)]
    order = sorted(order, key=lambda k: (k[0], k[1], k[2], sorted(k[3]), k[4], k[5]))
    devices = []
    for i, key in enumerate(order):
        v = groups[key]
        devices.append(
            f"XM{i} {v['d']} {v['g']} {v['s']} {v['b']} {v['model']} w={v['w']:.6g} l={v['l']:.6g} "
            f"nf={v['nf']} ad={v['ad']:.6g} as={v['as']:.6g} pd={v['pd']:.6g} ps={v['ps']:.6g}")
    return ports, devices, body


def main(argv):
    if len(argv) != 5:
        raise SystemExit(__doc__)
    cell, magic, schematic, out = argv[1:]
    want = ports_of(schematic, cell)
    lines = carry_heads(logical_lines(open(magic).read()), heads_of(schematic, cell))
    ports, devices, body = fold(lines)
    missing = [p for p in want if p not in ports]
    if missing:
        raise SystemExit(f"fold: ports {' '.join(missing)} are not labelled in the layout of {cell}")
    fingers = sum(1 for l in lines if len(l.split()) > 5 and l.split()[5] in MOS)
    with open(out, "w") as fh:
        fh.write(f"* {cell}: generated by layout/fold.py from Magic's extraction of build/gds/{cell}.gds\n")
        fh.write(f"* {fingers} extracted fingers folded into {len(devices)} devices\n")
        fh.write(f".subckt {cell} {' '.join(want)}\n")
        for line in devices + body:
            fh.write(re.sub(r"#", "_", line) + "\n")
        fh.write(f".ends {cell}\n")
    print(f"fold: {cell}: {fingers} fingers into {len(devices)} devices, {len(body)} other lines")


if __name__ == "__main__":
    main(sys.argv)
