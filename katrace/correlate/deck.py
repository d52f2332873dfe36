# ------------------------------------------------------------------------------
# deck.py  ngspice run of the whole correlation design
# ------------------------------------------------------------------------------
import re
from pathlib import Path
from typing import NamedTuple

from katrace import KatraceError, corners, liberty, ngspice
from katrace import netlist as cell_netlist
from katrace.kit import Kit, read_subckts
from katrace.wire.tree import from_spef

CLOCK  = "clk"
SUPPLY = "vdd"
GROUND = "0"

# Quiet stretch after the last cycle, as a share of the period. No clock edge falls in it,
# because each one costs the run some 600 to 2000 time points of the tight truncation tolerance.
SETTLE = 0.5

# Transient options of the design runs. The characteriser's truncation tolerance of 1e-3 costs
# them three to four times as long, and at 0.1 each energy part of the short vector moves by
# 0.11% or less from it, and each stage and wire of the path by 0.25 ps or less, at every corner
# (tools/energy_tolerance.py, tools/path_tolerance.py).
OPTIONS = ngspice.OPTIONS.replace("trtol=1e-3", "trtol=0.1")

# First and largest time step, as shares of one period
FIRST_STEP   = 1000
LARGEST_STEP = 20

NODE    = re.compile(r"[a-z0-9_]+")
MEASURE = re.compile(r"[a-z][a-z0-9_]*")
EDGES   = ("rise", "fall")


class Measure(NamedTuple):
    """First crossing of a pin (inst/PIN or a port) in one direction after a time in ns, at the
    library's threshold or, where level is given, at that share of the swing."""
    name:  str
    pin:   str
    edge:  str
    after: float
    level: float | None = None


def launch_time(period):
    """The second rising clock edge in ns, which launches what the second cycle sets."""
    return 1.5 * period


# ------------------------------------------------------------------------------
# node names
# ------------------------------------------------------------------------------
def node(name):
    """The SPICE node of a SPEF node name: lower case, with each ':' written as '__'."""
    spice = name.lower().replace(":", "__")
    if not NODE.fullmatch(spice):
        raise KatraceError(f"node {name} holds a character other than a letter, a digit, '_' or ':'")
    return spice


class Names:
    """SPICE names in use and what each stands for. ngspice folds case and the node rule turns
    ':' into '__', so two names of the design can come out the same. The second one is refused."""

    def __init__(self, kind, where):
        self.kind, self.where, self.owners = kind, where, {}

    def claim(self, spice, owner):
        held = self.owners.setdefault(spice, owner)
        if held != owner:
            raise KatraceError(f"{self.where}: {held} and {owner} both become {self.kind} {spice}")
        return spice


def spef_node(pin):
    """The SPEF node of a driver or load, given as (instance, pin) or (None, port)."""
    instance, name = pin
    return name if instance is None else f"{instance}:{name}"


# ------------------------------------------------------------------------------
# wires and instances
# ------------------------------------------------------------------------------
def wires(design, spef, nodes):
    """R and C lines of every net of the design, read from its *D_NET. Each node of a net must be
    one of its pins, its port or an internal node (net:N), and each pin must be reached."""
    lines, resistors, caps = [], 0, 0
    for net in design.nets.values():
        tree = from_spef(spef, net.name)
        pins = [spef_node(pin) for pin in (net.driver, *net.loads)]
        if tree.root != pins[0]:
            raise KatraceError(f"{spef}: net {net.name} is driven from {tree.root}, but from {pins[0]} "
                               f"in {design.name}")
        reached = tree.nodes
        for name in pins:
            if name not in reached:
                raise KatraceError(f"{spef}: net {net.name} has no node {name} that reaches its driver")
        for name in reached:
            if name not in pins and not name.startswith(f"{net.name}:"):
                raise KatraceError(f"{spef}: node {name} of net {net.name} is no pin, port or internal "
                                   f"node of that net in {design.name}")
            nodes.claim(node(name), f"SPEF node {name}")

        lines.append(f"* {net.name}")
        for resistor in tree.resistors:
            resistors += 1
            lines.append(f"r{resistors:<4} {node(resistor.a):<16} {node(resistor.b):<16} {resistor.ohms:.6g}")
        for name, farads in tree.caps.items():
            if farads > 0:
                caps += 1
                lines.append(f"c{caps:<4} {node(name):<16} {GROUND:<16} {farads:.6g}")
    return lines


