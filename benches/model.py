#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
from measure import MeasureError, upper_corner  # noqa: E402

OSDI = ROOT / "build" / "model" / "pitgain.osdi"
SOURCE = ROOT / "model" / "pitgain.va"

TOP_INCLUDE = ".include ../circuit/pitgain.spice"
FIXTURE_INCLUDE = ".include fixture.spice"
OPTRAN = "optran 0 0 0 10u 20m 0"


class ModelBenchError(RuntimeError):
    pass


# NGSPICE

def run_deck(name, text, folder):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*error", log, re.M | re.I):
        raise ModelBenchError(f"the {name} simulation failed, see {name}.log:\n{log[-2000:]}")
    return log


def figures(log, names, deck):
    found = dict(re.findall(r"^(\w+) = (\S+)\s*$", log, re.M))
    values = {}
    for name in names:
        try:
            values[name] = float(found[name])
        except (KeyError, ValueError):
            raise ModelBenchError(f"{deck} printed no number for {name}") from None
        if not math.isfinite(values[name]):
            raise ModelBenchError(f"{deck} printed {found[name]} for {name}")
    return values


def columns(path, count):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != count or len(data) < 2 or not np.all(np.isfinite(data)):
        raise ModelBenchError(f"{path.name}: expected {count} finite columns, got shape {data.shape}")
    return data


# DECKS

def top_subcircuit():
    text = (ROOT / "circuit" / "pitgain.spice").read_text()
    match = re.search(r"^\.subckt pitgain .*?^\.ends", text, re.M | re.S)
    if not match:
        raise ModelBenchError("circuit/pitgain.spice has no pitgain subcircuit")
    return match.group(0)


def bench_deck(bench, top, instance=None, control=None):
    """A bench deck of benches/ with the corner header and TOP in place of the schematic include."""
    text = (ROOT / "benches" / bench).read_text()
    for line in (TOP_INCLUDE,) if bench.startswith("ota") else (TOP_INCLUDE, FIXTURE_INCLUDE):
        if line not in text.splitlines():
            raise ModelBenchError(f"benches/{bench} has no line '{line}'")
    text = text.replace(TOP_INCLUDE, top, 1)
    text = text.replace(FIXTURE_INCLUDE, f".include {ROOT / 'benches' / 'fixture.spice'}", 1)
    if instance:
        text, count = re.subn(r"^xdut (.*) pitgain$", instance, text, count=1, flags=re.M)
        if count != 1:
            raise ModelBenchError(f"benches/{bench} has no xdut instance of pitgain")
    if control is not None:
        head, separator, _ = text.partition(".control")
        if not separator:
            raise ModelBenchError(f"benches/{bench} has no control section")
        text = head + control
    return text


def transistor_top(header, netlist):
    return f".include {header}\n.include {netlist}\n{top_subcircuit()}"


def model_top(header, parameters):
    card = " ".join(f"{name}={value:.6g}" for name, value in parameters.items())
    return f".include {header}\n.model pgmodel pitgain {card}"


def with_model(text):
    # pre_osdi loads the compiled model before the circuit is parsed.
    return text.replace(".control\n", f".control\npre_osdi {OSDI}\n", 1)


OTA_CONTROL = f"""
.save icm eip#branch
.control
set num_threads=1
{OPTRAN}

* OPEN-LOOP RESPONSE AND INPUT CAPACITANCE
ac dec 20 1e-2 1e8
let aol = (v(op) - v(on)) / (v(ip) - v(in))
let cinput = abs(eip#branch / (v(ip) - v(icm))) / (2 * pi * frequency)
wrdata ota_ac.txt aol cinput

* OUTPUT SWING
* The bench's servo holds the output for hours, so a DC input offset drives the
* second stage into its rails within the 20 ms settling transient.
alter vacd dc = 5m
op
let swing_pos = v(op) - v(on)
echo "swing_pos_v = $&swing_pos"
alter vacd dc = -5m
op
let swing_neg = v(op) - v(on)
echo "swing_neg_v = $&swing_neg"
.endc
.end
"""

