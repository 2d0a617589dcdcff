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


# late counts

from model.counting import late_counted_rate, late_true_rate, rate_peak, replay  # noqa: E402

TT = dict(dead_time=8.2e-9, acceptance=6.4e-9, late=0.15e-9)


def poisson(rate, count, seed):
    return np.cumsum(np.random.default_rng(seed).exponential(1 / rate, count))


def test_no_window_is_the_plain_law():
    rates = np.array([0, 1e6, 30e6, 300e6])
    assert late_counted_rate(rates, 8e-9, 8e-9, 0.3e-9) == pytest.approx(measured_rate(rates, 8e-9))
    assert late_true_rate(20e6, 8e-9, 8e-9, 0.3e-9) == pytest.approx(true_rate(20e6, 8e-9))


def test_late_law_known_value():
    # n w = 0.5 at 20 Mcounts/s and a 25 ns window
    cycle = 30e-9 + np.exp(-0.5) / 20e6 + 2e-9 * (1 - np.exp(-0.5))
    assert late_counted_rate(20e6, 30e-9, 5e-9, 2e-9) == pytest.approx(1 / cycle)
    assert late_counted_rate(20e6, 30e-9, 5e-9, 2e-9) > measured_rate(20e6, 30e-9)


def test_replay_of_a_known_train():
    arrivals = np.array([0, 3, 8, 12, 25, 33.5, 40]) * 1e-9
    assert replay(arrivals, 10e-9, 7e-9, 0.5e-9) == pytest.approx(np.array([0, 10.5, 25, 35.5]) * 1e-9)
    assert replay(arrivals, 10e-9, 10e-9, 0.5e-9) == pytest.approx(np.array([0, 12, 25, 40]) * 1e-9)
    assert replay(arrivals, 10e-9, 7e-9, -0.5e-9) == pytest.approx(np.array([0, 9.5, 25, 34.5]) * 1e-9)
    assert replay([], 10e-9, 7e-9, 0).size == 0


@pytest.mark.parametrize("rate, dead_time, acceptance, late", [
    (30e6, 8.2e-9, 6.4e-9, 0.15e-9),
    (40e6, 14.5e-9, 11.6e-9, -0.2e-9),
    (20e6, 25e-9, 10e-9, 1.5e-9),
    (100e6, 8.2e-9, 6.4e-9, 0.15e-9),
])
def test_late_law_against_monte_carlo(rate, dead_time, acceptance, late):
    cycles = 40000
    photons = int(cycles * rate * (dead_time + 1 / rate)) + 1
    arrivals = poisson(rate, photons, seed=11)
    counts = replay(arrivals, dead_time, acceptance, late)
    simulated = counts.size / arrivals[-1]
    expected = late_counted_rate(rate, dead_time, acceptance, late)
    assert simulated == pytest.approx(expected, rel=0.012)
    # the plain law must miss by far more, or this comparison proves nothing
    assert abs(measured_rate(rate, dead_time) / expected - 1) > 0.035


def test_monte_carlo_of_the_plain_counter():
    arrivals = poisson(40e6, 100000, seed=5)
    counts = replay(arrivals, 12e-9, 12e-9, 0)
    assert counts.size / arrivals[-1] == pytest.approx(measured_rate(40e6, 12e-9), rel=0.01)


@pytest.mark.parametrize("late", [0.15e-9, -0.3e-9, 0])
def test_late_correction_inverts_the_law(late):
    rates = np.array([0, 1e3, 1e6, 10e6, 40e6, 200e6])
    counted = late_counted_rate(rates, 8.2e-9, 6.4e-9, late)
    assert np.all(np.diff(counted) > 0)
    assert late_true_rate(counted, 8.2e-9, 6.4e-9, late) == pytest.approx(rates, rel=1e-9, abs=1e-6)
    assert late_true_rate(float(counted[3]), 8.2e-9, 6.4e-9, late) == pytest.approx(10e6, rel=1e-9)


def test_peak_of_the_law():
    peak = rate_peak(10e-9, 5e-9, 2e-9)
    grid = np.geomspace(peak / 3, peak * 3, 20001)
    assert grid[np.argmax(late_counted_rate(grid, 10e-9, 5e-9, 2e-9))] == pytest.approx(peak, rel=1e-3)
    assert np.isinf(rate_peak(10e-9, 5e-9, -1e-9))
    assert np.isinf(rate_peak(10e-9, 10e-9, 1e-9))
    highest = late_counted_rate(peak, 10e-9, 5e-9, 2e-9)
    assert late_true_rate(0.999 * highest, 10e-9, 5e-9, 2e-9) < peak


@pytest.mark.parametrize("measured, late", [(1 / 7.9e-9, -0.3e-9), (1 / 7.8e-9, -0.3e-9), (1 / 8.2e-9, 0.15e-9)])
def test_late_correction_fails_without_a_true_rate(measured, late):
    with pytest.raises(ValueError):
        late_true_rate(measured, 8.2e-9, 6.4e-9, late)


@pytest.mark.parametrize("dead_time, acceptance, late", [
    (8e-9, 9e-9, 0), (8e-9, 0, 0), (np.nan, 6e-9, 0), (8e-9, 6e-9, np.inf), (8e-9, 6e-9, -3e-9)])
def test_late_law_rejects_bad_parameters(dead_time, acceptance, late):
    with pytest.raises(ValueError):
        late_counted_rate(10e6, dead_time, acceptance, late)
    with pytest.raises(ValueError):
        late_true_rate(5e6, dead_time, acceptance, late)
    with pytest.raises(ValueError):
        replay([0, 1e-9], dead_time, acceptance, late)


def test_late_law_rejects_bad_rates_and_trains():
    with pytest.raises(ValueError):
        late_counted_rate(-1e6, **TT)
    with pytest.raises(ValueError):
        late_true_rate(np.nan, **TT)
    with pytest.raises(ValueError):
        replay([2e-9, 1e-9], **TT)
