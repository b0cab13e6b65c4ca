#!/usr/bin/env python3
import argparse
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "model" / "servo_loop.cir"
K_OVER_Q = 8.617333262e-5


class MeasureError(ValueError):
    pass


# CAPACITORS
# capin's sizing at cap_typ. Only the area term moves at the other cap corners, so the
# values stay the same at every corner.
CF = 20.016e-15
CB0 = 59.453e-15
CB1 = 118.907e-15
CA = 19837.65e-15
WIRE = 50e-15        # estimated summing-node wire load of pitgain.spice
GATE = 0.4e-12       # Cgg of the input device at 450 nA, between the L = 4 and 8 um rows of the gm/ID tables
CP = 0.2e-12         # design value, per side

CF40 = CF + CB0 + CB1
CIN60 = CA + CB0 + CB1
CIN40 = CA
C_TOTAL = CIN60 + CF + CP + WIRE + GATE


# CORNERS
@dataclass(frozen=True)
class Corner:
    vdd: float       # signoff/pitgain.limits.toml
    temp_c: float    # signoff/pitgain.limits.toml
    a0_db: float     # OTA open-loop fit ("Behavioural model", Agreement)
    p1_hz: float     # the same fit
    leak: float      # one input device at 450 nA ("Gate leakage of the OTA input device", Results)


CORNERS = {
    "tt": Corner(vdd=1.2, temp_c=27, a0_db=96.5, p1_hz=47.6, leak=1.65e-12),
    "slow_cold": Corner(vdd=1.08, temp_c=-20, a0_db=98.0, p1_hz=36.9, leak=0.515e-12),
    "slow_hot": Corner(vdd=1.08, temp_c=85, a0_db=96.7, p1_hz=36.2, leak=0.608e-12),
    "fast_hot": Corner(vdd=1.32, temp_c=85, a0_db=93.2, p1_hz=73.9, leak=5.54e-12),
}


# SERVO CONSTANTS
# Design values, until transistor runs replace them. Every transconductance is a
# weak-inversion pair on a fixed share of the 100 nA reference, so the rates and K
# follow 1/UT from their tt values.
FC = 0.5             # DM crossover at 60 dB and tt (Hz)
F_ZERO = FC / 2      # zero of the integral path (Hz)
SLOPE = 1.3          # n of the weak-inversion pairs
AL60, AL40 = 1, 10   # low-pass gain, set by the gain code
LP_SWING = 1.0       # low-pass output swing, DM (V)
TAP = 0.26           # integrator input through the attenuator tap
IRANGE = 1e-12       # injection range, DM (the integral pair's tail)
NFAST = 1000
IFAST = 1e-9         # per side
VWIN = 0.3
KNEE = 10e-3
IQ = 2e-12           # CM injector standing current, 1/50000 of the reference
FC_CM = 1.0          # CM crossover at tt (Hz)
ICM_MAX = 5e-9
IDM_NOMINAL = 0.3e-12
T_SETTLE = 20e-3     # fsettle asserted
BAND = 20e-3         # recovery band of the output DM


def thermal_voltage(corner):
    return K_OVER_Q * (corner.temp_c + 273.15)


def element_values(name):
    """The deck's .param values at one corner."""
    corner = CORNERS[name]
    ut_tt = thermal_voltage(CORNERS["tt"])
    ut = thermal_voltage(corner)
    scale = ut_tt / ut

    wl_tt = 2 * math.pi * FC * CF / (AL60 * CP)
    gk_tt = CP * wl_tt * 2 * math.pi * F_ZERO
    k_tt = IRANGE / (2 * SLOPE * ut_tt)
    acm = 2 * math.pi * FC_CM * C_TOTAL * SLOPE * ut_tt / IQ
    return {
        "vdd": corner.vdd, "a0": 10 ** (corner.a0_db / 20), "p1": corner.p1_hz,
        "cf60": CF, "cf40": CF40, "cin60": CIN60, "cin40": CIN40, "cpar": WIRE + GATE, "cp": CP,
        "al60": AL60, "al40": AL40, "lpswing": LP_SWING, "vk": 2 * SLOPE * ut / TAP,
        "wl": wl_tt * scale, "wk": gk_tt / k_tt * scale, "k": k_tt * scale, "irange": IRANGE,
        "nfast": NFAST, "ifast": IFAST, "vwin": VWIN, "knee": KNEE,
        "acm": acm, "iq": IQ, "nut": SLOPE * ut, "icmax": ICM_MAX,
        "ileak": corner.leak, "idm_nominal": IDM_NOMINAL,
    }


