import argparse
import fnmatch
import json
import math
import pathlib
import re
import statistics
import sys
import tomllib

from values import HEADER as VALUES_HEADER, ValuesError, read_records

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOOL = "tools/datasheet_table.py"
ROWS_BEGIN = ".. datasheet-table begin"
ROWS_END = ".. datasheet-table end"
AREAS_BEGIN = ".. datasheet-areas begin"
AREAS_END = ".. datasheet-areas end"

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
WHERE = re.compile(r"^([a-z][a-z0-9_]*)(?: sample ([0-9]+))?$")
LIMIT = re.compile(r"^at (least|most) (\S+)$")
COMMIT = re.compile(r"^[0-9a-f]{7,40}$")
STATUS = {"pass": "met", "fail": "missed"}
BLOCK_NAMES = {"ota": "OTA"}

DRAWN = ["ota", "bias"]
UNDRAWN = ["capin", "pseudor", "cmfb"]
MOS = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$")
AREA_MODELS = {"cap_cmim", "rppd"}
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class InputError(Exception):
    pass


# INPUT READERS

def read_values(path):
    """Figures of one run, grouped by row, each as (where, text, value, unit, netlist)."""
    try:
        records = read_records(path)
    except ValuesError as error:
        raise InputError(str(error)) from None
    rows = {}
    for record in records:
        number = record["line"]
        fields = [record[key] for key in VALUES_HEADER]
        row, where, value_text, unit, netlist = fields
        if not row or not WHERE.match(where) or not netlist:
            raise InputError(f"{path}:{number}: unreadable line {','.join(fields)!r}")
        try:
            value = float(value_text)
        except ValueError:
            raise InputError(f"{path}:{number}: value {value_text!r} is not a number")
        if not math.isfinite(value):
            raise InputError(f"{path}:{number}: value {value_text!r} is not finite")
        figures = rows.setdefault(row, [])
        if figures and figures[0][3] != unit:
            raise InputError(f"{path}:{number}: {row} in {unit!r}, earlier in {figures[0][3]!r}")

        # Runs up to commit 8cbf594 printed openloop's a0_db from its meas line and again
        # from echo, so a place can come twice. Both copies must agree to their printed precision.
        twin = next((figure for figure in figures if figure[0] == where), None)
        if twin is not None:
            if not math.isclose(twin[2], value, rel_tol=1e-4, abs_tol=1e-12):
                raise InputError(f"{path}:{number}: {row} at {where} is both {twin[1]} and {value_text}")
            continue
        figures.append((where, value_text, value, unit, netlist))
    return rows