def instances(design, ports, nodes, elements):
    """Meter and x lines of every instance, and {net: its driver-pin source}. VPWR and VPB reach
    the supply through a zero-volt source named after the instance, VGND and VNB go to ground.
    Each output pin reaches its net's root through a zero-volt source named after the net, whose
    current is the charge that the driver delivers into the net."""
    meters, lines, sources = [], [], {}
    for instance in design.instances.values():
        order = ports[instance.cell]
        for pin in instance.pins:
            if pin not in order:
                raise KatraceError(f"{design.name}: {instance.name} connects {pin}, which is no port of "
                                   f"the {instance.cell} netlist")
        supply = nodes.claim(node(f"{instance.name}:VPWR"), f"VPWR of {instance.name}")
        meter = elements.claim(f"v{instance.name.lower()}", f"the supply meter of {instance.name}")
        meters.append(f"{meter:<16} {SUPPLY:<6} {supply:<20} 0")

        words = []
        for port in order:
            if port in ("VPWR", "VPB"):
                words.append(supply)
            elif port in ("VGND", "VNB"):
                words.append(GROUND)
            elif port in instance.pins:
                root = node(f"{instance.name}:{port}")
                net = instance.pins[port]
                if design.nets[net].driver != (instance.name, port):
                    words.append(root)
                    continue
                pin = nodes.claim(f"{root}_pin", f"the driver pin {instance.name}/{port}")
                sources[net] = elements.claim(f"vnet_{net.lower()}", f"the driver-pin source of net {net}")
                meters.append(f"{sources[net]:<16} {pin:<6} {root:<20} 0")
                words.append(pin)
            else:
                raise KatraceError(f"{design.name}: {instance.name} leaves port {port} of {instance.cell} open")
        element = elements.claim(f"x{instance.name.lower()}", f"instance {instance.name}")
        lines.append(f"{element:<16} {' '.join(words)}  {instance.cell}")
    return meters, lines, sources


# ------------------------------------------------------------------------------
# stimulus
# ------------------------------------------------------------------------------
def ramp(header, slew, edge, where="library"):
    """Rail-to-rail time in ns of a straight edge whose slew (ns) is read between the library's
    slew thresholds, as the characteriser drives its inputs."""
    span = (header[f"slew_upper_threshold_pct_{edge}"] - header[f"slew_lower_threshold_pct_{edge}"]) / 100
    if not 0 < span <= 1:
        raise KatraceError(f"{where}: the slew thresholds of {edge} give a span of {span:g}")
    return slew / span * header["slew_derate_from_library"]


def edge_ramps(header, slew, period, where="library"):
    """Ramps of both edges in ns. Edges come a quarter period apart, so a longer ramp is refused:
    it would overlap the next edge of its source or carry data across a clock edge."""
    ramps = {edge: ramp(header, slew, edge, where) for edge in EDGES}
    for edge, width in ramps.items():
        if width > period / 4:
            raise KatraceError(f"{where}: slew {slew:g} ns gives a {edge} ramp of {width:.4g} ns, longer than a "
                               f"quarter of the {period:g} ns period")
    return ramps


def source(name, spice, start, changes, ramps, vdd, stop):
    """A PWL source from level start (0 or 1), each change (ns, level) being a rail-to-rail ramp
    centred on its time."""
    pairs, level = [(0.0, start)], start
    for at, new in changes:
        if new == level:
            continue
        width = ramps["rise" if new else "fall"]
        pairs += [(at - width / 2, level), (at + width / 2, new)]
        level = new
    pairs.append((stop, level))
    words = [f"{at * 1e-9:.9g} {level * vdd:.6g}" for at, level in pairs]
    lines = [f"{name:<16} {spice:<6} 0  pwl({words[0]}"]
    lines += ["+ " + " ".join(words[at:at + 6]) for at in range(1, len(words), 6)]
    return "\n".join(lines) + " )"


def checked_cycles(design, cycles, clock):
    """The data inputs of the design, once each cycle is seen to set exactly them to 0 or 1."""
    if clock not in design.inputs:
        raise KatraceError(f"{design.name} has no input {clock} to clock")
    data = [port for port in design.inputs if port != clock]
    if not cycles:
        raise KatraceError(f"{design.name}: no cycles to run")
    for number, cycle in enumerate(cycles, 1):
        for port in cycle:
            if port not in data:
                raise KatraceError(f"{design.name}: cycle {number} sets {port}, which is no data input")
        for port in data:
            if port not in cycle:
                raise KatraceError(f"{design.name}: cycle {number} sets no value for {port}")
            if cycle[port] not in (0, 1):
                raise KatraceError(f"{design.name}: cycle {number} sets {port} to {cycle[port]!r}, not 0 or 1")
    return data


def port_changes(design, cycles, period, clock=CLOCK):
    """{input port: (level at time zero, [(ns, level), ...])} of the clock and the data inputs.
    The clock rises in the middle of each cycle and falls at its end. Data takes each cycle's
    values a quarter period after the rising edge of the cycle before, and the first cycle's
    from time zero, so the first rising edge loads the first cycle into the input flops."""
    data = checked_cycles(design, cycles, clock)
    changes = []
    for number in range(len(cycles)):
        changes += [(number * period + period / 2, 1), ((number + 1) * period, 0)]
    found = {clock: (0, changes)}
    for port in data:
        found[port] = (cycles[0][port], [(number * period - period / 4, cycles[number][port])
                                         for number in range(1, len(cycles))])
    return found


