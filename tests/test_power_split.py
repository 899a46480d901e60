"""Tests of the power split: the core's rewrite, the deck's measures and the figures, on known netlists and logs."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from power_split import SplitError, figures, read_printed, split_core, split_deck, split_top  # noqa: E402

CORE = """* core
.subckt anitrak_core vdd vss in out
+ probe
Xone vdd vss in mid cell_one
* wire load
Xtwo mid out vss cell_two
Xthree vss vdd out cell_three w=2
Cw_mid mid vss 10f $ wire
.ends
"""

DECK = """* power
.include ../spice/anitrak.spice
.include include/fixture.inc
xdut vdd 0 in out anitrak
.control
save i(vsup) v(vdd)
tran 50p 1.05u 0 100p
meas tran isup avg i(vsup) from=0.25u to=1.05u
meas tran vsupply avg v(vdd) from=0.25u to=1.05u
print power_mw
.endc
.end
"""


def test_each_supply_pin_gets_its_own_source_and_nothing_else_moves():
    netlist, instances = split_core(CORE)
    assert instances == ["xone", "xthree"]
    lines = netlist.splitlines()
    assert lines[0] == ".subckt anitrak_core vdd vss in out probe"
    assert "vblock_xone vdd vdd_xone 0" in lines
    assert "Xone vdd_xone vss in mid cell_one" in lines
    assert "Xthree vss vdd_xthree out cell_three w=2" in lines
    assert "Xtwo mid out vss cell_two" in lines
    assert "Cw_mid mid vss 10f $ wire" in lines
    assert lines[-1] == ".ends"


def test_an_element_on_the_supply_outside_a_block_is_refused():
    with pytest.raises(SplitError, match="outside any block"):
        split_core(CORE.replace("Cw_mid mid vss", "Cw_mid mid vdd"))


def test_a_core_without_blocks_on_the_supply_or_without_the_core_is_refused():
    with pytest.raises(SplitError, match="no block"):
        split_core(CORE.replace("Xone vdd", "Xone vss").replace("Xthree vss vdd", "Xthree vss vss"))
    with pytest.raises(SplitError, match="0 definitions"):
        split_core(CORE.replace("anitrak_core", "other_core"))
    with pytest.raises(SplitError, match="no .ends"):
        split_core(CORE.replace(".ends", ""))


def test_the_top_level_takes_the_split_core_once():
    top = "* top\n.include anitrak_core.spice\n.subckt anitrak vdd\n.ends\n"
    assert split_top(top, "SPLIT\n") == "* top\nSPLIT\n.subckt anitrak vdd\n.ends\n"
    with pytest.raises(SplitError):
        split_top("* top\n.subckt anitrak vdd\n.ends\n", "SPLIT\n")


def test_the_deck_measures_each_block_over_the_bench_window():
    deck = split_deck(DECK, "TOP", ["xone", "xthree"], "/h.spice", "/n.spice", "/project/benches")
    lines = deck.splitlines()
    assert lines[:4] == ["* power", ".include /h.spice", ".include /n.spice", "TOP"]
    assert ".include /project/benches/include/fixture.inc" in lines
    assert "save i(vsup) v(vdd) i(v.xdut.xcore.vblock_xone) i(v.xdut.xcore.vblock_xthree)" in lines
    assert "meas tran block_xone avg i(v.xdut.xcore.vblock_xone) from=0.25u to=1.05u" in lines
    printed = lines.index("print isup vsupply block_xone block_xthree")
    assert printed > lines.index("meas tran vsupply avg v(vdd) from=0.25u to=1.05u")
    assert lines[printed + 1] == "print power_mw"
    assert lines.count("print isup vsupply block_xone block_xthree") == 1


def test_the_split_is_printed_before_a_later_run_replaces_the_plot():
    later = DECK.replace("print power_mw\n", "print power_mw\nalter vtst dc = 1.8\ntran 50p 1.05u 0 100p\n"
                         "meas tran isup_test avg i(vsup) from=0.25u to=1.05u\nprint power_test_mw\n")
    lines = split_deck(later, "TOP", ["xone"], "/h.spice", "/n.spice", "/b").splitlines()
    printed = lines.index("print isup vsupply block_xone")
    assert lines.count("print isup vsupply block_xone") == 1
    assert lines.index("meas tran vsupply avg v(vdd) from=0.25u to=1.05u") < printed < lines.index("alter vtst dc = 1.8")
    without_print = DECK.replace("print power_mw\n", "")
    lines = split_deck(without_print, "TOP", ["xone"], "/h.spice", "/n.spice", "/b").splitlines()
    assert lines[lines.index("print isup vsupply block_xone") + 1] == ".endc"


def test_a_deck_without_the_supply_average_is_refused():
    with pytest.raises(SplitError):
        split_deck(DECK.replace("meas tran isup", "meas tran iavg"), "TOP", ["xone"], "h", "n", "/b")
    with pytest.raises(SplitError):
        split_deck(DECK.replace("save i(vsup) v(vdd)\n", ""), "TOP", ["xone"], "h", "n", "/b")
    with pytest.raises(SplitError):
        split_deck(DECK.replace(".endc\n", ""), "TOP", ["xone"], "h", "n", "/b")


def test_known_currents_add_up_and_a_sign_error_shows():
    log = ("isup               =  -4.000000e-03 from=  2.5e-07 to=  1.05e-06\n"
           "isup = -4.000000e-03\nvsupply = 1.800000e+00\n"
           "block_xone = 3.000000e-03\nblock_xthree = 1.000000e-03\n")
    values = read_printed(log, ["isup", "vsupply", "block_xone", "block_xthree"])
    result = figures(values, ["xone", "xthree"])
    assert result["xone_ma"] == pytest.approx(3.0)
    assert result["xthree_ma"] == pytest.approx(1.0)
    assert result["sum_ma"] == pytest.approx(4.0)
    assert result["total_ma"] == pytest.approx(4.0)
    assert result["power_mw"] == pytest.approx(7.2)
    assert result["split_error_pct"] == pytest.approx(0.0)

    values["block_xthree"] = -1.0e-3
    assert figures(values, ["xone", "xthree"])["split_error_pct"] == pytest.approx(50.0)
    values["isup"] = 4.0e-3
    with pytest.raises(SplitError, match="no current"):
        figures(values, ["xone", "xthree"])


def test_a_missing_twice_printed_or_garbled_value_fails():
    with pytest.raises(SplitError, match="0 printed values of block_xone"):
        read_printed("isup = -4e-3\n", ["isup", "block_xone"])
    with pytest.raises(SplitError, match="2 printed values"):
        read_printed("isup = -4e-3\nisup = -4e-3\n", ["isup"])
    with pytest.raises(SplitError, match="0 printed values"):
        read_printed("isup = -4e-3x\n", ["isup"])
