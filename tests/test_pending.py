# ------------------------------------------------------------------------------
# test_pending.py  open items, tables left out and listed misses
# ------------------------------------------------------------------------------
import ast
from pathlib import Path

import pytest

from katrace import KatraceError, cli, liberty, pending
from katrace.characterise import flop
from katrace.characterise.grid import Missed, Refiner
from katrace.corners import corner
from katrace.netlist import cell_set
from katrace.readback import stored

ROOT  = Path(__file__).resolve().parent.parent
LIBS  = ROOT / "libs"
FLOP  = "sky130_fd_sc_hd__dfxtp_1"
INV   = "sky130_fd_sc_hd__inv_1"
FF    = "ff_n40C_1v95"
TT    = "tt_025C_1v80"
HOLD  = (FLOP, "D", "hold_rising", "fall_constraint")


def write_list(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# the list
# ------------------------------------------------------------------------------
def test_rows_read_with_their_reasons(tmp_path):
    path = write_list(tmp_path, "# banner\n\nkatrace:arcs:X  tool: a reason\nrelease1:path:adder4   not built yet\n")
    assert pending.rows(path) == [pending.Row("katrace:arcs:X", "tool: a reason"),
                                  pending.Row("release1:path:adder4", "not built yet")]


def test_row_without_a_reason_fails(tmp_path):
    path = write_list(tmp_path, "release1:path:adder4\n")
    with pytest.raises(KatraceError, match="pending:1: row release1:path:adder4 gives no reason"):
        pending.rows(path)


def test_missing_list_fails(tmp_path):
    with pytest.raises(KatraceError, match="no list of open items"):
        pending.rows(tmp_path / "none")


@pytest.mark.parametrize("key", [f"{pending.LEFT_OUT}{FLOP}/{FF}/D/hold_rising",
                                 f"{pending.LEFT_OUT}{FLOP}/{FF}/D/hold_rising/fall_constraint/more",
                                 f"{pending.LEFT_OUT}{FLOP}/{FF}//hold_rising/fall_constraint",
                                 f"{pending.LEFT_OUT}*"])
def test_left_out_row_that_names_no_one_table_fails(tmp_path, key):
    path = write_list(tmp_path, f"{key}  misses\n")
    with pytest.raises(KatraceError, match="does not name one table"):
        pending.left_out(FF, path)


def test_left_out_rows_are_taken_at_their_own_corner(tmp_path):
    path = write_list(tmp_path, f"{pending.left_out_key(*HOLD[:1], FF, *HOLD[1:])}  misses by 4.29 ps\n")
    assert pending.left_out(FF, path) == {HOLD: "misses by 4.29 ps"}
    assert pending.left_out(TT, path) == {}


def without_hold(tmp_path, corner=FF):
    """A copy of a committed library whose hold of a falling D is taken out, as the writer leaves
    a listed table out: the table and nothing else."""
    text = (LIBS / f"katrace__{corner}.lib").read_text()
    start = text.index("timing_type : hold_rising;")
    table = text.index("fall_constraint (", start)
    end = text.index("}", table) + 1
    path = tmp_path / f"katrace__{corner}.lib"
    path.write_text(text[:text.rindex("\n", 0, table) + 1] + text[end + 1:])
    return path


# ------------------------------------------------------------------------------
# read-back
# ------------------------------------------------------------------------------
def hold_group(data):
    (group,) = [group for group in data["pins"]["D"]["constraints"] if group["type"] == "hold_rising"]
    return group


def test_listed_absent_table_is_reported_as_listed(tmp_path):
    data = stored(without_hold(tmp_path), cell_set(), listed={HOLD: "misses by 4.29 ps"})[FLOP]
    group = hold_group(data)
    assert sorted(group["tables"]) == ["rise_constraint"]
    assert "4.29 ps" in group["listed"]["fall_constraint"]


def test_unlisted_absent_table_fails(tmp_path):
    with pytest.raises(KatraceError, match="hold_rising: no fall_constraint table, and signoff/pending lists none"):
        stored(without_hold(tmp_path), cell_set(), listed={})


def test_left_out_row_whose_table_the_library_holds_fails():
    setup = (FLOP, "D", "setup_rising", "fall_constraint")
    listed = {**pending.left_out(TT), setup: "misses"}
    with pytest.raises(KatraceError, match="setup_rising fall_constraint: signoff/pending leaves the table out, but "
                                           "the library holds it"):
        stored(LIBS / f"katrace__{TT}.lib", cell_set(), listed=listed)


def test_left_out_row_of_no_constraint_table_fails():
    listed = {**pending.left_out(TT), (INV, "A", "hold_rising", "fall_constraint"): "x"}
    with pytest.raises(KatraceError, match="leaves out A hold_rising fall_constraint, which is no constraint table"):
        stored(LIBS / f"katrace__{TT}.lib", cell_set(), listed=listed)


# ------------------------------------------------------------------------------
# writer
# ------------------------------------------------------------------------------
TABLE = {"index_1": [0.01, 1.5], "index_2": [0.01, 1.5], "values": [[0.01, 0.02], [0.03, 0.04]]}


def group(tables=("rise_constraint", "fall_constraint"), left_out=()):
    return {"type": "hold_rising", "related": "CLK", "tables": {name: TABLE for name in tables},
            "left_out": {name: {"miss_ps": 1.2, "bound_ps": 0.8} for name in left_out}}


def test_missed_table_is_not_written():
    assert liberty.written(FLOP, "D", group(("rise_constraint",), ("fall_constraint",)), ()) == ["rise_constraint"]


def test_missed_table_whose_arc_is_written_anyway_fails():
    with pytest.raises(KatraceError, match="fall_constraint table of D missed its bound, yet the stored tables hold it"):
        liberty.written(FLOP, "D", group(left_out=("fall_constraint",)), ())


def test_listed_table_is_not_written_and_an_unlisted_absence_fails():
    assert liberty.written(FLOP, "D", group(), {HOLD}) == ["rise_constraint"]
    assert liberty.written(FLOP, "D", group(("rise_constraint",)), {HOLD}) == ["rise_constraint"]
    with pytest.raises(KatraceError, match="fall_constraint table of D is missing, and signoff/pending does not"):
        liberty.written(FLOP, "D", group(("rise_constraint",)), ())


@pytest.mark.parametrize("corner", [TT, "ss_125C_1v62", FF])
def test_committed_library_holds_each_constraint_table_that_the_list_does_not_leave_out(corner):
    text = (LIBS / f"katrace__{corner}.lib").read_text()
    listed = pending.left_out(corner)
    for kind in ("setup_rising", "hold_rising"):
        start = text.index(f"timing_type : {kind};")
        block = text[start:text.index("\n            }\n", start)]
        for table in ("rise_constraint", "fall_constraint"):
            assert (f"{table} (" in block) == ((FLOP, "D", kind, table) not in listed)


# ------------------------------------------------------------------------------
# round limit of a constraint table
# ------------------------------------------------------------------------------
def curved(clock, data):
    """A hold in ns that bends along the clock slew, so that refinement needs a few rounds."""
    return -0.05 + 0.2 * clock * clock + 0.01 * data


def refined(rounds):
    """A flop's constraint rounds driven by finished searches that hold curved()'s values."""
    work = flop.FlopWork.__new__(flop.FlopWork)
    work.cell, work.corner = cell_set()[FLOP], corner(TT)
    work.round, work.timed, work.hidden, work.transients, work.read_back = 1, True, [], 0, None
    work.searches = {}
    work.constraints = {(kind, table): {"refiner": Refiner([0.01, 1.5], [0.01, 1.5], rounds=rounds), "done": False,
                                        "points": 0, "references": 0, "seconds": 0.0}
                        for kind in flop.KINDS for table in flop.TABLES}
    for _ in range(20):
        entries = [entry for entry in work.constraints.values() if not entry["done"]]
        if not entries:
            return work
        for (kind, table), entry in work.constraints.items():
            for point in entry["refiner"].wanted():
                search = flop.Search(1e-9, reference=1e-10, stage="done")
                search.high = curved(*point) * 1e-9
                work.searches[(kind, table, point)] = search
        work.take([], {})
    raise AssertionError("the rounds did not end")


def rounds_needed():
    refiner = Refiner([0.01, 1.5], [0.01, 1.5], rounds=99)
    while True:
        refiner.take({point: {"constraint": curved(*point)} for point in refiner.wanted()})
        if refiner.step():
            return refiner.round


def test_constraint_table_that_just_meets_its_round_limit_is_written():
    limit = rounds_needed()
    assert limit >= 2
    groups = refined(limit).constraint_groups()
    for entry in groups:
        assert sorted(entry["tables"]) == ["fall_constraint", "rise_constraint"] and entry["left_out"] == {}


def test_constraint_table_that_just_misses_its_round_limit_is_left_out_with_its_miss():
    limit = rounds_needed() - 1
    groups = refined(limit).constraint_groups()
    for entry in groups:
        assert entry["tables"] == {}
        for figures in entry["left_out"].values():
            assert figures["miss_ps"] > figures["bound_ps"] >= 0.8 and figures["rounds"] == limit


def test_missed_refinement_carries_its_worst_point():
    refiner = Refiner([0.0, 1.0], [0.0, 1.0], rounds=0)
    refiner.take({point: {"constraint": point[0] ** 2} for point in refiner.wanted()})
    with pytest.raises(Missed) as caught:
        refiner.step()
    error, name, slew, _, simulated, interpolated = caught.value.worst
    assert name == "constraint" and slew == 0.5 and simulated == 0.25 and interpolated == 0.5
    assert error == pytest.approx(0.25) and caught.value.bound == pytest.approx(0.02 * 0.25)


def test_left_out_table_that_the_list_lacks_is_returned_unlisted(capsys, monkeypatch):
    monkeypatch.setattr(pending, "left_out", lambda corner: {HOLD: "misses"} if corner == FF else {})
    figures = {"miss_ps": 1.1, "bound_ps": 0.8, "clock_slew": 0.5, "data_slew": 0.2, "rounds": 8}
    summaries = [{"cell": FLOP, "corner": FF, "left_out": [("D", "hold_rising", "fall_constraint", figures)]},
                 {"cell": FLOP, "corner": TT, "left_out": [("D", "setup_rising", "rise_constraint", figures)]}]
    unlisted = cli.left_out(summaries)
    assert unlisted == [pending.left_out_key(FLOP, TT, "D", "setup_rising", "rise_constraint")]
    out = capsys.readouterr().out
    assert out.count("katrace: left out release1:left_out:") == 2 and "misses by 1.100 ps" in out


# ------------------------------------------------------------------------------
# listed misses
# ------------------------------------------------------------------------------
def expected_failures(folder):
    """(file name, test name) of every test in folder marked xfail, by its decorators or by a
    parameter's marks."""
    found = []
    for path in sorted(Path(folder).glob("test_*.py")):
        for node in ast.walk(ast.parse(path.read_text())):
            if isinstance(node, ast.FunctionDef) and node.name.startswith("test"):
                marks = [ast.unparse(decorator) for decorator in node.decorator_list]
                if any("xfail" in mark for mark in marks):
                    found.append((path.name, node.name))
    return found


def unlisted(folder, path=None):
    """Expected failures that no release1:miss: row names, and rows that name no expected failure."""
    failures = {f"{name}::{test}" for name, test in expected_failures(folder)}
    named = {row.key[len(pending.MISS):] for row in pending.rows(path) if row.key.startswith(pending.MISS)}
    return sorted(failures - named), sorted(named - failures)


def test_every_expected_failure_names_a_row_of_the_list():
    assert unlisted(ROOT / "tests") == ([], [])


def test_expected_failure_without_a_row_fails(tmp_path):
    (tmp_path / "test_case.py").write_text("import pytest\n\n\n@pytest.mark.xfail(strict=True, reason='a miss')\n"
                                           "def test_miss():\n    assert False\n\n\n"
                                           "@pytest.mark.parametrize('x', [1])\ndef test_fine(x):\n    pass\n")
    path = write_list(tmp_path, f"{pending.MISS}test_case.py::test_other  gone\n")
    assert unlisted(tmp_path, path) == (["test_case.py::test_miss"], ["test_case.py::test_other"])