def values_deck(values):
    return "".join(f".param {name}={value:.9g}\n" for name, value in values.items())


# MEASUREMENTS

def read_table(path, names):
    """Columns of a wrdata file, which must carry exactly these names."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path.name} was not written")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != names:
        raise MeasureError(f"{path.name}: header is not {' '.join(names)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path.name}:{number}: {len(fields)} fields, not {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path.name}:{number}: not a number: {line.strip()}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path.name}: fewer than two points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path.name}: non-finite values")
    if not np.all(np.diff(data[:, 0]) > 0):
        raise MeasureError(f"{path.name}: the scale does not rise")
    return {name: data[:, column] for column, name in enumerate(names)}


def margin_deg(phase_rad):
    """Phase margin from a phase taken modulo 360 degrees, for a loop lagging at crossover."""
    wrapped = math.degrees(np.angle(np.exp(1j * phase_rad)))
    return 180 + wrapped if wrapped <= 0 else wrapped - 180


def loop_margin(frequency, loop):
    """(crossover, phase margin) of a loop gain. Where |T| falls through 1 more than once,
    the crossing with the smallest margin."""
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if len(frequency) != len(loop) or len(frequency) < 2:
        raise MeasureError("loop gain and frequency differ in length or are too short")
    magnitude = np.log(np.abs(loop))
    phase = np.unwrap(np.angle(loop))
    crossings = np.nonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))[0]
    if len(crossings) == 0:
        raise MeasureError("the loop gain never falls through 1")
    results = []
    for index in crossings:
        share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
        low, high = np.log(frequency[index]), np.log(frequency[index + 1])
        crossover = math.exp(low + share * (high - low))
        angle = phase[index] + share * (phase[index + 1] - phase[index])
        results.append((margin_deg(angle), crossover))
    margin, crossover = min(results)
    return crossover, margin


def root_damping(coefficients):
    """Natural frequency (Hz) and damping of each root, slowest first."""
    roots = np.roots(coefficients)
    if len(roots) != len(coefficients) - 1 or np.any(roots == 0):
        raise MeasureError("the loop polynomial has a root at the origin or lost its degree")
    found = [(abs(root) / (2 * math.pi), -root.real / abs(root)) for root in roots]
    return sorted(found)


def dm_polynomial(cfb, cp_gain, wl, gk):
    """Cf s^3 + (Cf + a_l C_p) w_l s^2 + G_K s + G_K w_l."""
    return [cfb, (cfb + cp_gain) * wl, gk, gk * wl]


def best_damping(cfb, cp_gain, wl_range=(1e-2, 1e2), gk_range=(1e-16, 1e-10), points=80):
    """Largest damping of the slowest-damped root over a grid of w_l and G_K.

    With a_l C_p no larger than Cf_eff the proportional path cannot damp the loop at any
    rate, which is why the low-pass gain follows the gain code.
    """
    best = 0.0
    for wl in np.geomspace(*wl_range, points):
        for gk in np.geomspace(*gk_range, points):
            worst = min(damping for _, damping in root_damping(dm_polynomial(cfb, cp_gain, wl, gk)))
            best = max(best, worst)
    return best


def dm_loop_gain(frequency, cfb, cp_gain, wl, gk):
    """The loop gain whose return difference is the polynomial above."""
    s = 2j * math.pi * np.asarray(frequency)
    return (cp_gain * wl * s ** 2 + gk * s + gk * wl) / (cfb * s ** 2 * (s + wl))


def settle_time(time, value, band):
    """Time after which |value| stays below band."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if abs(value[-1]) >= band:
        raise MeasureError(f"still {abs(value[-1]) * 1e3:.3g} mV out at the end of the run")
    outside = np.nonzero(np.abs(value) >= band)[0]
    if len(outside) == 0:
        return time[0]
    index = outside[-1]
    target = math.copysign(band, value[index])
    share = (value[index] - target) / (value[index] - value[index + 1])
    return time[index] + share * (time[index + 1] - time[index])


