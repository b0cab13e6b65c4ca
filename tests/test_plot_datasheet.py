import math
import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from plot_datasheet import (DatasheetError, Job, band_rms, bench_corners, figures, load_corner,
                            log_faults, noise_efficiency_factor, read_values, simulate,
                            supply_current)

WHITE = 100e-9  # V/rtHz
FLICKER = 1e-12  # V^2, PSD = FLICKER / f


def decade_grid(start, stop, per_decade):
    count = int(round(per_decade * math.log10(stop / start))) + 1
    return np.logspace(math.log10(start), math.log10(stop), count)


# NOISE INTEGRAL

def test_white_noise_band():
    freq = decade_grid(0.1, 1e4, 50)
    density = np.full_like(freq, WHITE)
    assert band_rms(freq, density, 0.5, 100) == pytest.approx(WHITE * math.sqrt(99.5), rel=1e-9)
    assert band_rms(freq, density, 0.5, 40) == pytest.approx(WHITE * math.sqrt(39.5), rel=1e-9)


def test_flicker_band_with_edges_between_points():
    # Five points a decade, so neither band edge is a grid point.
    freq = decade_grid(0.1, 1e4, 5)
    density = np.sqrt(FLICKER / freq)
    expected = math.sqrt(FLICKER * math.log(100 / 0.5))
    assert band_rms(freq, density, 0.5, 100) == pytest.approx(expected, rel=1e-9)


def test_flicker_plus_white_band():
    freq = decade_grid(0.1, 1e4, 50)
    density = np.sqrt(FLICKER / freq + WHITE ** 2)
    expected = math.sqrt(FLICKER * math.log(100 / 0.5) + WHITE ** 2 * 99.5)
    assert band_rms(freq, density, 0.5, 100) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("low, high", [(0.05, 100), (0.5, 2e4), (100, 0.5), (0.5, math.nan)])
def test_band_outside_spectrum_fails(low, high):
    freq = decade_grid(0.1, 1e4, 20)
    with pytest.raises(DatasheetError):
        band_rms(freq, np.full_like(freq, WHITE), low, high)


@pytest.mark.parametrize("garble", ["zero", "nan", "reversed", "short"])
def test_garbled_spectrum_fails(garble):
    freq = decade_grid(0.1, 1e4, 20)
    density = np.full_like(freq, WHITE)
    if garble == "zero":
        density[10] = 0
    elif garble == "nan":
        density[10] = math.nan
    elif garble == "reversed":
        freq = freq[::-1]
    else:
        density = density[:-1]
    with pytest.raises(DatasheetError):
        band_rms(freq, density, 0.5, 100)


# NEF

def test_nef_known_answer():
    # 1 uVrms, 1 uA, 100 Hz at 300.15 K: UT = 25.865 mV and 4kT = 1.6576e-20 J
    assert noise_efficiency_factor(1e-6, 1e-6, 100) == pytest.approx(3.8534, rel=1e-4)


@pytest.mark.parametrize("vrms, current, band", [(0, 1e-6, 100), (1e-6, -1e-6, 100),
                                                 (1e-6, 1e-6, math.nan), (1e-6, None, 100)])
def test_nef_bad_input_fails(vrms, current, band):
    with pytest.raises(DatasheetError):
        noise_efficiency_factor(vrms, current, band)


# VALUES.CSV

HEADER = "row,where,value,unit,netlist\n"


def write_values(tmp_path, body, header=HEADER):
    path = tmp_path / "values.csv"
    path.write_text(header + body)
    return path


def test_supply_from_values(tmp_path):
    path = write_values(tmp_path, "gain40,tt,-0.005,dB,schematic\n"
                                  "supply,tt,3.64698,uA,schematic\n")
    assert supply_current(read_values(path)) == pytest.approx(3.64698e-6, rel=1e-12)


@pytest.mark.parametrize("body", [
    "gain40,tt,-0.005,dB,schematic\n",                              # no supply row
    "supply,tt,,uA,schematic\n",                                    # not measured
    "supply,tt,3.6x,uA,schematic\n",                                # not a number
    "supply,tt,3.6,mA,schematic\n",                                 # wrong unit
    "supply,tt,3.6,uA,schematic\nsupply,tt,3.7,uA,schematic\n",     # twice at tt
    "supply,slow_cold,3.6,uA,schematic\n",                          # no tt figure
])
def test_bad_supply_fails(tmp_path, body):
    records = read_values(write_values(tmp_path, body))
    with pytest.raises(DatasheetError):
        supply_current(records)


