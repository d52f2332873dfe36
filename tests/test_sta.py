# ------------------------------------------------------------------------------
# test_sta.py  OpenSTA path, stage groups and SDF read-back
# ------------------------------------------------------------------------------
import dataclasses
import json
import re
from pathlib import Path

import pytest

from katrace import KatraceError
from katrace.correlate import design, sta
from katrace.netlist import cell_set

ROOT    = Path(__file__).resolve().parent.parent
CASES   = ROOT / "tests" / "cases" / "adder4"
LIBRARY = ROOT / "libs" / "katrace__tt_025C_1v80.lib"
FLOP    = "sky130_fd_sc_hd__dfxtp_1"
ADDER   = "sky130_fd_sc_hd__fa_1"

PERIOD = 10.0
SLEW   = 0.1


@pytest.fixture(autouse=True)
def checkout(monkeypatch):
    monkeypatch.setenv("KATRACE_ROOT", str(ROOT))


@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    _, netlist = design.mapped(LIBRARY, tmp_path_factory.mktemp("map"), cell_set())
    return netlist


@pytest.fixture(scope="module")
def report(mapped, tmp_path_factory):
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("KATRACE_ROOT", str(ROOT))
        return sta.run(tmp_path_factory.mktemp("sta"), LIBRARY, mapped, PERIOD, SLEW)


def case(name):
    return (CASES / name).read_text()


def case_path():
    return sta.parse_path(case("path.txt"))


# ------------------------------------------------------------------------------
# real run at tt
# ------------------------------------------------------------------------------
def test_worst_path_runs_from_a_flop_clock_through_the_carry_chain(report):
    assert re.fullmatch(r"\w+_reg/CLK", report.start)
    assert re.fullmatch(r"cout_reg/D|sum[0-3]_reg/D", report.end)
    assert report.points[0].pin == report.start and report.points[-1].pin == report.end

    cells = [stage.cell for stage in report.stages]
    assert cells[0] == FLOP and set(cells[1:]) == {ADDER}
    assert [stage.to_pin for stage in report.stages[1:-1]] == ["COUT"] * (len(cells) - 2)
    assert [stage.from_pin for stage in report.stages[2:]] == ["CIN"] * (len(cells) - 2)
    assert len(cells) >= 3


def test_path_delay_is_the_sum_of_the_increments(report):
    increments = [point.increment for point in report.points[1:]]
    assert report.delay == pytest.approx(sum(increments), abs=0.5e-5 * len(increments))
    assert report.delay == pytest.approx(report.points[-1].arrival - report.points[0].arrival, abs=1e-9)
    assert report.delay == pytest.approx(sum(stage.delay for stage in report.stages)
                                         + sum(wire.delay for wire in report.wires), abs=0.5e-5 * len(increments))


def test_stages_name_their_timing_groups(report):
    launch, *adders = report.stages
    assert (launch.from_pin, launch.from_edge, launch.sense, launch.when) == ("CLK", "rise", "non_unate", None)
    assert launch.input_slew == pytest.approx(report.points[0].slew, abs=1e-5)
    for stage in adders:
        if stage.to_pin == "COUT":
            assert (stage.sense, stage.when) == ("positive_unate", None)
        else:
            assert stage.sense in ("positive_unate", "negative_unate") and stage.when
        assert stage.load > 0 and stage.output_slew > 0


def test_wires_without_parasitics_take_no_time(report):
    assert [wire.driver for wire in report.wires] == [stage.instance + "/" + stage.to_pin for stage in report.stages]
    assert all(wire.delay == 0 for wire in report.wires)


def test_sdf_is_written_and_read_back(report):
    text = report.sdf.read_text()
    assert "(DIVIDER /)" in text and "(INSTANCE adder0)" in text
    assert report.annotated > 0


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(KatraceError, match="netlist .*none.v does not exist"):
        sta.run(tmp_path, LIBRARY, tmp_path / "none.v", PERIOD, SLEW)


def test_period_and_slew_must_be_above_zero(tmp_path, mapped):
    with pytest.raises(KatraceError, match="period 0.0 ns"):
        sta.run(tmp_path, LIBRARY, mapped, 0.0, SLEW)
    with pytest.raises(KatraceError, match="input slew -0.001 ns"):
        sta.run(tmp_path, LIBRARY, mapped, PERIOD, -0.001)


