# ------------------------------------------------------------------------------
# spef.py  placement, routing and SPEF of the correlation design
# ------------------------------------------------------------------------------
import math
from dataclasses import dataclass, field
from pathlib import Path

from katrace import KatraceError
from katrace.wire.tree import spef_names

# Layer table of the sky130hd platform of OpenROAD-flow-scripts (setRC.tcl, its set_layer_rc
# lines), in kohm/um and pF/um, and kohm for the via from met1 to met2
#          layer   resistance  capacitance
LAYERS = {"met1": (8.929e-04,  1.72375e-04),
          "met2": (8.929e-04,  1.36233e-04)}
VIA    = 4.5e-3

SECTION = 20.0     # longest RC section, um
HEADER  = ("name", "x_um", "y_um")

# Date and version stay empty, so that a SPEF is the same on every run.
SPEF_HEADER = ('*SPEF "IEEE 1481-1998"', '*DESIGN "{design}"', '*DATE ""', '*VENDOR "katrace"',
               '*PROGRAM "katrace.correlate.spef"', '*VERSION ""', '*DESIGN_FLOW "PIN_CAP NONE"',
               '*DIVIDER /', '*DELIMITER :', '*BUS_DELIMITER [ ]',
               '*T_UNIT 1 NS', '*C_UNIT 1 PF', '*R_UNIT 1 OHM', '*L_UNIT 1 HENRY')


# ------------------------------------------------------------------------------
# placement
# ------------------------------------------------------------------------------
def read_placement(path, design):
    """{name: (x, y)} in um of every instance and port of the design, read from a CSV of
    name,x_um,y_um after its header row. Lines starting with # are skipped."""
    path = Path(path)
    if not path.is_file():
        raise KatraceError(f"no placement {path}")
    wanted = [*design.instances, *design.inputs, *design.outputs]
    placement, header = {}, False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        where = f"{path}:{number}"
        if not line or line.startswith("#"):
            continue
        fields = [word.strip() for word in line.split(",")]
        if not header:
            if tuple(fields) != HEADER:
                raise KatraceError(f"{where}: {line[:80]!r} is not the header {','.join(HEADER)}")
            header = True
            continue

        try:
            if len(fields) != 3 or not fields[0]:
                raise ValueError
            name, x, y = fields[0], float(fields[1]), float(fields[2])
            if not (math.isfinite(x) and math.isfinite(y)):
                raise ValueError
        except ValueError:
            raise KatraceError(f"{where}: {line[:80]!r} is not name,x_um,y_um") from None
        if name not in wanted:
            raise KatraceError(f"{where}: {name} is no instance or port of {design.name}")
        if name in placement:
            raise KatraceError(f"{where}: {name} is placed twice")
        placement[name] = (x, y)

    if not header:
        raise KatraceError(f"{path}: no header {','.join(HEADER)}")
    missing = [name for name in wanted if name not in placement]
    if missing:
        raise KatraceError(f"{path}: {missing[0]} of {design.name} is not placed"
                           + (f", nor {len(missing) - 1} more" if len(missing) > 1 else ""))
    return placement


# ------------------------------------------------------------------------------
# routing
# ------------------------------------------------------------------------------
@dataclass
class Route:
    """A routed net: *CONN entries (kind, node, direction, cell), resistors (a, b, ohms), node
    capacitance in pF, wire length of each layer in um and the count of vias."""
    net:        str
    conns:      list = field(default_factory=list)
    resistors:  list = field(default_factory=list)
    caps:       dict = field(default_factory=dict)
    lengths:    dict = field(default_factory=lambda: dict.fromkeys(LAYERS, 0.0))
    vias:       int  = 0
    count:      int  = 0

    def node(self):
        self.count += 1
        return f"{self.net}:{self.count}"

    def wire(self, layer, a, b, length):
        resistance, capacitance = LAYERS[layer]
        sections = max(1, math.ceil(round(length / SECTION, 9)))
        step = length / sections
        nodes = [a, *(self.node() for _ in range(sections - 1)), b]
        for near, far in zip(nodes, nodes[1:]):
            self.resistors.append((near, far, resistance * 1e3 * step))
            for end in (near, far):
                self.caps[end] = self.caps.get(end, 0.0) + capacitance * step / 2
        self.lengths[layer] += length

    def via(self, node):
        foot = self.node()
        self.resistors.append((node, foot, VIA * 1e3))
        self.vias += 1
        return foot


# Every pin of an instance is taken to lie at the instance's point, and a port's pin at the
# port's point.
def route(design, placement):
    """{net: Route} of every net of the design. Each net is a met1 trunk at the driver's y over
    the x span of its pins, with a via and a met2 branch to every pin off the trunk."""
    routes = {}
    for net in design.nets.values():
        routed = routes[net.name] = Route(net.name)
        points = {}
        for instance, pin in (net.driver, *net.loads):
            driving = (instance, pin) == net.driver
            if (instance or pin) not in placement:
                raise KatraceError(f"net {net.name}: {instance or pin} is not placed")
            if instance is None:
                node, point = pin, placement[pin]
                routed.conns.append(("*P", node, "I" if driving else "O", None))
            else:
                node, point = f"{instance}:{pin}", placement[instance]
                routed.conns.append(("*I", node, "O" if driving else "I", design.instances[instance].cell))
            other = next((name for name, seen in points.items() if seen == point), None)
            if other:
                raise KatraceError(f"net {net.name}: {other} and {node} lie at the same point {point}")
            points[node] = point

        # trunk
        level = placement[net.driver[0] or net.driver[1]][1]
        trunk = {x: node for node, (x, y) in points.items() if y == level}
        for x in sorted({x for x, _ in points.values()}):
            if x not in trunk:
                trunk[x] = routed.node()
        spans = sorted(trunk)
        for west, east in zip(spans, spans[1:]):
            routed.wire("met1", trunk[west], trunk[east], east - west)

        # branches
        for node, (x, y) in points.items():
            if y != level:
                routed.wire("met2", routed.via(trunk[x]), node, abs(y - level))
    return routes


