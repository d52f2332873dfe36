# ------------------------------------------------------------------------------
# test_vcd.py  value change dump reader, writer and window
# ------------------------------------------------------------------------------
import pytest

from katrace import KatraceError
from katrace.correlate import vcd
from katrace.correlate.waves import Edge, Trace

START = 20e-9
STOP  = 30e-9

# A dump in the form Icarus writes it
ICARUS = """$date
$end
$version
	Icarus Verilog
$end
$timescale
	1ps
$end
$scope module tb $end
$scope module dut $end
$var wire 1 ! a $end
$var wire 1 " q $end
$var wire 1 # y $end
$upscope $end
$upscope $end
$enddefinitions $end
$comment Show the parameter values. $end
$dumpall
$end
#0
$dumpvars
0!
x"
1#
$end
#5000
0"
#7500
1!
0#
#15000
1"
0!
1#
#20000
"""


def traces():
    return {"a": Trace(0, [Edge(START + 1.5e-9, 1), Edge(START + 4e-9, 0)]),
            "y": Trace(1, [])}


def dump(tmp_path, text):
    path = tmp_path / "dump.vcd"
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# writer
# ------------------------------------------------------------------------------
def test_written_dump_reads_back_relative_to_the_window(tmp_path):
    path = vcd.write(tmp_path / "out.vcd", "tb/dut", traces(), START, STOP)
    found = vcd.read(path)
    assert found.timescale == 1e-12 and found.scope == "tb/dut"
    assert found.end == pytest.approx(STOP - START)
    assert found.signals["y"] == (1, [])
    level, changes = found.signals["a"]
    assert level == 0 and [value for _, value in changes] == [1, 0]
    assert [time for time, _ in changes] == pytest.approx([1.5e-9, 4e-9])
    assert path.read_text().splitlines()[-1] == "#10000"


def test_pins_are_declared_on_their_net_codes_under_their_instances(tmp_path):
    pins = {"a": [("u1", "A"), ("u2", "B")], "y": [("u2", "Y")]}
    path = vcd.write(tmp_path / "out.vcd", "tb/dut", traces(), START, STOP, pins)
    text = path.read_text()
    assert "$scope module u2 $end" in text and "$var wire 1 ! B $end" in text
    found = vcd.read(path)
    assert found.pins == {"u1/A": "a", "u2/B": "a", "u2/Y": "y"}
    assert set(found.signals) == {"a", "y"}


def test_pins_of_a_net_without_a_trace_fail(tmp_path):
    with pytest.raises(KatraceError, match="pins of net z, which has no trace"):
        vcd.write(tmp_path / "out.vcd", "tb/dut", traces(), START, STOP, {"z": [("u1", "A")]})


def test_pin_with_a_code_of_its_own_fails(tmp_path):
    path = vcd.write(tmp_path / "out.vcd", "tb/dut", traces(), START, STOP, {"a": [("u1", "A")]})
    path.write_text(path.read_text().replace("$var wire 1 ! A $end", "$var wire 1 % A $end"))
    with pytest.raises(KatraceError, match="pin tb/dut/u1/A has a code of its own"):
        vcd.read(path)


def test_edges_on_both_bounds_are_written(tmp_path):
    edges = {"a": Trace(0, [Edge(START, 1), Edge(STOP, 0)])}
    found = vcd.read(vcd.write(tmp_path / "out.vcd", "tb", edges, START, STOP))
    assert found.signals["a"][1] == [(0.0, 1), (pytest.approx(STOP - START), 0)]
    assert found.end == pytest.approx(STOP - START)


@pytest.mark.parametrize("time", [START - 1e-12, STOP + 1e-12])
def test_edge_just_outside_the_window_fails(tmp_path, time):
    with pytest.raises(KatraceError, match="outside the window"):
        vcd.write(tmp_path / "out.vcd", "tb/dut", {"a": Trace(0, [Edge(time, 1)])}, START, STOP)


def test_two_edges_in_one_ps_fail(tmp_path):
    edges = {"a": Trace(0, [Edge(START + 1e-9, 1), Edge(START + 1e-9 + 0.2e-12, 0)])}
    with pytest.raises(KatraceError, match="net a has two edges in the tick at 1000 ps"):
        vcd.write(tmp_path / "out.vcd", "tb/dut", edges, START, STOP)


