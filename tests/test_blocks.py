import numpy as np
import pytest

from model import blocks
from model.waveform import MeasurementError

VDD = 1.2


def edge(time, at, rising=True, width=20e-12):
    """A logic edge through vdd/2 at the given time."""
    step = np.clip((time - at) / width + 0.5, 0, 1) * VDD
    return step if rising else VDD - step


def test_trip_from_the_node_sweep():
    node = np.linspace(0, VDD, 1201)
    out = VDD / (1 + np.exp(-(node - 0.45) / 0.005))
    trip, swept, current = blocks.measure_trip({"v-sweep": node, "v(out_trip)": out,
                                                "i(vforce_trip)": 37e-6 - 10e-6 * node}, VDD)
    assert trip == pytest.approx(0.45, abs=1e-4)
    assert current[0] == pytest.approx(37e-6)
    with pytest.raises(MeasurementError):
        blocks.measure_trip({"v-sweep": node, "v(out_trip)": VDD - out, "i(vforce_trip)": node}, VDD)


def test_current_sweep_checks():
    control = np.linspace(0, VDD, 241)
    current = 40e-6 * np.exp(-control / 0.1) + 0.1e-6
    swept, found = blocks.measure_current({"v-sweep": control, "i(vforce_sweep)": current}, VDD)
    assert found == pytest.approx(current)
    with pytest.raises(MeasurementError):
        blocks.measure_current({"v-sweep": control, "i(vforce_sweep)": current - 1e-6}, VDD)
    with pytest.raises(MeasurementError):
        blocks.measure_current({"v-sweep": control[:120], "i(vforce_sweep)": current[:120]}, VDD)


def test_capacitance_from_the_ramp_charge():
    trip = 0.45
    time = np.linspace(0, 15e-9, 15001)
    voltage = np.interp(time, [0, blocks.RAMP_START, blocks.RAMP_START + blocks.RAMP_TIME], [0, 0, trip])
    slope = np.gradient(voltage, time)
    node = np.linspace(0, 1.2, 121)
    node_current = 37e-6 * (1 - 0.1 * node)
    charging = np.interp(voltage, node, node_current)
    table = {"time": time, "v(xdut_short.cap)": voltage,
             "i(vforce_short)": charging - 0.27e-12 * slope, "i(vforce_long)": charging - 1.27e-12 * slope}
    capacitance = blocks.measure_capacitance(table, trip, node, node_current)
    assert capacitance["short"] == pytest.approx(0.27e-12, rel=2e-3)
    assert capacitance["long"] == pytest.approx(1.27e-12, rel=2e-3)

    table["i(vforce_short)"], table["i(vforce_long)"] = table["i(vforce_long)"], table["i(vforce_short)"]
    with pytest.raises(MeasurementError):
        blocks.measure_capacitance(table, trip, node, node_current)


def test_start_charge_of_each_cell():
    time = np.linspace(0, 10e-9, 20001)
    started, ramp, steady, tau = 2.0e-9, 2.05e-9, 5e-6, 0.1e-9
    table = {"time": time}
    for index, charge in enumerate([14e-15, 9e-15]):
        after = time >= ramp
        table[f"v(in_c{index})"] = edge(time, started)
        table[f"v(xdut_c{index}.inb)"] = edge(time, ramp, rising=False)
        table[f"i(vforce_c{index})"] = after * (steady + charge / tau * np.exp(-(time - ramp) / tau))
    charge = blocks.measure_start(table, 2, VDD)
    assert charge == pytest.approx([14e-15, 9e-15], rel=1e-2)


def test_start_controls_end_at_vdd():
    assert blocks.start_controls(1.08) == pytest.approx([0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.08])
    assert blocks.start_controls(1.2)[-2:] == pytest.approx([1.1, 1.2])


def delay_table(out_at):
    time = np.linspace(0, 10e-9, 10001)
    return {"time": time, "v(in_run)": edge(time, 1e-9), "v(xdut_run.inb)": edge(time, 1.1e-9, rising=False),
            "v(xdut_run.cap)": np.clip((time - 1.1e-9) * 0.15e9, 0, 1), "v(out_run)": edge(time, out_at)}


def test_own_delay_of_the_cell():
    assert blocks.measure_delay(delay_table(4.3e-9), VDD, 0.45) == pytest.approx(0.1e-9 + 0.2e-9, abs=2e-12)
    with pytest.raises(MeasurementError):
        blocks.measure_delay(delay_table(3.0e-9), VDD, 0.45)


def test_detect():
    time = np.linspace(0, 14e-9, 14001)
    photon = np.interp(time, [0, 10e-9, 10.02e-9, 10.2e-9, 10.22e-9], [0, 0, 1, 1, 0])
    table = {"time": time, "v(photon)": photon, "v(q1)": edge(time, 10.61e-9)}
    assert blocks.measure_detect(table, VDD) == pytest.approx(0.6e-9, abs=2e-12)
    table["v(q1)"] = edge(time, 9e-9)
    with pytest.raises(MeasurementError):
        blocks.measure_detect(table, VDD)


def quench_off_table(discharge_tau, anode_high=2.5):
    time = np.linspace(0, 41e-9, 41001)
    anode = np.where(time < 17.7e-9, anode_high, 2.5 * np.exp(-(time - 17.7e-9) / discharge_tau))
    return {"time": time, "v(expired)": edge(time, 16e-9) - edge(time, 17.9e-9),
            "v(q3)": edge(time, 17.6e-9) - edge(time, 19.4e-9), "v(er)": edge(time, 19.1e-9),
            "v(hold)": edge(time, 10.3e-9) - edge(time, 19.5e-9), "v(anode)": anode}


def test_quench_off_and_reset():
    parts = blocks.measure_quench_off(quench_off_table(0.2e-9), VDD, 2.5)
    assert parts["nonoverlap"] == pytest.approx(1.6e-9, abs=2e-12)
    assert parts["reset"] == pytest.approx(1.5e-9, abs=2e-12)
    assert parts["arm"] == pytest.approx(0.4e-9, abs=2e-12)
    assert parts["discharge"] == pytest.approx(0.1e-9 + 0.2e-9 * np.log(50), abs=2e-12)
    assert parts["fall"] == pytest.approx(0.1e-9 + 0.2e-9 * np.log(2.5 / 2.0), abs=2e-12)


def test_quench_off_with_a_slow_discharge():
    parts = blocks.measure_quench_off(quench_off_table(1e-9), VDD, 2.5)
    assert parts["discharge"] == pytest.approx(0.1e-9 + 1e-9 * np.log(50), abs=5e-12)
    assert parts["discharge"] > parts["reset"] + parts["arm"]


def test_quench_off_needs_a_charged_anode():
    with pytest.raises(MeasurementError):
        blocks.measure_quench_off(quench_off_table(0.2e-9, anode_high=1.5), VDD, 2.5)


def test_quench_off_needs_an_armed_start():
    table = quench_off_table(0.2e-9)
    table["v(hold)"] = VDD - edge(table["time"], 19.5e-9)
    with pytest.raises(MeasurementError):
        blocks.measure_quench_off(table, VDD, 2.5)


def test_quench_off_needs_a_reset():
    table = quench_off_table(0.2e-9)
    table["v(er)"] = np.zeros(table["time"].size)
    with pytest.raises(MeasurementError):
        blocks.measure_quench_off(table, VDD, 2.5)
