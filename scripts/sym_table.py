#!/usr/bin/env python3
"""Large-signal symmetry of the self-biased and squaring inverter cells, from ngspice DC sweeps at the project's
three corners (tt, ss_cold, ff_hot from signoff/insdbl.limits.toml).

A self-biased inverter driven hard keeps mean(in) = mean(out), so its bias moves wherever its transfer curve is
not point-symmetric about its trip point: an output that reaches one rail more softly than the other lowers or
raises its own mean, and with it the duty of every stage that follows. The DC trip point alone (inv_centred.csv)
does not show this. Per cell and corner:
    dvm_mv      VM - VDD/2, mV (output tied to the input, 1 mV steps, interpolated)
    sym_<d>     Ip(VM - d) / In(VM + d) with the output held at VDD/2, d = 0.1 to 0.4 V: the pull-up current a
                falling input gives against the pull-down current an equal rising input gives. 1 is symmetric.
    ivm_ua      the current at VM with the output at VDD/2, uA
-> scripts/tables/inv_symmetry.csv; entry ids as used beside the devices in cells/.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

TABLES = os.path.join(kit.ROOT, "scripts", "tables")
ME = "scripts/sym_table.py"
NAMES = ["tt", "ss_cold", "ff_hot"]
NFET = "sky130_fd_pr__nfet_01v8"
NLVT = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"
PLVT = "sky130_fd_pr__pfet_01v8_lvt"
DS = [0.1, 0.2, 0.3, 0.4]

# entry -> [(model, W total, L, nf)]; pull-down devices first
CELLS = {
    # the centred cell (inv_centred.csv), as the input stage and the squarer's first stage had it
    "C-1.5-0.5-k8f": [(NFET, 8, 0.15, 8), (PFET, 12, 0.15, 8), (PLVT, 4, 0.35, 8)],
    "C-1.5-0.5-k4f": [(NFET, 4, 0.15, 4), (PFET, 6, 0.15, 4), (PLVT, 2, 0.35, 4)],
    # the symmetric cell: per unit nfet_01v8_lvt 5 x 0.5/0.35, nfet_01v8 1/0.15, pfet_01v8_lvt 4 x 1.5/0.35
    "S-2": [(NLVT, 5, 0.35, 10), (NFET, 2, 0.15, 2), (PLVT, 12, 0.35, 8)],
    "S-4": [(NLVT, 10, 0.35, 20), (NFET, 4, 0.15, 4), (PLVT, 24, 0.35, 16)],
    # the squarer's second stage: nfet_01v8 against pfet_01v8_lvt alone
    "N8-PL20": [(NFET, 8, 0.15, 8), (PLVT, 20, 0.35, 8)],
}


def is_n(model):
    return model in (NFET, NLVT)


def deck(cname, corner):
    vdd = corner["vdd"]
    lines = [f"inverter symmetry at {cname}", kit.header(corner), "vsup vdd 0 {vdd}", "vin in 0 0",
             f"vmid mid 0 {vdd / 2:g}"]
    saves = []
    for i, (entry, devs) in enumerate(CELLS.items()):
        # open-loop copy, output tied to the input by a 1 Gohm resistor for VM
        lines.append(f"vt{i} t{i} 0 0")
        for j, (m, w, l, nf) in enumerate(devs):
            rail = "0" if is_n(m) else "vdd"
            lines.append(kit.mos(f"v{i}_{j}", f"o{i}", f"o{i}", rail, rail, m, w, l, nf=nf).replace(" m=1", ""))
        # held copy: output at VDD/2, pull-down and pull-up currents through their own ammeters
        lines += [f"van{i} mid dn{i} 0", f"vap{i} vdd up{i} 0"]
        for j, (m, w, l, nf) in enumerate(devs):
            if is_n(m):
                lines.append(kit.mos(f"h{i}_{j}", f"dn{i}", "in", "0", "0", m, w, l, nf=nf).replace(" m=1", ""))
            else:
                lines.append(kit.mos(f"h{i}_{j}", "mid", "in", f"up{i}", "vdd", m, w, l, nf=nf).replace(" m=1", ""))
        saves.append(i)
    c = [".control", "set num_threads=1", "op"]
    c += [f"let vm_{i} = v(o{i})" for i in saves]
    c.append("print " + " ".join(f"vm_{i}" for i in saves))
    c += [f"dc vin 0 {vdd:g} 0.001"]
    for i in saves:
        c += [f"let in{i} = i(van{i})", f"let ip{i} = i(vap{i})", f"let df{i} = in{i} - ip{i}",
              f"meas dc vx_{i} when df{i}=0 cross=1"]
    c.append("wrdata iv.txt " + " ".join(f"in{i} ip{i}" for i in saves))
    c += [".endc", ".end"]
    return "\n".join(lines + c) + "\n"


def interp(xs, ys, v):
    for k in range(1, len(xs)):
        if xs[k] >= v:
            return ys[k - 1] + (ys[k] - ys[k - 1]) * (v - xs[k - 1]) / (xs[k] - xs[k - 1])
    raise kit.KitError(f"{v} outside the sweep")


def main():
    corners = kit.corners()
    res = kit.run({c: deck(c, corners[c]) for c in NAMES}, {c: ["iv.txt"] for c in NAMES})
    n = len(CELLS)
    fig = {}
    for cn in NAMES:
        log, files = res[cn]
        vdd = corners[cn]["vdd"]
        m = kit.measures(log, [f"vm_{i}" for i in range(n)] + [f"vx_{i}" for i in range(n)])
        rows = []
        for line in files["iv.txt"].splitlines():
            parts = line.split()
            if parts and parts[0][0] in "0123456789.-":
                rows.append([float(v) for v in parts])
        if not rows or len(rows[0]) != 4 * n:
            raise kit.KitError(f"{cn}: iv.txt has {len(rows[0]) if rows else 0} columns, expected {4 * n}")
        x = [r[0] for r in rows]
        for i, entry in enumerate(CELLS):
            vm = m[f"vm_{i}"]
            if not 0.3 * vdd < vm < 0.7 * vdd:
                raise kit.KitError(f"{cn} {entry}: VM {vm} far from mid-supply")
            i_n = [abs(r[4 * i + 1]) for r in rows]
            i_p = [abs(r[4 * i + 3]) for r in rows]
            sym = [interp(x, i_p, vm - d) / interp(x, i_n, vm + d) for d in DS]
            ivm = interp(x, i_n, vm)
            if not all(0.05 < s < 20 for s in sym) or ivm <= 0:
                raise kit.KitError(f"{cn} {entry}: symmetry {sym}, current {ivm} out of range")
            fig[(cn, entry)] = [(vm - vdd / 2) * 1e3] + sym + [ivm * 1e6]
    cols = ["entry"]
    for cn in NAMES:
        cols += [f"dvm_mv_{cn}"] + [f"sym_{d:g}_{cn}" for d in DS] + [f"ivm_ua_{cn}"]
    out = []
    for entry in CELLS:
        row = [entry]
        for cn in NAMES:
            row += fig[(cn, entry)]
        out.append(row)
    kit.write_csv(os.path.join(TABLES, "inv_symmetry.csv"), ME, cols, out)
    print("inv_symmetry.csv: VM - VDD/2 mV and Ip/In at 0.1 / 0.2 / 0.3 / 0.4 V, tt | ss_cold | ff_hot")
    for entry in CELLS:
        s = " | ".join(f"{fig[(cn, entry)][0]:+6.1f} " + " ".join(f"{v:4.2f}" for v in fig[(cn, entry)][1:5])
                       for cn in NAMES)
        print(f"  {entry:15s} {s}")


if __name__ == "__main__":
    try:
        main()
    except kit.KitError as e:
        print(f"sym_table: {e}", file=sys.stderr)
        sys.exit(1)
