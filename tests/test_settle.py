# ------------------------------------------------------------------------------
# test_settle.py  settle check at the end of each measurement window
# ------------------------------------------------------------------------------
import math
from dataclasses import replace
from types import SimpleNamespace

import pytest

from katrace import KatraceError, ngspice
from katrace.characterise import power, timing, tristate
from katrace.characterise.arcs import arcs
from katrace.characterise.bench import SETTLE_OHMS, Bench, Edge
from katrace.characterise.cell import Work, run_blocks
from katrace.corners import corner
from katrace.netlist import cell_set, write
from test_linear import linear
from test_measure import INVERTER, bench

SS = corner("ss_125C_1v62")

# A window whose settle runs 10 ns from the end of its ramp, so each tenth lasts 1 ns, and the
# settle as the check reads it, a picosecond short
WINDOW = Edge("rise", 0.0, 1e-9, 2e-9, 12e-9)
SETTLE = power.settle_marks(WINDOW)[2] - WINDOW.ramp


def reads(early, late, name="p_k1", window=WINDOW, start=0.0):
    """Meter readings, 1 V a pC, for supply currents in A over the tenth before the last and the
    last tenth, from a meter at start."""
    before, last, end = power.settle_marks(window)
    middle = start - early * (last - before) / power.METER
    return {f"{name}u": start, f"{name}v": middle, f"{name}w": middle - late * (end - last) / power.METER}


def change(share):
    """A current step between the two tenths that carries share of the bound over the 10 ns settle."""
    return share * power.SETTLE_BOUND * 1e-12 / (1.8 * SETTLE)


