# ------------------------------------------------------------------------------
# test_liberty.py  Liberty writer
# ------------------------------------------------------------------------------
import copy
import json
import shutil
import subprocess

import pytest
from liberty.parser import parse_liberty

from katrace import KatraceError, project, readback
from katrace.corners import corner
from katrace.kit import read_header
from katrace.liberty import library_text, read, write
from katrace.netlist import cell_set

TT = corner("tt_025C_1v80")


@pytest.fixture
def facts(cases):
    return read_header((cases / "kit_header.lib").read_text(), ["case_inv"])


@pytest.fixture
def stored(cases):
    return json.loads((cases / "char" / "case_inv.json").read_text())


def test_written_library_reads_back(facts, stored):
    text = library_text(TT, facts, [stored])
    assert text.startswith("/* katrace__tt_025C_1v80.lib, written by katrace.liberty")
    library = parse_liberty(text)
    assert str(library.args[0]).strip('"') == "katrace__tt_025C_1v80"
    assert float(library["nom_voltage"]) == 1.8
    assert float(library["slew_lower_threshold_pct_rise"]) == 20.0
    (cell,) = library.get_groups("cell")
    assert float(cell["area"]) == pytest.approx(3.7536)
    pins = {str(pin.args[0]).strip('"'): pin for pin in cell.get_groups("pin")}
    assert float(pins["A"]["rise_capacitance"]) == pytest.approx(0.0021)
    (timing,) = pins["Y"].get_groups("timing")
    values = timing.get_groups("cell_fall")[0].get_array("values")
    assert values.tolist() == [[0.02, 0.03], [0.04, 0.06]]


def test_units_follow_the_kit_header(facts, stored):
    facts = {**facts, "time_unit": "1ps", "capacitive_load_unit": [1.0, "ff"], "leakage_power_unit": "1pW"}
    cell = parse_liberty(library_text(TT, facts, [stored])).get_groups("cell")[0]
    assert float(cell["cell_leakage_power"]) == pytest.approx(1.45)
    pins = {str(pin.args[0]).strip('"'): pin for pin in cell.get_groups("pin")}
    assert float(pins["A"]["capacitance"]) == pytest.approx(2.1)
    table = pins["Y"].get_groups("timing")[0].get_groups("cell_rise")[0]
    assert table.get_array("index_1").tolist() == [[10.0, 100.0]]
    assert table.get_array("index_2").tolist() == [[1.0, 10.0]]
    assert table.get_array("values").tolist() == [[30.0, 40.0], [50.0, 70.0]]


def test_unknown_unit_fails(facts, stored):
    with pytest.raises(KatraceError, match="unit"):
        library_text(TT, {**facts, "time_unit": "1us"}, [stored])


def test_tables_of_another_supply_fail(facts, stored):
    with pytest.raises(KatraceError, match="1.62 V"):
        library_text(TT, facts, [{**stored, "vdd": 1.62}])


def test_missing_stored_tables_fail(facts, tmp_path):
    with pytest.raises(KatraceError, match="no stored tables of case_inv"):
        write(TT, facts, ["case_inv"], tmp_path)


def test_write_from_stored_tables(facts, cases, tmp_path):
    (tmp_path / "char" / "tt_025C_1v80").mkdir(parents=True)
    shutil.copy(cases / "char" / "case_inv.json", tmp_path / "char" / "tt_025C_1v80")
    path = write(TT, facts, ["case_inv"], tmp_path)
    assert path == tmp_path / "lib" / "tt_025C_1v80" / "katrace__tt_025C_1v80.lib"
    assert [item.name for item in path.parent.iterdir()] == [path.name]


def power_group(cell):
    pins = {str(pin.args[0]).strip('"'): pin for pin in cell.get_groups("pin")}
    (group,) = pins["Y"].get_groups("internal_power")
    return group


