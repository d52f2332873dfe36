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

# Thresholds of a library header, as the flop's bench reads them
FACTS = {"slew_lower_threshold_pct_rise": 20.0, "slew_upper_threshold_pct_rise": 80.0,
         "slew_lower_threshold_pct_fall": 20.0, "slew_upper_threshold_pct_fall": 80.0,
         "slew_derate_from_library": 1.0, "input_threshold_pct_rise": 50.0, "output_threshold_pct_rise": 50.0,
         "output_threshold_pct_fall": 50.0}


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


def found(expected, level, delay=None, first=None):
    """Results of probe(expected): Q at first (its start level unless given) before the probed
    clock edge, at level as the window closes, and its delay where it crossed."""
    values = {"b0_a": (1 - expected) * VDD if first is None else first, "b0_q": level}
    if delay is not None:
        values["b0_d"] = delay
    return values


def test_probe_just_short_of_the_storing_level_is_not_stored():
    assert not flop.outcome(probe(1), found(1, 0.8999 * VDD, 2e-10), VDD, 2e-10)[1]
    assert flop.outcome(probe(1), found(1, 0.9001 * VDD, 2e-10), VDD, 2e-10)[1]
    assert not flop.outcome(probe(0), found(0, 0.1001 * VDD, 2e-10), VDD, 2e-10)[1]
    assert flop.outcome(probe(0), found(0, 0.0999 * VDD, 2e-10), VDD, 2e-10)[1]


def test_probe_where_q_never_crosses_is_not_stored():
    passed, kept, delay = flop.outcome(probe(1), found(1, 0.01), VDD, 2e-10)
    assert (passed, kept, delay) == (False, False, None)


def test_probe_whose_q_never_settles_is_not_stored():
    # Q crossed its threshold but still lies between the storing levels as the window closes.
    passed, kept, _ = flop.outcome(probe(1), found(1, 0.5 * VDD, 2e-10), VDD, 2e-10)
    assert not passed and not kept


def test_stored_probe_without_a_crossing_fails():
    with pytest.raises(KatraceError, match="never crossed"):
        flop.outcome(probe(1), found(1, VDD), VDD, 2e-10)


def test_q_away_from_its_start_before_the_probed_edge_fails():
    share = flop.SETTLED * VDD
    assert flop.outcome(probe(1), found(1, VDD, 2e-10, 0.999 * share), VDD, 2e-10)[0]
    with pytest.raises(KatraceError, match="before the probed clock edge"):
        flop.outcome(probe(1), found(1, VDD, 2e-10, 1.001 * share), VDD, 2e-10)
    assert flop.outcome(probe(0), found(0, 0.0, 2e-10, VDD - 0.999 * share), VDD, 2e-10)[0]
    with pytest.raises(KatraceError, match="before the probed clock edge"):
        flop.outcome(probe(0), found(0, 0.0, 2e-10, VDD - 1.001 * share), VDD, 2e-10)


def test_garbled_or_missing_probe_result_fails():
    with pytest.raises(KeyError):
        flop.outcome(probe(1), {"b0_q": VDD, "b0_d": 2e-10}, VDD, 2e-10)
    with pytest.raises(TypeError):
        flop.outcome(probe(1), found(1, "1.8V", 2e-10), VDD, 2e-10)


def test_pushout_just_past_ten_percent():
    reference = 2e-10
    assert flop.outcome(probe(), found(1, VDD, 1.0999 * reference), VDD, reference)[0]
    assert not flop.outcome(probe(), found(1, VDD, 1.1001 * reference), VDD, reference)[0]


def model_flop(stores_from, pushes_from, reference=3e-10):
    """A flop that stores from one offset and keeps its CLK to Q delay within the pushout from
    another, both in s, as a function of a probe's offset and window: (passed, delay)."""
    def run(offset, window, search):
        kept = offset >= stores_from
        delay = reference * (1.0 if offset >= pushes_from else 1.5)
        return flop.outcome(probe(), found(1, VDD if kept else 0.0, delay), VDD,
                            None if window is None else search.reference)[0], delay
    return run


