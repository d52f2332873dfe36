# ------------------------------------------------------------------------------
# test_tristate.py  enable, disable and Z capacitance of a three-state output
# ------------------------------------------------------------------------------
import math
from pathlib import Path

import pytest

from katrace import KatraceError
from katrace.characterise import tristate
from katrace.characterise.arcs import arcs
from katrace.characterise.bench import Bench
from katrace.characterise.cell import run_blocks
from katrace.corners import corner
from katrace.netlist import Cell
from test_measure import FACTS

TT = corner("tt_025C_1v80")
PORTS = ("A", "TE", "VGND", "VNB", "VPB", "VPWR", "Z")
CELL = Cell("linear_einv", "differs", ("A", "TE"), {"Z": "(!A)"}, Path("unused"), {"Z": "!TE"})
ENABLE, DISABLE = [arc for arc in arcs(CELL) if arc.type != "combinational"]


def linear(cases):
    return Bench(CELL, TT, FACTS, cases / "linear" / "einv.spice", [], PORTS)


def disable_delay(bench, folder, load, state, pull_level=None):
    lines, names, run = tristate.disable_block(bench, "d0", DISABLE, state, 0.01, load, 0.001)
    if pull_level is not None:
        lines = [line if not line.startswith("alter @vpull_z") else
                 f"alter @vpull_z[pwl] = [ 0 {pull_level:.6g} 1e-9 {pull_level:.6g} ]" for line in lines]
    found = run_blocks(bench, lines, names, folder, "disable")
    return tristate.disable_tables(bench, run, state, found)


@pytest.mark.parametrize("state, table, start, end", [({"A": 0}, "cell_fall", 1.0, 0.9),
                                                      ({"A": 1}, "cell_rise", 0.0, 0.1)])
def test_disable_delay_against_the_pull_by_hand(cases, tmp_path, state, table, start, end):
    # Z decays from its driven level, 2 kohm of switches against the 1 Mohm pull, through the pull
    # into 50 fF of load and the cell's 3 fF, so the delay is R C ln((V0 - Vpull) / (Vend - Vpull)).
    # The series switch opens 50 mV under the TE threshold, which the short ramp makes negligible.
    vdd, resistance, capacitance = TT.vdd, tristate.PULL_OHMS, 53e-15
    pull = 0.0 if start else vdd
    driven = start * vdd + (pull - start * vdd) * 2e3 / (2e3 + resistance)
    hand = resistance * capacitance * math.log((driven - pull) / (end * vdd - pull)) * 1e9
    values = disable_delay(linear(cases), tmp_path, 0.05, state)
    assert list(values) == [table]
    assert values[table] == pytest.approx(hand, rel=0.01)


@pytest.mark.parametrize("share, passes", [(0.095, False), (0.105, True)])
def test_disable_swing_just_short_and_just_past(cases, tmp_path, monkeypatch, share, passes):
    # A pull that stops Z at 9.5% of the swing from its rail gives no crossing of 10%, and one that
    # stops it at 10.5% gives one. The run is long enough for Z to settle at the pull's level.
    monkeypatch.setattr(tristate, "DISABLE_SPAN", 200.0)
    level = (1 - share) * TT.vdd
    if passes:
        assert disable_delay(linear(cases), tmp_path, 0.002, {"A": 0}, pull_level=level)["cell_fall"] > 0
    else:
        with pytest.raises(KatraceError, match="measure d0_d failed"):
            disable_delay(linear(cases), tmp_path, 0.002, {"A": 0}, pull_level=level)


@pytest.mark.parametrize("share, passes", [(tristate.SAG_SHARE * 0.99, True), (tristate.SAG_SHARE * 1.01, False)])
def test_driven_level_must_lie_near_its_rail(cases, share, passes):
    bench = linear(cases)
    _, _, run = tristate.disable_block(bench, "d0", DISABLE, {"A": 0}, 0.01, 0.002, 0.001)
    found = {"d0_v": TT.vdd * (1 - share), "d0_d": 1e-9}
    if passes:
        assert tristate.disable_tables(bench, run, {"A": 0}, found) == {"cell_fall": pytest.approx(1.0)}
    else:
        with pytest.raises(KatraceError, match="not within 2% of its rail"):
            tristate.disable_tables(bench, run, {"A": 0}, found)


def test_enable_times_the_driven_edge_and_measures_both_energies(cases, tmp_path):
    # With the switches' 2 kohm into 10 fF and 3 fF, the enable delay is 2k x 13f x ln 2 after
    # the series switch closes 50 mV above the TE threshold.
    bench = linear(cases)
    for state, edge, other in (({"A": 0}, "rise", "fall"), ({"A": 1}, "fall", "rise")):
        lines, names, run = tristate.enable_block(bench, "e0", ENABLE, state, 0.01, 0.01, 0.001)
        values = tristate.enable_tables(bench, run, state, run_blocks(bench, lines, names, tmp_path, "enable"))
        assert set(values) == {f"cell_{edge}", f"{edge}_transition", "rise_power", "fall_power", "settle"}
        assert values[f"cell_{edge}"] == pytest.approx(2e3 * 13e-15 * math.log(2) * 1e9, rel=0.05, abs=0.001)
        # The cell's own 3 fF moves C VDD^2 on a rising Z, and nothing else is dissipated inside it.
        if edge == "rise":
            assert values["rise_power"] == pytest.approx(3e-15 * TT.vdd ** 2 * 1e12, rel=0.02)
        assert abs(values[f"{other}_power"]) < 1e-4


