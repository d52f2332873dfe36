# ------------------------------------------------------------------------------
# liberty.py  Liberty writer for one corner
# ------------------------------------------------------------------------------
import json
import os
from pathlib import Path

from liberty.parser import parse_liberty

from katrace import KatraceError
from katrace.kit import THRESHOLDS, power_groups, unquote
from katrace.netlist import PG_TYPES

TEMPLATE   = "katrace_delay"
POWER      = "katrace_power"
INPUT      = "katrace_power_input"
CONSTRAINT = "katrace_constraint"
TIME     = {"1ns": 1.0, "1ps": 1e3}
CAP      = {"pf": 1.0, "ff": 1e3}
LEAKAGE  = {"1nw": 1.0, "1pw": 1e3, "1uw": 1e-3}

# Timing tables of each timing_type. A disable arc's output floats, so its transition is
# written as a scalar zero, which OpenSTA asks for.
TIMING_TABLES = {"combinational":       ("cell_rise", "cell_fall", "rise_transition", "fall_transition"),
                 "three_state_enable":  ("cell_rise", "cell_fall", "rise_transition", "fall_transition"),
                 "three_state_disable": ("cell_rise", "cell_fall"),
                 "rising_edge":         ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}

# Constraint groups of a flop's data pin, each over the related clock's and the data's slews
CONSTRAINT_TYPES  = ("setup_rising", "hold_rising")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")

# Energy is written in the unit of time x voltage x current, and stored in pJ.
SECONDS = {"1ns": 1e-9, "1ps": 1e-12}
VOLTS   = {"1v": 1.0, "1mv": 1e-3}
AMPERES = {"1ma": 1e-3, "1ua": 1e-6}


def number(value):
    return f"{value:.7g}"


def row(values):
    return ", ".join(number(value) for value in values)


def energy_unit(time, voltage, current):
    """pJ in one energy unit of a Liberty file, the product of its time, voltage and current units."""
    return SECONDS[time.lower()] * VOLTS[voltage.lower()] * AMPERES[current.lower()] / 1e-12


def scales(facts):
    """Factors from katrace's ns, pF, nW and pJ to the units of the kit header."""
    size, unit = facts["capacitive_load_unit"]
    try:
        energy = 1 / energy_unit(facts["time_unit"], facts["voltage_unit"], facts["current_unit"])
        return (TIME[facts["time_unit"].lower()], CAP[unit.lower()] / size,
                LEAKAGE[facts["leakage_power_unit"].lower()], energy)
    except KeyError as error:
        raise KatraceError(f"the kit header's unit {error} is not one katrace writes") from None


def shaped(templates, prefix, *indexes):
    """The name of the template of a table's shape, kept with its first index. ABC's Liberty
    reader fails on a template without an index or with one of another size."""
    name = f"{prefix}_{'x'.join(str(len(index)) for index in indexes)}"
    templates.setdefault(name, (prefix, indexes))
    return name


def table(kind, data, time, cap, indent, templates, scale=None, prefix=TEMPLATE):
    """A 2-D table of slew and load, its values multiplied by scale (default: the time factor)."""
    pad = " " * indent
    scale = time if scale is None else scale
    slews = row(time * value for value in data["index_1"])
    loads = row(cap * value for value in data["index_2"])
    values = [row(scale * value for value in line) for line in data["values"]]
    lines = [f'{pad}{kind} ("{shaped(templates, prefix, slews.split(", "), loads.split(", "))}") {{',
             f'{pad}    index_1 ("{slews}");',
             f'{pad}    index_2 ("{loads}");',
             f'{pad}    values ("{values[0]}"' + "".join(f', \\\n{pad}            "{line}"' for line in values[1:]) + ");",
             f"{pad}}}"]
    return lines


def constraint_table(kind, data, time, indent, templates):
    """A 2-D table over the related clock's slew and the constrained pin's slew."""
    pad = " " * indent
    clocks = row(time * value for value in data["index_1"])
    slews = row(time * value for value in data["index_2"])
    values = [row(time * value for value in line) for line in data["values"]]
    return [f'{pad}{kind} ("{shaped(templates, CONSTRAINT, clocks.split(", "), slews.split(", "))}") {{',
            f'{pad}    index_1 ("{clocks}");',
            f'{pad}    index_2 ("{slews}");',
            f'{pad}    values ("{values[0]}"' + "".join(f', \\\n{pad}            "{line}"' for line in values[1:]) + ");",
            f"{pad}}}"]


