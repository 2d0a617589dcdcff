from .counting import count_loss, late_counted_rate, late_true_rate, measured_rate, rate_peak, replay, true_rate
from .deadtime import DeadTime, error_pct, worst_error_pct
from .holdoff import Holdoff
