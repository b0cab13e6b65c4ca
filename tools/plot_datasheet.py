#!/usr/bin/env python3
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import read_raw  # noqa: E402
from values import ValuesError, read_records  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "benches" / "fixture.spice"
LIMITS = ROOT / "signoff" / "pitgain.limits.toml"

BOLTZMANN = 1.380649e-23  # J/K
CHARGE = 1.602176634e-19  # C
NEF_TEMP_K = 300.15
NEF_BAND_HZ = (0.5, 100.0)
NOISE_BANDS_HZ = ((0.5, 100.0), (0.5, 40.0))

FIGURE_SIZE = (8, 5)  # inches at 100 dpi
DPI = 100
COLOURS = ["tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple", "tab:brown"]

# Lines that make a run fail even when ngspice exits with 0
LOG_FAULTS = [
    re.compile(r"^\s*error\b", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"transient op failed", re.IGNORECASE),
    re.compile(r"\baborted\b", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
    re.compile(r"can't find", re.IGNORECASE),
    re.compile(r"could not find", re.IGNORECASE),
    re.compile(r"unknown (subckt|model|parameter)", re.IGNORECASE),
    re.compile(r"\bfatal\b", re.IGNORECASE),
]


class DatasheetError(RuntimeError):
    pass


# MEASUREMENTS

def band_rms(freq, density, low, high):
    """RMS over [low, high] of a noise density in V/rtHz, power law between points."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape or len(freq) < 2:
        raise DatasheetError("a spectrum needs frequency and density vectors of equal length")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise DatasheetError("the spectrum holds non-finite values")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise DatasheetError("frequencies must be positive and increasing")
    if np.any(density <= 0):
        raise DatasheetError("noise densities must be positive")
    if not (math.isfinite(low) and math.isfinite(high) and 0 < low < high):
        raise DatasheetError(f"band {low} to {high} Hz is not a band")
    # A band edge equal to the sweep's end can differ from it in the last digits.
    if low < freq[0] * (1 - 1e-9) or high > freq[-1] * (1 + 1e-9):
        raise DatasheetError(f"band {low:g} to {high:g} Hz lies outside the spectrum "
                             f"({freq[0]:g} to {freq[-1]:g} Hz)")

    low = max(low, freq[0])
    high = min(high, freq[-1])
    log_freq = np.log(freq)
    log_power = 2 * np.log(density)
    inside = (freq > low) & (freq < high)
    points = np.concatenate(([low], freq[inside], [high]))
    edges = np.interp(np.log([low, high]), log_freq, log_power)
    powers = np.exp(np.concatenate(([edges[0]], log_power[inside], [edges[1]])))

    total = 0.0
    for f1, f2, p1, p2 in zip(points[:-1], points[1:], powers[:-1], powers[1:]):
        ratio = f2 / f1
        slope = math.log(p2 / p1) / math.log(ratio)
        if abs(slope + 1) < 1e-9:
            total += p1 * f1 * math.log(ratio)
        else:
            total += p1 * f1 / (slope + 1) * (ratio ** (slope + 1) - 1)
    return math.sqrt(total)


def noise_efficiency_factor(vrms, supply_a, bandwidth_hz, temp_k=NEF_TEMP_K):
    for name, value in (("input noise", vrms), ("supply current", supply_a),
                        ("bandwidth", bandwidth_hz), ("temperature", temp_k)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise DatasheetError(f"NEF needs a positive {name}, got {value!r}")
    thermal_voltage = BOLTZMANN * temp_k / CHARGE
    return vrms * math.sqrt(2 * supply_a / (math.pi * thermal_voltage * 4 * BOLTZMANN * temp_k
                                             * bandwidth_hz))


# RUN FOLDER

def read_values(path):
    try:
        return read_records(path)
    except ValuesError as error:
        raise DatasheetError(str(error)) from None


def figures(records, row, unit):
    """Every (where, value, netlist) of one row, each value a finite number in unit."""
    picked = [record for record in records if record["row"] == row]
    if not picked:
        raise DatasheetError(f"values.csv has no '{row}' row")
    result = []
    for record in picked:
        if record["unit"] != unit:
            raise DatasheetError(f"values.csv line {record['line']}: '{row}' is in "
                                 f"'{record['unit']}', not {unit}")
        try:
            value = float(record["value"])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise DatasheetError(f"values.csv line {record['line']}: '{row}' at "
                                 f"{record['where']} has no number ('{record['value']}')")
        result.append((record["where"], value, record["netlist"]))
    return result


def supply_current(records, corner="tt"):
    at_corner = [value for where, value, _ in figures(records, "supply", "uA") if where == corner]
    if len(at_corner) != 1:
        raise DatasheetError(f"values.csv has {len(at_corner)} 'supply' figures at {corner}, "
                             "expected exactly one")
    return at_corner[0] * 1e-6


def records_unit(records, row):
    units = {record["unit"] for record in records if record["row"] == row}
    if len(units) != 1:
        raise DatasheetError(f"values.csv row '{row}' has units {sorted(units)}")
    return units.pop()


def corner_of(where):
    return where.split(" sample ")[0]


def bench_corners(run, bench, row, records):
    folder = run / "spec" / bench
    if not folder.is_dir():
        raise DatasheetError(f"{folder} is missing")
    names = [entry.name for entry in folder.iterdir()
             if entry.is_dir() and "_sample_" not in entry.name]
    if not names:
        raise DatasheetError(f"{folder} holds no corner")

    # Every corner with a figure in values.csv must have its run folder, and the other way round.
    reported = {where for where, _, _ in figures(records, row, records_unit(records, row))}
    if reported != set(names):
        raise DatasheetError(f"{folder} holds corners {sorted(names)}, values.csv row '{row}' "
                             f"has {sorted(reported)}")
    order = []
    for record in records:
        corner = corner_of(record["where"])
        if corner not in order:
            order.append(corner)
    return sorted(names, key=lambda name: (order.index(name) if name in order else len(order),
                                           name))


@dataclass
class CornerRun:
    bench: str
    corner: str
    folder: Path
    head: list
    subcircuit: list
    label: str
    netlist: str


def corner_label(corner, head):
    match = re.match(r"\*\s*run at\s+(.*)$", head[0]) if head else None
    if not match:
        return corner
    details = [part.strip() for part in match.group(1).split(",")]
    return f"{corner} ({', '.join(details[1:3])})" if len(details) >= 3 else corner


def describe_cells(cells):
    # signoff heads each cell with a comment: '* ota, extracted by Magic' or '* capin'
    kinds = {}
    previous = ""
    for line in cells.read_text().splitlines():
        if line.lower().startswith(".subckt"):
            name = line.split()[1]
            match = re.match(rf"\*\s*{re.escape(name)}\s*(?:,\s*(.*))?$", previous)
            kind = (match.group(1) if match and match.group(1) else "schematic").strip()
            kinds.setdefault(kind, []).append(name)
        previous = line.strip()
    if not kinds:
        raise DatasheetError(f"{cells} defines no subcircuit")
    return "; ".join(f"{', '.join(names)} {kind}" for kind, names in kinds.items())


def load_corner(run, bench, corner):
    folder = run / "spec" / bench / corner
    deck = folder / "run.sp"
    cells = folder / "cells.spice"
    for path in (deck, cells):
        if not path.is_file():
            raise DatasheetError(f"{path} is missing")
    lines = deck.read_text().splitlines()

    include = [index for index, line in enumerate(lines)
               if re.match(r"\s*\.include\s+[\"']?cells\.spice[\"']?\s*$", line, re.IGNORECASE)]
    if not include:
        raise DatasheetError(f"{deck} does not include cells.spice")
    head = lines[:include[0]]
    for required in (r"\.lib\s", r"\.temp\s", r"\.param\s+vdd\s*="):
        if not any(re.match(required, line.strip(), re.IGNORECASE) for line in head):
            raise DatasheetError(f"{deck}: no {required} line ahead of .include cells.spice")

    starts = [index for index, line in enumerate(lines)
              if re.match(r"\.subckt\s+pitgain\s", line.strip(), re.IGNORECASE)]
    if len(starts) != 1:
        raise DatasheetError(f"{deck} holds {len(starts)} definitions of pitgain")
    ends = [index for index in range(starts[0], len(lines))
            if re.match(r"\.ends\b", lines[index].strip(), re.IGNORECASE)]
    if not ends:
        raise DatasheetError(f"{deck}: pitgain has no .ends")
    subcircuit = lines[starts[0]:ends[0] + 1]

    return CornerRun(bench, corner, folder, head, subcircuit, corner_label(corner, head),
                     describe_cells(cells))


def cmrr_limit(path=LIMITS):
    with open(path, "rb") as handle:
        limits = tomllib.load(handle)
    rows = [row for row in limits.get("spec", []) if row.get("name") == "cmrr"]
    if len(rows) != 1 or not isinstance(rows[0].get("min"), (int, float)):
        raise DatasheetError(f"{path} gives no single minimum for the cmrr row")
    return float(rows[0]["min"])


# DECKS

def deck_text(run, title, params, saves, analysis):
    lines = [f"pitgain datasheet, {title}, {run.corner}"]
    lines += run.head
    lines.append(f".include {run.folder.resolve() / 'cells.spice'}")
    lines += run.subcircuit
    lines.append(f".include {FIXTURE}")
    lines += params
    lines.append("xdut inp inn outp outn ibias g0 g1 vdd 0 pitgain")
    if saves:
        lines.append(f".save {saves}")
    lines += [".control", "set num_threads=1",
              "* Newton fails on the summing-node loops, so every operating point is the",
              "* state 20 ms after the sources are applied, as in the benches.",
              "optran 0 0 0 10u 20m 0"]
    lines += analysis
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def stop_check(span):
    return ["let tlast = time[length(time) - 1]",
            f"if tlast < {span}",
            "  echo \"the transient stopped at $&tlast s\"",
            "  quit 1",
            "end"]


def gain_deck(run):
    analysis = ["set appendwrite",
                "alter @vin[acmag] = 1",
                "ac dec 20 0.01 1e5",
                "write gain.raw v(outp) v(outn)",
                "alter vg0 dc = 0",
                "alter vg1 dc = 0",
                "ac dec 20 0.01 1e5",
                "write gain.raw v(outp) v(outn)"]
    return deck_text(run, "closed-loop gain at 60 and 40 dB", [".param g0v=1 g1v=1"],
                     "outp outn", analysis)


def noise_deck(run):
    # The deck saves nothing, because ngspice skips the noise analysis when only
    # outp and outn are saved.
    analysis = ["alter @vin[acmag] = 1",
                "noise v(outp, outn) vin dec 50 0.1 1e4",
                "setplot noise1",
                "write noise.raw inoise_spectrum onoise_spectrum"]
    return deck_text(run, "input-referred noise at 60 dB", [".param g0v=1 g1v=1"], None,
                     analysis)


def startup_deck(run):
    analysis = ["tran 50u 150m 0 20u uic", *stop_check(0.1499),
                "write startup.raw v(outp) v(outn) v(vdd)"]
    return deck_text(run, "start-up from a supply ramp with the tone on",
                     [".param tone=0.4m ramp=1", ".param g0v=1 g1v=1"], "outp outn vdd", analysis)


def overload_deck(run):
    # chgtol and the 1 ms step limit are those of the overload bench, which stopped
    # with "timestep too small" without them.
    analysis = ["option chgtol=1e-16", "tran 0.5m 1.5 0 1m", *stop_check(1.499),
                "write overload.raw v(outp) v(outn)"]
    return deck_text(run, "300 mV differential step during the 60 dB tone",
                     [".param tone=0.4m dmstep=0.3 dmdelay=0.2", ".param g0v=1 g1v=1"],
                     "outp outn", analysis)


# SIMULATION

@dataclass
class Job:
    name: str
    deck: str
    raw: str
    timeout: float
    folder: Path = None
    plots: list = None
    seconds: float = 0.0
    problems: list = field(default_factory=list)


def spiceinit():
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"


def log_faults(log):
    return [line.strip() for line in log.splitlines()
            if any(pattern.search(line) for pattern in LOG_FAULTS)]


def simulate(job, work):
    job.folder = work / job.name
    if job.folder.exists():
        shutil.rmtree(job.folder)
    job.folder.mkdir(parents=True)
    shutil.copy(spiceinit(), job.folder / ".spiceinit")
    (job.folder / "deck.cir").write_text(job.deck)
    environment = dict(os.environ, PDK="ihp-sg13g2")

    started = time.monotonic()
    try:
        result = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=job.folder, env=environment,
                                capture_output=True, text=True, timeout=job.timeout)
        log = result.stdout + result.stderr
        code = result.returncode
    except subprocess.TimeoutExpired as expired:
        log = f"{expired.stdout or ''}{expired.stderr or ''}"
        code = None
    job.seconds = time.monotonic() - started
    (job.folder / "run.log").write_text(log if isinstance(log, str) else log.decode())

    if code is None:
        job.problems.append(f"no result within {job.timeout:.0f} s")
    elif code != 0:
        job.problems.append(f"ngspice exited with {code}")
    job.problems += log_faults(log if isinstance(log, str) else log.decode())
    raw = job.folder / job.raw
    if not job.problems:
        if not raw.is_file():
            job.problems.append(f"no {job.raw} was written")
        else:
            try:
                job.plots = read_raw(raw)
            except ValueError as error:
                job.problems.append(str(error))
    return job


def simulate_all(jobs, work, parallel):
    if not os.environ.get("PDK_ROOT"):
        raise DatasheetError("PDK_ROOT is not set")
    if not spiceinit().is_file():
        raise DatasheetError(f"{spiceinit()} is missing")
    if shutil.which("ngspice") is None:
        raise DatasheetError("ngspice is not on PATH")
    with ThreadPoolExecutor(max_workers=parallel) as pool:
        done = list(pool.map(lambda job: simulate(job, work), jobs))
    for job in done:
        state = "failed" if job.problems else "done"
        print(f"{job.name}: {state} in {job.seconds:.0f} s", flush=True)
    failed = [job for job in done if job.problems]
    if failed:
        for job in failed:
            print(f"{job.name} ({job.folder / 'run.log'}):", file=sys.stderr)
            for problem in job.problems[:10]:
                print(f"  {problem}", file=sys.stderr)
        raise DatasheetError(f"{len(failed)} of {len(done)} simulations failed")
    return {job.name: job for job in done}


# RAW DATA CHECKS

def one_plot(job, kind, names, count=1):
    if len(job.plots) != count:
        raise DatasheetError(f"{job.name}: {len(job.plots)} plots in {job.raw}, expected {count}")
    for plot in job.plots:
        if plot.types[0] != kind:
            raise DatasheetError(f"{job.name}: plot '{plot.plotname}' runs over {plot.types[0]}")
        for name in names:
            plot.vector(name)
    return job.plots


def check_span(job, scale, start, stop, lead=0.0):
    # A transient with uic saves its first point one small step after zero, so lead
    # allows that much.
    if len(scale) < 10 or scale[0] > start * (1 + 1e-6) + lead or scale[-1] < stop * (1 - 1e-6):
        raise DatasheetError(f"{job.name}: data span {scale[0]:g} to {scale[-1]:g}, "
                             f"expected {start:g} to {stop:g}")


# PLOTS

def finish(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


def netlist_text(runs):
    return "simulated cells: " + " / ".join(sorted({run.netlist for run in runs}))


def plot_gain(runs, jobs, path):
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    handles = []
    for colour, run in zip(COLOURS, runs):
        job = jobs[f"gain_{run.corner}"]
        plots = one_plot(job, "frequency", ["v(outp)", "v(outn)"], count=2)
        for plot, style in zip(plots, ("-", "--")):
            freq = plot.scale
            check_span(job, freq, 0.01, 1e5)
            gain = np.abs(plot.vector("v(outp)") - plot.vector("v(outn)"))
            axis.semilogx(freq, 20 * np.log10(gain), style, color=colour, linewidth=1.2)
        handles.append(Line2D([], [], color=colour, label=run.label))
    handles += [Line2D([], [], color="black", linestyle="-", label="60 dB (g1 = g0 = 1)"),
                Line2D([], [], color="black", linestyle="--", label="40 dB (g1 = g0 = 0)")]
    axis.set_xlim(0.01, 1e5)
    axis.set_ylim(-20, 70)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("differential gain (dB)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(handles=handles, loc="lower center", fontsize=8, ncol=2)
    axis.set_title("pitgain closed-loop differential gain (outp - outn) / vin at every corner\n"
                   f"{netlist_text(runs)}", fontsize=9)
    finish(figure, path)


def noise_figures(runs, jobs, supply_a):
    spectra = {}
    results = []
    for run in runs:
        job = jobs[f"noise_{run.corner}"]
        plot = one_plot(job, "frequency", ["inoise_spectrum"])[0]
        freq = plot.scale
        check_span(job, freq, 0.1, 1e4)
        density = np.abs(plot.vector("inoise_spectrum"))
        spectra[run.corner] = (freq, density)
        for low, high in NOISE_BANDS_HZ:
            vrms = band_rms(freq, density, low, high)
            results.append((f"noise_{low:g}_{high:g}hz_uvrms_{run.corner}".replace(".", "p"),
                            vrms * 1e6))

    if "tt" not in spectra:
        raise DatasheetError("the run has no tt corner for the NEF")
    band = NEF_BAND_HZ[1] - NEF_BAND_HZ[0]
    vrms = band_rms(*spectra["tt"], *NEF_BAND_HZ)
    results.append(("supply_ua_tt", supply_a * 1e6))
    results.append(("nef_tt", noise_efficiency_factor(vrms, supply_a, band)))
    return spectra, results


def plot_noise(runs, spectra, results, path):
    values = dict(results)
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    for colour, run in zip(COLOURS, runs):
        freq, density = spectra[run.corner]
        band = values[f"noise_0p5_100hz_uvrms_{run.corner}"]
        axis.loglog(freq, density * 1e9, color=colour, linewidth=1.2,
                    label=f"{run.label}, {band:.2f} uVrms in 0.5 to 100 Hz")
    axis.set_xlim(0.1, 1e4)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred noise (nV/rtHz)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(loc="upper right", fontsize=8)
    axis.set_title("pitgain input-referred noise at 60 dB (g1 = g0 = 1), 2 x 10 kOhm source "
                   f"resistors included, NEF at tt {values['nef_tt']:.1f}\n"
                   f"{netlist_text(runs)}", fontsize=9)
    finish(figure, path)


def plot_cmrr(values, runs, limit, path):
    corners = []
    for where, _, _ in values:
        if corner_of(where) not in corners:
            corners.append(corner_of(where))
    groups = [[value for where, value, _ in values if corner_of(where) == corner]
              for corner in corners]
    below = sum(value < limit for _, value, _ in values)
    netlists = ", ".join(sorted({netlist for _, _, netlist in values}))

    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    everything = np.array([value for _, value, _ in values])
    bins = np.arange(math.floor(min(everything.min(), limit) / 2) * 2,
                     math.ceil(everything.max() / 2) * 2 + 2, 2.0)
    axis.hist(groups, bins=bins, stacked=True, color=COLOURS[:len(groups)],
              label=[f"{corner} ({len(group)} samples)" for corner, group in zip(corners, groups)])
    axis.axvline(limit, color="black", linestyle="--",
                 label=f"limit {limit:g} dB, {below} of {len(values)} below")
    axis.set_xlabel("CMRR at 50 Hz, worse of the 40 and 60 dB settings (dB)")
    axis.set_ylabel("samples")
    axis.legend(fontsize=8)
    axis.set_title(f"pitgain CMRR under mismatch, {len(values)} samples of row cmrr in "
                   f"values.csv (netlist column '{netlists}')\n{netlist_text(runs)}",
                   fontsize=9)
    finish(figure, path)


def plot_startup(run, job, path):
    plot = one_plot(job, "time", ["v(outp)", "v(outn)", "v(vdd)"])[0]
    time_s = plot.scale
    check_span(job, time_s, 0, 0.1499, lead=1e-5)
    outp, outn, vdd = (plot.vector(name) for name in ("v(outp)", "v(outn)", "v(vdd)"))

    figure, (top, bottom) = plt.subplots(2, 1, figsize=FIGURE_SIZE, sharex=True)
    top.plot(time_s * 1e3, (outp + outn) / 2, label="output CM")
    top.plot(time_s * 1e3, vdd / 2, "--", color="gray", label="VDD / 2")
    top.set_ylabel("output CM (V)")
    top.legend(fontsize=8, loc="lower right")
    bottom.plot(time_s * 1e3, outp - outn, color="tab:red", linewidth=0.8)
    bottom.set_ylabel("output DM (V)")
    bottom.set_xlabel("time (ms)")
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
    top.set_title(f"pitgain start-up at {run.label}: 1 ms supply ramp from 0 V, 40 Hz tone of "
                  f"0.4 mV from t = 0, 60 dB\n{netlist_text([run])}", fontsize=9)
    finish(figure, path)


def plot_overload(run, job, path):
    plot = one_plot(job, "time", ["v(outp)", "v(outn)"])[0]
    time_s = plot.scale
    check_span(job, time_s, 0, 1.499, lead=1e-4)
    output = plot.vector("v(outp)") - plot.vector("v(outn)")

    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    axis.plot(time_s, output, color="tab:red", linewidth=0.6)
    axis.axvline(0.2, color="black", linestyle=":", label="300 mV electrode step at 0.2 s")
    axis.set_xlim(0, 1.5)
    axis.set_xlabel("time (s)")
    axis.set_ylabel("output DM (V)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8, loc="upper right")
    axis.set_title(f"pitgain overload recovery at {run.label}, 60 dB, 40 Hz tone of 0.4 mV\n"
                   f"{netlist_text([run])}", fontsize=9)
    finish(figure, path)


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots of pitgain from a signoff run.")
    parser.add_argument("run", type=Path, help="run folder, for example build/signoff/pitgain")
    parser.add_argument("out", type=Path, help="folder for decks, logs and the noise figures")
    parser.add_argument("--plots", type=Path, default=ROOT / "doc", help="folder for the PNGs")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")

    started = time.monotonic()
    try:
        run_folder = arguments.run.resolve()
        out = arguments.out.resolve()
        if out == run_folder or run_folder in out.parents:
            raise DatasheetError(f"{out} lies inside the run folder")
        records = read_values(run_folder / "spec" / "values.csv")
        supply_a = supply_current(records)
        limit = cmrr_limit()
        cmrr_values = figures(records, "cmrr", "dB")

        gain_runs = [load_corner(run_folder, "gain", corner)
                     for corner in bench_corners(run_folder, "gain", "gain60", records)]
        noise_runs = [load_corner(run_folder, "noise", corner)
                      for corner in bench_corners(run_folder, "noise", "noise60", records)]
        startup_run = load_corner(run_folder, "startup", "tt")
        overload_run = load_corner(run_folder, "overload", "tt")
        cmrr_runs = [load_corner(run_folder, "cmrr", entry.name)
                     for entry in sorted((run_folder / "spec" / "cmrr").iterdir())
                     if entry.is_dir()]

        # Longest first, so the overload run overlaps all the short ones
        jobs = [Job("overload_tt", overload_deck(overload_run), "overload.raw", 3600),
                Job("startup_tt", startup_deck(startup_run), "startup.raw", 1800)]
        jobs += [Job(f"gain_{run.corner}", gain_deck(run), "gain.raw", 900) for run in gain_runs]
        jobs += [Job(f"noise_{run.corner}", noise_deck(run), "noise.raw", 900)
                 for run in noise_runs]
        out.mkdir(parents=True, exist_ok=True)
        arguments.plots.mkdir(parents=True, exist_ok=True)
        done = simulate_all(jobs, out / "runs", arguments.jobs)

        spectra, results = noise_figures(noise_runs, done, supply_a)
        lines = [f"{name} = {value:.4g}" for name, value in results]
        for line in lines:
            print(line)
        (out / "noise_figures.txt").write_text("\n".join(lines) + "\n")
        print(f"wrote {out / 'noise_figures.txt'}")

        plot_gain(gain_runs, done, arguments.plots / "datasheet_gain.png")
        plot_noise(noise_runs, spectra, results, arguments.plots / "datasheet_noise.png")
        plot_cmrr(cmrr_values, cmrr_runs, limit, arguments.plots / "datasheet_cmrr.png")
        plot_startup(startup_run, done["startup_tt"], arguments.plots / "datasheet_startup.png")
        plot_overload(overload_run, done["overload_tt"],
                      arguments.plots / "datasheet_overload.png")
    except (DatasheetError, ValueError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    print(f"took {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
