# ------------------------------------------------------------------------------
# test_readback.py  stored tables read back from written libraries
# ------------------------------------------------------------------------------
import re
import warnings
from pathlib import Path

import pytest

from katrace import KatraceError
from katrace.corners import CORNERS, corner
from katrace.kit import read_header
from katrace.liberty import library_text
from katrace.netlist import Cell, cell_set
from katrace.pending import left_out
from katrace.readback import owner, store, stored

LIBS   = Path(__file__).resolve().parent.parent / "libs"
TT     = "tt_025C_1v80"
INV    = "sky130_fd_sc_hd__inv_1"
AOI    = "sky130_fd_sc_hd__a22oi_1"
NUMBER = re.compile(r"(?<![\w.])[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?(?![\w.])")


def held_cells(text):
    """The cell set, cut to the cells that a library holds."""
    names = re.findall(r'^\s*cell \("([^"]+)"\)', text, re.M)
    every = cell_set()
    assert set(names) <= set(every), f"the library holds cells that cells.toml lacks: {set(names) - set(every)}"
    return {name: every[name] for name in names}


def committed(name):
    path = LIBS / f"katrace__{name}.lib"
    assert path.is_file(), f"no committed library {path}"
    return path


def differences(source, written):
    """Lines of written that differ from source beyond signoff's rebuilt bound: a figure may move
    by 1%, and a figure of a timing table by 0.5 ps. Every other character must be equal."""
    unit = re.search(r'^\s*time_unit : "1(ns|ps)";', source, re.M)
    assert unit, "the source library has no time_unit of 1ns or 1ps"
    half_ps = {"ns": 0.0005, "ps": 0.5}[unit[1]]
    old, new = source.splitlines(), written.splitlines()
    if len(old) != len(new):
        return [f"{len(old)} lines against {len(new)}"]
    found, groups, values = [], [], False
    for number, (one, other) in enumerate(zip(old, new), 1):
        stripped = one.strip()
        values = values or stripped.startswith("values (")
        if NUMBER.sub("#", one) != NUMBER.sub("#", other):
            found.append(f"line {number}: {one.strip()!r} against {other.strip()!r}")
        else:
            floor = half_ps if values and "timing" in groups else 0.0
            for first, second in zip(NUMBER.findall(one), NUMBER.findall(other)):
                if abs(float(first) - float(second)) > max(0.01 * abs(float(second)), floor):
                    found.append(f"line {number}: {first} against {second}")
        if values and stripped.endswith(");"):
            values = False
        if stripped.endswith("{"):
            groups.append(stripped.split("(")[0].strip())
        elif stripped == "}":
            groups.pop()
    return found


def same(one, other):
    """Equal structure and text, and numbers equal to 1e-9 of their size, apart from read_back."""
    if isinstance(one, dict):
        return isinstance(other, dict) and one.keys() == other.keys() and all(
            key == "read_back" or same(one[key], other[key]) for key in one)
    if isinstance(one, list):
        return isinstance(other, list) and len(one) == len(other) and all(map(same, one, other))
    if isinstance(one, float) or isinstance(other, float):
        return other == pytest.approx(one, rel=1e-9)
    return one == other


# ------------------------------------------------------------------------------
# committed libraries
# ------------------------------------------------------------------------------
def test_every_committed_library_is_a_corner():
    assert sorted(path.name for path in LIBS.glob("*.lib")) == sorted(f"katrace__{name}.lib" for name in CORNERS)


@pytest.mark.parametrize("name", list(CORNERS))
def test_committed_library_round_trips(name, kit, tmp_path, record_property):
    path = committed(name)
    source = path.read_text()
    cells = held_cells(source)
    tables = stored(path, cells)
    assert list(tables) == list(cells)
    chosen = corner(name)
    facts = kit.facts(chosen.header, list(cells), cache=tmp_path / f"{chosen.header}.json")
    written = library_text(chosen, facts, list(tables.values()), left_out(name))
    assert differences(source, written) == []
    found = "byte-equal" if written == source else "within the rebuilt bound only"
    record_property("round_trip", found)
    if written != source:
        warnings.warn(f"{path.name} reads back {found}")


