# ------------------------------------------------------------------------------
# test_cell.py  one cell at one corner, on a small index
# ------------------------------------------------------------------------------
import json
from pathlib import Path

import pytest

from katrace import KatraceError, ngspice
from katrace.characterise.cell import characterise, single_state_arcs
from katrace.corners import corner
from katrace.netlist import Cell, cell_set, write

INVERTER = "sky130_fd_sc_hd__inv_1"


def job(kit, tmp_path, corner_name="tt_025C_1v80", slews=(0.02, 0.3), loads=(0.001, 0.02), rounds=4):
    chosen = corner(corner_name)
    facts = kit.facts(chosen.header, [INVERTER], tmp_path / "kit.json")
    facts = {**facts, "index": {INVERTER: {"slew": list(slews), "load": list(loads)}}}
    netlist = write(cell_set()[INVERTER], kit, tmp_path / "netlists")
    return {"cell": INVERTER, "corner": corner_name, "facts": facts, "netlist": str(netlist),
            "models": kit.models(chosen.process), "ports": list(kit.twin(INVERTER)["ports"]),
            "area": 3.7536, "build": str(tmp_path), "rounds": rounds}


def test_small_index_is_refined_and_stored(kit, tmp_path):
    summary = characterise(job(kit, tmp_path))
    data = json.loads((tmp_path / "char" / "tt_025C_1v80" / f"{INVERTER}.json").read_text())
    (arc,) = data["arcs"]
    table = arc["tables"]["cell_fall"]
    assert summary["rounds"] >= 1
    assert len(table["index_1"]) > 2 or len(table["index_2"]) > 2
    assert all(0 < value < 1.0 for line in table["values"] for value in line)
    assert arc["sense"] == "negative_unate"
    assert 0.0015 < data["pins"]["A"]["capacitance"] < 0.003
    assert [state["when"] for state in data["leakage"]] == ["!A", "A"]


def test_table_that_still_misses_fails(kit, tmp_path):
    with pytest.raises(KatraceError, match="still misses after 0 rounds"):
        characterise(job(kit, tmp_path, rounds=0))


def test_trimmed_models_equal_the_whole_section(kit, tmp_path):
    deck = """* katrace test case: inv_1 delay with {what}
{models}
.include "{netlist}"
.temp 25
.option {options}
vvpwr vpwr 0 1.8
va a 0 pwl(0 0 100p 0 200p 1.8)
xdut a 0 0 vpwr vpwr y sky130_fd_sc_hd__inv_1
cl y 0 10f
.control
tran 1p 1n 0 10p
meas tran delay trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
quit
.endc
.end
"""
    netlist = write(cell_set()[INVERTER], kit, tmp_path)
    whole = f".lib \"{kit.path / 'libs.tech' / 'combined' / 'sky130.lib.spice'}\" tt"
    delays = []
    for what, models in (("the whole section", whole), ("the trimmed section", "\n".join(kit.models("tt")))):
        text = ngspice.fill(deck, {"what": what, "models": models, "netlist": netlist, "options": ngspice.OPTIONS})
        delays.append(ngspice.values(ngspice.run(text, tmp_path, what.split()[1]), ["delay"])["delay"])
    assert delays[0] == delays[1]
    assert 20e-12 < delays[0] < 100e-12


def test_arc_of_several_side_states_is_refused():
    nand = Cell("case_nand", "same", ("A", "B"), {"Y": "!(A&B)"}, Path("unused"))
    assert [arc.related for arc in single_state_arcs(nand)] == ["A", "B"]
    aoi = Cell("case_aoi", "same", ("A", "B", "C"), {"Y": "!(A&(B|C))"}, Path("unused"))
    with pytest.raises(KatraceError, match="arc A to Y has 3 side states"):
        single_state_arcs(aoi)
