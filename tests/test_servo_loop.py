import math
import shutil

import numpy as np
import pytest

import servo_loop
from servo_loop import MeasureError


def frequencies(low=1e-3, high=1e5, per_decade=40):
    return np.logspace(math.log10(low), math.log10(high), int(per_decade * math.log10(high / low)) + 1)


# LOOP MARGIN

def test_integrator_crosses_at_its_unity_gain_with_90_degrees():
    frequency = frequencies()
    loop = 2 * math.pi * 3.0 / (2j * math.pi * frequency)
    crossover, margin = servo_loop.loop_margin(frequency, loop)
    assert crossover == pytest.approx(3.0, rel=1e-6)
    assert margin == pytest.approx(90, abs=1e-6)


def test_two_pole_loop_margin():
    frequency = frequencies(per_decade=400)
    s = 2j * math.pi * frequency
    pole = 2 * math.pi * 10
    loop = 1e3 / (s * (1 + s / pole))
    crossover, margin = servo_loop.loop_margin(frequency, loop)
    omega = 2 * math.pi * crossover
    assert abs(loop[0]) > 1
    assert 1e3 / (omega * math.hypot(1, omega / pole)) == pytest.approx(1, rel=1e-3)
    assert margin == pytest.approx(90 - math.degrees(math.atan(omega / pole)), abs=0.05)


def crossing_twice(first_margin, second_margin):
    frequency = np.array([1.0, 2.0, 3.0, 4.0])
    magnitude = np.array([2.0, 0.5, 2.0, 0.5])
    phase = np.radians([first_margin - 180, first_margin - 180, second_margin - 180, second_margin - 180])
    return frequency, magnitude * np.exp(1j * phase)


@pytest.mark.parametrize("first, second", [(20, 60), (60, 20)])
def test_worst_of_two_crossings_in_either_order(first, second):
    crossover, margin = servo_loop.loop_margin(*crossing_twice(first, second))
    assert margin == pytest.approx(20)
    assert crossover == pytest.approx(math.sqrt(2) if first == 20 else math.sqrt(12))


def test_loop_that_never_falls_through_one_fails():
    frequency = frequencies()
    with pytest.raises(MeasureError):
        servo_loop.loop_margin(frequency, np.full(len(frequency), 0.5 + 0j))


def test_margin_past_180_degrees_is_negative():
    assert servo_loop.margin_deg(math.radians(-120)) == pytest.approx(60)
    assert servo_loop.margin_deg(math.radians(-190)) == pytest.approx(-10)
    assert servo_loop.margin_deg(math.radians(170)) == pytest.approx(-10)


# POLYNOMIAL

def test_roots_with_damping_slowest_first():
    # (s + 0.5) (s^2 + 1.8 s + 9)
    coefficients = np.polymul([1, 0.5], [1, 1.8, 9])
    found = servo_loop.root_damping(coefficients)
    assert found[0] == pytest.approx((0.5 / (2 * math.pi), 1))
    assert found[1] == pytest.approx((3 / (2 * math.pi), 0.3))
    assert found[2] == pytest.approx((3 / (2 * math.pi), 0.3))


def test_root_at_the_origin_fails():
    with pytest.raises(MeasureError):
        servo_loop.root_damping([1, 2, 1, 0])


def test_loop_gain_vanishes_the_return_difference_at_the_roots():
    terms = (20e-15, 0.2e-12, 0.314, 9.87e-14)
    for root in np.roots(servo_loop.dm_polynomial(*terms)):
        loop = servo_loop.dm_loop_gain(root / (2j * math.pi), *terms)
        assert abs(1 + loop) < 1e-9


def test_design_values_at_tt():
    values = servo_loop.element_values("tt")
    assert values["k"] * values["wk"] == pytest.approx(9.87e-14, rel=0.01)
    assert values["wl"] == pytest.approx(0.314, rel=0.01)
    terms = servo_loop.dm_settings(values)
    assert terms["dm40"][3] / terms["dm60"][3] == pytest.approx(9.911, rel=1e-3)
    assert terms["dmfast60"][2] == pytest.approx(1000 * terms["dm60"][2])
    assert terms["dmfast60"][3] == pytest.approx(1e6 * terms["dm60"][3])
    crossover = values["acm"] * values["iq"] / values["nut"] / (2 * math.pi * servo_loop.C_TOTAL)
    assert crossover == pytest.approx(1.0)