def stimulus(design, cycles, period, ramps, vdd, clock, elements, nodes):
    """Source lines of the clock and the data inputs, and the stop of the run (ns)."""
    stop = (len(cycles) + SETTLE) * period
    lines = []
    for port, (start, changes) in port_changes(design, cycles, period, clock).items():
        spice = nodes.claim(node(port), f"SPEF node {port}")
        name = elements.claim(f"vin_{port.lower()}", f"the source of {port}")
        lines.append(source(name, spice, start, changes, ramps, vdd, stop))
    return lines, stop


# ------------------------------------------------------------------------------
# measures
# ------------------------------------------------------------------------------
def probes(design, measures, header, vdd, stop):
    """Control lines of the measures and their names. Each finds the first crossing of the
    library's input or output threshold, by the pin's direction, after its time."""
    lines, names = [], []
    for measure in measures:
        name, pin, edge, after, share = Measure(*measure)
        if not MEASURE.fullmatch(name):
            raise KatraceError(f"{design.name}: measure {name!r} is not a lower-case SPICE name")
        if name in names:
            raise KatraceError(f"{design.name}: measure {name} is given twice")
        if edge not in EDGES:
            raise KatraceError(f"{design.name}: measure {name} looks for a {edge!r} edge, not rise or fall")
        if not 0 <= after < stop:
            raise KatraceError(f"{design.name}: measure {name} looks after {after:g} ns, outside the run of "
                               f"{stop:g} ns")

        if "/" in pin:
            instance, port = pin.split("/", 1)
            found = design.instances.get(instance)
            if found is None or port not in found.pins:
                raise KatraceError(f"{design.name}: measure {name} names {pin}, which is no instance pin")
            output = design.nets[found.pins[port]].driver == (instance, port)
            spice = node(f"{instance}:{port}")
        elif pin in design.inputs or pin in design.outputs:
            output = pin in design.outputs
            spice = node(pin)
        else:
            raise KatraceError(f"{design.name}: measure {name} names {pin}, which is no port")

        kind = "output_threshold" if output else "input_threshold"
        if share is not None and not 0 < share < 1:
            raise KatraceError(f"{design.name}: measure {name} asks for a crossing at {share:g} of the swing")
        level = (share if share is not None else header[f"{kind}_pct_{edge}"] / 100) * vdd
        lines.append(f"meas tran {name} when v({spice})={level:.6g} {edge}=1 td={after * 1e-9:.9g}")
        names.append(name)
    return lines, names


# ------------------------------------------------------------------------------
# run
# ------------------------------------------------------------------------------
def netlist_files(names, cells, kit, folder, written=None):
    """Include lines of the transistor netlist of each named cell and {cell: subckt}. The netlists
    are built into folder, or taken from written (a folder of CELL.spice) where given."""
    includes, subckts = [], {}
    for name in names:
        if written is None:
            path = cell_netlist.write(cells[name], kit, folder)
        else:
            path = Path(written) / f"{name}.spice"
            if not path.is_file():
                raise KatraceError(f"no netlist {path} of {name}")
        found = read_subckts(path.read_text())
        if name not in found:
            raise KatraceError(f"{path} holds no subckt {name}")
        subckts[name] = found[name]
        includes.append(f'.include "{path.resolve()}"')
    return includes, subckts


def cell_netlists(design, kit, cells, folder, written=None):
    """Include lines of the transistor netlist of each cell the design uses, and each one's ports."""
    for instance in design.instances.values():
        if instance.cell not in cells:
            raise KatraceError(f"{design.name}: {instance.name} is a {instance.cell}, which is not in cells.toml")
    names = dict.fromkeys(instance.cell for instance in design.instances.values())
    includes, subckts = netlist_files(names, cells, kit, folder, written)
    return includes, {name: subckt["ports"] for name, subckt in subckts.items()}


class Built(NamedTuple):
    """A deck's text and what its callers read back: the corner, the library's header facts,
    the run's stop in ns, {net: driver-pin source} and {instance: supply meter}."""
    text:    str
    corner:  object
    facts:   dict
    stop:    float
    sources: dict
    meters:  dict
    stem:    str


