# ------------------------------------------------------------------------------
# readback.py  stored tables read back from a written library
# ------------------------------------------------------------------------------
import itertools
import json
import os
from pathlib import Path

from katrace import KatraceError, corners, liberty, pending
from katrace.function import evaluate, parse
from katrace.kit import unquote

PREFIX   = "katrace__"
POWER    = ("rise_power", "fall_power")
DISABLE  = "three_state_disable"
LOADS    = ("capacitance", "rise_capacitance", "fall_capacitance")
FLOATING = ("rise_transition", "fall_transition")


def stored(path, cells, library=None, listed=None):
    """{cell: stored tables} of a library that katrace.liberty wrote, in ns, pF, nW and pJ.
    library is the file already parsed, where the caller has it. listed gives the constraint
    tables left out at the library's corner as pending.left_out() does, by default from
    signoff/pending. A table may be absent only where it is listed, and a listed one must be
    absent."""
    path = Path(path)
    library = library if library is not None else liberty.parse(path)
    scale = scales(library, path)
    corner, vdd, temp = operating_point(library, path)
    listed = pending.left_out(corner.name) if listed is None else listed

    found = {}
    for group in library.get_groups("cell"):
        name = unquote(group.args[0]) if group.args else ""
        where = f"{path}, cell {name}"
        if name not in cells:
            raise KatraceError(f"{where}: no such cell in cells.toml")
        if name in found:
            raise KatraceError(f"{where}: the cell appears twice")
        mine = {key[1:]: reason for key, reason in listed.items() if key[0] == name}
        found[name] = {"cell": name, "corner": corner.name, "vdd": vdd, "temp": temp,
                       **cell_tables(group, cells[name], scale, where, mine), "read_back": str(path)}
    missing = [name for name in cells if name not in found]
    if missing:
        raise KatraceError(f"{path}, cell {missing[0]}: cells.toml names it, the library does not hold it")
    return found


def store(data, build):
    """Write build/char/CORNER/CELL.json, atomically so that a reader never sees half of it."""
    path = Path(build) / "char" / data["corner"] / f"{data['cell']}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(f".json.{os.getpid()}")
    partial.write_text(json.dumps(data, indent=1))
    partial.replace(path)
    return path


# ------------------------------------------------------------------------------
# header
# ------------------------------------------------------------------------------
def scales(library, path):
    """Divisors from the library's units back to katrace's, the inverse of liberty.scales."""
    facts = {}
    for key, known in (("time_unit", liberty.TIME), ("voltage_unit", liberty.VOLTS),
                       ("current_unit", liberty.AMPERES), ("leakage_power_unit", liberty.LEAKAGE)):
        facts[key] = unquote(attribute(library, key, str(path)))
        if facts[key].lower() not in known:
            raise KatraceError(f"{path}: {key} {facts[key]} is not one katrace writes")
    load = attribute(library, "capacitive_load_unit", str(path))
    if not isinstance(load, list) or len(load) != 2:
        raise KatraceError(f"{path}: capacitive_load_unit is not (size, unit)")
    facts["capacitive_load_unit"] = [number(load[0], str(path), "capacitive_load_unit"), unquote(load[1])]
    if facts["capacitive_load_unit"][1].lower() not in liberty.CAP:
        raise KatraceError(f"{path}: capacitive_load_unit {facts['capacitive_load_unit'][1]} is not one katrace writes")
    time, cap, leak, energy = liberty.scales(facts)
    return {"time": time, "cap": cap, "leak": leak, "energy": energy}


