# ------------------------------------------------------------------------------
# test_history.py  edges after an event against edges from the operating point
# ------------------------------------------------------------------------------
import pytest

from katrace import ngspice, project
from katrace.characterise.bench import Bench
from katrace.corners import corner
from katrace.netlist import cell_set, write
from katrace.readback import stored

SS = corner("ss_125C_1v62")
CELL = "sky130_fd_sc_hd__fa_1"


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss release1:miss:fa_1_edge_history in signoff/pending")
def test_sum_rise_after_an_event_matches_the_operating_point_start(kit, tmp_path):
    # The table's SUM rise of fa_1 at ss, A falling with B low and CIN high, is measured after A
    # rose in the same transient. signoff starts the same edge from the operating point. The
    # difference must stay within the 3% that refinement leaves for run-to-run difference.
    data = stored(project("libs") / f"katrace__{SS.name}.lib", cell_set())[CELL]
    (arc,) = [arc for arc in data["arcs"]
              if (arc["output"], arc["related"], arc["sense"]) == ("SUM", "A", "negative_unate")]
    table = arc["tables"]["rise_transition"]
    slew, load = table["index_1"][1], table["index_2"][0]
    written = table["values"][1][0]

    facts = kit.facts(SS.header, [CELL], cache=tmp_path / "facts.json")
    bench = Bench(cell_set()[CELL], SS, facts, write(cell_set()[CELL], kit, tmp_path), kit.models(SS.process),
                  kit.twin(CELL)["ports"])
    lines, edges = bench.setup(slew, {"A": (1, 0), "B": (0, 0), "CIN": (1, 1)}, {"COUT": load, "SUM": load})
    low, high = bench.level("slew_lower_threshold", "rise"), bench.level("slew_upper_threshold", "rise")
    lines += [f"meas tran s1 trig v(sum) val={low:g} td={edges[0].settled:g} rise=1 "
              f"targ v(sum) val={high:g} td={edges[0].settled:g} rise=1", "destroy all"]
    found = ngspice.measure(bench.transient(lines), ["s1"], tmp_path, "history")
    from_operating_point = found["s1"] * 1e9 / facts["slew_derate_from_library"]
    assert written == pytest.approx(from_operating_point, rel=0.03)
