import numpy as np

from . import netlist, spice
from .deadtime import DeadTime
from .holdoff import Holdoff
from .waveform import MeasurementError, crossing, integral, settling, value_at

CTRLS = 0.6
SETTLE_BAND = 0.05
# the bench diode's cathode sits at breakdown plus vq - 0.5 V (benches/spad.spice)
EXCESS_DROP = 0.5
CONTROL_STEP = 0.005
START_CONTROL_STEP = 0.1
RAMP_START = 1e-9
RAMP_TIME = 2e-9
SETTLE_TIME = 12e-9
START_EDGE = 2e-9
START_WINDOW = 8e-9
Q1_RISE = 10e-9
EQ_RISE = 16e-9
CHANNEL = "spice/bhiqa.spice"
BENCH_NODES = {"0", "vdd", "vq", "vqd", "vql", "ctrls", "ctrlq", "ctrlr"}
GATE_LATE = [f"xgatelate{index}" for index in range(1, 19)]
FRONT_END = ["xsense", "xs1", *GATE_LATE, "xr1", "xl1", "xcount",
             "xholdoff", "xl6", "xactive", "xpass", "xidle", "xhold", "xrdrv", "xqdrv"]
QUENCH_OFF_REPLACED = ["xgatebuf", "xrangebuf", "xs1", "xholdoff"]


def control_block(*lines):
    return "\n".join([".control", "set wr_singlescale", "set wr_vecnames", *lines, ".endc", ".end", ""])


def cell_lines(name, ctrl, range_level, source=None, forced=None):
    """One hold-off cell with its own input inverter, range inverter and output load, as in the channel.
    Without a source node the input is held high."""
    lines = [f"vctrl_{name} ctrl_{name} 0 {ctrl}"]
    if source is None:
        source = f"in_{name}_n"
        lines.append(f"v{source} {source} 0 0")
    lines += [
        f"xin_{name} in_{name} {source} vdd 0 sg13g2_inv_1",
        f"vrange_{name}_n range_{name}_n 0 {range_level}",
        f"xrange_{name} range_{name} range_{name}_n vdd 0 sg13g2_inv_1",
        f"xdut_{name} in_{name} out_{name} ctrl_{name} range_{name} vdd 0 holdoff",
        f"xload_{name} load_{name} out_{name} 0 vdd 0 sg13g2_nor2_1",
    ]
    if forced is not None:
        lines.append(f"vforce_{name} xdut_{name}.cap 0 {forced}")
    return "\n".join(lines) + "\n"


def run_holdoff(setup, name, title, cells, analysis, vectors):
    deck = setup.preamble(title) + "vdd vdd 0 {vdd}\n" + cells
    deck += control_block(f"save {vectors}", analysis, f"wrdata {name}.dat {vectors}")
    return spice.run(setup, name, deck)


# hold-off cell

def measure_trip(table, vdd):
    """Trip voltage from a sweep of the forced timing node, and the charging current against that node."""
    node = table["v-sweep"]
    return crossing(node, table["v(out_trip)"], vdd / 2, "rise"), node, table["i(vforce_trip)"]


def holdoff_trip(setup):
    table = run_holdoff(setup, "holdoff_trip", "hold-off cell: trip point of the timing node",
                        cell_lines("trip", 0, "{vdd}", forced=0), f"dc vforce_trip 0 {setup.vdd:.6g} 1m",
                        "v(out_trip) i(vforce_trip)")
    return measure_trip(table, setup.vdd)


def measure_current(table, vdd):
    control, current = table["v-sweep"], table["i(vforce_sweep)"]
    if control.size < 3 or control[0] != 0 or abs(control[-1] - vdd) > CONTROL_STEP / 2:
        raise MeasurementError("the ctrl sweep does not run from 0 V to vdd")
    if not np.all(current > 0):
        raise MeasurementError("the charging current is not positive over the whole ctrl sweep")
    return control, current


