from dataclasses import dataclass

from . import spice
from .blocks import CHANNEL, CTRLS, EXCESS_DROP, SETTLE_BAND, control_block
from .netlist import subcircuit
from .waveform import MeasurementError, crossing, crossings, settling, value_at

ONSET = 30e-9
GATE_FALL = 10e-9
TAIL = 20e-9
MAX_STEP = 0.2e-9
LATE_SETTING = (0.0, "short")


@dataclass(frozen=True)
class Cycle:
    dead: float
    acceptance: float


def photon_source(onsets):
    points = [f"+ {onset:.9g} 0 {onset + 20e-12:.9g} 1 {onset + 200e-12:.9g} 1 {onset + 220e-12:.9g} 0"
              for onset in onsets]
    return "\n".join(["vphoton photon 0 pwl(0 0", *points, "+ )"])


def deck(setup, ctrl, span, stop, title, table, onsets=(ONSET,), vectors="v(photon) v(xdut.hold) v(anode)"):
    benches = setup.root / "benches"
    range_level = "{vdd}" if span == "short" else "0"
    step = min(MAX_STEP, stop / 1000)
    return (setup.preamble(title) + subcircuit(setup.root / CHANNEL) + f"""
.include "{benches / 'spad.spice'}"
.include "{benches / 'harness.spice'}"
.param ctrls_v = {CTRLS} ctrlq_v = {ctrl:g}
vctrlr ctrlr_source 0 0
rctrlr ctrlr_source ctrlr 1k

* the gate window until {GATE_FALL * 1e9:g} ns starts the channel from a defined state
vgate gate_n 0 pwl(0 0 {GATE_FALL:g} 0 {GATE_FALL + 0.1e-9:g} {{vdd}})
vrange range_n 0 {range_level}
{photon_source(onsets)}
""" + control_block(f"save {vectors}", f"tran 20p {stop:g} 0 {step:g}", f"wrdata {table}.dat {vectors}"))


def name(ctrl, span):
    return f"channel_{span}_{round(ctrl * 1000)}mv"


def armed_at(table, vdd, onset):
    if value_at(table["time"], table["v(xdut.hold)"], onset) > vdd / 2:
        raise MeasurementError("the channel was not armed when the photon arrived")


def accepted(table, vq, onset):
    """The anode back below the bench diode's excess bias, after the quench has lifted it."""
    time, anode = table["time"], table["v(anode)"]
    lifted = crossing(time, anode, 0.9 * vq, "rise", after=onset)
    return crossing(time, anode, vq - EXCESS_DROP, "fall", after=lifted)


def measure(table, vdd, vq):
    """Photon onset to the later of the clamp release and the anode settling within 50 mV of ground (the dead
    time), and to the anode back below the excess bias (the acceptance time)."""
    time, hold = table["time"], table["v(xdut.hold)"]
    onset = crossing(time, table["v(photon)"], 0.5, "rise")
    armed_at(table, vdd, onset)
    released = crossing(time, hold, vdd / 2, "fall", after=onset)
    if hold[-1] > vdd / 2:
        raise MeasurementError("the clamp is held again when the run ends")
    settled = settling(time, table["v(anode)"], -SETTLE_BAND, SETTLE_BAND, after=onset)
    return Cycle(dead=max(released, settled) - onset, acceptance=accepted(table, vq, onset) - onset)


def cycle(setup, ctrl, span, expected):
    """The run lasts half as long again as the expected dead time, so a channel that misses the model by
    more than that fails to measure instead of printing a figure."""
    stop = ONSET + 1.5 * expected + TAIL
    title = f"bhiqa channel: one photon, ctrlq {ctrl:g} V, {span} range"
    table = spice.run(setup, name(ctrl, span), deck(setup, ctrl, span, stop, title, name(ctrl, span)))
    try:
        return measure(table, setup.vdd, setup.vq)
    except MeasurementError as problem:
        raise MeasurementError(f"{name(ctrl, span)}: {problem}") from None


def measure_late(table, vdd, vq):
    """Late-count delay: the count of the photon inside the reset, less the prompt count delay of the first
    photon, after the clamp release that ends the first photon's dead time."""
    time, half = table["time"], vdd / 2
    first = crossing(time, table["v(photon)"], 0.5, "rise")
    second = crossing(time, table["v(photon)"], 0.5, "rise", after=first + 0.5e-9)
    armed_at(table, vdd, first)
    released = crossing(time, table["v(xdut.hold)"], half, "fall", after=first)
    if not accepted(table, vq, first) < second < released:
        raise MeasurementError("the second photon did not arrive between the acceptance time and the release")
    counts = crossings(time, table["v(count)"], half, "rise")
    counts = counts[counts > first]
    if counts.size != 2 or not counts[0] < second < counts[1]:
        raise MeasurementError(f"{counts.size} counts after the first photon, not one for each photon")
    return counts[1] - (counts[0] - first) - released


def late_count(setup, measured):
    """One photon at minimum hold-off and a second one in the middle of the window in which it finds the
    reset, placed from the same setting's single-photon run."""
    ctrl, span = LATE_SETTING
    onsets = (ONSET, ONSET + (measured.acceptance + measured.dead) / 2)
    stop = ONSET + measured.dead + TAIL
    title = f"bhiqa channel: a second photon in the reset, ctrlq {ctrl:g} V, {span} range"
    table = spice.run(setup, "late_count", deck(setup, ctrl, span, stop, title, "late_count", onsets,
                                                 "v(photon) v(xdut.hold) v(anode) v(count)"))
    try:
        return measure_late(table, setup.vdd, setup.vq)
    except MeasurementError as problem:
        raise MeasurementError(f"late_count: {problem}") from None
