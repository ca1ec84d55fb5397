#!/usr/bin/env python3
"""Inverter tables of the kit's nfet_01v8 / pfet_01v8, from ngspice, at the project's three corners.

1. Trip point: a CMOS inverter with Wn = 1 um, Wp = ratio x Wn (ratio 1.0 to 4.0 in 0.1 steps), both devices
   at L = 0.15, 0.25, 0.35, 0.5 um. A DC sweep of the input (1 mV steps) gives VM where out = in; the table
   holds VM - VDD/2 in mV. -> scripts/tables/inv_vm.csv
2. Best ratio: for each L, the ratio whose |VM - VDD/2| at the worst of the three corners is smallest.
   -> scripts/tables/inv_best.csv
3. Delay at L = 0.15 um: Wn = 0.5, 1, 2, 4, 8 um at the ratio that centres VM at tt (from 1), loads 5, 20, 50,
   100 fF. The inverter under test is driven by an inverter of its own size, itself driven by a third one from a
   pulse with 50 ps edges, so its input edge is a real one (fan-out of one). tpHL (output falling) and tpLH
   (output rising) at 50%, tfall and trise 20-80%, in ps. -> scripts/tables/inv_delay.csv

Corners tt, ss_cold, ff_hot (process, supply, temperature) from signoff/insdbl.limits.toml.
Usage: python3 scripts/inv_table.py
"""

import os
import sys


sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

TABLES = os.path.join(kit.ROOT, "scripts", "tables")
NAMES = ["tt", "ss_cold", "ff_hot"]
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
LS = [0.15, 0.25, 0.35, 0.5]
RATIOS = [round(1.0 + 0.1 * i, 1) for i in range(31)]
WNS = [0.5, 1.0, 2.0, 4.0, 8.0]
LOADS_FF = [5, 20, 50, 100]
L_DELAY = 0.15


def inverter(name, vin, vout, wn, ratio, l):
    return [kit.mos(f"{name}n", vout, vin, "0", "0", NFET, wn, l),
            kit.mos(f"{name}p", vout, vin, "vdd", "vdd", PFET, round(wn * ratio, 3), l)]


