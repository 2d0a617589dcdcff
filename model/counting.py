import numpy as np
from scipy.optimize import brentq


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


# late counts

def checked_cycle(dead_time, acceptance, late):
    values = [float(dead_time), float(acceptance), float(late)]
    if not all(np.isfinite(values)):
        raise ValueError("dead time, acceptance time and late-count delay must be finite")
    if not 0 < acceptance <= dead_time:
        raise ValueError("the acceptance time must be positive and no longer than the dead time")
    if dead_time + late < acceptance:
        raise ValueError("a late count cannot come before the acceptance time")
    return values


def window_loss(true_rate, window):
    """Chance of a photon in the window, 1 - exp(-n w), and of none."""
    chance = -np.expm1(-true_rate * window)
    return chance, 1 - chance


def late_counted_rate(true_rate, dead_time, acceptance, late):
    """Counted rate when photons after the acceptance time are counted late.

    A photon at or after the acceptance time (the anode back below the excess bias) but before the end of the
    dead time avalanches against the reset and is counted as if it had arrived `late` after the end of the
    dead time. The mean cycle is then tau_d + exp(-n w) / n + late * (1 - exp(-n w)), w = tau_d - tau_a.
    """
    dead_time, acceptance, late = checked_cycle(dead_time, acceptance, late)
    rate, _ = checked(true_rate, 0)
    chance, quiet = window_loss(rate, dead_time - acceptance)
    return rate / (rate * dead_time + quiet + rate * late * chance)


def rate_peak(dead_time, acceptance, late):
    """True rate at which the late-count law peaks, infinite when it rises for ever.

    With a positive late-count delay the mean cycle has its minimum where late = 1/n + 1/(n^2 w), and beyond
    that rate more photons give fewer counts.
    """
    dead_time, acceptance, late = checked_cycle(dead_time, acceptance, late)
    window = dead_time - acceptance
    if late <= 0 or window == 0:
        return np.inf
    return (window + np.sqrt(window ** 2 + 4 * late * window)) / (2 * late * window)


def late_true_rate(measured, dead_time, acceptance, late):
    """Dead-time correction of the late-count law, on its rising branch.

    Counted rates at or above the highest that the law reaches have no true rate and raise ValueError.
    """
    dead_time, acceptance, late = checked_cycle(dead_time, acceptance, late)
    measured, _ = checked(measured, 0)
    peak = rate_peak(dead_time, acceptance, late)
    if np.isfinite(peak):
        ceiling = late_counted_rate(peak, dead_time, acceptance, late)
    else:
        ceiling = 1 / (dead_time + (late if acceptance < dead_time else 0))
    if np.any(measured >= ceiling):
        raise ValueError(f"a counted rate of {ceiling:.6g} /s or more has no true rate")

    def solve(target):
        if target == 0:
            return 0.0
        upper = peak if np.isfinite(peak) else 2 * target
        while np.isinf(peak) and late_counted_rate(upper, dead_time, acceptance, late) <= target:
            upper *= 2
        return brentq(lambda rate: late_counted_rate(rate, dead_time, acceptance, late) - target, 0, upper,
                      xtol=1e-12 * target, rtol=1e-13)

    found = np.array([solve(target) for target in measured.ravel()])
    return found.reshape(measured.shape) if measured.ndim else float(found[0])


def replay(arrivals, dead_time, acceptance, late):
    """Count times of a photon train under the late-count process, each referred to the onset of the photon
    that a prompt count would belong to. With acceptance equal to the dead time this is the plain
    non-paralysable counter."""
    dead_time, acceptance, late = checked_cycle(dead_time, acceptance, late)
    arrivals = np.asarray(arrivals, dtype=float)
    if arrivals.ndim != 1 or not np.all(np.isfinite(arrivals)) or np.any(np.diff(arrivals) < 0):
        raise ValueError("arrivals must be finite and in order")
    onsets = []
    index = 0
    while index < arrivals.size:
        onset = arrivals[index]
        while True:
            onsets.append(onset)
            early = np.searchsorted(arrivals, onset + acceptance, "left")
            if early < arrivals.size and arrivals[early] < onset + dead_time:
                onset = onset + dead_time + late
                continue
            break
        index = np.searchsorted(arrivals, onset + dead_time, "left")
    return np.array(onsets)
