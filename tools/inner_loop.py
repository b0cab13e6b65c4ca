#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# LOOPS
# A loop inside a cell is broken there: the devices listed in "load" get the node renamed
# to NODE_g, and a probe joins NODE (the driver side) to NODE_g. The main loop is broken
# in the top level instead, between the OTA's output ports and the output nets.
LOOPS = {
    "main": {
        "cell": None,
        "ota_outputs": ["oap", "oan"],
        "pairs": [("oap", "outp"), ("oan", "outn")],
        "runs": [
            (0, "dm", "pm40_deg", "fc40_hz"),
            (0, "cm", "cm_pm_deg", "fc_cm_hz"),
            (1, "dm", "pm60_deg", "fc60_hz"),
        ],
        "sweep": "dec 20 0.1 1e8",
        "wires": True,
    },
    "fvf": {
        "cell": "ota",
        "nodes": ["dp", "dn"],
        "load": lambda tokens: tokens[2] in ("dp", "dn"),
        "figures": {"dm": "fvf_pm_dm_deg", "cm": "fvf_pm_cm_deg"},
        "sweep": "dec 20 1 1e9",
        "gains": {"": 0},
    },
    # The DM servo reads the outputs through its attenuator, so the probe sits at the
    # attenuator's two ends. The main loop through Cf stays closed.
    "servo_dm": {
        "cell": "pseudor",
        "nodes": ["outp", "outn"],
        "load": lambda tokens: tokens[0].upper() in ("XAP1A", "XAN1B", "XCAP", "XCAN"),
        "figures": {"dm": "servo_dm{gain}_pm_deg"},
        "sweep": "dec 20 1e-4 1e4",
        "gains": {"60": 1, "40": 0},
    },
    "servo_cm": {
        "cell": "pseudor",
        "nodes": ["ctl"],
        "load": lambda tokens: tokens[0].upper().startswith("XJ"),
        "figures": {"cm": "servo_cm{gain}_pm_deg"},
        "sweep": "dec 20 1e-5 1e5",
        "gains": {"60": 1, "40": 0},
    },
}

PROBE = """
vpr{i} {driver} {load} dc 0 ac 0
ipr{i} 0 {load} dc 0 ac 0
"""

# Estimated loads of the wires around the main loop
WIRES = """
xwsump sump 0 cparasitic c=50f
xwsumn sumn 0 cparasitic c=50f
xwoutp outp 0 cparasitic c=20f
xwoutn outn 0 cparasitic c=20f
xwcmfb vcmfb 0 cparasitic c=10f
"""

# Two injections per loop, a series voltage and then a shunt current. The driver and load
# impedances and the forward gain follow from the four readings, so T = -K Zl / (Zl + Zd).
MEASURE = """
* {figure}
{injections}
ac {sweep}
let va1 = v({driver})
let vb1 = v({load})
let ip1 = i(vpr0)
set vplot = $curplot
{currents}
ac {sweep}
let va1 = {{$vplot}}.va1
let vb1 = {{$vplot}}.vb1
let ip1 = {{$vplot}}.ip1
let v2 = v({load})
let ip2 = i(vpr0)
let det = ip2 * vb1 - v2 * ip1
let kfwd = (ip2 * va1 - v2 * ip1) / det
let zdrv = v2 / det
let zld = vb1 / ip1
let tloop = -kfwd * zld / (zld + zdrv)
let tdb = db(tloop)
let tph = 180 / pi * cph(tloop)
meas ac fc when tdb=0 fall=1
meas ac phc find tph at=fc
let pm = 180 + phc
echo "{figure} = $&pm"
echo "{crossing} = $&fc"
"""

# The pA-level summing-node loops defeat Newton, so every operating point is the state
# 20 ms after the sources are applied.
TOP = """{name} loop of pitgain
.include {header}
.include {netlist}
.include {root}/benches/fixture.spice
.param vdd={vdd} g0v=0 g1v=0

xbias ibias vcm vbnc vbp vdd 0 bias
xcapin inp inn sump sumn outp outn g0 g1 vdd 0 capin
xota sump sumn {ota_outputs} vcmfb ibias vbnc vbp vdd 0 {ota_ports}
xpseudor sump sumn outp outn vcm ibias vbp g0 g1 vdd 0 {pseudor_ports}
xcmfb outp outn vcm vcmfb ibias vbp vdd 0 cmfb
{wires}{probes}
.save {saves}

.control
set num_threads=1
optran 0 0 0 10u 20m 0
let vsup = @vdd[dc]
{measures}
.endc
.end
"""