def operating_point(library, path):
    """The corner that the library's name, operating_conditions and nominal values agree on."""
    where = str(path)
    name = unquote(library.args[0]) if library.args else ""
    if not name.startswith(PREFIX):
        raise KatraceError(f"{path}: library {name} is not named {PREFIX}CORNER")
    try:
        corner = corners.corner(name[len(PREFIX):])
    except KatraceError as error:
        raise KatraceError(f"{path}: {error}") from None
    vdd, temp = figure(library, "nom_voltage", where), figure(library, "nom_temperature", where)
    conditions = library.get_groups("operating_conditions")
    if len(conditions) != 1 or unquote(conditions[0].args[0] if conditions[0].args else "") != corner.name:
        raise KatraceError(f"{path}: operating_conditions is not one group named {corner.name}")
    voltage, temperature = figure(conditions[0], "voltage", where), figure(conditions[0], "temperature", where)
    if abs(vdd - corner.vdd) > 1e-9 or abs(voltage - vdd) > 1e-9 or temp != corner.temp or temperature != temp:
        raise KatraceError(f"{path}: nominal {vdd} V, {temp} C and operating conditions {voltage} V, "
                           f"{temperature} C are not those of {corner.name}")
    return corner, vdd, temp


# ------------------------------------------------------------------------------
# cells
# ------------------------------------------------------------------------------
def variables(cell):
    """The names that a when of the cell may read: its inputs, and a flop's outputs too."""
    return (*cell.inputs, *cell.outputs) if cell.ff else tuple(cell.inputs)


def flop_group(group, cell, where):
    """The ff group of a flop, which must agree with cells.toml's."""
    found = group.get_groups("ff")
    if not cell.ff:
        if found:
            raise KatraceError(f"{where}: an ff group, where cells.toml gives a combinational cell")
        return None
    if len(found) != 1:
        raise KatraceError(f"{where}: {'no' if not found else len(found)} ff groups, where cells.toml gives one")
    at = f"{where}, ff"
    state = [unquote(arg) for arg in found[0].args]
    ff = {"state": state, "next_state": text(found[0], "next_state", at), "clocked_on": text(found[0], "clocked_on", at)}
    if ff != {key: cell.ff[key] for key in ("state", "next_state", "clocked_on")}:
        raise KatraceError(f"{at}: {ff} differs from cells.toml's {cell.ff}")
    return ff


def cell_tables(group, cell, scale, where, listed=None):
    """The stored tables of one cell. listed gives {(pin, timing_type, table): reason} of the
    cell's constraint tables left out."""
    listed = dict(listed or {})
    pins, arcs, groups = {}, [], []
    ff = flop_group(group, cell, where)
    for pin in group.get_groups("pin"):
        name = unquote(pin.args[0]) if pin.args else ""
        at = f"{where}, pin {name}"
        if name in pins:
            raise KatraceError(f"{at}: the pin appears twice")
        direction = text(pin, "direction", at)
        if name in cell.inputs and direction == "input":
            pins[name] = input_pin(pin, cell, scale, at, listed)
        elif name in cell.outputs and direction == "output":
            pins[name] = output_pin(pin, cell, scale, at)
            arcs += [timing_arc(timing, name, cell, scale, at) for timing in pin.get_groups("timing")]
            groups += [output_power(power, name, cell, scale, at) for power in pin.get_groups("internal_power")]
        elif name in cell.inputs or name in cell.outputs:
            raise KatraceError(f"{at}: direction {direction} differs from cells.toml")
        else:
            raise KatraceError(f"{at}: cells.toml names no such pin")
    missing = [name for name in (*cell.inputs, *cell.outputs) if name not in pins]
    if missing:
        raise KatraceError(f"{where}: no pin {missing[0]}, which cells.toml names")
    for pin, kind, table in listed:
        if not cell.ff or pin != cell.ff["next_state"] or kind not in liberty.CONSTRAINT_TYPES \
                or table not in liberty.CONSTRAINT_TABLES:
            raise KatraceError(f"{where}: signoff/pending leaves out {pin} {kind} {table}, which is no constraint "
                               f"table of the cell")

    # output power onto its arcs
    for key in sorted({(power["output"], power["related"]) for power in groups}):
        same = [power for power in groups if (power["output"], power["related"]) == key]
        apart([power["when"] for power in same], variables(cell),
              f"{where}, pin {key[0]}: power groups related to {key[1]}")
    for power in groups:
        owner(power, arcs, variables(cell), where)["power"].append({"when": power["when"], "tables": power["tables"]})
    if ff:
        clock = pins[ff["clocked_on"]]
        if not clock.get("clock"):
            raise KatraceError(f"{where}, pin {ff['clocked_on']}: the flop's clock lacks clock : true")

    leakage = []
    for state in group.get_groups("leakage_power"):
        at = f"{where}, leakage_power"
        leakage.append({"when": text(state, "when", at), "value": figure(state, "value", at, scale["leak"])})
    found = {"area": figure(group, "area", where), "pins": pins, "leakage": leakage,
             "cell_leakage_power": figure(group, "cell_leakage_power", where, scale["leak"]), "arcs": arcs}
    if ff:
        found["ff"] = ff
    return found


