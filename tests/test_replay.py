# ------------------------------------------------------------------------------
# test_replay.py  Liberty replay of the events of a design run
# ------------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from katrace import KatraceError
from katrace.characterise.grid import bilinear, linear
from katrace.check import sequence
from katrace.correlate import design, replay
from katrace.correlate.waves import Edge, Trace
from katrace.netlist import cell_set

ROOT = Path(__file__).resolve().parent.parent
TT   = ROOT / "libs" / "katrace__tt_025C_1v80.lib"

ADDER = "sky130_fd_sc_hd__fa_1"
FLOP  = "sky130_fd_sc_hd__dfxtp_1"

ONE_ADDER = f"""module one_adder(a, b, c, co, s);
  input a;
  input b;
  input c;
  output co;
  output s;
  {ADDER} adder (
    .A(a),
    .B(b),
    .CIN(c),
    .COUT(co),
    .SUM(s)
  );
endmodule
"""

ONE_FLOP = f"""module one_flop(clk, d, q);
  input clk;
  input d;
  output q;
  {FLOP} store (
    .CLK(clk),
    .D(d),
    .Q(q)
  );
endmodule
"""

NS     = 1e-9
WINDOW = (0.0, 20 * NS)
LOADS  = {"s": 0.006e-12, "co": 0.004e-12, "q": 0.008e-12}
SLEW   = 0.09 * NS


@pytest.fixture(scope="module")
def cells():
    return cell_set(ROOT / "cells" / "cells.toml")


@pytest.fixture(scope="module")
def adder(cells):
    return design.parse(ONE_ADDER, cells, "one_adder")


@pytest.fixture(scope="module")
def flop(cells):
    return design.parse(ONE_FLOP, cells, "one_flop")


@pytest.fixture(scope="module")
def books():
    return {cell: sequence.read(TT, cell)[0] for cell in (ADDER, FLOP)}


def quiet(found, **levels):
    """A trace without edges for every instance pin, at the level given by pin name or 0."""
    return {f"{name}/{pin}": Trace(levels.get(pin, 0)) for name, instance in found.instances.items()
            for pin in instance.pins}


def edges(start, *moves, slew=SLEW):
    """A trace from (ns, level) pairs."""
    return Trace(start, [Edge(time * NS, level, slew) for time, level in moves])


def group(book, pin, related, when):
    return next(entry for entry in book.groups
                if entry["pin"] == pin and entry["related"] == related and entry["when"] == when)


def energy(value):
    """A table value of the library, in pJ, as J."""
    return value * 1e-12


# ------------------------------------------------------------------------------
# one event by hand
# ------------------------------------------------------------------------------
def numbers(text, name):
    found = re.search(rf'{name} \("([^)]*)"\);', text, re.S)
    return [[float(value) for value in line.split(",")] for line in re.split(r'",\s*\\\s*"', found[1])]


def test_sum_rise_from_a_by_hand(cells, adder):
    text = TT.read_text()
    cell = text[text.index(f'cell ("{ADDER}")'):]
    pin = cell[cell.index('pin ("SUM")'):]
    opened = pin.index("internal_power ()")
    written = pin[opened:pin.index("fall_power", opened)]
    assert 'related_pin : "A";' in written and 'when : "!B&!CIN";' in written
    index_1, index_2 = numbers(written, "index_1")[0], numbers(written, "index_2")[0]
    values = numbers(written, "values")

    # 30% of the way through the third slew interval, 60% through the third load interval
    slew = index_1[2] + 0.3 * (index_1[3] - index_1[2])
    load = index_2[2] + 0.6 * (index_2[3] - index_2[2])
    hand = (0.7 * 0.4 * values[2][2] + 0.3 * 0.4 * values[3][2]
            + 0.7 * 0.6 * values[2][3] + 0.3 * 0.6 * values[3][3])

    traces = quiet(adder)
    traces["adder/A"] = edges(0, (5.0, 1), slew=slew * NS)
    traces["adder/SUM"] = edges(0, (5.2, 1), slew=0.05 * NS)
    found = replay.replay(adder, cells, TT, traces, {**LOADS, "s": load * 1e-12}, WINDOW)

    assert found.internal["adder"] == pytest.approx(energy(hand), rel=1e-9)
    row, = found.rows
    assert (row.pin, row.edge, row.cause, row.side) == ("SUM", "rise", "A", "!B&!CIN")
    assert row.groups == ('rise_power of pin SUM related to A when "!B&!CIN"',)
    assert row.time == 5.2 * NS and row.slew == slew * NS and row.load == load * 1e-12
    assert (found.uncovered, found.outside, row.note) == (0, 0, "")