def vm_deck(cname, corner):
    lines = [f"inverter trip points at {cname}", kit.header(corner), "vsup vdd 0 {vdd}", "vin in 0 0"]
    meas = []
    for i, l in enumerate(LS):
        for j, r in enumerate(RATIOS):
            k = f"{i}_{j}"
            lines += inverter(f"i{k}", "in", f"o{k}", 1.0, r, l)
            meas.append(f"meas dc vm_{k} when v(o{k})=v(in)")
    lines += [".control", "set num_threads=1", f"dc vin 0 {corner['vdd']:g} 0.001"] + meas + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def delay_deck(cname, corner, ratio):
    vdd = corner["vdd"]
    lines = [f"inverter delays at {cname}", kit.header(corner), "vsup vdd 0 {vdd}",
             f"vp src 0 pulse(0 {vdd:g} 0.5n 50p 50p 4n 8n)"]
    meas = []
    hi, mid, lo = 0.8 * vdd, 0.5 * vdd, 0.2 * vdd
    for i, wn in enumerate(WNS):
        for j, cl in enumerate(LOADS_FF):
            k = f"{i}_{j}"
            lines += inverter(f"a{k}", "src", f"a{k}", wn, ratio, L_DELAY)   # shapes the edge
            lines += inverter(f"b{k}", f"a{k}", f"d{k}", wn, ratio, L_DELAY)  # the driver, same size
            lines += inverter(f"u{k}", f"d{k}", f"y{k}", wn, ratio, L_DELAY)  # under test
            lines.append(f"cl{k} y{k} 0 {cl}f")
            meas += [
                f"meas tran tphl_{k} trig v(d{k}) val={mid:.4g} rise=1 targ v(y{k}) val={mid:.4g} fall=1",
                f"meas tran tplh_{k} trig v(d{k}) val={mid:.4g} fall=1 targ v(y{k}) val={mid:.4g} rise=1",
                f"meas tran tfall_{k} trig v(y{k}) val={hi:.4g} fall=1 targ v(y{k}) val={lo:.4g} fall=1",
                f"meas tran trise_{k} trig v(y{k}) val={lo:.4g} rise=1 targ v(y{k}) val={hi:.4g} rise=1",
            ]
    saves = " ".join(f"v(d{i}_{j}) v(y{i}_{j})" for i in range(len(WNS)) for j in range(len(LOADS_FF)))
    lines += [".control", "set num_threads=1", f"save {saves}", "tran 1p 8.4n 0 5p"] + meas + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    corners = kit.corners()
    res = kit.run({c: vm_deck(c, corners[c]) for c in NAMES})
    dvm = {}  # (corner, l, ratio) -> VM - VDD/2 in mV
    for c in NAMES:
        names = [f"vm_{i}_{j}" for i in range(len(LS)) for j in range(len(RATIOS))]
        m = kit.measures(res[c][0], names)
        half = corners[c]["vdd"] / 2
        for i, l in enumerate(LS):
            for j, r in enumerate(RATIOS):
                vm = m[f"vm_{i}_{j}"]
                if not 0 < vm < corners[c]["vdd"]:
                    raise kit.KitError(f"{c} L={l} ratio={r}: trip point {vm} outside the supply")
                dvm[(c, l, r)] = (vm - half) * 1e3
    rows = [[l, r] + [dvm[(c, l, r)] for c in NAMES] for l in LS for r in RATIOS]
    kit.write_csv(os.path.join(TABLES, "inv_vm.csv"), "scripts/inv_table.py",
                  ["l_um", "wp_over_wn"] + [f"dvm_mv_{c}" for c in NAMES], rows)

    best_rows, centre_tt = [], {}
    for l in LS:
        worst = {r: max(abs(dvm[(c, l, r)]) for c in NAMES) for r in RATIOS}
        rb = min(RATIOS, key=lambda r: worst[r])
        best_rows.append([l, rb, worst[rb]] + [dvm[(c, l, rb)] for c in NAMES])
        centre_tt[l] = min(RATIOS, key=lambda r: abs(dvm[("tt", l, r)]))
    kit.write_csv(os.path.join(TABLES, "inv_best.csv"), "scripts/inv_table.py",
                  ["l_um", "best_wp_over_wn", "worst_abs_dvm_mv"] + [f"dvm_mv_{c}" for c in NAMES], best_rows)
    print("best Wp/Wn against the worst corner (|VM - VDD/2| in mV):")
    for b in best_rows:
        print(f"  L={b[0]:.2f}: ratio {b[1]:.1f}, worst {b[2]:.1f} mV "
              f"(tt {b[3]:+.1f}, ss_cold {b[4]:+.1f}, ff_hot {b[5]:+.1f}); tt-centred ratio {centre_tt[b[0]]:.1f}")

    ratio = centre_tt[L_DELAY]
    res = kit.run({c: delay_deck(c, corners[c], ratio) for c in NAMES})
    rows = []
    for c in NAMES:
        names = [f"{q}_{i}_{j}" for i in range(len(WNS)) for j in range(len(LOADS_FF))
                 for q in ("tphl", "tplh", "tfall", "trise")]
        m = kit.measures(res[c][0], names)
        for i, wn in enumerate(WNS):
            for j, cl in enumerate(LOADS_FF):
                v = [m[f"{q}_{i}_{j}"] * 1e12 for q in ("tplh", "tphl", "trise", "tfall")]
                if not all(0 < x < 4000 for x in v):
                    raise kit.KitError(f"{c} Wn={wn} C={cl}f: delays out of range {v}")
                rows.append([c, L_DELAY, wn, ratio, cl] + v)
    kit.write_csv(os.path.join(TABLES, "inv_delay.csv"), "scripts/inv_table.py",
                  ["corner", "l_um", "wn_um", "wp_over_wn", "cload_ff", "tplh_ps", "tphl_ps", "trise_ps",
                   "tfall_ps"], rows)
    print(f"delays at L={L_DELAY}, Wp/Wn={ratio:.1f} (tpLH/tpHL ps, Wn=1 um, 20 fF):")
    for r in rows:
        if r[2] == 1.0 and r[4] == 20:
            print(f"  {r[0]:8s} {r[5]:6.1f} / {r[6]:6.1f}")
    print("wrote scripts/tables/inv_vm.csv, inv_best.csv, inv_delay.csv")


if __name__ == "__main__":
    try:
        main()
    except kit.KitError as e:
        print(f"inv_table: {e}", file=sys.stderr)
        sys.exit(1)
