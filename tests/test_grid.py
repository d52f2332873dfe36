# ------------------------------------------------------------------------------
# test_grid.py  interpolation and refinement of NLDM tables
# ------------------------------------------------------------------------------
import pytest

from katrace import KatraceError
from katrace.characterise.grid import POWER_BOUND, Refiner, bilinear, missed

SLEWS = [0.01, 0.05, 0.2, 1.0]
LOADS = [0.001, 0.004, 0.02]
# no two corners of any cell alike
VALUES = [[10.0, 14.0, 31.0],
          [12.0, 17.0, 35.0],
          [20.0, 26.0, 47.0],
          [55.0, 63.0, 90.0]]


def hand(x0, x1, y0, y1, q00, q10, q01, q11, x, y):
    u, v = (x - x0) / (x1 - x0), (y - y0) / (y1 - y0)
    return q00 * (1 - u) * (1 - v) + q10 * u * (1 - v) + q01 * (1 - u) * v + q11 * u * v


def test_bilinear_on_grid():
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            assert bilinear(SLEWS, LOADS, VALUES, slew, load) == pytest.approx(VALUES[i][j])


def test_bilinear_off_grid_in_first_cell():
    expected = hand(0.01, 0.05, 0.001, 0.004, 10, 12, 14, 17, 0.03, 0.0025)
    assert expected == pytest.approx(13.25)
    assert bilinear(SLEWS, LOADS, VALUES, 0.03, 0.0025) == pytest.approx(expected)


def test_bilinear_off_grid_in_last_interval():
    expected = hand(0.2, 1.0, 0.004, 0.02, 26, 63, 47, 90, 0.8, 0.016)
    assert bilinear(SLEWS, LOADS, VALUES, 0.8, 0.016) == pytest.approx(expected)
    assert expected == pytest.approx(72.875)


def test_bilinear_extends_the_end_intervals():
    expected = hand(0.2, 1.0, 0.004, 0.02, 26, 63, 47, 90, 1.2, 0.03)
    assert bilinear(SLEWS, LOADS, VALUES, 1.2, 0.03) == pytest.approx(expected)


def test_miss_just_past_the_share():
    assert missed(100.0, 102.01)
    assert not missed(100.0, 101.99)
    assert missed(100.0, 97.99)


def test_miss_just_past_the_floor():
    assert missed(0.010, 0.01081)
    assert not missed(0.010, 0.01079)


def settle(refiner, function):
    while True:
        refiner.take({point: function(*point) for point in refiner.wanted()})
        if refiner.step():
            return refiner


def test_bilinear_function_needs_no_point():
    refiner = settle(Refiner([0.01, 0.1, 1.0], [0.001, 0.01]), lambda s, l: {"cell_rise": 0.02 + 0.3 * s + 5 * l + 40 * s * l})
    assert refiner.slews == [0.01, 0.1, 1.0]
    assert refiner.loads == [0.001, 0.01]
    assert refiner.round == 0


def test_bend_in_slew_inserts_slews_only():
    refiner = settle(Refiner([0.0, 1.0], [0.0, 1.0]), lambda s, l: {"cell_rise": 1.0 + s * s + l})
    assert refiner.loads == [0.0, 1.0]
    assert len(refiner.slews) > 2
    assert refiner.round >= 1


def test_bend_in_load_inserts_loads_only():
    refiner = settle(Refiner([0.0, 1.0], [0.0, 1.0]), lambda s, l: {"fall_transition": 1.0 + s + l * l})
    assert refiner.slews == [0.0, 1.0]
    assert len(refiner.loads) > 2