def input_pin(group, cell, scale, where, listed=None):
    found = {"direction": "input"}
    name = unquote(group.args[0])
    clock = text(group, "clock", where, needed=False)
    if clock not in (None, "true", "false"):
        raise KatraceError(f"{where}: clock {clock} is neither true nor false")
    if clock == "true":
        if name != cell.clock:
            raise KatraceError(f"{where}: clock : true on a pin that cells.toml does not clock the cell on")
        found["clock"] = True
    for key in LOADS:
        found[key] = figure(group, key, where, scale["cap"])
    found["max_transition"] = figure(group, "max_transition", where, scale["time"])
    constraints = [constraint_group(timing, cell, scale, where) for timing in group.get_groups("timing")]
    if cell.ff and name == cell.ff["next_state"]:
        found["constraints"] = constraint_groups(constraints, name, cell, listed or {}, where)
    elif constraints:
        raise KatraceError(f"{where}: timing groups on an input that is no flop's data pin")
    found["power"] = []
    for power in group.get_groups("internal_power"):
        when = text(power, "when", where, needed=False)
        if when is None:
            raise KatraceError(f"{where}: a hidden internal_power group has no when, which katrace always writes")
        at = f"{where}, power when {when}"
        found["power"].append({"when": when, "tables": {kind: slew_table(power, kind, scale, at) for kind in POWER}})
    apart([power["when"] for power in found["power"]], variables(cell), f"{where}: hidden power groups")
    return found


def constraint_group(group, cell, scale, where):
    related = related_pin(group, cell, where)
    at = f"{where}, timing of {related}"
    kind = text(group, "timing_type", at)
    if kind not in liberty.CONSTRAINT_TYPES:
        raise KatraceError(f"{at}: timing_type {kind} on an input is not one katrace writes")
    if related != cell.clock:
        raise KatraceError(f"{at}: a {kind} group related to {related}, not to the clock {cell.clock}")
    for table in group.groups:
        if table.group_name not in liberty.CONSTRAINT_TABLES:
            raise KatraceError(f"{at}: a {kind} group holds {table.group_name}")
    tables = {name: delay_table(group, name, scale, scale["time"], f"{at} {kind}", second="time")
              for name in liberty.CONSTRAINT_TABLES if group.get_groups(name)}
    if not tables:
        raise KatraceError(f"{at}: a {kind} group holds no table")
    return {"type": kind, "related": related, "tables": tables}


def constraint_groups(groups, pin, cell, listed, where):
    """The setup and hold groups of a flop's data pin, each table present or left out. A table may
    be absent only where listed names it, and its reason is kept under the group's listed; a
    table that listed names must be absent. A group whose tables are all left out is kept with
    none, so that the checks report it as listed."""
    kinds = [group["type"] for group in groups]
    twice = sorted({kind for kind in kinds if kinds.count(kind) > 1})
    if twice:
        raise KatraceError(f"{where}: {twice[0]} is given twice")
    by_kind = {group["type"]: group for group in groups}
    found = []
    for kind in liberty.CONSTRAINT_TYPES:
        group = by_kind.get(kind) or {"type": kind, "related": cell.clock, "tables": {}}
        group["listed"] = {}
        for table in liberty.CONSTRAINT_TABLES:
            reason = listed.get((pin, kind, table))
            if table in group["tables"] and reason is not None:
                raise KatraceError(f"{where}, {kind} {table}: signoff/pending leaves the table out, but the library "
                                   f"holds it")
            if table not in group["tables"]:
                if reason is None:
                    raise KatraceError(f"{where}, {kind}: no {table} table, and signoff/pending lists none left out")
                group["listed"][table] = reason
        found.append(group)
    return found