def read_table(path):
    """Limit, unit and status of each row of table.md, keyed by its description."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}")
    cells = [[cell.strip() for cell in line.strip().strip("|").split("|")]
             for line in lines if line.strip()]
    if len(cells) < 3 or cells[0] != TABLE_HEADER or not all(set(cell) <= set("-: ") for cell in cells[1]):
        raise InputError(f"{path}: not a signoff table (header {' | '.join(TABLE_HEADER)})")
    table = {}
    for number, row in enumerate(cells[2:], start=3):
        if len(row) != len(TABLE_HEADER):
            raise InputError(f"{path}:{number}: {len(row)} columns, expected {len(TABLE_HEADER)}")
        entry = dict(zip(TABLE_HEADER, row))
        table.setdefault(entry["Row"], []).append(entry)
    return table


def read_report(path):
    try:
        report = json.loads(path.read_text())
        spec = report["checks"]["spec"]
        items = {item["name"]: item for item in spec["items"]}
        notes = spec.get("notes", [])
        figures = report["figures"]
        verdict = report["verdict"]
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}")
    except (ValueError, KeyError, TypeError) as error:
        raise InputError(f"{path}: no spec rows ({error!r})")
    if not items:
        raise InputError(f"{path}: no spec rows")
    stretch = {}
    for note in notes:
        found = re.match(r"^stretch row (\S+), (met|missed)\b", note)
        if found:
            stretch[found.group(1).rstrip(",")] = found.group(2)
    return {"items": items, "stretch": stretch, "figures": figures, "verdict": verdict}


def read_config(path):
    """Every [[spec]] row of a configuration and its includes, in order."""
    specs = []
    seen = set()
    root = path.resolve().parent.parent

    def load(file):
        if file in seen:
            raise InputError(f"{file}: included twice")
        seen.add(file)
        try:
            data = tomllib.loads(file.read_text())
        except OSError as error:
            raise InputError(f"{file}: {error.strerror}")
        except tomllib.TOMLDecodeError as error:
            raise InputError(f"{file}: {error}")
        includes = data.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            load(root / include)
        specs.extend(data.get("spec", []))

    load(path)
    names = [spec.get("name") for spec in specs]
    if not specs or None in names or len(set(names)) != len(names):
        raise InputError(f"{path}: spec rows without a name, or named twice")
    return {spec["name"]: spec for spec in specs}


def read_pending(path, config_name):
    """Reasons of the rows that signoff/pending lists, as (pattern, reason)."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}")
    listed = []
    for number, line in enumerate(lines, start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2:
            raise InputError(f"{path}:{number}: a key without a reason")
        key = parts[0].split(":")
        if len(key) >= 2 and fnmatch.fnmatchcase(config_name, key[0]) and key[1] == "spec":
            listed.append((key[2] if len(key) > 2 else "*", parts[1].strip()))
    return listed


def extracted_cells(run, config_path):
    """Drawn cells in the configuration's order, each of which the run must have extracted."""
    try:
        data = tomllib.loads(config_path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise InputError(f"{config_path}: {error}")
    drawn = [cell["name"] for cell in data.get("cell", []) if "layout" in cell]
    folder = run / "cells"
    done = sorted(cell.name for cell in folder.iterdir() if (cell / "flat.spice").is_file()) if folder.is_dir() else []
    if sorted(drawn) != done:
        raise InputError(f"{run}: extracted {done or 'no cells'}, the configuration draws {drawn or 'none'}")
    return drawn


# PICKS

def parse_limit(text):
    bounds = {}
    for part in text.split(","):
        found = LIMIT.match(part.strip())
        if not found:
            raise InputError(f"limit {text!r} is unreadable")
        key = "min" if found.group(1) == "least" else "max"
        try:
            bounds[key] = float(found.group(2))
        except ValueError:
            raise InputError(f"limit {text!r} is unreadable")
    return bounds


def pick(figures):
    """Least, typical and greatest figure as printed, and how the typical one was taken."""
    least = min(figures, key=lambda figure: figure[2])
    greatest = max(figures, key=lambda figure: figure[2])
    plain = [figure for figure in figures if figure[0] == "tt"]
    if plain:
        return least[1], plain[0][1], greatest[1]
    samples = [figure for figure in figures if WHERE.match(figure[0]).group(1) == "tt"]
    if not samples:
        return least[1], "none at tt", greatest[1]

    # The lower median is one of the printed samples, so no new number is made up.
    middle = statistics.median_low(figure[2] for figure in samples)
    text = next(figure[1] for figure in samples if figure[2] == middle)
    return least[1], f"{text} (median of {len(samples)} samples)", greatest[1]


def source(name, spec, figures, extracted):
    if name == "model" or spec["figure"].split(".")[0] == "model":
        return "model"
    netlists = {figure[4] for figure in figures}
    if not netlists:
        return "none"
    if len(netlists) > 1:
        raise InputError(f"{name}: figures from several netlists {sorted(netlists)}")
    netlist = netlists.pop()
    if netlist == "schematic":
        if not extracted:
            return "schematic"
        drawn = " and ".join(BLOCK_NAMES.get(cell, cell) for cell in extracted)
        return f"{drawn} extracted, rest schematic"
    if netlist in ("extracted", "layout"):
        return "extracted layout"
    raise InputError(f"{name}: unknown netlist {netlist!r}")


def build_rows(run, config_path, pending_path):
    values = read_values(run / "spec" / "values.csv")
    table = read_table(run / "spec" / "table.md")
    report = read_report(run / "report.json")
    config = read_config(config_path)
    listed = read_pending(pending_path, report_name(run, config_path))
    extracted = extracted_cells(run, config_path)

    unknown = sorted(set(values) - set(config))
    if unknown:
        raise InputError(f"values.csv has rows that the configuration lacks: {', '.join(unknown)}")

    rows = []
    for name, spec in config.items():
        about = spec.get("about", name)
        entries = table.get(about)
        if not entries or len(entries) != 1:
            raise InputError(f"table.md has {len(entries or [])} rows for {name} ({about!r})")
        entry = entries[0]
        limit = parse_limit(entry["Limit"])
        wanted = {key: float(spec[key]) for key in ("min", "max") if key in spec}
        if limit != wanted:
            raise InputError(f"{name}: table.md limit {entry['Limit']!r} is not the configuration's {wanted}")
        figures = values.get(name, [])
        unit = spec.get("unit", entry["Unit"])
        if figures and figures[0][3] != unit:
            raise InputError(f"{name}: values.csv unit {figures[0][3]!r}, configuration {unit!r}")

        # Status from the report, cross-checked against the figures
        stretch = bool(spec.get("stretch"))
        if stretch:
            if name not in report["stretch"]:
                raise InputError(f"report.json says nothing of stretch row {name}")
            status = report["stretch"][name]
        else:
            if name not in report["items"]:
                raise InputError(f"report.json has no item {name}")
            raw = report["items"][name].get("status")
            if raw not in STATUS:
                raise InputError(f"{name}: report status {raw!r}")
            status = STATUS[raw]
        if not figures:
            if status == "met" or entry["Status"] != "not measured":
                raise InputError(f"{name}: {status} in report.json, yet values.csv holds no figure")
            status = "not measured"
        else:
            worst = report["figures"].get(f"spec.{name}")
            if worst is None or not any(math.isclose(worst, figure[2], rel_tol=1e-4, abs_tol=1e-12)
                                        for figure in figures):
                raise InputError(f"{name}: report figure {worst} is none of the values in values.csv")
        if stretch:
            status = f"stretch, {status}"
        reasons = [reason for pattern, reason in listed if fnmatch.fnmatchcase(name, pattern)]
        least, typical, greatest = pick(figures) if figures else ("", "", "")
        rows.append({
            "name": name, "about": about, "limit": entry["Limit"], "unit": unit,
            "least": least, "typical": typical, "greatest": greatest,
            "status": status, "reasons": reasons, "count": len(figures),
            "source": source(name, spec, figures, extracted),
        })
    return rows, report["verdict"]


def report_name(run, config_path):
    try:
        return json.loads((run / "report.json").read_text())["name"]
    except (OSError, ValueError, KeyError, TypeError):
        return config_path.stem


# RST OUTPUT

def escape(text):
    text = text.replace("\\", "\\\\")
    text = re.sub(r"([*`|])", r"\\\1", text)
    text = re.sub(r"(\w)_(?=\W|$)", r"\1\\_", text)

    # A cell of punctuation alone (a unit of %) would read as a section underline.
    return "\\" + text if re.fullmatch(r"[^\w\s\\]+", text) else text


def rows_section(rows, verdict, commit, config_path):
    config = config_path.relative_to(ROOT) if config_path.is_relative_to(ROOT) else config_path
    lines = [
        f"This table is written by ``{TOOL}`` from the ``signoff run {config}`` of commit",
        f"{commit} (verdict {verdict}). Min and max are taken over every corner and mismatch",
        "sample. Typ is the tt figure, or for a row judged on mismatch samples alone the lower",
        "median of its tt samples. A row that is listed in ``signoff/pending`` is open, with its",
        "reason in the notes below the table.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 12 30 12 9 9 9 7 12 14",
        "",
    ]
    header = ["row", "measured as", "limit", "min", "typ (tt)", "max", "unit", "status", "from"]
    lines.append(f"   * - {header[0]}")
    lines.extend(f"     - {cell}" for cell in header[1:])
    notes = []
    for row in rows:
        status = row["status"]
        if row["reasons"]:
            label = f"open-{row['name']}"
            status = f"open, {status} [#{label}]_"
            notes.append((label, row["reasons"]))
        missing = "not measured"
        cells = [f"``{row['name']}``", escape(row["about"]), row["limit"], row["least"] or missing,
                 row["typical"] or missing, row["greatest"] or missing, escape(row["unit"]), status,
                 row["source"]]
        lines.append(f"   * - {cells[0]}")
        lines.extend(f"     - {cell}" for cell in cells[1:])
    for label, reasons in notes:
        lines.append("")
        lines.append(f".. [#{label}] ``signoff/pending``: {escape(' '.join(reasons))}")
    return lines


def rewrite(path, begin, end, body):
    try:
        text = path.read_text()
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}")
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip() == begin]
    stops = [index for index, line in enumerate(lines) if line.strip() == end]
    if len(starts) != 1 or len(stops) != 1 or stops[0] < starts[0]:
        raise InputError(f"{path}: needs exactly one {begin!r} followed by one {end!r}")
    lines[starts[0] + 1:stops[0]] = [""] + body + [""]
    path.write_text("\n".join(lines) + "\n")