def slew_table(kind, data, time, indent, templates, scale):
    """A 1-D table over the input's slew."""
    pad = " " * indent
    slews = row(time * value for value in data["index_1"])
    return [f'{pad}{kind} ("{shaped(templates, INPUT, slews.split(", "))}") {{',
            f'{pad}    index_1 ("{slews}");',
            f'{pad}    values ("{row(scale * value for value in data["values"])}");',
            f"{pad}}}"]


def template_text(templates):
    """lu_table_template and power_lut_template groups, each with the index of its first table."""
    variables = {TEMPLATE: ("lu_table_template", ("input_net_transition", "total_output_net_capacitance")),
                 POWER: ("power_lut_template", ("input_transition_time", "total_output_net_capacitance")),
                 INPUT: ("power_lut_template", ("input_transition_time",)),
                 CONSTRAINT: ("lu_table_template", ("related_pin_transition", "constrained_pin_transition"))}
    lines = []
    for name, (prefix, indexes) in sorted(templates.items()):
        group, names = variables[prefix]
        lines.append(f'    {group} ("{name}") {{')
        lines += [f"        variable_{number} : {variable};" for number, variable in enumerate(names, 1)]
        lines += [f'        index_{number} ("{", ".join(index)}");' for number, index in enumerate(indexes, 1)]
        lines.append("    }")
    return lines