def test_edges_one_ps_apart_are_kept(tmp_path):
    edges = {"a": Trace(0, [Edge(START + 1e-9, 1), Edge(START + 1.001e-9, 0)])}
    found = vcd.read(vcd.write(tmp_path / "out.vcd", "tb/dut", edges, START, STOP))
    assert [time for time, _ in found.signals["a"][1]] == pytest.approx([1e-9, 1.001e-9])


@pytest.mark.parametrize("scope, net, message", [
    ("tb/dut", "a[0]", "is no Verilog identifier"),
    ("tb/2dut", "a", "is no Verilog identifier"),
])
def test_illegal_names_fail(tmp_path, scope, net, message):
    with pytest.raises(KatraceError, match=message):
        vcd.write(tmp_path / "out.vcd", scope, {net: Trace(0)}, START, STOP)


# ------------------------------------------------------------------------------
# reader
# ------------------------------------------------------------------------------
def test_icarus_dump_reads_levels_and_changes(tmp_path):
    found = vcd.read(dump(tmp_path, ICARUS))
    assert found.scope == "tb/dut" and found.end == pytest.approx(20e-9)
    assert found.signals["q"] == ("x", [(pytest.approx(5e-9), 0), (pytest.approx(15e-9), 1)])
    assert found.signals["a"][0] == 0 and len(found.signals["a"][1]) == 2


@pytest.mark.parametrize("change, message", [
    (("#7500\n", "#7500\n?? garbled\n"), r"dump.vcd:29: unread line: \?\? garbled"),
    (("#15000\n1\"", "#15000\nx\""), "q turns x at #15000"),
    (('$var wire 1 # y $end', '$var wire 4 # y $end'), "y is a 4-bit wire, not a scalar net"),
    (("0!\nx\"", "0!\n0%\nx\""), "a change of code '%', which no \\$var declares"),
    (("$enddefinitions $end\n", ""), "dump.vcd:17: \\$dumpall with no \\$enddefinitions"),
    (("1!\n0#", "1!\n0!"), "a changes twice at #7500"),
    (("#15000", "#5000"), "timestamp #5000 does not come after #7500"),
    (("1#\n$end", "$end"), "y has no value in \\$dumpvars"),
])
def test_garbled_dump_fails(tmp_path, change, message):
    assert change[0] in ICARUS
    with pytest.raises(KatraceError, match=message):
        vcd.read(dump(tmp_path, ICARUS.replace(*change)))


def test_header_alone_fails(tmp_path):
    with pytest.raises(KatraceError, match="has no \\$enddefinitions"):
        vcd.read(dump(tmp_path, ICARUS.split("$enddefinitions")[0]))


def test_x_at_time_zero_is_read(tmp_path):
    found = vcd.read(dump(tmp_path, ICARUS.replace("#0\n$dumpvars\n0!", "#0\n$dumpvars\nx!")))
    assert found.signals["a"][0] == "x"


def test_missing_dump_fails(tmp_path):
    with pytest.raises(KatraceError, match="no VCD"):
        vcd.read(tmp_path / "none.vcd")


# ------------------------------------------------------------------------------
# window
# ------------------------------------------------------------------------------
SIGNALS = {"a": (0, [(1e-9, 1), (2e-9, 0), (3e-9, 0), (4e-9, 1), (5e-9, 0)]),
           "q": ("x", [(2.5e-9, 1), (4e-9, 0)])}


def test_clip_takes_the_level_at_start_and_keeps_an_edge_on_stop():
    found = vcd.clip({"a": SIGNALS["a"]}, 2e-9, 4e-9)
    assert found["a"] == Trace(0, [Edge(4e-9, 1)])


def test_clip_drops_edges_before_start_and_after_stop():
    found = vcd.clip({"a": SIGNALS["a"]}, 1.5e-9, 3.9e-9)
    assert found["a"] == Trace(1, [Edge(2e-9, 0)])


def test_net_unknown_at_the_start_fails():
    with pytest.raises(KatraceError, match="net q is x at the window's start"):
        vcd.clip(SIGNALS, 2e-9, 5e-9)
