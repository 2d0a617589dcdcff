import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import holdoff_sweep  # noqa: E402
from model import Holdoff  # noqa: E402
from model.spice import SimulationError, Table  # noqa: E402
from model.waveform import MeasurementError  # noqa: E402


@pytest.mark.parametrize("vdd", [1.08, 1.2, 1.32])
def test_controls_run_from_zero_to_vdd(vdd):
    ctrls = holdoff_sweep.controls(vdd)
    steps = np.diff(ctrls)
    assert ctrls[0] == 0 and ctrls[-1] == vdd
    assert np.all(steps > 0.04) and np.all(steps <= 0.1 + 1e-9)
    fine = (ctrls[:-1] >= 0.4 - 1e-9) & (ctrls[1:] <= 1.0 + 1e-9)
    assert np.allclose(steps[fine], 0.05)
    assert np.count_nonzero(fine) == 12


def test_labels_in_millivolts():
    assert holdoff_sweep.label("long", 1.08) == "long_1080mv"
    assert holdoff_sweep.label("short", 0.45) == "short_450mv"


def waves(time, **columns):
    return Table({"time": np.asarray(time, dtype=float),
                  **{name: np.asarray(value, dtype=float) for name, value in columns.items()}})


def test_measure_from_in_to_out():
    time = np.linspace(0, 100e-9, 1001)
    step = lambda at: 1.2 * (time >= at)  # noqa: E731
    table = waves(time, **{
        "v(in_c0)": step(5e-9), "v(out_c0)": step(15e-9),
        # out high before the start and falling: only its later rise counts
        "v(in_c1)": step(5e-9), "v(out_c1)": 1.2 * ((time < 8e-9) | (time >= 40e-9)),
        "v(in_c2)": step(5e-9), "v(out_c2)": 0 * time,
    })
    results = holdoff_sweep.measure(table, 3, 1.2)
    assert results[0][0] == pytest.approx(10e-9, abs=0.2e-9) and results[0][1]
    assert results[1][0] == pytest.approx(35e-9, abs=0.2e-9) and results[1][1]
    assert results[2][0] == pytest.approx(95e-9, abs=0.2e-9) and not results[2][1]


def test_measure_fails_without_a_start_or_a_vector():
    time = np.linspace(0, 50e-9, 501)
    with pytest.raises(MeasurementError):
        holdoff_sweep.measure(waves(time, **{"v(in_c0)": 0 * time, "v(out_c0)": 0 * time}), 1, 1.2)
    with pytest.raises(SimulationError):
        holdoff_sweep.measure(waves(time, **{"v(in_c0)": 1.2 * (time > 5e-9)}), 1, 1.2)
    garbled = 1.2 * (time > 5e-9)
    garbled[300] = np.nan
    with pytest.raises(MeasurementError):
        holdoff_sweep.measure(waves(time, **{"v(in_c0)": 1.2 * (time > 5e-9), "v(out_c0)": garbled}), 1, 1.2)


def test_groups_split_fast_from_slow_in_either_order():
    first = holdoff_sweep.groups([1e-9, 100e-9, 5e-9, 1000e-9])
    assert [list(part) for part in first] == [[0, 1, 2], [3]]
    second = holdoff_sweep.groups([1000e-9, 5e-9, 100e-9, 1e-9])
    assert [list(part) for part in second] == [[1, 2, 3], [0]]
    assert [list(part) for part in holdoff_sweep.groups([2e-9, 2e-9])] == [[0, 1]]


def test_run_length_follows_the_longest_expected():
    assert holdoff_sweep.stop_time([10e-9, 2000e-9]) == pytest.approx(5e-9 + 3000e-9 + 20e-9)


def holdoff_model(top):
    return Holdoff(control=np.linspace(0, top, 5), current=np.array([50e-6, 30e-6, 10e-6, 1e-6, 0.1e-6]),
                   start_control=np.array([0, 0.6, 1.2]), start_charge=np.array([10e-15, 12e-15, 14e-15]),
                   capacitance={"short": 0.25e-12, "long": 1.2e-12}, trip=0.5, delay=0.5e-9)


def test_model_at_vdd_after_a_rounding_error():
    model = holdoff_model(1.2 - 1e-12)
    assert holdoff_sweep.model_time(model, 1.2, "short") == pytest.approx(
        (0.25e-12 * 0.5 - 14e-15) / 0.1e-6 + 0.5e-9, rel=1e-6)
    with pytest.raises(ValueError):
        holdoff_sweep.model_time(model, 1.25, "short")


class FakeSetup:
    vdd = 1.2

    def preamble(self, title):
        return title + "\n"


def test_deck_holds_each_cell_and_the_range():
    text = holdoff_sweep.deck(FakeSetup(), "sweep_long_1", "long", [0.5, 1.2], 3e-6)
    assert "vctrl_c0 ctrl_c0 0 0.5" in text and "vctrl_c1 ctrl_c1 0 1.2" in text
    assert "vrange_c1_n range_c1_n 0 0\n" in text
    assert "tran 100p 3e-06 0 2e-09" in text
    assert "wrdata sweep_long_1.dat v(in_c0) v(out_c0) v(in_c1) v(out_c1)" in text
    short = holdoff_sweep.deck(FakeSetup(), "sweep_short_0", "short", [0.0], 100e-9)
    assert "vrange_c0_n range_c0_n 0 {vdd}" in short and "tran 100p 1e-07 0 1e-10" in short
