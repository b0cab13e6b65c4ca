import math
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
from model import ModelBenchError, fit_noise, fit_two_pole  # noqa: E402
from model_records import RecordError, harmonic_distortion, read_parameters  # noqa: E402

BOLTZMANN = 1.380649e-23
CIN, CFB, CSUM = 20e-12, 20e-15, 0.5e-12


# FITS

def two_pole(frequency, a0, fp1, fp2):
    s = 1j * frequency
    return a0 / ((1 + s / fp1) * (1 + s / fp2))


def test_two_pole_fit_recovers_the_poles():
    frequency = np.logspace(-2, 7, 181)
    a0, fp1, fp2, crossing = fit_two_pole(frequency, two_pole(frequency, 6.7e4, 45.0, 5e4))
    assert a0 == pytest.approx(6.7e4, rel=1e-3)
    assert fp1 == pytest.approx(45.0, rel=0.01)
    assert fp2 == pytest.approx(5e4, rel=0.02)
    assert abs(two_pole(np.array([crossing]), 6.7e4, 45.0, 5e4)[0]) == pytest.approx(100, rel=0.02)


def test_two_pole_fit_rejects_a_flat_curve():
    frequency = np.logspace(-2, 7, 181)
    with pytest.raises(ModelBenchError):
        fit_two_pole(frequency, np.full(len(frequency), 1e3 + 0j))


def test_noise_fit_recovers_the_three_terms():
    frequency = np.logspace(-1, 4, 51)
    white, flicker, servo = 80e-9 ** 2, 80e-9 ** 2 * 600, 2e-12
    density = np.sqrt(white + flicker / frequency + servo / frequency ** 2)
    fitted = fit_noise(frequency, density)
    assert fitted == pytest.approx([white, flicker, servo], rel=1e-3)


def test_noise_fit_rejects_a_rising_spectrum():
    frequency = np.logspace(0, 4, 41)
    with pytest.raises(ModelBenchError):
        fit_noise(frequency, 1e-9 * frequency)
    with pytest.raises(ModelBenchError):
        fit_noise(frequency[:3], np.ones(3))


def test_harmonic_distortion_of_a_known_tone():
    time = np.linspace(0, 0.5, 40001)
    phase = 2 * math.pi * 40 * time
    signal = 0.8 * np.sin(phase) + 0.008 * np.sin(3 * phase) + 0.004 * np.cos(2 * phase) + 0.3
    amplitude, thd = harmonic_distortion(time, signal, cycles=10)
    assert amplitude == pytest.approx(0.8, rel=1e-3)
    assert thd == pytest.approx(20 * math.log10(math.hypot(0.008, 0.004) / 0.8), abs=0.05)
    with pytest.raises(RecordError):
        harmonic_distortion(time, signal, cycles=40)


def test_parameters_file_must_be_whole(tmp_path):
    with pytest.raises(RecordError, match="missing"):
        read_parameters(tmp_path)
    (tmp_path / "model_parameters.txt").write_text("a0 = 6e4\nfp1 = 45\n")
    with pytest.raises(RecordError, match="has no"):
        read_parameters(tmp_path)
    (tmp_path / "model_parameters.txt").write_text("a0 = 6e4\nfp1 forty\n")
    with pytest.raises(RecordError, match="garbled"):
        read_parameters(tmp_path)


# THE MODEL ITSELF

@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    folder = tmp_path_factory.mktemp("model")
    target = folder / "pitgain.osdi"
    result = subprocess.run(["openvaf", str(ROOT / "model" / "pitgain.va"), "-o", str(target)],
                            capture_output=True, text=True, timeout=120)
    if result.returncode != 0 or not target.exists():
        pytest.fail(f"openvaf failed:\n{result.stdout}\n{result.stderr}")
    return target