def test_read_back_tables_hold_what_the_writer_uses():
    path = committed(TT)
    tables = stored(path, held_cells(path.read_text()))
    inverter = tables[INV]
    assert set(inverter) == {"cell", "corner", "vdd", "temp", "area", "cell_leakage_power", "leakage", "pins",
                             "arcs", "read_back"}
    assert (inverter["corner"], inverter["vdd"], inverter["temp"]) == (TT, 1.8, 25)
    assert inverter["read_back"] == str(path)
    assert list(inverter["pins"]) == ["A", "Y"]
    assert set(inverter["pins"]["A"]) == {"direction", "capacitance", "rise_capacitance", "fall_capacitance",
                                          "max_transition", "power"}
    assert set(inverter["pins"]["Y"]) == {"direction", "function", "max_capacitance"}
    assert inverter["pins"]["Y"]["function"] == "(!A)"
    (arc,) = inverter["arcs"]
    assert set(arc) == {"output", "related", "sense", "when", "type", "tables", "power"}
    assert (arc["related"], arc["type"], arc["when"]) == ("A", "combinational", None)
    assert [group["when"] for group in arc["power"]] == [None]

    aoi = tables[AOI]
    assert [group["when"] for group in aoi["pins"]["A1"]["power"]] == [
        "!A2&!B1&!B2", "!A2&!B1&B2", "!A2&B1&!B2", "!A2&B1&B2", "A2&B1&B2"]
    assert len(aoi["pins"]["A1"]["power"][0]["tables"]["rise_power"]["values"]) == 7
    assert [(arc["related"], [group["when"] for group in arc["power"]]) for arc in aoi["arcs"]] == [
        ("A1", ["A2&!B1&!B2", "A2&!B1&B2", "A2&B1&!B2"]),
        ("A2", ["A1&!B1&!B2", "A1&!B1&B2", "A1&B1&!B2"]),
        ("B1", ["!A1&!A2&B2", "!A1&A2&B2", "A1&!A2&B2"]),
        ("B2", ["!A1&!A2&B1", "!A1&A2&B1", "A1&!A2&B1"])]


def test_stored_file_is_written_whole(tmp_path):
    path = committed(TT)
    data = stored(path, held_cells(path.read_text()))[INV]
    target = store(data, tmp_path)
    assert target == tmp_path / "char" / TT / f"{INV}.json"
    assert [item.name for item in target.parent.iterdir()] == [target.name]


# ------------------------------------------------------------------------------
# three-state and two-sense cells in ps, fF and pW
# ------------------------------------------------------------------------------
@pytest.fixture
def case_cells(cases):
    return cell_set(cases / "readback" / "cells.toml")


def test_case_library_reads_into_katrace_units(cases, case_cells):
    tables = stored(cases / "readback" / "case.lib", case_cells)
    inverter = tables["case_einvp"]
    assert inverter["leakage"][1] == {"when": "!A&TE", "value": pytest.approx(2.0)}
    assert inverter["cell_leakage_power"] == pytest.approx(1.5)
    assert inverter["pins"]["A"]["fall_capacitance"] == pytest.approx(0.0016)
    assert inverter["pins"]["A"]["max_transition"] == pytest.approx(0.1)
    (hidden,) = inverter["pins"]["A"]["power"]
    assert hidden["when"] == "!TE"
    assert hidden["tables"]["rise_power"] == {"index_1": pytest.approx([0.01, 0.1]),
                                              "values": pytest.approx([-0.0015, -0.00125])}
    assert inverter["pins"]["TE"]["power"] == []
    output = inverter["pins"]["Z"]
    assert output["three_state"] == "!TE"
    assert (output["capacitance"], output["rise_capacitance"], output["fall_capacitance"]) == pytest.approx(
        (0.0015, 0.0015, 0.0014))
    assert output["max_capacitance"] == pytest.approx(0.13)

    assert [(arc["related"], arc["sense"], arc["type"], sorted(arc["tables"]), [group["when"] for group in arc["power"]])
            for arc in inverter["arcs"]] == [
        ("A", "negative_unate", "combinational", ["cell_fall", "cell_rise", "fall_transition", "rise_transition"], [None]),
        ("TE", "positive_unate", "three_state_enable", ["cell_fall", "cell_rise", "fall_transition", "rise_transition"],
         ["!A", "A"]),
        ("TE", "negative_unate", "three_state_disable", ["cell_fall", "cell_rise"], [])]
    disable = inverter["arcs"][2]["tables"]["cell_fall"]
    assert disable == {"index_1": pytest.approx([0.01, 0.1]), "index_2": pytest.approx([0.001, 0.01]),
                       "values": [pytest.approx([0.012, 0.013]), pytest.approx([0.022, 0.023])]}
    energy = inverter["arcs"][1]["power"][1]["tables"]["fall_power"]["values"]
    assert energy == [pytest.approx([0.009, 0.0095]), pytest.approx([0.010, 0.011])]


