# ------------------------------------------------------------------------------
# test_history.py  edges after an event against edges from the operating point
# ------------------------------------------------------------------------------
import json

import pytest

from katrace import KatraceError, ngspice, project
from katrace.characterise import timing
from katrace.characterise.arcs import Arc
from katrace.characterise.cell import needs_apart, run_blocks
from katrace.characterise.pool import characterise
from katrace.corners import corner
from katrace.netlist import cell_set, write
from katrace.readback import stored
from test_cell import job
from test_linear import linear

SS = corner("ss_125C_1v62")
FA = "sky130_fd_sc_hd__fa_1"
NOR = "sky130_fd_sc_hd__nor2_1"


def fall(delay, slew):
    return {"cell_rise": delay, "rise_transition": slew}


def test_fall_apart_just_past_the_share():
    # 0.5% of 0.1 ns is 0.5 ps, above the 0.1 ps floor.
    alone = fall(0.1, 0.1)
    assert not needs_apart(fall(0.10049, 0.1), alone)
    assert needs_apart(fall(0.10051, 0.1), alone)
    assert not needs_apart(fall(0.1, 0.09951), alone)
    assert needs_apart(fall(0.1, 0.09949), alone)


def test_fall_apart_just_past_the_floor():
    # 0.5% of 10 ps is 0.05 ps, under the 0.1 ps floor.
    alone = fall(0.01, 0.01)
    assert not needs_apart(fall(0.01009, 0.01), alone)
    assert needs_apart(fall(0.01011, 0.01), alone)
    assert not needs_apart(fall(0.01, 0.00991), alone)
    assert needs_apart(fall(0.01, 0.00989), alone)


def test_either_table_decides_in_both_orders():
    moved, still = fall(0.2, 0.1), fall(0.19, 0.1)
    assert needs_apart(moved, still) and needs_apart(still, moved)
    moved, still = fall(0.2, 0.1), fall(0.2, 0.095)
    assert needs_apart(moved, still) and needs_apart(still, moved)


def test_fall_never_timed_alone_fails():
    with pytest.raises(KatraceError, match="not timed from the operating point"):
        needs_apart(fall(0.1, 0.1), {})


def test_fall_from_the_operating_point_whose_measure_fails(cases, tmp_path):
    # The resistor case holds Y at VGND, so the fall of its own transient never moves the output.
    bench = linear(cases, "resistor")
    lines, names, _ = timing.later(bench, "p0", Arc("Y", "A", "negative_unate", ({},), None), {}, 0.05, 0.01, 0.001)
    with pytest.raises(KatraceError, match=r"measure p0_d2 failed in .*alone\.sp, see .*alone\.log"):
        run_blocks(bench, lines, names, tmp_path, "alone")


def test_nor_fall_of_a_apart_and_of_b_not(kit, tmp_path):
    # With B low, the node between nor2_1's pull-up devices keeps the charge that A's rise left,
    # and the later rise of Y comes out about 3% fast; B's own rise leaves no such node.
    characterise([job(kit, tmp_path, cell=NOR, slews=(0.02, 0.1, 0.3), loads=(0.0005, 0.01, 0.03))], 2, tmp_path,
                 lambda line: None)
    data = json.loads((tmp_path / "char" / "tt_025C_1v80" / f"{NOR}.json").read_text())
    decided = {arc["related"]: arc["history"] for arc in data["arcs"]}
    assert [entry["apart"] for entry in decided["A"]] == [True]
    assert [entry["apart"] for entry in decided["B"]] == [False]
    (entry,) = decided["A"]
    assert entry["after"]["cell_rise"] < 0.99 * entry["alone"]["cell_rise"]
    # The study point's table value is the fall timed alone.
    (arc,) = [arc for arc in data["arcs"] if arc["related"] == "A"]
    table = arc["tables"]["cell_rise"]
    at = table["index_1"].index(0.1), table["index_2"].index(0.0005)
    assert table["values"][at[0]][at[1]] == entry["alone"]["cell_rise"]


def test_sum_rise_from_the_operating_point_against_a_second_deck(kit, cases, tmp_path):
    # fa_1's SUM rise as A falls with B low and CIN high at ss, from the library, against a deck
    # of its own started from the operating point. After A's rise in the same transient the edge
    # came out 52.27 ps against 54.83 ps.
    data = stored(project("libs") / f"katrace__{SS.name}.lib", cell_set())[FA]
    (arc,) = [arc for arc in data["arcs"]
              if (arc["output"], arc["related"], arc["sense"]) == ("SUM", "A", "negative_unate")]
    table = arc["tables"]["rise_transition"]
    slew, load = table["index_1"][1], table["index_2"][0]
    written = table["values"][1][0]

    facts = kit.facts(SS.header, [FA], cache=tmp_path / "facts.json")
    span = (facts["slew_upper_threshold_pct_fall"] - facts["slew_lower_threshold_pct_fall"]) / 100
    start, ramp = 0.2e-9, slew * 1e-9 / span
    text = ngspice.fill((cases / "history" / "fa_sum_from_a.sp").read_text(),
                        {"models": "\n".join(kit.models(SS.process)), "netlist": write(cell_set()[FA], kit, tmp_path),
                         "temp": SS.temp, "vdd": SS.vdd, "start": f"{start:.6g}", "end": f"{start + ramp:.6g}",
                         "load": f"{load * 1e-12:.6g}", "stop": "3n",
                         "lower": facts["slew_lower_threshold_pct_rise"] / 100 * SS.vdd,
                         "upper": facts["slew_upper_threshold_pct_rise"] / 100 * SS.vdd})
    found = ngspice.values(ngspice.run(text, tmp_path, "second"), ["slew"])
    assert written == pytest.approx(found["slew"] * 1e9, rel=0.01)
