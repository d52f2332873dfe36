# ------------------------------------------------------------------------------
# test_power.py  internal energy, charge balance and window of an event
# ------------------------------------------------------------------------------
import math

import pytest

from katrace import KatraceError, ngspice
from katrace.characterise import bench as bench_module
from katrace.characterise import power, timing
from katrace.characterise.arcs import Arc
from katrace.characterise.bench import Bench, Edge
from katrace.characterise.cell import run_blocks
from katrace.corners import corner
from katrace.netlist import cell_set, write
from test_linear import linear
from test_measure import bench, still

INVERTER = Arc("Y", "A", "negative_unate", ({},), None)
EDGE = Edge("fall", 1e-9, 2e-9, 2.1e-9, 4e-9)


def found(supply=-40e-15, residual=0.0, standing=0.0, start=0.0, end=1.8):
    """Meter readings in V, 1 V a pC, for charges and a standing charge in C."""
    return {"p_qs1s": 0.0, "p_qs1a": standing / 1e-12, "p_qs1b": (standing + supply) / 1e-12,
            "p_qr1a": 0.0, "p_qr1b": residual / 1e-12, "p_a1y": start, "p_b1y": end}


def test_balance_just_past_the_share():
    power.balance(100e-15, 100.99e-15)
    power.balance(100e-15, 99.01e-15)
    with pytest.raises(KatraceError, match="100 fC into VPWR and VPB against 101.01 fC"):
        power.balance(100e-15, 101.01e-15)
    with pytest.raises(KatraceError, match="charge balance misses"):
        power.balance(100e-15, 98.99e-15)


def test_balance_just_past_the_floor():
    power.balance(0.2e-15, 0.2099e-15)
    power.balance(-0.2e-15, -0.1901e-15)
    with pytest.raises(KatraceError, match="charge balance misses"):
        power.balance(0.2e-15, 0.2101e-15)
    with pytest.raises(KatraceError, match="charge balance misses"):
        power.balance(-0.2e-15, -0.1899e-15)


def test_balance_that_is_not_a_number_fails():
    with pytest.raises(KatraceError, match="not a number"):
        power.balance(float("nan"), 1e-15)


def test_energy_less_load_and_standing_by_hand():
    # 40 fC from the supplies, 20 fF charged by 1.8 V, 1 nA standing over the 2 ns window
    values = found(supply=-40e-15, standing=-1e-9 * 1e-9)
    assert EDGE.start - EDGE.settled == pytest.approx(1e-9)
    energy = power.energy(bench(), "p", 1, EDGE, {"Y": 0.020}, values)
    assert energy == pytest.approx(1.8 * (40e-15 - 36e-15 - 1e-9 * 2e-9) * 1e12)


def test_falling_output_keeps_no_load_charge():
    values = found(supply=-2e-15, start=1.8, end=0.0)
    assert power.energy(bench(), "p", 1, EDGE, {"Y": 0.020}, values) == pytest.approx(1.8 * 2e-15 * 1e12)


def test_window_that_ends_before_the_ramp_fails():
    with pytest.raises(KatraceError, match="before the input ramp ends"):
        power.energy(bench(), "p", 1, Edge("fall", 1e-9, 2e-9, 2.1e-9, 2.1e-9), {"Y": 0.02}, found())
    assert power.energy(bench(), "p", 1, Edge("fall", 1e-9, 2e-9, 2.1e-9, 2.1001e-9), {"Y": 0.02}, found())


def test_balance_miss_names_the_point():
    with pytest.raises(KatraceError, match="at slew 0.05 ns in deck.sp"):
        power.energy(bench(), "p", 1, EDGE, {"Y": 0.02}, found(residual=1e-15), " at slew 0.05 ns in deck.sp")


@pytest.mark.parametrize("name", ["switch", "switch_leaky"])
def test_switch_cell_by_hand(cases, tmp_path, name):
    # The output's own 3 fF is charged from VPWR on the rising edge: 3 fF x 1.8 V x 1.8 V, and
    # nothing on the falling one. The 10 fF load is the net's, and 1 Mohm from VPWR draws a
    # standing 1.8 uA that must not count.
    case = linear(cases, name)
    lines, names, run = timing.block(case, "p0", INVERTER, {}, 0.05, 0.01, 0.001)
    values = timing.tables(case, run, run_blocks(case, lines, names, tmp_path, name))
    assert values["rise_power"] == pytest.approx(3e-15 * 1.8 * 1.8 * 1e12, rel=0.005)
    assert abs(values["fall_power"]) < 1e-5


def test_load_returned_to_node_0_fails_the_balance(cases, tmp_path):
    case = linear(cases, "switch")
    lines, names, run = timing.block(case, "p0", INVERTER, {}, 0.05, 0.2, 0.001)
    deck = case.transient(lines)
    assert "cl_y    y     vgnd  1e-15" in deck
    found_values = ngspice.measure(deck.replace("cl_y    y     vgnd  1e-15", "cl_y    y     0  1e-15"), names, tmp_path,
                                   "node0")
    with pytest.raises(KatraceError, match="charge balance misses"):
        timing.tables(case, run, found_values)


