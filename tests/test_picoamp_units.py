import shutil

import pytest

import picoamp_units
from measure import MeasureError, RawFileError, read_raw


def saved(corner="tt"):
    line = next(line for line in picoamp_units.deck(corner).splitlines()
                if line.startswith("save "))
    return line.split()[1:]


def raw_name(name):
    # ngspice writes a saved device quantity as i(@...)
    return f"i({name})" if name.startswith("@") else name


def write_raw(path, values, plotname="Operating Point"):
    lines = ["Title: picoamp current units at tt", "Date: Thu Jan  1 00:00:00  1970",
             f"Plotname: {plotname}", "Flags: real", f"No. Variables: {len(values)}",
             "No. Points: 1", "Variables:"]
    for index, name in enumerate(values):
        kind = "voltage" if name.startswith("v(") else "current"
        lines.append(f"\t{index}\t{raw_name(name)}\t{kind}")
    lines.append("Values:")
    for index, number in enumerate(values.values()):
        lines.append(f" 0\t{number:.15e}" if index == 0 else f"\t{number:.15e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def known_values():
    """Currents with a known answer, signed as ngspice gives them."""
    values = dict.fromkeys(saved(), 0.0)
    values.update({
        "v(ref)": 0.33,
        "@n.xref.nsg13_hv_nmos[ids]": 50e-12,
        "i(vunit)": -5e-12,
        "i(vseries5)": -1.01e-12,
        "i(vseries2)": -2.5e-12,
        "i(vfingers4)": -20e-12,
        "i(vhv_w1_l4)": -0.9e-12,
        "i(vlv_w1_l1)": -8e-9,
        "i(vjn)": -3e-15,
        "@n.xjn.nsg13_hv_nmos[ijd]": -1.5e-15,
        "i(vjp)": 4e-15,
        "@n.xjp.nsg13_hv_pmos[ijd]": -2e-15,
        "v(w05_l20)": 0.28,
        "@n.xw05_l20.nsg13_hv_nmos[ids]": 1e-12,
        "v(w1_l2)": 0.02,
        "@n.xw1_l2.nsg13_hv_nmos[ids]": 1.004e-12,
    })
    return values


def figures_of(path):
    return picoamp_units.figures(read_raw(path)[-1], "tt")


# ARITHMETIC

def test_ideal_currents():
    assert [picoamp_units.ideal(fingers, series) for _, fingers, series
            in picoamp_units.MIRRORS] == pytest.approx([5e-12, 1e-12, 2.5e-12, 20e-12])


def test_known_answer(tmp_path):
    result = figures_of(write_raw(tmp_path / "op.raw", known_values()))
    assert result["unit"] == pytest.approx(5e-12)
    assert result["unit_ratio"] == pytest.approx(1.0)
    assert result["series5_ratio"] == pytest.approx(1.01)
    assert result["series2_ratio"] == pytest.approx(1.0)
    assert result["fingers4_ratio"] == pytest.approx(1.0)
    assert result["off_hv_w1_l4"] == pytest.approx(0.9e-12)
    assert result["off_lv_w1_l1"] == pytest.approx(8e-9)
    assert result["junction_nmos"] == pytest.approx(3e-15)
    assert result["junction_nmos_ijd"] == pytest.approx(1.5e-15)
    assert result["junction_pmos"] == pytest.approx(4e-15)
    assert result["junction_pmos_ijd"] == pytest.approx(2e-15)
    assert result["vgs_w1_l2"] == pytest.approx(0.02)


def test_tables_list_every_corner(tmp_path):
    result = figures_of(write_raw(tmp_path / "op.raw", known_values()))
    mirrors, off, junction, diodes = picoamp_units.tables({"tt": result, "fast_hot": result})
    assert "1.0100" in mirrors
    assert all("fast_hot" in table for table in (off, mirrors, junction, diodes))
    assert len(off.splitlines()) == 4 + len(picoamp_units.OFF)


# BAD OUTPUT

def test_missing_vector_fails(tmp_path):
    values = known_values()
    del values["i(vseries5)"]
    with pytest.raises(MeasureError, match="vseries5"):
        figures_of(write_raw(tmp_path / "op.raw", values))


def test_sweep_instead_of_operating_point_fails(tmp_path):
    with pytest.raises(MeasureError, match="operating point"):
        figures_of(write_raw(tmp_path / "op.raw", known_values(), "DC transfer characteristic"))


@pytest.mark.parametrize("name", ["@n.xref.nsg13_hv_nmos[ids]", "@n.xw1_l2.nsg13_hv_nmos[ids]"])
def test_source_not_carried_fails(tmp_path, name):
    values = known_values()
    values[name] *= 0.95
    with pytest.raises(MeasureError, match="carries"):
        figures_of(write_raw(tmp_path / "op.raw", values))


def test_garbled_raw_fails(tmp_path):
    path = write_raw(tmp_path / "op.raw", known_values())
    path.write_text(path.read_text().replace("No. Points: 1", "Points 1"))
    with pytest.raises(RawFileError):
        figures_of(path)


def test_truncated_raw_fails(tmp_path):
    path = write_raw(tmp_path / "op.raw", known_values())
    path.write_text("\n".join(path.read_text().splitlines()[:-3]) + "\n")
    with pytest.raises(RawFileError):
        figures_of(path)


def test_ngspice_without_raw_fails(tmp_path, monkeypatch):
    # A simulator that exits cleanly and writes nothing
    kit = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice"
    kit.mkdir(parents=True)
    (kit / ".spiceinit").write_text("")
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    fake = bin_folder / "ngspice"
    fake.write_text("#!/bin/sh\nexit 0\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("PATH", f"{bin_folder}:/usr/bin:/bin")
    with pytest.raises(RuntimeError, match="ngspice failed"):
        picoamp_units.measure("tt")


# KIT MODELS

def require_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")


def test_deck_that_does_not_parse_fails(monkeypatch):
    require_ngspice()
    good = picoamp_units.deck
    monkeypatch.setattr(picoamp_units, "deck",
                        lambda corner: good(corner).replace("ng=10", "ng={undefined}"))
    with pytest.raises(RuntimeError, match="ngspice failed"):
        picoamp_units.measure("tt")


def test_units_at_tt():
    require_ngspice()
    result = picoamp_units.measure("tt")
    for name, _, _ in picoamp_units.MIRRORS:
        assert result[f"{name}_ratio"] == pytest.approx(1, abs=0.03)
    assert 0 < result["off_hv_w1_l4"] < result["off_lv_w1_l013"]
    assert 0 < result["vgs_w1_l2"] < result["vgs_w05_l20"]