def holdoff_current(setup, trip):
    """Charging current against ctrl, with the timing node held at half the trip voltage."""
    table = run_holdoff(setup, "holdoff_current", "hold-off cell: charging current against ctrl",
                        cell_lines("sweep", 0, "{vdd}", forced=f"{trip / 2:.6g}"),
                        f"dc vctrl_sweep 0 {setup.vdd:.6g} {CONTROL_STEP:g}", "i(vforce_sweep)")
    return measure_current(table, setup.vdd)


def measure_capacitance(table, trip, node, node_current):
    """The charge that the ramp to the trip voltage took beyond the charging current itself, over the trip
    voltage. The charging current at each node voltage is taken from the DC sweep."""
    time, voltage = table["time"], table["v(xdut_short.cap)"]
    charging = np.interp(voltage, node, node_current)
    capacitance = {}
    for span in ("short", "long"):
        charge = integral(time, charging - table[f"i(vforce_{span})"], RAMP_START / 2, time[-1])
        capacitance[span] = charge / trip
    if not 0 < capacitance["short"] < capacitance["long"]:
        raise MeasurementError(f"implausible capacitances {capacitance}")
    return capacitance


def holdoff_capacitance(setup, trip, node, node_current):
    ramp = f"pwl(0 0 {RAMP_START:g} 0 {RAMP_START + RAMP_TIME:g} {trip:.6g})"

    # the long capacitor charges through the range switch, so the node is held well after the ramp
    stop = RAMP_START + RAMP_TIME + SETTLE_TIME
    table = run_holdoff(setup, "holdoff_capacitance", "hold-off cell: timing-node charge in both ranges",
                        cell_lines("short", 0, "{vdd}", forced=ramp) + cell_lines("long", 0, "0", forced=ramp),
                        f"tran 10p {stop:g}", "v(xdut_short.cap) i(vforce_short) i(vforce_long)")
    return measure_capacitance(table, trip, node, node_current)


def start_controls(vdd):
    return np.append(np.arange(0, vdd - START_CONTROL_STEP / 2, START_CONTROL_STEP), vdd)


def measure_start(table, count, vdd):
    """Charge delivered into the held timing node beyond the steady charging current, counted from the
    start of the ramp (the start switch's gate through vdd/2)."""
    time, half = table["time"], vdd / 2
    charge = np.empty(count)
    for index in range(count):
        current = table[f"i(vforce_c{index})"]
        started = crossing(time, table[f"v(in_c{index})"], half, "rise")
        ramp = crossing(time, table[f"v(xdut_c{index}.inb)"], half, "fall", after=started)
        charge[index] = integral(time, current, time[0], time[-1]) - current[-1] * (time[-1] - ramp)
    return charge


def holdoff_start(setup):
    """Start charge against ctrl. The node between the charging pMOS and the start switch sits at vdd while
    the cell is idle, and the long floor pMOS makes it a large capacitance, so its charge moves onto the
    timing node when the start switch closes."""
    controls = start_controls(setup.vdd)
    cells = f"vsrc src 0 pwl(0 {{vdd}} {START_EDGE:g} {{vdd}} {START_EDGE + 50e-12:g} 0)\n"
    cells += "".join(cell_lines(f"c{index}", f"{ctrl:.6g}", "{vdd}", source="src", forced=0)
                     for index, ctrl in enumerate(controls))
    vectors = " ".join(f"v(in_c{index}) v(xdut_c{index}.inb) i(vforce_c{index})" for index in range(controls.size))
    table = run_holdoff(setup, "holdoff_start", "hold-off cell: start charge against ctrl", cells,
                        f"tran 10p {START_EDGE + START_WINDOW:g}", vectors)
    return controls, measure_start(table, controls.size, setup.vdd)


