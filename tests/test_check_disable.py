# ------------------------------------------------------------------------------
# test_check_disable.py  own check of three-state disable delay
# ------------------------------------------------------------------------------
import math
import re
from pathlib import Path

import pytest

from katrace import KatraceError
from katrace.characterise.tristate import DISABLE_SHARE, PULL_OHMS
from katrace.check import disable
from test_check_power import EINV_NETLIST

LIBS = Path(__file__).resolve().parent.parent / "libs"


def table(value=1.0):
    return {"index_1": [0.01, 0.1, 1.0], "index_2": [0.001, 0.01, 0.1], "values": [[value] * 3] * 3}


def einv(**tables):
    arc = {"output": "Z", "related": "TE", "sense": "negative_unate", "when": None, "type": disable.DISABLE,
           "tables": {"cell_rise": table(), "cell_fall": table(), **tables}}
    pins = {"A": {"direction": "input"}, "TE": {"direction": "input"},
            "Z": {"direction": "output", "function": "(!A)", "three_state": "!TE"}}
    return {"case_einv": {"cell": "case_einv", "vdd": 1.8, "pins": pins, "arcs": [arc]}}


def test_share_just_past_the_percentage():
    assert disable.share(1.0499, 1.0) < 1
    assert 1 < disable.share(1.0501, 1.0) < 1.01
    assert disable.share(0.9501, 1.0) < 1
    assert 1 < disable.share(0.9499, 1.0) < 1.01


def test_share_just_past_the_floor():
    # 2 ps is larger than 5% below 40 ps.
    assert disable.share(0.01199, 0.01) < 1
    assert 1 < disable.share(0.01201, 0.01) < 1.01
    assert disable.share(0.03801, 0.04) < 1
    assert 1 < disable.share(0.03799, 0.04) < 1.01


def test_worst_share_in_both_orders():
    low, high = {"share": 0.3, "cell": "low"}, {"share": 0.8, "cell": "high"}
    assert disable.worst([low, high]) is high
    assert disable.worst([high, low]) is high
    with pytest.raises(KatraceError, match="no point"):
        disable.worst([])


def test_figures_name_the_worst_point():
    def row(share, state, sag):
        return {"cell": "case_einv", "pin": "Z", "related": "TE", "kind": "cell_rise", "state": state,
                "slew": 0.1, "load": 0.01, "table": 1.0, "ngspice": 1.01, "share": share, "sag_pct": sag}

    for rows in ([row(0.1, "A", 0.9), row(0.4, "!A", 0.3)], [row(0.4, "!A", 0.3), row(0.1, "A", 0.9)]):
        lines = disable.figures(rows)
        assert lines[0].startswith("# worst case_einv Z from TE cell_rise (!A)")
        assert lines[1] == "# largest sag of the driven level against the pull: 0.900% of the swing, within 2%"
        assert lines[2:] == ["delay_share = 0.4000", "points = 2"]


def test_states_follow_the_driven_level():
    cells = einv()
    assert disable.disable_states(cells["case_einv"], cells["case_einv"]["arcs"][0]) == \
        [((("A", 0),), 1, 1), ((("A", 1),), 1, 0)]
    points = disable.points(cells)
    assert len(points) == 8
    assert {point.kind: point.states for point in points} == {"cell_rise": (((("A", 1),), 1, 0),),
                                                              "cell_fall": (((("A", 0),), 1, 1),)}
    assert disable.points(cells) == points


def test_unseen_points_interpolate_the_table():
    values = [[0.1, 0.2, 0.4], [0.3, 0.5, 0.9], [1.0, 2.0, 4.0]]
    cells = einv(cell_fall={**table(), "values": values})
    for point in disable.points(cells):
        if point.kind == "cell_fall":
            i = 0 if point.slew < 0.1 else 1
            j = 0 if point.load < 0.01 else 1
            index_1, index_2 = table()["index_1"], table()["index_2"]
            u = (point.slew - index_1[i]) / (index_1[i + 1] - index_1[i])
            v = (point.load - index_2[j]) / (index_2[j + 1] - index_2[j])
            expected = ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
                        + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])
            assert point.table == pytest.approx(expected)


def test_missing_table_fails():
    cells = einv()
    del cells["case_einv"]["arcs"][0]["tables"]["cell_fall"]
    with pytest.raises(KatraceError, match="no 2-D cell_fall table"):
        disable.points(cells)


def test_disable_group_on_a_plain_output_fails():
    cells = einv()
    del cells["case_einv"]["pins"]["Z"]["three_state"]
    with pytest.raises(KatraceError, match="no three_state"):
        disable.points(cells)


