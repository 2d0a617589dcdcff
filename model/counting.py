import numpy as np


def measured_rate(true_rate, dead_time):
    """Non-paralysable counter: m = n / (1 + n * tau)."""
    true_rate, dead_time = checked(true_rate, dead_time)
    return true_rate / (1 + true_rate * dead_time)


def true_rate(measured, dead_time):
    """Dead-time correction: n = m / (1 - m * tau)."""
    measured, dead_time = checked(measured, dead_time)
    if np.any(measured * dead_time >= 1):
        raise ValueError("a measured rate of 1 / dead time or more has no true rate")
    return measured / (1 - measured * dead_time)


def count_loss(true_rate, dead_time):
    """Share of photons lost, 1 - m / n = n * tau / (1 + n * tau)."""
    true_rate, dead_time = checked(true_rate, dead_time)
    return true_rate * dead_time / (1 + true_rate * dead_time)


def checked(rate, dead_time):
    rate = np.asarray(rate, dtype=float)
    dead_time = np.asarray(dead_time, dtype=float)
    if not (np.all(np.isfinite(rate)) and np.all(np.isfinite(dead_time))):
        raise ValueError("rates and dead times must be finite")
    if np.any(rate < 0) or np.any(dead_time < 0):
        raise ValueError("rates and dead times must not be negative")
    return rate, dead_time
