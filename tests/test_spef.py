# ------------------------------------------------------------------------------
# test_spef.py  placement, routing and SPEF of the correlation design
# ------------------------------------------------------------------------------
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from katrace import KatraceError, readback
from katrace.correlate import design as correlate_design
from katrace.correlate import spef
from katrace.netlist import cell_set
from katrace.wire.moments import moments
from katrace.wire.tree import from_spef

ROOT      = Path(__file__).resolve().parent.parent
PLACEMENT = ROOT / "tests" / "cases" / "adder4" / "placement.csv"
LIBRARY   = ROOT / "libs" / "katrace__tt_025C_1v80.lib"
SCRIPT    = ROOT / "tcl" / "read_spef.tcl"
FLOP      = "sky130_fd_sc_hd__dfxtp_1"
ADDER     = "sky130_fd_sc_hd__fa_1"

# The last load index of fa_1 at tt. The ss and ff tables and the flop's reach further.
LAST_LOAD = 0.156565
LOAD_PART = 0.9

LONG_NETS   = ("c2", "c4")
LONG_ELMORE = 25e-12
SHORT_WIRE  = 100.0
CLOCK_SHARE = 0.1
CLOCK_NET    = "clk_d"
CLOCK_DRIVER = "clk_drive1"


# ------------------------------------------------------------------------------
# design, placement and SPEF
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("KATRACE_ROOT", str(ROOT))
        cells = cell_set()
        found, netlist = correlate_design.mapped(LIBRARY, tmp_path_factory.mktemp("map"), cells)
        return found, netlist, readback.stored(LIBRARY, cells)


@pytest.fixture(scope="module")
def design(mapped):
    return mapped[0]


@pytest.fixture(scope="module")
def stored(mapped):
    return mapped[2]


@pytest.fixture(scope="module")
def placement(design):
    return spef.read_placement(PLACEMENT, design)


@pytest.fixture(scope="module")
def routes(design, placement):
    return spef.route(design, placement)


@pytest.fixture(scope="module")
def written(design, routes, tmp_path_factory):
    return spef.write(design, routes, tmp_path_factory.mktemp("spef") / "adder4.spef")


def loaded(path, design, stored, net):
    """The net's tree with each receiver's Liberty pin capacitance added at its pin."""
    tree = from_spef(path, net)
    for instance, pin in design.nets[net].loads:
        if instance is not None:
            node = f"{instance}:{pin}"
            farads = stored[design.instances[instance].cell]["pins"][pin]["capacitance"] * 1e-12
            tree.caps[node] = tree.caps.get(node, 0.0) + farads
    return tree


def elmore(path, design, stored, net):
    """Elmore delay in s from the driver to the one sink of a net, pin capacitance added."""
    (instance, pin), = design.nets[net].loads
    return -moments(loaded(path, design, stored, net), 0.0)[f"{instance}:{pin}"][0]


def last_load(design, stored, net):
    """The last load index in pF of the delay tables of the net's driver pin."""
    instance, pin = design.nets[net].driver
    arcs = [arc for arc in stored[design.instances[instance].cell]["arcs"] if arc["output"] == pin]
    return min(arc["tables"][name]["index_2"][-1] for arc in arcs for name in ("cell_rise", "cell_fall"))


def overloaded_nets(path, design, stored, part):
    """Instance-driven nets whose wire and pin capacitance pass part of their driver's last load
    index."""
    return [net for net, found in design.nets.items() if found.driver[0] is not None
            and loaded(path, design, stored, net).total_cap * 1e12 > part * last_load(design, stored, net)]


def slow_nets(path, design, stored, nets, least):
    """Nets among nets whose Elmore delay is under least, in s."""
    return [net for net in nets if elmore(path, design, stored, net) < least]


def long_nets(path, nets, longest):
    """Nets among nets with longest um of wire or more. The length is bounded above by the
    net's capacitance over met2's, the lesser per um."""
    return [net for net in nets if from_spef(path, net).total_cap * 1e12 / spef.LAYERS["met2"][1] >= longest]


