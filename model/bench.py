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
        for part in ("detect", "nonoverlap", "reset", "arm", "discharge", "fixed", "fall", "window"):
            report(f"{part}_ns", getattr(model, part) * 1e9)

        pairs, accepted, cycles = [], [], {}
        for ctrl, span in SETTINGS:
            predicted = float(model.time(ctrl, span))
            cycles[ctrl, span] = simulated = channel.cycle(setup, ctrl, span, predicted)
            report(f"model_{label(ctrl, span)}_ns", predicted * 1e9)
            report(f"transistor_{label(ctrl, span)}_ns", simulated.dead * 1e9)
            report(f"model_acceptance_{label(ctrl, span)}_ns", float(model.acceptance(ctrl, span)) * 1e9)
            report(f"transistor_acceptance_{label(ctrl, span)}_ns", simulated.acceptance * 1e9)
            pairs.append((predicted, simulated.dead))
            accepted.append((float(model.acceptance(ctrl, span)), simulated.acceptance))
        report("dead_time_error_pct", worst_error_pct(pairs))
        report("acceptance_error_pct", worst_error_pct(accepted))
        report("late_count_ns", channel.late_count(setup, cycles[channel.LATE_SETTING]) * 1e9)
    except (spice.SimulationError, MeasurementError, ValueError) as problem:
        print(f"model bench stopped: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
