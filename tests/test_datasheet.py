# Datasheet generator

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

import datasheet  # noqa: E402
from datasheet import DatasheetError  # noqa: E402


def scan_log(folder, corner, gain, pedestal_mv):
    path = folder / "spec" / "scan" / corner
    path.mkdir(parents=True)
    (path / "post.log").write_text(f"sample 0: channel 0\ngain = {gain}\npedestal_mv = {pedestal_mv}\n")


CORNERS = {"tt": {"vdd": 1.8}, "ss_cold": {"vdd": 1.62}, "ff_hot": {"vdd": 1.98}}


# Hold range from gain and pedestal
def test_hold_range_known_answer(tmp_path):
    scan_log(tmp_path, "tt", 1.0, 0.0)
    scan_log(tmp_path, "ss_cold", 0.5, 10.0)
    scan_log(tmp_path, "ff_hot", 0.98, -5.0)
    table = datasheet.hold_range(tmp_path, CORNERS).splitlines()
    assert "| 1.80 V (tt) | 1.0000 | +0.0 | 0.400 V | 1.400 V |" in table
    assert "| 1.62 V (ss_cold) | 0.5000 | +10.0 | 0.930 V | 1.430 V |" in table
    assert "| 1.98 V (ff_hot) | 0.9800 | -5.0 | 0.603 V | 1.583 V |" in table


def test_hold_range_missing_figure_fails(tmp_path):
    scan_log(tmp_path, "tt", 1.0, 0.0)
    scan_log(tmp_path, "ss_cold", 0.5, 10.0)
    path = tmp_path / "spec" / "scan" / "ff_hot"
    path.mkdir(parents=True)
    (path / "post.log").write_text("gain = 0.98\n")
    with pytest.raises(DatasheetError, match="pedestal_mv"):
        datasheet.hold_range(tmp_path, CORNERS)


def test_hold_range_missing_corner_fails(tmp_path):
    scan_log(tmp_path, "tt", 1.0, 0.0)
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.hold_range(tmp_path, CORNERS)


# values.csv
def write_values(folder, text):
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    (folder / "spec" / "values.csv").write_text(text)


def test_values_read(tmp_path):
    write_values(tmp_path, "row,where,value,unit,netlist\nsfdr,tt,80.5,dB,schematic\nsfdr,ff_hot,75.0,dB,schematic\n")
    values = datasheet.load_values(tmp_path)
    assert values["sfdr"] == [("tt", 80.5, "dB"), ("ff_hot", 75.0, "dB")]


def test_values_garbled_fails(tmp_path):
    write_values(tmp_path, "row,where,value,unit,netlist\nsfdr,tt,eighty,dB,schematic\n")
    with pytest.raises(DatasheetError, match="sfdr"):
        datasheet.load_values(tmp_path)


def test_values_without_column_fails(tmp_path):
    write_values(tmp_path, "row,where,unit\nsfdr,tt,dB\n")
    with pytest.raises(DatasheetError, match="value"):
        datasheet.load_values(tmp_path)


# View of a bench from the netlist that the run simulated
def test_view_from_netlist(tmp_path):
    for bench, header in (("sfdr", "* amux_sw, extracted by the project\n"), ("clkgen", "* amux_clkgen\n")):
        path = tmp_path / "spec" / bench / "tt"
        path.mkdir(parents=True)
        (path / "cells.spice").write_text(header)
    assert datasheet.bench_view(tmp_path, "sfdr") == "extracted (amux_sw)"
    assert datasheet.bench_view(tmp_path, "clkgen") == "schematic"
    assert datasheet.bench_view(tmp_path, "model").startswith("model")
    with pytest.raises(DatasheetError, match="xtalk"):
        datasheet.bench_view(tmp_path, "xtalk")


# Row status and corner columns
def test_status_of_stretch_and_pending():
    stretch = {"min": 72, "stretch": True}
    assert datasheet.row_status("s", stretch, None, {}, [("tt", 80.0, "dB")]) == "met (stretch)"
    assert datasheet.row_status("s", stretch, None, {}, [("tt", 70.0, "dB")]) == "missed (stretch)"
    row = {"max": 50}
    pending = {"amend_mux:spec:gate_stress": "reason"}
    assert datasheet.row_status("gate_stress", row, {"status": "fail"}, pending, []) == "open, listed"
    assert datasheet.row_status("sfdr", row, {"status": "fail"}, pending, []) == "missed"
    with pytest.raises(DatasheetError):
        datasheet.row_status("sfdr", row, None, pending, [])


def test_readme_table_spreads_corners():
    rows = {name: {"max": 5, "unit": "mV"} for name, _, _ in datasheet.ROWS}
    found = [("ss_cold", 2.0, "mV"), ("tt", 1.0, "mV"), ("ff_hot", 3.0, "mV")]
    table = datasheet.readme_table(rows, {"function": (found, "schematic", "met")}, list(CORNERS))
    assert "| function | at most 5 mV | 1.000 | 2.000 | 3.000 | schematic | met |" in table.splitlines()


def test_readme_without_markers_fails(tmp_path, monkeypatch):
    (tmp_path / "README.md").write_text("# title\n")
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    with pytest.raises(DatasheetError, match="markers"):
        datasheet.write_readme_table("| a |")


# Corners from the configuration
def test_corners_from_the_configuration():
    rows, corners = datasheet.load_config(datasheet.ROOT / "signoff" / "amend_mux.toml")
    assert list(corners) == ["tt", "ss_cold", "ff_hot"]
    assert corners["ss_cold"]["vdd"] == 1.62
    assert rows["sfdr"]["project"] is False
    assert rows["boost_ratio_low"]["project"] is True
    assert datasheet.corner_text(corners["ss_cold"]) == "ss, 1.62 V, -40 C, R and C high"


def test_configuration_without_typical_fails(tmp_path):
    (tmp_path / "corners.toml").write_text('[[corner]]\nname = "slow"\nprocess = "ss"\nvdd = 1.6\ntemp = 25\n')
    with pytest.raises(DatasheetError, match="no tt corner"):
        datasheet.load_config(tmp_path / "corners.toml")