def output_pin(group, cell, scale, where):
    name = unquote(group.args[0])
    found = {"direction": "output", "function": text(group, "function", where)}
    if cell.ff:
        if found["function"] != cell.outputs[name]:
            raise KatraceError(f"{where}: function {found['function']} differs from cells.toml's {cell.outputs[name]}")
    else:
        same_logic(found["function"], cell.outputs[name], cell.inputs, f"{where}: function")
    found["max_capacitance"] = figure(group, "max_capacitance", where, scale["cap"])
    three_state = text(group, "three_state", where, needed=False)
    expected = cell.three_state.get(name)
    if (three_state is None) != (expected is None):
        raise KatraceError(f"{where}: three_state {three_state} differs from cells.toml's {expected}")
    if three_state is not None:
        same_logic(three_state, expected, cell.inputs, f"{where}: three_state")
        found["three_state"] = three_state
    for key in LOADS:
        if key in group:
            found[key] = figure(group, key, where, scale["cap"])
    return found


def timing_arc(group, output, cell, scale, where):
    related = related_pin(group, cell, where)
    at = f"{where}, timing of {related}"
    kind = text(group, "timing_type", at)
    if kind not in liberty.TIMING_TABLES:
        raise KatraceError(f"{at}: timing_type {kind} is not one katrace writes")
    when = text(group, "when", at, needed=False)
    if text(group, "sdf_cond", at, needed=False) != when:
        raise KatraceError(f"{at}: sdf_cond differs from when")
    if when is not None:
        guard(when, at)
    needed = liberty.TIMING_TABLES[kind]
    for table in group.groups:
        if table.group_name not in needed and not floating(table, kind, at):
            raise KatraceError(f"{at}: a {kind} group holds {table.group_name}")
    return {"output": output, "related": related, "sense": text(group, "timing_sense", at), "when": when,
            "type": kind, "tables": {name: delay_table(group, name, scale, scale["time"], at) for name in needed},
            "power": []}


def floating(table, kind, where):
    """Whether a table is the scalar zero slew that the writer gives a disable arc's floating output."""
    if kind != DISABLE or table.group_name not in FLOATING:
        return False
    name = unquote(table.args[0]) if table.args else ""
    return name == "scalar" and "index_1" not in table and rows(table, "values", where) == [[0.0]]


def output_power(group, output, cell, scale, where):
    related = related_pin(group, cell, where)
    when = text(group, "when", where, needed=False)
    at = f"{where}, power of {related}" + (f" when {when}" if when else "")
    return {"output": output, "related": related, "when": when,
            "tables": {kind: delay_table(group, kind, scale, scale["energy"], at) for kind in POWER}}


def related_pin(group, cell, where):
    related = text(group, "related_pin", where)
    if related not in cell.inputs:
        raise KatraceError(f"{where}: related_pin {related} is no input in cells.toml")
    return related


# ------------------------------------------------------------------------------
# power groups and their arcs
# ------------------------------------------------------------------------------
def owner(power, arcs, inputs, where):
    """The arc that an output power group belongs to. Where one arc of the output and related
    pin is not a disable arc, the group is that arc's; else it is the arc whose when admits every
    state of the group's."""
    same = [arc for arc in arcs if (arc["output"], arc["related"]) == (power["output"], power["related"])]
    live = [arc for arc in same if arc["type"] != DISABLE] or same
    found = live if len(live) == 1 else [arc for arc in live if admits(arc["when"], power["when"], inputs, where)]
    at = f"{where}, pin {power['output']}: power group of {power['related']} when {power['when']}"
    if not found:
        raise KatraceError(f"{at} belongs to no timing arc")
    if len(found) > 1:
        raise KatraceError(f"{at} belongs to {len(found)} timing arcs")
    return found[0]


def admits(arc_when, power_when, inputs, where):
    if arc_when is None:
        return True
    arc_guard, power_guard = guard(arc_when, where), guard(power_when, where)
    return all(check(arc_guard, state, where) for state in states(inputs) if check(power_guard, state, where))


