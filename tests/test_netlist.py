# ------------------------------------------------------------------------------
# test_netlist.py  netlist builder
# ------------------------------------------------------------------------------
import dataclasses

import pytest

from katrace import KatraceError
from katrace.netlist import build, cell_set


def inverter(template=None):
    cell = cell_set()["sky130_fd_sc_hd__inv_1"]
    return dataclasses.replace(cell, template=template) if template else cell


def test_inverter_sizes_and_geometry(kit):
    lines = [line for line in build(inverter(), kit).splitlines() if line.startswith("XM")]
    assert len(lines) == 2
    assert "w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88" in lines[0]
    assert "w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58" in lines[1]


def test_every_inverter_builds(kit):
    for name, cell in cell_set().items():
        assert f".subckt {name} A VGND VNB VPB VPWR Y" in build(cell, kit)


@pytest.mark.parametrize("case, message", [
    ("unknown_device", "has no device X7"),
    ("unused_device", "X1 are not used"),
    ("used_twice", "X0 is used twice"),
    ("wrong_model", "differs from twin device X1"),
    ("wrong_ports", "differ from the twin's"),
])
def test_bad_templates_fail(kit, cases, case, message):
    with pytest.raises(KatraceError, match=message):
        build(inverter(cases / "templates" / f"{case}.spice"), kit)


def test_differing_topology_may_leave_devices(kit, cases):
    cell = dataclasses.replace(inverter(cases / "templates" / "unused_device.spice"), topology="differs")
    assert "XMN0" in build(cell, kit)


def test_cell_set_without_function_fails(tmp_path):
    (tmp_path / "cells.toml").write_text('[x]\ntopology = "same"\ninputs = ["A"]\n')
    with pytest.raises(KatraceError, match="lacks outputs"):
        cell_set(tmp_path / "cells.toml")
