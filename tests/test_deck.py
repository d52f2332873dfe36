# ------------------------------------------------------------------------------
# test_deck.py  whole-design ngspice deck of the correlation design
# ------------------------------------------------------------------------------
from concurrent.futures import ThreadPoolExecutor

import pytest

from katrace import KatraceError, project
from katrace.correlate import design as design_module
from katrace.correlate.deck import (Measure, Names, checked_cycles, edge_ramps, node, probes, ramp, simulate,
                                    source, stimulus, wires)
from katrace.netlist import cell_set

ROOT    = project("tests").parent
LIBRARY = ROOT / "libs" / "katrace__tt_025C_1v80.lib"
CORNER  = "tt_025C_1v80"
FLOP    = "sky130_fd_sc_hd__dfxtp_1"

HEADER = {"slew_lower_threshold_pct_rise": 20, "slew_upper_threshold_pct_rise": 80,
          "slew_lower_threshold_pct_fall": 20, "slew_upper_threshold_pct_fall": 80,
          "input_threshold_pct_rise": 50, "input_threshold_pct_fall": 50,
          "output_threshold_pct_rise": 50, "output_threshold_pct_fall": 50,
          "slew_derate_from_library": 1.0}

TINY = f"""module tiny(clk, d, q);
  input clk;
  input d;
  output q;
  {FLOP} u1 (
    .CLK(clk),
    .D(d),
    .Q(q)
  );
endmodule
"""


@pytest.fixture(scope="module")
def cells():
    return cell_set()


@pytest.fixture(scope="module")
def tiny(cells):
    return design_module.parse(TINY, cells, "tiny.v")


def spef_text(design):
    """A SPEF of the design that gives each net 10 ohm from its driver to each load and 1 fF at every pin."""
    lines = ['*SPEF "IEEE 1481-1998"', f'*DESIGN "{design.name}"', "*DIVIDER /", "*DELIMITER :",
             "*T_UNIT 1 NS", "*C_UNIT 1 FF", "*R_UNIT 1 OHM", ""]
    for net in design.nets.values():
        pins = [net.driver, *net.loads]
        names = [name if instance is None else f"{instance}:{name}" for instance, name in pins]
        lines += [f"*D_NET {net.name} {len(pins)}", "*CONN"]
        for (instance, name), spef in zip(pins, names):
            driving = (instance, name) == net.driver
            direction = "I" if driving == (instance is None) else "O"
            lines.append(f"{'*P' if instance is None else '*I'} {spef} {direction}")
        lines.append("*CAP")
        lines += [f"{number} {spef} 1" for number, spef in enumerate(names, 1)]
        lines.append("*RES")
        lines += [f"{number} {names[0]} {spef} 10" for number, spef in enumerate(names[1:], 1)]
        lines += ["*END", ""]
    return "\n".join(lines)


def write(tmp_path, text, name="design.spef"):
    path = tmp_path / name
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# node names
# ------------------------------------------------------------------------------

def test_node_rule_folds_case_and_colons():
    assert node("adder1:COUT") == "adder1__cout"
    assert node("c2:3") == "c2__3"
    assert node("cin_q") == "cin_q"
    nodes = Names("node", "t.spef")
    for name in ("a:1", "a_1", "a_1:1"):
        nodes.claim(node(name), f"SPEF node {name}")
    assert list(nodes.owners) == ["a__1", "a_1", "a_1__1"]


@pytest.mark.parametrize("first, second", [("a:1", "a__1"), ("a__1", "a:1"), ("Q", "q"), ("q", "Q")])
def test_names_that_meet_are_refused(first, second):
    nodes = Names("node", "t.spef")
    nodes.claim(node(first), f"SPEF node {first}")
    with pytest.raises(KatraceError, match=f"t.spef: SPEF node {first} and SPEF node {second} both become node"):
        nodes.claim(node(second), f"SPEF node {second}")


@pytest.mark.parametrize("name", ["a[1]", "u1/A", "a$b", ""])
def test_node_with_a_foreign_character_fails(name):
    with pytest.raises(KatraceError, match="holds a character"):
        node(name)


# ------------------------------------------------------------------------------
# wires
# ------------------------------------------------------------------------------

