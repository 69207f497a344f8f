import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT))

from scripts import datasheet, plot_spectrum  # noqa: E402
from scripts.datasheet import DatasheetError  # noqa: E402


def rows_by_name():
    corners, rows = datasheet.read_limits()
    return corners, {row.name: row for row in rows}


def judge(tmp_path, values, pending=None):
    (tmp_path / "spec" / "adc" / "fast").mkdir(parents=True)
    _, rows = rows_by_name()
    table = datasheet.read_table(CASES / "datasheet_table.md")
    results = datasheet.judge_rows(tmp_path, list(rows.values()), values, table, None,
                                   pending or {})
    return {result.row.name: result for result in results}


# VALUES TABLE

def test_known_values():
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    assert len(values) == 8
    assert [(v.row, v.corner, v.value) for v in values[:2]] == [
        ("conversion", "typical", 0.6071), ("conversion", "slow", 0.4048)]
    offset = values[2]
    assert (offset.corner, offset.qualifier, offset.netlist) == (
        "typical", "sigma of 40 samples", "configured")
    assert offset.value == pytest.approx(4.437334752589117)
    assert (values[5].corner, values[5].qualifier) == ("typical", "sample 2")


@pytest.mark.parametrize("name, line", [("datasheet_values_garbled.csv", 3),
                                        ("datasheet_values_short.csv", 3)])
def test_garbled_values_fail(name, line):
    with pytest.raises(DatasheetError, match=f"{name}:{line}:"):
        datasheet.read_values(CASES / name)


def test_missing_values_fail(tmp_path):
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.read_values(tmp_path / "values.csv")


def test_wrong_header_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,unit,value,netlist\nconversion,typical,LSB,0.6,schematic\n")
    with pytest.raises(DatasheetError, match=":1: header"):
        datasheet.read_values(path)


# SPECIFICATION TABLE AND PENDING ROWS

def test_known_table():
    rows = datasheet.read_table(CASES / "datasheet_table.md")
    assert [row["Status"] for row in rows] == ["missed", "missed"]
    assert rows[1]["Limit"] == "at least 55"


def test_garbled_table_fails():
    with pytest.raises(DatasheetError, match="datasheet_table_garbled.md:3:"):
        datasheet.read_table(CASES / "datasheet_table_garbled.md")


def test_pending_rows_of_this_configuration():
    pending = datasheet.read_pending(CASES / "datasheet_pending")
    assert datasheet.pending_reason(pending, "comparator_energy").startswith("missed")
    assert datasheet.pending_reason(pending, "flow_hold") == "not built yet"
    assert datasheet.pending_reason(pending, "comparator_noise") is None


# BENCH LOGS

def test_known_adc_log():
    figures = datasheet.log_figures(CASES / "datasheet_adc.log")
    assert figures["input_range_pct"] == 97.812
    assert figures["model_agree_lsb"] == 0.6
    assert "unit" not in figures
    levels = datasheet.level_lines(CASES / "datasheet_adc.log")
    assert [(level.level_mv, level.code, level.model_code) for level in levels] == [
        (-1425.0, 19, 19), (203.57, 581, 582), (1425.0, 1003, 1003)]
    assert levels[2].model_unrounded == 1002.9


def test_garbled_level_line_fails():
    with pytest.raises(DatasheetError, match="garbled level line"):
        datasheet.level_lines(CASES / "datasheet_adc_garbled.log")


def test_missing_log_fails(tmp_path):
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.log_figures(tmp_path / "command.log")


# ROWS

def test_rows_of_a_partial_run(tmp_path):
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    pending = datasheet.read_pending(CASES / "datasheet_pending")
    results = judge(tmp_path, values, pending)

    conversion = results["conversion"]
    assert [conversion.cells[c].text for c in ["typical", "slow", "fast", "fast_low"]] == [
        "0.6071", "0.4048", datasheet.NO_FIGURE, datasheet.NOT_RUN]
    assert conversion.status == "unmet"

    energy = results["comparator_energy"]
    assert energy.cells["typical"].margin == pytest.approx(300 - 463.243)
    assert energy.cells["typical"].text == "463.2 (missed)"
    assert energy.status == "unmet, pending"

    assert results["comparator_offset"].cells["typical"].text == "4.437 (sigma of 40)"
    assert results["testmode_offset"].cells["typical"].text == "0.8221 (worst of 2 samples)"

    # the typical value of sndr_slow lies outside the row's corners
    sndr = results["sndr_slow"]
    assert list(sndr.cells) == ["slow"]
    assert sndr.cells["slow"].margin == pytest.approx(-0.5)
    assert sndr.cells["slow"].source == "model"
    assert results["sndr_typical"].status == "not run (stretch)"


