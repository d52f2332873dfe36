# ------------------------------------------------------------------------------
# test_linear.py  capacitance and leakage of linear elements against hand values
# ------------------------------------------------------------------------------
from pathlib import Path

import pytest

from katrace import KatraceError
from katrace.characterise import capacitance, hidden, leakage, timing
from katrace.characterise.arcs import Arc, held_states
from katrace.characterise.bench import Bench
from katrace.characterise.cell import run_blocks
from katrace.corners import corner
from katrace.netlist import Cell
from test_measure import FACTS

PORTS = ("A", "VGND", "VNB", "VPB", "VPWR", "Y")


def linear(cases, name):
    cell = Cell(f"linear_{name}", "differs", ("A",), {"Y": "(!A)"}, Path("unused"))
    return Bench(cell, corner("tt_025C_1v80"), FACTS, cases / "linear" / f"{name}.spice", [], PORTS)


def test_capacitor_charge_over_swing(cases, tmp_path):
    bench = linear(cases, "capacitor")
    lines, names, edges = capacitance.block(bench, "c0", "A", {}, 0.05, 0.01)
    found = run_blocks(bench, lines, names, tmp_path, "capacitor")
    rise, fall, _ = capacitance.capacitance(bench, "c0", edges, found)
    assert rise == pytest.approx(0.002, rel=0.005)
    assert fall == pytest.approx(0.002, rel=0.005)


def test_resistor_power_from_the_supplies(cases, tmp_path):
    states = leakage.leakage(linear(cases, "resistor"), tmp_path, "resistor")
    assert [when for when, _ in states] == ["!A", "A"]
    for _, nanowatts in states:
        assert nanowatts == pytest.approx(1.8 ** 2 / 1e6 * 1e9, rel=0.001)


def test_missing_output_crossing_names_deck_and_log(cases, tmp_path):
    # The resistor case holds Y at VGND, so the output never crosses and the delay measure fails.
    bench = linear(cases, "resistor")
    lines, names, _ = timing.block(bench, "p0", Arc("Y", "A", "negative_unate", ({},), None), {}, 0.05, 0.01, 0.001)
    with pytest.raises(KatraceError, match=r"measure p0_d1 failed in .*missing\.sp, see .*missing\.log"):
        run_blocks(bench, lines, names, tmp_path, "missing")


@pytest.mark.parametrize("slew", [0.05, 0.6])
def test_hidden_toggle_moves_the_input_capacitor_charge(cases, tmp_path, slew):
    # With B low, Y stays high while A charges 10 fF against VPWR, so VPWR takes back C VDD as A
    # rises and gives it as A falls: -32.4 fJ and +32.4 fJ, whatever the slew.
    cell = Cell("linear_nand", "differs", ("A", "B"), {"Y": "!(A&B)"}, Path("unused"))
    bench = Bench(cell, corner("tt_025C_1v80"), FACTS, cases / "linear" / "nand.spice", [],
                  ("A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"))
    (state, held), = [entry for entry in held_states(cell, "A") if entry[0] == {"B": 0}]
    lines, names, toggle = hidden.block(bench, "h0", "A", state, held, slew, 0.001)
    values = hidden.tables(bench, toggle, run_blocks(bench, lines, names, tmp_path, "nand"))
    assert values["rise_power"] == pytest.approx(-10e-15 * 1.8 ** 2 * 1e12, rel=0.002)
    assert values["fall_power"] == pytest.approx(10e-15 * 1.8 ** 2 * 1e12, rel=0.002)