# ------------------------------------------------------------------------------
# attribution
# ------------------------------------------------------------------------------
def test_clock_rise_that_switches_q_reads_two_groups(cells, flop, books):
    traces = quiet(flop, D=1)
    traces["store/CLK"] = edges(0, (5.0, 1))
    traces["store/Q"] = edges(0, (5.3, 1))
    found = replay.replay(flop, cells, TT, traces, LOADS, WINDOW)

    row, = found.rows
    assert (row.pin, row.edge, row.cause, row.side, row.load) == ("Q", "rise", "CLK", "!CLK&D&!Q", LOADS["q"])
    assert row.groups == ("rise_power of pin Q related to CLK", 'rise_power of pin CLK when "D&!Q"')
    book = books[FLOP]
    output = group(book, "Q", "CLK", None)["rise_power"]
    clock = group(book, "CLK", "", "D&!Q")["rise_power"]
    table = (bilinear(output["index_1"], output["index_2"], output["values"], 0.09, 0.008)
             + linear(clock["index_1"], clock["values"][0], 0.09))
    assert row.energy == pytest.approx(energy(table), rel=1e-12)
    assert found.internal["store"] == row.energy


def test_clock_edges_that_leave_q_read_the_clock_groups(cells, flop):
    traces = quiet(flop, D=1, Q=1)
    traces["store/CLK"] = edges(0, (5.0, 1), (15.0, 0))
    found = replay.replay(flop, cells, TT, traces, LOADS, WINDOW)
    assert [row.groups for row in found.rows] == [('rise_power of pin CLK when "D&Q"',),
                                                  ('fall_power of pin CLK when "D&Q"',)]
    assert [row.load for row in found.rows] == [None, None]


def test_d_toggle_reads_the_hidden_group_of_d(cells, flop, books):
    traces = quiet(flop, Q=1)
    traces["store/D"] = edges(0, (5.0, 1), (12.0, 0))
    traces["store/CLK"] = edges(0, (10.0, 1))
    found = replay.replay(flop, cells, TT, traces, LOADS, WINDOW)

    low, clock, high = found.rows
    assert (low.pin, low.edge, low.side, low.groups) == ("D", "rise", "!CLK&Q", ('rise_power of pin D when "!CLK&Q"',))
    assert (high.pin, high.edge, high.side, high.groups) == ("D", "fall", "CLK&Q",
                                                             ('fall_power of pin D when "CLK&Q"',))
    table = group(books[FLOP], "D", "", "!CLK&Q")["rise_power"]
    assert low.energy == pytest.approx(energy(linear(table["index_1"], table["values"][0], 0.09)), rel=1e-12)
    assert clock.groups == ('rise_power of pin CLK when "D&Q"',)


def test_edge_that_switches_both_outputs_sums_both_groups(cells, adder, books):
    traces = quiet(adder, CIN=1, SUM=1)
    traces["adder/A"] = edges(0, (5.0, 1))
    traces["adder/COUT"] = edges(0, (5.15, 1))
    traces["adder/SUM"] = edges(1, (5.2, 0))
    found = replay.replay(adder, cells, TT, traces, LOADS, WINDOW)

    assert [(row.pin, row.cause, row.side) for row in found.rows] == [("COUT", "A", "!B&CIN"), ("SUM", "A", "!B&CIN")]
    carry = group(books[ADDER], "COUT", "A", "!B&CIN")["rise_power"]
    total = group(books[ADDER], "SUM", "A", "!B&CIN")["fall_power"]
    both = (bilinear(carry["index_1"], carry["index_2"], carry["values"], 0.09, 0.004)
            + bilinear(total["index_1"], total["index_2"], total["values"], 0.09, 0.006))
    assert found.internal["adder"] == pytest.approx(energy(both), rel=1e-12)
    assert found.uncovered == 0