def test_rates_follow_one_over_ut():
    tt, hot = servo_loop.element_values("tt"), servo_loop.element_values("fast_hot")
    for name in ("wl", "wk", "k"):
        assert hot[name] / tt[name] == pytest.approx(300.15 / 358.15)


# TRANSIENTS

def test_settle_time_of_an_exponential():
    time = np.linspace(0, 10, 100001)
    assert servo_loop.settle_time(time, 1.1 * np.exp(-time), 0.02) == pytest.approx(math.log(55), rel=1e-6)


def test_settle_time_takes_the_last_exit():
    time = np.linspace(0, 10, 10001)
    value = np.where((time > 5) & (time < 6), -0.05, 0.0)
    value[time < 1] = 1.0
    assert servo_loop.settle_time(time, value, 0.02) == pytest.approx(6.0, abs=2e-3)


def test_settle_time_fails_when_still_outside():
    time = np.linspace(0, 10, 101)
    with pytest.raises(MeasureError):
        servo_loop.settle_time(time, np.full(len(time), 0.03), 0.02)


def test_peak_and_drift():
    time = np.linspace(0, 2, 2001)
    value = 0.01 * time - 0.5 * (time < 0.02)
    assert servo_loop.peak_after(time, value, 0.02) == pytest.approx(0.02)
    assert servo_loop.drift(time, value, 0.2) == pytest.approx(0.01)
    with pytest.raises(MeasureError):
        servo_loop.drift(time, value, 3)


def test_run_that_stopped_early_fails():
    with pytest.raises(MeasureError):
        servo_loop.check_end(np.array([0, 1.0, 1.5]), 2)


# NGSPICE OUTPUT

def test_table_is_read_by_name(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time v(vod)\n 0 1.0\n 1e-3 0.5\n")
    table = servo_loop.read_table(path, ["time", "v(vod)"])
    assert list(table["v(vod)"]) == [1.0, 0.5]


@pytest.mark.parametrize("text", [
    "",
    " time v(int)\n 0 1\n 1 2\n",
    " time v(vod)\n 0 1\n 1\n",
    " time v(vod)\n 0 1\n 1 nan\n",
    " time v(vod)\n 0 1\n 1 1.0e-0x\n",
    " time v(vod)\n 0 1\n",
    " time v(vod)\n 1 1\n 0 2\n",
])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        servo_loop.read_table(path, ["time", "v(vod)"])


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        servo_loop.read_table(tmp_path / "run.txt", ["time", "v(vod)"])


@pytest.mark.parametrize("text", ["", "cm_error_mv = -1e3x\n", "cm_error_mv = 1\ncm_error_mv = 2\n",
                                  "cm_error_mv = nan\n"])
def test_garbled_echo_fails(text):
    with pytest.raises(MeasureError):
        servo_loop.echoed(text, ["cm_error_mv"])


def test_empty_run_folder_fails_every_figure(tmp_path):
    result, failures = servo_loop.figures(tmp_path, servo_loop.element_values("tt"), "")
    assert set(result) == {"irange_pa", "inj_max_pa", "cm_design_fc_hz", "dm40_unity_best_zeta"}
    assert len(failures) == 4 + 1 + 4 + 4


def test_deck_at_tt(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    result, failures = servo_loop.run_corner("tt", tmp_path)
    assert failures == []
    assert result["dm60_fc_hz"] == pytest.approx(result["dm60_poly_fc_hz"], rel=0.05)
    assert result["recover_pos_fast_ms"] < 20


def test_deck_that_does_not_parse_fails(tmp_path, monkeypatch):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    broken = tmp_path / "broken.cir"
    broken.write_text("broken deck\nr1 1 0 {undefined}\n.end\n")
    monkeypatch.setattr(servo_loop, "DECK", broken)
    result, failures = servo_loop.run_corner("tt", tmp_path / "run")
    assert result == {}
    assert failures and "ngspice failed" in failures[0]


def test_best_damping_needs_low_pass_gain_at_40_db():
    cf40 = 9.911 * 20e-15
    unity = servo_loop.best_damping(cf40, 0.2e-12, points=40)
    raised = servo_loop.best_damping(cf40, 10 * 0.2e-12, points=40)
    assert 0.15 < unity < 0.3
    assert raised > 0.7
