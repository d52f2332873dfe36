# ------------------------------------------------------------------------------
# test_check_power.py  own check of internal power at unseen points
# ------------------------------------------------------------------------------
import pytest

from katrace import KatraceError, liberty
from katrace.check import power
from test_grid import LOADS, SLEWS, VALUES, hand


def table(values=VALUES):
    return {"index_1": SLEWS, "index_2": LOADS, "values": values}


def library(**groups):
    group = {"pin": "Y", "related": "A", "when": None, "rise_power": table(), "fall_power": table(), **groups}
    cell = {"name": "case_inv", "pins": {"A": {"direction": "input", "function": None},
                                         "Y": {"direction": "output", "function": "(!A)"}}, "power": [group]}
    return {"header": {}, "cells": [cell], "scale": {"time": 1e-9, "cap": 1e-12, "energy": 1.0}}


def test_unseen_points_lie_off_the_grid_and_in_the_last_intervals():
    points = power.unseen(SLEWS, LOADS, "case")
    assert len(points) == 4
    for slew, load in points:
        for value, index in ((slew, SLEWS), (load, LOADS)):
            at = max(i for i in range(len(index) - 1) if index[i] <= value)
            share = (value - index[at]) / (index[at + 1] - index[at])
            assert 0.15 <= share <= 0.4 or 0.6 <= share <= 0.85
    assert SLEWS[-2] < points[2][0] < SLEWS[-1]
    assert LOADS[-2] < points[3][1] < LOADS[-1]
    assert power.unseen(SLEWS, LOADS, "case") == points
    assert power.unseen(SLEWS, LOADS, "other") != points


def test_interpolation_off_the_grid_in_both_axes():
    # The first point's table value is the bilinear value of its own cell, by hand.
    (point, *_) = power.points(library())
    i = max(i for i in range(3) if SLEWS[i] <= point.slew)
    j = max(j for j in range(2) if LOADS[j] <= point.load)
    expected = hand(SLEWS[i], SLEWS[i + 1], LOADS[j], LOADS[j + 1], VALUES[i][j], VALUES[i + 1][j],
                    VALUES[i][j + 1], VALUES[i + 1][j + 1], point.slew, point.load)
    assert point.table == pytest.approx(expected)


def test_interpolation_in_the_last_interval():
    points = power.points(library())
    last_slew, last_load = points[2], points[3]
    assert SLEWS[2] < last_slew.slew < SLEWS[3]
    j = max(j for j in range(2) if LOADS[j] <= last_slew.load)
    assert last_slew.table == pytest.approx(hand(0.2, 1.0, LOADS[j], LOADS[j + 1], VALUES[2][j], VALUES[3][j],
                                                 VALUES[2][j + 1], VALUES[3][j + 1], last_slew.slew, last_slew.load))
    i = max(i for i in range(3) if SLEWS[i] <= last_load.slew)
    assert last_load.table == pytest.approx(hand(SLEWS[i], SLEWS[i + 1], 0.004, 0.02, VALUES[i][1], VALUES[i + 1][1],
                                                 VALUES[i][2], VALUES[i + 1][2], last_load.slew, last_load.load))


def test_share_just_past_the_percentage():
    assert power.share(0.10499, 0.1) < 1
    assert power.share(0.10501, 0.1) > 1
    assert power.share(0.09501, 0.1) < 1
    assert power.share(0.09499, 0.1) > 1


def test_share_just_past_the_floor():
    assert power.share(0.01499, 0.01) < 1
    assert power.share(0.01501, 0.01) > 1
    assert power.share(-0.00499, 0.0) < 1
    assert power.share(-0.00501, 0.0) > 1


def test_worst_share_in_both_orders():
    low, high = {"share": 0.2, "cell": "low"}, {"share": 0.7, "cell": "high"}
    assert power.worst([low, high]) is high
    assert power.worst([high, low]) is high
    with pytest.raises(KatraceError, match="no point"):
        power.worst([])


def test_side_state_of_an_inverter_and_a_nand():
    assert power.side_state(library()["cells"][0], "Y", "A", None) == ({}, True, False)
    nand = {"name": "case_nand", "pins": {"A": {"direction": "input"}, "B": {"direction": "input"},
                                          "Y": {"direction": "output", "function": "!(A&B)"}}}
    assert power.side_state(nand, "Y", "A", None) == ({"B": 1}, True, False)
    with pytest.raises(KatraceError, match="no side state"):
        power.side_state(nand, "Y", "A", "!B")
    with pytest.raises(KatraceError, match="no input"):
        power.side_state(nand, "Y", "A", "C")


