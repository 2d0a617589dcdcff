"""Command bench of the long record: the channel at minimum hold-off and reset in a seeded Poisson train.
Prints the photons and the count pulses of the train and leaves the photon times in photons.txt."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import poisson_train  # noqa: E402
from model import channel, spice  # noqa: E402
from model.waveform import MeasurementError, crossings, value_at  # noqa: E402

START = 40e-9
TAIL = 60e-9


def measure(table, vdd, arrivals, start, duration):
    """Photons and count pulses from the start of the train to its end, each count pulse by its rise through
    vdd/2. The channel must be armed when the train starts and again when the run ends, so that no count of
    the train is still to come."""
    time, half = table["time"], vdd / 2
    if value_at(time, table["v(xdut.hold)"], start) > half:
        raise MeasurementError("the channel was not armed when the train started")
    if table["v(xdut.hold)"][-1] > half or table["v(count)"][-1] > half:
        raise MeasurementError("the channel was still busy when the run ended")
    photons = crossings(time, table["v(photon)"], 0.5, "rise")
    photons = photons[photons >= start]
    if photons.size != arrivals.size or np.any(np.abs(photons - arrivals) > 50e-12):
        raise MeasurementError(f"{photons.size} photon edges in the run, {arrivals.size} in the train")
    if arrivals.size and arrivals[-1] >= start + duration:
        raise MeasurementError("a photon lies beyond the end of the train")
    counts = crossings(time, table["v(count)"], half, "rise")
    return photons.size, np.count_nonzero(counts >= start)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rate", type=float, required=True)
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--duration", type=float, required=True)
    options = parser.parse_args(argv)
    try:
        setup = spice.Setup.from_environment()
        arrivals = poisson_train.arrivals(options.seed, START, [(options.rate, options.duration)])
        # the edge crossing of each source pulse, 10 ps after its start
        onsets = arrivals + 10e-12
        np.savetxt(setup.folder / "photons.txt", onsets, fmt="%.12e",
                   header=f"photon onsets in s, seed {options.seed}, {options.rate:g} /s, from {START:g} s "
                          f"for {options.duration:g} s")
        stop = START + options.duration + TAIL
        title = f"bhiqa count loss: Poisson train of {options.rate:g} photons/s, seed {options.seed}"
        deck = channel.deck(setup, 0.0, "short", stop, title, "train", arrivals,
                            "v(photon) v(count) v(xdut.hold)")
        table = spice.run(setup, "train", deck)
        photons, counts = measure(table, setup.vdd, onsets, START, options.duration)
    except (spice.SimulationError, MeasurementError, ValueError) as problem:
        print(f"count loss train stopped: {problem}", file=sys.stderr)
        return 1
    print(f"photons = {photons}")
    print(f"counts = {counts}")
    print(f"duration_us = {options.duration * 1e6:.6g}")
    print(f"true_rate_mcps = {photons / options.duration / 1e6:.6g}")
    print(f"counted_rate_mcps = {counts / options.duration / 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