NOISE_CONTROL = f"""
.control
set num_threads=1
{OPTRAN}
alter @vin[acmag] = 1
noise v(outp, outn) vin dec 10 0.1 1e4
setplot noise1
wrdata preamp_noise.txt inoise_spectrum
.endc
.end
"""

CAPIN_DECK = """capin capacitances at 40 Hz, code {code}
.include {header}
.include {netlist}
vsupply vdd 0 {{vdd}}
vg0 g0 0 {{{g0} * vdd}}
vg1 g1 0 {{{g1} * vdd}}
vinp inp 0 {{vdd / 2}} ac 0
vinn inn 0 {{vdd / 2}}
vsump sump 0 {{vdd / 2}} ac 0
vsumn sumn 0 {{vdd / 2}}
voutp outp 0 {{vdd / 2}}
voutn outn 0 {{vdd / 2}} ac 0
xcapin inp inn sump sumn outp outn g0 g1 vdd 0 capin

.control
set num_threads=1
alter @vinp[acmag] = 1
ac lin 1 40 40
let c_in = abs(i(vsump)) / (2 * pi * 40)
echo "c_in = $&c_in"
alter @vinp[acmag] = 0
alter @voutn[acmag] = 1
ac lin 1 40 40
let c_fb = abs(i(vsump)) / (2 * pi * 40)
echo "c_fb = $&c_fb"
alter @voutn[acmag] = 0
alter @vsump[acmag] = 1
ac lin 1 40 40
let c_total = abs(i(vsump)) / (2 * pi * 40)
echo "c_total = $&c_total"
.endc
.end
"""


# FITS

def fit_two_pole(frequency, gain, crossing=100.0):
    """A0 at the lowest frequency, p1 at its -3 dB point, p2 from the phase where |A| = crossing.

    The OTA has more poles past 30 kHz, so p2 is placed to give the right phase where the
    40 dB setting's loop crosses over (|A| near 100), not at the OTA's own unity gain.
    """
    a0 = float(np.abs(gain[0]))
    try:
        fp1 = upper_corner(frequency, gain, frequency[0], 20 * math.log10(math.sqrt(2)))
        at = upper_corner(frequency, gain, frequency[0], 20 * math.log10(a0 / crossing))
    except MeasureError as error:
        raise ModelBenchError(f"two-pole fit: {error}") from None
    phase = np.unwrap(np.angle(gain))
    lag = -float(np.interp(math.log10(at), np.log10(frequency), phase))
    extra = lag - math.atan(at / fp1)
    if not 0 < extra < math.pi / 2:
        raise ModelBenchError(f"phase at |A| = {crossing:g} ({math.degrees(-lag):.1f} deg) fits no second pole")
    return a0, fp1, at / math.tan(extra), at


def fit_noise(frequency, density, low=1.0, high=1e4):
    """Coefficients of S(f) = white + flicker / f + servo / f^2, least squares in relative error."""
    band = (frequency >= low) & (frequency <= high)
    f, power = frequency[band], density[band] ** 2
    if len(f) < 6 or np.any(power <= 0):
        raise ModelBenchError("too few positive noise points to fit")
    basis = np.stack([np.ones_like(f), 1 / f, 1 / f ** 2], axis=1) / power[:, None]
    coefficients, *_ = np.linalg.lstsq(basis, np.ones_like(f), rcond=None)
    if coefficients[0] <= 0 or np.any(coefficients < 0):
        raise ModelBenchError(f"noise fit gave negative terms {coefficients}")
    return coefficients


def source_resistance():
    text = (ROOT / "benches" / "fixture.spice").read_text()
    values = re.findall(r"^rs[pn] \S+ \S+ (\d+)k$", text, re.M)
    if len(values) != 2:
        raise ModelBenchError("benches/fixture.spice has no pair of source resistors")
    return sum(float(value) * 1e3 for value in values)