def test_internal_power_groups(facts, stored):
    library = parse_liberty(library_text(TT, facts, [stored]))
    (template,) = library.get_groups("power_lut_template")
    assert str(template.args[0]).strip('"') == "katrace_power_2x2"
    assert str(template["variable_1"]) == "input_transition_time"
    assert str(template["variable_2"]) == "total_output_net_capacitance"
    group = power_group(library.get_groups("cell")[0])
    assert str(group["related_pin"]).strip('"') == "A"
    assert group.get("when") is None
    rise, fall = group.get_groups("rise_power")[0], group.get_groups("fall_power")[0]
    assert str(rise.args[0]).strip('"') == "katrace_power_2x2"
    assert rise.get_array("values").tolist() == [[0.0061, 0.0072], [0.0083, 0.0095]]
    assert fall.get_array("values").tolist() == [[-0.0011, -0.0004], [0.0013, 0.0021]]


def test_energy_unit_follows_time_voltage_and_current(facts, stored):
    # 1 V x 1 mA x 1 ps is 1 fJ, so energies stored in pJ are written a thousand times larger.
    library = parse_liberty(library_text(TT, {**facts, "time_unit": "1ps"}, [stored]))
    rise = power_group(library.get_groups("cell")[0]).get_groups("rise_power")[0]
    assert rise.get_array("values").tolist() == [[6.1, 7.2], [8.3, 9.5]]
    assert rise.get_array("index_1").tolist() == [[10.0, 100.0]]
    library = parse_liberty(library_text(TT, {**facts, "current_unit": "1uA"}, [stored]))
    rise = power_group(library.get_groups("cell")[0]).get_groups("rise_power")[0]
    assert rise.get_array("values").tolist() == [[6.1, 7.2], [8.3, 9.5]]
    with pytest.raises(KatraceError, match="unit"):
        library_text(TT, {**facts, "voltage_unit": "1kV"}, [stored])


def test_written_library_reads_back_with_its_power(facts, stored, tmp_path):
    path = tmp_path / "case.lib"
    path.write_text(library_text(TT, {**facts, "time_unit": "1ps"}, [stored]))
    library = read(path)
    assert library["scale"] == {"time": 1e-12, "cap": 1e-12, "energy": pytest.approx(1e-3)}
    assert library["header"]["slew_upper_threshold_pct_rise"] == 80.0
    (cell,) = library["cells"]
    assert cell["pins"]["Y"] == {"direction": "output", "function": "(!A)"}
    (group,) = cell["power"]
    assert (group["pin"], group["related"], group["when"]) == ("Y", "A", None)
    assert group["fall_power"]["values"] == [[-1.1, -0.4], [1.3, 2.1]]


def test_library_without_a_threshold_fails(facts, stored, tmp_path):
    path = tmp_path / "case.lib"
    path.write_text(library_text(TT, facts, [stored]).replace("    slew_derate_from_library", "    slew_derate"))
    with pytest.raises(KatraceError, match="lacks slew_derate_from_library"):
        read(path)


def test_every_table_has_a_template_of_its_own_shape(facts, stored):
    # ABC's Liberty reader fails on a template without an index or with one of another size.
    stored["arcs"][0]["tables"]["cell_rise"] = {"index_1": [0.01, 0.05, 0.1], "index_2": [0.001, 0.02],
                                                "values": [[0.1, 0.2], [0.3, 0.4], [0.5, 0.6]]}
    stored["pins"]["A"]["power"] = [{"when": "!B", "held": {"Y": 1},
                                     "tables": {"rise_power": {"index_1": [0.01, 0.1, 0.5], "values": [-1e-3, -2e-3, -3e-3]},
                                                "fall_power": {"index_1": [0.01, 0.1, 0.5], "values": [1e-3, 2e-3, 3e-3]}}}]
    library = parse_liberty(library_text(TT, facts, [stored]))
    templates = {str(group.args[0]).strip('"'): group
                 for kind in ("lu_table_template", "power_lut_template") for group in library.get_groups(kind)}
    assert sorted(templates) == ["katrace_delay_2x2", "katrace_delay_3x2", "katrace_power_2x2", "katrace_power_input_3"]
    cell = library.get_groups("cell")[0]
    tables = [table for pin in cell.get_groups("pin") for group in pin.get_groups("timing") + pin.get_groups("internal_power")
              for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")
              for table in group.get_groups(kind)]
    assert len(tables) == 8
    for table in tables:
        template = templates[str(table.args[0]).strip('"')]
        for number in (1, 2):
            if table.get(f"index_{number}") is not None:
                assert len(template.get_array(f"index_{number}")[0]) == len(table.get_array(f"index_{number}")[0])
            else:
                assert template.get(f"index_{number}") is None
    (hidden,) = [pin for pin in cell.get_groups("pin") if str(pin.args[0]).strip('"') == "A"][0].get_groups("internal_power")
    assert str(hidden["when"]).strip('"') == "!B"
    assert hidden.get("related_pin") is None
    assert hidden.get_groups("fall_power")[0].get_array("values").tolist() == [[1e-3, 2e-3, 3e-3]]


