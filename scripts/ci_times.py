"""Simulation time of a sign-off run, by configuration and bench, from its run folders.

Each ngspice run of signoff writes run.log.cmd as it starts and run.log until it ends, one thread a run,
so the gap between the two files' times is the run's length in seconds of one core. A command bench writes
command.log.cmd and command.log alike; its gap is the command's wall time, which for the model's benches is
their ngspice and Icarus runs one after another on one core. The flow's command (flow/run.sh) is place and
route on up to two cores, not simulation: it is listed as its own line and left out of the simulation total.
A fault's folder holds signoff's log of the fault's whole run (run.log.cmd and run.log) beside the runs of
its rows under run/; that log spans its runs in parallel and is not counted again.
"""

import argparse
import collections
import os
import sys


NOT_SIMULATION = {"flow"}


def bench_times(root):
    """{(configuration, bench): [seconds of each run]} under ROOT (build/signoff)."""
    times = collections.defaultdict(list)
    for folder, _, files in os.walk(root):
        for log in ("run.log", "command.log"):
            if log + ".cmd" in files and log in files:
                break
        else:
            continue
        parts = os.path.relpath(folder, root).split(os.sep)
        if len(parts) < 3:
            continue
        if len(parts) == 3 and parts[1] == "faults":
            continue  # signoff's own log of a fault's whole run, which holds that fault's runs below it
        configuration = parts[0]
        bench = parts[-2]
        if "faults" in parts:
            name = parts[parts.index("faults") + 1] if len(parts) > parts.index("faults") + 1 else "?"
            bench = f"fault {name}: {bench}" if bench != "faults" else f"fault {name}"
        start = os.path.getmtime(os.path.join(folder, log + ".cmd"))
        end = os.path.getmtime(os.path.join(folder, log))
        times[(configuration, bench)].append(max(end - start, 0.0))
    return times


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("root", nargs="?", default="build/signoff")
    parser.add_argument("--configs", nargs="*", help="configuration names to report (default: all)")
    args = parser.parse_args()
    times = bench_times(args.root)
    if args.configs:
        times = {key: value for key, value in times.items() if key[0] in args.configs}
    if not times:
        print(f"ci_times: no ngspice run folder under {args.root}", file=sys.stderr)
        return 1
    print(f"{'configuration':<14} {'bench':<34} {'runs':>5} {'core-min':>9} {'longest s':>10}")
    total, runs = 0.0, 0
    for (configuration, bench), seconds in sorted(times.items()):
        name = bench
        if bench in NOT_SIMULATION:
            name = f"{bench} (not simulation)"
        else:
            total += sum(seconds)
            runs += len(seconds)
        print(f"{configuration:<14} {name:<34} {len(seconds):>5} {sum(seconds) / 60:>9.1f} {max(seconds):>10.0f}")
    print(f"{'simulation':<14} {'':<34} {runs:>5} {total / 60:>9.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