def reference_current():
    match = re.search(r"^iref \S+ \S+ (\S+)$", (ROOT / "benches" / "fixture.spice").read_text(), re.M)
    if not match:
        raise ModelBenchError("benches/fixture.spice has no iref source")
    scale = {"n": 1e-9, "u": 1e-6, "p": 1e-12}
    value = match.group(1)
    return float(value[:-1]) * scale[value[-1]] if value[-1] in scale else float(value)


# BLOCK RUNS

def ota_fit(folder, header, netlist):
    top = f".include {header}\n.include {netlist}"
    log = run_deck("ota", bench_deck("ota_openloop.sp", top, control=OTA_CONTROL), folder)
    swing = figures(log, ["swing_pos_v", "swing_neg_v"], "ota")
    ac = columns(folder / "ota_ac.txt", 6)
    frequency, gain = ac[:, 0], ac[:, 1] + 1j * ac[:, 2]
    a0, fp1, fp2, _ = fit_two_pole(frequency, gain)
    cinput = float(np.interp(3.0, np.log10(frequency), ac[:, 4]))
    vswing = (swing["swing_pos_v"] - swing["swing_neg_v"]) / 2
    if vswing <= 0:
        raise ModelBenchError(f"output swing fit gave {vswing:.3g} V")
    return {"a0": a0, "fp1": fp1, "fp2": fp2, "vswing": vswing, "ota_cin": cinput}


def capin_fit(folder, header, netlist):
    codes = {}
    for g1, g0 in ((1, 1), (0, 0), (0, 1)):
        code = f"{g1}{g0}"
        deck = CAPIN_DECK.format(code=code, header=header, netlist=netlist, g0=g0, g1=g1)
        codes[code] = figures(run_deck(f"capin{code}", deck, folder), ["c_in", "c_fb", "c_total"],
                              f"capin{code}")
    ca = codes["00"]["c_in"]
    return {"ca": ca, "cb0": codes["01"]["c_in"] - ca, "cb1": codes["11"]["c_in"] - codes["01"]["c_in"],
            "cf": codes["11"]["c_fb"],
            "capin_par": codes["11"]["c_total"] - codes["11"]["c_in"] - codes["11"]["c_fb"]}


def noise_fit(folder, header, netlist, caps, csum):
    """Preamplifier noise at 60 dB less the source resistors, split into the OTA's input
    voltage noise (white and 1/f) and a white current at each summing node (1/f^2 at the input)."""
    text = bench_deck("noise.sp", transistor_top(header, netlist), control=NOISE_CONTROL)
    run_deck("preamp_noise", text, folder)
    noise = columns(folder / "preamp_noise.txt", 2)
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    resistors = 4 * 1.380649e-23 * kelvin * source_resistance()
    excess = noise[:, 1] ** 2 - resistors
    if np.any(excess <= 0):
        raise ModelBenchError("the source resistors account for all of the preamplifier's noise")
    white, flicker, servo = fit_noise(noise[:, 0], np.sqrt(excess))
    cin = caps["ca"] + caps["cb0"] + caps["cb1"]
    gain = cin / (cin + caps["cf"] + csum)
    return {"vnw": math.sqrt(white) * gain, "fnc": flicker / white,
            "inw": math.sqrt(servo / 2) * 2 * math.pi * cin}


def servo_corner():
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "inner_loop.py"), "servo_dm"],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelBenchError(f"the servo_dm loop run failed:\n{result.stderr[-2000:]}")
    return figures(result.stdout, ["servo_dm60_fc_hz"], "servo_dm")["servo_dm60_fc_hz"]


def wire_load():
    match = re.search(r"^xwsump sump vss cparasitic c=(\S+)f$", top_subcircuit(), re.M)
    if not match:
        raise ModelBenchError("circuit/pitgain.spice has no summing-node wire load")
    return float(match.group(1)) * 1e-15


# FIGURES

CLOSED_LOOP = {"gain.sp": ["gain60_err_db", "fhp60_hz", "bw60_hz", "gain40_err_db", "fhp40_hz", "bw40_hz"],
               "noise.sp": ["vn60_nv", "vn60_10hz_nv"]}


