# ------------------------------------------------------------------------------
# test_corners.py  corner table
# ------------------------------------------------------------------------------
import pytest

from katrace import KatraceError
from katrace.corners import CORNERS, corner


def test_corner_supplies():
    assert [(item.process, item.vdd, item.temp) for item in CORNERS.values()] == [
        ("tt", 1.80, 25), ("ss", 1.62, 125), ("ff", 1.95, -40)]
    assert corner("ss_125C_1v62").tables is None


def test_unknown_corner_fails():
    with pytest.raises(KatraceError, match="unknown corner tt_025C_1v70"):
        corner("tt_025C_1v70")
