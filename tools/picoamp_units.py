#!/usr/bin/env python3
import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gmid import CORNERS, MAX_JOBS, mos_line, operating_point, run_ngspice  # noqa: E402
from measure import MeasureError  # noqa: E402
from rst import simple_table  # noqa: E402

HV_NMOS = "sg13_hv_nmos"
HV_PMOS = "sg13_hv_pmos"
LV_NMOS = "sg13_lv_nmos"

# UNIT RATIOS
UNIT_W = 0.5  # um per finger
UNIT_L = 16.0  # um
REFERENCE = 50e-12
REFERENCE_UNITS = 10
HOLD = 0.5  # drain of every mirror and off device (V)

# name, fingers, units in series
MIRRORS = (
    ("unit", 1, 1),
    ("series5", 1, 5),
    ("series2", 1, 2),
    ("fingers4", 4, 1),
)

# OFF CURRENT
# name, model, W (um), L (um)
OFF = (
    ("hv_w1_l4", HV_NMOS, 1.0, 4.0),
    ("hv_w1_l40", HV_NMOS, 1.0, 40.0),
    ("hv_w1_l1", HV_NMOS, 1.0, 1.0),
    ("lv_w1_l013", LV_NMOS, 1.0, 0.13),
    ("lv_w1_l1", LV_NMOS, 1.0, 1.0),
)

# JUNCTION LEAKAGE
JUNCTION_W = 0.5
JUNCTION_L = 20.0
JUNCTION_DRAIN = 0.6  # V
GATE_OFF = 0.2  # gate beyond the source, into the off direction (V)

# GATE VOLTAGE AT 1 PA
DIODE_CURRENT = 1e-12
# name, W (um), L (um)
DIODES = (
    ("w05_l20", 0.5, 20.0),
    ("w1_l2", 1.0, 2.0),
)

TOLERANCE = 0.01  # of the reference and diode currents, against their sources


def ideal(fingers, series):
    return REFERENCE * fingers / (REFERENCE_UNITS * series)


