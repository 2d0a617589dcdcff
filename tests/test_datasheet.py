import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import datasheet  # noqa: E402


def test_worst_picks_the_side_of_the_limit():
    assert datasheet.worst({"name": "a", "max": 20}, [8.0, 14.0]) == 14.0
    assert datasheet.worst({"name": "a", "max": 20}, [14.0, 8.0]) == 14.0
    assert datasheet.worst({"name": "a", "min": 0.2}, [0.6, 0.8]) == 0.6
    assert datasheet.worst({"name": "a", "min": 0.2}, [0.8, 0.6]) == 0.6
    assert datasheet.worst({"name": "a", "min": 28.5, "max": 31.5}, [30.1, 31.2]) == 31.2
    assert datasheet.worst({"name": "a", "min": 28.5, "max": 31.5}, [28.7, 30.1]) == 28.7


def test_values_by_corner(cases):
    table = datasheet.values(cases / "datasheet_run" / "spec" / "values.csv")
    assert table["dead_time"] == {"tt": [8.5], "ss_cold": [14.0], "ff_hot": [6.0]}
    assert sorted(table["sense_margin"]["tt"]) == [0.7, 0.9]
    assert table["holdoff_30_setting"] == {"tt": [30.1]}


def test_sources_name_the_extracted_cells(cases):
    run = cases / "datasheet_run"
    assert datasheet.source(run, {"figure": "channel.dead_time_ns"}) == "extracted rdrv, sense"
    assert datasheet.source(run, {"figure": "holdoff_30.mean_ns"}) == "schematic"
    assert datasheet.source(run, {"figure": "model.dead_time_error_pct"}) == "model against transistors"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.source(run, {"figure": "gate.gate_to_armed_ns"})


def test_tables_written_between_markers(cases, tmp_path):
    sheet = tmp_path / "datasheet.md"
    shutil.copy(cases / "datasheet.md", sheet)
    status = datasheet.main(["datasheet.py", str(sheet), str(cases / "datasheet_run"),
                             str(cases / "datasheet_limits.toml"), str(cases / "datasheet_project.toml")])
    assert status == 0
    text = sheet.read_text()
    assert "stale table" not in text and "Text between." in text
    assert ("| dead_time | onset to armed | at most 20 | 8.5 | 14 | 6 | ns | extracted rdrv, sense |" in text)
    assert "| holdoff_30_setting |  | 28.5 to 31.5 | 30.1 |  |  | ns | schematic |" in text
    assert "| sense_margin |  | at least 0.2 | 0.7 | 0.6 |  | V | extracted sense |" in text
    assert text.index("sense_margin") > text.index("<!-- begin project rows -->")


def test_garbled_or_missing_input_fails(cases, tmp_path):
    run = tmp_path / "run"
    shutil.copytree(cases / "datasheet_run", run)
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text() + "dead_time,tt,nan?,ns,schematic\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.values(values)
    values.write_text("row,where,value\ndead_time,tt,1\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.values(values)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.values(tmp_path / "none.csv")
    sheet = tmp_path / "datasheet.md"
    sheet.write_text("<!-- begin specification rows -->\n")
    assert datasheet.main(["datasheet.py", str(sheet), str(cases / "datasheet_run"),
                           str(cases / "datasheet_limits.toml"), str(cases / "datasheet_project.toml")]) == 1
    assert sheet.read_text() == "<!-- begin specification rows -->\n"


def test_row_without_value_fails(cases, tmp_path):
    project = tmp_path / "project.toml"
    project.write_text('[[spec]]\nname = "count_width"\nfigure = "gate.narrowest_count_ns"\nmin = 1\n')
    with pytest.raises(datasheet.DatasheetError):
        datasheet.table(cases / "datasheet_run", datasheet.rows(project),
                        datasheet.values(cases / "datasheet_run" / "spec" / "values.csv"))
