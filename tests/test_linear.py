# ------------------------------------------------------------------------------
# test_linear.py  capacitance and leakage of linear elements against hand values
# ------------------------------------------------------------------------------
from pathlib import Path

import pytest

from katrace import KatraceError
from katrace.characterise import capacitance, leakage, timing
from katrace.characterise.arcs import Arc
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
    lines, names = capacitance.block(bench, "c0", "A", {}, 0.05, 0.01)
    found = run_blocks(bench, lines, names, tmp_path, "capacitor")
    rise, fall = capacitance.capacitance(bench, "c0", found)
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