def peak_after(time, value, start):
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    after = time >= start
    if not np.any(after):
        raise MeasureError(f"no points after {start} s")
    return float(np.max(np.abs(value[after])))


def drift(time, value, window):
    """Change per second over the last window of the run."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    start = time[-1] - window
    if start < time[0]:
        raise MeasureError(f"the run is shorter than {window} s")
    return (value[-1] - np.interp(start, time, value)) / window


def check_end(time, stop):
    if time[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"the run stopped at {time[-1]:.6g} s of {stop:.6g} s")


def echoed(text, names):
    """Figures the deck echoes as 'name = number', each exactly once."""
    found = {}
    for name, number in re.findall(r"^(\w+) = (\S+)\s*$", text, re.M):
        if name in names:
            if name in found:
                raise MeasureError(f"{name} printed twice")
            try:
                found[name] = float(number)
            except ValueError:
                raise MeasureError(f"{name} = {number} is not a number") from None
            if not math.isfinite(found[name]):
                raise MeasureError(f"{name} = {number}")
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"the deck printed no {', '.join(missing)}")
    return found


# FIGURES

def ac_loops(folder, stem, vectors):
    """Frequency and the complex loop gains of a wrdata file, in the order asked."""
    names = ["frequency"] + [f"{part}({vector})" for vector in vectors for part in ("real", "imag")]
    table = read_table(folder / f"{stem}.txt", names)
    return table["frequency"], [table[f"real({vector})"] + 1j * table[f"imag({vector})"]
                                for vector in vectors]


def dm_settings(values):
    """Polynomial terms of the four DM loops."""
    gk60 = values["k"] * values["wk"]
    settings = {}
    for gain, cfb, al in ((60, values["cf60"], values["al60"]), (40, values["cf40"], values["al40"])):
        gk = gk60 * cfb / values["cf60"]
        settings[f"dm{gain}"] = (cfb, al * values["cp"], values["wl"], gk)
        settings[f"dmfast{gain}"] = (cfb, al * values["cp"], values["wl"] * values["nfast"],
                                     gk * values["nfast"] ** 2)
    return settings


def figures(folder, values, stdout):
    """Figures of one corner's run, and what could not be measured."""
    result, failures = {}, []
    result["irange_pa"] = values["irange"] * 1e12
    result["inj_max_pa"] = values["irange"] * math.tanh(2) * 1e12

    # DM loops
    stems = {"dm60": "loop60", "dmfast60": "fast60", "dm40": "loop40", "dmfast40": "fast40"}
    for loop, terms in dm_settings(values).items():
        try:
            vectors = ("tdm", "tcm") if loop == "dm60" else ("tdm",)
            frequency, (gain, *_) = ac_loops(folder, stems[loop], vectors)
            result[f"{loop}_fc_hz"], result[f"{loop}_pm_deg"] = loop_margin(frequency, gain)
            model = dm_loop_gain(frequency, *terms)
            result[f"{loop}_poly_fc_hz"], result[f"{loop}_poly_pm_deg"] = loop_margin(frequency, model)
            for number, (natural, damping) in enumerate(root_damping(dm_polynomial(*terms)), 1):
                result[f"{loop}_root{number}_hz"] = natural
                result[f"{loop}_root{number}_zeta"] = damping
        except MeasureError as error:
            failures.append(f"{loop}: {error}")

    # 40 dB with the 60 dB low-pass gain, over every w_l and G_K
    result["dm40_unity_best_zeta"] = best_damping(values["cf40"], values["al60"] * values["cp"])

    # The slow loops must match their polynomial. The fast ones cross within a decade of the
    # main loop's bandwidth, which the polynomial leaves out, so they are only printed.
    for loop in ("dm60", "dm40"):
        if f"{loop}_fc_hz" in result:
            ratio = result[f"{loop}_fc_hz"] / result[f"{loop}_poly_fc_hz"]
            step = result[f"{loop}_pm_deg"] - result[f"{loop}_poly_pm_deg"]
            if abs(ratio - 1) > 0.05 or abs(step) > 3:
                failures.append(f"{loop}: the deck's loop is {ratio:.4g} times the polynomial's "
                                f"crossover and {step:+.3g} deg off its margin")

    # CM loop
    result["cm_design_fc_hz"] = values["acm"] * values["iq"] / values["nut"] / (2 * math.pi * C_TOTAL)
    try:
        frequency, (_, cm_gain) = ac_loops(folder, "loop60", ("tdm", "tcm"))
        result["cm_fc_hz"], result["cm_pm_deg"] = loop_margin(frequency, cm_gain)
        result["cm_error_mv"] = echoed(stdout, ["cm_error_mv"])["cm_error_mv"]
    except MeasureError as error:
        failures.append(f"cm: {error}")

    # Transients
    def transient(stem, stop, extra=()):
        table = read_table(folder / f"{stem}.txt", ["time", "v(vod)", *extra])
        check_end(table["time"], stop)
        return table["time"], table["v(vod)"]

    for side in ("pos", "neg"):
        try:
            time, vod = transient(f"recover_{side}", 10)
            result[f"recover_{side}_s"] = settle_time(time, vod, BAND)
        except MeasureError as error:
            failures.append(f"recover_{side}: {error}")
        try:
            time, vod = transient(f"recover_{side}_fast", 1)
            result[f"recover_{side}_fast_ms"] = settle_time(time, vod, BAND) * 1e3
            result[f"recover_{side}_fast_peak_mv"] = peak_after(time, vod, T_SETTLE) * 1e3
        except MeasureError as error:
            failures.append(f"recover_{side}_fast: {error}")

    for case in ("pos", "neg", "rule", "nominal"):
        try:
            time, vod = transient(f"release_{case}", 2, ["v(int)"])
            result[f"release_{case}_peak_mv"] = peak_after(time, vod, T_SETTLE) * 1e3
            result[f"release_{case}_drift_mv_s"] = drift(time, vod, 0.2) * 1e3
        except MeasureError as error:
            failures.append(f"release_{case}: {error}")

    return result, failures


