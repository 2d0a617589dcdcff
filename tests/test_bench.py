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
    detect=0.6e-9, nonoverlap=1.2e-9, reset=1.5e-9, arm=0.4e-9, discharge=1.0e-9, fall=0.2e-9)


@pytest.fixture
def stubbed(monkeypatch):
    monkeypatch.setattr(spice.Setup, "from_environment", classmethod(lambda cls: None))
    monkeypatch.setattr(blocks, "dead_time", lambda setup: MODEL)


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


SIMULATED = {("short", 0.0): 1.05, ("short", 0.6): 0.98, ("long", 0.0): 0.9, ("long", 0.6): 1.0}


def simulated_cycle(setup, ctrl, span, expected):
    return channel.Cycle(dead=expected * SIMULATED[span, ctrl], acceptance=expected - 2e-9)


def test_worst_setting_is_reported(stubbed, monkeypatch, capsys):
    monkeypatch.setattr(channel, "cycle", simulated_cycle)
    monkeypatch.setattr(channel, "late_count", lambda setup, measured: measured.dead * 0.01)
    assert bench.main() == 0
    found = figures(capsys.readouterr().out)
    assert found["dead_time_error_pct"] == pytest.approx(100 * 0.1 / 0.9, rel=1e-5)
    assert found["model_long_600mv_ns"] == pytest.approx(MODEL.time(0.6, "long") * 1e9, rel=1e-5)
    assert found["transistor_long_0mv_ns"] == pytest.approx(MODEL.time(0.0, "long") * 0.9e9, rel=1e-5)
    assert found["cap_long_pf"] == pytest.approx(1.3)
    assert found["window_ns"] == pytest.approx(1.7)
    assert found["model_acceptance_short_0mv_ns"] == pytest.approx(MODEL.time(0.0, "short") * 1e9 - 1.7, rel=1e-5)
    assert found["transistor_acceptance_long_600mv_ns"] == pytest.approx(MODEL.time(0.6, "long") * 1e9 - 2,
                                                                           rel=1e-5)
    # the model's window is 1.7 ns and the stub's 2 ns, worst at the shortest acceptance time
    shortest = MODEL.time(0.0, "short")
    assert found["acceptance_error_pct"] == pytest.approx(30 / (shortest * 1e9 - 2), rel=1e-4)
    assert found["late_count_ns"] == pytest.approx(shortest * 1.05 * 0.01e9, rel=1e-5)


def test_failed_channel_run_exits_non_zero(stubbed, monkeypatch, capsys):
    def fail(setup, ctrl, span, expected):
        raise MeasurementError("no fall through 0.6")
    monkeypatch.setattr(channel, "cycle", fail)
    assert bench.main() == 1
    out, err = capsys.readouterr()
    assert "dead_time_error_pct" not in out
    assert "no fall" in err


def test_failed_late_count_exits_non_zero(stubbed, monkeypatch, capsys):
    def fail(setup, measured):
        raise MeasurementError("late_count: 1 counts after the first photon")
    monkeypatch.setattr(channel, "cycle", simulated_cycle)
    monkeypatch.setattr(channel, "late_count", fail)
    assert bench.main() == 1
    out, err = capsys.readouterr()
    assert "late_count_ns" not in out
    assert "1 counts" in err


def test_missing_environment_exits_non_zero(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 1
    assert "dead_time_error_pct" not in capsys.readouterr().out
