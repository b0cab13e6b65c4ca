import math
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT
from measure import (MeasureError, RawFileError, gain_db, loop_margins, lower_corner,
                     read_raw, select_plot, upper_corner, worst)

POLE_HZ = 1000.0
GAIN_DB = 20.0


def corner_for_drop(reference, drop_db, high_pass):
    """Frequency where a one-pole response sits drop_db below its value at reference."""
    ratio = reference / POLE_HZ
    level = 10 ** (drop_db / 10)
    if high_pass:
        # |H|^2 is proportional to x^2 / (1 + x^2) with x = f / fp
        reference_power = ratio ** 2 / (1 + ratio ** 2)
        target = reference_power / level
        return POLE_HZ * math.sqrt(target / (1 - target))
    return POLE_HZ * math.sqrt(level * (1 + ratio ** 2) - 1)


@pytest.fixture
def lowpass(simulate):
    return simulate("rc_lowpass.cir", "lowpass.raw", "lowpass_ascii.raw", "corners.raw",
                    "corners_reversed.raw")


def ac_response(path, vector="v(out)"):
    plot = select_plot(read_raw(path), vector)
    return plot.scale, plot.vector(vector)


# RC RESPONSE

def test_lowpass_gain_and_pole(lowpass):
    freq, out = ac_response(lowpass / "lowpass.raw")
    assert gain_db(freq, out, 10.0) == pytest.approx(GAIN_DB, abs=0.01)
    assert gain_db(freq, out, POLE_HZ) == pytest.approx(GAIN_DB - 10 * math.log10(2), abs=0.01)

    upper = upper_corner(freq, out, 10.0)
    assert upper == pytest.approx(corner_for_drop(10.0, 3.0, False), rel=1e-3)
    assert upper == pytest.approx(POLE_HZ, rel=0.01)


def test_lowpass_has_no_lower_corner(lowpass):
    freq, out = ac_response(lowpass / "lowpass.raw")
    with pytest.raises(MeasureError, match="no -3 dB crossing below"):
        lower_corner(freq, out, 10.0)


def test_highpass_corner(simulate):
    folder = simulate("cr_highpass.cir", "highpass.raw")
    freq, out = ac_response(folder / "highpass.raw")
    assert gain_db(freq, out, 100e3) == pytest.approx(GAIN_DB, abs=0.01)

    lower = lower_corner(freq, out, 100e3)
    assert lower == pytest.approx(corner_for_drop(100e3, 3.0, True), rel=1e-3)
    assert lower == pytest.approx(POLE_HZ, rel=0.01)
    with pytest.raises(MeasureError, match="no -3 dB crossing above"):
        upper_corner(freq, out, 100e3)


def test_gain_outside_sweep_fails(lowpass):
    freq, out = ac_response(lowpass / "lowpass.raw")
    with pytest.raises(MeasureError, match="outside the sweep"):
        gain_db(freq, out, 0.5)


# LOOP GAIN

def two_pole_margins(dc_gain, pole1, pole2):
    # |T|^2 = 1 gives a quadratic in x = f^2
    a = 1 / (pole1 ** 2 * pole2 ** 2)
    b = 1 / pole1 ** 2 + 1 / pole2 ** 2
    c = 1 - dc_gain ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(unity / pole1) + math.atan(unity / pole2))
    return unity, margin


def test_two_pole_phase_margin(simulate):
    folder = simulate("two_pole_loop.cir", "loop.raw")
    freq, loop = ac_response(folder / "loop.raw")
    unity, margin = two_pole_margins(1000.0, 100.0, 100e3)

    measured_unity, measured_margin = loop_margins(freq, loop)
    assert measured_unity == pytest.approx(unity, rel=2e-3)
    assert measured_margin == pytest.approx(margin, abs=0.2)
    assert 45 < margin < 60


def test_inverted_loop_fails(simulate):
    folder = simulate("two_pole_loop.cir", "loop.raw")
    freq, loop = ac_response(folder / "loop.raw")
    with pytest.raises(MeasureError, match="sign"):
        loop_margins(freq, -loop)


def test_loop_without_crossing_fails(simulate):
    folder = simulate("two_pole_loop.cir", "loop.raw")
    freq, loop = ac_response(folder / "loop.raw")
    with pytest.raises(MeasureError, match="below unity"):
        loop_margins(freq, loop / 1e4)
    with pytest.raises(MeasureError, match="stays above unity"):
        loop_margins(freq[:200], loop[:200])


# WORST CASE

@pytest.mark.parametrize("order", [("tt", "slow_cold"), ("slow_cold", "tt")])
def test_worst_in_both_orders(order):
    values = {"tt": 61.5, "slow_cold": 52.25}
    ordered = {name: values[name] for name in order}
    assert worst(ordered, "min") == ("slow_cold", 52.25)
    assert worst(ordered, "max") == ("tt", 61.5)


def test_worst_rejects_bad_input():
    with pytest.raises(MeasureError):
        worst({}, "min")
    with pytest.raises(MeasureError):
        worst({"tt": 1.0, "fast_hot": float("nan")}, "max")
    with pytest.raises(MeasureError):
        worst({"tt": 1.0}, "lowest")


# RAW FILES

