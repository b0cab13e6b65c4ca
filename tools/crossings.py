#!/usr/bin/env python3
import argparse
import hashlib
import subprocess
import sys
import time
import tomllib
from pathlib import Path

from values import ValuesError, read_records

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings.toml"

# BENCHES BY BLOCK
# Each block's shortest bench at tt. A second one is listed where the shortest judges no
# binding row of the block (openloop), or where the block's other rows are read (gain).
BLOCKS = {
    "ota": ["openloop", "headroom"],
    "bias": ["supply"],
    "capin": ["function", "gain"],
    "pseudor": ["gain", "servo_dm", "servo_cm"],
    "cmfb": ["function"],
}

STATUSES = {"met on the schematic": "met", "missed on the schematic": "missed",
            "met on the schematic (stretch)": "met", "missed on the schematic (stretch)": "missed"}


def load(path, seen=()):
    """The configuration with its includes, as (own corners, every row)."""
    if path in seen:
        raise SystemExit(f"crossings: {path} includes itself")
    data = tomllib.loads((ROOT / path).read_text())
    includes = data.get("include", [])
    rows = []
    for include in [includes] if isinstance(includes, str) else includes:
        rows += load(include, seen + (path,))[1]
    rows += data.get("spec", [])
    return [corner["name"] for corner in data.get("corner", [])], rows


def benches():
    order = []
    for names in BLOCKS.values():
        order += [name for name in names if name not in order]
    return order


def design_state():
    digest = hashlib.sha256()
    for pattern in ("circuit/*", "benches/*", "signoff/pitgain*.toml", "tools/*.py"):
        for path in sorted(ROOT.glob(pattern)):
            if path.is_file() and path.name != "crossings.py":
                digest.update(str(path.relative_to(ROOT)).encode() + path.read_bytes())
    return digest.hexdigest()


def git(*arguments):
    result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    if result.returncode:
        raise SystemExit(f"crossings: git {' '.join(arguments)} failed: {result.stderr.strip()}")
    return result.stdout.strip()


def read_table(path):
    """table.md rows by their about text: (limit, figure, unit, status)."""
    rows = {}
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise SystemExit(f"crossings: unread line in {path}: {line}")
        rows[cells[0]] = (cells[1], cells[2], cells[3], cells[7])
    return rows


def read_values(path):
    return {(record["row"], record["where"]): record for record in read_records(path)}


def simulate(corner, out, jobs):
    command = ["signoff", "sim", CONFIG, *benches(), "--corner", corner, "--schematic",
               "--out", f"{out}/{corner}", "-j", str(jobs)]
    start = time.monotonic()
    with open(ROOT / out / f"{corner}.log", "w") as log:
        result = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    print(f"{corner}: signoff sim exit {result.returncode} after {time.monotonic() - start:.0f} s",
          flush=True)
    return result.returncode


def judge(corner, out, returncode, rows):
    """Each row's cell at this crossing, and the faults that void the run."""
    faults = []
    if returncode not in (0, 1):
        faults.append(f"signoff sim exited {returncode}")
    folder = ROOT / out / corner / "spec"
    if not (folder / "table.md").is_file() or not (folder / "values.csv").is_file():
        return {}, faults + [f"{folder} holds no table.md or values.csv"]
    table = read_table(folder / "table.md")
    try:
        values = read_values(folder / "values.csv")
    except ValuesError as error:
        return {}, faults + [str(error)]

    cells, missed = {}, False
    for row in rows:
        found = table.get(row["about"])
        if found is None:
            faults.append(f"row {row['name']} is not in the table")
            continue
        limit, figure, unit, status = found
        if status not in STATUSES:
            faults.append(f"row {row['name']}: {status}")
            cells[row["name"]] = (limit, unit, "", status)
            continue
        value = values.get((row["name"], corner))
        if value is None or value["netlist"] != "schematic":
            faults.append(f"row {row['name']} has no schematic value in values.csv")
            continue
        missed |= status == "missed on the schematic"
        cells[row["name"]] = (limit, unit, figure, STATUSES[status])

    # signoff sim exits 1 for a missed row, so an exit 1 without one means something else failed.
    if returncode == 1 and not missed and not faults:
        faults.append("signoff sim exited 1 with every row met")
    return cells, faults


def limit_text(row, limit, unit):
    words = f"{limit} {unit}"
    if row.get("stretch"):
        words += ", stretch"
    if "corners" in row:
        words += f", spec at {' '.join(row['corners'])} only"
    return words


def render(crossings, rows, cells, provenance):
    blocks = {}
    for block, names in BLOCKS.items():
        for name in names:
            blocks.setdefault(name, []).append(block)
    lines = provenance + ["", ".. list-table::", "   :header-rows: 1", "",
                          "   * - Block", "     - Row", "     - Figure", "     - Limit"]
    lines += [f"     - {corner}" for corner in crossings]
    for row in rows:
        bench = row["figure"].split(".")[0]
        first = next((cells[corner][row["name"]] for corner in crossings if row["name"] in cells[corner]),
                     None)
        limit = limit_text(row, first[0], first[1]) if first else "not in any table"
        lines += [f"   * - {', '.join(blocks[bench])}", f"     - {row['name']}",
                  f"     - ``{row['figure']}``", f"     - {limit}"]
        for corner in crossings:
            _, _, figure, status = cells[corner].get(row["name"], ("", "", "", "absent"))
            if status == "met":
                lines.append(f"     - {figure} met")
            elif status == "missed":
                lines.append(f"     - **{figure} missed**")
            else:
                lines.append(f"     - **{status}**")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()

    crossings, every_row = load(CONFIG)
    chosen = benches()
    rows = sorted((row for row in every_row if row["figure"].split(".")[0] in chosen),
                  key=lambda row: chosen.index(row["figure"].split(".")[0]))
    if not crossings or not rows:
        raise SystemExit(f"crossings: {CONFIG} gives no crossings or no rows for {' '.join(chosen)}")
    (ROOT / arguments.out).mkdir(parents=True, exist_ok=True)

    # PROVENANCE
    commit = git("rev-parse", "--short", "HEAD")
    if git("status", "--short", "circuit"):
        commit += " with uncommitted changes"
    before = design_state()

    # RUNS
    cells, failed = {}, False
    for corner in crossings:
        returncode = simulate(corner, arguments.out, arguments.jobs)
        cells[corner], faults = judge(corner, arguments.out, returncode, rows)
        for fault in faults:
            print(f"{corner}: {fault} (see {arguments.out}/{corner}.log)")
        failed |= bool(faults)

    # Each signoff sim reads the circuit, decks and scripts afresh, so an edit during the
    # sweep would mix two designs in one table.
    if design_state() != before:
        print("crossings: circuit, benches, configuration or tools changed during the run")
        return 1

    command = (f"``signoff sim {CONFIG} {' '.join(chosen)} --corner CROSSING --schematic "
               f"--out {arguments.out}/CROSSING -j {arguments.jobs}``")
    provenance = [f"Made by ``make crossings`` at commit {commit}, which ran {command} once at each "
                  f"crossing. The SHA-256 of circuit/, benches/, signoff/pitgain*.toml and the "
                  f"bench scripts in tools/ began {before[:12]}. Every figure is from the schematic."]
    table = render(crossings, rows, cells, provenance)
    (ROOT / arguments.out / "crossings.rst").write_text(table)
    print(table, end="")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