def deck(corner_name):
    corner = CORNERS[corner_name]
    lines = [f"picoamp current units at {corner_name}",
             f".lib cornerMOSlv.lib {corner.mos}",
             f".lib cornerMOShv.lib {corner.mos}",
             f".temp {corner.temp:g}",
             f"vdd vdd 0 {corner.vdd:g}"]
    saves = ["v(ref)", operating_point("ref", HV_NMOS, "ids")]

    lines += [f"iref 0 ref {REFERENCE:g}",
              mos_line("ref", HV_NMOS, "ref", "ref", "0", "0",
                       UNIT_W * REFERENCE_UNITS, UNIT_L, REFERENCE_UNITS)]
    for name, fingers, series in MIRRORS:
        nodes = [name] + [f"{name}_{index}" for index in range(1, series)] + ["0"]
        lines.append(f"v{name} {name} 0 {HOLD:g}")
        for index in range(series):
            lines.append(mos_line(f"{name}_{index}", HV_NMOS, nodes[index], "ref",
                                  nodes[index + 1], "0", UNIT_W * fingers, UNIT_L, fingers))
        saves.append(f"i(v{name})")

    for name, model, width, length in OFF:
        lines += [f"v{name} {name} 0 {HOLD:g}",
                  mos_line(name, model, name, "0", "0", "0", width, length)]
        saves.append(f"i(v{name})")

    lines += [f"vjn jn 0 {JUNCTION_DRAIN:g}",
              f"vjngate jngate 0 {-GATE_OFF:g}",
              mos_line("jn", HV_NMOS, "jn", "jngate", "0", "0", JUNCTION_W, JUNCTION_L),
              f"vjp jp 0 {JUNCTION_DRAIN:g}",
              f"vjpgate jpgate 0 {corner.vdd + GATE_OFF:g}",
              mos_line("jp", HV_PMOS, "jp", "jpgate", "vdd", "vdd", JUNCTION_W, JUNCTION_L)]
    saves += ["i(vjn)", "i(vjp)", operating_point("jn", HV_NMOS, "ijd"),
              operating_point("jp", HV_PMOS, "ijd")]

    for name, width, length in DIODES:
        lines += [f"i{name} 0 {name} {DIODE_CURRENT:g}",
                  mos_line(name, HV_NMOS, name, name, "0", "0", width, length)]
        saves += [f"v({name})", operating_point(name, HV_NMOS, "ids")]

    lines += [".control", "set num_threads=1", "save " + " ".join(saves), "op",
              "write picoamp.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def value(plot, name):
    values = plot.vector(name)
    if len(values) != 1 or not math.isfinite(values[0]):
        raise MeasureError(f"{name}: expected one finite value, got {values!r}")
    return float(values[0])


def figures(plot, corner_name):
    if plot.plotname != "Operating Point":
        raise MeasureError(f"{corner_name}: expected an operating point, got {plot.plotname}")

    def check(label, measured, expected):
        if abs(measured - expected) > TOLERANCE * expected:
            raise MeasureError(f"{corner_name}: {label} carries {measured:.4g} A, "
                               f"its source {expected:.4g} A")

    check("reference diode", value(plot, operating_point("ref", HV_NMOS, "ids")), REFERENCE)
    result = {"vref": value(plot, "v(ref)")}

    # A source holding a drain carries the device's current out of its positive node. That
    # current includes the fixed 1e-15 S drain-source GMIN of the PSP code, which ids and
    # ijd leave out, so the thick-oxide off currents floor at 0.5 fA.
    for name, fingers, series in MIRRORS:
        current = -value(plot, f"i(v{name})")
        result[name] = current
        result[f"{name}_ratio"] = current / ideal(fingers, series)

    for name, _, _, _ in OFF:
        result[f"off_{name}"] = -value(plot, f"i(v{name})")

    # PSP gives ijd of either type with the n-channel sign, negative in reverse bias.
    result["junction_nmos"] = -value(plot, "i(vjn)")
    result["junction_nmos_ijd"] = -value(plot, operating_point("jn", HV_NMOS, "ijd"))
    result["junction_pmos"] = value(plot, "i(vjp)")
    result["junction_pmos_ijd"] = -value(plot, operating_point("jp", HV_PMOS, "ijd"))

    for name, _, _ in DIODES:
        check(f"diode {name}", value(plot, operating_point(name, HV_NMOS, "ids")),
              DIODE_CURRENT)
        result[f"vgs_{name}"] = value(plot, f"v({name})")
    return result


def measure(corner_name):
    return figures(run_ngspice(deck(corner_name), "picoamp.raw")[-1], corner_name)


def tables(results):
    corners = list(results)
    mirrors = simple_table(
        ("corner", *(f"{name} (pA)" for name, _, _ in MIRRORS),
         *(f"{name} ratio" for name, _, _ in MIRRORS)),
        [(corner, *(f"{results[corner][name] * 1e12:.4g}" for name, _, _ in MIRRORS),
          *(f"{results[corner][name + '_ratio']:.4f}" for name, _, _ in MIRRORS))
         for corner in corners])
    off = simple_table(
        ("device", "W/L (um)", *(f"{corner} (pA)" for corner in corners)),
        [(model, f"{width:g}/{length:g}",
          *(f"{results[corner]['off_' + name] * 1e12:.3g}" for corner in corners))
         for name, model, width, length in OFF])
    junction = simple_table(
        ("corner", "nmos drain (fA)", "nmos junction (fA)", "pmos drain (fA)",
         "pmos junction (fA)"),
        [(corner, *(f"{results[corner][name] * 1e15:.3g}"
                    for name in ("junction_nmos", "junction_nmos_ijd", "junction_pmos",
                                 "junction_pmos_ijd")))
         for corner in corners])
    diodes = simple_table(
        ("corner", *(f"VGS {width:g}/{length:g} (mV)" for _, width, length in DIODES)),
        [(corner, *(f"{results[corner]['vgs_' + name] * 1e3:.1f}" for name, _, _ in DIODES))
         for corner in corners])
    return mirrors, off, junction, diodes


def main(argv=None):
    parser = argparse.ArgumentParser(description="Picoamp current units of the hv devices.")
    parser.add_argument("--corner", choices=list(CORNERS), action="append")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, choices=(1, 2))
    arguments = parser.parse_args(argv)
    corners = arguments.corner or list(CORNERS)

    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        results = dict(zip(corners, pool.map(measure, corners)))

    for corner, figures_of_corner in results.items():
        for name, number in figures_of_corner.items():
            print(f"{corner}.{name} = {number:.6g}")

    mirrors, off, junction, diodes = tables(results)
    print(f"\n{HV_NMOS} units of {UNIT_W:g}/{UNIT_L:g} um, mirrored from "
          f"{REFERENCE * 1e12:g} pA in {REFERENCE_UNITS} units, drains at {HOLD:g} V\n")
    print(mirrors)
    print(f"\nOff current, gate and source at 0, drain at {HOLD:g} V\n")
    print(off)
    print(f"\n{JUNCTION_W:g}/{JUNCTION_L:g} um drains at {JUNCTION_DRAIN:g} V, gate "
          f"{GATE_OFF:g} V beyond the source into the off direction\n")
    print(junction)
    print(f"\nDiode-connected {HV_NMOS} at {DIODE_CURRENT * 1e12:g} pA\n")
    print(diodes)
    return 0


if __name__ == "__main__":
    sys.exit(main())
