# ------------------------------------------------------------------------------
# tree.py  RC trees from SPICE netlists and SPEF nets
# ------------------------------------------------------------------------------
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from katrace import KatraceError

GROUND = {"0", "gnd", "vss", "vgnd"}

# SPICE scale factors, longest first so that meg is not read as milli
SCALES = (("meg", 1e6), ("mil", 25.4e-6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3), ("u", 1e-6),
          ("n", 1e-9), ("p", 1e-12), ("f", 1e-15), ("a", 1e-18))
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")

# SPEF header units
SPEF_UNITS = {
    "*T_UNIT": {"S": 1.0, "MS": 1e-3, "US": 1e-6, "NS": 1e-9, "PS": 1e-12, "FS": 1e-15},
    "*C_UNIT": {"F": 1.0, "MF": 1e-3, "UF": 1e-6, "NF": 1e-9, "PF": 1e-12, "FF": 1e-15},
    "*R_UNIT": {"OHM": 1.0, "KOHM": 1e3, "MOHM": 1e6},
}


@dataclass(frozen=True)
class Resistor:
    name:  str
    a:     str
    b:     str
    ohms:  float


@dataclass
class Tree:
    """Resistors between nodes and grounded capacitance at nodes, driven at root."""
    name:       str
    root:       str
    resistors:  list
    caps:       dict = field(default_factory=dict)

    @property
    def nodes(self):
        """Every node, root first, then in the order the resistors reach them."""
        return list(self.parents())

    def parents(self):
        """Each node's (parent node, resistor to it), root first with (None, None), in breadth order."""
        order = {self.root: (None, None)}
        links = {}
        for resistor in self.resistors:
            links.setdefault(resistor.a, []).append((resistor.b, resistor))
            links.setdefault(resistor.b, []).append((resistor.a, resistor))
        queue = [self.root]
        for node in queue:
            for other, resistor in links.get(node, []):
                if other not in order:
                    order[other] = (node, resistor)
                    queue.append(other)
        return order

    @property
    def total_cap(self):
        return sum(self.caps.values())


def value(text, where):
    """A SPICE number with an optional scale factor and unit letters (1.2pF, 60ohm, 4.7k)."""
    match = NUMBER.match(text.strip())
    if not match:
        raise KatraceError(f"{where}: {text!r} is not a number")
    number, suffix = float(match[1]), match[2].lower()
    for scale, factor in SCALES:
        if suffix.startswith(scale):
            number *= factor
            break
    if not math.isfinite(number):
        raise KatraceError(f"{where}: {text!r} is not a finite number")
    return number


def check(tree):
    """Refuse loops, nodes with no path to the root, resistors of zero or less and negative
    capacitors, naming the element. Returns the tree."""
    names = set()
    for resistor in tree.resistors:
        if resistor.name.lower() in names:
            raise KatraceError(f"{tree.name}: element {resistor.name} is given twice")
        names.add(resistor.name.lower())
        if not resistor.ohms > 0:
            raise KatraceError(f"{tree.name}: resistor {resistor.name} has {resistor.ohms:g} ohm; "
                               f"a tree's resistors must be above zero")
        if resistor.a == resistor.b:
            raise KatraceError(f"{tree.name}: resistor {resistor.name} joins {resistor.a} to itself")
    for node, farads in tree.caps.items():
        if not math.isfinite(farads) or farads < 0:
            raise KatraceError(f"{tree.name}: capacitance {farads:g} F at node {node} is negative")

    # loops
    group = {}

    def top(node):
        while group.setdefault(node, node) != node:
            group[node] = group[group[node]]
            node = group[node]
        return node

    for resistor in tree.resistors:
        a, b = top(resistor.a), top(resistor.b)
        if a == b:
            raise KatraceError(f"{tree.name}: resistor {resistor.name} closes a loop between {resistor.a} "
                               f"and {resistor.b}")
        group[a] = b

    # nodes with no path to the root
    reached = tree.parents()
    if tree.root not in group and tree.root not in tree.caps:
        raise KatraceError(f"{tree.name}: the driven node {tree.root} is not in the tree")
    for resistor in tree.resistors:
        if resistor.a not in reached:
            raise KatraceError(f"{tree.name}: node {resistor.a} of resistor {resistor.name} has no path to "
                               f"the driven node {tree.root}")
    for node in tree.caps:
        if node not in reached:
            raise KatraceError(f"{tree.name}: node {node} of its capacitance has no path to the driven node "
                               f"{tree.root}")
    if not tree.total_cap > 0:
        raise KatraceError(f"{tree.name}: the tree holds no capacitance")
    return tree


# ------------------------------------------------------------------------------
# SPICE netlist
# ------------------------------------------------------------------------------

