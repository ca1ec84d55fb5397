#!/usr/bin/env python3
"""The doubler's cold start against its .ic start: both benches at the same corner and input, side by side.

One `signoff sim` of the benches coldstart (800 ns from the operating point, no .ic) and doubler (140 ns from
the .ic on the slow nodes) at each corner, at 0.3 Vpp and 0.66 GHz, without mismatch. Both benches' harmonic
extractor compares two windows back to back at the run's end; the table gives each bench's own settling
figures beside the others. The alternate-edge errors are signed against the first edge of each run's window,
which falls at another input phase in the two benches, so the table compares their magnitudes. The figures are read from
the lines that signoff sim prints for each run (`BENCH CORNER k=v ...: name=value, ...`). The table (markdown)
goes to stdout and, with --record, to a file, failures too: a figure that a run did not print is written as
"missing" and the script exits with 1. Rows that the doubler's figures miss are signoff's to judge, not this
script's; its exit code is noted under the table.
"""

import argparse
import csv
import os
import re
import subprocess
import sys

FIGURES = ("ratio", "duty_pct", "fin_suppression_db", "h4_suppression_db", "e_r_ps", "e_f_ps", "settle_duty_pp",
           "settle_e_r_ps", "settle_e_f_ps", "supply_mw")
MAGNITUDES = ("e_r_ps", "e_f_ps")
BENCHES = ("coldstart", "doubler")
CONFIG = "signoff/insdbl.toml"
VIN_PP = "0.3"
FIN = "6.6e8"
RUN_LINE = re.compile(r"(?P<bench>[a-z0-9_]+) (?P<corner>[a-z0-9_]+)(?: [^:]*)?: (?P<figures>.*)")
FIGURE = re.compile(r"([a-z0-9_]+)=(\S+)")


def parse(text):
    """Return {(bench, corner): {figure: value}} from signoff sim's output."""
    runs = {}
    for line in text.splitlines():
        match = RUN_LINE.fullmatch(line.strip())
        if not match or match["bench"] not in BENCHES:
            continue
        figures = {}
        for name, value in FIGURE.findall(match["figures"]):
            try:
                figures[name] = float(value.rstrip(","))
            except ValueError:
                pass
        runs[(match["bench"], match["corner"])] = figures
    return runs


def netlists(out):
    """What each cell ran as, from the run's netlists folder: signoff writes a schematic cell as
    NAME.schematic.spice and an extracted one as NAME.spice. Falls back to the netlist tags of values.csv
    (a row's tag says schematic as soon as one cell of its deck is)."""
    try:
        files = sorted(f for f in os.listdir(os.path.join(out, "netlists")) if f.endswith(".spice"))
    except OSError:
        files = []
    if files:
        extracted = [f[:-len(".spice")] for f in files if not f.endswith(".schematic.spice")]
        schematic = [f[:-len(".schematic.spice")] for f in files if f.endswith(".schematic.spice")]
        parts = []
        if extracted:
            parts.append("extracted " + ", ".join(extracted))
        if schematic:
            parts.append("schematic " + ", ".join(schematic))
        return [" with ".join(parts)]
    path = os.path.join(out, "spec", "values.csv")
    try:
        with open(path, newline="") as stream:
            return sorted({row["netlist"] for row in csv.DictReader(stream) if row.get("netlist")})
    except (OSError, KeyError, csv.Error):
        return []


def table(runs, corners, tags):
    lines = [
        f"Cold start (benches/coldstart.sp, 800 ns from the operating point, two windows over its last 30 ns) against",
        f"the doubler bench (140 ns from its .ic, two windows over its last 30 ns) at {VIN_PP} Vpp and "
        f"{float(FIN) / 1e9:.2f} GHz, no mismatch; figures of the later window, settle_* the change between the "
        f"two, e_r_ps and e_f_ps as magnitudes; "
        f"{' and '.join(tags) if tags else 'netlist not reported'}; run by `make coldstart` "
        f"(scripts/coldstart_compare.py).",
        "",
        "| corner | figure | coldstart | doubler | coldstart - doubler |",
        "|---|---|---|---|---|",
    ]
    missing = 0
    for corner in corners:
        for name in FIGURES:
            cold = runs.get(("coldstart", corner), {}).get(name)
            warm = runs.get(("doubler", corner), {}).get(name)
            if name in MAGNITUDES:
                cold, warm = (abs(x) if x is not None else None for x in (cold, warm))
            missing += (cold is None) + (warm is None)
            diff = f"{cold - warm:+.4g}" if cold is not None and warm is not None else "-"
            cells = [f"{x:.5g}" if x is not None else "missing" for x in (cold, warm)]
            label = f"{name} (magnitude)" if name in MAGNITUDES else name
            lines.append(f"| {corner} | {label} | {cells[0]} | {cells[1]} | {diff} |")
    return "\n".join(lines) + "\n", missing


def main(argv=None):
    parser = argparse.ArgumentParser(prog="coldstart_compare", description=__doc__.split("\n\n")[0])
    parser.add_argument("--corners", default="tt,ss_cold,ff_hot", help="corners, with commas between them")
    parser.add_argument("--out", default="build/signoff/coldstart", help="signoff sim's folder, emptied first")
    parser.add_argument("--jobs", default="2", help="cores for signoff sim")
    parser.add_argument("--record", help="also write the table to this file")
    args = parser.parse_args(argv)
    corners = [c for c in args.corners.split(",") if c]

    command = ["signoff", "sim", CONFIG, *BENCHES, "--corner", ",".join(corners), "--samples", "0",
               "--at", f"vin_pp={VIN_PP}", "--at", f"fin={FIN}", "-j", args.jobs, "--out", args.out]
    print("$ " + " ".join(command), flush=True)
    done = subprocess.run(command, capture_output=True, text=True)
    sys.stdout.write(done.stdout)
    sys.stderr.write(done.stderr)

    text, missing = table(parse(done.stdout), corners, netlists(args.out))
    if done.returncode != 0:
        text += (f"\nsignoff sim exited with {done.returncode} (a row of the doubler bench missed, or a run "
                 "failed).\n")
    if missing:
        text += f"\n{missing} figure(s) missing: a run failed or printed no such figure.\n"
    print()
    print(text, end="")
    if args.record:
        with open(args.record, "w") as stream:
            stream.write("# insdbl cold start against the doubler bench\n\n" + text)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
