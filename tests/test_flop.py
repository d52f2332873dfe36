# ------------------------------------------------------------------------------
# test_flop.py  flop method: events, searches, probes and leakage
# ------------------------------------------------------------------------------
import dataclasses

import pytest

from katrace import KatraceError
from katrace.characterise import flop
from katrace.netlist import cell_set

FLOP = "sky130_fd_sc_hd__dfxtp_1"
VDD  = 1.8


def cell():
    return cell_set()[FLOP]


# ------------------------------------------------------------------------------
# events
# ------------------------------------------------------------------------------
def test_hidden_events_cover_the_table_of_events():
    found = {(event.pin, event.when, event.kind) for event in flop.hidden_events(cell())}
    assert found == {("CLK", "D&Q", "clock"), ("CLK", "!D&!Q", "clock"),
                     ("CLK", "D&!Q", "flip"), ("CLK", "!D&Q", "flip"),
                     ("D", "!CLK&Q", "data"), ("D", "!CLK&!Q", "data"),
                     ("D", "CLK&Q", "data"), ("D", "CLK&!Q", "data")}


@pytest.mark.parametrize("event", flop.hidden_events(cell_set()[FLOP]), ids=lambda event: f"{event.pin}_{event.when}")
def test_each_event_sequence_holds_its_state_at_the_measured_edges(event):
    # Replay the sequence on the flop's logic: Q takes D at each clock rise.
    levels = dict(event.start)
    stored = event.stored
    states = []
    for pin, level in event.events:
        assert levels[pin] != level
        levels[pin] = level
        if pin == "CLK" and level == 1:
            stored = levels["D"]
        states.append({**levels, "Q": stored})
    def same_kind(at):
        before = states[at - 1] if at else {**dict(event.start), "Q": event.stored}
        return (event.events[at][0] == event.pin and all(before[pin] == level for pin, level in event.state)
                and states[at]["Q"] == before["Q"])

    measured = range(len(event.events) - event.measured, len(event.events))
    assert all(same_kind(at) for at in measured)
    for at in measured:
        earlier = [number for number in range(at) if same_kind(number) and event.events[number] == event.events[at]]
        assert earlier, f"no unmeasured event of the same kind before {event.events[at]}"


def test_capture_sequence_switches_q_at_the_measured_rise():
    assert flop.capture_events("CLK", "D", 1, False) == [("CLK", 1)]
    events = flop.capture_events("CLK", "D", 1, True)
    assert events[0] == events[-1] == ("CLK", 1)
    assert ("D", 0) in events and events[-2] == ("D", 1)


# ------------------------------------------------------------------------------
# probes and searches
# ------------------------------------------------------------------------------
def probe(expected=1, tag="b0"):
    return flop.Probe(tag, 0.1e-9, expected)


def test_probe_just_short_of_the_storing_level_is_not_stored():
    assert not flop.outcome(probe(1), {"b0_q": 0.8999 * VDD, "b0_d": 2e-10}, VDD, 2e-10)[1]
    assert flop.outcome(probe(1), {"b0_q": 0.9001 * VDD, "b0_d": 2e-10}, VDD, 2e-10)[1]
    assert not flop.outcome(probe(0), {"b0_q": 0.1001 * VDD, "b0_d": 2e-10}, VDD, 2e-10)[1]
    assert flop.outcome(probe(0), {"b0_q": 0.0999 * VDD, "b0_d": 2e-10}, VDD, 2e-10)[1]


def test_probe_where_q_never_crosses_is_not_stored():
    passed, kept, delay = flop.outcome(probe(1), {"b0_q": 0.01}, VDD, 2e-10)
    assert (passed, kept, delay) == (False, False, None)


def test_stored_probe_without_a_crossing_fails():
    with pytest.raises(KatraceError, match="never crossed"):
        flop.outcome(probe(1), {"b0_q": VDD}, VDD, 2e-10)


def test_pushout_just_past_ten_percent():
    reference = 2e-10
    assert flop.outcome(probe(), {"b0_q": VDD, "b0_d": 1.0999 * reference}, VDD, reference)[0]
    assert not flop.outcome(probe(), {"b0_q": VDD, "b0_d": 1.1001 * reference}, VDD, reference)[0]


