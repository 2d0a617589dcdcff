import numpy as np
import pytest

from model.waveform import MeasurementError, crossing, crossings, integral, settling, value_at


@pytest.fixture
def triangle():
    time = np.linspace(0, 4e-9, 401)
    value = np.interp(time, [0, 1e-9, 3e-9, 4e-9], [0, 1, -1, 1])
    return time, value


def test_crossings_of_a_triangle(triangle):
    assert crossings(*triangle, 0.5, "rise") == pytest.approx([0.5e-9, 3.75e-9], abs=1e-13)
    assert crossings(*triangle, 0.5, "fall") == pytest.approx([1.5e-9], abs=1e-13)


def test_crossing_after_and_last(triangle):
    assert crossing(*triangle, 0.5, "rise") == pytest.approx(0.5e-9, abs=1e-13)
    assert crossing(*triangle, 0.5, "rise", after=1e-9) == pytest.approx(3.75e-9, abs=1e-13)
    assert crossing(*triangle, -0.5, "fall", last=True) == pytest.approx(2.5e-9, abs=1e-13)


def test_crossing_interpolates_between_coarse_points():
    assert crossing([0, 1e-9], [0, 1.2], 0.3, "rise") == pytest.approx(0.25e-9)
    assert crossing([0, 1e-9], [1.2, 0], 0.3, "fall") == pytest.approx(0.75e-9)


def test_crossing_on_a_sample():
    assert crossing([0, 1, 2], [0, 0.5, 1], 0.5, "rise") == pytest.approx(1)
    assert crossing([0, 1, 2], [1, 0.5, 0], 0.5, "fall") == pytest.approx(1)


def test_missing_crossing_fails(triangle):
    with pytest.raises(MeasurementError):
        crossing(*triangle, 1.5, "rise")
    with pytest.raises(MeasurementError):
        crossing(*triangle, 0.5, "fall", after=2e-9)
    with pytest.raises(ValueError):
        crossings(*triangle, 0.5, "up")


def test_settling_of_an_exponential():
    time = np.linspace(0, 10e-9, 10001)
    anode = 2.5 * np.exp(-time / 1e-9)
    assert settling(time, anode, -0.05, 0.05, after=0) == pytest.approx(1e-9 * np.log(50), rel=1e-3)


def test_settling_after_an_undershoot():
    time = np.linspace(0, 10e-9, 10001)
    anode = np.where(time < 2e-9, 2.5 * (1 - time / 2e-9), -0.2 * np.exp(-(time - 2e-9) / 1e-9))
    assert settling(time, anode, -0.05, 0.05, after=0) == pytest.approx(2e-9 + 1e-9 * np.log(4), rel=1e-3)


def test_settling_already_inside():
    time = np.linspace(0, 1e-9, 11)
    assert settling(time, np.zeros(11), -0.05, 0.05, after=0.3e-9) == pytest.approx(0.3e-9)


def test_settling_fails_when_still_outside():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasurementError):
        settling(time, np.linspace(2.5, 0.1, 11), -0.05, 0.05, after=0)
    with pytest.raises(MeasurementError):
        settling(time, np.zeros(11), -0.05, 0.05, after=2e-9)


def test_integral_of_a_ramp():
    time = np.linspace(0, 2e-9, 21)
    current = time * 1e4
    assert integral(time, current, 0, 2e-9) == pytest.approx(0.5 * 2e-9 * 2e-5)
    assert integral(time, current, 0.55e-9, 1.05e-9) == pytest.approx(0.5e4 * (1.05e-9**2 - 0.55e-9**2))
    with pytest.raises(MeasurementError):
        integral(time, current, 0, 3e-9)
    with pytest.raises(MeasurementError):
        integral(time, current, 1e-9, 0.5e-9)


def test_value_at():
    assert value_at([0, 1], [0, 2], 0.25) == pytest.approx(0.5)
    with pytest.raises(MeasurementError):
        value_at([0, 1], [0, 2], 1.5)


@pytest.mark.parametrize("time, value", [
    ([0, 1, 2], [0, 1]),
    ([0], [0]),
    ([0, 2, 1], [0, 1, 2]),
    ([0, 1, 2], [0, np.nan, 2]),
    ([[0, 1], [2, 3]], [[0, 1], [2, 3]]),
])
def test_garbled_waveforms_fail(time, value):
    with pytest.raises(MeasurementError):
        crossings(time, value, 0.5, "rise")
