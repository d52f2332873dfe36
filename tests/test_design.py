# ------------------------------------------------------------------------------
# test_design.py  mapping and netlist of the correlation design
# ------------------------------------------------------------------------------
from pathlib import Path

import pytest

from katrace import KatraceError
from katrace.correlate import design
from katrace.netlist import cell_set

ROOT = Path(__file__).resolve().parent.parent
TT   = ROOT / "libs" / "katrace__tt_025C_1v80.lib"

NETLIST = """/* mapped */

module pair(clk, d, q);
  input clk;
  wire clk;
  input d;
  wire d;
  output q;
  wire q;
  wire n;
  sky130_fd_sc_hd__dfxtp_1 first_reg (
    .CLK(clk),
    .D(d),
    .Q(n)
  );
  sky130_fd_sc_hd__dfxtp_1 second_reg (
    .CLK(clk),
    .D(n),
    .Q(q)
  );
endmodule
"""


@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    return design.mapped(TT, tmp_path_factory.mktemp("map"), cell_set())


def test_adder_maps_onto_four_full_adders_fourteen_flops_and_the_driver_stages(mapped):
    found, path = mapped
    cells = sorted(instance.cell for instance in found.instances.values())
    assert cells.count("sky130_fd_sc_hd__fa_1") == 4 and cells.count("sky130_fd_sc_hd__dfxtp_1") == 14
    assert cells.count("sky130_fd_sc_hd__inv_1") == 19 and cells.count("sky130_fd_sc_hd__inv_4") == 1
    assert len(cells) == 38 and path.is_file()
    assert found.nets["c2"].driver == ("adder1", "COUT") and found.nets["c2"].loads == [("adder2", "CIN")]
    assert found.nets["c4"].loads == [("cout_reg", "D")]
    assert found.nets["clk"].loads == [("clk_drive0", "A")]
    assert found.nets["clk_d"].driver == ("clk_drive1", "Y") and len(found.nets["clk_d"].loads) == 14
    assert found.nets["a2_d"].loads == [("a2_q_reg", "D")]


def test_small_netlist_reads_drivers_and_loads():
    found = design.parse(NETLIST, cell_set())
    assert found.inputs == ["clk", "d"] and found.outputs == ["q"]
    assert found.nets["n"].driver == ("first_reg", "Q") and found.nets["n"].loads == [("second_reg", "D")]
    assert found.nets["q"].loads == [(None, "q")] and found.nets["d"].driver == (None, "d")


@pytest.mark.parametrize("change, message", [
    (("sky130_fd_sc_hd__dfxtp_1 second_reg", "sky130_fd_sc_hd__dfxtp_2 second_reg"), "which is no cell of the library"),
    (("    .D(n),\n    .Q(q)", "    .Q(q)"), "leaves pin D of sky130_fd_sc_hd__dfxtp_1 open"),
    (("    .D(d),\n    .Q(n)", "    .D(d),\n    .Q(q)"), "net q has two drivers"),
    (("  wire n;\n", "  wire n;\n  wire m;\n"), "net m has no driver"),
    (("  wire n;\n", "  assign n = d;\n"), "unread line: assign n = d;"),
    (("    .D(n),", "    .D(x),"), "names x, which is not declared"),
    (("endmodule\n", ""), "has no endmodule"),
    (("endmodule\n", "endmodule\nmodule other(a);\n"), "a line after endmodule"),
])
def test_garbled_netlist_fails(change, message):
    with pytest.raises(KatraceError, match=message):
        design.parse(NETLIST.replace(*change), cell_set())


def test_netlist_without_a_module_fails():
    with pytest.raises(KatraceError, match="holds no module"):
        design.parse("/* empty */\n", cell_set())
