# ------------------------------------------------------------------------------
# vector.py  input vector that sensitises a timed path
# ------------------------------------------------------------------------------
from dataclasses import dataclass

from katrace import KatraceError
from katrace.characterise.arcs import arcs as cell_arcs, when as when_text
from katrace.function import evaluate, parse


@dataclass(frozen=True)
class Stage:
    """One cell stage of a timed path: the instance, its input and output pins and edges."""
    instance:  str
    from_pin:  str
    to_pin:    str
    from_edge: str
    to_edge:   str


@dataclass(frozen=True)
class Sensitised:
    """The side state that a vector sets at a stage, with the sense and when of the arc it times."""
    stage: Stage
    sense: str
    when:  str | None
    state: dict


def sense_of(stage):
    return "positive_unate" if stage.from_edge == stage.to_edge else "negative_unate"


def choices(cell, stage):
    """(arc, side states) that let the stage's input switch its output in the stage's sense."""
    found = [arc for arc in cell_arcs(cell) if arc.output == stage.to_pin and arc.related == stage.from_pin
             and arc.type == "combinational" and arc.sense == sense_of(stage)]
    if len(found) != 1:
        raise KatraceError(f"{stage.instance}: {len(found)} {sense_of(stage)} arcs from {stage.from_pin} to "
                           f"{stage.to_pin}, not one")
    return found[0]


def driven_from(design, net, cells):
    """The input port behind a net and whether the net carries it inverted, traced back through
    the single-input driver stages (inverters or buffers) between the port and the net."""
    inverted, seen = False, set()
    while True:
        instance, pin = design.nets[net].driver
        if instance is None:
            return pin, inverted
        if net in seen:
            raise KatraceError(f"net {net} is driven round a loop of single-input stages")
        seen.add(net)
        cell = cells[design.instances[instance].cell]
        if cell.ff or len(cell.inputs) != 1 or len(cell.outputs) != 1:
            raise KatraceError(f"net {net} is driven by {instance}/{pin}, which is no single-input driver stage")
        tree = parse(cell.outputs[pin])
        low, high = (bool(evaluate(tree, {cell.inputs[0]: level})) for level in (0, 1))
        if low == high:
            raise KatraceError(f"{instance} ({design.instances[instance].cell}) neither passes nor inverts its input")
        inverted ^= low
        net = design.instances[instance].pins[cell.inputs[0]]


def source_port(design, net, cells):
    """The input port that sets a net and whether it arrives inverted: the port behind the net, or
    the port behind the D pin of the flop whose Q drives the net."""
    instance, pin = design.nets[net].driver
    if instance is not None:
        cell = cells[design.instances[instance].cell]
        if cell.ff:
            if pin not in cell.outputs:
                raise KatraceError(f"net {net} is driven by {instance}/{pin}, which no input port sets")
            data = design.instances[instance].pins[cell.ff["next_state"]]
            try:
                return driven_from(design, data, cells)
            except KatraceError as error:
                raise KatraceError(f"net {net} is driven by flop {instance}, whose D no input port drives "
                                   f"({error})") from None
    try:
        return driven_from(design, net, cells)
    except KatraceError as error:
        raise KatraceError(f"net {net}: no input port sets it ({error})") from None


def vector(design, cells, stages, option=0):
    """Two cycles of input levels that launch the path's first edge at the second rising clock edge,
    with each later stage held in one side state of its arc: the option-th state that the arc
    admits, or its last where it admits fewer. Returns (cycles, sensitised stages). The launching
    flop's D port moves between the first and second cycle, and every other port holds."""
    if not stages:
        raise KatraceError("the path has no stage")
    launch, *logic = stages
    flop = cells[design.instances[launch.instance].cell]
    if not flop.ff or launch.from_pin != flop.clock:
        raise KatraceError(f"the path starts at {launch.instance}/{launch.from_pin}, not at a flop's clock")
    start, flipped = source_port(design, design.instances[launch.instance].pins[launch.to_pin], cells)
    levels, found = {}, []

    def hold(port, level, why):
        if levels.get(port, level) != level:
            raise KatraceError(f"port {port} is needed at {levels[port]} and at {level} ({why})")
        levels[port] = level

    for stage in logic:
        instance = design.instances[stage.instance]
        arc = choices(cells[instance.cell], stage)
        state = arc.states[min(option, len(arc.states) - 1)]
        for pin, level in state.items():
            port, inverted = source_port(design, instance.pins[pin], cells)
            if port == start:
                raise KatraceError(f"{stage.instance}/{pin} hangs on the launching port {start}")
            hold(port, level ^ inverted, f"side state {when_text(state)} of {stage.instance}")
        found.append(Sensitised(stage, arc.sense, arc.when, dict(state)))

    first = (0 if launch.to_edge == "rise" else 1) ^ flipped
    ports = [port for port in design.inputs if port != start and port not in clocks(design, cells)]
    cycles = []
    for level in (first, 1 - first):
        cycles.append({port: levels.get(port, 0) for port in ports} | {start: level})
    return cycles, found


def clocks(design, cells):
    """The input ports that reach a flop's clock pin."""
    found = set()
    for instance in design.instances.values():
        cell = cells[instance.cell]
        if cell.ff:
            port, inverted = driven_from(design, instance.pins[cell.clock], cells)
            if inverted:
                raise KatraceError(f"{instance.name}/{cell.clock} takes the clock port {port} inverted")
            found.add(port)
    return found
