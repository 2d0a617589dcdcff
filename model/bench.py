import sys

from . import blocks, channel, spice
from .deadtime import worst_error_pct
from .waveform import MeasurementError

SETTINGS = [(0.0, "short"), (0.6, "short"), (0.0, "long"), (0.6, "long")]


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def label(ctrl, span):
    return f"{span}_{round(ctrl * 1000)}mv"


def main():
    try:
        setup = spice.Setup.from_environment()
        model = blocks.dead_time(setup)
        holdoff = model.holdoff

        report("trip_v", holdoff.trip)
        report("cap_short_pf", holdoff.capacitance["short"] * 1e12)
        report("cap_long_pf", holdoff.capacitance["long"] * 1e12)
        for ctrl in sorted({ctrl for ctrl, _ in SETTINGS}):
            report(f"current_{round(ctrl * 1000)}mv_ua", float(holdoff.charging_current(ctrl)) * 1e6)
            report(f"start_charge_{round(ctrl * 1000)}mv_fc", float(holdoff.start_charge_at(ctrl)) * 1e15)
        report("holdoff_delay_ns", holdoff.delay * 1e9)
        for part in ("detect", "nonoverlap", "reset", "arm", "discharge", "fixed"):
            report(f"{part}_ns", getattr(model, part) * 1e9)

        pairs = []
        for ctrl, span in SETTINGS:
            predicted = float(model.time(ctrl, span))
            simulated = channel.dead_time(setup, ctrl, span, predicted)
            report(f"model_{label(ctrl, span)}_ns", predicted * 1e9)
            report(f"transistor_{label(ctrl, span)}_ns", simulated * 1e9)
            pairs.append((predicted, simulated))
        report("dead_time_error_pct", worst_error_pct(pairs))
    except (spice.SimulationError, MeasurementError, ValueError) as problem:
        print(f"model bench stopped: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
