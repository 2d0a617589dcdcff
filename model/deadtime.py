from dataclasses import dataclass

from .holdoff import Holdoff


@dataclass(frozen=True)
class DeadTime:
    """T_dead = t_detect + T_holdoff + t_nonoverlap + max(T_reset + t_arm, t_discharge)."""

    holdoff: Holdoff
    detect: float
    nonoverlap: float
    reset: float
    arm: float
    discharge: float

    def __post_init__(self):
        for name in ("detect", "nonoverlap", "reset", "arm", "discharge"):
            if not getattr(self, name) > 0:
                raise ValueError(f"{name} must be positive")

    @property
    def fixed(self):
        return self.detect + self.nonoverlap + self.arm

    def time(self, ctrl, span):
        release = max(self.reset + self.arm, self.discharge)
        return self.detect + self.holdoff.time(ctrl, span) + self.nonoverlap + release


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