def test_settle_figure_by_hand():
    early, late, joules = power.settle(1.8, "p_k1", WINDOW, reads(3e-9, 1e-9))
    assert (early, late) == pytest.approx((3e-9, 1e-9))
    assert joules == pytest.approx(1.8 * 2e-9 * SETTLE * 1e12)
    assert SETTLE == pytest.approx(10e-9, rel=1e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_bound_just_past_in_both_orders(sign):
    # A current still falling and one that grows again are both unsettled.
    standing = 5e-9
    assert power.settled(bench(), "p_k1", WINDOW, reads(standing + sign * change(0.99), standing)) == \
        pytest.approx(0.99 * power.SETTLE_BOUND)
    assert power.settled(bench(), "p_k1", WINDOW, reads(standing, standing + sign * change(0.99))) == \
        pytest.approx(0.99 * power.SETTLE_BOUND)
    with pytest.raises(KatraceError, match="has not settled"):
        power.settled(bench(), "p_k1", WINDOW, reads(standing + sign * change(1.01), standing))
    with pytest.raises(KatraceError, match="has not settled"):
        power.settled(bench(), "p_k1", WINDOW, reads(standing, standing + sign * change(1.01)))


def test_unsettled_window_names_the_deck_the_point_and_both_figures():
    early = 1e-9 + change(3)
    with pytest.raises(KatraceError, match=rf"case has not settled by the end of the window at slew 0.1 ns in "
                                           rf"deck\.sp: the supplies drew 1 nA over the last tenth of the settle "
                                           rf"and {early * 1e9:.4g} nA over the tenth before"):
        power.settled(bench(), "p_k1", WINDOW, reads(early, 1e-9), " at slew 0.1 ns in deck.sp")


@pytest.mark.parametrize("start, resolves", [(-9.9, True), (-10.1, False)])
def test_meter_too_coarse_to_resolve_the_figure_fails(start, resolves):
    # Past 10 pC the meter's seventh digit is 1e-17 C, which over the 10 ns settle is 0.36 fJ.
    found = reads(5e-9, 5e-9, start=start)
    if resolves:
        assert power.settled(bench(), "p_k1", WINDOW, found) < power.SETTLE_BOUND
    else:
        with pytest.raises(KatraceError, match="digits resolve the settle figure only to"):
            power.settled(bench(), "p_k1", WINDOW, found)


def test_settle_figure_that_is_not_a_number_fails():
    with pytest.raises(KatraceError, match="not a number"):
        power.settled(bench(), "p_k1", WINDOW, {**reads(1e-9, 1e-9), "p_k1w": math.nan})


def test_window_shorter_than_the_ramp_fails():
    with pytest.raises(KatraceError, match="before the input ramp ends"):
        power.settle_measures("p_k1", Edge("rise", 0.0, 1e-9, 2e-9, 2e-9))
    with pytest.raises(KatraceError, match="before the input ramp ends"):
        power.settled(bench(), "p_k1", Edge("rise", 0.0, 1e-9, 2e-9, 1.5e-9), {})


def test_settle_read_past_the_stop_fails(cases, tmp_path):
    case = linear(cases, "switch")
    lines, names, _ = timing.block(case, "p0", INVERTER, {}, 0.05, 0.01, 0.001)
    lines = ["meas tran p0_k2w find v(qs) at=1" if line.startswith("meas tran p0_k2w") else line for line in lines]
    with pytest.raises(KatraceError, match=r"measure p0_k2w failed in .*late\.sp"):
        run_blocks(case, lines, names, tmp_path, "late")


def test_largest_figure_kept_in_both_orders():
    for first, second in (((0.2, "at one"), (0.1, "at two")), ((0.1, "at two"), (0.2, "at one"))):
        work = SimpleNamespace(settle={})
        Work.note(work, "hidden", *first)
        Work.note(work, "hidden", *second)
        assert work.settle == {"hidden": {"runs": 2, "largest": 0.2, "where": "at one"}}


def cell_bench(kit, tmp_path, name, chosen):
    cell = cell_set()[name]
    facts = kit.facts(chosen.header, [name], cache=tmp_path / "facts.json")
    return Bench(cell, chosen, facts, write(cell, kit, tmp_path), kit.models(chosen.process), kit.twin(name)["ports"])


def test_event_whose_new_state_leaks_more_passes(kit, tmp_path):
    # a22oi_1 at ss, A1 rising with A2 high and B1, B2 low: the cell leaks more after the event
    # than before it, which a settle judged against the standing current before the event would
    # take for a tail. Judged within the new state it passes.
    bench = cell_bench(kit, tmp_path, "sky130_fd_sc_hd__a22oi_1", SS)
    (arc,) = [arc for arc in arcs(bench.cell) if arc.related == "A1"]
    state = {"A2": 1, "B1": 0, "B2": 0}
    lines, names, run = timing.block(bench, "p0", arc, state, 0.2236, 0.0108, 0.0005)
    found = run_blocks(bench, lines, names, tmp_path, "leak")
    values = timing.tables(bench, run, found)
    assert values["settle"] < power.SETTLE_BOUND
    first = run.edges[0]
    before = -(found["p0_qs1a"] - found["p0_qs1s"]) * power.METER / (ngspice.before(first.start) - first.settled)
    _, after, _ = power.settle(SS.vdd, "p0_k1", first, found)
    assert after > 1.5 * before > 0


@pytest.mark.parametrize("ohms, settles", [(SETTLE_OHMS / 2, False), (SETTLE_OHMS, True)])
def test_rise_through_stacked_pull_up_devices_with_the_earlier_settle_is_refused(kit, tmp_path, ohms, settles):
    # nor2_1 at ss, A falling with B low into the largest load of the index: Y's rise through the
    # two pull-up devices still drew about 70 nA at the end of a settle of 100 kohm x (C + 20 fF).
    bench = replace(cell_bench(kit, tmp_path, "sky130_fd_sc_hd__nor2_1", SS), ohms=ohms)
    (arc,) = [arc for arc in arcs(bench.cell) if arc.related == "A"]
    lines, names, run = timing.block(bench, "p0", arc, {"B": 0}, 0.01, 0.1755, 0.0005)
    found = run_blocks(bench, lines, names, tmp_path, "stack")
    if settles:
        assert timing.tables(bench, run, found)["settle"] < power.SETTLE_BOUND
    else:
        with pytest.raises(KatraceError, match="has not settled by the end of the window, input fall"):
            timing.tables(bench, run, found)


@pytest.mark.parametrize("ohms, settles", [(SETTLE_OHMS / 2, False), (SETTLE_OHMS, True)])
def test_enable_with_the_earlier_short_settle_is_refused(kit, tmp_path, ohms, settles):
    # einvp_1 at ss, A low, slew 0.12 ns, 141 fF: with the settle of 100 kohm x (C + 20 fF) that
    # the transients had before, the enable's charge still flows as the window ends, and the
    # disable energy came out 1.25 fJ against 2.37 fJ.
    bench = replace(cell_bench(kit, tmp_path, "sky130_fd_sc_hd__einvp_1", SS), ohms=ohms)
    (enable,) = [arc for arc in arcs(bench.cell) if arc.type == "three_state_enable"]
    lines, names, run = tristate.enable_block(bench, "e0", enable, {"A": 0}, 0.12, 0.141, 0.0024537)
    found = run_blocks(bench, lines, names, tmp_path, "enable")
    if settles:
        assert tristate.enable_tables(bench, run, {"A": 0}, found)["settle"] < power.SETTLE_BOUND
    else:
        with pytest.raises(KatraceError, match="has not settled by the end of the window, input rise"):
            tristate.enable_tables(bench, run, {"A": 0}, found)


# Control lines of two refinement decks in which a meter read at the breakpoint of the next ramp
# took part of that ramp, so the last tenth of the settle seemed to draw 0.87 nA against 0.027 nA
# before it (inv_4 at ff, slew 0.01 ns, 605 fF) and 0.61 nA against 0.026 nA (inv_8 at tt, slew
# 0.023 ns, 663 fF), and the window that each closes
BREAKPOINTS = [
    ("sky130_fd_sc_hd__inv_4", "ff_n40C_1v95",
     ["alter @va[pwl] = [ 0 0 5e-11 0 6.66666667e-11 1.95 1.12892722e-07 1.95 1.2542895e-07 1.95 "
      "1.25445617e-07 0 2.50682521e-07 0 ]",
      "alter cl_y = 6.05145e-13",
      "tran 1.25404e-10 2.50808e-07 0 5.01616e-08"],
     Edge("rise", 0.0, 5e-11, 6.66666667e-11, 1.2542895e-07)),
    ("sky130_fd_sc_hd__inv_8", "tt_025C_1v80",
     ["alter @va[pwl] = [ 0 0 5e-11 0 8.84176667e-11 1.8 1.09629886e-07 1.8 1.23322569e-07 1.8 1.37015253e-07 "
      "1.8 1.37053671e-07 0 2.46485567e-07 0 2.60164554e-07 0 2.73843541e-07 0 ]",
      "alter cl_y = 6.6275e-13",
      "tran 1.3699e-10 2.73981e-07 0 5.47961e-08"],
     Edge("rise", 0.0, 5e-11, 8.84176667e-11, 1.37015253e-07)),
]


@pytest.mark.parametrize("name, corner_name, lines, window", BREAKPOINTS)
def test_window_end_read_before_the_next_ramp(kit, tmp_path, name, corner_name, lines, window):
    bench = cell_bench(kit, tmp_path, name, corner(corner_name))
    reads, names = power.settle_measures("p0_k1", window)
    reads += [f"meas tran p0_at find v(qs) at={window.end:.9g}",
              f"meas tran p0_before find v(qs) at={ngspice.before(window.end):.9g}"]
    found = run_blocks(bench, lines + reads + ["destroy all"], names + ["p0_at", "p0_before"], tmp_path, "breakpoint")
    assert power.settled(bench, "p0_k1", window, found) < 0.01 * power.SETTLE_BOUND
    # Read at the breakpoint itself, the meter has already moved.
    assert abs(found["p0_at"] - found["p0_before"]) * power.METER > 0.005e-15
