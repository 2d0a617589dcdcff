import numpy as np
import pytest

from model import channel
from model.waveform import MeasurementError

VDD = 1.2


def run(released_at, settled_at, end=80e-9, held_again=False):
    time = np.linspace(0, end, int(end / 10e-12) + 1)
    photon = np.interp(time, [0, 30e-9, 30.02e-9, 30.2e-9, 30.22e-9], [0, 0, 1, 1, 0])
    hold = np.where((time > 30.5e-9) & (time < released_at), VDD, 0.0)
    if held_again:
        hold[time > end - 5e-9] = VDD
    anode = np.interp(time, [0, 30e-9, 31e-9, settled_at - 1e-9, settled_at + 1e-9], [0, 0, 2.5, 2.5, 0])
    return {"time": time, "v(photon)": photon, "v(xdut.hold)": hold, "v(anode)": anode}


def test_clamp_release_sets_the_dead_time():
    assert channel.measure(run(42e-9, 39e-9), VDD) == pytest.approx(11.99e-9, abs=5e-12)


def test_late_anode_sets_the_dead_time():
    assert channel.measure(run(39e-9, 42e-9), VDD) == pytest.approx(12.95e-9, abs=5e-12)


def test_clamp_held_again_fails():
    with pytest.raises(MeasurementError):
        channel.measure(run(42e-9, 39e-9, held_again=True), VDD)


def test_not_armed_at_the_photon_fails():
    table = run(42e-9, 39e-9)
    table["v(xdut.hold)"] = np.where(table["time"] < 42e-9, VDD, 0.0)
    with pytest.raises(MeasurementError):
        channel.measure(table, VDD)


def test_no_release_within_the_run_fails():
    with pytest.raises(MeasurementError):
        channel.measure(run(90e-9, 39e-9), VDD)


def test_no_photon_fails():
    table = run(42e-9, 39e-9)
    table["v(photon)"] = np.zeros(table["time"].size)
    with pytest.raises(MeasurementError):
        channel.measure(table, VDD)
