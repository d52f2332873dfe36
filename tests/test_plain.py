# ------------------------------------------------------------------------------
# test_plain.py  the plain constraint deck, the constraint check's second simulation
# ------------------------------------------------------------------------------
from pathlib import Path

import pytest

from katrace import KatraceError, corners, ngspice
from katrace.check import plain
from test_flop import pwl

VDD   = 1.8
FACTS = {"slew_lower_threshold_pct_rise": 20.0, "slew_upper_threshold_pct_rise": 80.0,
         "slew_lower_threshold_pct_fall": 20.0, "slew_upper_threshold_pct_fall": 80.0, "slew_derate_from_library": 1.0}
SETUP = plain.Point("setup_rising", "rise", 0.5, 0.5, 105e-12)
HOLD  = plain.Point("hold_rising", "fall", 0.01, 0.01, -54e-12)


def found(point, level, delay=None, first=None):
    values = {"p0_a": (1 - point.expected()) * VDD if first is None else first, "p0_q": level}
    if delay is not None:
        values["p0_d"] = delay
    return values


def test_probe_just_past_half_the_supply_stores():
    assert plain.judge(SETUP, found(SETUP, 0.5001 * VDD, 2e-10), "p0", VDD, 2e-10) == (True, 2e-10)
    assert not plain.judge(SETUP, found(SETUP, 0.4999 * VDD, 2e-10), "p0", VDD, 2e-10)[0]
    # hold of a falling D stores the high level before D's edge
    assert HOLD.expected() == 1 and plain.judge(HOLD, found(HOLD, 0.5001 * VDD, 2e-10), "p0", VDD, 2e-10)[0]
    low = plain.Point("hold_rising", "rise", 0.01, 0.01, -54e-12)
    assert low.expected() == 0 and plain.judge(low, found(low, 0.4999 * VDD, 2e-10), "p0", VDD, 2e-10)[0]
    assert not plain.judge(low, found(low, 0.5001 * VDD, 2e-10), "p0", VDD, 2e-10)[0]


def test_probe_whose_q_never_settles_did_not_store():
    # Q still on the wrong side of half the supply as the window closes, whether or not it crossed.
    assert plain.judge(SETUP, found(SETUP, 0.3 * VDD, 2e-10), "p0", VDD, 2e-10) == (False, 2e-10)
    assert plain.judge(SETUP, found(SETUP, 0.3 * VDD), "p0", VDD, 2e-10) == (False, None)


def test_stored_probe_without_a_crossing_and_q_away_from_its_start_fail():
    with pytest.raises(KatraceError, match="never crossed"):
        plain.judge(SETUP, found(SETUP, VDD), "p0", VDD, 2e-10)
    assert plain.judge(SETUP, found(SETUP, VDD, 2e-10, 0.0999 * VDD), "p0", VDD, 2e-10)[0]
    with pytest.raises(KatraceError, match="before the probed clock edge"):
        plain.judge(SETUP, found(SETUP, VDD, 2e-10, 0.1001 * VDD), "p0", VDD, 2e-10)


def test_pushout_just_past_ten_percent():
    assert plain.judge(SETUP, found(SETUP, VDD, 1.0999 * 2e-10), "p0", VDD, 2e-10)[0]
    assert not plain.judge(SETUP, found(SETUP, VDD, 1.1001 * 2e-10), "p0", VDD, 2e-10)[0]


def test_garbled_or_missing_measure_fails():
    names = ["p0_d", "p0_a", "p0_q"]
    good = "p0_d = 1.2e-10 targ= 1e-9 trig= 1e-9\np0_a = 0.0\np0_q = 1.8\n"
    assert ngspice.values(good, names, optional=["p0_d"])["p0_q"] == 1.8
    with pytest.raises(KatraceError, match="measure p0_q failed"):
        ngspice.values(good.replace("p0_q = 1.8", "p0_q = 1,8V"), names, optional=["p0_d"])
    with pytest.raises(KatraceError, match="measure p0_a failed"):
        ngspice.values(good.replace("p0_a = 0.0\n", ""), names, optional=["p0_d"])
    with pytest.raises(KeyError):
        plain.judge(SETUP, {"p0_q": VDD, "p0_d": 2e-10}, "p0", VDD, 2e-10)


@pytest.mark.parametrize("outcomes, expected", [
    ([False, False, True, True], (2, 3, 0)),
    ([False, True, False, True, True], (3, 4, 1)),
    ([True, False, False, True], (3, 4, 1)),
    ([False, False, False], None),
    ([True, True], None),
])
def test_change_goes_on_from_the_last_fail(outcomes, expected):
    offsets = [float(at) for at in range(1, len(outcomes) + 1)]
    assert plain.change(offsets, outcomes) == (None if expected is None else (float(expected[0]), float(expected[1]),
                                                                                expected[2]))