def search_with(stores_from, pushes_from, far=2e-9, guess=None, resolution=flop.RESOLUTION):
    """A search against model_flop(), with the offsets that each round probed."""
    search = flop.Search(far, guess, resolution)
    flop_run, rounds = model_flop(stores_from, pushes_from), []
    while not search.done:
        wanted = search.next()
        rounds.append(wanted)
        search.take([flop_run(offset, window, search) for offset, window in wanted])
    return search, rounds


def halvings(width, resolution=flop.RESOLUTION):
    count = 0
    while width > resolution:
        width, count = width / 2, count + 1
    return count


@pytest.mark.parametrize("stores_from, pushes_from, limit", [
    (0.05e-9, 0.12e-9, 0.12e-9),
    (0.12e-9, 0.05e-9, 0.12e-9),
])
def test_limit_is_the_earlier_of_the_two_criteria_in_both_orders(stores_from, pushes_from, limit):
    search, _ = search_with(stores_from, pushes_from)
    assert limit <= search.value < limit + flop.RESOLUTION
    assert search.probes == halvings(4e-9) + 2


def test_search_stops_at_its_resolution_and_one_just_coarser_halves_once_more():
    # A full bracket of 2**10 resolutions ends after ten halvings, one a shade wider after eleven.
    far = 2 ** 9 * flop.RESOLUTION
    exact, _ = search_with(0.3 * far, 0.3 * far, far=far)
    wider, _ = search_with(0.3 * far, 0.3 * far, far=far * (1 + 1e-6))
    assert exact.probes == 12 and wider.probes == 13
    assert exact.high - exact.low == pytest.approx(flop.RESOLUTION)
    assert wider.high - wider.low == pytest.approx(flop.RESOLUTION / 2)


def test_narrow_bracket_probes_its_ends_after_a_distant_reference():
    limit, guess = 0.1234e-9, (0.11e-9, 0.13e-9)
    search, rounds = search_with(limit, limit, guess=guess)
    assert rounds[0] == [(2e-9, None)]
    assert rounds[1] == [(guess[0], flop.WINDOW), (guess[1], flop.WINDOW)]
    assert all(offset != 2e-9 for wanted in rounds[1:] for offset, _ in wanted)
    assert not search.fell_back and guess[0] <= search.low < limit <= search.value < limit + flop.RESOLUTION
    assert search.probes == 3 + halvings(guess[1] - guess[0])
    full, _ = search_with(limit, limit)
    assert search.probes < full.probes


@pytest.mark.parametrize("guess", [(0.05e-9, 0.1e-9), (0.2e-9, 0.3e-9)], ids=["near end passes", "far end fails"])
def test_narrow_bracket_that_misses_falls_back_to_the_full_bracket_and_its_value(guess):
    limit = 0.1234e-9
    search, rounds = search_with(limit, limit, guess=guess)
    full, full_rounds = search_with(limit, limit)
    assert search.fell_back and search.value == full.value
    assert rounds[2:] == full_rounds[1:] and search.probes == full.probes + 2


def test_shared_reference_probes_the_own_far_end_and_gives_the_full_bracket_s_value():
    limit = 0.1234e-9
    full, full_rounds = search_with(limit, limit)
    shared = flop.Search(2e-9, reference=3e-10)
    flop_run, rounds = model_flop(limit, limit), []
    while not shared.done:
        rounds.append(shared.next())
        shared.take([flop_run(offset, window, shared) for offset, window in rounds[-1]])
    assert rounds[0] == [(2e-9, flop.WINDOW)] and rounds[1:] == full_rounds[1:]
    assert shared.value == full.value and shared.probes == full.probes


