#!/usr/bin/env python3
"""Tables of the centred inverter cell and of the plain inverters the cells use, from ngspice, at the project's
three corners (tt, ss_cold, ff_hot from signoff/insdbl.limits.toml).

The centred cell: nfet_01v8 Wn/0.15 with the PMOS split into a pfet_01v8 Wp/0.15 in parallel with a
pfet_01v8_lvt Wl/0.35. The pfet_01v8's trip-point drift over the corners and the lvt device's run in opposite
directions, so a mix of the two holds VM near VDD/2 at all three corners, which no plain nfet_01v8/pfet_01v8
ratio does (scripts/tables/inv_best.csv). A cell of k units is drawn either as k fingers (nf = k, each finger
one unit wide: the unit's trip point) or as one finger of k times each width (the wider devices sit in other
model bins and have other narrow-width terms, so their trip point moves).

1. Trip point, one unit (Wn = 1 um): Wp = 1.0 to 2.0 um, Wl = 0, 0.42, 0.5, 0.75, 1.0 um. The kit's
   pfet_01v8_lvt has no model under W = 0.42 um, so 0.42 stands in for 0.25. Also the chosen cell
   (C-1.5-0.5) at k = 2, 4, 8 in one finger (entry ...-k<k>) and in k fingers (...-k<k>f), and the squarer's
   second stage (N 8, P 18, Plvt 4 = k 8 of C-2.25-0.5) both ways. Per row, at each corner:
     dvm_mv    VM - VDD/2, mV (DC sweep of the input, 1 mV steps, VM where out = in, interpolated)
     idle_ua   supply current of the cell self-biased at VM (feedback resistor out -> in), uA
     gain      small-signal gain at VM (AC, 1 MHz), V/V
     f3db_ghz  -3 dB frequency of that gain with 5 fF per unit (5 k fF) on the output, GHz
     gain_660mhz  the gain at 0.66 GHz with that load, V/V
   and worst_abs_dvm_mv, spread_dvm_mv (max - min over the corners). The self-biased copy's operating point
   must agree with the sweep's VM within 2 mV (a check that the operating point converged).
   -> scripts/tables/inv_centred.csv; entry ids C-<Wp>-<Wl>, C-<Wp>-<Wl>-k<k>[f]; column chosen = 1 on the
   chosen cell's rows (C-1.5-0.5, the entry the cells cite, and its k-unit forms).
2. Delay, L = 0.15 um (Plvt L = 0.35 um): the centred cell at k = 1, 2, 4, 8 (k fingers) into 5, 20, 50 fF
   (k = 8 also into 60 fF), the squarer's second stage (8 fingers) into 60 fF, plain one-finger inverters
   N 1.5/P 3.3, N 2/P 4.4, N 2/P 5, N 2/P 6, N 4/P 11, N 5/P 11 into 10, 20, 60 fF, and N 16/P 36 and
   N 16/P 44 into 1 kohm in series with 2.5 pF. Each inverter under test is driven by one of its own size,
   itself driven by a third from a 0.6 GHz square with 50 ps edges (fan-out of one at its input). Measured on
   the fourth period: tpLH (output rising) and tpHL at 50%, rise and fall 20-80%, ps. The RC load's capacitor
   starts at VDD/2, its mean at a 50% duty.
   -> scripts/tables/inv_delay_sized.csv; entry ids D-C<k>-<C>f, D-C2.25-8-60f, D-N<n>P<p>-<C>f,
   D-N16P<p>-1k2.5p.

Each figure comes from the ngspice run of this script; a failed run, measure or check exits non-zero.
Usage: python3 scripts/centred_table.py
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

TABLES = os.path.join(kit.ROOT, "scripts", "tables")
ME = "scripts/centred_table.py"
NAMES = ["tt", "ss_cold", "ff_hot"]
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
PLVT = "sky130_fd_pr__pfet_01v8_lvt"
L_N, L_P, L_LVT = 0.15, 0.15, 0.35
WPS = [1.0, 1.25, 1.5, 1.75, 2.0]
WLS = [0.0, 0.42, 0.5, 0.75, 1.0]  # 0.42: the kit's smallest pfet_01v8_lvt width, in place of 0.25
CHOSEN = (1.5, 0.5)
CLOAD_UNIT_FF = 5.0
F_LO = 0.66e9  # the highest input frequency
PERIOD = 1.0 / 0.6e9
EDGE = 50e-12


def fmt_w(w):
    return f"{w:g}"


def cell(name, vin, vout, vsrc, wn, wp, wl, nf=1):
    """One inverter: nfet wn/0.15, pfet wp/0.15, pfet_01v8_lvt wl/0.35 (none if wl = 0), each of nf fingers;
    PMOS source and body on vsrc."""
    out = [kit.mos(f"{name}n", vout, vin, "0", "0", NFET, wn, L_N, nf=nf)]
    if wp > 0:
        out.append(kit.mos(f"{name}p", vout, vin, vsrc, vsrc, PFET, wp, L_P, nf=nf))
    if wl > 0:
        out.append(kit.mos(f"{name}l", vout, vin, vsrc, vsrc, PLVT, wl, L_LVT, nf=nf))
    return out


# ---- 1. trip point, idle current, gain ---------------------------------------------------------------------

def vm_cells():
    """(entry, k, nf, wn, wp, wl) of every row of inv_centred.csv."""
    rows = []
    for wp in WPS:
        for wl in WLS:
            rows.append((f"C-{fmt_w(wp)}-{fmt_w(wl)}", 1, 1, 1.0, wp, wl))
    for k in (2, 4, 8):
        for nf, tag in ((1, ""), (k, "f")):
            rows.append((f"C-{fmt_w(CHOSEN[0])}-{fmt_w(CHOSEN[1])}-k{k}{tag}", k, nf, float(k),
                         k * CHOSEN[0], k * CHOSEN[1]))
    rows.append(("C-2.25-0.5-k8", 8, 1, 8.0, 18.0, 4.0))   # insdbl_squarer s2 as drawn
    rows.append(("C-2.25-0.5-k8f", 8, 8, 8.0, 18.0, 4.0))  # the same in 8 fingers
    return rows


def vm_deck(cname, corner):
    vdd = corner["vdd"]
    lines = [f"centred inverter trip points at {cname}", kit.header(corner), "vsup vdd 0 {vdd}",
             "vin in 0 0 ac 1"]
    ctl = []
    for i, (_, k, nf, wn, wp, wl) in enumerate(vm_cells()):
        # open-loop copy for the DC sweep
        lines += cell(f"o{i}", "in", f"o{i}", "vdd", wn, wp, wl, nf)
        # self-biased copy: its own supply ammeter, 1 Gohm from out to in, AC-coupled to the source, 5 fF/unit
        lines.append(f"vi{i} vdd s{i} 0")
        lines += cell(f"b{i}", f"g{i}", f"b{i}", f"s{i}", wn, wp, wl, nf)
        lines += [f"rf{i} b{i} g{i} 1e9", f"cc{i} in g{i} 1", f"cl{i} b{i} 0 {CLOAD_UNIT_FF * k:g}f"]
        ctl.append(i)
    n = len(ctl)
    c = [".control", "set num_threads=1", "save in " + " ".join(f"o{i}" for i in ctl),
         f"dc vin 0 {vdd:g} 0.001"]
    c += [f"meas dc vm_{i} when v(o{i})=v(in)" for i in ctl]
    c += ["save " + " ".join(f"g{i} b{i} vi{i}#branch" for i in ctl), "op"]
    for i in ctl:
        c += [f"let idd_{i} = abs(vi{i}#branch)", f"let vg_{i} = v(g{i})", f"let vo_{i} = v(b{i})"]
    c.append("print " + " ".join(f"idd_{i} vg_{i} vo_{i}" for i in ctl))
    c += ["save " + " ".join(f"b{i}" for i in ctl), "ac dec 40 1e6 1e11"]
    for i in ctl:
        c += [f"let a0_{i} = vm(b{i})[0]", f"let nb{i} = vdb(b{i}) - vdb(b{i})[0]",
              f"meas ac f3_{i} when nb{i}=-3 fall=1", f"meas ac a66_{i} find vm(b{i}) at={F_LO:g}"]
    c.append("print " + " ".join(f"a0_{i}" for i in ctl))
    c += [".endc", ".end"]
    return "\n".join(lines + c) + "\n", n


def vm_table(corners):
    decks = {}
    for cn in NAMES:
        decks[cn], n = vm_deck(cn, corners[cn])
    res = kit.run(decks)
    cells = vm_cells()
    fig = {}  # (corner, i) -> dict
    for cn in NAMES:
        qs = ("vm", "idd", "vg", "vo", "a0", "f3", "a66")
        m = kit.measures(res[cn][0], [f"{q}_{i}" for i in range(n) for q in qs])
        vdd = corners[cn]["vdd"]
        for i, (entry, *_rest) in enumerate(cells):
            vm, vg, vo = m[f"vm_{i}"], m[f"vg_{i}"], m[f"vo_{i}"]
            if not 0 < vm < vdd:
                raise kit.KitError(f"{cn} {entry}: trip point {vm} outside the supply")
            if abs(vg - vm) > 2e-3 or abs(vo - vg) > 1e-3:
                raise kit.KitError(f"{cn} {entry}: self-biased operating point in {vg:.4f} / out {vo:.4f} "
                                   f"does not sit at the swept VM {vm:.4f}")
            a0, f3 = m[f"a0_{i}"], m[f"f3_{i}"]
            if not (1 < a0 < 1000 and 1e7 < f3 < 1e11 and 0 < m[f"idd_{i}"] < 10e-3):
                raise kit.KitError(f"{cn} {entry}: gain {a0}, f3dB {f3}, idle {m[f'idd_{i}']} out of range")
            fig[(cn, i)] = {"dvm": (vm - vdd / 2) * 1e3, "idle": m[f"idd_{i}"] * 1e6, "gain": a0, "f3": f3 / 1e9,
                            "a66": m[f"a66_{i}"]}
    rows = []
    for i, (entry, k, nf, wn, wp, wl) in enumerate(cells):
        d = [fig[(cn, i)]["dvm"] for cn in NAMES]
        chosen = 1 if entry.startswith(f"C-{fmt_w(CHOSEN[0])}-{fmt_w(CHOSEN[1])}") else 0
        row = [entry, chosen, k, nf, wn, wp, wl, CLOAD_UNIT_FF * k] + d + [max(abs(x) for x in d), max(d) - min(d)]
        for q in ("idle", "gain", "f3", "a66"):
            row += [fig[(cn, i)][q] for cn in NAMES]
        rows.append(row)
    cols = ["entry", "chosen", "k", "nf", "wn_um", "wp_um", "wlvt_um", "cload_ff"] + [f"dvm_mv_{c}" for c in NAMES] + \
        ["worst_abs_dvm_mv", "spread_dvm_mv"] + [f"idle_ua_{c}" for c in NAMES] + \
        [f"gain_{c}" for c in NAMES] + [f"f3db_ghz_{c}" for c in NAMES] + [f"gain_660mhz_{c}" for c in NAMES]
    kit.write_csv(os.path.join(TABLES, "inv_centred.csv"), ME, cols, rows)
    best = min(rows[:len(WPS) * len(WLS)], key=lambda r: r[11])
    print("inv_centred.csv: VM - VDD/2 (mV) tt / ss_cold / ff_hot, worst; idle uA, gain, f3dB GHz at tt")
    for r in rows:
        mark = "  <- chosen" if r[0] == "C-1.5-0.5" else ("  <- smallest worst" if r is best else "")
        if r[2] == 1 and r[6] not in (0.0, 0.5) and mark == "":
            continue
        print(f"  {r[0]:15s} {r[8]:+6.1f} {r[9]:+6.1f} {r[10]:+6.1f}  worst {r[11]:5.1f}  "
              f"idle {r[13]:6.1f}  gain {r[16]:5.2f}  f3dB {r[19]:5.2f}{mark}")
    return rows


# ---- 2. delays -----------------------------------------------------------------------------------------------

def delay_cases():
    """(entry, nf, wn, wp, wl, load) with load a capacitance in fF or 'rc'."""
    out = []
    wpu, wlu = CHOSEN
    for k in (1, 2, 4, 8):
        for cl in (5, 20, 50) + ((60,) if k == 8 else ()):
            out.append((f"D-C{k}-{cl}f", k, float(k), k * wpu, k * wlu, cl))
    out.append(("D-C2.25-8-60f", 8, 8.0, 18.0, 4.0, 60))  # insdbl_squarer s2, in 8 fingers
    for wn, wp in ((1.5, 3.3), (2, 4.4), (2, 5), (2, 6), (4, 11), (5, 11)):
        for cl in (10, 20, 60):
            out.append((f"D-N{fmt_w(wn)}P{fmt_w(wp)}-{cl}f", 1, float(wn), float(wp), 0.0, cl))
    for wp in (36, 44):
        out.append((f"D-N16P{wp}-1k2.5p", 1, 16.0, float(wp), 0.0, "rc"))
    return out


def delay_deck(cname, corner):
    vdd = corner["vdd"]
    half = PERIOD / 2
    lines = [f"inverter delays at {cname}", kit.header(corner), "vsup vdd 0 {vdd}",
             f"vp src 0 pulse(0 {vdd:g} 0.2n {EDGE:.4g} {EDGE:.4g} {half - EDGE:.6g} {PERIOD:.6g})"]
    hi, mid, lo = 0.8 * vdd, 0.5 * vdd, 0.2 * vdd
    t_rise = 0.2e-9 + EDGE / 2 + 3 * PERIOD          # source's 4th rising edge: DUT output falls
    t_fall = t_rise + half                             # its 4th falling edge: DUT output rises
    tdr, tdf = t_rise - 0.1e-9, t_fall - 0.1e-9
    meas, saves, ics = [], [], []
    for i, (entry, nf, wn, wp, wl, load) in enumerate(delay_cases()):
        lines += cell(f"a{i}", "src", f"a{i}", "vdd", wn, wp, wl, nf)        # shapes the edge
        lines += cell(f"b{i}", f"a{i}", f"d{i}", "vdd", wn, wp, wl, nf)      # the driver, same size
        lines += cell(f"u{i}", f"d{i}", f"y{i}", "vdd", wn, wp, wl, nf)      # under test
        if load == "rc":
            lines += [f"rl{i} y{i} t{i} 1k", f"cl{i} t{i} 0 2.5p"]
            ics.append(f"v(t{i})={vdd / 2:.4g}")
        else:
            lines.append(f"cl{i} y{i} 0 {load}f")
        saves += [f"d{i}", f"y{i}"]
        meas += [
            f"meas tran tphl_{i} trig v(d{i}) val={mid:.4g} rise=1 td={tdr:.5g} "
            f"targ v(y{i}) val={mid:.4g} fall=1 td={tdr:.5g}",
            f"meas tran tplh_{i} trig v(d{i}) val={mid:.4g} fall=1 td={tdf:.5g} "
            f"targ v(y{i}) val={mid:.4g} rise=1 td={tdf:.5g}",
            f"meas tran tfall_{i} trig v(y{i}) val={hi:.4g} fall=1 td={tdr:.5g} "
            f"targ v(y{i}) val={lo:.4g} fall=1 td={tdr:.5g}",
            f"meas tran trise_{i} trig v(y{i}) val={lo:.4g} rise=1 td={tdf:.5g} "
            f"targ v(y{i}) val={hi:.4g} rise=1 td={tdf:.5g}",
        ]
    if ics:
        lines.append(".ic " + " ".join(ics))
    t_end = t_fall + half - 0.05e-9
    lines += [".control", "set num_threads=1", "save " + " ".join(saves),
              f"tran 1p {t_end:.5g} 0 2p"] + meas + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def delay_table(corners):
    res = kit.run({c: delay_deck(c, corners[c]) for c in NAMES})
    cases = delay_cases()
    qs = ("tplh", "tphl", "trise", "tfall")
    fig = {}
    for cn in NAMES:
        m = kit.measures(res[cn][0], [f"{q}_{i}" for i in range(len(cases)) for q in qs])
        for i, (entry, *_r) in enumerate(cases):
            v = [m[f"{q}_{i}"] * 1e12 for q in qs]
            if not all(0 < x < PERIOD / 2 * 1e12 for x in v):
                raise kit.KitError(f"{cn} {entry}: delays out of range {v}")
            fig[(cn, i)] = v
    rows = []
    for i, (entry, nf, wn, wp, wl, load) in enumerate(cases):
        row = [entry, nf, wn, wp, wl, "1k+2.5p" if load == "rc" else load]
        for cn in NAMES:
            row += fig[(cn, i)]
        rows.append(row)
    cols = ["entry", "nf", "wn_um", "wp_um", "wlvt_um", "load_ff"] + \
        [f"{q}_ps_{c}" for c in NAMES for q in qs]
    kit.write_csv(os.path.join(TABLES, "inv_delay_sized.csv"), ME, cols, rows)
    print("inv_delay_sized.csv: tpLH / tpHL ps at tt, ss_cold, ff_hot")
    for r in rows:
        print(f"  {r[0]:16s} " + "   ".join(f"{r[6 + 4 * j]:6.1f}/{r[7 + 4 * j]:6.1f}" for j in range(3)))
    return rows


def main():
    corners = kit.corners()
    vm_table(corners)
    delay_table(corners)
    print("wrote scripts/tables/inv_centred.csv, inv_delay_sized.csv")


if __name__ == "__main__":
    try:
        main()
    except kit.KitError as e:
        print(f"centred_table: {e}", file=sys.stderr)
        sys.exit(1)
