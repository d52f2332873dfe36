# ------------------------------------------------------------------------------
# design.py  mapped netlist of the correlation design
# ------------------------------------------------------------------------------
import re
from dataclasses import dataclass, field
from pathlib import Path

from katrace import KatraceError
from katrace.check import mapping

DESIGN = "adder4"

NAME     = r"[A-Za-z_][\w$]*"
TOP      = re.compile(rf"^module\s+(?P<name>{NAME})\s*\((?P<ports>[^)]*)\);$")
DECLARE  = re.compile(rf"^(?P<kind>input|output|wire)\s+(?P<name>{NAME});$")
HEAD     = re.compile(rf"^(?P<cell>{NAME})\s+(?P<name>{NAME})\s*\($")
CONNECT  = re.compile(rf"^\.(?P<pin>{NAME})\((?P<net>{NAME})\),?$")
SKIPPED  = re.compile(r"^/\*.*\*/$")


@dataclass
class Instance:
    name: str
    cell: str
    pins: dict = field(default_factory=dict)


@dataclass
class Net:
    """A net with its driver and loads, each (instance, pin) or (None, port)."""
    name:   str
    driver: tuple | None = None
    loads:  list = field(default_factory=list)


@dataclass
class Design:
    name:      str
    inputs:    list
    outputs:   list
    instances: dict
    nets:      dict


def parse(text, cells, source="netlist"):
    """The design of a netlist written by write_verilog -noattr -noexpr, with scalar ports and
    nets only. cells gives {cell: Cell} of the library, whose pin directions tell drivers from
    loads. A bus, an assign, a cell outside cells or a net with no driver or two is an error."""
    top, declared, instances, current, ended = None, {}, {}, None, False
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        where = f"{source}:{number}"
        if not line or SKIPPED.match(line):
            continue
        if current is not None:
            if line == ");":
                current = None
                continue
            found = CONNECT.match(line)
            if not found:
                raise KatraceError(f"{where}: unread line in instance {current.name}: {line[:120]}")
            if found["pin"] in current.pins:
                raise KatraceError(f"{where}: pin {found['pin']} of {current.name} is connected twice")
            current.pins[found["pin"]] = found["net"]
            continue
        if ended:
            raise KatraceError(f"{where}: a line after endmodule: {line[:120]}")
        if line == "endmodule":
            ended = True
        elif (found := TOP.match(line)):
            if top is not None:
                raise KatraceError(f"{where}: a second module {found['name']}")
            top = found["name"]
        elif (found := DECLARE.match(line)):
            kind = declared.get(found["name"])
            if kind in ("input", "output") and found["kind"] == "wire":
                continue
            if kind is not None:
                raise KatraceError(f"{where}: {found['name']} is declared twice")
            declared[found["name"]] = found["kind"]
        elif (found := HEAD.match(line)):
            if found["cell"] not in cells:
                raise KatraceError(f"{where}: instance {found['name']} of {found['cell']}, which is no cell of the "
                                   f"library")
            if found["name"] in instances:
                raise KatraceError(f"{where}: instance {found['name']} appears twice")
            current = instances[found["name"]] = Instance(found["name"], found["cell"])
        else:
            raise KatraceError(f"{where}: unread line: {line[:120]}")
    if top is None:
        raise KatraceError(f"{source} holds no module")
    if current is not None:
        raise KatraceError(f"{source} ends inside instance {current.name}")
    if not ended:
        raise KatraceError(f"{source} has no endmodule")

    nets = {name: Net(name) for name in declared}
    inputs = [name for name, kind in declared.items() if kind == "input"]
    outputs = [name for name, kind in declared.items() if kind == "output"]
    for name in inputs:
        nets[name].driver = (None, name)
    for name in outputs:
        nets[name].loads.append((None, name))
    for instance in instances.values():
        cell = cells[instance.cell]
        missing = [pin for pin in (*cell.inputs, *cell.outputs) if pin not in instance.pins]
        if missing:
            raise KatraceError(f"{source}: {instance.name} leaves pin {missing[0]} of {instance.cell} open")
        for pin, net in instance.pins.items():
            if net not in nets:
                raise KatraceError(f"{source}: {instance.name} pin {pin} names {net}, which is not declared")
            if pin in cell.outputs:
                if nets[net].driver is not None:
                    raise KatraceError(f"{source}: net {net} has two drivers")
                nets[net].driver = (instance.name, pin)
            elif pin in cell.inputs:
                nets[net].loads.append((instance.name, pin))
            else:
                raise KatraceError(f"{source}: {instance.name} has no pin {pin} in cells.toml")
    for net in nets.values():
        if net.driver is None:
            raise KatraceError(f"{source}: net {net.name} has no driver")
        if not net.loads:
            raise KatraceError(f"{source}: net {net.name} drives nothing")
    return Design(top, inputs, outputs, instances, nets)


def mapped(library, out, cells):
    """Map the design onto one library with the mapping check's script and proof, and read the
    netlist. Returns the design and the netlist's path."""
    figures, _, _ = mapping.run(library, out, DESIGN)
    if figures["foreign_cells"] or figures["yosys_warnings"]:
        raise KatraceError(f"the mapping of {DESIGN} has {figures['foreign_cells']} foreign cells and "
                           f"{figures['yosys_warnings']} warnings")
    path = Path(out) / mapping.NETLIST
    return parse(path.read_text(), cells, str(path)), path