@pytest.mark.parametrize("guess, fell_back", [((0.11e-9, 0.13e-9), False), ((0.2e-9, 0.3e-9), True)])
def test_shared_reference_with_a_guess_starts_at_the_guess_s_ends(guess, fell_back):
    limit = 0.1234e-9
    search = flop.Search(2e-9, guess, reference=3e-10)
    flop_run, rounds = model_flop(limit, limit), []
    while not search.done:
        rounds.append(search.next())
        search.take([flop_run(offset, window, search) for offset, window in rounds[-1]])
    assert rounds[0] == [(guess[0], flop.WINDOW), (guess[1], flop.WINDOW)]
    assert search.fell_back == fell_back and limit <= search.value < limit + flop.RESOLUTION
    if fell_back:
        full, _ = search_with(limit, limit)
        assert rounds[1] == [(2e-9, flop.WINDOW)] and search.value == full.value


def test_shared_reference_whose_far_end_fails_is_an_error():
    search = flop.Search(2e-9, reference=3e-10)
    with pytest.raises(KatraceError, match="does not pass"):
        search.take([(False, 5e-10)])


def test_guess_outside_the_full_bracket_is_not_taken():
    assert flop.guess(0.1e-9, 0.05e-9, 2e-9) == (pytest.approx(0.05e-9), pytest.approx(0.15e-9))
    assert flop.guess(1.99e-9, 0.02e-9, 2e-9) is None
    assert flop.guess(-1.99e-9, 0.02e-9, 2e-9) is None
    assert flop.guess(0.1e-9, 0.0, 2e-9) is None
    with pytest.raises(KatraceError, match="inside the full bracket"):
        flop.Search(2e-9, (1.9e-9, 2.1e-9))


def test_bracket_without_a_change_of_outcome_fails():
    with pytest.raises(KatraceError, match="not stored"):
        search_with(3e-9, -3e-9)
    with pytest.raises(KatraceError, match="passes too"):
        search_with(-3e-9, -3e-9)


def test_search_refuses_a_probe_after_its_end_a_value_before_and_a_round_short():
    search = flop.Search(1e-9, resolution=2e-9)
    with pytest.raises(KatraceError, match="not ended"):
        search.value
    with pytest.raises(KatraceError, match="needs 1 outcomes, not 2"):
        search.take([(True, 1e-10), (True, 1e-10)])
    search.take([(True, 1e-10)])
    search.take([(False, None)])
    assert search.done and search.value == 1e-9
    with pytest.raises(KatraceError, match="has ended"):
        search.next()


def pwl(lines, node):
    """(times, volts) of the pwl alter line of a node's source."""
    line = next(line for line in lines if line.startswith(f"alter @v{node}[pwl]"))
    numbers = [float(word) for word in line.split("[ ")[1].split(" ]")[0].split()]
    return numbers[::2], numbers[1::2]


def test_probe_starts_from_a_capture_of_q_s_first_level(kit, tmp_path):
    from katrace import corners
    from katrace.netlist import write
    bench = flop.FlopBench(cell(), corners.corner("tt_025C_1v80"), FACTS, write(cell(), kit, tmp_path), [], ())
    for kind, edge, moves in (("setup_rising", "rise", 1), ("hold_rising", "fall", 2)):
        lines, names, run = flop.probe(bench, "b0", kind, edge, 0.1, 0.1, 0.0, 1e-9, 0.0005)
        clock, data = pwl(lines, "clk")[1], pwl(lines, "d")[1]
        steps = lambda values: sum(a != b for a, b in zip(values, values[1:]))
        assert steps(clock) == 3 and clock[0] == 0 and clock[-1] == VDD
        assert steps(data) == moves
        # Q's first level is captured from D, and a hold probe's D then moves to the stored level.
        assert data[0] == (1 - run.expected) * VDD
        assert any(" rise=2 " in line for line in lines) and names == ["b0_d", "b0_a", "b0_q"]
        times = flop.start(bench, kind, edge, 0.1, 0.1)
        assert (times["move"] is None) == (kind == "setup_rising") and times["opens"] > times["fall"]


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


def test_plain_deck_at_the_written_setup_keeps_its_pushout_within_ten_percent(kit, cases, tmp_path):
    _, found = plain_setup(kit, cases, tmp_path)
    assert found["set_delay"] <= 1.1 * found["far_delay"]


