# ------------------------------------------------------------------------------
# test_check_power.py  own check of internal power at unseen points
# ------------------------------------------------------------------------------
from pathlib import Path

import pytest

from katrace import KatraceError, liberty
from katrace.check import common, groups, power
from test_grid import LOADS, SLEWS, VALUES, hand


def table(values=VALUES):
    return {"index_1": SLEWS, "index_2": LOADS, "values": values}


def library(**groups):
    group = {"pin": "Y", "related": "A", "when": None, "rise_power": table(), "fall_power": table(), **groups}
    cell = {"name": "case_inv", "pins": {"A": {"direction": "input", "function": None},
                                         "Y": {"direction": "output", "function": "(!A)"}}, "power": [group]}
    return {"header": {}, "cells": [cell], "scale": {"time": 1e-9, "cap": 1e-12, "energy": 1.0}}


def test_unseen_points_lie_off_the_grid_and_in_the_last_intervals():
    points = common.unseen(SLEWS, LOADS, "case")
    assert len(points) == 4
    for slew, load in points:
        for value, index in ((slew, SLEWS), (load, LOADS)):
            at = max(i for i in range(len(index) - 1) if index[i] <= value)
            share = (value - index[at]) / (index[at + 1] - index[at])
            assert 0.15 <= share <= 0.4 or 0.6 <= share <= 0.85
    assert SLEWS[-2] < points[2][0] < SLEWS[-1]
    assert LOADS[-2] < points[3][1] < LOADS[-1]
    assert common.unseen(SLEWS, LOADS, "case") == points
    assert common.unseen(SLEWS, LOADS, "other") != points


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
    assert common.share(0.10499, 0.1) < 1
    assert common.share(0.10501, 0.1) > 1
    assert common.share(0.09501, 0.1) < 1
    assert common.share(0.09499, 0.1) > 1


def test_share_just_past_the_floor():
    assert common.share(0.01499, 0.01) < 1
    assert common.share(0.01501, 0.01) > 1
    assert common.share(-0.00499, 0.0) < 1
    assert common.share(-0.00501, 0.0) > 1


def test_worst_share_in_both_orders():
    low, high = {"share": 0.2, "cell": "low"}, {"share": 0.7, "cell": "high"}
    assert common.worst([low, high]) is high
    assert common.worst([high, low]) is high
    with pytest.raises(KatraceError, match="no point"):
        common.worst([])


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


def found(charge=-40e-15, residual=0.0, start=0.0, end=1.8, standing=0.0, **outputs):
    """Meter readings in V, 1 V a pC, for a window from 1 ns to 2 ns after a settle from 0.9 ns."""
    before = -standing * 0.1e-9 / 1e-12
    return {"k_s": 0.0, "k_p": before, "k_q": before + charge / 1e-12, "k_t": 0.0, "k_r": residual / 1e-12,
            "k_a_y": start, "k_b_y": end, **outputs}


TIMES = (0.9e-9, 1e-9, 2e-9)


def window(loads=None, before=(("Y", 0),), after=(("Y", 1),), count=1):
    return power.Window("k", loads or {"Y": 20e-15}, TIMES, before, after, count)


def test_energy_by_hand_and_its_guards():
    point = common.Point("case_inv", "Y", "A", None, "rise_power", 0.05, 0.02, 0.0)
    assert power.energy(point, window(), found(), 1.8) == pytest.approx(1.8 * 4e-15 * 1e12)
    # 1 uA standing over the 1 ns window
    assert power.energy(point, window(), found(charge=-41e-15, standing=1e-6), 1.8) == \
        pytest.approx(1.8 * 4e-15 * 1e12)
    with pytest.raises(KatraceError, match="balance"):
        power.energy(point, window(), found(residual=0.5e-15), 1.8)
    with pytest.raises(KatraceError, match="not settled"):
        power.energy(point, window(), found(end=1.8 - 0.0019), 1.8)
    with pytest.raises(KatraceError, match="as the window opens"):
        power.energy(point, window(), found(start=0.0019), 1.8)


