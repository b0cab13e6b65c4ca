"""Core-minutes per bench of one signoff run, as a reStructuredText table."""

import argparse
import collections
import pathlib
import sys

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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=pathlib.Path, help="the spec folder of a signoff run")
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


if __name__ == "__main__":
    main()
