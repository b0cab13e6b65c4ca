import os
import random
import re
import struct
import subprocess
import sys

import pytest

from conftest import ROOT

SCRIPT = ROOT / "layout" / "check_rules.py"

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)


# GDSII WRITER

def record(kind, data=b""):
    return struct.pack(">HH", len(data) + 4, kind) + data


def real8(value):
    exponent = 64
    while value >= 1:
        value /= 16
        exponent += 1
    while value < 1 / 16:
        value *= 16
        exponent -= 1
    return bytes([exponent]) + round(value * 2 ** 56).to_bytes(7, "big")


def write_gds(path, boxes, cell="top"):
    """boxes: (layer, datatype, x1, y1, x2, y2) in um, written with 1 nm units; cell None writes no cell."""
    date = struct.pack(">12h", *[2026, 1, 1, 0, 0, 0] * 2)
    stream = record(0x0002, struct.pack(">h", 600)) + record(0x0102, date)
    stream += record(0x0206, b"cases\0") + record(0x0305, real8(1e-3) + real8(1e-9))
    if cell is not None:
        name = cell.encode()
        stream += record(0x0502, date) + record(0x0606, name + b"\0" * (len(name) % 2))
        for layer, datatype, x1, y1, x2, y2 in boxes:
            x1, y1, x2, y2 = (round(value * 1000) for value in (x1, y1, x2, y2))
            points = [x1, y1, x2, y1, x2, y2, x1, y2, x1, y1]
            stream += record(0x0800) + record(0x0D02, struct.pack(">h", layer))
            stream += record(0x0E02, struct.pack(">h", datatype))
            stream += record(0x1003, struct.pack(f">{len(points)}i", *points)) + record(0x1100)
        stream += record(0x0700)
    path.write_bytes(stream + record(0x0400))
    return path


# RUNNING THE SCRIPT

def interpreter():
    for candidate in (os.environ.get("PYTHON_EXE"), sys.executable):
        if candidate and subprocess.run([candidate, "-c", "import klayout.db"],
                                        capture_output=True).returncode == 0:
            return candidate
    pytest.fail("neither $PYTHON_EXE nor this python can import klayout.db")


def check(*arguments):
    result = subprocess.run([interpreter(), str(SCRIPT), *map(str, arguments)],
                            capture_output=True, text=True, timeout=300)
    return result.returncode, result.stdout, result.stderr


def rule_line(output, rule):
    lines = [line for line in output.splitlines() if re.search(rf"\s{re.escape(rule)}\s", line)]
    assert len(lines) == 1, output
    violations = int(re.search(r"(\d+) violations?", lines[0]).group(1))
    figure = re.search(r"(?:largest N\+ to tie|smallest space) ([\d.]+) um", lines[0])
    return violations, float(figure.group(1)) if figure else None


def assert_only(output, failing):
    for line in output.splitlines()[:-1]:
        rule = line.split()[1]
        violations = int(re.search(r"(\d+) violations?", line).group(1))
        assert (violations > 0) == (rule == failing), line


# LU.b

def latchup_case(tmp_path, distance):
    """A 0.5 um N+ square whose far edge lies distance from a 1 um tie."""
    tie = [(*ACTIV, 0, 0, 1, 1), (*PSD, -0.5, -0.5, 1.5, 1.5)]
    nplus = [(*ACTIV, 0.5 + distance, 0.25, 1 + distance, 0.75)]
    return write_gds(tmp_path / f"latchup_{distance}.gds", tie + nplus)


def test_latchup_within_reach(tmp_path):
    status, output, _ = check(latchup_case(tmp_path, 19))
    assert status == 0, output
    assert rule_line(output, "LU.b") == (0, pytest.approx(19.0, abs=0.002))
    assert output.splitlines()[-1].endswith("pass")


def test_latchup_out_of_reach(tmp_path):
    status, output, _ = check(latchup_case(tmp_path, 25))
    assert status == 1, output
    assert rule_line(output, "LU.b") == (1, pytest.approx(25.0, abs=0.002))
    assert_only(output, "LU.b")


def test_latchup_judges_every_part_of_a_strip(tmp_path):
    tie = [(*ACTIV, 0, 0, 1, 1), (*PSD, -0.5, -0.5, 1.5, 1.5)]
    strip = write_gds(tmp_path / "strip.gds", tie + [(*ACTIV, 11, 0.25, 31, 0.75)])
    status, output, _ = check(strip)
    assert status == 1, output
    assert rule_line(output, "LU.b") == (1, pytest.approx(30.0, abs=0.002))