def test_input_edge_with_no_group_is_uncovered(cells, adder):
    traces = quiet(adder)
    traces["adder/A"] = edges(0, (5.0, 1), slew=None)
    found = replay.replay(adder, cells, TT, traces, LOADS, WINDOW)
    row, = found.rows
    assert found.uncovered == 1 and found.internal["adder"] == 0.0
    assert (row.pin, row.groups, row.note) == ("A", (), "no group covers this edge")


@pytest.mark.parametrize("first, second", [("A", "B"), ("B", "A")])
def test_cause_is_the_latest_input_edge_that_switches_the_output(cells, adder, first, second):
    traces = quiet(adder)
    traces[f"adder/{first}"] = edges(0, (5.0, 1))
    traces[f"adder/{second}"] = edges(0, (5.01, 1))
    traces["adder/SUM"] = edges(0, (5.1, 1), (5.11, 0))
    traces["adder/COUT"] = edges(0, (5.15, 1))
    found = replay.replay(adder, cells, TT, traces, LOADS, WINDOW)
    assert [(row.pin, row.edge, row.cause) for row in found.rows] == [("SUM", "rise", first), ("SUM", "fall", second),
                                                                      ("COUT", "rise", second)]
    assert found.uncovered == 0


@pytest.mark.parametrize("first, second", [("A", "B"), ("B", "A")])
def test_later_edge_that_cannot_switch_the_output_is_passed_over(cells, adder, first, second):
    traces = quiet(adder, A=1, B=1, COUT=1)
    traces[f"adder/{first}"] = edges(1, (5.0, 0))
    traces[f"adder/{second}"] = edges(1, (5.003, 0))
    traces["adder/COUT"] = edges(1, (5.1, 0))
    found = replay.replay(adder, cells, TT, traces, LOADS, WINDOW)
    carry = next(row for row in found.rows if row.pin == "COUT")
    assert (carry.cause, carry.side) == (first, "B&!CIN" if first == "A" else "A&!CIN")
    assert found.uncovered == 1


# ------------------------------------------------------------------------------
# states and leakage
# ------------------------------------------------------------------------------
def leakage_of(text, cell, when):
    block = text[text.index(f'cell ("{cell}")'):]
    return float(re.search(rf'when : "{re.escape(when)}";\s*value : ([^;]+);', block)[1])


def test_states_sum_to_the_window_and_weigh_the_leakage(cells, flop):
    traces = quiet(flop, D=1)
    traces["store/CLK"] = edges(0, (5.0, 1), (15.0, 0))
    traces["store/Q"] = edges(0, (5.3, 1))
    spent = replay.states(flop, cells, traces, WINDOW)["store"]
    assert spent == pytest.approx({"!CLK&D&!Q": 5 * NS, "CLK&D&!Q": 0.3 * NS, "CLK&D&Q": 9.7 * NS,
                                   "!CLK&D&Q": 5 * NS}, rel=1e-9)
    assert sum(spent.values()) == pytest.approx(WINDOW[1] - WINDOW[0], rel=1e-12)

    text = TT.read_text()
    hand = sum(leakage_of(text, FLOP, when) * 1e-9 * seconds for when, seconds in spent.items())
    found = replay.replay(flop, cells, TT, traces, LOADS, WINDOW)
    assert found.leakage["store"] == pytest.approx(hand, rel=1e-9)
    assert found.states["store"] == pytest.approx(spent)