def search_with(stores_from, pushes_from, steps=flop.STEPS):
    """A search against a model flop that stores from one offset and keeps its CLK to Q delay
    within the pushout from another, both in s."""
    search = flop.Search(-2e-9, 2e-9, steps_max=steps)
    reference = 3e-10
    while not search.done:
        offset, window = search.next()
        kept = offset >= stores_from
        delay = reference * (1.0 if offset >= pushes_from else 1.5)
        level = VDD if kept else 0.0
        passed = flop.outcome(probe(), {"b0_q": level, "b0_d": delay}, VDD,
                              None if window is None else search.reference)[0]
        search.take(passed, delay)
    return search


@pytest.mark.parametrize("stores_from, pushes_from, limit", [
    (0.05e-9, 0.12e-9, 0.12e-9),
    (0.12e-9, 0.05e-9, 0.12e-9),
])
def test_limit_is_the_earlier_of_the_two_criteria_in_both_orders(stores_from, pushes_from, limit):
    search = search_with(stores_from, pushes_from)
    resolution = 4e-9 / 2 ** flop.STEPS
    assert limit <= search.value < limit + resolution
    assert search.probes == flop.STEPS + 2


def test_bracket_without_a_change_of_outcome_fails():
    with pytest.raises(KatraceError, match="not stored"):
        search_with(3e-9, -3e-9)
    with pytest.raises(KatraceError, match="passes too"):
        search_with(-3e-9, -3e-9)


def test_search_refuses_a_probe_after_its_end_and_a_value_before():
    search = flop.Search(-1e-9, 1e-9, steps_max=0)
    with pytest.raises(KatraceError, match="not ended"):
        search.value
    search.take(True, 1e-10)
    search.take(False, None)
    assert search.done and search.value == 1e-9
    with pytest.raises(KatraceError, match="has ended"):
        search.next()


# ------------------------------------------------------------------------------
# leakage
# ------------------------------------------------------------------------------
class Corner:
    vdd = VDD


class Bench:
    corner = Corner()

    def __init__(self):
        self.cell = cell()


def leak_found(level, early, late):
    found = {}
    for number in range(8):
        found.update({f"avpwr_{number}": -early / VDD, f"avpb_{number}": 0.0,
                      f"bvpwr_{number}": -late / VDD, f"bvpb_{number}": 0.0,
                      f"level_{number}": level(number)})
    return found


def test_leakage_states_and_their_check():
    states = flop.leakage_states(cell())
    assert len(states) == 8 and len({tuple(state.items()) for state in states}) == 8
    right = lambda number: states[number]["Q"] * VDD
    values = flop.leakage_values(Bench(), states, leak_found(right, 10e-12, 10e-12))
    assert [text for text, _ in values][:2] == ["!CLK&!D&!Q", "!CLK&!D&Q"]
    assert all(value == pytest.approx(0.01) for _, value in values)
    with pytest.raises(KatraceError, match="not the stored level"):
        flop.leakage_values(Bench(), states, leak_found(lambda number: VDD - right(number), 10e-12, 10e-12))


def test_leakage_just_past_the_settled_share():
    states = flop.leakage_states(cell())
    right = lambda number: states[number]["Q"] * VDD
    flop.leakage_values(Bench(), states, leak_found(right, 10.0099e-12, 10e-12))
    with pytest.raises(KatraceError, match="not settled"):
        flop.leakage_values(Bench(), states, leak_found(right, 10.0101e-12, 10e-12))


# ------------------------------------------------------------------------------
# cell set
# ------------------------------------------------------------------------------
def flop_entry(tmp_path, ff):
    path = tmp_path / "cells.toml"
    path.write_text(f'[{FLOP}]\ntopology = "same"\ninputs = ["CLK", "D"]\noutputs = {{ Q = "IQ" }}\n'
                    f'ff = {ff}\nstored = {{ low = "s1", high = "m2" }}\n')
    return path


