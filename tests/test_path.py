# ------------------------------------------------------------------------------
# test_path.py  whole-path comparison of the adder
# ------------------------------------------------------------------------------
from pathlib import Path

import pytest

from katrace import KatraceError, readback
from katrace.characterise.grid import bilinear
from katrace.check import path
from katrace.correlate import design, sta, vector
from katrace.correlate.sta import Point, Stage, Wire
from katrace.netlist import cell_set

ROOT = Path(__file__).resolve().parent.parent
TT   = ROOT / "libs" / "katrace__tt_025C_1v80.lib"


@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    return design.mapped(TT, tmp_path_factory.mktemp("map"), cell_set())


def chain(edge="fall"):
    return [vector.Stage("a0_q_reg", "CLK", "Q", "rise", edge), vector.Stage("adder0", "A", "COUT", edge, edge),
            vector.Stage("adder1", "CIN", "COUT", edge, edge), vector.Stage("adder2", "CIN", "COUT", edge, edge),
            vector.Stage("adder3", "CIN", "COUT", edge, edge)]


# ------------------------------------------------------------------------------
# bounds
# ------------------------------------------------------------------------------
def test_path_share_just_past_ten_percent_both_ways():
    assert path.path_share(1.0999, 1.0) < 1 and path.path_share(1.1001, 1.0) > 1
    assert path.path_share(0.9001, 1.0) < 1 and path.path_share(0.8999, 1.0) > 1


def test_path_share_of_no_delay_fails():
    with pytest.raises(KatraceError, match="not above zero"):
        path.path_share(1.0, 0.0)


def test_wire_share_just_past_five_percent_or_two_ps():
    assert path.wire_share(41.99, 40.0) < 1 and path.wire_share(42.01, 40.0) > 1
    assert path.wire_share(11.99, 10.0) < 1 and path.wire_share(12.01, 10.0) > 1
    assert path.wire_share(8.01, 10.0) < 1 and path.wire_share(7.99, 10.0) > 1


def test_wire_floor_just_past_twenty_ps():
    rows = [{"ngspice_ps": 19.999}, {"ngspice_ps": 20.0}, {"ngspice_ps": 33.6}]
    assert path.wire_nets(rows) == 2
    assert path.wire_nets(rows[:1]) == 0


def test_slower_vector_in_both_orders():
    assert path.slower({0: 2.55, 1: 2.47}) == 0 and path.slower({0: 2.47, 1: 2.55}) == 1
    assert path.slower({1: 2.5, 0: 2.5}) == 0
    with pytest.raises(KatraceError, match="no vector"):
        path.slower({})


def test_worst_in_both_orders():
    low, high = {"share": 0.2}, {"share": 0.7}
    assert path.worst([low, high]) is high and path.worst([high, low]) is high
    with pytest.raises(KatraceError, match="no row"):
        path.worst([])


# ------------------------------------------------------------------------------
# rows from a report and its crossings
# ------------------------------------------------------------------------------
def small_report():
    points = [Point("r/CLK", "rise", 0.0, 0.0, 0.1), Point("r/Q", "fall", 0.25, 0.25, 0.03, 0.004),
              Point("x/A", "fall", 0.27, 0.02, 0.05), Point("x/COUT", "fall", 0.57, 0.30, 0.06, 0.1)]
    stages = [Stage("r", "sky130_fd_sc_hd__dfxtp_1", "CLK", "Q", "rise", "fall", 0.25, 0.1, 0.004, 0.03,
                    "non_unate", None),
              Stage("x", "sky130_fd_sc_hd__fa_1", "A", "COUT", "fall", "fall", 0.30, 0.05, 0.1, 0.06,
                    "positive_unate", None)]
    return sta.PathReport("r/CLK", "x/COUT", points, 0.57, stages, [Wire("n", "r/Q", "x/A", 0.02)], Path("x.sdf"), 1)


def test_stage_and_wire_rows_by_hand():
    times = {"p0": 15.0, "p1": 15.2, "p2": 15.225, "p3": 15.5}
    stages = path.stage_rows(small_report(), times)
    assert [row["name"] for row in stages] == ["r", "x"]
    assert stages[0]["ngspice_ps"] == pytest.approx(200.0) and stages[0]["error_pct"] == pytest.approx(25.0)
    assert stages[1]["ngspice_ps"] == pytest.approx(275.0)
    (wire,) = path.wire_rows(small_report(), times, {"n": 24e-12})
    assert wire["ngspice_ps"] == pytest.approx(25.0) and wire["solver_ps"] == pytest.approx(24.0)
    assert wire["share"] == pytest.approx(0.5)
    assert path.arrivals(small_report(), times)[-1] == pytest.approx(0.5)


