"""Core-minutes per bench of one signoff run, as a reStructuredText table.

With --replay CONFIG, the run's own run times are also handed out again to --cores
workers, one run at a time as a worker comes free, in the order in which signoff
starts the benches of CONFIG: as the rows first name them, the rows of included
files first (the order read off the start times of the CI run of commit 4155a6a).
That prints the wall time which that order would give the spec group.
"""

import argparse
import collections
import heapq
import pathlib
import sys

from datasheet_table import InputError, read_config
from rst import simple_table


def run_seconds(folder):
    """Wall time of one ngspice run: from its deck being written to its last file."""
    files = [path for path in folder.iterdir() if path.is_file()]
    decks = [path for path in files if path.suffix in (".sp", ".spice")]
    if not decks:
        return None
    start = min(path.stat().st_mtime for path in decks)
    end = max(path.stat().st_mtime for path in files)
    return end - start


def budget(spec):
    """Seconds of every run, by bench, and of the slow_cold runs alone."""
    runs = collections.defaultdict(list)
    slow_cold = collections.defaultdict(list)
    for folder in sorted(spec.glob("*/*")):
        if not folder.is_dir():
            continue
        seconds = run_seconds(folder)
        if seconds is None:
            continue
        runs[folder.parent.name].append(seconds)
        if folder.name == "slow_cold" or folder.name.startswith("slow_cold_sample_"):
            slow_cold[folder.parent.name].append(seconds)
    return runs, slow_cold


def bench_order(config):
    """Bench names in the order in which the rows of a configuration, includes first, first name them."""
    order = []
    for row in read_config(config).values():
        bench = row["figure"].split(".")[0]
        if bench not in order:
            order.append(bench)
    return order


def replay(runs, order, cores):
    """Wall time and start of each bench when its runs go, in order, to the first free worker."""
    free = [0.0] * cores
    first_start = {}
    end = 0.0
    for bench in order:
        for seconds in runs.get(bench, []):
            start = heapq.heappop(free)
            first_start.setdefault(bench, start)
            heapq.heappush(free, start + seconds)
            end = max(end, start + seconds)
    return end, first_start


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=pathlib.Path, help="the spec folder of a signoff run")
    parser.add_argument("--replay", type=pathlib.Path, help="a signoff configuration whose bench order to replay")
    parser.add_argument("--cores", type=int, default=8, help="workers of the replay")
    args = parser.parse_args()
    if not args.spec.is_dir():
        sys.exit(f"{args.spec} is not a folder")
    runs, slow_cold = budget(args.spec)
    if not runs:
        sys.exit(f"no bench runs under {args.spec}")

    rows = [("bench", "runs", "core-minutes", "longest run (s)", "longest slow_cold run (s)")]
    for bench in sorted(runs, key=lambda name: -sum(runs[name])):
        rows.append((bench, str(len(runs[bench])), f"{sum(runs[bench]) / 60:.1f}", f"{max(runs[bench]):.0f}",
                     f"{max(slow_cold[bench]):.0f}" if bench in slow_cold else "none"))
    every = [seconds for bench_runs in runs.values() for seconds in bench_runs]
    rows.append(("all", str(len(every)), f"{sum(every) / 60:.1f}", "", ""))

    print(simple_table(rows[0], rows[1:]))

    if args.replay:
        try:
            order = bench_order(args.replay)
        except InputError as error:
            sys.exit(str(error))
        unnamed = sorted(set(runs) - set(order))
        if unnamed:
            sys.exit(f"{args.replay} names no row of the benches {', '.join(unnamed)}")
        end, first_start = replay(runs, order, args.cores)
        longest = max(runs, key=lambda name: max(runs[name]))
        print(f"\nreplayed on {args.cores} cores in the bench order of {args.replay}: {end / 60:.1f} minutes; "
              f"{longest}, the bench of the longest run, starts at {first_start[longest] / 60:.1f} minutes")


if __name__ == "__main__":
    main()