def probed(netlist_text, loop):
    """The loop's cell, renamed CELL_probed, with the loop node split at the load devices."""
    cell = loop["cell"]
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*?)$(.*?)^\.ends", netlist_text, re.M | re.S | re.I)
    if not match:
        raise SystemExit(f"inner_loop: no {cell} subcircuit in the netlist")
    ports, body = match.group(1).split(), match.group(2)
    lines, split = [], 0
    for line in body.splitlines():
        tokens = line.split()
        if len(tokens) > 5 and tokens[0][0] in "Xx" and loop["load"](tokens):
            renamed = [t + "_g" if t in loop["nodes"] and k in (1, 2, 3, 4) else t
                       for k, t in enumerate(tokens)]
            split += renamed != tokens
            line = " ".join(renamed)
        lines.append(line)
    if split < len(loop["nodes"]):
        raise SystemExit(f"inner_loop: {split} load devices found on {loop['nodes']}")
    extra = [n for node in loop["nodes"] for n in (node, node + "_g")]
    header = f".subckt {cell}_probed " + " ".join(ports + extra)
    return "\n".join([header] + lines + [f".ends {cell}_probed"]) + "\n", extra


def crossing_name(figure):
    return re.sub(r"_pm(\w*)_deg$", r"_fc\1_hz", figure)


def pairs(loop):
    """(driver, load) nodes of each probe, the first one read."""
    return loop.get("pairs") or [(node, node + "_g") for node in loop["nodes"]]


def runs(loop):
    """(gain pin level, mode, margin figure, crossing figure) in simulation order."""
    if "runs" in loop:
        return loop["runs"]
    return [(pins, mode, figure.format(gain=gain), crossing_name(figure.format(gain=gain)))
            for gain, pins in loop["gains"].items() for mode, figure in loop["figures"].items()]


def figure_names(loop):
    return [run[2] for run in runs(loop)] + [run[3] for run in runs(loop)]


def deck(name, loop, netlist_path, probed_ports):
    probes = pairs(loop)
    ports = {"ota": "ota", "pseudor": "pseudor"}
    if loop["cell"]:
        ports[loop["cell"]] = " ".join(probed_ports) + f" {loop['cell']}_probed"
    saves = [node for pair in probes for node in pair] + [f"i(vpr{i})" for i in range(len(probes))]

    measures, level = [], None
    for pins, mode, figure, crossing in runs(loop):
        if pins != level:
            measures.append(f"alter vg0 dc = {pins} * $&vsup\nalter vg1 dc = {pins} * $&vsup")
            level = pins
        phase = 180 if mode == "dm" else 0
        injections = "\n".join(f"alter @vpr{i}[acmag] = 1\nalter @vpr{i}[acphase] = {phase * i}\n"
                               f"alter @ipr{i}[acmag] = 0" for i in range(len(probes)))
        currents = "\n".join(f"alter @vpr{i}[acmag] = 0\nalter @ipr{i}[acmag] = 1\n"
                             f"alter @ipr{i}[acphase] = {phase * i}" for i in range(len(probes)))
        measures.append(MEASURE.format(figure=figure, crossing=crossing,
                                       injections=injections, currents=currents,
                                       sweep=loop["sweep"], driver=probes[0][0],
                                       load=probes[0][1]))

    return TOP.format(name=name, header=os.environ["SIGNOFF_HEADER"], netlist=netlist_path,
                      root=ROOT, vdd=os.environ["SIGNOFF_VDD"],
                      ota_outputs=" ".join(loop.get("ota_outputs", ["outp", "outn"])),
                      ota_ports=ports["ota"], pseudor_ports=ports["pseudor"],
                      wires=WIRES if loop.get("wires") else "",
                      probes="".join(PROBE.format(i=i, driver=driver, load=load)
                                     for i, (driver, load) in enumerate(probes)),
                      saves=" ".join(saves), measures="\n".join(measures))


def main():
    name = sys.argv[1]
    loop = LOOPS[name]
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    netlist_path = Path(os.environ["SIGNOFF_NETLIST"])
    nodes = []
    if loop["cell"]:
        netlist = netlist_path.read_text()
        subckt, nodes = probed(netlist, loop)
        netlist_path = run_dir / f"{name}_probed.spice"
        netlist_path.write_text(netlist + "\n" + subckt)
    deck_path = run_dir / f"{name}_loop.sp"
    deck_path.write_text(deck(name, loop, netlist_path, nodes))
    result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=run_dir, capture_output=True, text=True)
    (run_dir / f"{name}_loop.log").write_text(result.stdout + result.stderr)
    wanted = figure_names(loop)
    figures = dict(re.findall(r"^(\w+_(?:deg|hz)) = (\S+)$", result.stdout, re.M))
    failed = result.returncode != 0 or re.search(r"^Error", result.stdout + result.stderr, re.M)
    if failed or sorted(figures) != sorted(wanted):
        sys.stderr.write(result.stdout[-3000:] + result.stderr[-2000:])
        raise SystemExit(f"inner_loop: the {name} simulation failed, see {name}_loop.log")
    for figure in wanted:
        print(f"{figure} = {float(figures[figure]):.6g}")

    # Worst setting
    if len(loop.get("gains", {})) > 1:
        for mode, figure in loop["figures"].items():
            worst = min(float(figures[figure.format(gain=gain)]) for gain in loop["gains"])
            print(f"{figure.format(gain='')} = {worst:.6g}")


if __name__ == "__main__":
    main()