def cut(table):
    """A table cut to the first two points of each index."""
    found = {"index_1": table["index_1"][:2]}
    if "index_2" in table:
        found["index_2"] = table["index_2"][:2]
        found["values"] = [line[:2] for line in table["values"][:2]]
    else:
        found["values"] = table["values"][:2]
    return found


@pytest.fixture(scope="module")
def committed_einv():
    return readback.stored(project("libs") / f"katrace__{TT.name}.lib", cell_set())["sky130_fd_sc_hd__einvp_1"]


@pytest.fixture
def einv(committed_einv):
    """einvp_1's tables of the committed tt library, cut small and renamed."""
    data = copy.deepcopy(committed_einv)
    data["cell"] = "case_einv"
    for pin in data["pins"].values():
        for group in pin.get("power", []):
            group["tables"] = {name: cut(table) for name, table in group["tables"].items()}
    for arc in data["arcs"]:
        arc["tables"] = {name: cut(table) for name, table in arc["tables"].items()}
        for group in arc["power"]:
            group["tables"] = {name: cut(table) for name, table in group["tables"].items()}
    return data


def test_three_state_output_and_its_arcs(facts, einv, tmp_path):
    text = library_text(TT, facts, [einv])
    cell = parse_liberty(text).get_groups("cell")[0]
    pins = {str(pin.args[0]).strip('"'): pin for pin in cell.get_groups("pin")}
    z = pins["Z"]
    assert str(z["three_state"]).strip('"') == "!TE"
    assert float(z["capacitance"]) == pytest.approx(einv["pins"]["Z"]["capacitance"])
    kinds = [str(timing["timing_type"]) for timing in z.get_groups("timing")]
    assert kinds == ["combinational", "three_state_enable", "three_state_disable"]
    disable = z.get_groups("timing")[2]
    assert [str(group.args[0]).strip('"') for group in disable.get_groups("rise_transition")] == ["scalar"]
    assert disable.get_groups("cell_fall")[0].get_array("values").tolist() == einv["arcs"][2]["tables"]["cell_fall"]["values"]
    powers = [(str(group["related_pin"]).strip('"'), str(group["when"]).strip('"') if group["when"] else None)
              for group in z.get_groups("internal_power")]
    assert powers == [("A", None), ("TE", "!A"), ("TE", "A")]
    # OpenSTA reads it with no warning.
    path = tmp_path / "einv.lib"
    path.write_text(text)
    done = subprocess.run(["sta", "-no_splash", "-exit"], input=f"read_liberty {path}\n", text=True,
                          capture_output=True, check=True)
    assert "Warning" not in done.stdout + done.stderr


def test_three_state_arcs_without_enable_function_fail(facts, einv):
    del einv["pins"]["Z"]["three_state"]
    with pytest.raises(KatraceError, match="three-state arcs but no three_state function"):
        library_text(TT, facts, [einv])


def test_three_state_pin_without_capacitance_fails(facts, einv):
    del einv["pins"]["Z"]["capacitance"]
    with pytest.raises(KatraceError, match="no capacitance with its driver off"):
        library_text(TT, facts, [einv])


def test_disable_arc_lacking_a_table_fails(facts, einv):
    del einv["arcs"][2]["tables"]["cell_rise"]
    with pytest.raises(KatraceError, match="three_state_disable arc from TE to Z has no cell_rise"):
        library_text(TT, facts, [einv])