def test_energy_of_two_outputs_is_shared_and_loses_every_rising_load():
    # COUT rises into 20 fF and SUM falls from 10 fF: 40 fC drawn, 36 fC into COUT's load,
    # and the rest split between the two groups.
    point = common.Point("case_fa", "COUT", "A", "B&!CIN", "rise_power", 0.05, 0.02, 0.0)
    loads = {"COUT": 20e-15, "SUM": 10e-15}
    event = window(loads, (("COUT", 0), ("SUM", 1)), (("COUT", 1), ("SUM", 0)), 2)
    readings = found(k_a_cout=0.0, k_b_cout=1.8, k_a_sum=1.8, k_b_sum=0.0)
    assert power.energy(point, event, readings, 1.8) == pytest.approx(1.8 * 4e-15 * 1e12 / 2)
    # SUM rising too takes its load's charge as well
    event = window(loads, (("COUT", 0), ("SUM", 0)), (("COUT", 1), ("SUM", 1)), 2)
    readings = found(charge=-60e-15, k_a_cout=0.0, k_b_cout=1.8, k_a_sum=0.0, k_b_sum=1.8)
    assert power.energy(point, event, readings, 1.8) == pytest.approx(1.8 * 6e-15 * 1e12 / 2)
    with pytest.raises(KatraceError, match="SUM is at 0.01 V, not settled"):
        power.energy(point, event, {**readings, "k_b_sum": 0.01}, 1.8)


def test_floating_output_is_not_checked_but_its_rise_is_taken():
    # A disable leaves Z floating, so only its start is held to its rail.
    point = common.Point("case_einv", "Z", "TE", "A", "rise_power", 0.05, 0.02, 0.0)
    event = window({"Z": 20e-15}, (("Z", 0),), (("Z", None),))
    readings = found(charge=-40e-15, k_a_z=0.0, k_b_z=0.9)
    assert power.energy(point, event, readings, 1.8) == pytest.approx(1.8 * (40e-15 - 18e-15) * 1e12)
    with pytest.raises(KatraceError, match="as the window opens"):
        power.energy(point, event, {**readings, "k_a_z": 0.1}, 1.8)


# ------------------------------------------------------------------------------
# several outputs and three-state outputs
# ------------------------------------------------------------------------------
FA = {"name": "case_fa", "pins": {"A": {"direction": "input"}, "B": {"direction": "input"},
                                  "CIN": {"direction": "input"},
                                  "COUT": {"direction": "output", "function": "(A&B) | (A&CIN) | (B&CIN)"},
                                  "SUM": {"direction": "output",
                                          "function": "(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)"}}}

EINV = {"name": "case_einv", "pins": {"A": {"direction": "input"}, "TE": {"direction": "input"},
                                      "Z": {"direction": "output", "function": "(!A)", "three_state": "!TE"}}}


def test_split_count_of_a_full_adder():
    assert groups.switched(FA, "A", {"B": 1, "CIN": 0}) == ["COUT", "SUM"]
    assert groups.switched(FA, "A", {"B": 0, "CIN": 0}) == ["SUM"]
    assert groups.switched(FA, "CIN", {"A": 1, "B": 1}) == ["SUM"]
    assert groups.switched(FA, "CIN", {"A": 0, "B": 1}) == ["COUT", "SUM"]


def test_full_adder_windows_share_by_the_outputs_switched():
    # The other output carries the lightest load of its groups.
    groups = [{"pin": pin, "related": "A", "when": when, "rise_power": table(), "fall_power": table()}
              for pin, when in (("COUT", "B&!CIN"), ("SUM", "!B&!CIN"))]
    library = {"header": {"slew_upper_threshold_pct_rise": 80, "slew_lower_threshold_pct_rise": 20,
                          "slew_upper_threshold_pct_fall": 80, "slew_lower_threshold_pct_fall": 20,
                          "slew_derate_from_library": 1.0},
               "cells": [{**FA, "power": groups}], "scale": {"time": 1e-9, "cap": 1e-12, "energy": 1.0}}
    chosen = power.points(library)
    _, plan = power.runs(library, library["cells"][0], chosen, 1.8)
    for point, event, _ in plan:
        assert event.count == (2 if point.pin == "COUT" else 1)
        other = "SUM" if point.pin == "COUT" else "COUT"
        assert event.loads[other] == pytest.approx(LOADS[0] * 1e-12)
        assert event.loads[point.pin] == pytest.approx(point.load * 1e-12)
    cout = next(event for point, event, _ in plan if point.pin == "COUT" and point.kind == "rise_power")
    assert (cout.before, cout.after) == ((("COUT", 0), ("SUM", 1)), (("COUT", 1), ("SUM", 0)))


def test_three_state_side_states():
    assert power.side_state(EINV, "Z", "A", None) == ({"TE": 1}, 1, 0)
    assert power.side_state(EINV, "Z", "TE", "!A") == ({"A": 0}, None, 1)
    assert power.side_state(EINV, "Z", "TE", "A") == ({"A": 1}, None, 0)
    with pytest.raises(KatraceError, match="2 side states"):
        power.side_state(EINV, "Z", "TE", None)
    assert groups.switched(EINV, "TE", {"A": 1}) == ["Z"]
    assert groups.switched(EINV, "A", {"TE": 0}) == []


