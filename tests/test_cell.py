# ------------------------------------------------------------------------------
# test_cell.py  one cell at one corner, on a small index
# ------------------------------------------------------------------------------
import json
from pathlib import Path

import pytest

from katrace import KatraceError, ngspice
from katrace.characterise import timing
from katrace.characterise.arcs import hidden_when
from katrace.characterise.cell import Work, slowest_states
from katrace.characterise.pool import CHUNK, characterise, chunks, following
from katrace.characterise.rounds import Unit, needs_lead
from katrace.corners import corner
from katrace.netlist import Cell, cell_set, write

INVERTER = "sky130_fd_sc_hd__inv_1"
AOI = "sky130_fd_sc_hd__a22oi_1"


def job(kit, tmp_path, corner_name="tt_025C_1v80", slews=(0.02, 0.3), loads=(0.001, 0.02), rounds=4, cell=INVERTER):
    chosen = corner(corner_name)
    facts = kit.facts(chosen.header, [cell], tmp_path / f"kit.{cell}.json")
    facts = {**facts, "index": {cell: {"slew": list(slews), "load": list(loads)}}}
    netlist = write(cell_set()[cell], kit, tmp_path / "netlists")
    return {"cell": cell, "corner": corner_name, "facts": facts, "netlist": str(netlist),
            "models": kit.models(chosen.process), "ports": list(kit.twin(cell)["ports"]),
            "area": 3.7536, "build": str(tmp_path), "rounds": rounds}


def test_small_index_is_refined_and_stored(kit, tmp_path):
    (summary,) = characterise([job(kit, tmp_path)], 2, tmp_path, lambda line: None)
    data = json.loads((tmp_path / "char" / "tt_025C_1v80" / f"{INVERTER}.json").read_text())
    (arc,) = data["arcs"]
    table = arc["tables"]["cell_fall"]
    assert summary["rounds"] >= 1
    assert len(table["index_1"]) > 2 or len(table["index_2"]) > 2
    assert all(0 < value < 1.0 for line in table["values"] for value in line)
    assert arc["sense"] == "negative_unate"
    assert 0.0015 < data["pins"]["A"]["capacitance"] < 0.003
    assert [state["when"] for state in data["leakage"]] == ["!A", "A"]


def test_table_that_still_misses_fails(kit, tmp_path):
    with pytest.raises(KatraceError, match="still misses after 0 rounds"):
        characterise([job(kit, tmp_path, rounds=0)], 1, tmp_path, lambda line: None)


def test_trimmed_models_equal_the_whole_section(kit, tmp_path):
    deck = """* katrace test case: inv_1 delay with {what}
{models}
.include "{netlist}"
.temp 25
.option {options}
vvpwr vpwr 0 1.8
va a 0 pwl(0 0 100p 0 200p 1.8)
xdut a 0 0 vpwr vpwr y sky130_fd_sc_hd__inv_1
cl y 0 10f
.control
tran 1p 1n 0 10p
meas tran delay trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
quit
.endc
.end
"""
    netlist = write(cell_set()[INVERTER], kit, tmp_path)
    whole = f".lib \"{kit.path / 'libs.tech' / 'combined' / 'sky130.lib.spice'}\" tt"
    delays = []
    for what, models in (("the whole section", whole), ("the trimmed section", "\n".join(kit.models("tt")))):
        text = ngspice.fill(deck, {"what": what, "models": models, "netlist": netlist, "options": ngspice.OPTIONS})
        delays.append(ngspice.values(ngspice.run(text, tmp_path, what.split()[1]), ["delay"])["delay"])
    assert delays[0] == delays[1]
    assert 20e-12 < delays[0] < 100e-12


def timing_values(value, energy=0.0, **tables):
    return {"cell_rise": value, "cell_fall": value, "rise_transition": value, "fall_transition": value,
            **tables, "rise_power": energy, "fall_power": -energy}


def test_slowest_states_in_both_orders():
    slow, fast = timing_values(0.3), timing_values(0.2)
    assert slowest_states({0: slow, 1: fast}) == {0}
    assert slowest_states({0: fast, 1: slow}) == {1}
    assert slowest_states({0: timing_values(0.2, cell_fall=0.4), 1: slow}) == {0, 1}
    assert slowest_states({0: slow, 1: timing_values(0.2, cell_fall=0.4)}) == {0, 1}


def aoi_work(kit, tmp_path):
    return Work(job(kit, tmp_path, slews=(0.02, 0.3), loads=(0.001, 0.02), cell=AOI))