def test_library_without_a_disable_group_fails(tmp_path, capsys):
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n")
    # The committed library with its one three-state cell cut out
    lines = (LIBS / "katrace__tt_025C_1v80.lib").read_text().splitlines()
    start = lines.index('    cell ("sky130_fd_sc_hd__einvp_1") {')
    end = next(number for number in range(start + 1, len(lines))
               if lines[number].startswith('    cell ("') or lines[number] == "}")
    library = tmp_path / "katrace__tt_025C_1v80.lib"
    library.write_text("\n".join(lines[:start] + lines[end:]) + "\n")
    with pytest.raises(KatraceError, match="no three_state_disable group"):
        disable.check(library, header, 1.8, str(tmp_path / "{cell}.spice"), tmp_path)
    assert disable.main(["--corner", "tt_025C_1v80", "--header", str(header), "--vdd", "1.8",
                         "--lib", str(library), "--out", str(tmp_path / "out")]) == 1
    assert "no three_state_disable group" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# switch-level three-state inverter
# ------------------------------------------------------------------------------
# Once the enable switches open at TE's 50% crossing, Z moves from its driven level, 2 kohm
# against 1 Mohm from its rail, through the pull alone, with 3 fF inside the cell and the load.
def hand(load_ff):
    driven = PULL_OHMS / (PULL_OHMS + 2e3)
    return PULL_OHMS * (3 + load_ff) * 1e-15 * math.log(driven / (1 - DISABLE_SHARE)) * 1e12


def write_case(cases, tmp_path, scale=1.0, drop=None):
    """The read-back case library in ps and fF, its disable tables set to the hand values."""
    text = (cases / "readback" / "case.lib").read_text()
    at = text.index("timing_type : three_state_disable;")
    end = text.index("rise_transition", at)
    rows = f'values ("{hand(1) * scale:.6g}, {hand(10) * scale:.6g}", \\\n "{hand(1) * scale:.6g}, {hand(10) * scale:.6g}");'
    group = re.sub(r'values \("[^;]*;', lambda _: rows, text[at:end])
    if drop:
        group = re.sub(rf"{drop} \(.*?\n\s*\}}\n", "", group, flags=re.S)
    path = tmp_path / "case.lib"
    path.write_text(text[:at] + group + text[end:])
    netlist = tmp_path / "case_einvp.spice"
    netlist.write_text(EINV_NETLIST.replace("linear_einv", "case_einvp"))
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n")
    return path, header, netlist


@pytest.mark.parametrize("scale, passes", [(1.0, True), (1.1, False)])
def test_switch_three_state_inverter_against_its_hand_value(cases, tmp_path, scale, passes):
    path, header, netlist = write_case(cases, tmp_path, scale)
    rows = disable.check(path, header, 1.8, str(netlist), tmp_path, jobs=1,
                         cells_path=cases / "readback" / "cells.toml", corner="tt_025C_1v80")
    assert len(rows) == 8
    assert {row["state"] for row in rows} == {"A", "!A"}
    for row in rows:
        assert row["ngspice"] == pytest.approx(hand(row["load"] * 1e3) * 1e-3, rel=0.005)
    assert (disable.worst(rows)["share"] <= 1) == passes
    if passes:
        assert disable.worst(rows)["share"] < 0.1


def test_library_whose_disable_group_lacks_a_table_fails(cases, tmp_path):
    path, header, netlist = write_case(cases, tmp_path, drop="cell_fall")
    assert "cell_fall" not in path.read_text().split("three_state_disable")[1].split("cell (")[0]
    with pytest.raises(KatraceError, match="cell_fall"):
        disable.check(path, header, 1.8, str(netlist), tmp_path, jobs=1, cells_path=cases / "readback" / "cells.toml")


def test_crossing_not_found_fails(cases, tmp_path):
    # A 100 kohm keeper to VGND holds Z at 0.16 V against the pull, under the 0.18 V target.
    path, header, netlist = write_case(cases, tmp_path)
    netlist.write_text(netlist.read_text().replace("C1 Z    VGND 3f", "C1 Z    VGND 3f\nRkeep Z VGND 100k"))
    with pytest.raises(KatraceError, match=r"measure d\d+_0_d failed"):
        disable.check(path, header, 1.8, str(netlist), tmp_path, jobs=1, cells_path=cases / "readback" / "cells.toml")


def test_missing_netlist_or_another_supply_fails(cases, tmp_path):
    path, header, netlist = write_case(cases, tmp_path)
    cells = cases / "readback" / "cells.toml"
    with pytest.raises(KatraceError, match="no netlist"):
        disable.check(path, header, 1.8, str(tmp_path / "none" / "{cell}.spice"), tmp_path, cells_path=cells)
    with pytest.raises(KatraceError, match="written for 1.8 V, not the 1.62 V given"):
        disable.check(path, header, 1.62, str(netlist), tmp_path, cells_path=cells)
    with pytest.raises(KatraceError, match="written for tt_025C_1v80, not ss_125C_1v62"):
        disable.check(path, header, 1.8, str(netlist), tmp_path, cells_path=cells, corner="ss_125C_1v62")
    with pytest.raises(KatraceError, match="no model header"):
        disable.check(path, tmp_path / "none.spice", 1.8, str(netlist), tmp_path, cells_path=cells)
