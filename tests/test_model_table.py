import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import model_table  # noqa: E402


def test_table_by_corner(cases):
    lines = model_table.table(cases / "model_run", ["tt", "ss_cold"])
    assert lines[0] == "| figure | tt | ss_cold |"
    assert lines[3] == "| detect_ns | 0.71 | 0.93 |"
    assert lines[4] == "| dead_time_error_pct | 2.5 | 3.5 |"
    assert model_table.table(cases / "model_run", ["ss_cold", "tt"])[3] == "| detect_ns | 0.93 | 0.71 |"


def test_garbled_or_missing_output_fails(cases, tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "command.log").write_text("trip_v = 0.45\nmodel bench stopped: no crossing\n")
    with pytest.raises(model_table.TableError):
        model_table.figures(tmp_path / "tt" / "command.log")
    (tmp_path / "tt" / "command.log").write_text("trip_v = high\n")
    with pytest.raises(model_table.TableError):
        model_table.figures(tmp_path / "tt" / "command.log")
    (tmp_path / "tt" / "command.log").write_text("")
    with pytest.raises(model_table.TableError):
        model_table.figures(tmp_path / "tt" / "command.log")
    with pytest.raises(model_table.TableError):
        model_table.table(cases / "model_run", ["tt", "ff_hot"])


def test_corners_must_print_the_same_figures(cases, tmp_path):
    for corner, text in (("tt", "trip_v = 0.45\n"), ("ss_cold", "detect_ns = 0.9\n")):
        (tmp_path / corner).mkdir()
        (tmp_path / corner / "command.log").write_text(text)
    with pytest.raises(model_table.TableError):
        model_table.table(tmp_path, ["tt", "ss_cold"])
