#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

try:
    import klayout.db as db
except ImportError:
    sys.exit("check_rules: klayout.db is not importable here; run with $PYTHON_EXE or pip install klayout")

DRC_DIR = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/drc"
GDS_HEADER = b"\x00\x06\x00\x02"
DISK_POINTS = 512  # inscribed polygon, under 0.5 nm short of a 20 um circle

# rule, metal, value key, width key, run key
WIDE_RULES = [
    ("M1.e", "metal1_drw", "M1_e", "M1_e_w", "M1_e_cr"),
    ("M1.f", "metal1_drw", "M1_f", "M1_f_w", "M1_f_cr"),
]
for number in range(2, 6):
    WIDE_RULES += [
        (f"M{number}.e", f"metal{number}_drw", "Mn_e", "Mn_e_w", "Mn_e_cr"),
        (f"M{number}.f", f"metal{number}_drw", "Mn_f", "Mn_f_w", "Mn_f_cr"),
    ]
WIDE_RULES.append(("TM2.bR", "topmetal2_drw", "TM2_bR", "TM2_bR_w", "TM2_bR_cr"))

LAYERS = {"activ_drw", "psd_drw", "nsd_block", "nwell_drw", "pwell_block", "digisub_drw", "ind_drw"}
LAYERS |= {metal for _, metal, _, _, _ in WIDE_RULES}


class CheckError(Exception):
    pass


# KIT DATA

def read_layer_map(path):
    try:
        text = path.read_text()
    except OSError as error:
        raise CheckError(f"cannot read layer map {path}: {error.strerror}")
    pattern = r"^\s*(\w+)\s*=\s*get_polygons\(\s*(\d+)\s*,\s*(\d+)\s*\)"
    layers = {name: (int(layer), int(datatype)) for name, layer, datatype in re.findall(pattern, text, re.M)}
    missing = sorted(LAYERS - layers.keys())
    if missing:
        raise CheckError(f"layer map {path} does not define {', '.join(missing)}")
    return layers


def read_rule_values(path):
    try:
        rules = json.loads(path.read_text())["drc_rules"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise CheckError(f"cannot read rule values from {path}: {error}")
    keys = {"LU_b"} | {key for rule in WIDE_RULES for key in rule[2:]}
    missing = sorted(keys - rules.keys())
    if missing:
        raise CheckError(f"{path} has no value for {', '.join(missing)}")
    return {key: float(rules[key]) for key in keys}


# LAYOUT

def load_top_cell(path):
    try:
        with open(path, "rb") as stream:
            head = stream.read(4)
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error.strerror}")
    if head != GDS_HEADER:
        raise CheckError(f"{path} is not a GDSII stream")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}")
    tops = layout.top_cells()
    if not tops:
        raise CheckError(f"{path} has no top cell")
    if len(tops) > 1:
        raise CheckError(f"{path} has {len(tops)} top cells: {', '.join(cell.name for cell in tops)}")
    if tops[0].bbox().empty():
        raise CheckError(f"{path}: top cell {tops[0].name} is empty")
    return layout, tops[0]


def flat_layers(layout, cell, layer_map):
    layers = {}
    for name in LAYERS:
        index = layout.find_layer(*layer_map[name])
        layers[name] = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        layers[name].merge()
    return layers


# LU.b

def disk(radius):
    step = 2 * math.pi / DISK_POINTS
    return db.Polygon([db.Point(round(radius * math.cos(k * step)), round(radius * math.sin(k * step)))
                       for k in range(DISK_POINTS)])


def beyond(nplus, ties, radius):
    return nplus - ties.minkowski_sum(disk(radius))


