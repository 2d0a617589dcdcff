from dataclasses import dataclass

from .holdoff import Holdoff


@dataclass(frozen=True)
class DeadTime:
    """T_dead = t_detect + T_holdoff + t_nonoverlap + max(T_reset + t_arm, t_discharge).

    The diode accepts a photon again once the reset has brought the anode below the excess bias, t_fall
    after the reset starts, which is the window w = T_dead - T_accept before the end of the dead time.
    """

    holdoff: Holdoff
    detect: float
    nonoverlap: float
    reset: float
    arm: float
    discharge: float
    fall: float

    def __post_init__(self):
        for name in ("detect", "nonoverlap", "reset", "arm", "discharge", "fall"):
            if not getattr(self, name) > 0:
                raise ValueError(f"{name} must be positive")
        if not self.fall < self.release:
            raise ValueError("the anode must fall below the excess bias before the channel is armed")

    @property
    def fixed(self):
        return self.detect + self.nonoverlap + self.arm

    @property
    def release(self):
        return max(self.reset + self.arm, self.discharge)

    @property
    def window(self):
        return self.release - self.fall

    def time(self, ctrl, span):
        return self.detect + self.holdoff.time(ctrl, span) + self.nonoverlap + self.release

    def acceptance(self, ctrl, span):
        return self.time(ctrl, span) - self.window


def error_pct(model, transistor):
    if not transistor > 0:
        raise ValueError("the transistor dead time must be positive")
    return abs(model - transistor) / transistor * 100


def worst_error_pct(pairs):
    """Largest error_pct over (model, transistor) pairs."""
    pairs = list(pairs)
    if not pairs:
        raise ValueError("no dead times to compare")
    return max(error_pct(model, transistor) for model, transistor in pairs)