def test_wires_of_every_net(tmp_path, tiny):
    lines = wires(tiny, write(tmp_path, spef_text(tiny)), Names("node", "t.spef"))
    assert [line for line in lines if line.startswith("r")] == [
        "r1    clk              u1__clk          10", "r2    d                u1__d            10",
        "r3    u1__q            q                10"]
    assert sum(line.startswith("c") for line in lines) == 6
    assert all(line.split()[2] == "0" for line in lines if line.startswith("c"))


def test_net_without_d_net_fails(tmp_path, tiny):
    text = spef_text(tiny)
    start = text.index("*D_NET d ")
    text = text[:start] + text[text.index("*END", start) + 5:]
    with pytest.raises(KatraceError, match="no .D_NET d"):
        wires(tiny, write(tmp_path, text), Names("node", "t.spef"))


@pytest.mark.parametrize("changes, words", [
    ({"*I u1:D I\n": "*I u1:D I\n*I u1:CLK I\n", "1 d u1:D 10\n": "1 d u1:D 10\n2 u1:D u1:CLK 10\n"},
     "node u1:CLK of net d is no pin, port or internal node"),
    ({"*I u1:D I\n": "*I u1:D I\n*I u2:D I\n", "1 d u1:D 10\n": "1 d u1:D 10\n2 u1:D u2:D 10\n"},
     "node u2:D of net d is no pin, port or internal node"),
    ({"1 d u1:D 10\n": "1 d d:1 10\n", "2 u1:D 1\n": "2 d:1 1\n"}, "net d has no node u1:D"),
])
def test_spef_node_that_nothing_explains_fails(tmp_path, tiny, changes, words):
    text = spef_text(tiny)
    for old, new in changes.items():
        assert text.count(old) == 1
        text = text.replace(old, new)
    with pytest.raises(KatraceError, match=words):
        wires(tiny, write(tmp_path, text), Names("node", "t.spef"))


def test_net_driven_from_another_pin_fails(tmp_path, tiny):
    text = spef_text(tiny).replace("*I u1:Q O", "*I u1:Q I").replace("*P q O", "*P q I")
    with pytest.raises(KatraceError, match="net q is driven from q, but from u1:Q in tiny"):
        wires(tiny, write(tmp_path, text), Names("node", "t.spef"))


# ------------------------------------------------------------------------------
# stimulus
# ------------------------------------------------------------------------------

def test_ramp_by_hand():
    assert ramp(HEADER, 0.2, "rise") == pytest.approx(0.2 / 0.6)
    other = {**HEADER, "slew_lower_threshold_pct_fall": 10, "slew_upper_threshold_pct_fall": 90,
             "slew_derate_from_library": 0.5}
    assert ramp(other, 0.2, "fall") == pytest.approx(0.2 * 0.5 / 0.8)
    with pytest.raises(KatraceError, match="slew thresholds of rise give a span of 0"):
        ramp({**HEADER, "slew_lower_threshold_pct_rise": 80}, 0.2, "rise")


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_ramp_just_past_a_quarter_period_fails(edge):
    # The edge under test reads its slew between 30% and 70%, the other one between 20% and 80%.
    header = {**HEADER, f"slew_lower_threshold_pct_{edge}": 30, f"slew_upper_threshold_pct_{edge}": 70}
    assert max(edge_ramps(header, 1.0, 10).values()) == pytest.approx(2.5)
    with pytest.raises(KatraceError, match=f"gives a {edge} ramp of 2.5"):
        edge_ramps(header, 1.0001, 10)


def test_source_ramps_centred_on_each_change():
    line = source("vin_a", "a", 0, [(5, 1), (7.5, 1), (10, 0)], {"rise": 1, "fall": 2}, 1.8, 20)
    words = line.replace("pwl(", "").replace(")", "").replace("+", "").split()[3:]
    assert [float(word) for word in words] == pytest.approx(
        [0, 0, 4.5e-9, 0, 5.5e-9, 1.8, 9e-9, 1.8, 11e-9, 0, 20e-9, 0])


def test_clock_and_data_timing(tiny):
    lines, stop = stimulus(tiny, [{"d": 0}, {"d": 1}], 10, {"rise": 0.5, "fall": 0.5}, 1.0, "clk",
                           Names("element", "deck"), Names("node", "spef"))
    assert stop == 25
    times = {line.split()[0]: [float(word) * 1e9 for word in
                               line.replace("pwl(", "").replace(")", "").replace("+", "").split()[3::2]]
             for line in lines}
    assert times["vin_clk"] == pytest.approx([0, 4.75, 5.25, 9.75, 10.25, 14.75, 15.25, 19.75, 20.25, 25])
    assert times["vin_d"] == pytest.approx([0, 7.25, 7.75, 25])


