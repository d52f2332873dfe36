# ------------------------------------------------------------------------------
# test_twins.py  internal energy against the twins' tables
# ------------------------------------------------------------------------------
import pytest

from katrace import KatraceError
from katrace.check import twins


def group(pin="Y", related="A", rise=((8.0, 23.0), (9.0, 25.0)), fall=((-2.0, -16.0), (-1.0, -15.0)), when=None):
    def table(values):
        return {"index_1": [0.01, 0.1], "index_2": [0.0005, 0.01], "values": [list(line) for line in values]}
    return {"pin": pin, "related": related, "when": when, "rise_power": table(rise), "fall_power": table(fall)}


def test_rise_plus_fall_against_the_twin_by_hand():
    # Ours puts the load energy on neither edge; the twin splits it, so only the sums compare.
    mine = group(rise=((7.0, 8.0), (9.0, 10.0)), fall=((-1.0, -0.5), (1.0, 0.0)))
    rows = twins.errors([mine], group(), 1.0, 1.0)
    assert [row["ours_pj"] for row in rows] == [6.0, 7.5, 10.0, 10.0]
    assert [row["kit_pj"] for row in rows] == [6.0, 7.0, 8.0, 10.0]
    assert [row["error"] for row in rows] == pytest.approx([0.0, 0.5 / 7.0, 0.25, 0.0])


def test_tables_on_another_index_are_interpolated():
    # Our table spans a wider slew range, and the twin's points fall inside its cells.
    mine = group()
    mine["rise_power"] = {"index_1": [0.0, 0.2], "index_2": [0.0005, 0.01], "values": [[8.0, 23.0], [10.0, 27.0]]}
    mine["fall_power"] = {"index_1": [0.0, 0.2], "index_2": [0.0005, 0.01], "values": [[-2.0, -16.0], [0.0, -14.0]]}
    rows = twins.errors([mine], group(), 1.0, 1.0)
    assert rows[0]["ours_pj"] == pytest.approx(8.1 - 1.9)
    assert rows[3]["ours_pj"] == pytest.approx(25.0 - 15.0)


def test_median_of_unequal_errors_in_both_orders():
    rows = [{"error": value} for value in (0.1, -0.5, 0.3)]
    assert twins.median(rows) == pytest.approx(30.0)
    assert twins.median(list(reversed(rows))) == pytest.approx(30.0)
    with pytest.raises(KatraceError, match="no point"):
        twins.median([])


def test_twin_without_a_matching_table_fails():
    with pytest.raises(KatraceError, match="0 internal_power tables of Y from A, and their whens"):
        twins.pairs("case_inv", [group()], [group(related="B")])
    with pytest.raises(KatraceError, match="no output internal_power"):
        twins.pairs("case_inv", [], [group()])


def test_when_groups_of_one_arc_compare_as_their_mean():
    # Two side states of unequal energy, in both orders, against the twin's one group.
    low = group(rise=((6.0, 21.0), (7.0, 23.0)), when="B&!C")
    high = group(rise=((10.0, 25.0), (11.0, 27.0)), when="!B&C")
    for order in ([low, high], [high, low]):
        ((mine, theirs),) = twins.pairs("case_aoi", order, [group()])
        assert [item["when"] for item in mine] == [item["when"] for item in order]
        rows = twins.errors(mine, theirs, 1.0, 1.0)
        assert [row["error"] for row in rows] == pytest.approx([0.0, 0.0, 0.0, 0.0])
    rows = twins.errors([high], group(), 1.0, 1.0)
    assert rows[0]["error"] == pytest.approx(2.0 / 6.0)


def test_zero_twin_sum_fails():
    with pytest.raises(KatraceError, match="zero"):
        twins.errors([group()], group(rise=((1.0, 1.0), (1.0, 1.0)), fall=((-1.0, 0.0), (0.0, 0.0))), 1.0, 1.0)


def test_unknown_kit_unit_fails():
    with pytest.raises(KatraceError, match="unit"):
        twins.kit_scale({"time_unit": "1us", "voltage_unit": "1V", "current_unit": "1mA"})
    assert twins.kit_scale({"time_unit": "1ns", "voltage_unit": "1V", "current_unit": "1mA"}) == pytest.approx(1.0)


def test_corner_without_kit_tables_fails(tmp_path):
    with pytest.raises(KatraceError, match="no tables at ss_125C_1v62"):
        twins.compare(tmp_path / "none.lib", "ss_125C_1v62")


def test_missing_library_fails(tmp_path):
    with pytest.raises(KatraceError, match="no library"):
        twins.compare(tmp_path / "none.lib", "tt_025C_1v80")


def test_twin_without_internal_power_fails(tmp_path, cases):
    # The kit's inverter twin is read, but stripped of its power tables.
    class Stripped:
        def facts(self, library, cells, cache=None):
            return {"time_unit": "1ns", "voltage_unit": "1V", "current_unit": "1mA",
                    "power": {cell: [] for cell in cells}}
    text = (cases / "check" / "switch.lib").read_text().replace("{rise}", "0.01").replace("{fall}", "0")
    path = tmp_path / "switch.lib"
    path.write_text(text)
    with pytest.raises(KatraceError, match="twin of linear_switch has no internal_power tables"):
        twins.compare(path, "tt_025C_1v80", Stripped())


def test_twin_groups_with_whens_pair_by_when():
    # The three-state inverter's enable groups, one a state, in both orders on either side.
    mine = [group(pin="Z", related="TE", when="!A"), group(pin="Z", related="TE", when="A")]
    theirs = [group(pin="Z", related="TE", when="A"), group(pin="Z", related="TE", when="!A")]
    for ours in (mine, mine[::-1]):
        found = twins.pairs("case_einv", ours, theirs)
        assert [(pair[0][0]["when"], pair[1]["when"]) for pair in found] == [("A", "A"), ("!A", "!A")]


def test_twin_groups_with_other_whens_fail():
    mine = [group(pin="Z", related="TE", when="!A"), group(pin="Z", related="TE", when="A")]
    theirs = [group(pin="Z", related="TE", when="A"), group(pin="Z", related="TE", when="!A&B")]
    with pytest.raises(KatraceError, match="their whens do not match"):
        twins.pairs("case_einv", mine, theirs)
