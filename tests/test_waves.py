# ------------------------------------------------------------------------------
# test_waves.py  crossings, slews, charges and raw files of a design run
# ------------------------------------------------------------------------------
import struct
from pathlib import Path

import numpy
import pytest

from katrace import KatraceError, corners, readback
from katrace.correlate import deck, design, replay, spef, waves
from katrace.netlist import cell_set
from katrace.wire.tree import from_spef

ROOT    = Path(__file__).resolve().parent.parent
TT      = ROOT / "libs" / "katrace__tt_025C_1v80.lib"
CORNER  = "tt_025C_1v80"
VDD     = 1.8
BOUNDS  = {"rise": (0.36, 1.44), "fall": (1.44, 0.36)}

# A port drives an inv_1, whose net n reaches an inv_4 over 200 um; the clock drives one inv_1.
NETLIST = """module chain(clk, d, y, z);
  input clk;
  input d;
  output y;
  output z;
  wire n;
  sky130_fd_sc_hd__inv_1 first (
    .A(d),
    .Y(n)
  );
  sky130_fd_sc_hd__inv_4 second (
    .A(n),
    .Y(y)
  );
  sky130_fd_sc_hd__inv_1 clocked (
    .A(clk),
    .Y(z)
  );
endmodule
"""
PLACEMENT = {"first": (10.0, 10.0), "second": (210.0, 10.0), "clocked": (10.0, 30.0),
             "clk": (0.0, 30.0), "d": (0.0, 10.0), "y": (220.0, 10.0), "z": (20.0, 30.0)}
CYCLES = [{"d": 0}, {"d": 0}, {"d": 0}, {"d": 1}, {"d": 0}]
WINDOW = (22.5e-9, 52.5e-9)


# ------------------------------------------------------------------------------
# crossings and slews
# ------------------------------------------------------------------------------
def ramp(times, levels):
    """Time points every 1 ps through the corners (s, V) of a piecewise-linear waveform."""
    time = numpy.arange(times[0], times[-1] + 0.5e-12, 1e-12)
    return time, numpy.interp(time, times, levels)


def test_full_edge_reads_its_slew_between_the_thresholds():
    time, volts = ramp([0, 1e-9, 2e-9, 5e-9], [0, 0, VDD, VDD])
    found = waves.trace(time, volts, VDD, (0.5e-9, 4e-9), BOUNDS, 1.0)
    edge, = found.edges
    assert found.start == 0 and edge.level == 1 and not edge.partial
    assert edge.time == pytest.approx(1.5e-9, abs=1e-15)
    assert edge.slew == pytest.approx(0.6e-9, rel=1e-6)


def test_derate_scales_the_slew():
    time, volts = ramp([0, 1e-9, 2e-9, 5e-9], [VDD, VDD, 0, 0])
    edge, = waves.trace(time, volts, VDD, (0.5e-9, 4e-9), BOUNDS, 0.5).edges
    assert edge.level == 0 and edge.slew == pytest.approx(1.2e-9, rel=1e-6)


def test_glitch_that_turns_back_is_a_partial_pair():
    # up to 70% of the supply and back, under the upper threshold of 80%
    time, volts = ramp([0, 1e-9, 1.7e-9, 2.4e-9, 5e-9], [0, 0, 0.7 * VDD, 0, 0])
    found = waves.trace(time, volts, VDD, (0.5e-9, 4e-9), BOUNDS, 1.0)
    assert [edge.level for edge in found.edges] == [1, 0]
    assert all(edge.partial for edge in found.edges)
    # the slope is 0.7 VDD in 0.7 ns, so the ramp between the thresholds takes 0.6 ns
    assert [edge.slew for edge in found.edges] == pytest.approx([0.6e-9, 0.6e-9], rel=1e-6)
    assert found.level(5e-9) == 0 and found.level(1.7e-9) == 1


def test_edges_outside_the_window_are_left_out():
    time, volts = ramp([0, 1e-9, 2e-9, 3e-9, 4e-9, 5e-9], [0, 0, VDD, VDD, 0, 0])
    found = waves.trace(time, volts, VDD, (1.6e-9, 5e-9), BOUNDS, 1.0)
    assert found.start == 1 and [edge.level for edge in found.edges] == [0]


def test_window_outside_the_run_fails():
    time, volts = ramp([0, 1e-9], [0, 0])
    with pytest.raises(KatraceError, match="does not hold the window"):
        waves.trace(time, volts, VDD, (0.5e-9, 2e-9), BOUNDS, 1.0, "n")