def test_binary_and_ascii_agree(lowpass):
    binary = read_raw(lowpass / "lowpass.raw")
    text = read_raw(lowpass / "lowpass_ascii.raw")
    assert [plot.plotname for plot in binary] == ["AC Analysis", "Operating Point"]
    assert [plot.plotname for plot in text] == ["AC Analysis", "Operating Point"]
    assert binary[0].is_complex and not binary[1].is_complex
    for left, right in zip(binary, text):
        assert left.names == right.names
        np.testing.assert_allclose(left.data, right.data, rtol=1e-12)
    assert binary[1].vector("v(drive)")[0] == 0.0


def test_missing_vector_fails(lowpass):
    plots = read_raw(lowpass / "lowpass.raw")
    with pytest.raises(MeasureError, match="no frequency plot"):
        select_plot(plots, "v(nowhere)")
    with pytest.raises(MeasureError, match="has no vector"):
        plots[0].vector("v(nowhere)")


def test_empty_file_fails(tmp_path):
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        read_raw(empty)
    empty.write_bytes(b"\n \n")
    with pytest.raises(RawFileError, match="empty"):
        read_raw(empty)


def test_garbled_case_fails():
    with pytest.raises(RawFileError, match="garbled header"):
        read_raw(CASES / "garbled_header.txt")


def damaged_copies(binary, text):
    header_end = binary.index(b"Binary:\n")
    yield "truncated binary", binary[:-100]
    yield "truncated ascii", text[:len(text) // 2]
    yield "header only", binary[:header_end + 8]
    yield "count mismatch", text.replace(b"No. Variables: 6", b"No. Variables: 7", 1)
    yield "unknown flag", binary.replace(b"Flags: complex", b"Flags: complex fastaccess", 1)
    yield "bad number", text.replace(b"1.000000000000000e+00,", b"1.0000x0000000000e+00,", 1)
    yield "noise in header", binary[:40] + bytes(range(256)) + binary[40:]
    yield "missing plotname", binary.replace(b"Plotname: AC Analysis\n", b"", 1)
    yield "random bytes", bytes((7 * index + 3) % 256 for index in range(4096))

    # spicelib drops a trailing plot whose header stops short of its data
    yield "binary cut in second header", binary[:binary.rindex(b"Title:") + 60]
    yield "ascii cut in second header", text[:text.rindex(b"Title:") + 3]
    yield "ascii extra values", text + b" 1\t0.0\n\t1.0\n\t2.0\n\t3.0\n\t4.0\n\n"


def test_damaged_files_fail(lowpass, tmp_path):
    binary = (lowpass / "lowpass.raw").read_bytes()
    text = (lowpass / "lowpass_ascii.raw").read_bytes()
    assert b"No. Variables: 6" in text
    for label, blob in damaged_copies(binary, text):
        path = tmp_path / "damaged.raw"
        path.write_bytes(blob)
        with pytest.raises(RawFileError):
            read_raw(path)
            pytest.fail(f"{label} was accepted")


# COMMAND LINE

def run_cli(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "measure.py"), *map(str, arguments)],
                          capture_output=True, text=True, timeout=60)


def test_cli_prints_name_and_number(lowpass):
    result = run_cli(lowpass / "lowpass.raw", "gain", "v(out)", "--at", 10)
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "gain_db"
    assert float(value) == pytest.approx(GAIN_DB, abs=0.01)

    result = run_cli(lowpass / "lowpass.raw", "upper", "v(out)", "--ref", 10)
    assert result.returncode == 0, result.stderr
    assert float(result.stdout.split(" = ")[1]) == pytest.approx(POLE_HZ, rel=0.01)


def test_cli_input_vector(lowpass):
    result = run_cli(lowpass / "lowpass.raw", "--prefix", "stage_", "gain", "v(out)",
                     "--input", "v(drive)", "--at", 10)
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "stage_gain_db"
    assert float(value) == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("raw, slow_plot", [("corners.raw", 1), ("corners_reversed.raw", 0)])
def test_cli_worst_over_plots(lowpass, raw, slow_plot):
    result = run_cli(lowpass / raw, "--worst", "min", "upper", "v(out)", "--ref", 10)
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.strip().splitlines())
    assert float(lines["f_upper_hz"]) == pytest.approx(POLE_HZ / 2, rel=0.01)
    assert int(lines["f_upper_hz_plot"]) == slow_plot

    result = run_cli(lowpass / raw, "--worst", "max", "upper", "v(out)", "--ref", 10)
    lines = dict(line.split(" = ") for line in result.stdout.strip().splitlines())
    assert float(lines["f_upper_hz"]) == pytest.approx(POLE_HZ, rel=0.01)
    assert int(lines["f_upper_hz_plot"]) == 1 - slow_plot


def test_cli_needs_a_plot_choice(lowpass):
    result = run_cli(lowpass / "corners.raw", "gain", "v(out)", "--at", 10)
    assert result.returncode != 0
    assert "choose one with --plot" in result.stderr
    result = run_cli(lowpass / "corners.raw", "--plot", 1, "upper", "v(out)", "--ref", 10)
    assert float(result.stdout.split(" = ")[1]) == pytest.approx(POLE_HZ / 2, rel=0.01)


def test_cli_fails_loudly():
    result = run_cli(CASES / "garbled_header.txt", "gain", "v(out)", "--at", 10)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "garbled header" in result.stderr