# RUNS

def run_corner(name, out):
    folder = out / name
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.txt"):
        old.unlink()
    values = element_values(name)
    (folder / "servo_values.cir").write_text(values_deck(values))
    result = subprocess.run(["ngspice", "-b", str(DECK)], cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / "servo_loop.log").write_text(text)
    if result.returncode != 0 or re.search(r"^\s*error", text, re.M | re.I):
        return {}, [f"ngspice failed (status {result.returncode}), see {folder / 'servo_loop.log'}"]
    return figures(folder, values, result.stdout)


def main():
    parser = argparse.ArgumentParser(description="Behavioural deck of the summing-node loops")
    parser.add_argument("corner", choices=[*CORNERS, "all"])
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "servo_loop")
    parser.add_argument("--jobs", type=int, choices=[1, 2], default=2)
    arguments = parser.parse_args()

    names = list(CORNERS) if arguments.corner == "all" else [arguments.corner]
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        runs = list(pool.map(lambda name: run_corner(name, arguments.out), names))

    failed = False
    for name, (result, failures) in zip(names, runs):
        for figure, value in result.items():
            print(f"{name}.{figure} = {value:.6g}")
        for failure in failures:
            print(f"servo_loop: {name}: {failure}", file=sys.stderr)
        failed = failed or bool(failures)
    if failed:
        raise SystemExit(1)


if __name__ == "__main__":
    main()