def test_enable_timed_from_the_operating_point_after_a_leading_pair(cases, tmp_path):
    # The leading pair moves only the energies: the enable is timed at its first edge.
    bench = linear(cases)
    delays = []
    for lead in (False, True):
        lines, names, run = tristate.enable_block(bench, "e0", ENABLE, {"A": 0}, 0.01, 0.01, 0.001, lead)
        assert [line for line in lines if line.startswith("meas tran e0_d1")] == [
            "meas tran e0_d1 trig v(te) val=0.9 rise=1 targ v(z) val=0.9 rise=1"]
        found = run_blocks(bench, lines, names, tmp_path, f"lead{int(lead)}")
        delays.append(tristate.enable_tables(bench, run, {"A": 0}, found)["cell_rise"])
    assert delays[1] == pytest.approx(delays[0], rel=1e-3)


def test_disable_starts_from_the_operating_point(cases):
    lines, _, run = tristate.disable_block(linear(cases), "d0", DISABLE, {"A": 0}, 0.01, 0.002, 0.001)
    (edge,) = run.edges
    assert edge.edge == "fall" and edge.settled == 0.0
    assert lines[0].startswith("alter @va[pwl] = [ 0 0 ") and lines[1].startswith("alter @vte[pwl] = [ 0 1.8 ")


def test_enable_that_starts_off_its_opposite_rail_fails(cases):
    bench = linear(cases)
    _, _, run = tristate.enable_block(bench, "e0", ENABLE, {"A": 0}, 0.01, 0.01, 0.001)
    found = {"e0_b1z": TT.vdd, "e0_a1z": 0.01 * TT.vdd, "e0_t1": 1e-11}
    with pytest.raises(KatraceError, match="not at the opposite rail"):
        tristate.enable_tables(bench, run, {"A": 0}, found)


def test_z_capacitance_with_the_driver_off(cases, tmp_path):
    bench = linear(cases)
    (state, _), = [(state, None) for state in tristate.off_states(CELL, "Z") if state["A"] == 0]
    lines, names, edges = tristate.capacitance_block(bench, "c0", "Z", state, 0.05, 0.001)
    found = run_blocks(bench, lines, names, tmp_path, "zcap")
    from katrace.characterise import capacitance
    rise, fall, _ = capacitance.capacitance(bench, "c0", edges, found)
    assert rise == pytest.approx(0.003, rel=0.01)
    assert fall == pytest.approx(0.003, rel=0.01)


def test_three_state_arcs_of_the_enable_function():
    assert (ENABLE.related, ENABLE.sense, ENABLE.states) == ("TE", "positive_unate", ({"A": 0}, {"A": 1}))
    assert (DISABLE.related, DISABLE.sense) == ("TE", "negative_unate")
    (combinational,) = [arc for arc in arcs(CELL) if arc.type == "combinational"]
    assert combinational.states == ({"TE": 1},)


@pytest.mark.parametrize("state", [{"A": 0}, {"A": 1}])
def test_einvp_energies_do_not_follow_the_pull_resistor(kit, tmp_path, monkeypatch, state):
    # Enable and disable energies come from transients without the pull, so a pull ten times
    # larger leaves them as they are.
    from katrace.netlist import cell_set, write
    cell = cell_set()["sky130_fd_sc_hd__einvp_1"]
    bench = Bench(cell, TT, FACTS, write(cell, kit, tmp_path), kit.models(TT.process), kit.twin(cell.name)["ports"])
    enable = [arc for arc in arcs(cell) if arc.type == "three_state_enable"][0]
    disable = [arc for arc in arcs(cell) if arc.type == "three_state_disable"][0]
    found, delays = [], []
    for ohms in (tristate.PULL_OHMS, 10 * tristate.PULL_OHMS):
        monkeypatch.setattr(tristate, "PULL_OHMS", ohms)
        lines, names, run = tristate.enable_block(bench, "e0", enable, state, 0.2, 0.02, 0.0005)
        values = tristate.enable_tables(bench, run, state, run_blocks(bench, lines, names, tmp_path, f"pull{ohms:g}"))
        found.append({name: values[name] for name in ("rise_power", "fall_power")})
        lines, names, run = tristate.disable_block(bench, "d0", disable, state, 0.2, 0.02, 0.0005)
        delays += list(tristate.disable_tables(bench, run, state,
                                               run_blocks(bench, lines, names, tmp_path, f"delay{ohms:g}")).values())
    assert found[0] == found[1]
    assert all(abs(value) > 1e-4 for value in found[0].values())
    # The pull is live where it belongs: the disable delay grows with it.
    assert delays[1] > 5 * delays[0]