def test_trace_with_edges_out_of_order_fails():
    with pytest.raises(KatraceError, match="comes before"):
        waves.Trace(0, [waves.Edge(2e-9, 1), waves.Edge(1e-9, 0)])
    with pytest.raises(KatraceError, match="enters level 1 from level 1"):
        waves.Trace(1, [waves.Edge(2e-9, 1)])


@pytest.mark.parametrize("facts, message", [
    ({"slew_lower_threshold_pct_rise": 80, "slew_upper_threshold_pct_rise": 20}, "thresholds of rise"),
    ({"slew_lower_threshold_pct_fall": 0, "slew_upper_threshold_pct_fall": 80}, "thresholds of fall"),
])
def test_garbled_thresholds_fail(facts, message):
    plain = {f"slew_{side}_threshold_pct_{edge}": value for edge in ("rise", "fall")
             for side, value in (("lower", 20), ("upper", 80))}
    found = waves.thresholds(plain, VDD)
    assert all(found[edge] == pytest.approx(BOUNDS[edge]) for edge in BOUNDS)
    with pytest.raises(KatraceError, match=message):
        waves.thresholds({**plain, **facts}, VDD)


# ------------------------------------------------------------------------------
# charges
# ------------------------------------------------------------------------------
def test_each_edge_takes_the_charge_of_its_own_stretch():
    # 2 fC in over the rise, 0.5 fC of noise in the quiet stretch after it, 3 fC out over the fall
    time = numpy.arange(0, 10e-9 + 0.5e-12, 1e-12)
    volts = numpy.interp(time, [0, 2e-9, 3e-9, 6e-9, 7e-9, 10e-9], [0, 0, VDD, VDD, 0, 0])
    current = numpy.zeros_like(time)
    current[(time >= 2e-9) & (time < 3e-9)] = 2e-15 / 1e-9
    current[(time >= 4e-9) & (time < 4.5e-9)] = 0.5e-15 / 0.5e-9
    current[(time >= 6e-9) & (time < 7e-9)] = -3e-15 / 1e-9
    found = waves.edge_charges(time, current, waves.crossings(time, volts, VDD / 2), (1e-9, 9e-9))
    assert [level for _, level, _ in found] == [1, 0]
    assert [charge for _, _, charge in found] == pytest.approx([2.5e-15, -3e-15], rel=2e-3)


def test_edge_outside_the_window_takes_no_charge_row():
    time = numpy.arange(0, 10e-9 + 0.5e-12, 1e-12)
    volts = numpy.interp(time, [0, 2e-9, 3e-9, 10e-9], [0, 0, VDD, VDD])
    assert waves.edge_charges(time, numpy.zeros_like(time), waves.crossings(time, volts, VDD / 2), (4e-9, 9e-9)) == []


# ------------------------------------------------------------------------------
# raw files
# ------------------------------------------------------------------------------
def raw_file(path, names, rows, flags="real"):
    head = [f"Title: test", "Date: none", "Plotname: Transient Analysis", f"Flags: {flags}",
            f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    head += [f"\t{number}\t{name}\tvoltage" for number, name in enumerate(names)]
    body = b"".join(struct.pack(f"<{len(names)}d", *row) for row in rows)
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + body)
    return path


def test_raw_file_reads_back(tmp_path):
    path = raw_file(tmp_path / "a.raw", ["time", "v(A)", "i(vx)"], [(0, 0, 1), (1e-9, 1.8, 2)])
    found = waves.read_raw(path)
    assert list(found) == ["time", "v(a)", "i(vx)"]
    assert list(found["v(a)"]) == [0, 1.8] and list(found["i(vx)"]) == [1, 2]


@pytest.mark.parametrize("names, rows, flags, cut, message", [
    (["time", "v(a)"], [(0, 0), (1e-9, 1)], "complex", 0, "not real"),
    (["time", "v(a)"], [(0, 0), (1e-9, 1)], "real", 8, "bytes for 2 points"),
    (["v(a)", "time"], [(0, 0), (1e-9, 1)], "real", 0, "first is not time"),
    (["time", "v(a)"], [(0, 0), (0, 1)], "real", 0, "time does not rise"),
    (["time", "v(a)"], [(0, 0), (1e-9, float("nan"))], "real", 0, "not a number"),
])
def test_garbled_raw_file_fails(tmp_path, names, rows, flags, cut, message):
    path = raw_file(tmp_path / "a.raw", names, rows, flags)
    if cut:
        path.write_bytes(path.read_bytes()[:-cut])
    with pytest.raises(KatraceError, match=message):
        waves.read_raw(path)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(KatraceError, match="no raw file"):
        waves.read_raw(tmp_path / "none.raw")


