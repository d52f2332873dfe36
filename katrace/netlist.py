# ------------------------------------------------------------------------------
# netlist.py  transistor netlists from cell templates and twin devices
# ------------------------------------------------------------------------------
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from katrace import KatraceError, project

SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
PG_TYPES = {"VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "primary_power"}

# Drain and source geometry of the kit's schematic symbols for nf = 1, in um
DIFFUSION = 0.29


@dataclass(frozen=True)
class Cell:
    name:     str
    topology: str
    inputs:   tuple
    outputs:  dict
    template: Path
    three_state: dict = field(default_factory=dict)
    ff:          dict = field(default_factory=dict)
    stored:      dict = field(default_factory=dict)

    @property
    def clock(self):
        """The clock pin of a flop, None for a combinational cell."""
        return self.ff.get("clocked_on")


def cell_set(path=None):
    path = path or project("cells") / "cells.toml"
    table = tomllib.loads(Path(path).read_text())
    found = {}
    for name, entry in table.items():
        for key in ("topology", "inputs", "outputs"):
            if key not in entry:
                raise KatraceError(f"{path}: {name} lacks {key}")
        if entry["topology"] not in ("same", "differs"):
            raise KatraceError(f"{path}: {name} has topology {entry['topology']}, not same or differs")
        three_state = dict(entry.get("three_state", {}))
        for pin, enable in three_state.items():
            if pin not in entry["outputs"]:
                raise KatraceError(f"{path}: {name} has a three_state entry for {pin}, which is no output")
            if not str(enable).strip():
                raise KatraceError(f"{path}: {name} marks {pin} three-state without its enable function")
        ff = flop(path, name, entry)
        stored = dict(entry.get("stored", {}))
        if ff and sorted(stored) != ["high", "low"]:
            raise KatraceError(f"{path}: flop {name} needs stored = {{ low = NODE, high = NODE }}, the nodes "
                               f"that hold its state")
        found[name] = Cell(name, entry["topology"], tuple(entry["inputs"]), dict(entry["outputs"]),
                           Path(path).parent / f"{name}.spice", three_state, ff, stored)
    return found


def flop(path, name, entry):
    """The ff group of a flop entry, checked against the cell's pins: the state pair, the input that
    next_state reads and the clock input. Each output's function must be one of the state pair."""
    ff = dict(entry.get("ff", {}))
    if not ff:
        return ff
    for key in ("state", "next_state", "clocked_on"):
        if key not in ff:
            raise KatraceError(f"{path}: the ff group of {name} lacks {key}")
    state = ff["state"]
    if not isinstance(state, list) or len(state) != 2 or not all(isinstance(part, str) and part for part in state):
        raise KatraceError(f"{path}: the ff group of {name} names {state!r}, not a pair of state variables")
    for key in ("next_state", "clocked_on"):
        if ff[key] not in entry["inputs"]:
            raise KatraceError(f"{path}: the ff group of {name} has {key} {ff[key]}, which is no input of the cell")
    if ff["next_state"] == ff["clocked_on"]:
        raise KatraceError(f"{path}: the ff group of {name} clocks on its own data pin {ff['clocked_on']}")
    for pin, function in entry["outputs"].items():
        if function.strip() not in state:
            raise KatraceError(f"{path}: {name} output {pin} has function {function}, not one of {', '.join(state)}")
    return ff


def geometry(width):
    return {"ad": DIFFUSION * width, "as": DIFFUSION * width,
            "pd": 2 * (width + DIFFUSION), "ps": 2 * (width + DIFFUSION)}


def build(cell, kit):
    """The netlist text of one cell, its devices sized as the twin's."""
    twin = kit.twin(cell.name)
    devices = {device.name: device for device in twin["devices"]}
    lines, used, mapped = [], set(), []
    for number, line in enumerate(cell.template.read_text().splitlines(), 1):
        words = line.split()
        where = f"{cell.template.name}:{number}"
        if words and words[0].lower() == ".subckt":
            if words[1] != cell.name:
                raise KatraceError(f"{where}: subckt {words[1]} is not {cell.name}")
            if tuple(words[2:]) != tuple(twin["ports"]):
                raise KatraceError(f"{where}: ports {' '.join(words[2:])} differ from the twin's {' '.join(twin['ports'])}")
        match = re.search(r"\bw=\{twin:([^}]+)\}", line)
        if not match:
            if "{" in line:
                raise KatraceError(f"{where}: a placeholder that is not w={{twin:DEVICE}}")
            lines.append(line)
            continue
        name = match[1]
        if name not in devices:
            raise KatraceError(f"{where}: twin {cell.name} has no device {name}")
        if name in used:
            raise KatraceError(f"{where}: twin device {name} is used twice")
        used.add(name)
        device = devices[name]
        mapped.append((tuple(words[1:5]), device))
        if words[5] != device.model:
            raise KatraceError(f"{where}: model {words[5]} differs from twin device {name}'s {device.model}")
        sizes = {"w": device.w, "l": device.l, **geometry(device.w)}
        text = " ".join(f"{key}={value:.6g}" for key, value in sizes.items())
        lines.append(line[:match.start()] + text + line[match.end():])
    unused = sorted(set(devices) - used)
    if cell.topology == "same":
        if unused:
            raise KatraceError(f"{cell.template.name}: twin devices {', '.join(unused)} are not used")
        same_topology(mapped, twin["ports"], cell.template.name)
    ports = set(twin["ports"])
    for pin in (*cell.inputs, *cell.outputs, *SUPPLIES):
        if pin not in ports:
            raise KatraceError(f"{cell.name}: pin {pin} is no port of the twin")
    header = f"* katrace netlist of {cell.name}, written by katrace.netlist from {cell.template.name}"
    return "\n".join([header, *lines[1:]]) + "\n"


def same_topology(mapped, ports, name):
    """Refuse a template whose nets cannot be renamed onto the twin's: each device's gate and
    body, and its drain and source as a pair, must land on the nets of the twin device it names."""
    def extend(pairs, net_map, taken):
        net_map, taken = dict(net_map), dict(taken)
        for ours, theirs in pairs:
            if net_map.get(ours, theirs) != theirs or taken.get(theirs, ours) != ours:
                return None
            net_map[ours], taken[theirs] = theirs, ours
        return net_map, taken

    def search(at, net_map, taken):
        if at == len(mapped):
            return True
        (drain, gate, source, body), device = mapped[at]
        their_drain, their_gate, their_source, their_body = device.nodes
        for ends in ((their_drain, their_source), (their_source, their_drain)):
            state = extend([(gate, their_gate), (body, their_body), (drain, ends[0]), (source, ends[1])],
                           net_map, taken)
            if state and search(at + 1, *state):
                return True
        return False

    start = {port: port for port in ports}
    if not search(0, start, dict(start)):
        raise KatraceError(f"{name}: the devices do not connect as the twin's, so the cell's topology is not the same")


def write(cell, kit, folder):
    path = Path(folder) / f"{cell.name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(build(cell, kit))
    return path
