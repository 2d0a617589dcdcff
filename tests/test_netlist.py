import pytest

from model import netlist
from model.spice import SimulationError


def test_instances_by_pattern(cases):
    text = netlist.instances(cases / "bhiqa_part.spice", [r"xdelay\d*", "xpulse", "xl3"])
    lines = text.splitlines()
    assert [line.split()[0] for line in lines] == ["xdelay1", "xdelay2", "xpulse", "xl3", "xcq3"]
    assert "xpulse set3 qoff qoffd2 vdd 0 sg13g2_and2_1" in lines
    assert all(" vss" not in line for line in lines)


def test_renamed_nodes_drop_their_wire_estimate(cases):
    text = netlist.instances(cases / "bhiqa_part.spice", ["xactive", "xl3"], {"eq": "expired", "q3": "low"})
    assert "xactive active q1b expired vdd 0 sg13g2_nor2_1" in text
    assert "xceq" not in text and "xcq3" not in text and "xcq1" not in text


def test_inline_comment_is_not_nodes(cases):
    text = netlist.instances(cases / "bhiqa_part.spice", ["xactive"], {"eq": "expired"})
    assert text.splitlines()[0] == "xactive active q1b expired vdd 0 sg13g2_nor2_1"
    assert "xcq3" not in text


def test_missing_instance_fails(cases):
    with pytest.raises(SimulationError):
        netlist.instances(cases / "bhiqa_part.spice", ["xl3", "xhlshift"])


def test_subcircuit_without_includes(cases):
    text = netlist.subcircuit(cases / "bhiqa_part.spice")
    assert ".include" not in text
    assert ".subckt bhiqa anode" in text and ".ends bhiqa" in text


def test_other_subcircuit_fails(tmp_path):
    source = tmp_path / "other.spice"
    source.write_text(".subckt other a b\n.ends\n")
    with pytest.raises(SimulationError):
        netlist.subcircuit(source)


def test_without_keeps_the_rest(cases):
    text = netlist.without(cases / "bhiqa_part.spice", [r"xdelay\d*", "xactive"], {"q3": "done"})
    names = [line.split()[0] for line in text.splitlines()]
    assert names == ["xpulse", "xl3", "xcq3", "xcq1", "xceq"]
    assert "xl3 set3 reset3 done q3b vdd 0 srlatch" in text
    with pytest.raises(SimulationError):
        netlist.without(cases / "bhiqa_part.spice", ["xhlshift"])


def test_symbol_directions(cases):
    assert netlist.symbol_directions(cases / "srlatch.sym") == {"s": "in", "r": "in", "q": "out", "qb": "out",
                                                                 "vdd": "inout", "vss": "inout"}
    with pytest.raises(SimulationError):
        netlist.symbol_directions(cases / "bhiqa_part.spice")


PORTS = {"srlatch": ["s", "r", "q", "qb", "vdd", "vss"]}
DIRECTIONS = {"srlatch": {"s": "in", "r": "in", "q": "out", "qb": "out", "vdd": "inout", "vss": "inout"}}


def test_subcircuit_ports():
    text = "* cells\n.subckt srlatch s r q qb vdd vss\nXM1 a b c d sg13_lv_nmos w=1u\n.ends\n"
    assert netlist.subcircuit_ports(text) == PORTS


def test_undriven_inputs():
    text = "xl3 set3 reset3 q3 q3b vdd 0 srlatch\nxr3 reset3 er gated vdd 0 sg13g2_or2_1\nxcq3 q3 0 cparasitic C=5f\n"
    assert netlist.undriven(text, PORTS, DIRECTIONS, {"vdd", "0", "set3", "er", "gated"}) == []
    assert netlist.undriven(text, PORTS, DIRECTIONS, {"vdd", "0", "set3"}) == ["er (xr3)", "gated (xr3)"]
    assert netlist.undriven(text, PORTS, DIRECTIONS, {"vdd", "0", "er", "gated"}) == ["set3 (xl3)"]


def test_undriven_needs_known_ports():
    with pytest.raises(SimulationError):
        netlist.undriven("xl3 s r q qb vdd 0 srlatch\n", {}, DIRECTIONS, set())
    with pytest.raises(SimulationError):
        netlist.undriven("xl3 s r q vdd 0 srlatch\n", PORTS, DIRECTIONS, set())