def clock_offset(placement, design):
    """Distance in um from the clock driver to the middle of the flops, and the flops' extent
    (width plus height)."""
    points = [placement[name] for name, instance in design.instances.items() if instance.cell == FLOP]
    xs, ys = [x for x, _ in points], [y for _, y in points]
    x, y = placement[CLOCK_DRIVER]
    offset = abs(x - (max(xs) + min(xs)) / 2) + abs(y - (max(ys) + min(ys)) / 2)
    return offset, max(xs) - min(xs) + max(ys) - min(ys)


# ------------------------------------------------------------------------------
# layer values
# ------------------------------------------------------------------------------
def test_layer_values_match_the_platform_table():
    home = os.environ.get("FLOW_HOME")
    assert home, "FLOW_HOME is not set"
    path = Path(home) / "platforms" / "sky130hd" / "setRC.tcl"
    assert path.is_file(), f"no {path}"
    table = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] == ["set_layer_rc"]:
            options = dict(zip(words[1::2], words[2::2]))
            table[options.get("-layer") or options.get("-via")] = options

    for layer, (resistance, capacitance) in spef.LAYERS.items():
        assert float(table[layer]["-resistance"]) == resistance
        assert float(table[layer]["-capacitance"]) == capacitance
    assert float(table["via"]["-resistance"]) == spef.VIA


def test_last_load_index_of_the_library(stored):
    for cell in (ADDER, FLOP):
        for arc in stored[cell]["arcs"]:
            for name in ("cell_rise", "cell_fall"):
                last = arc["tables"][name]["index_2"][-1]
                assert last == LAST_LOAD if cell == ADDER else last >= LAST_LOAD


# ------------------------------------------------------------------------------
# routing
# ------------------------------------------------------------------------------
def test_hand_sum_of_c4(placement, routes, written):
    assert placement["adder3"] == (685.40, 17.68)
    assert placement["cout_reg"] == (41.40, 14.96)
    met1 = 685.40 - 41.40
    met2 = 17.68 - 14.96
    ohms = met1 * 0.8929 + 4.5 + met2 * 0.8929
    picofarads = met1 * 1.72375e-4 + met2 * 1.36233e-4

    tree = from_spef(written, "c4")
    assert tree.root == "adder3:COUT"
    parents, node, along = tree.parents(), "cout_reg:D", 0.0
    while parents[node][0] is not None:
        node, resistor = parents[node]
        along += resistor.ohms
    assert along == pytest.approx(ohms, rel=1e-5)
    assert tree.total_cap * 1e12 == pytest.approx(picofarads, rel=1e-5)
    assert routes["c4"].lengths == pytest.approx({"met1": met1, "met2": met2})
    assert routes["c4"].vias == 1


@pytest.mark.parametrize("length, sections", [(20.0, 1), (20.01, 2), (40.0, 2), (40.01, 3)])
def test_wires_are_cut_at_twenty_um(length, sections):
    route = spef.Route("n")
    route.wire("met1", "a", "b", length)
    assert len(route.resistors) == sections
    assert sum(ohms for _, _, ohms in route.resistors) == pytest.approx(length * 0.8929)
    assert route.caps["a"] == pytest.approx(route.caps["b"]) == pytest.approx(length / sections * 1.72375e-4 / 2)
    assert sum(route.caps.values()) == pytest.approx(length * 1.72375e-4)


def test_pins_at_one_point_are_refused(design, placement):
    with pytest.raises(KatraceError, match="net c2: adder1:COUT and adder2:CIN lie at the same point"):
        spef.route(design, {**placement, "adder2": placement["adder1"]})


def test_unplaced_pin_is_refused(design, placement):
    with pytest.raises(KatraceError, match="net a2_q: adder2 is not placed"):
        spef.route(design, {name: point for name, point in placement.items() if name != "adder2"})


# ------------------------------------------------------------------------------
# placement limits
# ------------------------------------------------------------------------------
def test_instance_driven_loads_stay_inside_the_tables(design, stored, written):
    assert overloaded_nets(written, design, stored, LOAD_PART) == []


