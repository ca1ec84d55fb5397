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

Writes scripts/tables/gmid.csv.

Sized devices of insdbl_comparator, whole devices (not per um), same |Vds| = 0.6 V, |Vgs| = 0.2 to 1.2 V in 25 mV
steps, at the three corners -> scripts/tables/gmid_sized.csv, columns id_ua, gm_id, gm_ms, gds_us, vdsat, ft_ghz.
Entry ids:
  G-NL24-0.35   nfet_01v8_lvt W=24 L=0.35 (the pair)
  G-PL6-0.35    pfet_01v8_lvt W=6 L=0.35 (the mirror)
  G-N2-0.5      nfet_01v8 W=2 L=0.5 (the tail mirror's diode, 20 uA)
  G-N92-0.5     nfet_01v8 W=92 L=0.5 (the tail, x46)

The comparator's bias headroom, from operating points at each corner -> scripts/tables/cmp_headroom.csv, one row
a corner (entry H-<corner>), with the triangle and ref at VDD/2:
  forced currents: the pair device at 460 uA (gate at VDD/2, source at the tail node, body at vss, drain on a
  diode-connected mirror device at the same 460 uA): vgs_pair, vtail (its source), vsg_mirror, vds and vdsat
  of the pair device, its gm/ID; the tail device diode-connected at 920 uA: vgs_tail, vdsat_tail; the tail
  headroom vtail - vdsat_tail (the budget asks >= 50 mV above Vdsat); the W=2 diode's Vgs at 20 uA and the
  W=92 tail's current from it at |Vds| = 0.6 V (the mirror ratio in saturation, x46 by the widths), with the
  tail in one finger as drawn and in 46 fingers of the diode's 2 um.
  in circuit: the comparator's DC core as drawn (20 uA into the W=2 diode, W=92 tail, the pair, the mirror, RL
  2 kohm between the drains), with tri at VDD/2 and at VDD/2 -+ 0.13 V (the triangle's swing): the tail's
  current, Vds and Vdsat, and the smallest Vds - Vdsat of the tail and of the pair devices over the three.

Usage: python3 scripts/gmid_table.py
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


# ---- sized devices of insdbl_comparator -----------------------------------------------------------------------

OUT_SIZED = os.path.join(kit.ROOT, "scripts", "tables", "gmid_sized.csv")
OUT_HEAD = os.path.join(kit.ROOT, "scripts", "tables", "cmp_headroom.csv")
VGS_SIZED = np.round(np.arange(0.2, 1.2001, 0.025), 4)
SIZED = [  # entry, device, polarity, W, L
    ("G-NL24-0.35", "nfet_01v8_lvt", "n", 24.0, 0.35),
    ("G-PL6-0.35", "pfet_01v8_lvt", "p", 6.0, 0.35),
    ("G-N2-0.5", "nfet_01v8", "n", 2.0, 0.5),
    ("G-N92-0.5", "nfet_01v8", "n", 92.0, 0.5),
]
SIZED_PARAMS = ["id", "gm", "gds", "cgg", "cgso", "cgdo", "cgbo", "vdsat"]
I_PAIR = 460e-6
I_TAIL = 920e-6
I_BIAS = 20e-6
TRI_SWING = 0.13
NL = "sky130_fd_pr__nfet_01v8_lvt"
PL = "sky130_fd_pr__pfet_01v8_lvt"
NN = "sky130_fd_pr__nfet_01v8"


def sized_deck(corner_name, corner):
    vdd = corner["vdd"]
    lines = [f"sized comparator devices at {corner_name}", kit.header(corner), "vsup vdd 0 {vdd}",
             f"vdn dn 0 {VDS}", f"vdp dp 0 {-VDS}", f"vg gn 0 {VGS_SIZED[0]}", "egp gp 0 gn 0 -1"]
    vecs = []
    for k, (entry, dev, pol, w, l) in enumerate(SIZED):
        model = f"sky130_fd_pr__{dev}"
        d, g = ("dn", "gn") if pol == "n" else ("dp", "gp")
        lines.append(kit.mos(f"s{k}", d, g, "0", "0", model, w, l))
        vecs += [f"{kit.inst_path(f's{k}', model)}[{q}]" for q in SIZED_PARAMS]
    # headroom, forced currents: mirror diode -> pair device (gate at VDD/2) -> 460 uA sink
    lines += [f"vcm cm 0 {vdd / 2:.6g}",
              kit.mos("fm", "fd1", "fd1", "vdd", "vdd", PL, 6, 0.35),
              kit.mos("fp", "fd1", "cm", "ft", "0", NL, 24, 0.35),
              f"ifp ft 0 {I_PAIR:g}",
              # tail device diode-connected at 920 uA, and the tail mirror's diode at 20 uA
              f"ift vdd fg6 {I_TAIL:g}", kit.mos("ft6", "fg6", "fg6", "0", "0", NN, 92, 0.5),
              f"ifb vdd fg5 {I_BIAS:g}", kit.mos("ft5", "fg5", "fg5", "0", "0", NN, 2, 0.5),
              # the tail from that diode with its drain at |Vds| = 0.6 V: the mirror's ratio in saturation
              f"vdr fdr 0 {VDS}", kit.mos("fr6", "fdr", "fg5", "0", "0", NN, 92, 0.5),
              # the same tail in 46 fingers of the diode's 2 um
              kit.mos("fq6", "fdr", "fg5", "0", "0", NN, 92, 0.5, nf=46)]
    # in circuit: the comparator's DC core, tri at VDD/2 - swing, VDD/2, VDD/2 + swing (copies 0, 1, 2)
    for j, dv in enumerate((-TRI_SWING, 0.0, TRI_SWING)):
        lines += [f"vtri{j} tri{j} 0 {vdd / 2 + dv:.6g}",
                  f"ib{j} vdd ib{j} {I_BIAS:g}",
                  kit.mos(f"c5_{j}", f"ib{j}", f"ib{j}", "0", "0", NN, 2, 0.5),
                  kit.mos(f"c6_{j}", f"tl{j}", f"ib{j}", "0", "0", NN, 92, 0.5),
                  kit.mos(f"c1_{j}", f"d1_{j}", "cm", f"tl{j}", "0", NL, 24, 0.35),
                  kit.mos(f"c2_{j}", f"d2_{j}", f"tri{j}", f"tl{j}", "0", NL, 24, 0.35),
                  kit.mos(f"c3_{j}", f"d1_{j}", f"d1_{j}", "vdd", "vdd", PL, 6, 0.35),
                  kit.mos(f"c4_{j}", f"d2_{j}", f"d1_{j}", "vdd", "vdd", PL, 6, 0.35),
                  f"XRL{j} d2_{j} d1_{j} 0 sky130_fd_pr__res_high_po_1p41 l=8 mult=1"]
    ops = {}  # name -> vector expression
    fp, fm, f6, f5, fr = (kit.inst_path(n, m) for n, m in
                          (("fp", NL), ("fm", PL), ("ft6", NN), ("ft5", NN), ("fr6", NN)))
    fq = kit.inst_path("fq6", NN)
    ops.update({"h_vtail": "v(ft)", "h_vd1": "v(fd1)", "h_vg6": "v(fg6)", "h_vg5": "v(fg5)",
                "h_idp": f"{fp}[id]", "h_gmp": f"{fp}[gm]", "h_vdsatp": f"{fp}[vdsat]",
                "h_idm": f"{fm}[id]", "h_vdsat6": f"{f6}[vdsat]", "h_id6": f"{f6}[id]", "h_id5": f"{f5}[id]",
                "h_idr": f"{fr}[id]", "h_idq": f"{fq}[id]"})
    for j in range(3):
        p1, p2, p6 = (kit.inst_path(f"c{n}_{j}", m) for n, m in ((1, NL), (2, NL), (6, NN)))
        ops.update({f"c_vtl{j}": f"v(tl{j})", f"c_vd1{j}": f"v(d1_{j})", f"c_vd2{j}": f"v(d2_{j})",
                    f"c_id6{j}": f"{p6}[id]", f"c_vdsat6{j}": f"{p6}[vdsat]",
                    f"c_vdsat1{j}": f"{p1}[vdsat]", f"c_vdsat2{j}": f"{p2}[vdsat]",
                    f"c_id1{j}": f"{p1}[id]", f"c_id2{j}": f"{p2}[id]"})
    lines += [".control", "set num_threads=1", "save " + " ".join(vecs),
              f"dc vg {VGS_SIZED[0]} {VGS_SIZED[-1]} 0.025",
              "wrdata gmid_sized.txt " + " ".join(vecs),
              "save all " + " ".join(v for v in ops.values() if v.startswith("@")), "op"]
    lines += [f"let {k} = {v}" for k, v in ops.items()]
    lines += ["print " + " ".join(ops), ".endc", ".end"]
    return "\n".join(lines) + "\n", len(vecs), list(ops)


def sized_tables(corners, names):
    decks = {}
    for c in names:
        decks[c], nvec, opnames = sized_deck(c, corners[c])
    results = kit.run(decks, {c: ["gmid_sized.txt"] for c in names})
    rows, head = [], []
    for c in names:
        data = np.array(kit.wrdata_columns(results[c][1]["gmid_sized.txt"], nvec))
        if data.shape[0] != len(VGS_SIZED) or np.max(np.abs(data[:, 0] - VGS_SIZED)) > 1e-6:
            raise kit.KitError(f"{c}: sized sweep points differ from the requested Vgs")
        ys = data[:, 1::2]
        for k, (entry, dev, pol, w, l) in enumerate(SIZED):
            v = {p: np.abs(ys[:, k * len(SIZED_PARAMS) + j]) for j, p in enumerate(SIZED_PARAMS)}
            cgg = v["cgg"] + v["cgso"] + v["cgdo"] + v["cgbo"]
            for i in range(len(VGS_SIZED)):
                idd, gm = v["id"][i], v["gm"][i]
                if not (idd > 0 and cgg[i] > 0 and math.isfinite(gm)):
                    raise kit.KitError(f"{c} {entry}: bad point at vgs={VGS_SIZED[i]}")
                rows.append([entry, dev, w, l, c, float(VGS_SIZED[i]), idd * 1e6, gm / idd, gm * 1e3,
                             v["gds"][i] * 1e6, v["vdsat"][i], gm / (2 * math.pi * cgg[i]) / 1e9])
        m = kit.measures(results[c][0], opnames)
        vdd = corners[c]["vdd"]
        # the forced currents must be the ones asked for (a check that the operating point is the intended one)
        for key, want in (("h_idp", I_PAIR), ("h_idm", I_PAIR), ("h_id6", I_TAIL), ("h_id5", I_BIAS)):
            if abs(abs(m[key]) - want) > 1e-3 * want:
                raise kit.KitError(f"{c}: {key} = {m[key]:.4g} A, expected {want:.4g} A")
        vtail = m["h_vtail"]
        if not 0 < vtail < vdd / 2:
            raise kit.KitError(f"{c}: tail node at {vtail:.4f} V, outside 0 .. VDD/2")
        vgs_p = vdd / 2 - vtail
        vsg_m = vdd - m["h_vd1"]
        vds_p = m["h_vd1"] - vtail
        gmid_p = m["h_gmp"] / abs(m["h_idp"])
        head_forced = (vtail - m["h_vdsat6"]) * 1e3
        tail_margin, pair_margin = [], []
        for j in range(3):
            vtl = m[f"c_vtl{j}"]
            tail_margin.append((vtl - m[f"c_vdsat6{j}"]) * 1e3)
            pair_margin.append(min(m[f"c_vd1{j}"] - vtl - m[f"c_vdsat1{j}"],
                                   m[f"c_vd2{j}"] - vtl - m[f"c_vdsat2{j}"]) * 1e3)
        head.append([f"H-{c}", c, vdd, vgs_p, vtail, vsg_m, vds_p, m["h_vdsatp"], gmid_p, m["h_gmp"] * 1e3,
                     m["h_vg6"], m["h_vdsat6"], head_forced, m["h_vg5"], abs(m["h_idr"]) * 1e6, abs(m["h_idq"]) * 1e6,
                     abs(m["c_id61"]) * 1e6, vdd / 2 - m["c_vtl1"], vdd - m["c_vd11"], m["c_vtl1"],
                     m["c_vdsat61"], tail_margin[1], pair_margin[1], min(tail_margin), min(pair_margin)])
    kit.write_csv(OUT_SIZED, "scripts/gmid_table.py",
                  ["entry", "device", "w_um", "l_um", "corner", "vgs", "id_ua", "gm_id", "gm_ms", "gds_us",
                   "vdsat", "ft_ghz"], rows)
    kit.write_csv(OUT_HEAD, "scripts/gmid_table.py",
                  ["entry", "corner", "vdd", "vgs_pair_460u", "vtail_460u", "vsg_mirror_460u", "vds_pair_460u",
                   "vdsat_pair_460u", "gm_id_pair_460u", "gm_pair_ms", "vgs_tail_920u", "vdsat_tail_920u",
                   "tail_headroom_mv", "vgs_diode_20u", "itail_sat_ua", "itail_sat_nf46_ua", "circ_itail_ua", "circ_vgs_pair", "circ_vsg_mirror", "circ_vtail",
                   "circ_vdsat_tail", "circ_tail_headroom_mv", "circ_pair_vds_minus_vdsat_mv",
                   "circ_tail_headroom_min_mv", "circ_pair_vds_minus_vdsat_min_mv"],
                  head)
    print(f"wrote {os.path.relpath(OUT_SIZED, kit.ROOT)}: {len(rows)} rows; {os.path.relpath(OUT_HEAD, kit.ROOT)}")
    print("  comparator headroom, tri = ref = VDD/2. Forced: pair Vgs and mirror Vsg at 460 uA, tail Vdsat at "
          "920 uA, tail Vds - Vdsat.\n  In circuit (20 uA x46): tail current, tail Vds - Vdsat and pair "
          "Vds - Vdsat at VDD/2, then their worst over tri = VDD/2 -+ 0.13 V")
    for h in head:
        print(f"  {h[0]:10s} vgs {h[3]:.3f} V  vsg {h[5]:.3f} V  vtail {h[4]:.3f} V  vdsat_tail {h[11]:.3f} V  "
              f"headroom {h[12]:+.0f} mV  gm/ID {h[8]:.1f}; circuit: itail {h[16]:.0f} uA  tail {h[21]:+.0f} mV  "
              f"pair {h[22]:+.0f} mV; worst tail {h[23]:+.0f} mV  pair {h[24]:+.0f} mV; "
              f"tail in saturation {h[14]:.0f} uA (46 fingers: {h[15]:.0f} uA)")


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
    sized_tables(corners, names)


if __name__ == "__main__":
    try:
        main()
    except kit.KitError as e:
        print(f"gmid_table: {e}", file=sys.stderr)
        sys.exit(1)