# ------------------------------------------------------------------------------
# a recorded run
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def chain(tmp_path_factory):
    cells = cell_set()
    found = design.parse(NETLIST, cells)
    folder = tmp_path_factory.mktemp("chain")
    spef_path = spef.write(found, spef.route(found, PLACEMENT), folder / "chain.spef")
    built, raw = deck.record(found, spef_path, CORNER, TT, CYCLES, 10.0, 0.1, folder / "run", deck.OPTIONS,
                             cells=cells)
    return found, spef_path, built, raw


def test_rising_charge_of_a_net_is_its_capacitance_times_the_supply(chain):
    found, spef_path, built, raw = chain
    run = waves.read_run(raw, found, built, WINDOW)
    (_, level, charge), (_, back, returned) = run.charges["n"]
    assert (level, back) == (0, 1)
    # hand figure: the SPEF's wire capacitance of n and the Liberty capacitance of inv_4's A
    inv_4 = readback.stored(TT, cell_set())["sky130_fd_sc_hd__inv_4"]
    farads = from_spef(spef_path, "n").total_cap + inv_4["pins"]["A"]["capacitance"] * 1e-12
    assert returned == pytest.approx(farads * corners.corner(CORNER).vdd, rel=0.1)
    assert -charge == pytest.approx(returned, rel=0.02)


def test_supply_of_each_instance_and_every_pin_is_read(chain):
    found, _, built, raw = chain
    run = waves.read_run(raw, found, built, WINDOW)
    assert set(run.supply) == {"first", "second", "clocked"}
    assert all(charge > 0 for charge in run.supply.values())
    assert {"first/A", "first/Y", "second/A", "second/Y", "clocked/A", "d", "clk", "y"} <= set(run.traces)
    assert [edge.level for edge in run.traces["second/Y"].edges] == [1, 0]


def test_instance_without_a_supply_source_fails(chain):
    found, _, built, raw = chain
    meters = {name: meter for name, meter in built.meters.items() if name != "second"}
    with pytest.raises(KatraceError, match="instance second has no supply source"):
        waves.read_run(raw, found, built._replace(meters=meters), WINDOW)


def test_supply_source_whose_current_is_missing_fails(chain):
    found, _, built, raw = chain
    meters = {**built.meters, "second": "vnone"}
    with pytest.raises(KatraceError, match=r"holds no vector i\(vnone\)"):
        waves.read_run(raw, found, built._replace(meters=meters), WINDOW)


def test_supply_of_a_driver_is_its_rising_charge_and_its_replayed_events(chain):
    # hand sum for the first inverter: VDD times the charge of n's rise, and the Liberty energies
    # of its two edges at their slews and n's load
    found, spef_path, built, raw = chain
    run = waves.read_run(raw, found, built, WINDOW)
    cells = cell_set()
    stored = readback.stored(TT, cells)
    load = from_spef(spef_path, "n").total_cap + stored["sky130_fd_sc_hd__inv_4"]["pins"]["A"]["capacitance"] * 1e-12
    replayed = replay.replay(found, cells, TT, run.traces, {"n": load, "y": from_spef(spef_path, "y").total_cap,
                                                            "z": from_spef(spef_path, "z").total_cap}, WINDOW)
    rising = sum(charge for _, level, charge in run.charges["n"] if level == 1)
    supply = run.vdd * run.supply["first"]
    assert supply - run.vdd * rising == pytest.approx(replayed.internal["first"], rel=0.1)


@pytest.mark.parametrize("level, sign", [(1, -1), (0, 1)])
def test_edge_whose_charge_runs_against_its_sense_fails(level, sign):
    time = numpy.arange(0, 4e-9 + 0.5e-12, 1e-12)
    current = numpy.full_like(time, sign * 1e-6)
    with pytest.raises(KatraceError, match="edge at 2e-09 s carries"):
        waves.edge_charges(time, current, [(2e-9, level)], (1e-9, 3e-9))