def test_output_power_goes_to_the_arc_whose_when_admits_it(cases, case_cells):
    xor = stored(cases / "readback" / "case.lib", case_cells)["case_xor2"]
    assert [(arc["related"], arc["sense"], arc["when"], [group["when"] for group in arc["power"]])
            for arc in xor["arcs"]] == [
        ("A", "positive_unate", "(!B)", ["(!B)"]), ("A", "negative_unate", "(B)", ["(B)"]),
        ("B", "positive_unate", "(!A)", ["(!A)"]), ("B", "negative_unate", "(A)", ["(A)"])]
    assert xor["arcs"][1]["power"][0]["tables"]["rise_power"]["values"][0] == pytest.approx([0.031, 0.032])


def test_three_state_library_round_trips(cases, case_cells, tmp_path):
    # The case differs from what the writer gives in its title line only.
    first = stored(cases / "readback" / "case.lib", case_cells)
    facts = read_header((cases / "kit_header.lib").read_text(), ["case_inv"])
    facts = {**facts, "time_unit": "1ps", "capacitive_load_unit": [1.0, "ff"], "leakage_power_unit": "1pW"}
    path = tmp_path / "katrace__tt_025C_1v80.lib"
    path.write_text(library_text(corner(TT), facts, list(first.values())))
    source = (cases / "readback" / "case.lib").read_text()
    assert differences(source.split("\n", 1)[1], path.read_text().split("\n", 1)[1]) == []
    second = stored(path, case_cells)
    for name in first:
        assert same(second[name], first[name]), name


def test_power_group_without_an_arc_or_with_two_fails():
    arcs = [{"output": "X", "related": "A", "type": "combinational", "when": "(!B)", "power": []},
            {"output": "X", "related": "A", "type": "combinational", "when": "(B)", "power": []},
            {"output": "X", "related": "S", "type": "three_state_enable", "when": None, "power": []},
            {"output": "X", "related": "S", "type": "three_state_disable", "when": None, "power": []}]
    inputs = ("A", "B", "S")
    assert owner({"output": "X", "related": "A", "when": "B&S"}, arcs, inputs, "case") is arcs[1]
    assert owner({"output": "X", "related": "S", "when": "A&B"}, arcs, inputs, "case") is arcs[2]
    with pytest.raises(KatraceError, match="power group of A when None belongs to no timing arc"):
        owner({"output": "X", "related": "A", "when": None}, arcs, inputs, "case")
    with pytest.raises(KatraceError, match="belongs to no timing arc"):
        owner({"output": "X", "related": "B", "when": "A"}, arcs, inputs, "case")
    with pytest.raises(KatraceError, match="belongs to 2 timing arcs"):
        owner({"output": "X", "related": "A", "when": "B&!B"}, arcs, inputs, "case")


# ------------------------------------------------------------------------------
# garbled libraries
# ------------------------------------------------------------------------------
def copy(tmp_path, change, name=TT):
    """A copy of a committed library, changed by change(lines), under its own name."""
    lines = committed(name).read_text().splitlines()
    changed = change(list(lines))
    assert changed != lines, "the change left the library as it was"
    path = tmp_path / f"katrace__{name}.lib"
    path.write_text("\n".join(changed) + "\n")
    return path


def without_line(text):
    def change(lines):
        (at,) = [number for number, line in enumerate(lines) if line.strip() == text]
        return lines[:at] + lines[at + 1:]
    return change


def drop_group(lines, start, after):
    """The lines without the first group past line after that opens with start."""
    at = next(number for number in range(after, len(lines)) if lines[number].strip().startswith(start))
    pad = lines[at][:len(lines[at]) - len(lines[at].lstrip())]
    end = next(number for number in range(at, len(lines)) if lines[number] == f"{pad}}}")
    return lines[:at] + lines[end + 1:]


def without_group(start, cell):
    def change(lines):
        first = next(number for number, line in enumerate(lines) if line.strip() == f'cell ("{cell}") {{')
        return drop_group(lines, start, first)
    return change


def replaced(old, new):
    def change(lines):
        text = "\n".join(lines)
        assert text.count(old) >= 1
        return text.replace(old, new, 1).splitlines()
    return change


def cells_of(name=TT):
    return held_cells(committed(name).read_text())


def test_missing_library_fails(tmp_path):
    with pytest.raises(KatraceError, match="no library .*katrace__tt_025C_1v80.lib"):
        stored(tmp_path / "katrace__tt_025C_1v80.lib", cells_of())