def test_long_carry_nets_reach_their_elmore_delay(design, stored, written):
    assert slow_nets(written, design, stored, LONG_NETS, LONG_ELMORE) == []


def test_other_nets_are_short(design, written):
    # The clock reaches the flops at both ends of the carry path, so it is long as well.
    others = [net for net in design.nets if net not in (*LONG_NETS, CLOCK_NET)]
    assert len(others) == len(design.nets) - 3
    assert long_nets(written, others, SHORT_WIRE) == []


def test_clock_driver_lies_near_the_middle_of_the_flops(design, placement):
    offset, extent = clock_offset(placement, design)
    assert offset < CLOCK_SHARE * extent


def test_each_limit_flags_a_net_just_past_it(design, stored, placement, written):
    part = loaded(written, design, stored, "c2").total_cap * 1e12 / last_load(design, stored, "c2")
    assert "c2" not in overloaded_nets(written, design, stored, part * (1 + 1e-9))
    assert "c2" in overloaded_nets(written, design, stored, part * (1 - 1e-9))

    for net in LONG_NETS:
        delay = elmore(written, design, stored, net)
        assert slow_nets(written, design, stored, [net], delay * (1 - 1e-9)) == []
        assert slow_nets(written, design, stored, [net], delay * (1 + 1e-9)) == [net]

    length = from_spef(written, "b3_q").total_cap * 1e12 / spef.LAYERS["met2"][1]
    assert long_nets(written, ["b3_q"], length * (1 + 1e-9)) == []
    assert long_nets(written, ["b3_q"], length * (1 - 1e-9)) == ["b3_q"]

    # The clock driver sits at the flops' middle in x, so a shift either way adds to the offset.
    offset, extent = clock_offset(placement, design)
    room = CLOCK_SHARE * extent - offset
    x, y = placement[CLOCK_DRIVER]
    for shift in (room, -room):
        moved = (x + shift * 0.999, y)
        assert clock_offset({**placement, CLOCK_DRIVER: moved}, design)[0] < CLOCK_SHARE * extent
        moved = (x + shift * 1.001, y)
        assert clock_offset({**placement, CLOCK_DRIVER: moved}, design)[0] > CLOCK_SHARE * extent


# ------------------------------------------------------------------------------
# placement reader
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("old, new, words", [
    ("adder2,676.20,20.40\n", "", r"placement.csv: adder2 of adder4 is not placed"),
    ("clk,354.20,12.24\n", "", r"placement.csv: clk of adder4 is not placed"),
    ("adder2,676.20,20.40\n", "adder9,676.20,20.40\n", r"placement.csv:17: adder9 is no instance or port"),
    ("adder2,676.20,20.40\n", "adder2,676.20\n", r"placement.csv:17: 'adder2,676.20' is not name,x_um,y_um"),
    ("adder2,676.20,20.40\n", "adder2,676.20,2O.40\n", r"placement.csv:17: .* is not name,x_um,y_um"),
    ("adder2,676.20,20.40\n", "adder2,nan,20.40\n", r"placement.csv:17: .* is not name,x_um,y_um"),
    ("adder2,676.20,20.40\n", "adder2,676.20,20.40,1\n", r"placement.csv:17: .* is not name,x_um,y_um"),
    ("adder3,685.40,17.68\n", "adder2,685.40,17.68\n", r"placement.csv:18: adder2 is placed twice"),
    ("name,x_um,y_um\n", "name,x,y\n", r"placement.csv:2: 'name,x,y' is not the header"),
])
def test_bad_placement_is_refused(design, tmp_path, old, new, words):
    text = PLACEMENT.read_text()
    assert old in text
    path = tmp_path / "placement.csv"
    path.write_text(text.replace(old, new))
    with pytest.raises(KatraceError, match=words):
        spef.read_placement(path, design)


def test_missing_placement_is_refused(design, tmp_path):
    with pytest.raises(KatraceError, match="no placement"):
        spef.read_placement(tmp_path / "placement.csv", design)


