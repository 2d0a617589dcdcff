import numpy as np
import pytest

from model import bench, blocks, channel, spice
from model.deadtime import DeadTime
from model.holdoff import Holdoff
from model.waveform import MeasurementError

CONTROL = np.linspace(0, 1.2, 13)
MODEL = DeadTime(
    holdoff=Holdoff(control=CONTROL, current=np.full(CONTROL.size, 6e-6), start_control=CONTROL,
                    start_charge=np.zeros(CONTROL.size), capacitance={"short": 0.3e-12, "long": 1.3e-12}, trip=0.6,
                    delay=0.5e-9),
    detect=0.6e-9, nonoverlap=1.2e-9, reset=1.5e-9, arm=0.4e-9, discharge=1.0e-9)


@pytest.fixture
def stubbed(monkeypatch):
    monkeypatch.setattr(spice.Setup, "from_environment", classmethod(lambda cls: None))
    monkeypatch.setattr(blocks, "dead_time", lambda setup: MODEL)


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


def test_worst_setting_is_reported(stubbed, monkeypatch, capsys):
    simulated = {("short", 0.0): 1.05, ("short", 0.6): 0.98, ("long", 0.0): 0.9, ("long", 0.6): 1.0}
    monkeypatch.setattr(channel, "dead_time", lambda setup, ctrl, span, expected: expected * simulated[span, ctrl])
    assert bench.main() == 0
    found = figures(capsys.readouterr().out)
    assert found["dead_time_error_pct"] == pytest.approx(100 * 0.1 / 0.9, rel=1e-5)
    assert found["model_long_600mv_ns"] == pytest.approx(MODEL.time(0.6, "long") * 1e9, rel=1e-5)
    assert found["transistor_long_0mv_ns"] == pytest.approx(MODEL.time(0.0, "long") * 0.9e9, rel=1e-5)
    assert found["cap_long_pf"] == pytest.approx(1.3)


def test_failed_channel_run_exits_non_zero(stubbed, monkeypatch, capsys):
    def fail(setup, ctrl, span, expected):
        raise MeasurementError("no fall through 0.6")
    monkeypatch.setattr(channel, "dead_time", fail)
    assert bench.main() == 1
    out, err = capsys.readouterr()
    assert "dead_time_error_pct" not in out
    assert "no fall" in err


def test_missing_environment_exits_non_zero(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 1
    assert "dead_time_error_pct" not in capsys.readouterr().out
