from .counting import count_loss, measured_rate, true_rate
from .deadtime import DeadTime, error_pct, worst_error_pct
from .holdoff import Holdoff
