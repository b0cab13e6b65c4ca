"""Core-minutes per bench of one signoff run, as a reStructuredText table."""

import argparse
import collections
import pathlib
import sys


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
    total = collections.defaultdict(float)
    count = collections.Counter()
    longest = collections.defaultdict(float)
    slow_cold = collections.defaultdict(float)
    for folder in sorted(spec.glob("*/*")):
        if not folder.is_dir():
            continue
        seconds = run_seconds(folder)
        if seconds is None:
            continue
        bench = folder.parent.name
        total[bench] += seconds
        count[bench] += 1
        longest[bench] = max(longest[bench], seconds)
        if folder.name.startswith("slow_cold"):
            slow_cold[bench] = max(slow_cold[bench], seconds)
    return total, count, longest, slow_cold


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=pathlib.Path, help="the spec folder of a signoff run")
    args = parser.parse_args()
    if not args.spec.is_dir():
        sys.exit(f"{args.spec} is not a folder")
    total, count, longest, slow_cold = budget(args.spec)
    if not total:
        sys.exit(f"no bench runs under {args.spec}")

    rows = [("bench", "runs", "core-minutes", "longest run (s)", "longest slow_cold run (s)")]
    for bench in sorted(total, key=lambda name: -total[name]):
        rows.append((bench, str(count[bench]), f"{total[bench] / 60:.1f}",
                     f"{longest[bench]:.0f}", f"{slow_cold[bench]:.0f}" if bench in slow_cold else "none"))
    rows.append(("all", str(sum(count.values())), f"{sum(total.values()) / 60:.1f}", "", ""))

    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    print(rule)
    print("  ".join(cell.ljust(width) for cell, width in zip(rows[0], widths)).rstrip())
    print(rule)
    for row in rows[1:]:
        print("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())
    print(rule)


if __name__ == "__main__":
    main()