def test_inserted_point_takes_the_states_slowest_at_its_neighbours(kit, tmp_path):
    work = aoi_work(kit, tmp_path)
    entry = work.arcs[0]
    assert len(entry.arc.states) == 3
    entry.timing.slews = [0.02, 0.16, 0.3]
    corners = [(0.02, 0.001), (0.02, 0.02), (0.16, 0.001), (0.16, 0.02)]
    for first, second in ((0, 2), (2, 0)):
        for point in corners:
            entry.runs[point] = {number: timing_values(0.2 - 0.01 * number) for number in range(3)}
            entry.runs[point][first] = timing_values(0.3)
        entry.runs[(0.16, 0.02)][second] = timing_values(0.2, fall_transition=0.6)
        assert work.timing_states(entry, (0.09, 0.0105)) == [0, 2]
        assert work.timing_states(entry, (0.09, 0.001)) == [first]
    # On the base grid, or with a neighbour not simulated yet, every state runs.
    assert work.timing_states(entry, (0.02, 0.02)) == [0, 1, 2]
    assert work.timing_states(entry, (0.23, 0.0105)) == [0, 1, 2]


def test_each_when_takes_only_its_own_states_energy(kit, tmp_path):
    work = aoi_work(kit, tmp_path)
    entry = work.arcs[0]
    # Energies linear in slew and load, so that no table is refined, and unequal between states.
    def energy(number, point):
        return 0.001 * (number + 1) + 0.002 * point[0] + 0.1 * point[1] * (number + 1)

    for point in entry.timing.wanted():
        entry.runs[point] = {number: timing_values(0.1 * (number + 1), energy(number, point)) for number in range(3)}
    work.judge(entry)
    assert entry.done
    for number, refiner in entry.power.items():
        for i, slew in enumerate(refiner.slews):
            for j, load in enumerate(refiner.loads):
                assert refiner.table("rise_power")[i][j] == energy(number, (slew, load))
                assert refiner.table("fall_power")[i][j] == -energy(number, (slew, load))
    assert all(value == pytest.approx(0.3) for line in entry.timing.table("cell_rise") for value in line)
    assert "rise_power" not in entry.timing.known[(0.02, 0.001)]


def test_hidden_when_that_admits_a_switching_state_is_refused():
    nand = Cell("case_nand", "same", ("A", "B"), {"Y": "!(A&B)"}, Path("unused"))
    assert hidden_when(nand, "A", {"B": 0}) == "!B"
    with pytest.raises(KatraceError, match="when 'B' admits !A&B, in which an output switches"):
        hidden_when(nand, "A", {"B": 1})


def test_chunks_just_past_the_size():
    units = [Unit("arc", (number,), [], []) for number in range(CHUNK + 1)]
    leakage = Unit("leakage", (), [], [], deck="* deck", count=0)
    assert [len(group) for group in chunks(units[:CHUNK])] == [CHUNK]
    assert [len(group) for group in chunks(units)] == [CHUNK // 2 + 1, CHUNK // 2]
    assert sorted(unit.key for group in chunks(units) for unit in group) == [unit.key for unit in units]
    assert chunks([leakage] + units[:3]) == [[leakage], units[:3]]
    with pytest.raises(KatraceError, match="holds nothing"):
        chunks(units, 0)


def test_leading_event_just_past_its_bound():
    # 0.5% of 30 fJ is 0.15 fJ, above the 0.1 fJ floor; 0.5% of 4 fJ is under it.
    led = {"rise_power": 0.030, "fall_power": -0.002}
    assert not needs_lead({"rise_power": 0.03014, "fall_power": -0.002}, led)
    assert needs_lead({"rise_power": 0.03016, "fall_power": -0.002}, led)
    assert needs_lead({"rise_power": 0.030, "fall_power": -0.00216}, led)
    led = {"rise_power": 0.004, "fall_power": 0.001}
    assert not needs_lead({"rise_power": 0.00409, "fall_power": 0.001}, led)
    assert needs_lead({"rise_power": 0.00411, "fall_power": 0.001}, led)
    assert needs_lead({"rise_power": 0.004, "fall_power": 0.00089}, led)


def test_next_chunk_spreads_over_cells_then_takes_the_largest():
    small, large = ((10, 2), 0), ((64, 4), 1)
    assert following([small, large], []) == 1
    assert following([large, small], []) == 0
    # A job with a chunk running waits behind one without, whatever their sizes.
    assert following([small, large], [1]) == 0
    assert following([large, small], [1]) == 1
    wide, narrow = ((64, 4), 2), ((64, 1), 3)
    assert following([narrow, wide], []) == 1
    with pytest.raises(KatraceError, match="no chunk"):
        following([], [])


def test_states_that_give_different_tables_in_both_orders():
    # An enable arc: state A low gives the rising tables, state A high the falling ones, and the
    # slowest of each table is taken only among the states that give it.
    low = {"cell_rise": 0.20, "rise_transition": 0.30}
    high = {"cell_fall": 0.10, "fall_transition": 0.05}
    other = {"cell_rise": 0.25, "rise_transition": 0.28}
    for order in ([low, high, other], [other, high, low]):
        values = timing.slowest(order)
        assert values == {"cell_rise": 0.25, "cell_fall": 0.10, "rise_transition": 0.30, "fall_transition": 0.05}
        found = slowest_states(dict(enumerate(order)))
        assert {tuple(sorted(order[number])) for number in found} == {tuple(sorted(high)), tuple(sorted(other)),
                                                                      tuple(sorted(low))}
    with pytest.raises(KatraceError, match="no side state"):
        timing.slowest([high], names=("cell_rise",))