def test_latchup_ignores_nplus_in_nwell(tmp_path):
    tie = [(*ACTIV, 0, 0, 1, 1), (*PSD, -0.5, -0.5, 1.5, 1.5)]
    ntap = [(*ACTIV, 25.5, 0.25, 26, 0.75), (*NWELL, 24, -1, 27, 2)]
    status, output, _ = check(write_gds(tmp_path / "nwell.gds", tie + ntap))
    assert status == 0, output
    assert "no N+ outside NWell" in output


# WIDE-METAL SPACE

def wide_case(tmp_path, layer, width, length, space, neighbour_width, run):
    """A wide line and a narrow neighbour beside it, centred along it."""
    start = (length - run) / 2
    boxes = [(*layer, 0, 0, width, length),
             (*layer, width + space, start, width + space + neighbour_width, start + run)]
    return write_gds(tmp_path / f"wide_{layer[0]}_{space}.gds", boxes)


WIDE_CASES = [
    # rule, layer, width, length, neighbour width, run, passing space, failing space
    ("M1.e", METAL1, 1, 4, 0.2, 2, 0.25, 0.2),
    ("M3.e", METAL3, 1, 4, 0.2, 2, 0.24, 0.23),
    ("M2.f", METAL2, 12, 14, 0.5, 12, 0.6, 0.5),
    ("TM2.bR", TOPMETAL2, 6, 70, 2, 60, 5.0, 4.5),
]


@pytest.mark.parametrize("rule, layer, width, length, neighbour, run, good, bad", WIDE_CASES,
                         ids=[case[0] for case in WIDE_CASES])
def test_wide_space_passes(tmp_path, rule, layer, width, length, neighbour, run, good, bad):
    status, output, _ = check(wide_case(tmp_path, layer, width, length, good, neighbour, run))
    assert status == 0, output
    assert rule_line(output, rule) == (0, pytest.approx(good, abs=1e-6))
    assert output.splitlines()[-1].endswith("pass")


@pytest.mark.parametrize("rule, layer, width, length, neighbour, run, good, bad", WIDE_CASES,
                         ids=[case[0] for case in WIDE_CASES])
def test_wide_space_fails(tmp_path, rule, layer, width, length, neighbour, run, good, bad):
    status, output, _ = check(wide_case(tmp_path, layer, width, length, bad, neighbour, run))
    assert status == 1, output
    assert rule_line(output, rule) == (1, pytest.approx(bad, abs=1e-6))
    assert_only(output, rule)


def test_short_run_is_not_judged(tmp_path):
    status, output, _ = check(wide_case(tmp_path, METAL1, 1, 4, 0.2, 0.2, 1))
    assert status == 0, output
    assert rule_line(output, "M1.e") == (0, None)


# FILES THAT CANNOT BE JUDGED

def test_missing_file_fails(tmp_path):
    status, output, errors = check(tmp_path / "absent.gds")
    assert status != 0
    assert "absent.gds" in errors and output.endswith("FAIL\n")


def test_garbled_file_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(random.Random(7).randbytes(4096))
    status, output, errors = check(garbled)
    assert status != 0
    assert "garbled.gds" in errors and output.endswith("FAIL\n")


def test_truncated_file_fails(tmp_path):
    whole = latchup_case(tmp_path, 19).read_bytes()
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(whole[:len(whole) // 2])
    status, output, errors = check(truncated)
    assert status != 0
    assert "truncated.gds" in errors and output.endswith("FAIL\n")


def test_file_without_top_cell_fails(tmp_path):
    status, output, errors = check(write_gds(tmp_path / "nocell.gds", [], cell=None))
    assert status != 0
    assert "no top cell" in errors


def test_unreadable_layer_map_fails(tmp_path):
    status, output, errors = check(latchup_case(tmp_path, 19), "--drc-dir", tmp_path / "nokit")
    assert status != 0
    assert "layer map" in errors


def test_one_bad_file_fails_the_run(tmp_path):
    status, output, errors = check(latchup_case(tmp_path, 19), tmp_path / "absent.gds")
    assert status != 0
    assert output.splitlines()[-1].endswith("FAIL")