def measure_delay(table, vdd, trip):
    """The cell's own delay: in to the start of the ramp, plus the trip point to out."""
    time, half = table["time"], vdd / 2
    started = crossing(time, table["v(in_run)"], half, "rise")
    ramp = crossing(time, table["v(xdut_run.inb)"], half, "fall", after=started)
    tripped = crossing(time, table["v(xdut_run.cap)"], trip, "rise", after=ramp)
    expired = crossing(time, table["v(out_run)"], half, "rise", after=started)
    if expired < tripped:
        raise MeasurementError("out rose before the timing node reached the trip voltage")
    return (ramp - started) + (expired - tripped)


def holdoff_delay(setup, trip):
    cells = "vsrc src 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)\n" + cell_lines("run", 0, "{vdd}", source="src")
    table = run_holdoff(setup, "holdoff_delay", "hold-off cell: own delay at ctrl = 0 V, short range", cells,
                        "tran 20p 40n", "v(in_run) v(xdut_run.inb) v(xdut_run.cap) v(out_run)")
    return measure_delay(table, setup.vdd, trip)


def holdoff(setup):
    trip, node, node_current = holdoff_trip(setup)
    control, current = holdoff_current(setup, trip)
    start_control, start_charge = holdoff_start(setup)
    return Holdoff(control=control, current=current, start_control=start_control, start_charge=start_charge,
                   capacitance=holdoff_capacitance(setup, trip, node, node_current), trip=trip,
                   delay=holdoff_delay(setup, trip))


# detection, quench off and reset

def measure_detect(table, vdd):
    time = table["time"]
    onset = crossing(time, table["v(photon)"], 0.5, "rise")
    return crossing(time, table["v(q1)"], vdd / 2, "rise", after=onset) - onset


def checked(setup, text, driven, name):
    """Stop a run in which an input of the channel's instances would float."""
    cells = {line.split()[-1].lower() for line in text.splitlines() if line.startswith("x")}
    directions = {cell: netlist.symbol_directions(setup.root / "cells" / f"{cell}.sym")
                  for cell in cells if (setup.root / "cells" / f"{cell}.sym").is_file()}
    floating = netlist.undriven(text, netlist.subcircuit_ports(setup.netlist.read_text()), directions,
                                BENCH_NODES | set(driven))
    if floating:
        raise spice.SimulationError(f"{name}: nothing drives " + ", ".join(floating))
    return text


def supplies(setup):
    return f"""
.include "{setup.root / 'benches/spad.spice'}"
.param vql = {{vq - vdd}}
vvdd vdd 0 {{vdd}}
vvq vq 0 {{vq}}
vvqd vqd 0 {{vq}}
vvql vql 0 {{vql}}
vcathode cathode 0 {{cathode_v}}
"""


def detect(setup):
    """Avalanche onset to Q1, through the sense cell and L1, with the channel's loads on the anode and Q1."""
    deck = setup.preamble("sense cell and L1: avalanche onset to Q1") + supplies(setup) + f"""
vphoton photon 0 pwl(0 0 10n 0 10.02n 1 10.2n 1 10.22n 0)
xspad anode cathode photon spad
vctrls ctrls_source 0 {CTRLS}
rctrls ctrls_source ctrls 1k
vctrlq ctrlq 0 0

* gate high until 2 ns, then a reset until 4 ns empties the anode, which the quench pMOS leakage has
* charged in the operating point, and the stage is armed
vgate_n gate_n 0 pwl(0 0 2n 0 2.05n {{vdd}})
xgate gated gate_n vdd 0 sg13g2_inv_1
vreset_n reset_n 0 pwl(0 {{vdd}} 2n {{vdd}} 2.05n 0 4n 0 4.05n {{vdd}})
xreset reset reset_n vdd 0 sg13g2_inv_1
vlow_n low_n 0 {{vdd}}
xlow low low_n vdd 0 sg13g2_inv_1
vhigh_n high_n 0 0
xhigh high high_n vdd 0 sg13g2_inv_1
ccount count 0 50f
xcountload count_n count vdd 0 sg13g2_inv_1

""" + checked(setup, netlist.instances(setup.root / CHANNEL, FRONT_END, {"q3": "reset", "armedb": "low", "armed": "high",
                                                                      "ranged": "low", "q2": "vql"}),
                  {"anode", "gated", "reset", "low", "high"}, "detect")
    deck += control_block("save v(photon) v(q1)", "tran 20p 14n", "wrdata detect.dat v(photon) v(q1)")
    return measure_detect(spice.run(setup, "detect", deck), setup.vdd)