def test_worst_sample_in_both_orders(tmp_path):
    values = [datasheet.Value("testmode_offset", f"typical sample {n}", value, "mV", "schematic")
              for n, value in [(1, 0.2), (2, 0.9)]]
    for order in (values, values[::-1]):
        cell = judge(tmp_path / str(id(order)), order)["testmode_offset"].cells["typical"]
        assert cell.margin == pytest.approx(0.1)

    _, rows = rows_by_name()
    assert rows["sndr_slow"].worse(56.0, 60.0) == 56.0
    assert rows["sndr_slow"].worse(60.0, 56.0) == 56.0
    assert rows["power"].worse(3.0, 8.0) == 8.0
    assert rows["power"].worse(8.0, 3.0) == 8.0


# MODEL CODES

def test_known_codes():
    codes, draw, corner, cycles = plot_spectrum.read_codes(CASES / "datasheet_codes.txt")
    assert (draw, corner, cycles) == (14, "slow", 3)
    assert codes.tolist() == [512, 1000, 900, 124, 24, 512, 1000, 900, 124, 24, 512, 1000, 900,
                              124, 24, 512]
    assert isinstance(codes, np.ndarray)


def test_garbled_codes_fail(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("# model codes of draw 2 at slow, 3 cycles\n512\n51 2\n")
    with pytest.raises(DatasheetError, match="codes.txt:3:"):
        plot_spectrum.read_codes(path)
    path.write_text("512\n600\n")
    with pytest.raises(DatasheetError, match="codes.txt:1:"):
        plot_spectrum.read_codes(path)
    with pytest.raises(DatasheetError, match="missing"):
        plot_spectrum.read_codes(tmp_path / "none.txt")


# RUN FOLDER

def test_run_folder_is_named_inside_its_clone(tmp_path):
    clone = tmp_path / "clone"
    run = clone / "build" / "signoff" / "donut_sar"
    run.mkdir(parents=True)
    subprocess.run(["git", "init", "-q", str(clone)], check=True)
    assert datasheet.project_folder(run) == "build/signoff/donut_sar"


def test_run_folder_outside_any_clone_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.project_folder(tmp_path)


# CAPACITOR ARRAY

def array_run(tmp_path, netlist=True, unit_line="# model parameter: unit capacitor 10.0000 fF (typical)"):
    log = tmp_path / "spec" / "adc" / "typical" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text(unit_line + "\n")
    if netlist:
        (tmp_path / "netlists").mkdir()
        (tmp_path / "netlists" / "cdac.spice").write_text((CASES / "cdac_small.spice").read_text())
    run = datasheet.Run.__new__(datasheet.Run)
    run.folder = tmp_path
    run.blocks = {}
    return run


def test_array_section_reads_units_and_coupling(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "project_folder", lambda folder: "build/run")
    text = "\n".join(datasheet.array_section(array_run(tmp_path), ["typical"], "typical"))
    assert datasheet.unit_capacitor(array_run(tmp_path / "again"), "typical") == pytest.approx(1e-14)
    assert "| e0 | 1 | 1.00 | 1.1000 |" in text
    assert "| e1 | 2 | 0.50 | 2.0500 |" in text


def test_array_section_without_netlist_or_unit(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "project_folder", lambda folder: "build/run")
    for run in (array_run(tmp_path / "a", netlist=False),
                array_run(tmp_path / "b", unit_line="# model parameter: unit capacitor garbled")):
        text = "\n".join(datasheet.array_section(run, ["typical"], "typical"))
        assert "| e0 |" not in text
        assert datasheet.NOT_RUN in text