def test_three_state_hidden_groups():
    # A toggling under !TE leaves Z floating, with no level to hold, and TE has no hidden group.
    held, switching = groups.held_states(EINV, {"pin": "A", "when": "!TE"})
    assert (held, switching) == ([({"TE": 0}, {"Z": None})], [])
    held, switching = groups.held_states(EINV, {"pin": "TE", "when": "!A"})
    assert (held, switching) == ([], [({"A": 0}, {"Z": None})])
    library = {"cells": [{**EINV, "power": [{"pin": "TE", "related": "TE", "when": "A"},
                                            {"pin": "A", "related": "A", "when": "!TE"}]}]}
    assert groups.wrong_whens(library) == ["case_einv TE when A admits A=1"]


@pytest.mark.parametrize("when, kind, edge, first, rail", [("!A", "rise_power", "enable", 0, 0),
                                                          ("!A", "fall_power", "disable", 1, 0),
                                                          ("A", "fall_power", "enable", 0, 1),
                                                          ("A", "rise_power", "disable", 1, 1)])
def test_three_state_events_follow_the_driven_level(when, kind, edge, first, rail):
    point = common.Point("case_einv", "Z", "TE", when, kind, 0.05, 0.02, 0.0)
    state, start, preset = power.schedule(EINV, point)
    assert (state, start, preset) == ({"A": int(when == "A")}, first, power.Preset("Z", rail, 1))
    starts, seconds, end = [1e-9, 3e-9, 5e-9], 0.1e-9, 7e-9
    control = power.preset_control(preset, start, starts, seconds, end)
    assert [t for t, _ in control] == sorted(t for t, _ in control)

    def conductance(at):
        for (t0, g0), (t1, g1) in zip(control, control[1:]):
            if t0 <= at <= t1:
                return g0 + (g1 - g0) * (at - t0) / (t1 - t0)

    # enable, disable, enable for an enable point, and disable, enable, disable for a disable point
    enables = [0, 2] if edge == "enable" else [1]
    for number, at in enumerate(starts):
        held_before = conductance(at - power.PRESET_LEAD - power.PRESET_EDGE)
        assert held_before == (power.PRESET_SIEMENS if number in enables else 0.0)
        assert conductance(at - power.PRESET_LEAD) == 0.0
    assert conductance(starts[-1] + seconds) == 0.0
    assert conductance(starts[0] - 0.5e-9) == (power.PRESET_SIEMENS if edge == "enable" else 0.0)


def test_te_group_on_a_pin_without_three_state_fails():
    plain = {**EINV, "pins": {**EINV["pins"], "Z": {"direction": "output", "function": "(!A)"}}}
    group = {"pin": "Z", "related": "TE", "when": "!A", "rise_power": table(), "fall_power": table()}
    with pytest.raises(KatraceError, match="no side state lets TE switch Z"):
        power.points({"cells": [{**plain, "power": [group]}]})


def test_figures_pick_the_worst_output_row_in_both_orders():
    def row(share, cell):
        return {"cell": cell, "pin": "Z", "related": "TE", "when": "A", "kind": "fall_power", "slew": 0.1,
                "load": 0.01, "table": 0.0043, "ngspice": 0.0042, "class": "output", "share": share,
                "own_share": share, "difference_fj": 0.1}

    low, high = row(0.018, "low"), row(0.19, "high")
    for rows in ([low, high], [high, low]):
        lines = power.figures(rows, [])
        assert lines[0].startswith("# output: worst high Z from TE fall_power when A")
        assert lines[1] == "output_share = 0.1900"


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
    rows, wrong, _ = power.check(path, header, 1.8, str(cases / "linear" / "switch.spice"), tmp_path, jobs=1)
    assert (len(rows), wrong) == (8, [])
    top = common.worst(rows)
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
    rows, wrong, _ = power.check(path, header, 1.8, str(cases / "linear" / "nand.spice"), tmp_path, jobs=1)
    assert wrong == []
    assert sorted({row["class"] for row in rows}) == ["hidden", "repeat"]
    assert len(rows) == 2 * (common.FREE + 2)
    assert {row["state"] for row in rows} == {"B=0"}
    top = max(rows, key=lambda row: row["own_share"])
    assert (top["own_share"] <= 1) == passes
    if passes:
        assert max(row["difference_fj"] for row in rows) < 0.01