@pytest.mark.parametrize("ff, message", [
    ('{ state = ["IQ", "IQ_N"], next_state = "DATA", clocked_on = "CLK" }', "next_state DATA, which is no input"),
    ('{ state = ["IQ", "IQ_N"], next_state = "D", clocked_on = "CK" }', "clocked_on CK, which is no input"),
    ('{ state = ["IQ", "IQ_N"], next_state = "D" }', "lacks clocked_on"),
    ('{ state = ["QQ", "QQ_N"], next_state = "D", clocked_on = "CLK" }', "not one of QQ, QQ_N"),
    ('{ state = ["IQ"], next_state = "D", clocked_on = "CLK" }', "not a pair"),
])
def test_flop_entry_naming_a_pin_the_cell_lacks_fails(tmp_path, ff, message):
    with pytest.raises(KatraceError, match=message):
        cell_set(flop_entry(tmp_path, ff))


def test_flop_entry_without_its_stored_nodes_fails(tmp_path):
    path = flop_entry(tmp_path, '{ state = ["IQ", "IQ_N"], next_state = "D", clocked_on = "CLK" }')
    path.write_text(path.read_text().replace('stored = { low = "s1", high = "m2" }\n', ""))
    with pytest.raises(KatraceError, match="needs stored"):
        cell_set(path)


def test_flop_clock_and_data():
    assert cell().clock == "CLK" and cell().ff["next_state"] == "D"
    assert dataclasses.replace(cell(), ff={}).clock is None


# ------------------------------------------------------------------------------
# own check of the flop's groups
# ------------------------------------------------------------------------------
def flop_library_cell(moved=False, rise=0.0):
    """The flop as liberty.read gives it, with each group its events need. moved puts the clock's
    groups under D, as a writer that confuses the pins would."""
    from katrace.check import groups as check
    table = {"index_1": [0.01, 0.1, 1.0], "values": [[0.001, 0.002, 0.003]]}
    zeros = {"index_1": [0.01, 0.1, 1.0], "values": [[rise, 0.0, 0.0]]}
    groups = []
    for (pin, text), kinds in sorted(check.expected_groups(cell()).items()):
        owner = "D" if moved and pin == "CLK" else pin
        groups.append({"pin": owner, "related": "", "when": text, "rise_power": table if "rise_power" in kinds else zeros,
                       "fall_power": table})
    two = {"index_1": [0.01, 0.1, 1.0], "index_2": [0.001, 0.01, 0.1], "values": [[0.01] * 3] * 3}
    groups.append({"pin": "Q", "related": "CLK", "when": None, "rise_power": two, "fall_power": two})
    return {"name": FLOP, "pins": {"CLK": {"direction": "input", "function": None},
                                   "D": {"direction": "input", "function": None},
                                   "Q": {"direction": "output", "function": "IQ"}}, "power": groups}


def test_flop_groups_in_place():
    from katrace.check import groups
    assert groups.placement(flop_library_cell(), cell()) == ([], [])
    assert groups.flop_switching(flop_library_cell(), cell()) == []
    lines = groups.flop_lines({FLOP: groups.placement(flop_library_cell(), cell())})
    assert lines[-3:] == ["clock_groups_missing = 0", "data_groups_missing = 0", "flop_groups_misplaced = 0"]


def test_clock_groups_under_the_data_pin_are_counted_on_the_clock():
    from katrace.check import groups
    missing, misplaced = groups.placement(flop_library_cell(moved=True), cell())
    assert missing == [("CLK", "!D&!Q"), ("CLK", "!D&Q"), ("CLK", "D&!Q"), ("CLK", "D&Q")]
    assert len(misplaced) == 4
    lines = groups.flop_lines({FLOP: (missing, misplaced)})
    assert "clock_groups_missing = 4" in lines and "data_groups_missing = 0" in lines
    assert len(groups.flop_switching(flop_library_cell(moved=True), cell())) == 4


def test_clock_rise_power_where_q_switches_is_counted():
    from katrace.check import groups
    found = groups.flop_switching(flop_library_cell(rise=0.001), cell())
    assert len(found) == 2 and all("switches Q" in text for text in found)


def test_flop_points_lie_off_the_grid_and_skip_the_zero_rise():
    from katrace.check import flop as check
    chosen = check.points(flop_library_cell(), cell())
    hidden = [point for point in chosen if point.klass != "output"]
    assert not [point for point in hidden if point.when in ("D&!Q", "!D&Q") and point.kind == "rise_power"]
    assert {point.klass for point in chosen} == {"output", "hidden", "repeat"}
    for point in hidden:
        assert point.klass == "repeat" or point.slew not in (0.01, 0.1, 1.0)