@pytest.mark.parametrize("along_slew, along_load, split", [(0.019, 0.0, "slew"), (0.0, 0.019, "load")])
def test_centre_miss_splits_the_bending_axis(along_slew, along_load, split):
    # Every axis midpoint holds, the centre misses, and one axis bends a little more.
    def bump(s, l):
        return {"cell_fall": 1.0 + along_slew * 4 * s * (1 - s) + along_load * 4 * l * (1 - l)
                + 0.05 * 16 * s * (1 - s) * l * (1 - l)}
    refiner = Refiner([0.0, 1.0], [0.0, 1.0], rounds=1)
    refiner.take({point: bump(*point) for point in refiner.wanted()})
    assert not refiner.step()
    assert (refiner.slews, refiner.loads) == (([0.0, 0.5, 1.0], [0.0, 1.0]) if split == "slew" else ([0.0, 1.0], [0.0, 0.5, 1.0]))


def test_rounds_are_bounded():
    refiner = Refiner([0.0, 1.0], [0.0, 1.0], rounds=1)
    with pytest.raises(KatraceError, match="still misses after 1 rounds"):
        settle(refiner, lambda s, l: {"cell_rise": 1.0 + 10 * s ** 4})


def test_one_more_round_is_enough():
    refiner = Refiner([0.0, 1.0], [0.0, 1.0], rounds=1)
    settle(refiner, lambda s, l: {"cell_rise": 1.0 + 0.09 * s * s})
    assert refiner.round == 1


def test_unsimulated_probe_fails():
    refiner = Refiner([0.0, 1.0], [0.0, 1.0])
    refiner.take({(0.0, 0.0): {"cell_rise": 1.0}})
    with pytest.raises(KatraceError, match="not simulated"):
        refiner.step()


@pytest.mark.parametrize("function, where", [(lambda s: s ** 3, "slew 1.5 ns"), (lambda s: (2 - s) ** 3, "slew 0.5 ns")])
def test_error_names_the_largest_miss(function, where):
    refiner = Refiner([0.0, 1.0, 2.0], [0.0, 1.0], rounds=0)
    with pytest.raises(KatraceError, match=where):
        settle(refiner, lambda s, l: {"cell_rise": 1.0 + function(s)})


def centre_miss(share):
    # Every corner differs, the axis midpoints lie on the bilinear surface, and the centre lies
    # above it by share of its own value.
    plane = 1.0 + 0.2 * 0.5 + 0.3 * 0.5 + 0.1 * 0.25
    bump = plane * share / (1 - share)
    return lambda s, l: 1.0 + 0.2 * s + 0.3 * l + 0.1 * s * l + bump * 16 * s * (1 - s) * l * (1 - l)


@pytest.mark.parametrize("share, refines", [(0.0249, False), (0.0251, True)])
def test_energy_tables_refine_at_their_own_bound(share, refines):
    # 2.5% of a 1.3 pJ centre lies far above the floor and past the timing tables' 2%.
    refiner = Refiner([0.0, 1.0], [0.0, 1.0], rounds=1, bounds={"rise_power": POWER_BOUND})
    refiner.take({point: {"rise_power": centre_miss(share)(*point)} for point in refiner.wanted()})
    assert refiner.step() is not refines
    timing = Refiner([0.0, 1.0], [0.0, 1.0], rounds=1)
    timing.take({point: {"cell_rise": centre_miss(share)(*point)} for point in timing.wanted()})
    assert not timing.step()


def test_energy_floor_of_2_5_fj():
    refiner = Refiner([0.0, 1.0], [0.0, 1.0], rounds=1, bounds={"fall_power": POWER_BOUND})
    refiner.take({point: {"fall_power": 0.0024 * 16 * point[0] * (1 - point[0]) * point[1] * (1 - point[1])}
                  for point in refiner.wanted()})
    assert refiner.step()
    refiner = Refiner([0.0, 1.0], [0.0, 1.0], rounds=1, bounds={"fall_power": POWER_BOUND})
    refiner.take({point: {"fall_power": 0.0026 * 16 * point[0] * (1 - point[0]) * point[1] * (1 - point[1])}
                  for point in refiner.wanted()})
    assert not refiner.step()
