import numpy as np
import pytest

from model.deadtime import DeadTime, error_pct, worst_error_pct
from model.holdoff import Holdoff

CONTROL = np.linspace(0, 1.2, 13)
HOLDOFF = Holdoff(control=CONTROL, current=np.full(CONTROL.size, 6e-6), start_control=CONTROL,
                  start_charge=np.zeros(CONTROL.size), capacitance={"short": 0.3e-12, "long": 1.3e-12}, trip=0.6,
                  delay=0.5e-9)


def dead(**changes):
    parts = dict(detect=0.6e-9, nonoverlap=1.2e-9, reset=1.5e-9, arm=0.4e-9, discharge=1.0e-9, fall=0.2e-9)
    parts.update(changes)
    return DeadTime(holdoff=HOLDOFF, **parts)


def test_sum_of_the_parts():
    assert dead().time(0.3, "short") == pytest.approx((0.6 + 30.5 + 1.2 + 1.5 + 0.4) * 1e-9)
    assert dead().time(0.3, "long") - dead().time(0.3, "short") == pytest.approx(100e-9)
    assert dead().fixed == pytest.approx(2.2e-9)


def test_a_slow_discharge_sets_the_release():
    assert dead(discharge=3e-9).time(0.3, "short") == pytest.approx((0.6 + 30.5 + 1.2 + 3.0) * 1e-9)
    assert dead(discharge=1.8e-9).time(0.3, "short") == pytest.approx((0.6 + 30.5 + 1.2 + 1.9) * 1e-9)


def test_parts_must_be_positive():
    with pytest.raises(ValueError):
        dead(reset=0)
    with pytest.raises(ValueError):
        dead(detect=-1e-9)
    with pytest.raises(ValueError):
        dead(fall=0)


def test_acceptance_ends_the_window_before_the_release():
    assert dead().window == pytest.approx(1.7e-9)
    assert dead().acceptance(0.3, "short") == pytest.approx((0.6 + 30.5 + 1.2 + 0.2) * 1e-9)
    assert dead(discharge=3e-9).window == pytest.approx(2.8e-9)
    assert dead(discharge=3e-9).acceptance(0.3, "long") == pytest.approx((0.6 + 130.5 + 1.2 + 0.2) * 1e-9)


def test_anode_must_fall_before_the_release():
    with pytest.raises(ValueError):
        dead(fall=1.9e-9)


def test_error_is_relative_to_the_transistors():
    assert error_pct(11e-9, 10e-9) == pytest.approx(10)
    assert error_pct(9e-9, 10e-9) == pytest.approx(10)
    assert error_pct(10e-9, 11e-9) == pytest.approx(100 / 11)
    with pytest.raises(ValueError):
        error_pct(10e-9, 0)


def test_worst_error_in_either_order():
    pairs = [(10.5e-9, 10e-9), (80e-9, 100e-9), (101e-9, 100e-9)]
    assert worst_error_pct(pairs) == pytest.approx(20)
    assert worst_error_pct(pairs[::-1]) == pytest.approx(20)
    assert worst_error_pct([(10e-9, 12e-9), (12e-9, 10e-9)]) == pytest.approx(20)
    assert worst_error_pct([(12e-9, 10e-9), (10e-9, 12e-9)]) == pytest.approx(20)
    with pytest.raises(ValueError):
        worst_error_pct([])
