# ------------------------------------------------------------------------------
# test_measure.py  edges, settling, table mapping and input charge
# ------------------------------------------------------------------------------
from pathlib import Path

import pytest

from katrace import KatraceError
from katrace.characterise import capacitance, timing
from katrace.characterise.arcs import Arc
from katrace.characterise.bench import Bench
from katrace.corners import corner
from katrace.netlist import Cell

FACTS = {"input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
         "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
         "slew_lower_threshold_pct_rise": 20.0, "slew_lower_threshold_pct_fall": 20.0,
         "slew_upper_threshold_pct_rise": 80.0, "slew_upper_threshold_pct_fall": 80.0,
         "slew_derate_from_library": 1.0}
INVERTER = Arc("Y", "A", "negative_unate", ({},), None)
BUFFER = Arc("Y", "A", "positive_unate", ({},), None)


def bench(**facts):
    cell = Cell("case", "same", ("A",), {"Y": "(!A)"}, Path("unused"))
    return Bench(cell, corner("tt_025C_1v80"), {**FACTS, **facts}, Path("unused.spice"), [], ("A", "VGND", "VNB", "VPB", "VPWR", "Y"))


def test_ramp_from_slew_thresholds():
    assert bench().ramp(0.06, "rise") == pytest.approx(0.1e-9)
    assert bench(slew_lower_threshold_pct_fall=10.0, slew_upper_threshold_pct_fall=90.0).ramp(0.08, "fall") == pytest.approx(0.1e-9)
    assert bench(slew_derate_from_library=0.5).ramp(0.06, "rise") == pytest.approx(0.05e-9)


def test_garbled_thresholds_fail():
    with pytest.raises(KatraceError, match="span"):
        bench(slew_upper_threshold_pct_rise=20.0).ramp(0.06, "rise")


def test_levels_in_volts():
    assert bench().level("slew_upper_threshold", "fall") == pytest.approx(1.44)


def found(level_after_first=0.0, level_at_end=1.8):
    values = {"p_d1": 20e-12, "p_t1": 15e-12, "p_d2": 30e-12, "p_t2": 25e-12,
              "p_a1y": 1.8 - level_after_first, "p_b1y": level_after_first,
              "p_a2y": level_after_first, "p_b2y": level_at_end}
    for number in (1, 2):
        values.update({f"p_qs{number}s": 0.0, f"p_qs{number}a": 0.0, f"p_qs{number}b": -0.005,
                       f"p_qr{number}a": 0.0, f"p_qr{number}b": 0.0})
        values.update(still(f"p_k{number}"))
    return values


def still(name):
    """Settle reads of a window whose supplies draw nothing over its last two tenths."""
    return {f"{name}{label}": 0.0 for label in "uvw"}


def run(arc=INVERTER, slew=0.05, load=0.01):
    return timing.block(bench(), "p", arc, {}, slew, load, 0.001)[2]


def test_negative_unate_mapping():
    values = timing.tables(bench(), run(), found())
    assert {name: values[name] for name in timing.TABLES} == pytest.approx(
        {"cell_fall": 0.020, "fall_transition": 0.015, "cell_rise": 0.030, "rise_transition": 0.025})


def test_positive_unate_mapping():
    values = found(1.8, 0.0)
    values.update({"p_a1y": 0.0, "p_b1y": 1.8, "p_a2y": 1.8, "p_b2y": 0.0})
    values = timing.tables(bench(), run(BUFFER), values)
    assert {name: values[name] for name in timing.TABLES} == pytest.approx(
        {"cell_rise": 0.020, "rise_transition": 0.015, "cell_fall": 0.030, "fall_transition": 0.025})


def test_settling_just_past_the_limit_fails():
    assert timing.tables(bench(), run(), found(level_after_first=0.00179))
    with pytest.raises(KatraceError, match="not within 0.1%"):
        timing.tables(bench(), run(), found(level_after_first=0.00181))
    with pytest.raises(KatraceError, match="not within 0.1%"):
        timing.tables(bench(), run(), found(level_at_end=1.8 - 0.00181))


def test_zero_transition_fails():
    values = found()
    values["p_t2"] = 0.0
    with pytest.raises(KatraceError, match="transition"):
        timing.tables(bench(), run(), values)


def test_slowest_state_in_both_orders():
    fast = {"cell_rise": 0.02, "cell_fall": 0.03, "rise_transition": 0.04, "fall_transition": 0.05}
    slow = {"cell_rise": 0.03, "cell_fall": 0.02, "rise_transition": 0.05, "fall_transition": 0.01}
    expected = {"cell_rise": 0.03, "cell_fall": 0.03, "rise_transition": 0.05, "fall_transition": 0.05}
    assert timing.slowest([fast, slow]) == expected
    assert timing.slowest([slow, fast]) == expected


def test_window_holds_the_settling_time():
    _, second, stop = bench().window(1.5, 0.2)
    assert second > 100e3 * 0.2e-12
    assert stop - second > 100e3 * 0.2e-12 + bench().ramp(1.5, "fall")


def test_edges_that_start_falling():
    (edge,) = bench().edges(0.06, 0.01, 1, first="fall")
    assert edge.edge == "fall" and edge.ramp - edge.start == pytest.approx(0.1e-9)
    assert [edge.edge for edge in bench().edges(0.06, 0.01, 3, first="fall")] == ["fall", "rise", "fall"]
    lines, _ = bench().setup(0.06, {"A": (1, 0)}, {"Y": 0.01}, 1, first="fall")
    assert lines[0].startswith("alter @va[pwl] = [ 0 1.8 5e-11 1.8 1.5e-10 0 ")


def test_edge_that_is_neither_rise_nor_fall_fails():
    with pytest.raises(KatraceError, match="not 'up'"):
        bench().edges(0.06, 0.01, 1, first="up")


def test_capacitance_sign_and_larger_state():
    _, _, edges = capacitance.block(bench(), "c", "A", {}, 0.05, 0.01)
    charge = {"c_qr": -3.6e-15, "c_qf": 3.4e-15, **still("c_k1"), **still("c_k2")}
    assert capacitance.capacitance(bench(), "c", edges, charge) == pytest.approx((0.002, 3.4e-15 / 1.8 * 1e12, 0.0))
    with pytest.raises(KatraceError, match="wrong sign"):
        capacitance.capacitance(bench(), "c", edges, {**charge, "c_qr": 3.6e-15})
    assert capacitance.largest([(0.002, 0.003), (0.004, 0.001)]) == (0.004, 0.003)
    assert capacitance.largest([(0.004, 0.001), (0.002, 0.003)]) == (0.004, 0.003)
    with pytest.raises(KatraceError):
        capacitance.largest([])