def measure_quench_off(table, vdd, vq):
    time, half = table["time"], vdd / 2
    if value_at(time, table["v(hold)"], Q1_RISE) > half:
        raise MeasurementError("the channel did not arm after the gate window")
    expired = crossing(time, table["v(expired)"], half, "rise")
    if value_at(time, table["v(anode)"], expired) < 0.9 * vq:
        raise MeasurementError("the quench pMOS did not hold the anode at vq before the hold-off ended")
    started = crossing(time, table["v(q3)"], half, "rise", after=expired)
    reset = crossing(time, table["v(er)"], half, "rise", after=started)
    released = crossing(time, table["v(hold)"], half, "fall", after=reset)
    settled = settling(time, table["v(anode)"], -SETTLE_BAND, SETTLE_BAND, after=started)
    biased = crossing(time, table["v(anode)"], vq - EXCESS_DROP, "fall", after=started)
    return {"nonoverlap": started - expired, "reset": reset - started, "arm": released - reset,
            "discharge": settled - started, "fall": biased - started}


def quench_off(setup):
    """The channel from the end of a hold-off to armed, with the sense path's set gate and the hold-off cell
    replaced by sources. Measures Eq to Q3 (quench off, reported back, L3 set), Q3 to Er (the reset cell at
    ctrlr = 0 V), Er to the clamp release, Q3 to the anode within 50 mV of ground, and Q3 to the anode below
    the bench diode's excess bias."""
    deck = setup.preamble("quench off and reset: Eq to armed") + supplies(setup) + f"""
vphoton photon 0 0
xspad anode cathode photon spad
vctrls ctrls_source 0 {CTRLS}
rctrls ctrls_source ctrls 1k
vctrlr ctrlr_source 0 0
rctrlr ctrlr_source ctrlr 1k
ccount count 0 50f
xcountload count_n count vdd 0 sg13g2_inv_1

* A gate window until 2 ns starts the channel as in the channel testbench. A set pulse into L1 starts
* the quench, and the hold-off output rises later and falls with Q1, as the hold-off cell's does. That
* node is renamed from eq, which ngspice reads as an operator in v(eq).
vgate_n gate_n 0 pwl(0 0 2n 0 2.05n {{vdd}})
xgate gated gate_n vdd 0 sg13g2_inv_1
vset1_n set1_n 0 pwl(0 {{vdd}} {Q1_RISE:g} {{vdd}} {Q1_RISE + 50e-12:g} 0 {Q1_RISE + 0.5e-9:g} 0 {Q1_RISE + 0.55e-9:g} {{vdd}})
xset1 set1 set1_n vdd 0 sg13g2_inv_1
vtimer_n timer_n 0 pwl(0 {{vdd}} {EQ_RISE:g} {{vdd}} {EQ_RISE + 50e-12:g} 0)
xtimer timer timer_n vdd 0 sg13g2_inv_1
xexpired expired q1 timer vdd 0 sg13g2_and2_1

""" + checked(setup, netlist.without(setup.root / CHANNEL, QUENCH_OFF_REPLACED, {"eq": "expired"}),
              {"anode", "gated", "set1", "expired"}, "quench_off")
    deck += control_block("save v(expired) v(q3) v(er) v(hold) v(anode)", f"tran 20p {EQ_RISE + 25e-9:g}",
                          "wrdata quench_off.dat v(expired) v(q3) v(er) v(hold) v(anode)")
    return measure_quench_off(spice.run(setup, "quench_off", deck), setup.vdd, setup.vq)


def dead_time(setup):
    return DeadTime(holdoff=holdoff(setup), detect=detect(setup), **quench_off(setup))