def cell_text(data, facts, templates, listed=()):
    """The cell group of one cell's stored tables. listed holds (cell, pin, timing_type, table) of
    the constraint tables that signoff/pending leaves out."""
    time, cap, leak, energy = scales(facts)
    lines = [f'    cell ("{data["cell"]}") {{',
             f'        area : {number(data["area"])};',
             f'        cell_leakage_power : {number(leak * data["cell_leakage_power"])};']
    for state in data["leakage"]:
        lines += ["        leakage_power () {", f'            when : "{state["when"]}";',
                  f'            value : {number(leak * state["value"])};', "        }"]
    for name, kind in sorted(PG_TYPES.items()):
        lines += [f'        pg_pin ("{name}") {{', f"            pg_type : {kind};", f"            voltage_name : {name};", "        }"]
    if data.get("ff"):
        ff = data["ff"]
        lines += [f'        ff ("{ff["state"][0]}", "{ff["state"][1]}") {{',
                  f'            next_state : "{ff["next_state"]}";',
                  f'            clocked_on : "{ff["clocked_on"]}";', "        }"]
    for name, pin in data["pins"].items():
        lines += [f'        pin ("{name}") {{', f'            direction : {pin["direction"]};',
                  '            related_power_pin : "VPWR";', '            related_ground_pin : "VGND";']
        if pin["direction"] == "input":
            if pin.get("clock"):
                lines.append("            clock : true;")
            lines += [f'            capacitance : {number(cap * pin["capacitance"])};',
                      f'            rise_capacitance : {number(cap * pin["rise_capacitance"])};',
                      f'            fall_capacitance : {number(cap * pin["fall_capacitance"])};',
                      f'            max_transition : {number(time * pin["max_transition"])};']
            for group in pin.get("power", []):
                lines += ["            internal_power () {", f'                when : "{group["when"]}";']
                for kind in ("rise_power", "fall_power"):
                    lines += slew_table(kind, group["tables"][kind], time, 16, templates, energy)
                lines.append("            }")
            for group in pin.get("constraints", []):
                if group["type"] not in CONSTRAINT_TYPES:
                    raise KatraceError(f"{data['cell']}: {name} has a {group['type']} group, not one katrace writes")
                kinds = written(data["cell"], name, group, listed)
                if not kinds:
                    continue
                lines += ["            timing () {", f'                related_pin : "{group["related"]}";',
                          f"                timing_type : {group['type']};"]
                for kind in kinds:
                    lines += constraint_table(kind, group["tables"][kind], time, 16, templates)
                lines.append("            }")
        else:
            lines.append(f'            function : "{pin["function"]}";')
            three_state = [arc for arc in data["arcs"]
                           if arc["output"] == name and arc.get("type", "combinational").startswith("three_state")]
            if three_state and not pin.get("three_state"):
                raise KatraceError(f"{data['cell']}: {name} has three-state arcs but no three_state function")
            if pin.get("three_state"):
                if "capacitance" not in pin:
                    raise KatraceError(f"{data['cell']}: three-state {name} has no capacitance with its driver off")
                lines += [f'            three_state : "{pin["three_state"]}";',
                          f'            capacitance : {number(cap * pin["capacitance"])};',
                          f'            rise_capacitance : {number(cap * pin["rise_capacitance"])};',
                          f'            fall_capacitance : {number(cap * pin["fall_capacitance"])};']
            lines.append(f'            max_capacitance : {number(cap * pin["max_capacitance"])};')
            for arc in data["arcs"]:
                if arc["output"] != name:
                    continue
                for group in arc["power"]:
                    lines += ["            internal_power () {", f'                related_pin : "{arc["related"]}";']
                    if group["when"]:
                        lines.append(f'                when : "{group["when"]}";')
                    for kind in ("rise_power", "fall_power"):
                        lines += table(kind, group["tables"][kind], time, cap, 16, templates, energy, POWER)
                    lines.append("            }")
            for arc in data["arcs"]:
                if arc["output"] != name:
                    continue
                kind = arc.get("type", "combinational")
                lines += ["            timing () {", f'                related_pin : "{arc["related"]}";',
                          f'                timing_sense : {arc["sense"]};', f"                timing_type : {kind};"]
                if arc["when"]:
                    lines += [f'                when : "{arc["when"]}";', f'                sdf_cond : "{arc["when"]}";']
                for entry in TIMING_TABLES[kind]:
                    if entry not in arc["tables"]:
                        raise KatraceError(f"{data['cell']}: the {kind} arc from {arc['related']} to {name} has no {entry}")
                    lines += table(entry, arc["tables"][entry], time, cap, 16, templates)
                if kind == "three_state_disable":
                    # The output floats after a disable, and the next driver sets its slew.
                    lines += [f'                {entry} ("scalar") {{ values ("0"); }}'
                              for entry in ("rise_transition", "fall_transition")]
                lines.append("            }")
        lines.append("        }")
    lines.append("    }")
    return lines


def written(cell, pin, group, listed):
    """The tables of a constraint group that are written: every one but those that missed their
    bound in characterisation (the group's left_out) and those that signoff/pending leaves out. A
    table that missed must not be in the stored tables."""
    kinds = []
    for kind in CONSTRAINT_TABLES:
        where = f"{cell}: the {group['type']} {kind} table of {pin}"
        if kind in group.get("left_out", {}):
            if kind in group["tables"]:
                raise KatraceError(f"{where} missed its bound, yet the stored tables hold it")
            continue
        if (cell, pin, group["type"], kind) in listed:
            continue
        if kind not in group["tables"]:
            raise KatraceError(f"{where} is missing, and signoff/pending does not leave it out")
        kinds.append(kind)
    return kinds


