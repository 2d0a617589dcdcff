from dataclasses import dataclass, field

import numpy as np
from scipy.interpolate import PchipInterpolator

SPANS = ("short", "long")


@dataclass(frozen=True)
class Holdoff:
    """T_holdoff = (C(span) * V_trip - Q_start(ctrl)) / I(ctrl) + t_delay."""

    control: np.ndarray
    current: np.ndarray
    start_control: np.ndarray
    start_charge: np.ndarray
    capacitance: dict
    trip: float
    delay: float
    log_current: PchipInterpolator = field(init=False, repr=False, compare=False)
    start: PchipInterpolator = field(init=False, repr=False, compare=False)

    def __post_init__(self):
        control, current = table(self.control, self.current, "current")
        start_control, start_charge = table(self.start_control, self.start_charge, "start charge")
        if not np.all(current > 0):
            raise ValueError("every charging current must be positive")
        if start_control[0] > control[0] or start_control[-1] < control[-1]:
            raise ValueError("the start charge must cover the ctrl range of the current")
        if set(self.capacitance) != set(SPANS) or not all(value > 0 for value in self.capacitance.values()):
            raise ValueError("a positive capacitance is needed for the short and the long range")
        if not self.trip > 0 or self.delay < 0:
            raise ValueError("the trip voltage must be positive and the delay not negative")
        object.__setattr__(self, "control", control)
        object.__setattr__(self, "current", current)
        object.__setattr__(self, "start_control", start_control)
        object.__setattr__(self, "start_charge", start_charge)

        # the current falls exponentially below threshold, so its logarithm is interpolated
        object.__setattr__(self, "log_current", PchipInterpolator(control, np.log(current), extrapolate=False))
        object.__setattr__(self, "start", PchipInterpolator(start_control, start_charge, extrapolate=False))

    def charging_current(self, ctrl):
        ctrl = np.asarray(ctrl, dtype=float)
        if np.any(ctrl < self.control[0]) or np.any(ctrl > self.control[-1]):
            raise ValueError(f"ctrl outside the characterised {self.control[0]:g} to {self.control[-1]:g} V")
        return np.exp(self.log_current(ctrl))

    def start_charge_at(self, ctrl):
        self.charging_current(ctrl)
        return self.start(np.asarray(ctrl, dtype=float))

    def time(self, ctrl, span):
        if span not in SPANS:
            raise ValueError(f"unknown range {span!r}")
        charge = self.capacitance[span] * self.trip - self.start_charge_at(ctrl)
        if np.any(charge <= 0):
            raise ValueError("the start charge alone reaches the trip voltage")
        return charge / self.charging_current(ctrl) + self.delay


def table(control, value, name):
    control = np.asarray(control, dtype=float)
    value = np.asarray(value, dtype=float)
    if control.ndim != 1 or control.shape != value.shape or control.size < 2:
        raise ValueError(f"the {name} table needs two equal 1-D arrays of at least two points")
    if not (np.all(np.isfinite(control)) and np.all(np.isfinite(value))):
        raise ValueError(f"the {name} table holds a value that is not finite")
    if np.any(np.diff(control) <= 0):
        raise ValueError(f"the control voltages of the {name} table must rise strictly")
    return control, value