def test_unreadable_library_fails(tmp_path):
    path = tmp_path / "katrace__tt_025C_1v80.lib"
    path.write_text("\n".join(committed(TT).read_text().splitlines()[:200]) + "\n")
    with pytest.raises(KatraceError, match="katrace__tt_025C_1v80.lib is not readable Liberty"):
        stored(path, cells_of())


def test_missing_unit_fails(tmp_path):
    path = copy(tmp_path, without_line('leakage_power_unit : "1nW";'))
    with pytest.raises(KatraceError, match=f"{re.escape(str(path))}: no leakage_power_unit"):
        stored(path, cells_of())


def test_timing_group_without_a_table_fails(tmp_path):
    path = copy(tmp_path, without_group("cell_fall (", INV))
    with pytest.raises(KatraceError, match=f"{re.escape(str(path))}, cell {INV}, pin Y, timing of A: no cell_fall table"):
        stored(path, cells_of())


def test_hidden_group_without_a_when_fails(tmp_path):
    path = copy(tmp_path, without_line('when : "!A2&!B1&!B2";'))
    with pytest.raises(KatraceError, match=f"cell {AOI}, pin A1: a hidden internal_power group has no when"):
        stored(path, cells_of())


def test_output_power_groups_not_told_apart_fail(tmp_path):
    path = copy(tmp_path, without_line('when : "A2&!B1&!B2";'))
    with pytest.raises(KatraceError, match=f"cell {AOI}, pin Y: power groups related to A1: when None and when "
                                           "A2&!B1&B2 are not told apart"):
        stored(path, cells_of())


def test_function_that_differs_fails(tmp_path):
    path = copy(tmp_path, replaced('function : "(!A1&!B1) | (!A1&!B2) | (!A2&!B1) | (!A2&!B2)";',
                                   'function : "(!A1&!B1) | (!A2&!B2)";'))
    with pytest.raises(KatraceError, match=f"cell {AOI}, pin Y: function .* differs from cells.toml's"):
        stored(path, cells_of())


def test_index_that_does_not_match_its_values_fails(tmp_path):
    def change(lines):
        first = next(number for number, line in enumerate(lines) if line.strip() == f'cell ("{INV}") {{')
        table = next(number for number in range(first, len(lines)) if lines[number].strip().startswith("cell_rise ("))
        at = next(number for number in range(table, len(lines)) if lines[number].strip().startswith("index_2 ("))
        lines[at] = re.sub(r', [^,"]+"\);$', '");', lines[at])
        return lines
    path = copy(tmp_path, change)
    with pytest.raises(KatraceError, match=f"cell {INV}, pin Y, timing of A, cell_rise: values are not 13 rows of 15"):
        stored(path, cells_of())


def test_cell_of_the_set_missing_from_the_library_fails(tmp_path):
    cells = {**cells_of(), "sky130_fd_sc_hd__buf_1": Cell("sky130_fd_sc_hd__buf_1", "same", ("A",), {"X": "(A)"},
                                                          Path("sky130_fd_sc_hd__buf_1.spice"))}
    with pytest.raises(KatraceError, match="cell sky130_fd_sc_hd__buf_1: cells.toml names it, the library does not"):
        stored(committed(TT), cells)


def test_library_cell_outside_the_set_fails():
    cells = cells_of()
    del cells[AOI]
    with pytest.raises(KatraceError, match=f"cell {AOI}: no such cell in cells.toml"):
        stored(committed(TT), cells)


def test_pin_that_the_set_does_not_name_fails(tmp_path):
    path = copy(tmp_path, replaced('pin ("A") {', 'pin ("C") {'))
    with pytest.raises(KatraceError, match=f"cell {INV}, pin C: cells.toml names no such pin"):
        stored(path, cells_of())


def test_library_of_another_corner_name_fails(tmp_path):
    path = copy(tmp_path, replaced('library ("katrace__tt_025C_1v80")', 'library ("katrace__tt_025C_1v70")'))
    with pytest.raises(KatraceError, match="unknown corner tt_025C_1v70"):
        stored(path, cells_of())


def test_disable_arc_without_cell_fall_fails(cases, case_cells, tmp_path):
    lines = (cases / "readback" / "case.lib").read_text().splitlines()
    at = next(number for number, line in enumerate(lines) if "timing_type : three_state_disable;" in line)
    path = tmp_path / "katrace__tt_025C_1v80.lib"
    path.write_text("\n".join(drop_group(lines, "cell_fall (", at)) + "\n")
    with pytest.raises(KatraceError, match="cell case_einvp, pin Z, timing of TE: no cell_fall table"):
        stored(path, case_cells)