# ------------------------------------------------------------------------------
# SPEF
# ------------------------------------------------------------------------------
def write(design, routes, path):
    """Write a SPEF of the routed nets in the design's net order, wire parasitics only.
    Returns the path."""
    lines = [line.format(design=design.name) for line in SPEF_HEADER]
    for net in design.nets:
        routed = routes[net]
        lines += ["", f"*D_NET {net} {sum(routed.caps.values()):.6g}", "*CONN"]
        for kind, node, direction, cell in routed.conns:
            lines.append(f"{kind} {node} {direction}" + (f" *D {cell}" if cell else ""))

        lines.append("*CAP")
        for number, (node, picofarads) in enumerate(routed.caps.items(), 1):
            lines.append(f"{number} {node} {picofarads:.6g}")

        lines.append("*RES")
        for number, (a, b, ohms) in enumerate(routed.resistors, 1):
            lines.append(f"{number} {a} {b} {ohms:.6g}")
        lines.append("*END")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def check(path, design):
    """Check any SPEF against the design's netlist. Every *CONN entry must name a pin or port
    of its net, every pin and port of the net must be listed, *CAP and *RES may name only those
    and the net's own nodes, and every net of the design must have one *D_NET. Returns the nets
    of the SPEF in file order."""
    path = Path(path)
    if not path.is_file():
        raise KatraceError(f"no SPEF {path}")
    lines = path.read_text().splitlines()
    names = spef_names(lines)
    delimiter = next((words[1] for words in map(str.split, lines) if words[:1] == ["*DELIMITER"]
                      and len(words) == 2), ":")
    ports = {*design.inputs, *design.outputs}

    def spelled(word):
        head, mark, tail = word.replace("\\", "").partition(delimiter)
        head = names.get(head, head)
        return head, (tail if mark else None), head + mark + tail

    def close(number):
        if net is not None:
            expected = {pin if instance is None else f"{instance}{delimiter}{pin}"
                        for instance, pin in (design.nets[net].driver, *design.nets[net].loads)}
            left = sorted(expected - listed)
            if left:
                raise KatraceError(f"{path}:{number}: *D_NET {net} leaves out {left[0]} of the netlist")

    found, net, section, listed = {}, None, None, set()
    for number, line in enumerate(lines, 1):
        words = line.split("//", 1)[0].split()
        where = f"{path}:{number}"
        if not words:
            continue

        # nets
        if words[0] == "*D_NET":
            close(number)
            if len(words) < 2:
                raise KatraceError(f"{where}: *D_NET without a net")
            net = spelled(words[1])[0]
            if net not in design.nets:
                raise KatraceError(f"{where}: *D_NET {net} is no net of {design.name}")
            if net in found:
                raise KatraceError(f"{where}: *D_NET {net} is given twice, first at line {found[net]}")
            found[net], section, listed = number, None, set()
        elif words[0] in ("*CONN", "*CAP", "*RES", "*INDUC", "*END"):
            section = words[0] if net is not None else None

        # pins and ports
        elif section == "*CONN" and words[0] in ("*P", "*I"):
            if len(words) < 3:
                raise KatraceError(f"{where}: {line.strip()!r} is not a *CONN entry")
            owner, pin, node = spelled(words[1])
            if words[0] == "*P" and pin is None:
                if owner not in ports:
                    raise KatraceError(f"{where}: net {net} names port {owner}, which {design.name} lacks")
                on = owner
            else:
                instance = design.instances.get(owner)
                if instance is None or pin not in instance.pins:
                    raise KatraceError(f"{where}: net {net} names pin {node}, which {design.name} lacks")
                on = instance.pins[pin]
            if on != net:
                raise KatraceError(f"{where}: net {net} names {node}, which is on net {on} in the netlist")
            listed.add(node)

        elif section == "*CONN" and words[0] != "*N":
            raise KatraceError(f"{where}: {line.strip()!r} is not a *CONN entry")

        # parasitic nodes, of which a coupling capacitor needs one on this net
        elif section in ("*CAP", "*RES"):
            if len(words) not in ((3, 4) if section == "*CAP" else (4,)):
                raise KatraceError(f"{where}: {line.strip()!r} is not a {section} line")
            nodes = [spelled(word) for word in words[1:-1]]
            own = [owner == net or node in listed for owner, _, node in nodes]
            if not (any(own) if section == "*CAP" else all(own)):
                raise KatraceError(f"{where}: {section} of net {net} names {nodes[own.index(False)][2]}, which is "
                                   f"not in its *CONN")
    close(len(lines))

    missing = [name for name in design.nets if name not in found]
    if missing:
        raise KatraceError(f"{path}: no *D_NET for net {missing[0]} of {design.name}"
                           + (f", nor {len(missing) - 1} more" if len(missing) > 1 else ""))
    return list(found)
