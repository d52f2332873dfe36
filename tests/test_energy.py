# ------------------------------------------------------------------------------
# test_energy.py  parts, bounds and activity checks of the energy bench
# ------------------------------------------------------------------------------
from types import SimpleNamespace

import pytest

from katrace import KatraceError
from katrace.check import energy
from katrace.correlate import design, waves
from katrace.netlist import cell_set

NETLIST = """module pair(clk, d, q);
  input clk;
  input d;
  output q;
  wire n;
  sky130_fd_sc_hd__inv_1 first (
    .A(d),
    .Y(n)
  );
  sky130_fd_sc_hd__dfxtp_1 q_reg (
    .CLK(clk),
    .D(n),
    .Q(q)
  );
endmodule
"""


def parts(ngspice, replay, sta):
    return {"ngspice": ngspice, "replay": replay, "sta": sta}


NGSPICE = {"internal": 100.0, "switching": 200.0, "leakage": 1.0, "total": 301.0}


# ------------------------------------------------------------------------------
# bounds
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("source, part, pct", [
    ("sta", "total", 10.0), ("replay", "internal", 5.0), ("sta", "switching", 10.0), ("replay", "leakage", 10.0),
])
@pytest.mark.parametrize("sign", [1, -1])
def test_each_bound_holds_just_inside_and_fails_just_past(source, part, pct, sign):
    for step, inside in ((0.999, True), (1.001, False)):
        found = {name: dict(NGSPICE) for name in ("replay", "sta")}
        found[source][part] = NGSPICE[part] * (1 + sign * step * pct / 100)
        share = energy.shares(parts(NGSPICE, found["replay"], found["sta"]))[part]
        assert (share <= 1) == inside


def test_leakage_is_held_to_its_own_size_not_to_the_total():
    # a tenfold leakage error is 0.3% of the total and still fails
    shares = energy.shares(parts(NGSPICE, {**NGSPICE, "leakage": 10.0}, NGSPICE))
    assert shares["leakage"] == pytest.approx(90.0) and shares["total"] == 0


@pytest.mark.parametrize("found, part", [
    ({"total": 0.2, "internal": 0.7, "switching": 0.1, "leakage": 0.0}, "internal"),
    ({"total": 0.7, "internal": 0.2, "switching": 0.1, "leakage": 0.0}, "total"),
    ({"total": 0.1, "internal": 0.2, "switching": 0.3, "leakage": 0.4}, "leakage"),
    ({"total": 0.4, "internal": 0.3, "switching": 0.2, "leakage": 0.1}, "total"),
    ({"total": 0.5, "internal": 0.5, "switching": 0.2, "leakage": 0.1}, "internal"),
])
def test_worst_part_is_the_largest_share_either_way(found, part):
    assert energy.worst(found) == part


def test_zero_or_missing_ngspice_figure_fails():
    with pytest.raises(KatraceError, match="internal energy"):
        energy.shares(parts({**NGSPICE, "internal": 0.0}, NGSPICE, NGSPICE))
    with pytest.raises(KatraceError, match="no part"):
        energy.worst({})


# ------------------------------------------------------------------------------
# ngspice's parts
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def pair():
    return design.parse(NETLIST, cell_set())


def test_parts_by_hand(pair):
    # first draws 3 fC, of which 2 fC rise into n; q_reg draws 10 fC and puts 1 fC into q
    run = waves.Run((0.0, 10e-9), {}, {"n": [(1e-9, 1, 2e-15), (5e-9, 0, -2e-15)], "q": [(2e-9, 1, 1e-15)]},
                    {"first": 3e-15, "q_reg": 10e-15}, 2.0)
    states = {"first": {"A": 4e-9, "!A": 6e-9}, "q_reg": {"!CLK&D&Q": 10e-9}}
    static = {("sky130_fd_sc_hd__inv_1", "A"): 1.0, ("sky130_fd_sc_hd__inv_1", "!A"): 2.0,
              ("sky130_fd_sc_hd__dfxtp_1", "!CLK&D&Q"): 3.0}
    found, rows = energy.ngspice_parts(pair, run, states, static)
    assert rows["first"]["leakage"] == pytest.approx(4e-18 + 12e-18)
    assert rows["first"]["internal"] == pytest.approx(6e-15 - 4e-15 - 16e-18)
    assert rows["q_reg"]["internal"] == pytest.approx(20e-15 - 2e-15 - 30e-18)
    assert found["switching"] == pytest.approx(0.5 * 2.0 * (2e-15 + 2e-15 + 1e-15))
    assert found["total"] == pytest.approx(26e-15)


