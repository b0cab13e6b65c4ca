#!/usr/bin/env python3
import argparse
import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
from measure import gain_db, lower_corner, read_raw, upper_corner  # noqa: E402
from plot_datasheet import band_rms  # noqa: E402

OSDI = ROOT / "build" / "model" / "pitgain.osdi"
CODES = {"00": "40 dB", "01": "", "10": "", "11": "60 dB"}
TONE_HZ = 40.0


class RecordError(RuntimeError):
    pass


# FITTED MODEL

def read_parameters(fit):
    path = Path(fit) / "model_parameters.txt"
    if not path.exists():
        raise RecordError(f"{path} is missing: run the model bench first (make model-fit)")
    parameters = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match:
            raise RecordError(f"{path}:{number}: garbled line '{line[:60]}'")
        value = float(match.group(2))
        if not math.isfinite(value):
            raise RecordError(f"{path}:{number}: {match.group(1)} is not finite")
        parameters[match.group(1)] = value
    for name in ("a0", "fp1", "fp2", "ca", "cb0", "cb1", "cf", "fhp", "vnw"):
        if name not in parameters:
            raise RecordError(f"{path} has no {name}")
    return parameters


def corner_lines(fit):
    """Temperature and supply of the fit's corner; the model needs none of the kit's libraries."""
    path = Path(fit) / "header.spice"
    if not path.exists():
        raise RecordError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.startswith((".temp", ".param"))]
    if not any(line.startswith(".param vdd=") for line in lines):
        raise RecordError(f"{path} sets no vdd")
    return "\n".join(lines)


def deck(fit, parameters, g1, g0, body, tone=0.0):
    card = " ".join(f"{name}={value:.6g}" for name, value in parameters.items())
    return f"""pitgain model, code {g1}{g0}
{corner_lines(fit)}
.model pgmodel pitgain {card}
.include {ROOT / 'benches' / 'fixture.spice'}
.param g0v={g0} g1v={g1} tone={tone}
ndut inp inn outp outn ibias g0 g1 vdd 0 pgmodel

.control
pre_osdi {OSDI}
set num_threads=1
{body}
.endc
.end
"""


# NGSPICE