def test_sequence_refuses_an_event_that_moves_nothing(kit, tmp_path):
    from katrace import corners
    from katrace.netlist import write
    bench = flop.FlopBench(cell(), corners.corner("tt_025C_1v80"), FACTS, write(cell(), kit, tmp_path), [], ())
    lines, edges = bench.sequence(0.1, {"CLK": 0, "D": 1}, [("CLK", 1), ("CLK", 0)], {"Q": 0.001}, 0)
    assert [edge.edge for edge in edges] == ["rise", "fall"]
    assert edges[0].start == flop.FIRST and edges[0].settled == flop.QUIET
    assert any(line.startswith("alter @vgpre_state[pwl]") for line in lines)
    with pytest.raises(KatraceError, match="sets D to 1, where it already lies"):
        bench.sequence(0.1, {"CLK": 0, "D": 1}, [("D", 1)], {"Q": 0.001}, 0)


def test_probe_with_an_offset_beyond_its_own_bracket_moves_d_after_the_capture(kit, tmp_path):
    # A reference shared over data slews reaches beyond the bracket of the fastest one: at
    # ss_125C_1v62 it once moved D 5.7 ns before the clock, inside the capture's pulse.
    from katrace import corners
    from katrace.netlist import write
    bench = flop.FlopBench(cell(), corners.corner("ss_125C_1v62"), FACTS, write(cell(), kit, tmp_path), [], ())
    for kind, edge in (("setup_rising", "rise"), ("hold_rising", "fall")):
        own = flop.bracket(bench, 0.01, 0.01)
        for offset in (own, flop.bracket(bench, 0.01, 5.0), -flop.bracket(bench, 0.01, 5.0)):
            lines, _, _ = flop.probe(bench, "b0", kind, edge, 0.01, 0.01, offset, 1e-9, 0.0005)
            times, volts = pwl(lines, "d")
            # the probed edge is D's last change, and its ramp starts after the bracket opens
            last = max(at for at in range(1, len(volts)) if volts[at] != volts[at - 1])
            assert times[last - 1] >= flop.start(bench, kind, edge, 0.01, 0.01)["opens"] - 1e-15


# ------------------------------------------------------------------------------
# references shared by the points of one clock slew
# ------------------------------------------------------------------------------
def test_points_of_a_clock_slew_wait_for_their_one_shared_reference(kit, tmp_path):
    from katrace import corners
    from katrace.characterise.grid import Refiner
    from katrace.netlist import write
    work = flop.FlopWork.__new__(flop.FlopWork)
    work.cell, work.corner = cell(), corners.corner("tt_025C_1v80")
    work.bench = flop.FlopBench(work.cell, work.corner, FACTS, write(cell(), kit, tmp_path), [], ())
    work.light, work.searches, work.references = 0.0005, {}, {}
    work.constraints = {("setup_rising", "rise_constraint"): {
        "refiner": Refiner([0.01, 1.5], [0.01, 0.5, 1.5]), "done": False, "points": 0, "references": 0,
        "seconds": 0.0}}
    units = work.probe_units()
    assert [unit.kind for unit in units] == ["reference"] * 3 and work.searches == {}
    assert sorted(unit.key[2] for unit in units) == [0.01, 0.755, 1.5]
    for unit in units:
        # at the fastest data slew, with the data edge at the far end of the slowest one's bracket
        far = flop.bracket(work.bench, unit.key[2], 1.5)
        tag = unit.names[0][:-2]
        assert unit.lines == flop.probe(work.bench, tag, "setup_rising", "rise", unit.key[2], 0.01, far,
                                        flop.REFERENCE, 0.0005)[0]
    for unit in units:
        work.references[unit.key] = 3e-10
    units = work.probe_units()
    wanted = work.constraints[("setup_rising", "rise_constraint")]["refiner"].wanted()
    assert len(units) == len(wanted) == work.constraints[("setup_rising", "rise_constraint")]["points"]
    for unit in units:
        point = unit.key[2]
        assert unit.kind == "probe" and unit.run.offset == flop.bracket(work.bench, *point)
        assert work.searches[("setup_rising", "rise_constraint", point)].reference == 3e-10