def test_edge_out_of_order_or_outside_the_window_fails(cells, flop):
    traces = quiet(flop)
    traces["store/D"] = edges(0, (5.0, 1))
    traces["store/D"].edges.append(Edge(4.0 * NS, 0, SLEW))
    with pytest.raises(KatraceError, match="pin store/D has an edge at 4 ns after one at 5 ns"):
        replay.states(flop, cells, traces, WINDOW)
    traces["store/D"] = edges(0, (20.001, 1))
    with pytest.raises(KatraceError, match="pin store/D has an edge at 20.001 ns, outside the window"):
        replay.states(flop, cells, traces, WINDOW)
    traces["store/D"] = edges(0, (-0.001, 1))
    with pytest.raises(KatraceError, match="pin store/D has an edge at -0.001 ns, outside the window"):
        replay.states(flop, cells, traces, WINDOW)
    traces["store/D"] = edges(0, (0.0, 1), (20.0, 0))
    assert replay.states(flop, cells, traces, WINDOW)["store"] == pytest.approx({"!CLK&D&!Q": 20 * NS})
    with pytest.raises(KatraceError, match="not a span of time"):
        replay.states(flop, cells, quiet(flop), (WINDOW[1], WINDOW[0]))


def test_missing_pin_trace_fails(cells, adder):
    traces = quiet(adder)
    del traces["adder/SUM"]
    with pytest.raises(KatraceError, match="no trace of pin adder/SUM"):
        replay.replay(adder, cells, TT, traces, LOADS, WINDOW)
    del traces["adder/CIN"]
    with pytest.raises(KatraceError, match="no trace of pin adder/CIN"):
        replay.states(adder, cells, traces, WINDOW)


# ------------------------------------------------------------------------------
# faults
# ------------------------------------------------------------------------------
def test_group_that_two_whens_admit_fails(cells, adder, tmp_path):
    text = TT.read_text()
    assert text.count('when : "B&CIN";') == 1
    edited = tmp_path / "edited.lib"
    edited.write_text(text.replace('when : "B&CIN";', 'when : "CIN";'))
    traces = quiet(adder, CIN=1, SUM=1)
    traces["adder/A"] = edges(0, (5.0, 1))
    traces["adder/SUM"] = edges(1, (5.2, 0))
    with pytest.raises(KatraceError, match="2 groups of pin SUM admit !B&CIN, when CIN, !B&CIN"):
        replay.replay(adder, cells, edited, traces, LOADS, WINDOW)


def test_output_edge_without_a_cause_fails(cells, adder, flop):
    traces = quiet(adder)
    traces["adder/SUM"] = edges(0, (5.2, 1))
    with pytest.raises(KatraceError, match="adder/SUM rise at 5.2 ns follows no edge of an input"):
        replay.replay(adder, cells, TT, traces, LOADS, WINDOW)

    # an input edge after it, or one that cannot raise SUM, is no cause either
    traces["adder/A"] = edges(0, (5.3, 1))
    with pytest.raises(KatraceError, match="adder/SUM rise at 5.2 ns follows no edge"):
        replay.replay(adder, cells, TT, traces, LOADS, WINDOW)
    traces["adder/A"] = edges(1, (5.0, 0))
    with pytest.raises(KatraceError, match="adder/SUM rise at 5.2 ns follows no edge"):
        replay.replay(adder, cells, TT, traces, LOADS, WINDOW)

    traces = quiet(flop, D=1)
    traces["store/Q"] = edges(0, (5.3, 1))
    traces["store/CLK"] = edges(0, (6.0, 1))
    with pytest.raises(KatraceError, match="store/Q rise at 5.3 ns follows no rise of CLK"):
        replay.replay(flop, cells, TT, traces, LOADS, WINDOW)


