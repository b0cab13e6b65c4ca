#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gmid import CORNERS, gate_into, mos_line, operating_point, run_ngspice  # noqa: E402
from rst import simple_table  # noqa: E402

MODEL = "sg13_lv_nmos"
OFFSET = 0.2  # source and drain sit this far below and above the gate at VDD/2

# name, W (um), L (um), fingers
DEVICES = (
    ("input", 40.0, 5.0, 8),
    ("minimum", 0.15, 0.13, 1),
    ("square", 2.0, 2.0, 1),
)
SPLIT = ("igs", "igd", "igb")


def deck(corner_name, current=None):
    corner = CORNERS[corner_name]
    middle = corner.vdd / 2
    devices = DEVICES if current is None else DEVICES[:1]
    lines = [f"gate leakage of {MODEL} at {corner_name}",
             f".lib cornerMOSlv.lib {corner.mos}",
             f".temp {corner.temp:g}",
             f"vgate gate 0 {middle:.4f}",
             f"vdrain drain 0 {middle + OFFSET:.4f}"]
    if current is None:
        lines.append(f"vsource source 0 {middle - OFFSET:.4f}")
    else:
        lines.append(f"isource source 0 {current:g}")
    saves = ["v(source)"]
    for index, (_, width, length, fingers) in enumerate(devices, start=1):
        lines.append(f"vprobe{index} gate g{index} 0")
        lines.append(mos_line(index, MODEL, "drain", f"g{index}", "source", "0",
                              width, length, fingers))
        saves.append(f"i(vprobe{index})")
        saves += [operating_point(index, MODEL, quantity) for quantity in SPLIT + ("ids",)]
    lines += [".control", "set num_threads=1", "save " + " ".join(saves), "op",
              "write leakage.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(corner_name, current=None):
    plot = run_ngspice(deck(corner_name, current), "leakage.raw")[-1]
    if plot.plotname != "Operating Point" or len(plot.scale) != 1:
        raise RuntimeError(f"{corner_name}: expected one operating point, got {plot.plotname}")
    gate_voltage = CORNERS[corner_name].vdd / 2
    source_voltage = float(plot.vector("v(source)")[0])

    rows = []
    devices = DEVICES if current is None else DEVICES[:1]
    for index, (name, width, length, fingers) in enumerate(devices, start=1):
        split = {part: float(plot.vector(operating_point(index, MODEL, part))[0])
                 for part in SPLIT}
        gate = float(gate_into("nmos", sum(split.values()),
                               plot.vector(f"i(vprobe{index})")[0], f"{corner_name} {name}"))
        drain_current = float(plot.vector(operating_point(index, MODEL, "ids"))[0])
        if current is not None and abs(drain_current - current) > 0.01 * current:
            raise RuntimeError(f"{corner_name}: drain current {drain_current:.4g} A, "
                               f"expected {current:.4g} A")
        rows.append({"corner": corner_name, "device": name,
                     "size": f"{width:g}/{length:g}/{fingers}", "area": width * length,
                     "vgs": gate_voltage - source_voltage, "ig": gate, "ids": drain_current,
                     **split})
    return rows


def table(rows):
    header = ("corner", "device", "W/L/ng (um)", "VGS (mV)", "ID (nA)", "Ig (pA)", "to S (pA)",
              "to D (pA)", "to B (pA)", "Ig/area (fA/um2)")
    body = [(row["corner"], row["device"], row["size"], f"{row['vgs'] * 1e3:.0f}",
             f"{row['ids'] * 1e9:.4g}", f"{row['ig'] * 1e12:.3g}", f"{row['igs'] * 1e12:.3g}",
             f"{row['igd'] * 1e12:.3g}", f"{row['igb'] * 1e12:.2g}",
             f"{row['ig'] / row['area'] * 1e15:.3g}") for row in rows]
    return simple_table(header, body)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Gate current of the OTA input device.")
    parser.add_argument("--corner", choices=list(CORNERS), action="append")
    parser.add_argument("--current", type=float, default=450e-9,
                        help="drain current of the input device for the second table (A)")
    arguments = parser.parse_args(argv)
    corners = arguments.corner or list(CORNERS)

    print(f"Fixed bias: gate at VDD/2, source {OFFSET:g} V below, drain {OFFSET:g} V above\n")
    print(table([row for corner_name in corners for row in measure(corner_name)]))
    print(f"\nInput device at ID = {arguments.current * 1e9:g} nA, drain {OFFSET:g} V above "
          f"the gate\n")
    print(table([row for corner_name in corners
                 for row in measure(corner_name, arguments.current)]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
