#!/usr/bin/env python3
"""Direct-path stage table: how candidate stages' delays follow process, supply and temperature.

Each candidate is a chain of two equal stages between VDD/2 crossings (both edge directions averaged; skew is
rising minus falling), driven at 0.54 GHz by two standard-Vt inverters from a pulse with 50 ps edges and loaded
by a third stage. The corners are tt (1.8 V, 27 C) and every crossing of 1.62 and 1.98 V with -40 and 85 C for
tt, ss and ff devices, ss with high and ff with low resistors and capacitors (the pairing of the locked corners).

Candidates: std (the kit's nfet_01v8 1.2 / pfet_01v8 3, with 6 fF of wiring), lvt_mix (one unit of the
comparator's i2 cell, with 6 fF) and lvt_mix_mimN (the same unit into a cap_mim_m3_1 of about N fF).

For each candidate a least-squares fit over the twelve crossings gives the delay's mean and its change per step
of process (ff -1, tt 0, ss +1), temperature (-40 C -1, 85 C +1) and supply (1.62 V -1, 1.98 V +1).
-> scripts/tables/direct_stage.csv (delays per corner) and scripts/tables/direct_fit.csv (the fits).

Usage: python3 scripts/direct_table.py
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

TABLES = os.path.join(kit.ROOT, "scripts", "tables")
FIN = 5.4e8
PASSIVES = {"tt": None, "ss": "high", "ff": "low"}
NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"
NLVT, PLVT = "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt"
MIM = {"lvt_mix_mim20": 3.2, "lvt_mix_mim40": 4.5, "lvt_mix_mim80": 6.35}
CANDIDATES = ["std", "lvt_mix"] + list(MIM)


def crossings():
    out = {"tt": {"process": "tt", "vdd": 1.8, "temp": 27.0, "res": None, "cap": None}}
    for process, rc in PASSIVES.items():
        for vdd, v in ((1.62, "l"), (1.98, "h")):
            for temp, t in ((-40.0, "c"), (85.0, "h")):
                out[f"{process}_{v}{t}"] = {"process": process, "vdd": vdd, "temp": temp, "res": rc, "cap": rc}
    return out


def stage(kind, name, a, y):
    if kind == "std":
        return [kit.mos(f"{name}n", y, a, "0", "0", NFET, 1.2, 0.15),
                kit.mos(f"{name}p", y, a, "vdd", "vdd", PFET, 3, 0.15), f"C{name}w {y} 0 6f"]
    lines = [kit.mos(f"{name}a", y, a, "0", "0", NLVT, 2.5, 0.35, nf=5),
             kit.mos(f"{name}b", y, a, "0", "0", NFET, 1, 0.15),
             kit.mos(f"{name}c", y, a, "vdd", "vdd", PLVT, 7.5, 0.35, nf=5)]
    if kind in MIM:
        side = MIM[kind]
        lines.append(f"X{name}m {y} 0 sky130_fd_pr__cap_mim_m3_1 w={side} l={side}")
    else:
        lines.append(f"C{name}w {y} 0 6f")
    return lines


def deck(name, corner):
    lines = [f"direct-path stage table, {name}", kit.header(corner),
             "vdd vdd 0 {vdd}",
             f"vp in0 0 pulse(0 {{vdd}} 1n 50p 50p {0.5 / FIN - 50e-12:.4g} {1 / FIN:.4g})",
             kit.mos("b1n", "b1", "in0", "0", "0", NFET, 2, 0.15),
             kit.mos("b1p", "b1", "in0", "vdd", "vdd", PFET, 5, 0.15),
             kit.mos("b2n", "a0", "b1", "0", "0", NFET, 2, 0.15),
             kit.mos("b2p", "a0", "b1", "vdd", "vdd", PFET, 5, 0.15)]
    for k, kind in enumerate(CANDIDATES):
        lines += stage(kind, f"s{k}x", "a0", f"n{k}a")
        lines += stage(kind, f"s{k}y", f"n{k}a", f"n{k}b")
        lines += stage(kind, f"s{k}z", f"n{k}b", f"n{k}c")
    lines += [".tran 1p 12n 0 5p", ".control", "run", "let vh = v(vdd)[0]/2"]
    for k, kind in enumerate(CANDIDATES):
        lines += [f"meas tran ra{k} when v(a0)=$&vh rise=1 from=8n",
                  f"meas tran rb{k} when v(n{k}b)=$&vh rise=1 from=$&ra{k}",
                  f"meas tran fa{k} when v(a0)=$&vh fall=1 from=8n",
                  f"meas tran fb{k} when v(n{k}b)=$&vh fall=1 from=$&fa{k}",
                  f"let d{k} = 1e12*((rb{k}-ra{k})+(fb{k}-fa{k}))/2",
                  f"let k{k} = 1e12*((rb{k}-ra{k})-(fb{k}-fa{k}))",
                  f'echo "delay_{kind} = $&d{k}"', f'echo "skew_{kind} = $&k{k}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def fit(rows, names):
    """Least squares of y = mean + P p + T t + V v over the crossings; returns (mean, P, T, V) per figure.

    The twelve crossings are a full factorial (p in -1, 0, 1; t and v in -1, 1), so the columns are orthogonal
    and each term is half the difference between the means of its two ends.
    """
    def mean(values):
        return sum(values) / len(values)

    def level(name):
        process, code = name.split("_")
        return {"ff": -1, "tt": 0, "ss": 1}[process], 1 if code[1] == "h" else -1, 1 if code[0] == "h" else -1

    out = {}
    for key in rows[names[0]]:
        ys = {name: rows[name][key] for name in names}
        terms = [mean(list(ys.values()))]
        for axis in range(3):
            high = mean([y for name, y in ys.items() if level(name)[axis] == 1])
            low = mean([y for name, y in ys.items() if level(name)[axis] == -1])
            terms.append((high - low) / 2)
        out[key] = terms
    return out


def main():
    corners = crossings()
    res = kit.run({name: deck(name, c) for name, c in corners.items()})
    keys = [f"{q}_{kind}" for kind in CANDIDATES for q in ("delay", "skew")]
    rows = {name: kit.measures(res[name][0], keys) for name in corners}
    kit.write_csv(os.path.join(TABLES, "direct_stage.csv"), "scripts/direct_table.py",
                  ["corner", "process", "vdd", "temp"] + [f"{k}_ps" for k in keys],
                  [[name, c["process"], c["vdd"], c["temp"]] + [rows[name][k] for k in keys]
                   for name, c in corners.items()])
    names = [n for n in corners if n != "tt"]
    fits = fit(rows, names)
    out = []
    for kind in CANDIDATES:
        mean, p, t, v = fits[f"delay_{kind}"]
        out.append([kind, mean, p, t, v, p / mean, t / mean, v / mean])
        print(f"{kind:14} mean {mean:6.1f} ps  process {p:6.1f}  temperature {t:6.1f}  supply {v:6.1f}  "
              f"per ps {p / mean:.3f} {t / mean:.3f} {v / mean:.3f}")
    kit.write_csv(os.path.join(TABLES, "direct_fit.csv"), "scripts/direct_table.py",
                  ["stage", "mean_ps", "process_ps", "temperature_ps", "supply_ps", "process_per_ps",
                   "temperature_per_ps", "supply_per_ps"], out)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except kit.KitError as e:
        print(f"direct_table: {e}", file=sys.stderr)
        sys.exit(1)