def run_model(osdi, folder, parameters, analysis, code="11"):
    card = dict(ca=CIN, cb0=0, cb1=0, cf=CFB, csum=CSUM)
    card.update(parameters)
    card = " ".join(f"{name}={value}" for name, value in card.items())
    deck = f"""model with ideal drive
.model pgmodel pitgain {card}
vdd vdd 0 1.2
vcm cm 0 0.6
vin inp cm dc 0 ac 1
vinn inn cm dc 0
iref vdd ibias 100n
vg0 g0 0 {1.2 * int(code[1])}
vg1 g1 0 {1.2 * int(code[0])}
ndut inp inn outp outn ibias g0 g1 vdd 0 pgmodel
cloadp outp 0 5p
cloadn outn 0 5p
.control
pre_osdi {osdi}
set num_threads=1
{analysis}
.endc
.end
"""
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=120)
    if result.returncode != 0 or "rror" in result.stdout + result.stderr:
        pytest.fail(f"ngspice failed:\n{result.stdout}\n{result.stderr}")
    return np.loadtxt(folder / "out.txt", ndmin=2)


def test_closed_loop_gain_follows_the_two_pole_equation(osdi, tmp_path):
    parameters = {"a0": 1e4, "fp1": 10, "fp2": 1e6, "fhp": 0.01}
    data = run_model(osdi, tmp_path, parameters, """ac lin 1 40 40
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
wrdata out.txt h""")
    gain = two_pole(np.array([40.0]), 1e4, 10, 1e6)[0]
    loop = gain * CFB / (CIN + CFB + CSUM)
    expected = CIN / CFB * loop / (1 + loop)
    assert 20 * math.log10(abs(data[0, 1] + 1j * data[0, 2])) == pytest.approx(
        20 * math.log10(abs(expected)), abs=0.01)
    assert 20 * math.log10(abs(expected)) < 59.0


def test_servo_sets_the_high_pass_corner(osdi, tmp_path):
    data = run_model(osdi, tmp_path, {"a0": 1e6, "fp1": 1e3, "fp2": 1e8, "fhp": 0.5}, """ac dec 50 0.01 100
let h = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
wrdata out.txt h""")
    frequency, gain = data[:, 0], data[:, 1]
    level = gain[-1] - 3
    corner = frequency[np.nonzero(gain > level)[0][0]]
    assert corner == pytest.approx(0.5, rel=0.05)


def test_supply_current(osdi, tmp_path):
    data = run_model(osdi, tmp_path, {"a0": 1e6, "fp1": 1e3, "fp2": 1e8, "idd": 3e-6}, """op
let total = -i(vdd)
wrdata out.txt total""")
    # The 100 nA reference flows from vdd into ibias as well.
    assert data[0, -1] == pytest.approx(3.1e-6, rel=1e-3)


@pytest.mark.parametrize("code, ratio", [("11", (CIN + 60e-15 + 120e-15) / CFB),
                                         ("00", CIN / (CFB + 60e-15 + 120e-15)),
                                         ("01", (CIN + 60e-15) / (CFB + 120e-15)),
                                         ("10", (CIN + 120e-15) / (CFB + 60e-15))])
def test_gain_codes_move_the_switched_capacitors(osdi, tmp_path, code, ratio):
    parameters = {"a0": 1e7, "fp1": 1e3, "fp2": 1e9, "fhp": 0.01, "cb0": 60e-15, "cb1": 120e-15}
    data = run_model(osdi, tmp_path, parameters, """ac lin 1 40 40
let h = abs((v(outp) - v(outn)) / (v(inp) - v(inn)))
wrdata out.txt h""", code=code)
    assert data[0, 1] == pytest.approx(ratio, rel=5e-4)


@pytest.mark.parametrize("frequency, vnw, fnc, inw", [
    (1e3, 50e-9, 0.0, 0.0),
    (10.0, 50e-9, 100.0, 0.0),
    (10.0, 0.0, 0.0, 1e-15),
])
def test_input_noise_terms(osdi, tmp_path, frequency, vnw, fnc, inw):
    parameters = {"a0": 1e6, "fp1": 1e3, "fp2": 1e8, "fhp": 0.01, "vnw": vnw, "fnc": fnc, "inw": inw}
    data = run_model(osdi, tmp_path, parameters, f"""noise v(outp, outn) vin lin 1 {frequency} {frequency}
setplot noise1
wrdata out.txt inoise_spectrum""")
    total = CIN + CFB + CSUM
    expected = math.sqrt(vnw ** 2 * (1 + fnc / frequency) * (total / CIN) ** 2
                         + 2 * inw ** 2 / (2 * math.pi * frequency * CIN) ** 2)
    assert data[0, 1] == pytest.approx(expected, rel=0.03)
