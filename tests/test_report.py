# ------------------------------------------------------------------------------
# test_report.py  run-to-run difference from a signoff report
# ------------------------------------------------------------------------------
import json

import pytest

from katrace import KatraceError
from katrace.report import main, run_to_run, worst


def report(tmp_path, items):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": {"arcs": {"items": items}}}))
    return path


ITEMS = [
    {"name": "c/tt/delay/A-Y/fall", "table_ps": 100.0, "ngspice_ps": [99.0, 99.0]},
    {"name": "c/tt/delay/A-Y/fall/between", "table_ps": 50.0, "ngspice_ps": [40.0]},
    {"name": "c/tt/slew/A-Y/rise", "table_ps": 10.0, "ngspice_ps": [10.5]},
    {"name": "c/tt/leakage/A", "text": "no table figure"},
    {"name": "d/tt/slew/B-Y/rise", "table_ps": 76.26, "ngspice_ps": [43.16, 76.33]},
]


def test_grid_points_only(tmp_path):
    rows = run_to_run(report(tmp_path, ITEMS))
    assert [row[0] for row in rows] == ["c/tt/delay/A-Y/fall", "c/tt/slew/A-Y/rise", "d/tt/slew/B-Y/rise"]
    assert rows[0][3:] == pytest.approx((1.0, 1.0 / 99.0 * 100))
    assert rows[1][3:] == pytest.approx((-0.5, -0.5 / 10.5 * 100))
    # The table holds the slowest side state, so it is set against the slower run.
    assert rows[2][2:] == pytest.approx((76.33, -0.07, -0.07 / 76.33 * 100))


def test_worst_in_both_orders(tmp_path):
    rows = run_to_run(report(tmp_path, ITEMS))
    for order in (rows, rows[::-1]):
        by_share, by_time = worst(order)
        assert by_share[0] == "c/tt/slew/A-Y/rise"
        assert by_time[0] == "c/tt/delay/A-Y/fall"


def test_missing_report_fails(tmp_path):
    with pytest.raises(KatraceError, match="no signoff report"):
        run_to_run(tmp_path / "none.json")
    assert main([str(tmp_path / "none.json")]) == 1


def test_garbled_report_fails(tmp_path):
    (tmp_path / "report.json").write_text("{not json")
    with pytest.raises(KatraceError, match="no readable arcs section"):
        run_to_run(tmp_path / "report.json")
    (tmp_path / "other.json").write_text(json.dumps({"checks": {"liberty": {"items": []}}}))
    with pytest.raises(KatraceError, match="no readable arcs section"):
        run_to_run(tmp_path / "other.json")


def test_item_without_ngspice_figure_fails(tmp_path):
    with pytest.raises(KatraceError, match="no ngspice figure"):
        run_to_run(report(tmp_path, [{"name": "c/tt/delay/A-Y/fall", "table_ps": 1.0, "ngspice_ps": []}]))


def test_report_without_grid_point_fails(tmp_path):
    with pytest.raises(KatraceError, match="no grid point"):
        run_to_run(report(tmp_path, ITEMS[1:2]))