def closed_loop(folder, label, top, instance=None):
    values = {}
    for bench, names in CLOSED_LOOP.items():
        text = bench_deck(bench, top, instance=instance)
        if instance:
            text = with_model(text)
        name = f"{label}_{bench[:-3]}"
        values.update(figures(run_deck(name, text, folder), names, name))
    return values


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    if not OSDI.exists() or OSDI.stat().st_mtime < SOURCE.stat().st_mtime:
        raise ModelBenchError(f"{OSDI} is missing or older than {SOURCE.name}: run make model")

    # BLOCK RUNS AND FIT
    ota = ota_fit(folder, header, netlist)
    caps = capin_fit(folder, header, netlist)
    fhp = servo_corner()
    supply = figures(run_deck("supply", bench_deck("supply.sp", transistor_top(header, netlist)), folder),
                     ["idd_ua"], "supply")
    parameters = {name: ota[name] for name in ("a0", "fp1", "fp2", "vswing")}
    parameters.update({name: caps[name] for name in ("ca", "cb0", "cb1", "cf")})
    parameters["csum"] = caps["capin_par"] + ota["ota_cin"] + wire_load()
    parameters.update(noise_fit(folder, header, netlist, caps, parameters["csum"]))
    parameters["fhp"] = fhp
    parameters["idd"] = supply["idd_ua"] * 1e-6 - reference_current()
    if parameters["idd"] <= 0:
        raise ModelBenchError(f"supply current {supply['idd_ua']} uA is below the reference current")

    # TRANSISTORS AGAINST THE MODEL
    transistors = closed_loop(folder, "transistor", transistor_top(header, netlist))
    model = closed_loop(folder, "model", model_top(header, parameters),
                        instance=r"ndut \1 pgmodel")

    print(f"gain60_delta_db = {abs(model['gain60_err_db'] - transistors['gain60_err_db']):.6g}")
    print(f"gain40_delta_db = {abs(model['gain40_err_db'] - transistors['gain40_err_db']):.6g}")
    for name in ("bw60_hz", "fhp60_hz", "vn60_nv", "vn60_10hz_nv"):
        stem = name.rsplit("_", 1)[0]
        print(f"{stem}_delta_pct = {100 * (model[name] / transistors[name] - 1):.6g}")
    for name in ("gain60_err_db", "bw60_hz", "fhp60_hz", "vn60_nv"):
        print(f"model_{name} = {model[name]:.6g}")
        print(f"transistor_{name} = {transistors[name]:.6g}")
    print(f"fit_a0_db = {20 * math.log10(parameters['a0']):.6g}")
    print(f"fit_fp1_hz = {parameters['fp1']:.6g}")
    print(f"fit_fp2_hz = {parameters['fp2']:.6g}")
    print(f"fit_gbw_hz = {parameters['a0'] * parameters['fp1']:.6g}")
    print(f"fit_fhp_hz = {parameters['fhp']:.6g}")
    print(f"fit_vnw_nv = {parameters['vnw'] * 1e9:.6g}")
    print(f"fit_fnc_hz = {parameters['fnc']:.6g}")
    print(f"fit_inw_fa = {parameters['inw'] * 1e15:.6g}")
    print(f"fit_vswing_v = {parameters['vswing']:.6g}")
    print(f"fit_idd_ua = {parameters['idd'] * 1e6:.6g}")
    print(f"fit_ratio60 = {(parameters['ca'] + parameters['cb0'] + parameters['cb1']) / parameters['cf']:.6g}")
    print(f"fit_csum_ff = {parameters['csum'] * 1e15:.6g}")
    (folder / "model_parameters.txt").write_text(
        "\n".join(f"{name} = {value:.6g}" for name, value in parameters.items()) + "\n")


if __name__ == "__main__":
    try:
        main()
    except ModelBenchError as error:
        sys.exit(f"model: {error}")
