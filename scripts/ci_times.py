"""Simulation time of a sign-off run, by configuration and bench, from its run folders.

Each ngspice run of signoff writes run.log.cmd as it starts and run.log until it ends, one thread a run,
so the gap between the two files' times is the run's length in seconds of one core.
"""

import argparse
import collections
import os
import sys


def bench_times(root):
    """{(configuration, bench): [seconds of each run]} under ROOT (build/signoff)."""
    times = collections.defaultdict(list)
    for folder, _, files in os.walk(root):
        if "run.log.cmd" not in files or "run.log" not in files:
            continue
        parts = os.path.relpath(folder, root).split(os.sep)
        if len(parts) < 3:
            continue
        configuration = parts[0]
        bench = parts[-2]
        if "faults" in parts:
            name = parts[parts.index("faults") + 1] if len(parts) > parts.index("faults") + 1 else "?"
            bench = f"fault {name}: {bench}" if bench != "faults" else f"fault {name}"
        start = os.path.getmtime(os.path.join(folder, "run.log.cmd"))
        end = os.path.getmtime(os.path.join(folder, "run.log"))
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
    total = 0.0
    for (configuration, bench), seconds in sorted(times.items()):
        total += sum(seconds)
        print(f"{configuration:<14} {bench:<34} {len(seconds):>5} {sum(seconds) / 60:>9.1f} {max(seconds):>10.0f}")
    print(f"{'all':<14} {'':<34} {sum(len(v) for v in times.values()):>5} {total / 60:>9.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
