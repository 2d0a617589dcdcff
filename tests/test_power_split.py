import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import power_split  # noqa: E402

CHANNEL = """.include ../build/netlist/sense.spice
.subckt bhiqa anode vq vqd vql vdd vss gate
xgatebuf gated gate vdd vss sg13g2_buf_2 $ x2
xsense anode pass hold ctrls det vpass vqd vdd vss sense
xlvlshift set2 reset2 q2 q2b vqd vql vss lvlshift
xcanode anode vss cparasitic C=30f
.ends bhiqa
"""

BENCH = """bhiqa power: both 1.2 V domains
.include ../spice/bhiqa.spice
.include spad.spice
.control
tran 50p 330n
print logic_power_uw
.endc
.end
"""


def test_each_instance_fed_through_its_own_sources():
    text, feeds = power_split.split(CHANNEL)
    assert feeds == [("xgatebuf", "vdd"), ("xsense", "vqd"), ("xsense", "vdd"), ("xlvlshift", "vqd"),
                     ("xlvlshift", "vql")]
    assert "xsense anode pass hold ctrls det vpass vqd_xsense vdd_xsense vss sense" in text
    assert "vfeed_xlvlshift_vql vql vql_xlvlshift 0" in text
    assert "xcanode anode vss cparasitic C=30f" in text
    assert text.startswith(".subckt bhiqa anode vq vqd vql vdd vss gate")


def test_deck_measures_each_feed_over_the_window():
    text = power_split.deck(CHANNEL, BENCH, "125n", "325n")
    assert ".include ../spice/bhiqa.spice" not in text and ".include spad.spice" in text
    assert "let power_xsense_vqd = v(vqd) * i(v.xdut.vfeed_xsense_vqd) * 1e6" in text
    assert "meas tran power_xlvlshift_vql_uw avg power_xlvlshift_vql from=125n to=325n" in text
    assert text.index("print logic_power_uw") < text.index("print power_xgatebuf_vdd_uw") < text.index(".endc")


def test_relative_includes_moved_to_the_deck_folder():
    text = power_split.relocated(".include spad.spice\n.include /abs/x.spice\n", "benches", "build/power")
    assert text == ".include ../../benches/spad.spice\n.include /abs/x.spice\n"


def test_table_sums_blocks_and_rails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("logic_power_uw = 10\npower_xsense_vdd_uw = 6.0\npower_xsense_vqd_uw = 1.0\n"
                   "power_xgatelate1_vdd_uw = 0.5\npower_xgatelate2_vdd_uw = 0.25\n"
                   "power_xlvlshift_vql_uw = -0.5\npower_xlvlshift_vqd_uw = 2.0\n")
    lines = power_split.table(power_split.read_run(log))
    assert lines[2] == "| sense and vpass pump | 6.00 | 1.00 | 0.00 | 7.00 | 76% |"
    assert lines[3] == "| low-to-high translator (L2) | 0.00 | 2.00 | -0.50 | 1.50 | 16% |"
    assert lines[4] == "| Gate delay of L1 | 0.75 | 0.00 | 0.00 | 0.75 | 8% |"
    assert lines[-1] == "| all | 6.75 | 3.00 | -0.50 | 9.25 | 100% |"


def test_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(power_split.SplitError):
        power_split.split(".subckt other a b\n.ends other\n")
    with pytest.raises(power_split.SplitError):
        power_split.split(".subckt bhiqa a\nxc a 0 cparasitic C=1f\n.ends bhiqa\n")
    log = tmp_path / "run.log"
    log.write_text("power_xsense_vdd_uw = high\n")
    with pytest.raises(power_split.SplitError):
        power_split.read_run(log)
    with pytest.raises(power_split.SplitError):
        power_split.block_of("vsomething")
    assert power_split.main(["power_split.py", "table", str(tmp_path / "absent.log")]) == 1