@pytest.mark.parametrize("header, body", [
    (HEADER, "supply,tt,3.6,uA\n"),
    (HEADER, "supply,tt,3.6,uA,schematic,extra\n"),
    ("row,where,value\n", "supply,tt,3.6\n"),
    ("", ""),
    (HEADER, ""),
])
def test_garbled_values_fail(tmp_path, header, body):
    with pytest.raises(DatasheetError):
        read_values(write_values(tmp_path, body, header))


def test_missing_values_fail(tmp_path):
    with pytest.raises(DatasheetError):
        read_values(tmp_path / "values.csv")


def test_cmrr_samples(tmp_path):
    path = write_values(tmp_path, "cmrr,tt sample 1,65.9,dB,schematic\n"
                                  "cmrr,fast_hot sample 2,50.3,dB,schematic\n"
                                  "cmrr_stretch,tt sample 1,65.9,dB,schematic\n")
    values = figures(read_values(path), "cmrr", "dB")
    assert [(where, value) for where, value, _ in values] == [("tt sample 1", 65.9),
                                                             ("fast_hot sample 2", 50.3)]


# RUN FOLDER

def write_corner(tmp_path, deck):
    folder = tmp_path / "spec" / "gain" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(deck)
    (folder / "cells.spice").write_text("* The cells of bench gain\n* ota, extracted by Magic\n"
                                        ".subckt ota a b\n.ends\n* capin\n.subckt capin a b\n"
                                        ".ends\n")
    return tmp_path


GOOD_DECK = """* run at tt, 1.2 V, 27 C
.lib /kit/cornerMOSlv.lib mos_tt
.temp 27
.param vdd=1.2
.include cells.spice
.subckt pitgain inp inn outp outn ibias g0 g1 vdd vss
xcapin inp inn capin
.ends
.end
"""


def test_corner_lines_and_cells(tmp_path):
    run = load_corner(write_corner(tmp_path, GOOD_DECK), "gain", "tt")
    assert run.head == GOOD_DECK.splitlines()[:4]
    assert run.subcircuit[0].startswith(".subckt pitgain")
    assert run.subcircuit[-1] == ".ends"
    assert run.label == "tt (1.2 V, 27 C)"
    assert run.netlist == "ota extracted by Magic; capin schematic"


@pytest.mark.parametrize("garble", [".include cells.spice\n", ".temp 27\n", ".ends\n",
                                    ".subckt pitgain inp inn outp outn ibias g0 g1 vdd vss\n"])
def test_garbled_corner_fails(tmp_path, garble):
    with pytest.raises(DatasheetError):
        load_corner(write_corner(tmp_path, GOOD_DECK.replace(garble, "")), "gain", "tt")


def test_corners_follow_values(tmp_path):
    for corner in ("tt", "slow_cold", "slow_cold_sample_1"):
        (tmp_path / "spec" / "gain" / corner).mkdir(parents=True)
    records = read_values(write_values(tmp_path, "gain60,slow_cold,-0.09,dB,schematic\n"
                                                 "gain60,tt,-0.08,dB,schematic\n"))
    assert bench_corners(tmp_path, "gain", "gain60", records) == ["slow_cold", "tt"]


def test_corner_without_run_folder_fails(tmp_path):
    (tmp_path / "spec" / "gain" / "tt").mkdir(parents=True)
    records = read_values(write_values(tmp_path, "gain60,tt,-0.08,dB,schematic\n"
                                                 "gain60,fast_hot,-0.17,dB,schematic\n"))
    with pytest.raises(DatasheetError):
        bench_corners(tmp_path, "gain", "gain60", records)


def test_missing_corner_fails(tmp_path):
    with pytest.raises(DatasheetError):
        load_corner(tmp_path, "gain", "tt")


# NGSPICE RUNS

def test_log_faults():
    assert log_faults("Note: Transient op finished successfully\nNo. of Data Rows : 201\n") == []
    assert log_faults("doAnalyses: TRAN:  Timestep too small; time = 1.31\n")
    assert log_faults("Error: no such plot named noise1\n")


RC_DECK = """rc divider
v1 in 0 dc 1 ac 1
r1 in out 1k
r2 out 0 1k
.control
set num_threads=1
ac dec 5 1 1k
{write}
.endc
.end
"""


def run_deck(tmp_path, write):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    job = Job("rc", RC_DECK.format(write=write), "rc.raw", 120)
    return simulate(job, Path(tmp_path))


def test_simulation_reads_raw(tmp_path):
    job = run_deck(tmp_path, "write rc.raw v(out)")
    assert job.problems == []
    assert np.abs(job.plots[0].vector("v(out)")) == pytest.approx(0.5, rel=1e-9)


def test_failed_simulation_is_reported(tmp_path):
    job = run_deck(tmp_path, "write rc.raw v(nowhere)")
    assert job.problems
    assert job.plots is None
