import numpy as np
import pytest

from model.counting import count_loss, measured_rate, true_rate


def test_measured_rate_known_values():
    assert measured_rate(10e6, 20e-9) == pytest.approx(10e6 / 1.2)
    assert measured_rate(50e6, 20e-9) == pytest.approx(25e6)
    assert measured_rate(0, 20e-9) == 0


def test_measured_rate_saturates_at_one_over_dead_time():
    assert measured_rate(1e12, 20e-9) == pytest.approx(50e6, rel=1e-3)


def test_correction_inverts_the_loss():
    rates = np.array([1e3, 1e6, 10e6, 40e6, 200e6])
    measured = measured_rate(rates, 12e-9)
    assert np.all(np.diff(measured) > 0)
    assert true_rate(measured, 12e-9) == pytest.approx(rates)
    assert true_rate(8e6, 25e-9) == pytest.approx(10e6)


def test_count_loss():
    assert count_loss(10e6, 20e-9) == pytest.approx(0.2 / 1.2)
    assert count_loss(10e6, 20e-9) == pytest.approx(1 - measured_rate(10e6, 20e-9) / 10e6)


@pytest.mark.parametrize("measured", [50e6, 60e6])
def test_correction_fails_at_or_beyond_saturation(measured):
    with pytest.raises(ValueError):
        true_rate(measured, 20e-9)


@pytest.mark.parametrize("rate, dead_time", [(-1e6, 20e-9), (1e6, -20e-9), (np.nan, 20e-9), (1e6, np.inf)])
def test_invalid_inputs_fail(rate, dead_time):
    with pytest.raises(ValueError):
        measured_rate(rate, dead_time)
    with pytest.raises(ValueError):
        true_rate(rate, dead_time)