def test_hidden_when_that_admits_a_switching_state_is_counted(cases, tmp_path):
    path, header = write_nand(cases, tmp_path, -0.0324, 0.0324, when="B|!B")
    rows, wrong, _ = power.check(path, header, 1.8, str(cases / "linear" / "nand.spice"), tmp_path, jobs=1)
    assert wrong == ["linear_nand A when B|!B admits B=1"]
    lines = power.figures(rows, wrong)
    assert lines[-1] == "hidden_when_switching = 1"


def test_hidden_when_naming_its_own_pin_or_no_input_fails(cases, tmp_path):
    for when, message in (("A&!B", "names the pin itself"), ("!C", "no input")):
        path, header = write_nand(cases, tmp_path, -0.0324, 0.0324, when=when)
        with pytest.raises(KatraceError, match=message):
            power.check(path, header, 1.8, str(cases / "linear" / "nand.spice"), tmp_path, jobs=1)


def test_hidden_shares_just_past_the_own_floor():
    assert common.share(0.00049, 0.0, common.HIDDEN_PJ) < 1
    assert common.share(0.00051, 0.0, common.HIDDEN_PJ) > 1
    assert common.share(-0.00049, 0.0, common.HIDDEN_PJ) < 1
    assert common.share(-0.00051, 0.0, common.HIDDEN_PJ) > 1
    assert common.share(0.00051, 0.0) < 1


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
# ------------------------------------------------------------------------------
# switch-level three-state inverter
# ------------------------------------------------------------------------------
# Switches drive Z through 2 kohm, with 3 fF inside the cell on Z. Z rising draws
# 3 fF x 1.8 V x 1.8 V = 9.72 fJ and every other event nothing.
EINV_NETLIST = (Path(__file__).resolve().parent / "cases" / "linear" / "einv_sharp.spice").read_text()


def power_group(related, when, rise, fall):
    lines = ["            internal_power () {", f'                related_pin : "{related}";']
    lines += [f'                when : "{when}";'] if when else []
    for kind, value in (("rise_power", rise), ("fall_power", fall)):
        lines += [f'                {kind} ("katrace_power") {{', '                    index_1 ("0.01, 0.1");',
                  '                    index_2 ("0.001, 0.02");',
                  f'                    values ("{value}, {value}", "{value}, {value}");', "                }"]
    return lines + ["            }"]


def write_einv(cases, tmp_path, groups):
    head = (cases / "check" / "switch.lib").read_text().split("    cell (")[0]
    lines = ['    power_lut_template ("katrace_power_input_2") {', "        variable_1 : input_transition_time;",
             "    }", '    cell ("linear_einv") {', '        pin ("A") {', "            direction : input;",
             "            internal_power () {", '                when : "!TE";',
             '                rise_power ("katrace_power_input_2") { index_1 ("0.01, 0.1"); values ("0, 0"); }',
             '                fall_power ("katrace_power_input_2") { index_1 ("0.01, 0.1"); values ("0, 0"); }',
             "            }", "        }", '        pin ("TE") { direction : input; }', '        pin ("Z") {',
             "            direction : output;", '            function : "(!A)";', '            three_state : "!TE";']
    for group in groups:
        lines += power_group(*group)
    lines += ["        }", "    }", "}"]
    path = tmp_path / "einv.lib"
    path.write_text(head.replace('"case_switch"', '"case_einv"') + "\n".join(lines) + "\n")
    netlist = tmp_path / "einv.spice"
    netlist.write_text(EINV_NETLIST)
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n")
    return path, netlist, header


@pytest.mark.parametrize("enable, disable, passes", [(0.00972, 0.0, True), (0.0, 0.00972, False)])
def test_switch_three_state_inverter_against_its_hand_value(cases, tmp_path, enable, disable, passes):
    # The enable of state !A draws Z's 9.72 fJ from its preset at VGND, and the tables with
    # the enable and disable swapped fail.
    groups = [("A", None, 0.00972, 0.0), ("TE", "!A", enable, disable), ("TE", "A", 0.0, 0.0)]
    path, netlist, header = write_einv(cases, tmp_path, groups)
    assert liberty.read(path)["cells"][0]["pins"]["Z"]["three_state"] == "!TE"
    rows, wrong, _ = power.check(path, header, 1.8, str(netlist), tmp_path, jobs=1)
    assert wrong == []
    assert len(rows) == 3 * 8 + 2 * (common.FREE + 2)
    output = [row for row in rows if row["class"] == "output"]
    assert (common.worst(output)["share"] <= 1) == passes
    if passes:
        assert common.worst(output)["share"] < 0.01
        assert max(row["difference_fj"] for row in rows) < 0.05
