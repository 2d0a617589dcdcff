import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import device_stress  # noqa: E402
import poisson_train  # noqa: E402


def test_train_is_repeatable_sorted_and_spaced():
    first = poisson_train.arrivals(3, 1e-7, [(1e6, 2e-6), (4e7, 1e-6)])
    second = poisson_train.arrivals(3, 1e-7, [(1e6, 2e-6), (4e7, 1e-6)])
    assert np.array_equal(first, second)
    assert np.all(np.diff(first) >= poisson_train.SPACING)
    assert first[0] > 1e-7 and first[-1] < 3.1e-6


def test_train_rates_follow_their_sections():
    times = poisson_train.arrivals(1, 0, [(1e6, 20e-6), (4e7, 20e-6)])
    quiet = np.count_nonzero(times < 20e-6)
    busy = np.count_nonzero(times >= 20e-6)
    assert 10 <= quiet <= 30
    assert 600 <= busy <= 1000


def test_pwl_edges_in_order():
    text = poisson_train.pwl(np.array([1e-9, 5e-9]))
    assert text.startswith("vphoton photon 0 pwl(0 0\n+ 1.000n 0 1.020n 1 1.200n 1 1.220n 0")
    assert "5.000n 0 5.020n 1 5.200n 1 5.220n 0)" in text


def test_devices_follow_the_hierarchy(cases):
    found = {path: (model, nodes) for path, model, nodes in
             device_stress.devices((cases / "stress_netlist.spice").read_text())}
    assert set(found) == {"xdut.x1.xn0", "xdut.x1.xp0", "xdut.x2.xn0", "xdut.x2.xp0", "xdut.xh1"}
    assert found["xdut.x1.xn0"][1] == {"drain": "xdut.mid", "gate": "d", "source": "0", "body": "0"}
    assert found["xdut.x2.xp0"] == ("sg13_lv_pmos", {"drain": "q", "gate": "xdut.mid", "source": "vdd",
                                                     "body": "vdd"})
    assert found["xdut.xh1"][1]["source"] == "0"


def test_worst_device_and_pair(cases):
    rows = device_stress.stress(device_stress.devices((cases / "stress_netlist.spice").read_text()),
                                device_stress.read_ascii_raw(cases / "stress.raw"))
    worst = {path: (value, pair) for path, _, value, pair, _, _ in rows}
    # x2 pMOS: gate at -0.3 V against a drain at 1.5 V
    assert worst["xdut.x2.xp0"] == (pytest.approx(1.8), "gd")
    # x1's nMOS: drain at -0.3 V, gate at 1.2 V
    assert worst["xdut.x1.xn0"] == (pytest.approx(1.5), "gd")
    # the thick-oxide device is ranked by its own limit, so a thin one over 1.45 V comes first
    assert rows[0][1].startswith("sg13_lv") and rows[-1][0] == "xdut.xh1"
    # over 1.45 V only at the middle point, which stands for the 1 ns step before it
    over = {path: time for path, *_, time in rows}
    assert over["xdut.x2.xp0"] == pytest.approx(1e-9) and over["xdut.xh1"] == 0


def test_ranking_in_both_orders():
    found = [("a", "sg13_lv_nmos", {"drain": "x", "gate": "0", "source": "0", "body": "0"}),
             ("b", "sg13_lv_nmos", {"drain": "y", "gate": "0", "source": "0", "body": "0"})]
    waves = {"x": np.array([0.0, 1.0]), "y": np.array([0.0, 1.4]), "time": np.array([0.0, 1e-9])}
    assert [row[0] for row in device_stress.stress(found, waves)] == ["b", "a"]
    assert [row[0] for row in device_stress.stress(found[::-1], waves)] == ["b", "a"]


def test_missing_node_fails(cases):
    found = [("a", "sg13_lv_nmos", {"drain": "absent", "gate": "0", "source": "0", "body": "0"})]
    with pytest.raises(device_stress.StressError, match="absent"):
        device_stress.stress(found, device_stress.read_ascii_raw(cases / "stress.raw"))


def test_garbled_raw_fails(cases, tmp_path):
    garbled = tmp_path / "garbled.raw"
    garbled.write_text((cases / "stress.raw").read_text().replace("\t1.5\n", "\n"))
    with pytest.raises(device_stress.StressError):
        device_stress.read_ascii_raw(garbled)
    with pytest.raises(device_stress.StressError):
        device_stress.read_ascii_raw(cases / "wrdata_text.dat")


def test_mos_with_three_nets_fails():
    with pytest.raises(device_stress.StressError, match="four nets"):
        device_stress.devices("xbad a b c sg13_lv_nmos w=1u\n")


def test_junction_pairs_by_device_type():
    found = [("n", "sg13_lv_nmos", {"drain": "x", "gate": "0", "source": "0", "body": "0"}),
             ("p", "sg13_lv_pmos", {"drain": "x", "gate": "vdd", "source": "vdd", "body": "vdd"})]
    time = np.array([0.0, 1e-9])
    # x 0.5 V below ground: the nMOS drain junction is forward-biased, the pMOS's reverse-biased by 1.7 V
    waves = {"x": np.array([0.0, -0.5]), "vdd": np.array([1.2, 1.2]), "time": time}
    rows = {path: (value, pair, limit) for path, _, value, pair, limit, _ in device_stress.stress(found, waves)}
    assert rows["n"] == (pytest.approx(0.5), "db forward", device_stress.FORWARD_LIMIT)
    assert rows["p"] == (pytest.approx(1.7), "gd", 1.45)
    # x 0.4 V above vdd: now the pMOS drain junction is the forward one
    waves["x"] = np.array([0.0, 1.6])
    rows = {path: (value, pair, limit) for path, _, value, pair, limit, _ in device_stress.stress(found, waves)}
    assert rows["p"] == (pytest.approx(0.4), "db forward", device_stress.FORWARD_LIMIT)
    assert rows["n"][0] == pytest.approx(1.6) and rows["n"][2] == 1.45
