import numpy as np
import pytest

from model import channel
from model.waveform import MeasurementError

VDD = 1.2
VQ = 2.5


def pulse(time, onsets):
    points = [(0, 0)] + [point for onset in onsets for point in
                         [(onset, 0), (onset + 20e-12, 1), (onset + 200e-12, 1), (onset + 220e-12, 0)]]
    return np.interp(time, *zip(*points))


def run(released_at, settled_at, end=80e-9, held_again=False):
    time = np.linspace(0, end, int(end / 10e-12) + 1)
    hold = np.where((time > 30.5e-9) & (time < released_at), VDD, 0.0)
    if held_again:
        hold[time > end - 5e-9] = VDD
    anode = np.interp(time, [0, 30e-9, 31e-9, settled_at - 1e-9, settled_at + 1e-9], [0, 0, 2.5, 2.5, 0])
    return {"time": time, "v(photon)": pulse(time, [30e-9]), "v(xdut.hold)": hold, "v(anode)": anode}


def test_clamp_release_sets_the_dead_time():
    cycle = channel.measure(run(42e-9, 39e-9), VDD, VQ)
    assert cycle.dead == pytest.approx(11.99e-9, abs=5e-12)
    assert cycle.acceptance == pytest.approx(8.39e-9, abs=5e-12)


def test_late_anode_sets_the_dead_time():
    cycle = channel.measure(run(39e-9, 42e-9), VDD, VQ)
    assert cycle.dead == pytest.approx(12.95e-9, abs=5e-12)
    assert cycle.acceptance == pytest.approx(11.39e-9, abs=5e-12)


def test_clamp_held_again_fails():
    with pytest.raises(MeasurementError):
        channel.measure(run(42e-9, 39e-9, held_again=True), VDD, VQ)


def test_not_armed_at_the_photon_fails():
    table = run(42e-9, 39e-9)
    table["v(xdut.hold)"] = np.where(table["time"] < 42e-9, VDD, 0.0)
    with pytest.raises(MeasurementError):
        channel.measure(table, VDD, VQ)


def test_no_release_within_the_run_fails():
    with pytest.raises(MeasurementError):
        channel.measure(run(90e-9, 39e-9), VDD, VQ)


def test_no_photon_fails():
    table = run(42e-9, 39e-9)
    table["v(photon)"] = np.zeros(table["time"].size)
    with pytest.raises(MeasurementError):
        channel.measure(table, VDD, VQ)


def test_anode_never_lifted_fails():
    table = run(42e-9, 39e-9)
    table["v(anode)"] = np.minimum(table["v(anode)"], 2.2)
    with pytest.raises(MeasurementError):
        channel.measure(table, VDD, VQ)


def late_run(second=37e-9, counts=(30.8e-9, 40.3e-9)):
    """Anode lifted by 31 ns, below the excess bias at 36.11 ns, clamp released at 40 ns."""
    time = np.linspace(0, 60e-9, 60001)
    hold = np.where((time > 30.5e-9) & (time < 40e-9), VDD, 0.0)
    anode = np.interp(time, [0, 30e-9, 31e-9, 36e-9, 36.5e-9], [0, 0, 2.5, 2.5, 0.3])
    count = sum(np.where((time > start) & (time < start + 3e-9), VDD, 0.0) for start in counts)
    return {"time": time, "v(photon)": pulse(time, [30e-9, second]), "v(xdut.hold)": hold, "v(anode)": anode,
            "v(count)": count}


def test_late_count_is_referred_to_the_release():
    assert channel.measure_late(late_run(), VDD, VQ) == pytest.approx(-0.49e-9, abs=5e-12)
    assert channel.measure_late(late_run(counts=(30.6e-9, 41.2e-9)), VDD, VQ) == pytest.approx(0.61e-9, abs=5e-12)


@pytest.mark.parametrize("second", [35.5e-9, 40.5e-9])
def test_second_photon_outside_the_window_fails(second):
    with pytest.raises(MeasurementError, match="second photon"):
        channel.measure_late(late_run(second=second), VDD, VQ)


@pytest.mark.parametrize("counts", [(30.8e-9,), (30.8e-9, 40.3e-9, 45e-9), (30.8e-9, 36.5e-9)])
def test_late_count_missing_or_doubled_fails(counts):
    with pytest.raises(MeasurementError, match="counts after"):
        channel.measure_late(late_run(counts=counts), VDD, VQ)


def test_late_photon_placed_in_the_window():
    source = channel.photon_source([30e-9, 37.25e-9])
    assert source.splitlines() == ["vphoton photon 0 pwl(0 0", "+ 3e-08 0 3.002e-08 1 3.02e-08 1 3.022e-08 0",
                                   "+ 3.725e-08 0 3.727e-08 1 3.745e-08 1 3.747e-08 0", "+ )"]