@pytest.mark.parametrize("cycles, words", [
    ([], "no cycles"),
    ([{"d": 1}, {}], "cycle 2 sets no value for d"),
    ([{"d": 1, "e": 0}], "cycle 1 sets e, which is no data input"),
    ([{"d": 2}], "cycle 1 sets d to 2, not 0 or 1"),
    ([{"d": 1, "clk": 0}], "cycle 1 sets clk"),
])
def test_bad_cycles_fail(tiny, cycles, words):
    with pytest.raises(KatraceError, match=words):
        checked_cycles(tiny, cycles, "clk")


def test_measure_reads_the_threshold_by_direction(tiny):
    header = {**HEADER, "input_threshold_pct_rise": 40, "output_threshold_pct_fall": 60}
    lines, names = probes(tiny, [Measure("into", "u1/D", "rise", 5), Measure("out", "q", "fall", 7.5)], header,
                          2.0, 25)
    assert names == ["into", "out"]
    assert lines == ["meas tran into when v(u1__d)=0.8 rise=1 td=5e-09",
                     "meas tran out when v(q)=1.2 fall=1 td=7.5e-09"]


@pytest.mark.parametrize("measure, words", [
    (Measure("m", "u2/D", "rise", 5), "names u2/D, which is no instance pin"),
    (Measure("m", "u1/VPWR", "rise", 5), "names u1/VPWR, which is no instance pin"),
    (Measure("m", "x", "rise", 5), "names x, which is no port"),
    (Measure("m", "q", "high", 5), "'high' edge"),
    (Measure("m", "q", "rise", 25), "after 25 ns, outside the run"),
    (Measure("m", "q", "rise", -0.1), "after -0.1 ns, outside the run"),
    (Measure("M-1", "q", "rise", 5), "not a lower-case SPICE name"),
])
def test_bad_measure_fails(tiny, measure, words):
    with pytest.raises(KatraceError, match=words):
        probes(tiny, [measure], HEADER, 1.8, 25)


# ------------------------------------------------------------------------------
# whole design at tt
# ------------------------------------------------------------------------------
FIRST = {**{f"a{bit}": 1 for bit in range(4)}, **{f"b{bit}": 0 for bit in range(4)}, "cin": 0}

# Each measure looks from 12.5 ns, after the clock falls in cycle one, so it finds the second rising edge.
MEASURES = [Measure("clock", "cin_q_reg/CLK", "rise", 12.5), Measure("launch", "cin_q_reg/Q", "rise", 12.5),
            Measure("carry", "cout_reg/D", "rise", 12.5)]


@pytest.fixture(scope="module")
def runs(tmp_path_factory, cells, kit):
    """Runs of the mapped adder whose carry ripples in cycle two and whose carry never comes, side
    by side in folders of their own."""
    folder = tmp_path_factory.mktemp("adder4")
    adder, _ = design_module.mapped(LIBRARY, folder / "map", cells)
    spef = write(folder, spef_text(adder), "adder4.spef")
    with ThreadPoolExecutor(2) as pool:
        rippled = pool.submit(simulate, adder, spef, CORNER, LIBRARY, [FIRST, {**FIRST, "cin": 1}], 10, 0.2,
                              MEASURES, folder / "rippled", kit, cells)
        held = pool.submit(simulate, adder, spef, CORNER, LIBRARY, [FIRST, FIRST], 10, 0.2,
                           [MEASURES[0], MEASURES[2]], folder / "held", kit, cells)
        return rippled.result(), held.exception()


def test_carry_ripples_through_the_adder(runs):
    (times, deck), _ = runs
    assert deck.name == "adder4_tt_025C_1v80.sp" and deck.is_file()
    # The clock port rises at 15 ns and reaches the flops through two driver stages.
    assert 15 < times["clock"] < 15.5
    assert times["clock"] < times["launch"] < times["carry"] < times["clock"] + 3


def test_path_that_is_not_sensitised_fails(runs):
    _, error = runs
    assert isinstance(error, KatraceError)
    assert "measure carry failed" in str(error)