def test_missing_sta_fails(tmp_path, mapped, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(KatraceError, match="sta .* is not on PATH"):
        sta.run(tmp_path, LIBRARY, mapped, PERIOD, SLEW)


# ------------------------------------------------------------------------------
# sta runs of small scripts
# ------------------------------------------------------------------------------
def script(tmp_path, text):
    path = tmp_path / "case.tcl"
    path.write_text(text)
    return path


def test_report_that_sta_did_not_write_fails(tmp_path):
    stale = tmp_path / sta.PATH_TEXT
    stale.write_text(case("path.txt"))
    with pytest.raises(KatraceError, match=r"OpenSTA did not write .*path\.txt, see .*case\.log"):
        sta.execute(script(tmp_path, "puts done\n"), tmp_path, {}, [stale])


def test_warning_in_the_output_fails(tmp_path):
    with pytest.raises(KatraceError, match=r"case\.log holds 1 warnings or errors, the first: Warning: late"):
        sta.execute(script(tmp_path, 'puts "Warning: late"\n'), tmp_path, {}, [])


def test_script_error_fails(tmp_path):
    with pytest.raises(KatraceError, match=r"sta exited with 1 on case\.tcl"):
        sta.execute(script(tmp_path, "read_verilog none.v\n"), tmp_path, {}, [])


def test_log_lines():
    sta.check_log("Startpoint: a0_q_reg\n")
    for line in ("Warning 168: path.tcl line 1, unknown field nets.", "Error: cannot read file none.v."):
        with pytest.raises(KatraceError, match="holds 1 warnings or errors"):
            sta.check_log(f"read\n{line}\n", "path.log")


# ------------------------------------------------------------------------------
# path report
# ------------------------------------------------------------------------------
def test_case_path_parses():
    points, nets = case_path()
    assert points[0] == sta.Point("a0_q_reg/CLK", "rise", 0.0, 0.0, 0.1, None)
    assert points[3] == sta.Point("adder0/COUT", "fall", 0.53411, 0.3118, 0.05828, 0.00285)
    assert nets == {1: "a0_q", 3: "c1", 5: "c2", 7: "c3", 9: "s3"}
    sta.check_json(case("path.json"), points)


def test_garbled_path_line_fails():
    text = case("path.txt").replace("0.31180    0.53411 v adder0/COUT", "0.3118O    0.53411 v adder0/COUT")
    with pytest.raises(KatraceError, match=r"path:14: unread line"):
        sta.parse_path(text, "path")


def test_misaligned_value_fails():
    text = case("path.txt").replace("   0.00285    0.05828    0.31180", "  0.00285     0.05828    0.31180")
    with pytest.raises(KatraceError, match=r"path:14: the value 0.00285 stands under no column"):
        sta.parse_path(text, "path")


def test_truncated_or_empty_path_report_fails():
    text = case("path.txt")

    def before(phrase):
        return text[:text.rindex("\n", 0, text.index(phrase)) + 1]

    with pytest.raises(KatraceError, match="ends before the slack"):
        sta.parse_path(before("slack (MET)"), "path")
    with pytest.raises(KatraceError, match="ends before the data arrival time"):
        sta.parse_path(before("data arrival time"), "path")
    with pytest.raises(KatraceError, match="unread line: No paths found."):
        sta.parse_path("No paths found.\n", "path")
    with pytest.raises(KatraceError, match="holds no path"):
        sta.parse_path("", "path")


def test_json_that_disagrees_fails():
    points, _ = case_path()
    data = json.loads(case("path.json"))
    data["checks"][0]["source_path"][2]["arrival"] = 5.351e-10
    with pytest.raises(KatraceError, match="adder0/COUT arrives at 0.53510 ns"):
        sta.check_json(json.dumps(data), points, "path.json")
    data["checks"][0]["source_path"].pop()
    with pytest.raises(KatraceError, match="path.json runs through"):
        sta.check_json(json.dumps(data), points, "path.json")
    with pytest.raises(KatraceError, match="path.json is not a report_checks path"):
        sta.check_json(case("path.json")[:-40], points, "path.json")


# ------------------------------------------------------------------------------
# stage reports
# ------------------------------------------------------------------------------
def test_case_stages_match_the_path():
    points, nets = case_path()
    stages = sta.match_stages(points, nets, sta.parse_stages(case("stages.txt")))
    assert [(stage.instance, stage.from_pin, stage.to_pin) for stage in stages] == [
        ("a0_q_reg", "CLK", "Q"), ("adder0", "A", "COUT"), ("adder1", "CIN", "COUT"),
        ("adder2", "CIN", "COUT"), ("adder3", "CIN", "SUM")]
    assert stages[-1] == sta.Stage("adder3", ADDER, "CIN", "SUM", "fall", "fall", 0.37626, 0.05828, 0.00109,
                                   0.05677, "positive_unate", "(!A&!B)|(A&B)")


def test_group_follows_the_path_edges():
    points, nets = case_path()
    blocks = sta.parse_stages(case("stages.txt"))

    # A rising CIN that makes SUM fall takes the negative unate group.
    points[8] = dataclasses.replace(points[8], edge="rise")
    points[9] = dataclasses.replace(points[9], increment=0.33172)
    last = sta.match_stages(points, nets, blocks)[-1]
    assert (last.sense, last.when, last.input_slew) == ("negative_unate", "(!A&B)|(A&!B)", 0.05114)

    points[9] = dataclasses.replace(points[9], increment=0.33174)
    with pytest.raises(KatraceError, match="0 timing groups of adder3/CIN to adder3/SUM"):
        sta.match_stages(points, nets, blocks)


def test_missing_or_doubled_group_fails():
    points, nets = case_path()
    blocks = sta.parse_stages(case("stages.txt"))
    key = ("adder3/CIN", "adder3/SUM")
    blocks[key].append(dataclasses.replace(blocks[key][1], when="B"))
    with pytest.raises(KatraceError, match="2 timing groups of adder3/CIN to adder3/SUM"):
        sta.match_stages(points, nets, blocks)

    del blocks[key]
    with pytest.raises(KatraceError, match="holds no stage adder3/CIN to adder3/SUM"):
        sta.match_stages(points, nets, blocks)


def test_edges_and_dcalc_must_agree():
    text = case("stages.txt")
    with pytest.raises(KatraceError, match=r"0.37629 ns in report_edges, 0.37626 ns in report_dcalc"):
        sta.parse_stages(text.replace("v -> v 0.37621:0.37626", "v -> v 0.37621:0.37629"))
    with pytest.raises(KatraceError, match="report_edges gives 1 timing groups, report_dcalc 2"):
        cut = text.index("CIN -> SUM combinational\n  Condition: (!A*!B)+(A*B)")
        sta.parse_stages(text[:cut] + text[text.index("Library:", cut):])


def test_garbled_stage_line_fails():
    text = case("stages.txt").replace("Table value = 0.37626", "Table value = O.37626")
    with pytest.raises(KatraceError, match=r"stages:\d+: unread line: Table value = O.37626"):
        sta.parse_stages(text, "stages")
    with pytest.raises(KatraceError, match="holds no stage"):
        sta.parse_stages("", "stages")


# ------------------------------------------------------------------------------
# SDF read-back report
# ------------------------------------------------------------------------------
def test_annotation_counts():
    text = case("annotated.txt")
    assert sta.parse_annotated(text) == 95
    with pytest.raises(KatraceError, match="annotates no arc"):
        sta.parse_annotated(re.sub(r"(\d+)(\s+)\d+(\s+)\d+$", r"\1\2 0\3\1", text, flags=re.M))
    with pytest.raises(KatraceError, match="1 of 50 cell arcs are not annotated"):
        sta.parse_annotated(text.replace("50          50           0", "50          49           1"))
    with pytest.raises(KatraceError, match=r"annotated:4: unread line"):
        sta.parse_annotated(text.replace("cell arcs      ", "cell arcs  ?   "), "annotated")
    with pytest.raises(KatraceError, match="lacks the cell arcs or the total"):
        sta.parse_annotated("", "annotated")