def check_latchup(cell, layers, limit_dbu, nanometre):
    # layers derived as in the kit's deck
    chip = db.Region(cell.bbox())
    digisub = layers["digisub_drw"]
    digisub_gap = digisub - digisub.sized(-nanometre)
    pwell = chip - layers["pwell_block"] - layers["nwell_drw"] - digisub_gap
    nactiv = layers["activ_drw"] - (layers["psd_drw"] + layers["nsd_block"])
    pactiv = layers["activ_drw"] & layers["psd_drw"]
    ties = (pactiv & pwell).merged()
    nplus = (nactiv & pwell).merged()

    if nplus.is_empty():
        return 0, None
    if ties.is_empty():
        return nplus.count(), math.inf

    # The kit's deck flags only N+ shapes that miss its 20 um zone entirely. Every part of
    # the N+ is judged here, against a round zone, so a long strip that leaves the zone fails.
    violations = nplus.interacting(beyond(nplus, ties, limit_dbu)).count()

    # bisection on the reach of the ties, to 1 dbu
    extent = (nplus + ties).bbox()
    low, high = 0, math.ceil(math.hypot(extent.width(), extent.height()))
    for _ in range(64):
        if high - low <= 1:
            break
        middle = (low + high) // 2
        if beyond(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return violations, high


# WIDE-METAL SPACE

def check_wide_space(metal, wide_source, half_width, min_run, limit):
    """Edges of metal facing a wide line within limit over a parallel run, as the kit's deck finds them."""
    wide = wide_source.sized(-half_width).sized(half_width)
    options = dict(metrics=db.Region.Euclidian, min_projection=min_run)
    violations = metal.separation_check(wide, limit, **options).count()
    near = metal.separation_check(wide, 2 * limit, **options)
    smallest = min((pair.distance() for pair in near.each()), default=None)
    return violations, smallest


# REPORT

def plural(count):
    return f"{count} violation" + ("" if count == 1 else "s")


def check_file(path, layer_map, values):
    layout, cell = load_top_cell(path)
    layers = flat_layers(layout, cell, layer_map)
    dbu = layout.dbu

    def to_dbu(microns):
        return round(microns / dbu)

    lines = []
    total = 0

    limit = values["LU_b"]
    violations, worst = check_latchup(cell, layers, to_dbu(limit), max(1, to_dbu(0.001)))
    if worst is None:
        figure = "no N+ outside NWell"
    elif worst == math.inf:
        figure = "no substrate tie"
    else:
        figure = f"largest N+ to tie {worst * dbu:.3f} um"
    lines.append(f"{path}  LU.b    {plural(violations)}  {figure} (max {limit:g})")
    total += violations

    for rule, metal, value_key, width_key, run_key in WIDE_RULES:
        limit, width, run = values[value_key], values[width_key], values[run_key]
        wide_source = layers[metal]
        if rule == "TM2.bR":
            wide_source = wide_source - layers["ind_drw"]  # the kit leaves inductors out
        violations, smallest = check_wide_space(layers[metal], wide_source, to_dbu(width / 2),
                                                to_dbu(run + 0.001), to_dbu(limit))
        if smallest is None:
            figure = f"no space below {2 * limit:g} um"
        else:
            figure = f"smallest space {smallest * dbu:.3f} um"
        lines.append(f"{path}  {rule:<6}  {plural(violations)}  {figure}"
                     f" (min {limit:g}, width > {width:g}, run > {run:g})")
        total += violations

    return lines, total


def main():
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal space rules of SG13G2 on GDS files.")
    parser.add_argument("gds", nargs="+", type=Path)
    parser.add_argument("--drc-dir", type=Path, default=DRC_DIR, help="the kit's KLayout DRC folder")
    args = parser.parse_args()

    try:
        layer_map = read_layer_map(args.drc_dir / "rule_decks/layers_def.drc")
        values = read_rule_values(args.drc_dir / "rule_decks/sg13g2_tech_default.json")
    except CheckError as error:
        print(f"check_rules: {error}", file=sys.stderr)
        return 2

    violations = 0
    failed = 0
    for path in args.gds:
        try:
            lines, count = check_file(path, layer_map, values)
        except CheckError as error:
            print(f"check_rules: {error}", file=sys.stderr)
            failed += 1
            continue
        print("\n".join(lines))
        violations += count

    verdict = "pass" if violations == 0 and failed == 0 else "FAIL"
    print(f"check_rules: {len(args.gds)} files, {failed} unreadable, {plural(violations)}: {verdict}")
    if failed:
        return 2
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
