from . import spice
from .blocks import CHANNEL, CTRLS, SETTLE_BAND, control_block
from .netlist import subcircuit
from .waveform import MeasurementError, crossing, settling, value_at

ONSET = 30e-9
GATE_FALL = 10e-9
TAIL = 20e-9
MAX_STEP = 0.2e-9


def deck(setup, ctrl, span, stop):
    benches = setup.root / "benches"
    range_level = "{vdd}" if span == "short" else "0"
    step = min(MAX_STEP, stop / 1000)
    return (setup.preamble(f"bhiqa channel: one photon, ctrlq {ctrl:g} V, {span} range")
            + subcircuit(setup.root / CHANNEL) + f"""
.include "{benches / 'spad.spice'}"
.include "{benches / 'harness.spice'}"
.param ctrls_v = {CTRLS} ctrlq_v = {ctrl:g}
vctrlr ctrlr_source 0 0
rctrlr ctrlr_source ctrlr 1k

* the gate window until {GATE_FALL * 1e9:g} ns starts the channel from a defined state
vgate gate_n 0 pwl(0 0 {GATE_FALL:g} 0 {GATE_FALL + 0.1e-9:g} {{vdd}})
vrange range_n 0 {range_level}
vphoton photon 0 pwl(0 0 {ONSET:g} 0 {ONSET + 20e-12:g} 1 {ONSET + 200e-12:g} 1 {ONSET + 220e-12:g} 0)
""" + control_block("save v(photon) v(xdut.hold) v(anode)", f"tran 20p {stop:g} 0 {step:g}",
                    f"wrdata {name(ctrl, span)}.dat v(photon) v(xdut.hold) v(anode)"))


def name(ctrl, span):
    return f"channel_{span}_{round(ctrl * 1000)}mv"


def measure(table, vdd):
    """Photon onset to the later of the clamp release and the anode settling within 50 mV of ground."""
    time, hold = table["time"], table["v(xdut.hold)"]
    onset = crossing(time, table["v(photon)"], 0.5, "rise")
    if value_at(time, hold, onset) > vdd / 2:
        raise MeasurementError("the channel was not armed when the photon arrived")
    released = crossing(time, hold, vdd / 2, "fall", after=onset)
    if hold[-1] > vdd / 2:
        raise MeasurementError("the clamp is held again when the run ends")
    settled = settling(time, table["v(anode)"], -SETTLE_BAND, SETTLE_BAND, after=onset)
    return max(released, settled) - onset


def dead_time(setup, ctrl, span, expected):
    """The run lasts half as long again as the expected dead time, so a channel that misses the model by
    more than that fails to measure instead of printing a figure."""
    stop = ONSET + 1.5 * expected + TAIL
    table = spice.run(setup, name(ctrl, span), deck(setup, ctrl, span, stop))
    try:
        return measure(table, setup.vdd)
    except MeasurementError as problem:
        raise MeasurementError(f"{name(ctrl, span)}: {problem}") from None