# ------------------------------------------------------------------------------
# second simulation of the written setup time
# ------------------------------------------------------------------------------
def plain_setup(kit, cases, tmp_path):
    """The committed tt setup of a rising D at clock and data slews of 0.5 ns, and the results of
    a hand-written deck that stores a rising D with the data edge 3 ns early, at that setup and
    30% short of it. The deck loads the kit's whole model section and sets its start state by a
    first clock pulse, where the method presets the latch."""
    from pathlib import Path
    from katrace import ngspice
    from katrace.characterise.grid import key
    from katrace.netlist import write
    from katrace.readback import stored
    root = Path(__file__).resolve().parent.parent
    data = stored(root / "libs" / "katrace__tt_025C_1v80.lib", cell_set())[FLOP]
    setup = next(group for group in data["pins"]["D"]["constraints"] if group["type"] == "setup_rising")
    table = setup["tables"]["rise_constraint"]
    value = table["values"][table["index_1"].index(key(0.5))][table["index_2"].index(key(0.5))]
    load = min(data["arcs"][0]["tables"]["cell_rise"]["index_2"])
    deck = ngspice.fill((cases / "flop" / "setup_plain.sp").read_text(), {
        "models": kit.path / "libs.tech" / "combined" / "sky130.lib.spice", "process": "tt",
        "netlist": write(cell(), kit, tmp_path), "temp": 25, "vdd": 1.8, "ramp": f"{0.5 / 0.6}n", "far": "3n",
        "setup": f"{value}n", "short": f"{0.7 * value}n", "load": f"{load}p", "half": 0.9})
    names = [f"{copy}_{name}" for copy in ("far", "set", "short") for name in ("before", "delay", "level")]
    found = ngspice.measure(deck, names, tmp_path, "plain", optional=["set_delay", "short_delay"])
    assert value > 0 and all(found[f"{copy}_before"] < 0.1 for copy in ("far", "set", "short"))
    return value, found


def test_plain_deck_stores_at_the_written_setup_and_not_30_percent_short(kit, cases, tmp_path):
    _, found = plain_setup(kit, cases, tmp_path)
    assert found["far_level"] > 1.62 and found["set_level"] > 1.62
    assert found["short_level"] < 0.18


@pytest.mark.xfail(strict=True, reason="listed miss: at the written setup the plain deck's CLK to Q is 11.1% "
                                       "longer than with the distant data edge, against the method's 10%; the "
                                       "deck's own 10% point lies 0.54 ps later")
def test_plain_deck_at_the_written_setup_keeps_its_pushout_within_ten_percent(kit, cases, tmp_path):
    _, found = plain_setup(kit, cases, tmp_path)
    assert found["set_delay"] <= 1.1 * found["far_delay"]


def test_sequence_refuses_an_event_that_moves_nothing(kit, tmp_path):
    from katrace import corners
    from katrace.netlist import write
    facts = {"slew_lower_threshold_pct_rise": 20.0, "slew_upper_threshold_pct_rise": 80.0,
             "slew_lower_threshold_pct_fall": 20.0, "slew_upper_threshold_pct_fall": 80.0,
             "slew_derate_from_library": 1.0}
    bench = flop.FlopBench(cell(), corners.corner("tt_025C_1v80"), facts, write(cell(), kit, tmp_path), [], ())
    lines, edges = bench.sequence(0.1, {"CLK": 0, "D": 1}, [("CLK", 1), ("CLK", 0)], {"Q": 0.001}, 0)
    assert [edge.edge for edge in edges] == ["rise", "fall"]
    assert edges[0].start == flop.FIRST and edges[0].settled == flop.QUIET
    assert any(line.startswith("alter @vgpre_state[pwl]") for line in lines)
    with pytest.raises(KatraceError, match="sets D to 1, where it already lies"):
        bench.sequence(0.1, {"CLK": 0, "D": 1}, [("D", 1)], {"Q": 0.001}, 0)
