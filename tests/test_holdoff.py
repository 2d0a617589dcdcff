import numpy as np
import pytest

from model.holdoff import Holdoff

CONTROL = np.linspace(0, 1.2, 13)


def model(current=None, start=0.0, delay=0.5e-9, **changes):
    arguments = dict(
        control=CONTROL,
        current=np.full(CONTROL.size, 6e-6) if current is None else current,
        start_control=CONTROL,
        start_charge=np.full(CONTROL.size, start),
        capacitance={"short": 0.3e-12, "long": 1.3e-12},
        trip=0.6,
        delay=delay,
    )
    arguments.update(changes)
    return Holdoff(**arguments)


def test_charge_over_current():
    holdoff = model()
    assert holdoff.time(0.3, "short") == pytest.approx(30e-9 + 0.5e-9)
    assert holdoff.time(0.3, "long") == pytest.approx(130e-9 + 0.5e-9)


def test_start_charge_shortens_the_ramp():
    assert model(start=30e-15).time(0.3, "short") == pytest.approx(25e-9 + 0.5e-9)
    with pytest.raises(ValueError):
        model(start=0.2e-12).time(0.3, "short")


def test_current_is_interpolated_in_its_logarithm():
    current = 40e-6 * np.exp(-CONTROL / 0.08)
    holdoff = model(current=current)
    for ctrl in (0.05, 0.6, 0.63, 1.17):
        assert holdoff.charging_current(ctrl) == pytest.approx(40e-6 * np.exp(-ctrl / 0.08), rel=1e-6)
    assert holdoff.time(0.6, "short") > 10 * holdoff.time(0.3, "short")


def test_ctrl_outside_the_table_fails():
    with pytest.raises(ValueError):
        model().time(1.3, "short")
    with pytest.raises(ValueError):
        model().time(-0.1, "long")


def test_unknown_range_fails():
    with pytest.raises(ValueError):
        model().time(0.3, "medium")


@pytest.mark.parametrize("changes", [
    {"current": np.full(CONTROL.size, -6e-6)},
    {"current": np.full(CONTROL.size - 1, 6e-6)},
    {"control": CONTROL[::-1]},
    {"capacitance": {"short": 0.3e-12}},
    {"capacitance": {"short": 0.3e-12, "long": 0}},
    {"trip": 0},
    {"delay": -1e-9},
    {"start_control": CONTROL[:6], "start_charge": np.zeros(6)},
    {"start_charge": np.full(CONTROL.size, np.nan)},
])
def test_bad_parameters_fail(changes):
    with pytest.raises(ValueError):
        model(**changes)