def build(design, spef, corner_name, library, cycles, period_ns, slew_ns, folder, control, kit=None, cells=None,
          clock=CLOCK, header=None, netlists=None, parsed=None, options=OPTIONS):
    """The deck of the design with the parasitics of its SPEF at one corner. control(design, stop,
    facts, corner, sources) gives the control lines before and after the transient."""
    corner = corners.corner(corner_name)
    kit = kit or Kit()
    if header is not None and not Path(header).is_file():
        raise KatraceError(f"no model header {header}")
    spef, folder = Path(spef), Path(folder)
    if not period_ns > 0 or not slew_ns > 0:
        raise KatraceError(f"{design.name}: period {period_ns} ns and slew {slew_ns} ns must both be above zero")
    facts = liberty.read(library, parsed)["header"]
    ramps = edge_ramps(facts, slew_ns, period_ns, library)

    stem = f"{design.name}_{corner.name}"
    nodes = Names("node", spef)
    elements = Names("element", f"{folder / stem}.sp")
    nodes.claim(GROUND, "ground")
    nodes.claim(SUPPLY, "the supply")
    elements.claim("vsupply", "the supply source")

    includes, ports = cell_netlists(design, kit, cells or cell_netlist.cell_set(), folder / "cells", netlists)
    inputs, stop = stimulus(design, cycles, period_ns, ramps, corner.vdd, clock, elements, nodes)
    wire_lines = wires(design, spef, nodes)
    meters, instance_lines, sources = instances(design, ports, nodes, elements)
    before, after = control(design, stop, facts, corner, sources)

    tran = (f"tran {period_ns / FIRST_STEP * 1e-9:.6g} {stop * 1e-9:.9g} 0 "
            f"{period_ns / LARGEST_STEP * 1e-9:.6g}")
    models = [f'.include "{Path(header).resolve()}"'] if header is not None else kit.models(corner.process)
    text = ngspice.deck("path", models="\n".join(models),
                        netlists="\n".join(includes), temp=corner.temp, options=options,
                        vdd=corner.vdd, meters="\n".join(meters), inputs="\n".join(inputs),
                        wires="\n".join(wire_lines), instances="\n".join(instance_lines),
                        tran="\n".join([*before, tran]), measures="\n".join(after))
    supplies = {name: f"v{name.lower()}" for name in design.instances}
    return Built(text, corner, facts, stop, sources, supplies, stem)


def simulate(design, spef, corner_name, library, cycles, period_ns, slew_ns, measures, folder,
             kit=None, cells=None, clock=CLOCK, header=None, netlists=None, parsed=None, options=OPTIONS):
    """Run the design with the parasitics of its SPEF at one corner and return the measured times
    {name: ns} and the deck's path. cycles is a list of {data input: 0 or 1}, measures a list of
    Measure. A measure whose crossing never comes fails. header, where given, is a deck header
    that loads the corner's models (signoff's), in place of the kit's model lines, and netlists a
    folder of the cells' written netlists. parsed is the library already parsed, where the
    caller has it."""
    names = []

    def control(design, stop, facts, corner, sources):
        lines, found = probes(design, measures, facts, corner.vdd, stop)
        names.extend(found)
        return [], lines

    built = build(design, spef, corner_name, library, cycles, period_ns, slew_ns, folder, control, kit, cells,
                  clock, header, netlists, parsed, options)
    found = ngspice.measure(built.text, names, folder, built.stem)
    return {name: found[name] * 1e9 for name in names}, Path(folder) / f"{built.stem}.sp"


def saved(design, sources):
    """The vectors that a recorded run writes: every instance pin and port, every supply meter and
    every driver-pin source."""
    vectors = [f"v({node(port)})" for port in (*design.inputs, *design.outputs)]
    for instance in design.instances.values():
        vectors += [f"v({node(f'{instance.name}:{pin}')})" for pin in instance.pins]
    vectors += [f"v{name.lower()}#branch" for name in design.instances]
    vectors += [f"{source}#branch" for source in sources.values()]
    return vectors


def record(design, spef, corner_name, library, cycles, period_ns, slew_ns, folder, options, kit=None, cells=None,
           clock=CLOCK, header=None, netlists=None, parsed=None):
    """Run the design and write every pin's voltage and every meter's current into a binary raw
    file. Returns the built deck and the raw file's path."""
    raw = f"{design.name}.raw"

    def control(design, stop, facts, corner, sources):
        vectors = saved(design, sources)
        lines = ["save " + " ".join(vectors[at:at + 8]) for at in range(0, len(vectors), 8)]
        return lines, ["set filetype=binary", f"write {raw}"]

    built = build(design, spef, corner_name, library, cycles, period_ns, slew_ns, folder, control, kit, cells,
                  clock, header, netlists, parsed, options)
    path = Path(folder) / raw
    path.unlink(missing_ok=True)
    ngspice.run(built.text, folder, built.stem)
    if not path.is_file():
        raise KatraceError(f"ngspice wrote no {path}, see {Path(folder) / built.stem}.log")
    return built, path
