import sys

import numpy as np

from model import blocks, spice
from model.bench import report
from model.holdoff import SPANS
from model.waveform import MeasurementError, crossing, crossings

START = 5e-9
TAIL = 20e-9
MAX_STEP = 2e-9
FAST_SHARE = 0.1
FINE = (0.4, 1.0)


def controls(vdd):
    """Steps of 0.1 V, halved from 0.4 V to 1 V where the charging pMOS leaves strong inversion and the floor
    takes over, and no larger than 0.1 V from there to vdd."""
    coarse = np.arange(0, FINE[0] - 0.05, 0.1)
    fine = np.arange(FINE[0], FINE[1] + 0.01, 0.05)
    upper = np.linspace(FINE[1], vdd, int(np.ceil((vdd - FINE[1]) / 0.1 - 1e-9)) + 1)[1:]
    return np.round(np.concatenate([coarse, fine, upper]), 4)


def label(span, ctrl):
    return f"{span}_{round(ctrl * 1000)}mv"


def model_time(holdoff, ctrl, span):
    # the DC sweep's last point can sit a rounding error below vdd, where the model refuses to extrapolate
    top = holdoff.control[-1]
    if top < ctrl <= top + blocks.CONTROL_STEP / 2:
        ctrl = top
    return float(holdoff.time(ctrl, span))


def groups(expected):
    """Split the cells of one range into a short run for the fast ones and a long run for the rest, because
    every cell costs time at every step of the run it sits in."""
    expected = np.asarray(expected, dtype=float)
    fast = expected <= FAST_SHARE * expected.max()
    return [index for index in (np.flatnonzero(fast), np.flatnonzero(~fast)) if index.size]


def stop_time(expected):
    """Half as long again as the longest expected hold-off, as in the model bench's channel runs, so a cell
    that misses the model by more than that prints the run's length as a lower bound."""
    return START + 1.5 * max(expected) + TAIL


def deck(setup, name, span, ctrls, stop):
    range_level = "{vdd}" if span == "short" else "0"
    cells = f"vsrc src 0 pwl(0 {{vdd}} {START:g} {{vdd}} {START + 50e-12:g} 0)\n"
    cells += "".join(blocks.cell_lines(f"c{index}", f"{ctrl:.6g}", range_level, source="src")
                     for index, ctrl in enumerate(ctrls))
    vectors = " ".join(f"v(in_c{index}) v(out_c{index})" for index in range(len(ctrls)))
    step = min(MAX_STEP, stop / 1000)
    return (setup.preamble(f"hold-off cell: {span} range against ctrl") + "vdd vdd 0 {vdd}\n" + cells
            + blocks.control_block(f"save {vectors}", f"tran 100p {stop:g} 0 {step:g}",
                                   f"wrdata {name}.dat {vectors}"))


def measure(table, count, vdd):
    """Each cell's hold-off from in rising to out rising through vdd/2. A cell whose out never rises gets
    the run's length from its start, flagged as a lower bound."""
    time, half = table["time"], vdd / 2
    results = []
    for index in range(count):
        started = crossing(time, table[f"v(in_c{index})"], half, "rise")
        rises = crossings(time, table[f"v(out_c{index})"], half, "rise")
        rises = rises[rises >= started]
        results.append((rises[0] - started, True) if rises.size else (time[-1] - started, False))
    return results


def sweep(setup, holdoff, span, ctrls):
    expected = [model_time(holdoff, ctrl, span) for ctrl in ctrls]
    results = [None] * len(ctrls)
    for part, members in enumerate(groups(expected)):
        name = f"sweep_{span}_{part}"
        stop = stop_time([expected[index] for index in members])
        table = spice.run(setup, name, deck(setup, name, span, [ctrls[index] for index in members], stop))
        for index, result in zip(members, measure(table, len(members), setup.vdd)):
            results[index] = result
    return expected, results


def main():
    try:
        setup = spice.Setup.from_environment()
        holdoff = blocks.holdoff(setup)
        report("vdd_v", setup.vdd)
        report("trip_v", holdoff.trip)
        report("cap_short_pf", holdoff.capacitance["short"] * 1e12)
        report("cap_long_pf", holdoff.capacitance["long"] * 1e12)
        report("holdoff_delay_ns", holdoff.delay * 1e9)

        ctrls = controls(setup.vdd)
        for span in SPANS:
            expected, results = sweep(setup, holdoff, span, ctrls)
            for ctrl, predicted, (simulated, switched) in zip(ctrls, expected, results):
                report(f"model_{label(span, ctrl)}_ns", predicted * 1e9)
                report(f"transistor_{label(span, ctrl)}_ns", simulated * 1e9)
                report(f"switched_{label(span, ctrl)}", int(switched))
    except (spice.SimulationError, MeasurementError, ValueError) as problem:
        print(f"hold-off sweep stopped: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
