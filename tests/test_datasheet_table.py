import json
import subprocess
import sys

import pytest

import datasheet_table
from conftest import ROOT

SCRIPT = ROOT / "tools" / "datasheet_table.py"

CONFIG = """
[[cell]]
name = "ota"
layout = "build/gds/{cell}.gds"

[[spec]]
name = "gain60"
figure = "gain.gain60_err_db"
min = -0.5
max = 0.5
unit = "dB"
about = "gain error at 60 dB"

[[spec]]
name = "bw60"
figure = "gain.bw60_hz"
min = 2000
unit = "Hz"
about = "upper corner at 60 dB"

[[spec]]
name = "cmrr"
figure = "cmrr.cmrr_db"
min = 55
unit = "dB"
samples = 3
about = "CMRR under mismatch"

[[spec]]
name = "a0_stretch"
figure = "openloop.a0_db"
min = 110
unit = "dB"
stretch = true
about = "open-loop gain, stretch"

[[spec]]
name = "model"
figure = "model.gain60_delta_db"
max = 0.2
unit = "dB"
about = "model against transistors"
"""

# Rising in gain60, falling in bw60, and tt in the middle of each, so a pick by
# position would show.
VALUES = """row,where,value,unit,netlist
gain60,slow_cold,-0.30,dB,schematic
gain60,tt,-0.10,dB,schematic
gain60,fast_hot,0.20,dB,schematic
bw60,fast_hot,3500,Hz,schematic
bw60,tt,3000,Hz,schematic
bw60,slow_hot,2500,Hz,schematic
cmrr,tt sample 1,70,dB,schematic
cmrr,tt sample 2,52,dB,schematic
cmrr,tt sample 3,64,dB,schematic
cmrr,fast_hot sample 1,90,dB,schematic
a0_stretch,tt,96.59513,dB,schematic
a0_stretch,tt,96.5951,dB,schematic
"""

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain error at 60 dB | at least -0.5, at most 0.5 | -0.3 | dB | slow_cold | -0.3 | 0.2 | met on the schematic |
| upper corner at 60 dB | at least 2000 | 2500 | Hz | slow_hot | 2500 | 3500 | met on the schematic |
| CMRR under mismatch | at least 55 | 52 | dB | tt sample 2 | 52 | 90 | missed on the schematic |
| open-loop gain, stretch | at least 110 | 96.595 | dB | tt | 96.595 | 96.595 | missed on the schematic (stretch) |
| model against transistors | at most 0.2 |  | dB |  |  |  | not measured |
"""

REPORT = {
    "name": "pitgain",
    "verdict": "OPEN",
    "figures": {"spec.gain60": -0.3, "spec.bw60": 2500, "spec.cmrr": 52, "spec.a0_stretch": 96.5951},
    "checks": {"spec": {
        "items": [
            {"name": "gain60", "status": "pass", "text": "-0.3 dB"},
            {"name": "bw60", "status": "pass", "text": "2500 Hz"},
            {"name": "cmrr", "status": "fail", "text": "52 dB"},
            {"name": "model", "status": "fail", "text": "there is no [[bench]] named model yet"},
        ],
        "notes": ["stretch row a0_stretch, missed on the schematic: 96.5951 dB (at least 110) at tt"],
    }},
}

PENDING = """pitgain:spec:model  the model is not built yet
pitgain:spec:cmrr   the servo answers a common mode through mismatched injectors
datasheet           not a row
"""

DATASHEET = """Datasheet
=========

.. datasheet-table begin

old table

.. datasheet-table end