def library_text(corner, facts, cells, listed=()):
    name = f"katrace__{corner.name}"
    size, unit = facts["capacitive_load_unit"]
    lines = [f"/* {name}.lib, written by katrace.liberty from katrace's own ngspice runs; generated, not edited */",
             f'library ("{name}") {{',
             '    technology ("cmos");',
             "    delay_model : table_lookup;",
             f'    time_unit : "{facts["time_unit"]}";',
             f'    voltage_unit : "{facts["voltage_unit"]}";',
             f'    current_unit : "{facts["current_unit"]}";',
             f'    leakage_power_unit : "{facts["leakage_power_unit"]}";',
             f"    capacitive_load_unit ({number(size)}, {unit});",
             '    pulling_resistance_unit : "1kohm";']
    lines += [f"    {key} : {number(facts[key])};" for key in THRESHOLDS]
    lines += [f'    slew_derate_from_library : {number(facts["slew_derate_from_library"])};',
              "    nom_process : 1;",
              f"    nom_voltage : {number(corner.vdd)};",
              f"    nom_temperature : {number(corner.temp)};",
              f'    operating_conditions ("{corner.name}") {{',
              "        process : 1;", f"        voltage : {number(corner.vdd)};",
              f"        temperature : {number(corner.temp)};", "    }",
              f'    default_operating_conditions : "{corner.name}";']
    for supply, volts in (("VPWR", corner.vdd), ("VGND", 0.0), ("VPB", corner.vdd), ("VNB", 0.0)):
        lines.append(f"    voltage_map ({supply}, {number(volts)});")
    templates, body = {}, []
    for data in cells:
        if data["corner"] != corner.name or abs(data["vdd"] - corner.vdd) > 1e-9 or data["temp"] != corner.temp:
            raise KatraceError(f"{data['cell']} was measured at {data['corner']}, {data['vdd']} V, {data['temp']} C, "
                               f"not at {corner.name}")
        body += cell_text(data, facts, templates, listed)
    lines += template_text(templates) + body + ["}"]
    return "\n".join(lines) + "\n"


def write(corner, facts, cell_names, build, listed=()):
    """build/lib/CORNER/katrace__CORNER.lib from the stored tables of every cell, less the
    constraint tables in listed, (cell, pin, timing_type, table) as pending.left_out() gives them."""
    folder = Path(build) / "char" / corner.name
    cells = []
    for name in cell_names:
        path = folder / f"{name}.json"
        if not path.is_file():
            raise KatraceError(f"no stored tables of {name} at {corner.name} ({path})")
        cells.append(json.loads(path.read_text()))
    text = library_text(corner, facts, cells, listed)
    path = Path(build) / "lib" / corner.name / f"katrace__{corner.name}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(f".lib.{os.getpid()}")
    partial.write_text(text)
    partial.replace(path)
    return path


# ------------------------------------------------------------------------------
# reading a written library back
# ------------------------------------------------------------------------------
def parse(path):
    """The parsed groups of a Liberty file, or an error that names it."""
    path = Path(path)
    if not path.is_file():
        raise KatraceError(f"no library {path}")
    try:
        return parse_liberty(path.read_text())
    except Exception as error:
        raise KatraceError(f"{path} is not readable Liberty ({str(error).splitlines()[0][:120]})") from None


def read(path, library=None):
    """A library that katrace wrote: header facts, unit scales and each cell's pins and power groups.
    library is the file already parsed, where the caller has it."""
    path = Path(path)
    library = library if library is not None else parse(path)
    header = {}
    for key in THRESHOLDS + ("slew_derate_from_library",):
        if library.get(key) is None:
            raise KatraceError(f"{path} lacks {key}")
        header[key] = float(library[key])
    for key in ("time_unit", "voltage_unit", "current_unit"):
        if library.get(key) is None:
            raise KatraceError(f"{path} lacks {key}")
        header[key] = unquote(library[key]).lower()
    load = library.get("capacitive_load_unit")
    if load is None:
        raise KatraceError(f"{path} lacks capacitive_load_unit")
    try:
        seconds = SECONDS[header["time_unit"]]
        farads = float(load[0]) * {"pf": 1e-12, "ff": 1e-15}[unquote(load[1]).lower()]
        energy = energy_unit(header["time_unit"], header["voltage_unit"], header["current_unit"])
    except KeyError as error:
        raise KatraceError(f"{path}: unit {error} is not one katrace reads") from None
    cells = []
    for group in library.get_groups("cell"):
        pins = {}
        for pin in group.get_groups("pin"):
            name = unquote(pin.args[0])
            pins[name] = {"direction": unquote(pin.get("direction") or ""),
                          "function": unquote(pin.get("function") or "") or None}
            if pin.get("three_state") is not None:
                pins[name]["three_state"] = unquote(pin.get("three_state"))
        cells.append({"name": unquote(group.args[0]), "pins": pins, "power": power_groups(group)})
    return {"header": header, "cells": cells,
            "scale": {"time": seconds, "cap": farads, "energy": energy}}
