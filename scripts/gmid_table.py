#!/usr/bin/env python3
"""gm/ID table of the kit's 1.8 V MOSFETs, from ngspice DC sweeps, at the project's three corners.

Devices: nfet_01v8 and pfet_01v8 at L = 0.15, 0.25, 0.5, 1.0 um; nfet_01v8_lvt at L = 0.35, 0.5, 1.0 um (its
shortest model). W = 1 um, one finger, junction areas from kit.mos. |Vds| = 0.6 V, |Vgs| = 0.2 to 1.2 V in
50 mV steps, source and body at the same potential. Corners tt, ss_cold, ff_hot from signoff/insdbl.limits.toml
(the MOSFETs do not depend on the supply, only on process and temperature).

Columns (per um of W, magnitudes for the pfet):
  id_per_um   drain current, A/um
  gm_id       gm/ID, 1/V
  gds_per_um  output conductance, S/um
  cgg_per_um  total gate capacitance, F/um: the model's intrinsic cgg plus the overlap terms cgso, cgdo, cgbo
  ft_ghz      gm / (2 pi cgg_per_um), GHz
  vdsat       the model's vdsat, V

Writes scripts/tables/gmid.csv. Usage: python3 scripts/gmid_table.py
"""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

OUT = os.path.join(kit.ROOT, "scripts", "tables", "gmid.csv")
W = 1.0
VDS = 0.6
VGS = np.round(np.arange(0.2, 1.2001, 0.05), 3)
DEVICES = [
    ("nfet_01v8", "n", [0.15, 0.25, 0.5, 1.0]),
    ("nfet_01v8_lvt", "n", [0.35, 0.5, 1.0]),
    ("pfet_01v8", "p", [0.15, 0.25, 0.5, 1.0]),
]
PARAMS = ["id", "gm", "gds", "cgg", "cgso", "cgdo", "cgbo", "vdsat"]


def instances():
    out = []
    for dev, pol, ls in DEVICES:
        for i, l in enumerate(ls):
            out.append((f"{dev[:1]}{'l' if 'lvt' in dev else ''}{i}", dev, pol, l))
    return out


def deck(corner_name, corner):
    lines = [f"gm/ID sweep at {corner_name}", kit.header(corner),
             f"vdn dn 0 {VDS}", f"vdp dp 0 {-VDS}",
             f"vg gn 0 {VGS[0]}", "* the pfet gate mirrors the nfet gate: vgs_p = -vgs_n",
             "egp gp 0 gn 0 -1"]
    vecs = []
    for name, dev, pol, l in instances():
        model = f"sky130_fd_pr__{dev}"
        if pol == "n":
            lines.append(kit.mos(name, "dn", "gn", "0", "0", model, W, l))
        else:
            lines.append(kit.mos(name, "dp", "gp", "0", "0", model, W, l))
        p = kit.inst_path(name, model)
        vecs += [f"{p}[{k}]" for k in PARAMS]
    lines += [".control", "set num_threads=1", "save " + " ".join(vecs),
              f"dc vg {VGS[0]} {VGS[-1]} 0.05",
              "wrdata gmid.txt " + " ".join(vecs), ".endc", ".end"]
    return "\n".join(lines) + "\n", len(vecs)


def main():
    corners = kit.corners()
    names = ["tt", "ss_cold", "ff_hot"]
    decks, nvec = {}, None
    for c in names:
        decks[c], nvec = deck(c, corners[c])
    results = kit.run(decks, {c: ["gmid.txt"] for c in names})
    insts = instances()
    rows = []
    for c in names:
        data = np.array(kit.wrdata_columns(results[c][1]["gmid.txt"], nvec))
        if data.shape[0] != len(VGS):
            raise kit.KitError(f"{c}: {data.shape[0]} sweep points, expected {len(VGS)}")
        vgs = data[:, 0]
        if np.max(np.abs(vgs - VGS)) > 1e-6:
            raise kit.KitError(f"{c}: sweep points differ from the requested Vgs")
        ys = data[:, 1::2]
        for k, (name, dev, pol, l) in enumerate(insts):
            v = {p: np.abs(ys[:, k * len(PARAMS) + j]) for j, p in enumerate(PARAMS)}
            cgg = v["cgg"] + v["cgso"] + v["cgdo"] + v["cgbo"]
            for i in range(len(VGS)):
                idd = v["id"][i] / W
                gm = v["gm"][i]
                if not (idd > 0 and cgg[i] > 0 and math.isfinite(gm)):
                    raise kit.KitError(f"{c} {dev} L={l}: bad point at vgs={VGS[i]}")
                rows.append([dev, c, l, float(VGS[i]), idd, gm / v["id"][i], v["gds"][i] / W,
                             cgg[i] / W, gm / (2 * math.pi * cgg[i]) / 1e9, v["vdsat"][i]])
    kit.write_csv(OUT, "scripts/gmid_table.py",
                  ["device", "corner", "l_um", "vgs", "id_per_um", "gm_id", "gds_per_um", "cgg_per_um",
                   "ft_ghz", "vdsat"], rows)
    print(f"wrote {os.path.relpath(OUT, kit.ROOT)}: {len(rows)} rows")
    # a short look at the typical corner: gm/ID and fT at |Vgs| = 0.6, 0.8 V
    for dev, pol, ls in DEVICES:
        for l in ls:
            r = [x for x in rows if x[0] == dev and x[1] == "tt" and x[2] == l and x[3] in (0.6, 0.8)]
            print(f"  tt {dev:14s} L={l:4.2f}: " +
                  "  ".join(f"vgs={x[3]:.1f} gm/id={x[5]:5.1f} ft={x[8]:5.1f} GHz" for x in r))


if __name__ == "__main__":
    try:
        main()
    except kit.KitError as e:
        print(f"gmid_table: {e}", file=sys.stderr)
        sys.exit(1)