def test_state_text_reads_back_as_levels():
    assert energy.state_levels([("cell", "!CLK&D&Q"), ("inv", "A")]) == [("cell", {"CLK": 0, "D": 1, "Q": 1}),
                                                                         ("inv", {"A": 1})]


# ------------------------------------------------------------------------------
# activity checks
# ------------------------------------------------------------------------------
def traces(pair, edges):
    return {name: waves.Trace(0, [waves.Edge(time, level) for time, level in edges.get(name, [])])
            for name in pair.nets}


def power(densities):
    return SimpleNamespace(activity={name: SimpleNamespace(density=value) for name, value in densities.items()})


def test_toggles_that_opensta_reads_match_ngspice(pair):
    nets = traces(pair, {"n": [(1e-9, 1), (2e-9, 0)]})
    found = energy.toggles_seen(pair, nets, power({"clk": 0, "d": 0, "n": 2e8, "q": 0}), 10e-9)
    assert found["n"] == pytest.approx(2)


@pytest.mark.parametrize("density, message", [
    (0.0, "reads 0.000 toggles of net n from the VCD, ngspice shows 2"),
    (2.6e8, "reads 2.600 toggles"),
    (1.4e8, "reads 1.400 toggles"),
])
def test_net_that_opensta_reads_without_its_toggles_fails(pair, density, message):
    nets = traces(pair, {"n": [(1e-9, 1), (2e-9, 0)]})
    with pytest.raises(KatraceError, match=message):
        energy.toggles_seen(pair, nets, power({"clk": 0, "d": 0, "n": density, "q": 0}), 10e-9)


def test_net_without_opensta_activity_fails(pair):
    with pytest.raises(KatraceError, match="no activity of net q"):
        energy.toggles_seen(pair, traces(pair, {}), power({"clk": 0, "d": 0, "n": 0}), 10e-9)


def test_glitches_pair_up(pair):
    seen = traces(pair, {"n": [(1e-9, 1), (1.1e-9, 0), (1.2e-9, 1)]})
    plain = traces(pair, {"n": [(1e-9, 1)]})
    assert energy.glitches(seen, plain)["n"] == (3, 1)
    with pytest.raises(KatraceError, match="net n: ngspice shows 1 edges, the zero-delay run 3"):
        energy.glitches(plain, seen)
    with pytest.raises(KatraceError, match="net n: ngspice shows 2 edges"):
        energy.glitches(traces(pair, {"n": [(1e-9, 1), (2e-9, 0)]}), plain)


def test_net_that_closes_the_window_at_another_level_fails(pair):
    energy.closed(traces(pair, {"n": [(1e-9, 1), (2e-9, 0)]}), (0, 10e-9))
    with pytest.raises(KatraceError, match="net n opens the window at 0 and closes it at 1"):
        energy.closed(traces(pair, {"n": [(1e-9, 1)]}), (0, 10e-9))


def test_flop_that_moves_in_the_idle_cycle_fails(pair):
    pins = {f"q_reg/{pin}": waves.Trace(0) for pin in ("CLK", "D", "Q")}
    energy.quiet(pair, cell_set(), pins, (0, 10e-9))
    pins["q_reg/Q"] = waves.Trace(0, [waves.Edge(5e-9, 1)])
    with pytest.raises(KatraceError, match="q_reg/Q moves at 5.0000 ns in the idle cycle"):
        energy.quiet(pair, cell_set(), pins, (0, 10e-9))
    energy.quiet(pair, cell_set(), pins, (6e-9, 10e-9))


