# ------------------------------------------------------------------------------
# test_check_constraint.py  own check of setup and hold at unseen slews
# ------------------------------------------------------------------------------
import pytest

from katrace import KatraceError
from katrace.check import constraint
from test_grid import hand

CLOCKS = [0.01, 0.5, 1.5]
DATA   = [0.01, 0.25, 0.5, 1.5]
VALUES = [[0.020, 0.060, 0.110, 0.210],
          [0.010, 0.045, 0.090, 0.180],
          [0.030, 0.065, 0.105, 0.190]]


def flop(values=VALUES):
    table = {"index_1": CLOCKS, "index_2": DATA, "values": values}
    groups = [{"type": kind, "related": "CLK", "tables": {"rise_constraint": table, "fall_constraint": table}}
              for kind in ("setup_rising", "hold_rising")]
    return {"cell": "case_flop", "pins": {"CLK": {"direction": "input"}, "D": {"direction": "input",
                                                                             "constraints": groups}}}


def cell_of(index, value):
    return max(i for i in range(len(index) - 1) if index[i] <= value)


def test_points_lie_off_the_grid_and_in_the_last_intervals():
    chosen = constraint.points(flop())
    assert len(chosen) == 16
    first = chosen[:4]
    for _, _, clock, data, _ in first:
        assert clock not in CLOCKS and data not in DATA
    assert CLOCKS[-2] < first[2][2] < CLOCKS[-1]
    assert DATA[-2] < first[3][3] < DATA[-1]
    assert constraint.points(flop()) == chosen


def test_table_values_are_the_bilinear_values_by_hand():
    for kind, name, clock, data, value in constraint.points(flop()):
        i, j = cell_of(CLOCKS, clock), cell_of(DATA, data)
        expected = hand(CLOCKS[i], CLOCKS[i + 1], DATA[j], DATA[j + 1], VALUES[i][j], VALUES[i + 1][j],
                        VALUES[i][j + 1], VALUES[i + 1][j + 1], clock, data)
        assert value == pytest.approx(expected)


def test_share_just_past_five_percent_and_two_ps():
    assert constraint.share(0.10499, 0.1) < 1 and constraint.share(0.10501, 0.1) > 1
    assert constraint.share(0.01199, 0.01) < 1 and constraint.share(0.01201, 0.01) > 1
    assert constraint.share(-0.03199, -0.03) < 1 and constraint.share(-0.03201, -0.03) > 1


def test_worst_row_in_both_orders():
    low, high = {"share": 0.1, "cell": "a"}, {"share": 0.9, "cell": "b"}
    assert constraint.worst([low, high]) is high and constraint.worst([high, low]) is high
    with pytest.raises(KatraceError, match="no point"):
        constraint.worst([])


def test_flop_without_constraint_tables_fails():
    data = flop()
    data["pins"]["D"]["constraints"] = []
    with pytest.raises(KatraceError, match="holds no constraint table"):
        constraint.points(data)


def test_missing_header_or_wrong_supply_fails(tmp_path):
    with pytest.raises(KatraceError, match="no model header"):
        constraint.check(tmp_path / "none.lib", tmp_path / "none.sp", 1.8, "{cell}.spice", tmp_path, "tt_025C_1v80")
    with pytest.raises(KatraceError, match="is not that of tt_025C_1v80"):
        constraint.check(tmp_path / "none.lib", tmp_path / "none.sp", 1.62, "{cell}.spice", tmp_path, "tt_025C_1v80")


def test_bench_without_its_corner_fails(capsys):
    assert constraint.main(["--vdd", "1.8"]) == 1
    assert "the corner, its model header and its supply are needed" in capsys.readouterr().err


def test_check_runs_a_short_fresh_search_on_the_committed_library(kit, tmp_path, monkeypatch):
    # One point of the committed tt table, searched to a resolution of 1 ns with the kit's models,
    # so that the reference and the narrow bracket's two ends end it, and the plain deck at one
    # grid point in one round of two parts: the whole path from the library to its rows, short
    # enough for the unit tests.
    from pathlib import Path
    from katrace import corners, pending
    from katrace.netlist import cell_set, write
    root = Path(__file__).resolve().parent.parent
    flop = cell_set()["sky130_fd_sc_hd__dfxtp_1"]
    write(flop, kit, tmp_path)
    header = tmp_path / "header.sp"
    header.write_text("\n".join(["* models of tt", *kit.models("tt"), ".temp 25"]) + "\n")
    every, grid = constraint.points, constraint.plain_points
    monkeypatch.setattr(constraint, "points", lambda stored: every(stored)[:1])
    monkeypatch.setattr(constraint, "plain_points", lambda stored: grid(stored)[:1])
    rows, absent, plain_rows = constraint.check(root / "libs" / "katrace__tt_025C_1v80.lib", header,
                                                corners.corner("tt_025C_1v80").vdd, str(tmp_path / "{cell}.spice"),
                                                tmp_path / "out", "tt_025C_1v80", jobs=1, resolution=1e-9,
                                                plain_search=(1, 2))
    (row,) = rows
    assert [entry[:3] for entry in absent] == [(cell, kind, table)
                                               for cell, _, kind, table in pending.left_out("tt_025C_1v80")]
    assert row["probes"] == 3 and row["kind"] == "setup_rising"
    assert abs(row["ngspice_ns"]) < 2.0 and row["share"] >= 0
    (plain_row,) = plain_rows
    assert plain_row["kind"] == "setup_rising" and plain_row["probes"] == 4 and not plain_row["fell_back"]
    assert plain_row["share"] < 1


def test_listed_table_has_no_points_and_is_reported_as_listed():
    data = flop()
    hold = data["pins"]["D"]["constraints"][1]
    del hold["tables"]["fall_constraint"]
    hold["listed"] = {"fall_constraint": "misses an independent deck"}
    chosen = constraint.points(data)
    assert len(chosen) == 12 and ("hold_rising", "fall_constraint") not in {point[:2] for point in chosen}
    assert constraint.listed(data) == [("hold_rising", "fall_constraint", "misses an independent deck")]
    rows = [{"cell": "case_flop", "kind": "setup_rising", "table": "rise_constraint", "clock_slew": 0.1,
             "data_slew": 0.1, "table_ns": 0.1, "ngspice_ns": 0.1, "share": 0.0, "probes": 18}]
    plain_rows = [{"cell": "case_flop", "kind": "setup_rising", "table": "rise_constraint", "clock_slew": 0.5,
                   "data_slew": 0.5, "table_ns": 0.1, "plain_ns": 0.1005, "share": 0.1, "probes": 33,
                   "fell_back": False, "seconds": 30.0}]
    lines = constraint.figures(rows, [("case_flop", "hold_rising", "fall_constraint", "misses an independent deck")],
                               plain_rows)
    assert lines[0].startswith("# listed, not checked: case_flop hold_rising fall_constraint")
    assert "tables_listed = 1" in lines and lines[-2:] == ["share = 0.0000", "plain_share = 0.1000"]
    assert "# plain deck: 1 points, 33 probes, 30.0 s of one core" in lines
    with pytest.raises(KatraceError, match="plain deck checked no point"):
        constraint.figures(rows, [], [])


def test_absent_table_that_is_not_listed_fails():
    data = flop()
    del data["pins"]["D"]["constraints"][1]["tables"]["fall_constraint"]
    with pytest.raises(KatraceError, match="no hold_rising fall_constraint table, and none is listed"):
        constraint.points(data)