def test_missing_load_or_slew_fails(cells, adder):
    traces = quiet(adder)
    traces["adder/A"] = edges(0, (5.0, 1))
    traces["adder/SUM"] = edges(0, (5.2, 1))
    with pytest.raises(KatraceError, match="no load of net s, driven by adder/SUM"):
        replay.replay(adder, cells, TT, traces, {"co": 1e-15}, WINDOW)
    traces["adder/A"] = edges(0, (5.0, 1), slew=None)
    with pytest.raises(KatraceError, match="adder/A rise at 5 ns has no slew"):
        replay.replay(adder, cells, TT, traces, LOADS, WINDOW)


# ------------------------------------------------------------------------------
# lookups outside the index
# ------------------------------------------------------------------------------
# no two corners of any cell alike, and not a plane, so the chosen interval shows
TABLE = {"index_1": [0.1, 0.2, 0.4], "index_2": [1.0, 2.0, 4.0],
         "values": [[1.0, 1.5, 2.7], [1.2, 1.9, 3.4], [1.7, 2.6, 5.0]]}


def test_lookup_off_the_grid_in_the_last_interval():
    # 25% through the last slew interval and 75% through the last load interval
    value, outside = replay.lookup(TABLE, "table", 0.25, 3.5)
    assert value == pytest.approx(0.75 * 0.25 * 1.9 + 0.25 * 0.25 * 2.6 + 0.75 * 0.75 * 3.4 + 0.25 * 0.75 * 5.0)
    assert outside == ()


@pytest.mark.parametrize("slew, load, axes, hand", [
    (0.05, 1.5, ("slew",), 1.5 * (0.5 * 1.0 + 0.5 * 1.5) - 0.5 * (0.5 * 1.2 + 0.5 * 1.9)),
    (0.5, 1.5, ("slew",), 1.5 * (0.5 * 2.6 + 0.5 * 1.7) - 0.5 * (0.5 * 1.9 + 0.5 * 1.2)),
    (0.15, 0.5, ("load",), 1.5 * (0.5 * 1.0 + 0.5 * 1.2) - 0.5 * (0.5 * 1.5 + 0.5 * 1.9)),
    (0.15, 5.0, ("load",), 1.5 * (0.5 * 2.7 + 0.5 * 3.4) - 0.5 * (0.5 * 1.5 + 0.5 * 1.9)),
    (0.5, 5.0, ("slew", "load"), 0.25 * 1.9 - 0.75 * 2.6 - 0.75 * 3.4 + 2.25 * 5.0),
])
def test_lookup_one_point_past_each_end_extrapolates(slew, load, axes, hand):
    value, outside = replay.lookup(TABLE, "table", slew, load)
    assert outside == axes
    assert value == pytest.approx(hand)


def test_lookup_at_the_ends_is_inside():
    assert replay.lookup(TABLE, "table", 0.1, 4.0) == (pytest.approx(2.7), ())
    assert replay.lookup({"index_1": [0.1, 0.2], "values": [[3.0, 5.0]]}, "table", 0.3) == (pytest.approx(7.0),
                                                                                           ("slew",))
    with pytest.raises(KatraceError, match="table: the load index \\[1.0, 1.0, 4.0\\] does not rise"):
        replay.lookup({**TABLE, "index_2": [1.0, 1.0, 4.0]}, "table", 0.15, 1.5)
    with pytest.raises(KatraceError, match="not a 2-D table"):
        replay.lookup({"index_1": [0.1, 0.2], "values": [[3.0, 5.0]]}, "table", 0.15, 1.5)


def test_replay_just_past_the_slew_index_counts_and_says_so(cells, adder):
    traces = quiet(adder)
    traces["adder/SUM"] = edges(0, (5.2, 1))
    traces["adder/A"] = edges(0, (5.0, 1), slew=1.5 * NS)
    found = replay.replay(adder, cells, TT, traces, LOADS, WINDOW)
    assert (found.outside, found.rows[0].note) == (0, "")
    traces["adder/A"] = edges(0, (5.0, 1), slew=1.5001 * NS)
    found = replay.replay(adder, cells, TT, traces, LOADS, WINDOW)
    assert found.outside == 1
    assert found.rows[0].note == 'slew outside the index of rise_power of pin SUM related to A when "!B&!CIN"'
