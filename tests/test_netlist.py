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


def test_every_cell_builds_with_the_twins_ports(kit):
    for name, cell in cell_set().items():
        ports = " ".join(kit.twin(name)["ports"])
        text = build(cell, kit)
        assert f".subckt {name} {ports}" in text
        assert text.count(" w=") == len(kit.twin(name)["devices"])


def test_aoi_stack_widths(kit):
    lines = {line.split()[0]: line for line in build(cell_set()["sky130_fd_sc_hd__a22oi_1"], kit).splitlines()
             if line.startswith("XM")}
    assert len(lines) == 8
    assert all(" w=1 l=0.15 " in lines[name] for name in ("XMP0", "XMP1", "XMP2", "XMP3"))
    assert all(" w=0.65 l=0.15 " in lines[name] for name in ("XMN0", "XMN1", "XMN2", "XMN3"))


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


def mux(template=None, topology=None):
    cell = cell_set()["sky130_fd_sc_hd__mux2_1"]
    return dataclasses.replace(cell, template=template or cell.template, topology=topology or cell.topology)


def test_mux_takes_the_twins_widths_by_role(kit):
    lines = {line.split()[0]: line for line in build(mux(), kit).splitlines() if line.startswith("X")}
    assert len(lines) == 12
    assert " w=1 l=0.15 " in lines["XPX"] and " w=0.65 l=0.15 " in lines["XNX"]
    assert sum(" w=0.42 l=0.15 " in line for line in lines.values()) == 10


def test_mux_mapping_two_devices_to_one_twin_device_fails(kit, cases):
    with pytest.raises(KatraceError, match="X11 is used twice"):
        build(mux(cases / "templates" / "mux_used_twice.spice"), kit)


def test_differing_topology_is_refused_unless_marked(kit):
    with pytest.raises(KatraceError, match="do not connect as the twin's"):
        build(mux(topology="same"), kit)


def test_same_topology_with_a_moved_device_fails(kit, cases):
    cell = dataclasses.replace(cell_set()["sky130_fd_sc_hd__einvp_1"],
                               template=cases / "templates" / "einvp_rewired.spice")
    with pytest.raises(KatraceError, match="do not connect as the twin's"):
        build(cell, kit)


def test_three_state_pin_without_enable_function_fails(tmp_path):
    (tmp_path / "cells.toml").write_text('[x]\ntopology = "same"\ninputs = ["A", "TE"]\n'
                                         'outputs = { Z = "(!A)" }\nthree_state = { Z = "" }\n')
    with pytest.raises(KatraceError, match="without its enable function"):
        cell_set(tmp_path / "cells.toml")


def test_three_state_entry_of_no_output_fails(tmp_path):
    (tmp_path / "cells.toml").write_text('[x]\ntopology = "same"\ninputs = ["A", "TE"]\n'
                                         'outputs = { Z = "(!A)" }\nthree_state = { Y = "!TE" }\n')
    with pytest.raises(KatraceError, match="Y, which is no output"):
        cell_set(tmp_path / "cells.toml")


def test_operating_point_of_every_template_at_every_corner(kit, tmp_path):
    # The flop's special_nfet_01v8 devices find their models only through the corner's special
    # model files, which the loader adds to the continuous subset.
    from katrace import corners, ngspice
    from katrace.netlist import write
    cells = cell_set()
    paths = [write(cell, kit, tmp_path) for cell in cells.values()]
    for corner in corners.CORNERS.values():
        lines = ["* operating point of every template", *kit.models(corner.process),
                 *[f'.include "{path}"' for path in paths], f".temp {corner.temp}",
                 f"vpwr vpwr 0 {corner.vdd}", "vgnd vgnd 0 0", "vin low 0 0"]
        for number, (name, cell) in enumerate(cells.items()):
            nodes = {pin: "low" for pin in cell.inputs}
            nodes.update({"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"})
            nodes.update({pin: f"out{number}_{pin.lower()}" for pin in cell.outputs})
            lines.append(f"x{number} " + " ".join(nodes[port] for port in kit.twin(name)["ports"]) + f" {name}")
        lines += [".control", "op", "print v(out0_y)", "quit", ".endc", ".end"]
        log = ngspice.run("\n".join(lines) + "\n", tmp_path, corner.name)
        assert "v(out0_y) = " in log, corner.name


def test_special_models_come_from_the_corner_file(kit):
    lines = kit.models("ss")
    special = [line for line in lines if "special_nfet_01v8__ss.pm3" in line]
    assert len(special) == 1 and special[0].startswith('.include "/')
    with pytest.raises(KatraceError, match="no section nokit"):
        kit.models("nokit")
