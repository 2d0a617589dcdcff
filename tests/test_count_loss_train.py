import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import count_loss_train  # noqa: E402
from model.waveform import MeasurementError  # noqa: E402

VDD = 1.2
START = 40e-9


def train(onsets, counts, hold_spans, end=200e-9):
    time = np.linspace(0, end, int(end / 10e-12) + 1)
    photon = sum(np.interp(time, [onset - 10e-12, onset + 10e-12, onset + 190e-12, onset + 210e-12], [0, 1, 1, 0])
                 for onset in onsets)
    count = sum(np.where((time > rise) & (time < rise + 2e-9), VDD, 0.0) for rise in counts)
    hold = np.zeros(time.size)
    for begin, release in hold_spans:
        hold[(time > begin) & (time < release)] = VDD
    return {"time": time, "v(photon)": photon, "v(count)": count, "v(xdut.hold)": hold}


def test_photons_and_counts_in_the_train():
    onsets = np.array([50e-9, 53e-9, 80e-9, 120e-9])
    table = train(onsets, [20e-9, 50.8e-9, 80.8e-9, 120.8e-9], [(0, 10e-9), (50.5e-9, 58e-9), (80.5e-9, 88e-9),
                                                             (120.5e-9, 128e-9)])
    assert count_loss_train.measure(table, VDD, onsets, START, 100e-9) == (4, 3)


def test_train_must_start_armed():
    onsets = np.array([50e-9])
    table = train(onsets, [50.8e-9], [(0, 45e-9)])
    with pytest.raises(MeasurementError, match="not armed"):
        count_loss_train.measure(table, VDD, onsets, START, 100e-9)


def test_run_must_end_armed():
    onsets = np.array([50e-9, 190e-9])
    table = train(onsets, [50.8e-9, 190.8e-9], [(50.5e-9, 58e-9), (190.5e-9, 201e-9)])
    with pytest.raises(MeasurementError, match="still busy"):
        count_loss_train.measure(table, VDD, onsets, START, 160e-9)


@pytest.mark.parametrize("expected", [np.array([50e-9]), np.array([50e-9, 80.2e-9]), np.array([50e-9, 80e-9, 90e-9])])
def test_photon_edges_must_match_the_train(expected):
    table = train(np.array([50e-9, 80e-9]), [50.8e-9, 80.8e-9], [])
    with pytest.raises(MeasurementError, match="photon edges"):
        count_loss_train.measure(table, VDD, expected, START, 100e-9)


def test_photon_beyond_the_train_fails():
    onsets = np.array([50e-9, 150e-9])
    table = train(onsets, [50.8e-9, 150.8e-9], [])
    with pytest.raises(MeasurementError, match="beyond"):
        count_loss_train.measure(table, VDD, onsets, START, 100e-9)
