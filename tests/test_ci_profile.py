import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import ci_profile  # noqa: E402


def run_folder(root, configuration, bench, run, start, stop, fault=None):
    folder = root / configuration / ("faults/" + fault + "/run/spec" if fault else "spec") / bench / run
    folder.mkdir(parents=True)
    for name, when in (("run.sp", start), ("cells.spice", start + 0.1), ("run.log", stop)):
        (folder / name).write_text("")
        os.utime(folder / name, (when, when))
    return folder


def test_span_of_each_run_summed_by_bench(tmp_path):
    run_folder(tmp_path, "bhiqa", "channel", "tt", 1000, 1065)
    run_folder(tmp_path, "bhiqa", "channel", "ss_cold", 1000, 1130)
    run_folder(tmp_path, "bhiqa", "sense", "tt_vq_1.5", 2000, 2010)
    run_folder(tmp_path, "crossings", "sense", "ss_hot_low_vq_1.5", 3000, 3040)
    run_folder(tmp_path, "bhiqa", "sense", "tt_vq_1.5", 4000, 4100, fault="pass_gate_from_vdd")
    found = ci_profile.runs(tmp_path)
    assert sorted(found[("bhiqa", "channel")]) == pytest.approx([65, 130])
    assert found[("crossings", "sense")] == pytest.approx([40])
    assert found[("bhiqa fault pass_gate_from_vdd", "sense")] == pytest.approx([100])
    lines = ci_profile.table(found)
    assert "| bhiqa | channel | 2 | 195 | 130 |" in lines
    assert lines.index("| bhiqa | channel | 2 | 195 | 130 |") < lines.index("| bhiqa | sense | 1 | 10 | 10 |")
    assert "| bhiqa | all | 3 | 205 | |" in lines
    assert lines[-1] == "| all | all | 5 | 345 | |"


def test_benches_ordered_by_time_either_way(tmp_path):
    run_folder(tmp_path, "bhiqa", "gate", "tt", 0, 5)
    run_folder(tmp_path, "bhiqa", "power", "tt", 0, 50)
    lines = ci_profile.table(ci_profile.runs(tmp_path))
    assert lines[2].startswith("| bhiqa | power |") and lines[3].startswith("| bhiqa | gate |")


def test_missing_or_empty_runs_fail(tmp_path):
    with pytest.raises(ci_profile.ProfileError):
        ci_profile.runs(tmp_path)
    folder = tmp_path / "bhiqa" / "spec" / "channel" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("")
    with pytest.raises(ci_profile.ProfileError):
        ci_profile.runs(tmp_path)
    assert ci_profile.main(["ci_profile.py", str(tmp_path)]) == 1
    assert ci_profile.main(["ci_profile.py"]) == 2