def simulate(job):
    name, text, folder = job
    work = folder / name
    work.mkdir(parents=True, exist_ok=True)
    (work / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (work / "run.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*error|timestep too small", log, re.M | re.I):
        raise RecordError(f"{name}: ngspice failed, see {work / 'run.log'}")
    return work


def simulate_all(jobs, jobs_at_once):
    with ThreadPoolExecutor(max_workers=jobs_at_once) as pool:
        return list(pool.map(simulate, jobs))


# RECORDS

def codes(fit, parameters, folder, jobs_at_once):
    body = """alter @vin[acmag] = 1
ac dec 20 1e-3 1e5
write ac.raw v(outp) v(outn)"""
    jobs = [(f"code{code}", deck(fit, parameters, code[0], code[1], body), folder) for code in CODES]
    rows = []
    for code, work in zip(CODES, simulate_all(jobs, jobs_at_once)):
        plots = [plot for plot in read_raw(work / "ac.raw") if plot.plotname.lower().startswith("ac")]
        if len(plots) != 1:
            raise RecordError(f"code {code}: {len(plots)} AC plots in ac.raw")
        plot = plots[0]
        response = plot.vector("v(outp)") - plot.vector("v(outn)")
        g1, g0 = int(code[0]), int(code[1])
        cin = parameters["ca"] + g0 * parameters["cb0"] + g1 * parameters["cb1"]
        cfb = parameters["cf"] + (1 - g0) * parameters["cb0"] + (1 - g1) * parameters["cb1"]
        rows.append((code, 20 * math.log10(cin / cfb), gain_db(plot.scale, response, TONE_HZ),
                     lower_corner(plot.scale, response, TONE_HZ),
                     upper_corner(plot.scale, response, TONE_HZ)))
    print("code (g1 g0)  ratio (dB)  gain at 40 Hz (dB)  f_hp (Hz)  bw (Hz)")
    for code, ratio, gain, low, high in rows:
        print(f"{code}  {ratio:.3f}  {gain:.3f}  {low:.3g}  {high:.4g}")


def spectrum(fit, parameters, folder, jobs_at_once):
    body = """alter @vin[acmag] = 1
noise v(outp, outn) vin dec 20 0.1 1e4
setplot noise1
wrdata noise.txt inoise_spectrum"""
    jobs = [(f"noise{code}", deck(fit, parameters, code[0], code[1], body), folder) for code in ("11", "00")]
    print("setting  1 Hz  10 Hz  1 kHz (nV/rtHz)  0.5-100 Hz  0.5-40 Hz (uVrms)")
    for code, work in zip(("11", "00"), simulate_all(jobs, jobs_at_once)):
        data = np.loadtxt(work / "noise.txt", ndmin=2)
        if data.shape[1] != 2 or len(data) < 10:
            raise RecordError(f"{work / 'noise.txt'} has shape {data.shape}")
        frequency, density = data[:, 0], data[:, 1]
        spot = [1e9 * float(np.interp(math.log10(f), np.log10(frequency), density)) for f in (1, 10, 1e3)]
        bands = [1e6 * band_rms(frequency, density, 0.5, high) for high in (100, 40)]
        print(f"{CODES[code]}  {spot[0]:.4g}  {spot[1]:.4g}  {spot[2]:.4g}  {bands[0]:.4g}  {bands[1]:.4g}")


def harmonic_distortion(time, signal, cycles, harmonics=9):
    """THD of the last whole cycles of a 40 Hz record, from a uniform resampling."""
    period = 1 / TONE_HZ
    start = time[-1] - cycles * period
    if start < time[0]:
        raise RecordError("the record is shorter than the cycles asked for")
    points = 64 * harmonics * cycles
    grid = start + np.arange(points) * (cycles * period / points)
    spectrum_ = np.abs(np.fft.rfft(np.interp(grid, time, signal))) / points * 2
    fundamental = spectrum_[cycles]
    distortion = math.sqrt(sum(spectrum_[k * cycles] ** 2 for k in range(2, harmonics + 1)))
    return fundamental, 20 * math.log10(max(distortion, 1e-12) / fundamental)


def linearity(fit, parameters, folder, jobs_at_once, amplitudes=(0.1, 0.2, 0.4, 0.8, 1.0, 1.1, 1.2, 1.4)):
    jobs, cases = [], []
    for code, gain in (("11", 1000.0), ("00", 100.0)):
        for peak in amplitudes:
            body = """tran 20u 1.5 0 20u
let vod = v(outp) - v(outn)
wrdata tone.txt vod"""
            name = f"thd{code}_{peak:g}"
            jobs.append((name, deck(fit, parameters, code[0], code[1], body, tone=peak / gain), folder))
            cases.append((code, peak))
    print("setting  target output peak (V)  output peak (V)  THD (dB)")
    for (code, peak), work in zip(cases, simulate_all(jobs, jobs_at_once)):
        data = np.loadtxt(work / "tone.txt", ndmin=2)
        amplitude, thd = harmonic_distortion(data[:, 0], data[:, 1], cycles=20)
        print(f"{CODES[code]}  {peak:.2f}  {amplitude:.3f}  {thd:.1f}")


RECORDS = {"codes": codes, "spectrum": spectrum, "linearity": linearity}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Records of the fitted pitgain model.")
    parser.add_argument("record", choices=sorted(RECORDS))
    parser.add_argument("fit", help="run folder of the model bench, with model_parameters.txt")
    parser.add_argument("--out", default="build/model/records")
    parser.add_argument("--jobs", type=int, default=3)
    arguments = parser.parse_args(argv)
    try:
        if shutil.which("ngspice") is None:
            raise RecordError("ngspice is not on PATH")
        if not OSDI.exists():
            raise RecordError(f"{OSDI} is missing: run make model")
        parameters = read_parameters(arguments.fit)
        folder = Path(arguments.out).resolve() / arguments.record
        folder.mkdir(parents=True, exist_ok=True)
        print(f"model fitted in {Path(arguments.fit).resolve()}")
        RECORDS[arguments.record](arguments.fit, parameters, folder, arguments.jobs)
    except RecordError as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