# ------------------------------------------------------------------------------
# SPEF
# ------------------------------------------------------------------------------
def test_every_net_reads_back_as_a_tree(design, written):
    assert spef.check(written, design) == list(design.nets)
    for net in design.nets:
        tree = from_spef(written, net)
        assert tree.total_cap > 0 and tree.resistors


@pytest.mark.parametrize("old, new, words", [
    ("*I adder2:CIN I", "*I adder2:CINX I", r"net c2 names pin adder2:CINX, which adder4 lacks"),
    ("*I adder2:CIN I", "*I adder7:CIN I", r"net c2 names pin adder7:CIN, which adder4 lacks"),
    ("*I adder2:CIN I", "*I adder2:A I", r"net c2 names adder2:A, which is on net a2_q"),
    ("*P sum0 O", "*P sum9 O", r"net sum0 names port sum9, which adder4 lacks"),
    ("*D_NET c3 ", "*D_NET c9 ", r"\*D_NET c9 is no net of adder4"),
    ("*D_NET c3 ", "*D_NET c2 ", r"\*D_NET c2 is given twice"),
    ("1 adder1:COUT c2:1 ", "1 adder1:COUTX c2:1 ", r"\*RES of net c2 names adder1:COUTX, which is not in"),
    ("1 adder1:COUT c2:1 ", "1 adder1:COUT ", r"'1 adder1:COUT 17.* is not a \*RES line"),
    ("*CONN\n*I adder1:COUT", "*CONN\n*X adder1:COUT", r"'\*X adder1:COUT O .* is not a \*CONN entry"),
])
def test_spef_at_odds_with_the_netlist_fails(design, written, tmp_path, old, new, words):
    text = written.read_text()
    assert old in text
    path = tmp_path / "bad.spef"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(KatraceError, match=words):
        spef.check(path, design)


def test_spef_leaving_out_a_pin_fails(design, written, tmp_path):
    text = written.read_text().replace("*I adder2:CIN I *D sky130_fd_sc_hd__fa_1\n", "")
    path = tmp_path / "open.spef"
    path.write_text(text.replace("adder2:CIN", "c2:99"))
    with pytest.raises(KatraceError, match="\\*D_NET c2 leaves out adder2:CIN of the netlist"):
        spef.check(path, design)


def test_spef_without_a_net_fails(design, written, tmp_path):
    text = written.read_text()
    start = text.index("*D_NET c3 ")
    path = tmp_path / "short.spef"
    path.write_text(text[:start] + text[text.index("*END", start) + 5:])
    with pytest.raises(KatraceError, match="no \\*D_NET for net c3 of adder4"):
        spef.check(path, design)


def opensta(mapped, path, folder):
    """The output lines of OpenSTA reading the design and a SPEF, after a clean exit."""
    program = shutil.which("sta")
    assert program, "sta is not on PATH"
    environment = {**os.environ, "KATRACE_LIBERTY": str(LIBRARY), "KATRACE_NETLIST": str(mapped[1]),
                   "KATRACE_DESIGN": mapped[0].name, "KATRACE_SPEF": str(path)}
    done = subprocess.run([program, "-no_init", "-no_splash", "-threads", "1", "-exit", str(SCRIPT)], cwd=folder,
                          env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120)
    output = (done.stdout + done.stderr).splitlines()
    assert done.returncode == 0, output
    return output


def test_opensta_reads_the_spef_without_warning(mapped, written, tmp_path):
    output = opensta(mapped, written, tmp_path)
    assert not [line for line in output if "Warning" in line or "Error" in line]
    assert output == ["Found 0 unannotated drivers.", "Found 0 partially unannotated drivers."]


def test_opensta_warns_of_an_unknown_pin(mapped, written, tmp_path):
    path = tmp_path / "bad.spef"
    path.write_text(written.read_text().replace("adder2:CIN", "adder2:CINX"))
    output = opensta(mapped, path, tmp_path)
    assert [line for line in output if "Warning" in line and "adder2:CINX not found" in line]