def spice_lines(text):
    """Element lines of a netlist with continuations joined, as (line number, words)."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise KatraceError(f"line {number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + line[1:].split())
            continue
        lines.append((number, line.split()))
    return lines


def from_spice(path, root, text=None):
    """A tree from a netlist of R and C elements, the file that ngspice simulates. C elements join
    a node to ground."""
    path = Path(path)
    if text is None:
        if not path.is_file():
            raise KatraceError(f"no netlist {path}")
        text = path.read_text()
    resistors, caps = [], {}
    seen = set()
    for number, words in spice_lines(text):
        where = f"{path}:{number}"
        head = words[0].lower()
        if head in (".end", ".ends"):
            break
        if head.startswith("."):
            if head in (".title",):
                continue
            raise KatraceError(f"{where}: {words[0]} has no place in an RC tree netlist")
        if head[0] not in "rc" or len(words) < 4:
            raise KatraceError(f"{where}: {' '.join(words)!r} is not an R or C element")
        name, a, b = words[0], words[1], words[2]
        if name.lower() in seen:
            raise KatraceError(f"{where}: element {name} is given twice")
        seen.add(name.lower())
        amount = value(words[3].split("=", 1)[-1], where)
        grounded = [node.lower() in GROUND for node in (a, b)]
        if head[0] == "r":
            if any(grounded):
                raise KatraceError(f"{where}: resistor {name} reaches ground; an RC tree has none")
            resistors.append(Resistor(name, a, b, amount))
        else:
            if all(grounded) or not any(grounded):
                raise KatraceError(f"{where}: capacitor {name} must join one node to ground")
            node = b if grounded[0] else a
            if amount < 0:
                raise KatraceError(f"{where}: capacitor {name} is negative ({amount:g} F)")
            caps[node] = caps.get(node, 0.0) + amount
    tree = Tree(path.stem, root, resistors, caps)
    return check(tree)


# ------------------------------------------------------------------------------
# SPEF net
# ------------------------------------------------------------------------------

def spef_units(lines, path):
    """Scale of time, capacitance and resistance from a SPEF header, which must give all three."""
    units = {}
    for line in lines:
        words = line.split()
        if words and words[0] in SPEF_UNITS:
            if len(words) != 3:
                raise KatraceError(f"{path}: {line.strip()!r} is not UNIT NUMBER NAME")
            scale = SPEF_UNITS[words[0]].get(words[2].upper())
            if scale is None:
                raise KatraceError(f"{path}: unknown unit {words[2]} in {words[0]}")
            units[words[0]] = value(words[1], path) * scale
        if words and words[0] == "*D_NET":
            break
    missing = [name for name in ("*T_UNIT", "*C_UNIT", "*R_UNIT") if name not in units]
    if missing:
        raise KatraceError(f"{path}: the header gives no {', '.join(missing)}")
    return units


def spef_names(lines):
    """The *NAME_MAP of a SPEF."""
    names, inside = {}, False
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0] == "*NAME_MAP":
            inside = True
            continue
        if inside:
            if words[0].startswith("*") and words[0][1:].isdigit() and len(words) == 2:
                names[words[0]] = words[1]
            elif words[0].startswith("*"):
                break
    return names


def unmapped(node, names):
    """A SPEF node name with its mapped net or instance spelled out (*12:3 to net:3)."""
    head, colon, tail = node.partition(":")
    return names.get(head, head) + colon + tail


def from_spef(path, net, root=None, text=None):
    """A tree from one *D_NET of a SPEF, in the units of its header. The root is the net's
    driver from *CONN (an output pin of an instance or an input port), unless given. Coupling
    capacitance is taken to ground at the node of this net."""
    path = Path(path)
    if text is None:
        if not path.is_file():
            raise KatraceError(f"no SPEF {path}")
        text = path.read_text()
    lines = text.splitlines()
    units = spef_units(lines, path)
    names = spef_names(lines)
    section, found, conns, drivers = None, False, set(), []
    resistors, caps = [], {}
    for number, line in enumerate(lines, 1):
        words = line.split("//", 1)[0].split()
        if not words:
            continue
        where = f"{path}:{number}"
        if words[0] == "*D_NET":
            if found:
                break
            found = unmapped(words[1], names) == net
            continue
        if not found:
            continue
        if words[0] == "*END":
            break
        if words[0] in ("*CONN", "*CAP", "*RES", "*INDUC"):
            section = words[0]
            continue
        if section == "*CONN" and words[0] in ("*P", "*I"):
            pin = unmapped(words[1], names)
            conns.add(pin)
            if (words[0] == "*I" and words[2] == "O") or (words[0] == "*P" and words[2] == "I"):
                drivers.append(pin)
        elif section == "*CAP":
            if len(words) not in (3, 4):
                raise KatraceError(f"{where}: {line.strip()!r} is not a *CAP line")
            node = unmapped(words[1], names)
            if len(words) == 4 and not own(node, net, conns):
                node = unmapped(words[2], names)
            caps[node] = caps.get(node, 0.0) + value(words[-1], where) * units["*C_UNIT"]
        elif section == "*RES":
            if len(words) != 4:
                raise KatraceError(f"{where}: {line.strip()!r} is not a *RES line")
            a, b = unmapped(words[1], names), unmapped(words[2], names)
            for node in (a, b):
                if not own(node, net, conns):
                    raise KatraceError(f"{where}: *RES {words[0]} names {node}, which is neither a pin in "
                                       f"*CONN nor a node of {net}")
            resistors.append(Resistor(f"R{words[0]}", a, b, value(words[3], where) * units["*R_UNIT"]))
        elif section == "*INDUC":
            raise KatraceError(f"{where}: *INDUC is not part of an RC tree")
    if not found:
        raise KatraceError(f"{path}: no *D_NET {net}")
    for node in caps:
        if not own(node, net, conns):
            raise KatraceError(f"{path}: *CAP of {net} names {node}, which is neither a pin in *CONN nor a node "
                               f"of {net}")
    if root is None:
        if len(drivers) != 1:
            raise KatraceError(f"{path}: net {net} has {len(drivers)} drivers in *CONN; give the driven node")
        root = drivers[0]
    return check(Tree(net, root, resistors, caps))


def own(node, net, conns):
    """Whether a node is a pin of the net or one of its internal nodes (net:N)."""
    return node in conns or node == net or node.startswith(net + ":")