# AREAS

def size(text):
    found = re.match(r"^([-+0-9.eE]+?)([munpf]?)$", text)
    if not found:
        raise InputError(f"size {text!r} is unreadable")
    return float(found.group(1)) * SCALE[found.group(2)]


def device_area(path, block):
    """Sum of W x L of every device in one subcircuit, in um^2, by kind of device."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}")
    inside = False
    areas = {"mos": 0.0, "cap_cmim": 0.0, "rppd": 0.0}
    found = False
    for line_number, line in enumerate(lines, start=1):
        words = line.split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == block
            found = found or inside
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if not words[0][0].lower() == "x":
            raise InputError(f"{path}:{line_number}: {words[0]} is no subcircuit device")
        params = dict(word.split("=", 1) for word in words if "=" in word)
        model = [word for word in words if "=" not in word][-1]
        if MOS.match(model):
            kind = "mos"
        elif model in AREA_MODELS:
            kind = model
        else:
            raise InputError(f"{path}:{line_number}: no area rule for {model}")
        if "w" not in params or "l" not in params:
            raise InputError(f"{path}:{line_number}: {words[0]} has no w or l")
        areas[kind] += size(params["w"]) * size(params["l"]) * 1e12
    if not found:
        raise InputError(f"{path}: no subcircuit {block}")
    return areas


def drawn_box(path):
    try:
        import klayout.db as db
    except ImportError:
        raise InputError("the klayout Python module is missing (run with $PYTHON_EXE)")
    if not path.is_file():
        raise InputError(f"{path} is missing (make gds writes it)")
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise InputError(f"{path}: {len(tops)} top cells")
    box = tops[0].dbbox()
    if box.empty():
        raise InputError(f"{path}: empty layout")
    return box.width(), box.height()


def areas_section(gds_dir, circuit_dir):
    lines = [
        f"This table is written by ``{TOOL} areas`` from ``{gds_dir}/ota.gds``, ``{gds_dir}/bias.gds``",
        f"and the subcircuits in ``{circuit_dir}/``. Device area is the sum of W x L over every MOS,",
        "cap_cmim and rppd of the block. For the blocks that are not drawn it is the estimate, and a",
        "lower bound, since spacing, wells, ties and wiring are not counted.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - block",
        "     - drawn (um x um)",
        "     - drawn area (um^2)",
        "     - MOS (um^2)",
        "     - cap_cmim (um^2)",
        "     - rppd (um^2)",
        "     - device area (um^2)",
        "     - drawn / device",
    ]
    total = 0.0
    for block in DRAWN + UNDRAWN:
        areas = device_area(circuit_dir / f"{block}.spice", block)
        devices = sum(areas.values())
        if block in DRAWN:
            width, height = drawn_box(gds_dir / f"{block}.gds")
            drawn = f"{width:.1f} x {height:.1f}"
            drawn_area = f"{width * height:.0f}"
            ratio = f"{width * height / devices:.1f}"
            total += width * height
        else:
            drawn = "not drawn"
            drawn_area = f"{devices:.0f} (estimate)"
            ratio = ""
            total += devices
        cells = [f"``{block}``", drawn, drawn_area, f"{areas['mos']:.0f}", f"{areas['cap_cmim']:.0f}",
                 f"{areas['rppd']:.0f}", f"{devices:.0f}", ratio]
        lines.append(f"   * - {cells[0]}")
        lines.extend(f"     - {cell}" if cell else "     -" for cell in cells[1:])
    lines.append("")
    lines.append(f"Drawn plus estimated area: {total:.0f} um^2 ({total * 1e-6:.3f} mm^2), without the "
                 "space between the blocks.")
    return lines


# COMMANDS

def rows_command(argv):
    parser = argparse.ArgumentParser(prog=TOOL, description="Write the datasheet's table of rows.")
    parser.add_argument("run", type=pathlib.Path, help="signoff run folder (holds report.json and spec/)")
    parser.add_argument("--commit", required=True, help="commit of the tree that the run judged")
    parser.add_argument("--config", type=pathlib.Path, default=ROOT / "signoff" / "pitgain.toml")
    parser.add_argument("--pending", type=pathlib.Path, default=ROOT / "signoff" / "pending")
    parser.add_argument("--datasheet", type=pathlib.Path, default=ROOT / "doc" / "datasheet.rst")
    parser.add_argument("--print", action="store_true", help="print the section instead of writing it")
    args = parser.parse_args(argv)
    if not COMMIT.match(args.commit):
        raise InputError(f"commit {args.commit!r} is not a hash")
    rows, verdict = build_rows(args.run, args.config.resolve(), args.pending)
    body = rows_section(rows, verdict, args.commit, args.config.resolve())
    if args.print:
        print("\n".join(body))
    else:
        rewrite(args.datasheet, ROWS_BEGIN, ROWS_END, body)


def areas_command(argv):
    parser = argparse.ArgumentParser(prog=f"{TOOL} areas", description="Write the datasheet's table of areas.")
    parser.add_argument("--gds-dir", type=pathlib.Path, default=pathlib.Path("build/gds"))
    parser.add_argument("--circuit-dir", type=pathlib.Path, default=pathlib.Path("circuit"))
    parser.add_argument("--datasheet", type=pathlib.Path, default=ROOT / "doc" / "datasheet.rst")
    parser.add_argument("--print", action="store_true", help="print the section instead of writing it")
    args = parser.parse_args(argv)
    body = areas_section(args.gds_dir, args.circuit_dir)
    if args.print:
        print("\n".join(body))
    else:
        rewrite(args.datasheet, AREAS_BEGIN, AREAS_END, body)


def main(argv):
    try:
        if argv and argv[0] == "areas":
            areas_command(argv[1:])
        else:
            rows_command(argv)
    except InputError as error:
        sys.exit(f"datasheet_table: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
