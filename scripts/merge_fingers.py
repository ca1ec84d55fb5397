#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist: one device with m copies for each transistor.

Magic writes every finger of a drawn transistor as its own device, and ngspice spends its time on each.
Fingers of one model, one size (w, l) and the same gate, bulk and pair of source/drain nets become one
finger with m = their number: ngspice multiplies its currents and charges by m, so the merged device
conducts as the fingers do (nf would not: one w=2 nf=4 lvt device conducts 23% less than four 0.5 um
fingers, design notes 32). Each side's junction areas and perimeters are the fingers' sums shared over m,
the same junction capacitance unless a finger's perimeter is under its width (the model then clamps it;
here only shorted dummies). The kit's mismatch draws one sample a
device with a spread of 1/sqrt(l*w*mult), so mult = m gives the spread of the fingers' independent draws
together. Capacitors, resistors and everything else pass through unchanged.

    python3 scripts/merge_fingers.py IN.spice OUT.spice
"""
import sys

FETS = ("nfet", "pfet")


def parse_params(tokens):
    params = {}
    for tok in tokens:
        if "=" not in tok:
            raise ValueError(f"unparsed parameter {tok!r}")
        key, value = tok.split("=", 1)
        params[key.lower()] = value
    return params


def merge(lines):
    """Return the netlist's lines with parallel fingers merged, and the counts before and after."""
    out, groups = [], {}
    fets_in = 0
    for line in lines:
        tokens = line.split()
        is_fet = (len(tokens) >= 6 and tokens[0][0] in "xX"
                  and any(f in tokens[5] for f in FETS))
        if not is_fet:
            out.append(("line", line))
            continue
        fets_in += 1
        name, d, g, s, b, model = tokens[:6]
        p = parse_params(tokens[6:])
        for key in ("w", "l", "ad", "as", "pd", "ps"):
            if key not in p:
                raise ValueError(f"{name}: no {key}")
        if set(p) - {"w", "l", "ad", "as", "pd", "ps", "nf", "m", "mult"}:
            raise ValueError(f"{name}: parameters not handled: {sorted(p)}")
        if float(p.get("m", 1)) != 1 or float(p.get("mult", 1)) != 1 or float(p.get("nf", 1)) != 1:
            raise ValueError(f"{name}: already a multiple")
        n1, n2 = sorted((d, s))
        key = (model, p["w"], p["l"], g, b, n1, n2)
        if key not in groups:
            groups[key] = {"name": name, "n": 0, "a": [0.0, 0.0], "p": [0.0, 0.0]}
            out.append(("fet", key))
        grp = groups[key]
        grp["n"] += 1
        # side 0 is net n1, side 1 net n2; a finger with both sides on one net splits them evenly
        if d == s:
            sides = ((0.5, 0.5), (0.5, 0.5))
        else:
            sides = ((1.0, 0.0), (0.0, 1.0)) if d == n1 else ((0.0, 1.0), (1.0, 0.0))
        (d0, d1), (s0, s1) = sides
        grp["a"][0] += d0 * float(p["ad"]) + s0 * float(p["as"])
        grp["a"][1] += d1 * float(p["ad"]) + s1 * float(p["as"])
        grp["p"][0] += d0 * float(p["pd"]) + s0 * float(p["ps"])
        grp["p"][1] += d1 * float(p["pd"]) + s1 * float(p["ps"])
    text = []
    for kind, item in out:
        if kind == "line":
            text.append(item)
            continue
        model, w, l, g, b, n1, n2 = item
        grp = groups[item]
        m = grp["n"]
        text.append(f"{grp['name']} {n1} {g} {n2} {b} {model} w={w} l={l} m={m} mult={m} "
                    f"ad={grp['a'][0] / m:.6g} as={grp['a'][1] / m:.6g} "
                    f"pd={grp['p'][0] / m:.6g} ps={grp['p'][1] / m:.6g}")
    return text, fets_in, len(groups)


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    with open(argv[1]) as f:
        lines = f.read().splitlines()
    if any(line.startswith("+") for line in lines):
        raise SystemExit(f"{argv[1]}: continuation lines are not handled")
    text, before, after = merge(lines)
    if text and text[0].startswith("*"):
        text.insert(1, f"* fingers merged by scripts/merge_fingers.py: {before} transistors -> {after}")
    with open(argv[2], "w") as f:
        f.write("\n".join(text) + "\n")
    print(f"merge_fingers: {before} transistors -> {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