Text after the table.
"""


@pytest.fixture
def project(tmp_path):
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    (run / "cells" / "ota").mkdir(parents=True)
    (run / "cells" / "ota" / "flat.spice").write_text("* extracted\n")
    (run / "spec" / "values.csv").write_text(VALUES)
    (run / "spec" / "table.md").write_text(TABLE)
    (run / "report.json").write_text(json.dumps(REPORT))
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pitgain.toml").write_text(CONFIG)
    (tmp_path / "signoff" / "pending").write_text(PENDING)
    (tmp_path / "datasheet.rst").write_text(DATASHEET)
    return tmp_path


def generate(project, *extra):
    command = [sys.executable, str(SCRIPT), str(project / "run"), "--commit", "5b3cd77",
               "--config", str(project / "signoff" / "pitgain.toml"),
               "--pending", str(project / "signoff" / "pending"),
               "--datasheet", str(project / "datasheet.rst"), *extra]
    return subprocess.run(command, capture_output=True, text=True)


def table_rows(text):
    """Cells of each list-table row, keyed by the row name."""
    rows = {}
    current = None
    for line in text.splitlines():
        if line.startswith("   * - ``"):
            current = line.split("``")[1]
            rows[current] = []
        elif line.startswith("     - ") and current:
            rows[current].append(line[7:])
        elif line.startswith("     -") and current:
            rows[current].append("")
        elif not line.strip():
            current = None
    return rows


# KNOWN ANSWER

def test_rows_known_answer(project):
    result = generate(project)
    assert result.returncode == 0, result.stderr
    text = (project / "datasheet.rst").read_text()
    assert "old table" not in text
    assert text.index(".. datasheet-table begin") < text.index("5b3cd77") < text.index(".. datasheet-table end")
    assert "tools/datasheet_table.py" in text
    assert text.rstrip().endswith("Text after the table.")
    rows = table_rows(text)

    # about, limit, min, typ, max, unit, status, from
    assert rows["gain60"][2:5] == ["-0.30", "-0.10", "0.20"]
    assert rows["bw60"][2:5] == ["2500", "3000", "3500"]
    assert rows["gain60"][6] == "met"
    assert rows["gain60"][7] == "OTA extracted, rest schematic"
    assert rows["cmrr"][2:5] == ["52", "64 (median of 3 samples)", "90"]
    assert rows["cmrr"][6].startswith("open, missed")
    assert rows["a0_stretch"][2:5] == ["96.59513", "96.59513", "96.59513"]
    assert rows["a0_stretch"][6] == "stretch, missed"
    assert rows["model"][2:5] == ["not measured"] * 3
    assert rows["model"][6].startswith("open, not measured")
    assert rows["model"][7] == "model"
    assert ".. [#open-model] ``signoff/pending``: the model is not built yet" in text
    assert "mismatched injectors" in text
    assert "not a row" not in text


def test_model_row_is_never_met(project):
    (project / "signoff" / "pending").write_text("")
    result = generate(project, "--print")
    assert result.returncode == 0, result.stderr
    model = table_rows(result.stdout)["model"]
    assert model[6] == "not measured"
    assert "met" not in model[6].split()


# MISSING OR GARBLED INPUT

@pytest.mark.parametrize("name", ["spec/values.csv", "spec/table.md", "report.json"])
def test_missing_input_fails(project, name):
    (project / "run" / name).unlink()
    result = generate(project)
    assert result.returncode != 0
    assert "old table" in (project / "datasheet.rst").read_text()


def test_missing_pending_fails(project):
    (project / "signoff" / "pending").unlink()
    assert generate(project).returncode != 0


@pytest.mark.parametrize("values", [
    VALUES.replace("gain60,tt,-0.10", "gain60,tt,minus"),
    VALUES.replace("bw60,tt,3000,Hz,schematic", "bw60,tt,3000,Hz"),
    VALUES.replace("row,where,value,unit,netlist", "row;where;value;unit;netlist"),
    VALUES.replace("cmrr,tt sample 2", "cmrr,tt sample two"),
    VALUES.replace("a0_stretch,tt,96.5951,", "a0_stretch,tt,99.1,"),
    VALUES + "model,tt,0.05,dB,schematic\nmystery,tt,1,dB,schematic\n",
    "",
])
def test_garbled_values_fail(project, values):
    (project / "run" / "spec" / "values.csv").write_text(values)
    result = generate(project)
    assert result.returncode != 0
    assert "datasheet_table" in result.stderr


def test_garbled_table_fails(project):
    (project / "run" / "spec" / "table.md").write_text(TABLE.replace("at least 2000", "2000 or more"))
    assert generate(project).returncode != 0


def test_report_from_another_run_fails(project):
    report = json.loads(json.dumps(REPORT))
    report["figures"]["spec.bw60"] = 2100
    (project / "run" / "report.json").write_text(json.dumps(report))
    assert generate(project).returncode != 0


def test_pass_without_figures_fails(project):
    report = json.loads(json.dumps(REPORT))
    report["checks"]["spec"]["items"][3]["status"] = "pass"
    (project / "run" / "report.json").write_text(json.dumps(report))
    assert generate(project).returncode != 0


def test_garbled_report_fails(project):
    (project / "run" / "report.json").write_text("{\"checks\": ")
    assert generate(project).returncode != 0


def test_missing_markers_fail(project):
    (project / "datasheet.rst").write_text("Datasheet\n=========\n")
    assert generate(project).returncode != 0


def test_bad_commit_fails(project):
    command = [sys.executable, str(SCRIPT), str(project / "run"), "--commit", "HEAD"]
    assert subprocess.run(command, capture_output=True, text=True).returncode != 0


def test_unextracted_cell_fails(project):
    (project / "run" / "cells" / "ota" / "flat.spice").unlink()
    assert generate(project).returncode != 0


def test_escape_keeps_units_and_names():
    assert datasheet_table.escape("%") == "\\%"
    assert datasheet_table.escape("nV/rtHz") == "nV/rtHz"
    assert datasheet_table.escape("as startup_mm, then") == "as startup_mm, then"
    assert datasheet_table.escape("from sump_ alone") == "from sump\\_ alone"


# AREAS

SUBCKT = """.subckt block a b vdd vss
* a comment
XM1 a b vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; 1 um^2
XM2 b a vdd vdd sg13_hv_pmos w=4u l=2u ng=2
XC1 a b cap_cmim w=10u l=5u
XR1 a b vss rppd w=0.5u l=60u
.ends
.subckt other a b
XM9 a b a a sg13_lv_nmos w=100u l=100u
.ends
"""


def test_device_area_known_answer(tmp_path):
    path = tmp_path / "block.spice"
    path.write_text(SUBCKT)
    areas = datasheet_table.device_area(path, "block")
    assert areas["mos"] == pytest.approx(1 + 8)
    assert areas["cap_cmim"] == pytest.approx(50)
    assert areas["rppd"] == pytest.approx(30)


def test_device_area_unknown_model_fails(tmp_path):
    path = tmp_path / "block.spice"
    path.write_text(SUBCKT.replace("cap_cmim w=10u", "cap_mystery w=10u"))
    with pytest.raises(datasheet_table.InputError):
        datasheet_table.device_area(path, "block")


def test_device_area_missing_subckt_fails(tmp_path):
    path = tmp_path / "block.spice"
    path.write_text(SUBCKT)
    with pytest.raises(datasheet_table.InputError):
        datasheet_table.device_area(path, "absent")


def test_drawn_box_known_answer(tmp_path):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("block")
    top.shapes(layout.layer(8, 0)).insert(db.Box(1000, 2000, 11000, 7000))
    path = tmp_path / "block.gds"
    layout.write(str(path))
    assert datasheet_table.drawn_box(path) == pytest.approx((10.0, 5.0))


def test_drawn_box_missing_gds_fails(tmp_path):
    with pytest.raises(datasheet_table.InputError):
        datasheet_table.drawn_box(tmp_path / "absent.gds")