def test_group_of_several_states_without_when_fails():
    nor = {"name": "case_aoi", "pins": {"A": {"direction": "input"}, "B": {"direction": "input"},
                                        "C": {"direction": "input"},
                                        "Y": {"direction": "output", "function": "!(A|B|C)"}}}
    assert power.side_state(nor, "Y", "A", "!B&!C")[0] == {"B": 0, "C": 0}
    nand3 = {**nor, "pins": {**nor["pins"], "Y": {"direction": "output", "function": "!(A&(B|C))"}}}
    with pytest.raises(KatraceError, match="3 side states"):
        power.side_state(nand3, "Y", "A", None)


def test_library_without_power_or_with_a_flat_table_fails():
    empty = library()
    empty["cells"][0]["power"] = []
    with pytest.raises(KatraceError, match="no internal_power"):
        power.points(empty)
    with pytest.raises(KatraceError, match="no 2-D fall_power"):
        power.points(library(fall_power={"index_1": SLEWS, "values": [[1.0] * 4]}))


def found(charge=-40e-15, residual=0.0, start=0.0, end=1.8, standing=0.0):
    """Meter readings in V, 1 V a pC, for a window from 1 ns to 2 ns after a settle from 0.9 ns."""
    before = -standing * 0.1e-9 / 1e-12
    return {"k_s": 0.0, "k_p": before, "k_q": before + charge / 1e-12, "k_t": 0.0, "k_r": residual / 1e-12,
            "k_a_y": start, "k_b_y": end}


TIMES = (0.9e-9, 1e-9, 2e-9)


def test_energy_by_hand_and_its_guards():
    point = power.Point("case_inv", "Y", "A", None, "rise_power", 0.05, 0.02, 0.0)
    assert power.energy(point, "k", 20e-15, TIMES, found(), 1.8) == pytest.approx(1.8 * 4e-15 * 1e12)
    # 1 uA standing over the 1 ns window
    assert power.energy(point, "k", 20e-15, TIMES, found(charge=-41e-15, standing=1e-6), 1.8) == \
        pytest.approx(1.8 * 4e-15 * 1e12)
    with pytest.raises(KatraceError, match="balance"):
        power.energy(point, "k", 20e-15, TIMES, found(residual=0.5e-15), 1.8)
    with pytest.raises(KatraceError, match="not settled"):
        power.energy(point, "k", 20e-15, TIMES, found(end=1.8 - 0.0019), 1.8)


