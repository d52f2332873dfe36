# ------------------------------------------------------------------------------
# test_activity.py  activity vector of the adder's energy run
# ------------------------------------------------------------------------------
from pathlib import Path

import pytest

from katrace import KatraceError
from katrace.correlate import activity

ROOT   = Path(__file__).resolve().parent.parent
CASES  = ROOT / "tests" / "cases" / "adder4"


@pytest.mark.parametrize("name, count", [("activity.txt", 36), ("activity_short.txt", 12)])
def test_committed_vectors_are_those_their_seed_draws(name, count):
    seed, cycles = activity.read(CASES / name)
    assert seed == 23 and len(cycles) == count
    assert cycles[:5] == [activity.REST] * 3 + [activity.RIPPLE, activity.REST]
    assert cycles[-3:] == [activity.REST] * 3


def test_vector_holds_the_ripple_both_ways():
    cycles = activity.draw(5, 8)
    up, down = cycles[3], cycles[4]
    assert activity.ports(up) == {**{f"a{bit}": 0 for bit in range(4)}, **{f"b{bit}": 1 for bit in range(4)}, "cin": 1}
    # 0000 + 1111 + 1 carries out of every bit, and dropping cin carries out of none
    assert up[0] + up[1] + up[2] == 16 and down[0] + down[1] + down[2] == 15


def test_short_vector_starts_as_the_long_one():
    assert activity.draw(23, 12)[5:9] == activity.draw(23, 36)[5:9]


def test_vector_just_too_short_fails():
    assert len(activity.draw(1, 8)) == 8
    with pytest.raises(KatraceError, match="cannot hold"):
        activity.draw(1, 7)


def test_idle_end_is_found():
    cycles = activity.draw(1, 10)
    assert activity.idle_from(cycles) == 9
    with pytest.raises(KatraceError, match="does not end in 3 equal cycles"):
        activity.idle_from(cycles[:-1] + [(1, 2, 1)])


@pytest.mark.parametrize("change, message", [
    (("0000 1111 1", "0000 1111 2"), "unread line"),
    (("# seed 23, 12 cycles", "# seed 24, 12 cycles"), "not the vector that seed 24 draws"),
    (("# seed 23, 12 cycles", "# seed 23, 13 cycles"), "holds 12 cycles, its seed line 13"),
    (("# seed 23, 12 cycles", "# no seed"), "names no seed"),
])
def test_garbled_vector_fails(tmp_path, change, message):
    path = tmp_path / "vector.txt"
    path.write_text((CASES / "activity_short.txt").read_text().replace(*change, 1))
    with pytest.raises(KatraceError, match=message):
        activity.read(path)


def test_missing_vector_fails(tmp_path):
    with pytest.raises(KatraceError, match="no activity vector"):
        activity.read(tmp_path / "none.txt")