# ------------------------------------------------------------------------------
# figures of a run
# ------------------------------------------------------------------------------
def test_opensta_power_becomes_energy_over_the_window():
    power = SimpleNamespace(total=SimpleNamespace(internal=1e-6, switching=2e-6, leakage=3e-12, total=3e-6))
    assert energy.sta_parts(power, 1e-7) == pytest.approx({"internal": 1e-13, "switching": 2e-13,
                                                            "leakage": 3e-19, "total": 3e-13})


def test_clock_net_is_that_of_the_flops_and_takes_its_driver_switching(pair):
    # first's output n clocks the flop, whose D the clock port drives
    clocked = design.parse(NETLIST.replace(".CLK(clk)", ".CLK(n)").replace(".D(n)", ".D(clk)"), cell_set())
    recorded = waves.Run((0, 20e-9), {}, {"n": [(1e-9, 1, 1e-15), (11e-9, 0, -1e-15)], "q": [(2e-9, 1, 4e-15)]},
                         {}, 2.0)
    power = SimpleNamespace(instances={"first": (9.0, 1e-7, 0.0, 0.0), "q_reg": (5.0, 3e-7, 0.0, 0.0)})
    found = energy.clock_energy(clocked, cell_set(), recorded, power, 20e-9, 2)
    assert found["net"] == "n"
    assert found["ngspice"] == pytest.approx(0.5 * 2.0 * 2e-15 / 2)
    assert found["sta"] == pytest.approx(1e-7 * 20e-9 / 2)
    with pytest.raises(KatraceError, match="the clock net clk is driven by a port"):
        energy.clock_energy(pair, cell_set(), recorded, power, 20e-9, 2)


def test_net_load_is_its_wire_and_its_receiver_pins(pair, tmp_path):
    from katrace.correlate import spef
    placement = {"first": (10.0, 10.0), "q_reg": (110.0, 10.0), "clk": (120.0, 0.0), "d": (0.0, 10.0),
                 "q": (130.0, 10.0)}
    path = spef.write(pair, spef.route(pair, placement), tmp_path / "pair.spef")
    stored = {"sky130_fd_sc_hd__inv_1": {"pins": {"A": {"capacitance": 0.002}}},
              "sky130_fd_sc_hd__dfxtp_1": {"pins": {"CLK": {"capacitance": 0.0017}, "D": {"capacitance": 0.0019}}}}
    found = energy.loads(pair, path, stored)
    wire = 100.0 * spef.LAYERS["met1"][1] * 1e-12
    assert set(found) == {"n", "q"}
    assert found["n"] == pytest.approx(wire + 1.9e-15, rel=1e-6)


def test_excursion_is_the_positive_charge_beyond_the_rising_edges():
    recorded = waves.Run((0, 1e-8), {}, {"n": [(1e-9, 1, 2e-15), (5e-9, 0, -2e-15)]}, {}, 2.0, {"n": 2.5e-15})
    assert energy.excursion(recorded) == pytest.approx(2.0 * 0.5e-15)


def test_trace_cut_to_a_later_window():
    trace = waves.Trace(0, [waves.Edge(1e-9, 1), waves.Edge(3e-9, 0), waves.Edge(5e-9, 1)])
    cut = energy.clipped(trace, (2e-9, 4e-9))
    assert cut.start == 1 and [edge.time for edge in cut.edges] == [3e-9]


def test_opensta_must_average_over_the_window():
    energy.averaged(SimpleNamespace(span=(0.0, 20e-9)), (5e-9, 25e-9), "a.vcd")
    for span in ((0.0, 20.002e-9), (0.0, 19.998e-9), (2e-12, 20e-9)):
        with pytest.raises(KatraceError, match="OpenSTA averages a.vcd"):
            energy.averaged(SimpleNamespace(span=span), (5e-9, 25e-9), "a.vcd")