def test_garbled_or_missing_library_fails(tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text('library ("x") { cell ("y") { pin ("A") { direction : input; }\n')
    with pytest.raises(KatraceError, match="not readable Liberty"):
        liberty.read(garbled)
    with pytest.raises(KatraceError, match="no library"):
        liberty.read(tmp_path / "missing.lib")


def write_case(cases, tmp_path, rise, fall):
    text = (cases / "check" / "switch.lib").read_text().replace("{rise}", str(rise)).replace("{fall}", str(fall))
    path = tmp_path / "switch.lib"
    path.write_text(text)
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n")
    return path, header


@pytest.mark.parametrize("rise, fall, passes", [(0.00972, 0.0, True), (0.01944, 0.0, False), (0.0, 0.00972, False),
                                                (0.00972 + 0.02 * 3.24, 0.0, False)])
def test_switch_cell_against_its_hand_value(cases, tmp_path, rise, fall, passes):
    # A right table, twice the energy, the edges swapped, and the load's charge kept at 20 fF.
    path, header = write_case(cases, tmp_path, rise, fall)
    rows, wrong = power.check(path, header, 1.8, str(cases / "linear" / "switch.spice"), tmp_path, jobs=1)
    assert (len(rows), wrong) == (8, [])
    top = power.worst(rows)
    assert (top["share"] <= 1) == passes
    if passes:
        assert top["share"] < 0.01


def test_missing_header_or_netlist_fails(cases, tmp_path):
    path, header = write_case(cases, tmp_path, 0.00972, 0.0)
    with pytest.raises(KatraceError, match="no model header"):
        power.check(path, tmp_path / "none.spice", 1.8, str(cases / "linear" / "switch.spice"), tmp_path)
    with pytest.raises(KatraceError, match="no netlist"):
        power.check(path, header, 1.8, str(tmp_path / "{cell}.spice"), tmp_path)
    other = tmp_path / "other.spice"
    other.write_text((cases / "linear" / "switch.spice").read_text().replace("linear_switch ", "linear_other "))
    with pytest.raises(KatraceError, match="holds no subckt linear_switch"):
        power.check(path, header, 1.8, str(other), tmp_path, jobs=1)


def write_nand(cases, tmp_path, rise, fall, when="!B"):
    text = (cases / "check" / "nand.lib").read_text()
    path = tmp_path / "nand.lib"
    path.write_text(text.replace("{rise}", str(rise)).replace("{fall}", str(fall)).replace("{when}", when))
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n")
    return path, header


@pytest.mark.parametrize("rise, fall, passes", [(-0.0324, 0.0324, True), (-0.0648, 0.0648, False),
                                                (0.0324, -0.0324, False), (-0.0162, 0.0162, False)])
def test_hidden_toggle_against_its_hand_value(cases, tmp_path, rise, fall, passes):
    # A right table, twice and half the energy, and rise and fall swapped.
    path, header = write_nand(cases, tmp_path, rise, fall)
    rows, wrong = power.check(path, header, 1.8, str(cases / "linear" / "nand.spice"), tmp_path, jobs=1)
    assert wrong == []
    assert sorted({row["class"] for row in rows}) == ["hidden", "repeat"]
    assert len(rows) == 2 * (power.FREE + 2)
    assert {row["state"] for row in rows} == {"B=0"}
    top = max(rows, key=lambda row: row["own_share"])
    assert (top["own_share"] <= 1) == passes
    if passes:
        assert max(row["difference_fj"] for row in rows) < 0.01


def test_hidden_when_that_admits_a_switching_state_is_counted(cases, tmp_path):
    path, header = write_nand(cases, tmp_path, -0.0324, 0.0324, when="B|!B")
    rows, wrong = power.check(path, header, 1.8, str(cases / "linear" / "nand.spice"), tmp_path, jobs=1)
    assert wrong == ["linear_nand A when B|!B admits B=1"]
    lines = power.figures(rows, wrong)
    assert lines[-1] == "hidden_when_switching = 1"


def test_hidden_when_naming_its_own_pin_or_no_input_fails(cases, tmp_path):
    for when, message in (("A&!B", "names the pin itself"), ("!C", "no input")):
        path, header = write_nand(cases, tmp_path, -0.0324, 0.0324, when=when)
        with pytest.raises(KatraceError, match=message):
            power.check(path, header, 1.8, str(cases / "linear" / "nand.spice"), tmp_path, jobs=1)


def test_hidden_shares_just_past_the_own_floor():
    assert power.share(0.00049, 0.0, power.HIDDEN_PJ) < 1
    assert power.share(0.00051, 0.0, power.HIDDEN_PJ) > 1
    assert power.share(-0.00049, 0.0, power.HIDDEN_PJ) < 1
    assert power.share(-0.00051, 0.0, power.HIDDEN_PJ) > 1
    assert power.share(0.00051, 0.0) < 1


def test_figures_pick_the_worst_hidden_rows_in_both_orders():
    def row(share, own, difference, klass="hidden"):
        return {"cell": "c", "pin": "A", "related": "A", "when": "!B", "kind": "rise_power", "slew": 0.1,
                "load": 0.0, "table": 0.0, "ngspice": 0.0, "class": klass, "share": share, "own_share": own,
                "difference_fj": difference}

    low, high = row(0.1, 0.9, 0.2), row(0.2, 0.3, 0.1)
    near, far = row(0, 0, 0.05, "repeat"), row(0, 0, 0.12, "repeat")
    for rows in ([low, high, near, far], [high, low, far, near]):
        lines = power.figures(rows, [])
        assert "hidden_share = 0.2000" in lines
        assert "hidden_own_share = 0.9000" in lines
        assert "hidden_repeat_fj = 0.1200" in lines
        assert not any(line.startswith("output_share") for line in lines)