def apart(whens, inputs, where):
    """Refuse groups of one pin whose whens share a state, because both would be counted in it."""
    guards = [guard(when, where) for when in whens]
    for first, second in itertools.combinations(range(len(guards)), 2):
        for state in states(inputs):
            if check(guards[first], state, where) and check(guards[second], state, where):
                raise KatraceError(f"{where}: when {whens[first]} and when {whens[second]} are not told apart")


def same_logic(found, expected, inputs, where):
    trees = guard(found, where), guard(expected, where)
    for state in states(inputs):
        if check(trees[0], state, where) != check(trees[1], state, where):
            raise KatraceError(f"{where} {found} differs from cells.toml's {expected}")


def states(inputs):
    for levels in itertools.product((0, 1), repeat=len(inputs)):
        yield dict(zip(inputs, levels))


def guard(when, where):
    """A when or function as a tree, and a missing when as one that admits every state."""
    if when is None:
        return ("const", True)
    try:
        return parse(when)
    except KatraceError as error:
        raise KatraceError(f"{where}: {error}") from None


def check(tree, state, where):
    try:
        return evaluate(tree, state)
    except KatraceError as error:
        raise KatraceError(f"{where}: {error}") from None


# ------------------------------------------------------------------------------
# attributes and tables
# ------------------------------------------------------------------------------
def attribute(group, key, where, needed=True):
    values = group.get_attributes(key)
    if len(values) > 1:
        raise KatraceError(f"{where}: {key} is given {len(values)} times")
    if not values:
        if needed:
            raise KatraceError(f"{where}: no {key}")
        return None
    return values[0]


def text(group, key, where, needed=True):
    value = attribute(group, key, where, needed)
    return None if value is None else unquote(value)


def number(value, where, key):
    try:
        return float(value)
    except (TypeError, ValueError):
        raise KatraceError(f"{where}: {key} {value} is not a number") from None


def figure(group, key, where, divisor=1.0):
    return number(attribute(group, key, where), where, key) / divisor


def rows(group, key, where):
    """An index or values attribute as rows of numbers."""
    value = attribute(group, key, where)
    if not isinstance(value, list) or not value:
        raise KatraceError(f"{where}: {key} is not a list of quoted rows")
    found = []
    for line in value:
        words = unquote(getattr(line, "value", line)).replace("\\\n", "").split(",")
        found.append([number(word.strip(), where, key) for word in words])
    return found


def one_table(group, kind, where):
    tables = group.get_groups(kind)
    if len(tables) != 1:
        raise KatraceError(f"{where}: {'no' if not tables else len(tables)} {kind} table{'s' * bool(tables)}")
    return tables[0]


def delay_table(group, kind, scale, divisor, where, second="cap"):
    """A table over slew and load, or over two slews where second is "time", its values divided
    by divisor."""
    at = f"{where}, {kind}"
    table = one_table(group, kind, where)
    slews, loads, values = rows(table, "index_1", at), rows(table, "index_2", at), rows(table, "values", at)
    if len(slews) != 1 or len(loads) != 1:
        raise KatraceError(f"{at}: an index holds more than one row")
    if len(values) != len(slews[0]) or any(len(line) != len(loads[0]) for line in values):
        raise KatraceError(f"{at}: values are not {len(slews[0])} rows of {len(loads[0])}, as the indexes give")
    return {"index_1": [value / scale["time"] for value in slews[0]],
            "index_2": [value / scale[second] for value in loads[0]],
            "values": [[value / divisor for value in line] for line in values]}


def slew_table(group, kind, scale, where):
    """A hidden power table over the input's slew."""
    at = f"{where}, {kind}"
    table = one_table(group, kind, where)
    if "index_2" in table:
        raise KatraceError(f"{at}: a hidden power table has an index_2")
    slews, values = rows(table, "index_1", at), rows(table, "values", at)
    if len(slews) != 1 or len(values) != 1 or len(values[0]) != len(slews[0]):
        raise KatraceError(f"{at}: values are not one row of {len(slews[0])}, as index_1 gives")
    return {"index_1": [value / scale["time"] for value in slews[0]],
            "values": [value / scale["energy"] for value in values[0]]}
