# ------------------------------------------------------------------------------
# test_gate.py  zero-delay gate-level run of the correlation design
# ------------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from katrace import KatraceError
from katrace.correlate import design, gate, vcd
from katrace.netlist import cell_set

ROOT   = Path(__file__).resolve().parent.parent
TT     = ROOT / "libs" / "katrace__tt_025C_1v80.lib"
PERIOD = 10

# Cycle 2 adds 15 and a carry in, which carries out of every bit, and cycles 3 and 4 drop the carry in
ZERO   = {port: 0 for port in ("a0", "a1", "a2", "a3", "b0", "b1", "b2", "b3", "cin")}
CARRY  = {**ZERO, "b0": 1, "b1": 1, "b2": 1, "b3": 1, "cin": 1}
PLAIN  = {**CARRY, "cin": 0}
CYCLES = [ZERO, ZERO, CARRY, PLAIN, PLAIN]


def total(cycle):
    return sum((cycle[f"a{bit}"] + cycle[f"b{bit}"]) << bit for bit in range(4)) + cycle["cin"]


@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    return design.mapped(TT, tmp_path_factory.mktemp("map"), cell_set())


@pytest.fixture(scope="module")
def simulated(mapped, tmp_path_factory):
    found, netlist = mapped
    return gate.run(found, netlist, TT, CYCLES, PERIOD, tmp_path_factory.mktemp("gate"))


def test_carry_out_follows_the_loaded_cycles(simulated):
    traces, _ = simulated
    c4 = traces["c4"]
    assert c4.start == 0 and [edge.level for edge in c4.edges] == [1, 0]
    assert [edge.time for edge in c4.edges] == pytest.approx([2.5 * PERIOD * 1e-9, 3.5 * PERIOD * 1e-9])
    assert traces["clk_d"].edges[0].time == pytest.approx(2.5 * PERIOD * 1e-9)


def test_outputs_hold_the_sum_of_the_cycle_before(simulated):
    traces, _ = simulated
    for number in (2, 3):
        time = (number + 1.75) * PERIOD * 1e-9
        found = sum(traces[f"sum{bit}"].level(time) << bit for bit in range(4)) + (traces["cout"].level(time) << 4)
        assert found == total(CYCLES[number])


def test_every_net_is_traced_and_written(mapped, simulated):
    traces, path = simulated
    assert set(traces) == set(mapped[0].nets)
    start, stop = gate.window(PERIOD, len(CYCLES))
    written = vcd.read(path)
    assert written.scope == "tb/dut" and written.end == pytest.approx(stop - start)
    back = vcd.clip(written.signals, 0, stop - start)
    assert back["c4"].start == traces["c4"].start
    assert [edge.time + start for edge in back["c4"].edges] == pytest.approx([edge.time for edge in traces["c4"].edges])
    assert all(len(back[net].edges) == len(traces[net].edges) for net in traces)


def test_net_that_the_dump_lacks_fails(mapped, tmp_path):
    found, netlist = mapped
    renamed = tmp_path / "renamed.v"
    renamed.write_text(re.sub(r"\bc4\b", "carry4", netlist.read_text()))
    with pytest.raises(KatraceError, match="lacks net c4 of adder4"):
        gate.run(found, renamed, TT, CYCLES, PERIOD, tmp_path / "run")


def test_flop_that_the_first_cycles_leave_unknown_fails(mapped, tmp_path):
    found, netlist = mapped
    held = tmp_path / "held.v"
    held.write_text(netlist.read_text().replace(".D(c4),\n    .Q(cout)", ".D(cout),\n    .Q(cout)"))
    assert held.read_text() != netlist.read_text()
    with pytest.raises(KatraceError, match="net cout is x at the window's start"):
        gate.run(found, held, TT, CYCLES, PERIOD, tmp_path / "run")


@pytest.mark.parametrize("cycles, period, message", [
    (CYCLES[:2], PERIOD, "a run of 2 cycles has no whole cycle after the first two"),
    (CYCLES, 10.0001, "is not a whole number of ps"),
])
def test_run_it_cannot_time_fails(mapped, tmp_path, cycles, period, message):
    found, netlist = mapped
    with pytest.raises(KatraceError, match=message):
        gate.run(found, netlist, TT, cycles, period, tmp_path)


def test_missing_simulator_fails(mapped, tmp_path, monkeypatch):
    found, netlist = mapped
    which = gate.shutil.which
    monkeypatch.setattr(gate.shutil, "which", lambda name: None if name == "iverilog" else which(name))
    with pytest.raises(KatraceError, match="iverilog is not on PATH"):
        gate.run(found, netlist, TT, CYCLES, PERIOD, tmp_path)