def test_missing_supply_source_fails(cases, tmp_path):
    case = linear(cases, "switch")
    lines, names, _ = timing.block(case, "p0", INVERTER, {}, 0.05, 0.01, 0.001)
    deck = case.transient(lines)
    assert "vvpb   vpb   0" in deck
    with pytest.raises(KatraceError):
        ngspice.measure(deck.replace("vvpb   vpb   0", "rvpb   vpb   0  1meg\n*"), names, tmp_path, "nopb")


def test_failed_charge_measure_names_deck_and_log(cases, tmp_path):
    case = linear(cases, "switch")
    lines, names, _ = timing.block(case, "p0", INVERTER, {}, 0.05, 0.01, 0.001)
    # The meter is read past the stop of the transient, where ngspice has no value.
    lines = ["meas tran p0_qs2b find v(qs) at=1" if line.startswith("meas tran p0_qs2b") else line for line in lines]
    with pytest.raises(KatraceError, match=r"measure p0_qs2b failed in .*late\.sp, see .*late\.log"):
        run_blocks(case, lines, names, tmp_path, "late")


def test_integral_outside_the_run_fails():
    # ngspice prints an integral whose window misses the run as zero, with a from of nan.
    text = "p0_q2               =  0.00000e+00 from=  nan to=  7.15000e-09\n"
    with pytest.raises(KatraceError, match="measure p0_q2 failed"):
        ngspice.values(text, ["p0_q2"])


def inverter(kit, tmp_path, name, corner_name):
    chosen = corner(corner_name)
    facts = kit.facts(chosen.header, [name], tmp_path / f"{corner_name}.json")
    return Bench(cell_set()[name], chosen, facts, write(cell_set()[name], kit, tmp_path), kit.models(chosen.process),
                 kit.twin(name)["ports"])


def energies(case, tmp_path, slew, load, stem):
    lines, names, run = timing.block(case, "p0", INVERTER, {}, slew, load, 0.0005)
    values = timing.tables(case, run, run_blocks(case, lines, names, tmp_path, stem))
    return values["rise_power"], values["fall_power"]


@pytest.mark.parametrize("corner_name", ["tt_025C_1v80", "ff_n40C_1v95"])
def test_inverter_window_closes_and_repeats(kit, tmp_path, corner_name):
    # The standing current at ff, -40 C is the transient's gmin floor, far above the true leakage.
    case = inverter(kit, tmp_path, "sky130_fd_sc_hd__inv_1", corner_name)
    first = energies(case, tmp_path, 0.1, 0.01, "first")
    assert all(math.isfinite(value) and abs(value) < 0.05 for value in first)
    assert energies(case, tmp_path, 0.1, 0.01, "again") == first


@pytest.mark.parametrize("name, slew, load", [("sky130_fd_sc_hd__inv_1", 0.01, 0.1813),
                                              ("sky130_fd_sc_hd__inv_8", 1.5, 0.0005)])
def test_longer_window_adds_nothing(kit, tmp_path, monkeypatch, name, slew, load):
    # A heavy load that settles late, and a slow ramp into a light load, whose input keeps drawing
    # charge after the output has crossed: each window must already hold the whole event.
    case = inverter(kit, tmp_path, name, "tt_025C_1v80")
    usual = energies(case, tmp_path, slew, load, "usual")
    monkeypatch.setattr(bench_module, "SETTLE_BASE", bench_module.SETTLE_BASE + 5e-9)
    longer = energies(case, tmp_path, slew, load, "longer")
    for one, other in zip(usual, longer):
        assert one == pytest.approx(other, abs=1e-5)


def test_hidden_toggle_needs_its_output_held():
    from katrace.characterise import hidden
    edges = (Edge("rise", 1e-9, 2e-9, 2.1e-9, 4e-9), Edge("fall", 5e-9, 6e-9, 6.1e-9, 8e-9))
    toggle = hidden.Toggle("h", "A", (("Y", 1),), {"Y": 0.001}, edges)

    def readings(level):
        values = {}
        for number in (1, 2):
            values.update({f"h_qs{number}s": 0.0, f"h_qs{number}a": 0.0, f"h_qs{number}b": -3e-15 / 1e-12,
                           f"h_qr{number}a": 0.0, f"h_qr{number}b": 0.0, f"h_a{number}y": 1.8, f"h_b{number}y": level,
                           **still(f"h_k{number}")})
        return values

    values = hidden.tables(bench(), toggle, readings(1.8 - 0.00179))
    assert values == {"rise_power": pytest.approx(1.8 * 3e-15 * 1e12), "fall_power": pytest.approx(1.8 * 3e-15 * 1e12),
                      "settle": 0.0}
    with pytest.raises(KatraceError, match="not held at 1.8 V while A toggles"):
        hidden.tables(bench(), toggle, readings(1.8 - 0.00181))