def test_share_just_past_five_percent_and_two_ps():
    assert plain.share(105.249e-12, 100.25e-12) < 1 < plain.share(105.27e-12, 100.25e-12)
    assert plain.share(-53.549e-12, -51e-12) < 1 < plain.share(-53.551e-12, -51e-12)
    assert plain.share(10.999e-12, 9e-12) < 1 < plain.share(11.001e-12, 9e-12)


def test_grid_point_is_a_point_of_the_table_and_the_same_each_time():
    table = {"index_1": [0.01, 0.5, 1.5], "index_2": [0.01, 0.25, 1.5],
             "values": [[0.10, 0.11, 0.12], [0.13, 0.14, 0.15], [0.16, 0.17, 0.18]]}
    point = plain.grid_point("case_flop", "setup_rising", "fall_constraint", table)
    assert point == plain.grid_point("case_flop", "setup_rising", "fall_constraint", table)
    i, j = table["index_1"].index(point.clock), table["index_2"].index(point.data)
    assert point.table == pytest.approx(table["values"][i][j] * 1e-9) and point.edge == "fall"


def setting(tmp_path):
    netlist = tmp_path / "flop.spice"
    netlist.write_text(".subckt case_flop CLK D VGND VNB VPB VPWR Q\n.ends\n")
    return plain.setting("case_flop", corners.corner("tt_025C_1v80"), FACTS, netlist, 0.0005)


def test_probe_starts_from_a_first_clock_pulse_without_a_preset(tmp_path):
    chosen = setting(tmp_path)
    assert chosen.ports == ("clk", "d", "vgnd", "vnb", "vpb", "vpwr", "q") and chosen.load == pytest.approx(5e-16)
    for point, moves in ((SETUP, 1), (HOLD, 2)):
        text, names = plain.lines(chosen, point, "p0", 0.0, 1e-9)
        clock, data = pwl(text, "clk")[1], pwl(text, "d")[1]
        steps = lambda values: sum(a != b for a, b in zip(values, values[1:]))
        assert steps(clock) == 3 and steps(data) == moves and data[0] == (1 - point.expected()) * VDD
        assert not [line for line in text if "pre" in line] and names == ["p0_d", "p0_a", "p0_q"]
        assert any(" rise=2 " in line for line in text)
    deck = plain.deck(chosen, plain.lines(chosen, HOLD, "p0", 0.0, 1e-9)[0])
    assert "method=gear reltol=1e-5" in deck and f'.lib "{chosen.section}" tt' in deck
    assert chosen.section.name == "sky130.lib.spice"


def test_setting_without_its_subcircuit_fails(tmp_path):
    netlist = tmp_path / "flop.spice"
    netlist.write_text(".subckt other A Y\n.ends\n")
    with pytest.raises(KatraceError, match="no subcircuit case_flop"):
        plain.setting("case_flop", corners.corner("tt_025C_1v80"), FACTS, netlist, 0.0005)
    with pytest.raises(KatraceError, match="no netlist"):
        plain.setting("case_flop", corners.corner("tt_025C_1v80"), FACTS, tmp_path / "none.spice", 0.0005)


def test_plain_deck_at_one_point_and_a_table_just_past_the_bound(kit, tmp_path):
    # The setup of a rising D of dfxtp_1 at tt_025C_1v80 at clock and data slews of 0.5 ns, in
    # one round of four parts around 106 ps: a real run of the deck, short enough for the tests.
    from katrace.netlist import cell_set, write
    flop = cell_set()["sky130_fd_sc_hd__dfxtp_1"]
    netlist = write(flop, kit, tmp_path)
    chosen = plain.setting(flop.name, corners.corner("tt_025C_1v80"), FACTS, netlist, 0.0005, kit)
    point = plain.Point("setup_rising", "rise", 0.5, 0.5, 106e-12)
    (row,) = plain.check(chosen, [point], tmp_path / "build", 1, rounds=1, divisions=4)
    assert not row["fell_back"] and row["probes"] == 6
    assert 100 < row["plain_ns"] * 1e3 <= 108.65 and 250 < row["reference_ns"] * 1e3 < 350
    value = row["plain_ns"] * 1e-9
    bound = max(0.05 * abs(value), 2e-12)
    assert plain.share(value + 0.999 * bound, value) < 1 < plain.share(value + 1.001 * bound, value)
    assert Path(tmp_path / "build" / "run").is_dir()