def test_disable_arc_with_a_transition_table_fails(cases, case_cells, tmp_path):
    text = (cases / "readback" / "case.lib").read_text()
    head, tail = text.split("timing_type : three_state_disable;")
    tail = tail.replace("cell_fall (", "rise_transition (", 1)
    path = tmp_path / "katrace__tt_025C_1v80.lib"
    path.write_text(head + "timing_type : three_state_disable;" + tail)
    with pytest.raises(KatraceError, match="timing of TE: a three_state_disable group holds rise_transition"):
        stored(path, case_cells)


def test_three_state_that_differs_fails(cases, case_cells, tmp_path):
    path = tmp_path / "katrace__tt_025C_1v80.lib"
    path.write_text((cases / "readback" / "case.lib").read_text().replace('three_state : "!TE";', 'three_state : "TE";'))
    with pytest.raises(KatraceError, match="cell case_einvp, pin Z: three_state TE differs from cells.toml's !TE"):
        stored(path, case_cells)


def test_disable_arc_with_a_slew_other_than_zero_fails(cases, case_cells, tmp_path):
    path = tmp_path / "katrace__tt_025C_1v80.lib"
    path.write_text((cases / "readback" / "case.lib").read_text().replace(
        'rise_transition ("scalar") { values ("0"); }', 'rise_transition ("scalar") { values ("0.5"); }'))
    with pytest.raises(KatraceError, match="timing of TE: a three_state_disable group holds rise_transition"):
        stored(path, case_cells)


# ------------------------------------------------------------------------------
# flop
# ------------------------------------------------------------------------------
FLOP = "sky130_fd_sc_hd__dfxtp_1"


def test_flop_reads_back_with_its_ff_group_clock_and_constraints():
    data = stored(committed(TT), cells_of())[FLOP]
    assert data["ff"] == {"state": ["IQ", "IQ_N"], "next_state": "D", "clocked_on": "CLK"}
    assert data["pins"]["CLK"]["clock"] is True and "clock" not in data["pins"]["D"]
    assert [group["type"] for group in data["pins"]["D"]["constraints"]] == ["setup_rising", "hold_rising"]
    setup, hold = data["pins"]["D"]["constraints"]
    assert setup["related"] == hold["related"] == "CLK"
    assert sorted(setup["tables"]) == ["fall_constraint", "rise_constraint"] and setup["listed"] == {}
    assert sorted(hold["tables"]) == ["fall_constraint", "rise_constraint"] and hold["listed"] == {}
    (arc,) = data["arcs"]
    assert (arc["related"], arc["type"], arc["sense"], arc["when"]) == ("CLK", "rising_edge", "non_unate", None)
    assert sorted(group["when"] for group in data["pins"]["CLK"]["power"]) == ["!D&!Q", "!D&Q", "D&!Q", "D&Q"]
    assert sorted(group["when"] for group in data["pins"]["D"]["power"]) == ["!CLK&!Q", "!CLK&Q", "CLK&!Q", "CLK&Q"]


def test_flop_clock_without_clock_true_fails(tmp_path):
    path = copy(tmp_path, replaced("            clock : true;\n", ""))
    with pytest.raises(KatraceError, match=f"cell {FLOP}, pin CLK: the flop's clock lacks clock : true"):
        stored(path, cells_of())


def test_flop_ff_group_naming_a_pin_the_cell_lacks_fails(tmp_path):
    path = copy(tmp_path, replaced('clocked_on : "CLK";', 'clocked_on : "CK";'))
    with pytest.raises(KatraceError, match=f"cell {FLOP}, ff: .* differs from cells.toml's"):
        stored(path, cells_of())


def test_flop_without_its_hold_group_fails(tmp_path):
    path = copy(tmp_path, replaced("timing_type : hold_rising;", "timing_type : setup_rising;"))
    with pytest.raises(KatraceError, match="setup_rising is given twice"):
        stored(path, cells_of())


def test_flop_constraint_template_reads_the_clock_then_the_data_slew():
    text = committed(TT).read_text()
    at = text.index('lu_table_template ("katrace_constraint_')
    block = text[at:text.index("}", at)]
    assert "variable_1 : related_pin_transition;" in block
    assert "variable_2 : constrained_pin_transition;" in block