def test_crossing_that_was_not_measured_fails():
    with pytest.raises(KeyError):
        path.stage_rows(small_report(), {"p0": 15.0, "p1": 15.2})


def test_stage_outside_the_index_is_counted():
    stored = readback.stored(TT, cell_set())
    report = small_report()
    assert path.outside(report, stored) == []
    report.points[-1] = Point("x/COUT", "fall", 0.57, 0.30, 0.06, 0.156565)
    assert path.outside(report, stored) == []
    report.points[-1] = Point("x/COUT", "fall", 0.57, 0.30, 0.06, 0.1566)
    texts = path.outside(report, stored)
    assert len(texts) == 2 and all("x COUT load 0.1566 pF outside" in text for text in texts)
    report.points[-1] = Point("x/COUT", "fall", 0.57, 0.30, 0.06, 0.1)
    report.points[2] = Point("x/A", "fall", 0.27, 0.02, 1.6)
    texts = path.outside(report, stored)
    assert len(texts) == 2 and all("x A slew 1.6 ns outside" in text for text in texts)


# ------------------------------------------------------------------------------
# vector
# ------------------------------------------------------------------------------
def test_vector_holds_each_stage_in_a_state_of_its_arc(mapped):
    found, _ = mapped
    cells = cell_set()
    for option, (a, b) in ((0, (0, 1)), (1, (1, 0))):
        cycles, sensitised = vector.vector(found, cells, chain(), option)
        assert [cycle["a0"] for cycle in cycles] == [1, 0]
        assert all(cycles[0][port] == cycles[1][port] for port in cycles[0] if port != "a0")
        assert [(cycles[0][f"a{bit}"], cycles[0][f"b{bit}"]) for bit in (1, 2, 3)] == [(a, b)] * 3
        assert [entry.sense for entry in sensitised] == ["positive_unate"] * 4


def test_vector_of_a_rising_launch_starts_low(mapped):
    found, _ = mapped
    cycles, _ = vector.vector(found, cell_set(), chain("rise"), 0)
    assert [cycle["a0"] for cycle in cycles] == [0, 1]


def test_path_that_does_not_start_at_a_clock_fails(mapped):
    found, _ = mapped
    with pytest.raises(KatraceError, match="not at a flop's clock"):
        vector.vector(found, cell_set(), chain()[1:], 0)


def test_side_pin_on_the_launching_port_fails(mapped):
    found, _ = mapped
    stages = [vector.Stage("b0_q_reg", "CLK", "Q", "rise", "fall"), vector.Stage("adder0", "A", "COUT", "fall", "fall")]
    stages[1] = vector.Stage("adder0", "B", "COUT", "fall", "fall")
    cycles, _ = vector.vector(found, cell_set(), stages, 0)
    assert [cycle["b0"] for cycle in cycles] == [1, 0]
    with pytest.raises(KatraceError, match="hangs on the launching port b0"):
        vector.vector(found, cell_set(), [stages[0], vector.Stage("adder0", "A", "COUT", "fall", "fall")], 0)


def test_arc_of_the_wrong_sense_fails(mapped):
    found, _ = mapped
    stages = chain()
    stages[2] = vector.Stage("adder1", "CIN", "COUT", "fall", "rise")
    with pytest.raises(KatraceError, match="0 negative_unate arcs from CIN to COUT"):
        vector.vector(found, cell_set(), stages, 0)


# ------------------------------------------------------------------------------
# one stage replayed by hand
# ------------------------------------------------------------------------------
def test_one_stage_replayed_from_the_liberty_table(mapped, tmp_path):
    # Without parasitics the load is the sum of the receivers' pin capacitance, so the stage's
    # delay is the bilinear value of the table at its slew and load.
    found, netlist = mapped
    report = sta.run(tmp_path, TT, netlist, path.PERIOD_NS, path.SLEW_NS)
    stage = next(stage for stage in report.stages if stage.instance == "adder2")
    stored = readback.stored(TT, cell_set())
    table = path.arc_tables(stored[stage.cell], stage)[f"cell_{stage.to_edge}"]
    load = stored["sky130_fd_sc_hd__fa_1"]["pins"]["CIN"]["capacitance"]
    assert stage.load == pytest.approx(load, abs=1e-5)
    by_hand = bilinear(table["index_1"], table["index_2"], table["values"], stage.input_slew, load)
    assert stage.delay == pytest.approx(by_hand, abs=2e-5)


def test_bench_without_its_corner_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER"):
        monkeypatch.delenv(name, raising=False)
    assert path.main([]) == 1
    assert "the corner and its model header are needed" in capsys.readouterr().err
