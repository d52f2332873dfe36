# ------------------------------------------------------------------------------
# waves.py  crossings, charges and supply energy of a design run
# ------------------------------------------------------------------------------
import bisect
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from katrace import KatraceError
from katrace.correlate.deck import node


@dataclass(frozen=True)
class Edge:
    """One 50% crossing of a pin: its time in s, the level after it, and its slew in s as the
    library defines it (the time between the slew thresholds over the slew derate). A partial
    edge, whose swing turns back before it passes both thresholds, takes the slew of a straight
    ramp through its crossing at its slope there."""
    time:    float
    level:   int
    slew:    float | None = None
    partial: bool = False


@dataclass
class Trace:
    """A pin's logic levels over a window: its level at the window's start and its edges in time
    order, each leaving the level that the one before entered."""
    start: int
    edges: list = field(default_factory=list)

    def __post_init__(self):
        if self.start not in (0, 1):
            raise KatraceError(f"a trace starts at level {self.start!r}, not 0 or 1")
        level, time = self.start, None
        for edge in self.edges:
            if edge.level != 1 - level:
                raise KatraceError(f"an edge at {edge.time:.6g} s enters level {edge.level} from level {level}")
            if time is not None and edge.time < time:
                raise KatraceError(f"an edge at {edge.time:.6g} s comes before the one at {time:.6g} s")
            level, time = edge.level, edge.time

    def level(self, time):
        """The level at a time, after any edge at exactly that time."""
        at = bisect.bisect_right([edge.time for edge in self.edges], time)
        return self.edges[at - 1].level if at else self.start


# ------------------------------------------------------------------------------
# raw file
# ------------------------------------------------------------------------------
def read_raw(path):
    """{vector name: array} of a real binary raw file that ngspice wrote, names in lower case.
    Only the first plot is read, and a file with a complex plot is refused."""
    path = Path(path)
    if not path.is_file():
        raise KatraceError(f"no raw file {path}")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise KatraceError(f"{path} is no binary raw file")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    facts, names, listing = {}, [], False
    for line in header:
        if listing:
            words = line.split()
            if len(words) < 3 or not words[0].isdigit() or int(words[0]) != len(names):
                raise KatraceError(f"{path}: unread variable line {line.strip()[:80]!r}")
            names.append(words[1].lower())
            continue
        key, _, value = line.partition(":")
        if key == "Variables":
            listing = True
        elif key:
            facts[key.strip()] = value.strip()
    try:
        count, points = int(facts["No. Variables"]), int(facts["No. Points"])
    except (KeyError, ValueError):
        raise KatraceError(f"{path} gives no count of variables or points") from None
    flags = facts.get("Flags", "").split()
    if "real" not in flags or "complex" in flags:
        raise KatraceError(f"{path} holds a plot with flags {' '.join(flags)}, not real")
    if count != len(names) or not names or names[0] != "time":
        raise KatraceError(f"{path} lists {len(names)} variables for {count}, or its first is not time")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) < 8 * count * points:
        raise KatraceError(f"{path} holds {len(body)} bytes for {points} points of {count} variables")
    values = numpy.frombuffer(body[:8 * count * points], dtype="<f8").reshape(points, count)
    if not numpy.all(numpy.isfinite(values)):
        raise KatraceError(f"{path} holds a value that is not a number")
    if numpy.any(numpy.diff(values[:, 0]) <= 0):
        raise KatraceError(f"{path}: time does not rise")
    return {name: values[:, at].copy() for at, name in enumerate(names)}


# ------------------------------------------------------------------------------
# crossings
# ------------------------------------------------------------------------------
def crossings(time, volts, level):
    """(s, 1 for a rise or 0 for a fall) of every crossing of a level, by linear interpolation
    between time points. A point that sits exactly on the level counts as below it."""
    above = volts > level
    changed = numpy.nonzero(above[1:] != above[:-1])[0]
    found = []
    for at in changed:
        low, high = volts[at], volts[at + 1]
        share = (level - low) / (high - low) if high != low else 0.0
        found.append((float(time[at] + share * (time[at + 1] - time[at])), int(above[at + 1])))
    return found


def thresholds(facts, vdd):
    """{edge: (first, last)} volts between which the library reads a slew, in the edge's order."""
    found = {}
    for edge in ("rise", "fall"):
        lower = facts[f"slew_lower_threshold_pct_{edge}"] / 100 * vdd
        upper = facts[f"slew_upper_threshold_pct_{edge}"] / 100 * vdd
        if not 0 < lower < upper < vdd:
            raise KatraceError(f"the slew thresholds of {edge} are {lower:g} V and {upper:g} V at {vdd:g} V")
        found[edge] = (lower, upper) if edge == "rise" else (upper, lower)
    return found


def slew_of(time, volts, at, level, bounds, derate):
    """The library slew in s of the edge at time at entering level, or None where the swing
    does not pass both thresholds without turning back over the middle."""
    first, last = bounds
    middle = numpy.searchsorted(time, at)
    direction = 1 if level else -1
    start = middle - 1
    while start >= 0 and direction * (volts[start] - first) > 0:
        if direction * (volts[start] - (first + last) / 2) > 0:
            return None
        start -= 1
    stop = middle
    while stop < len(volts) and direction * (volts[stop] - last) < 0:
        if direction * (volts[stop] - (first + last) / 2) < 0:
            return None
        stop += 1
    if start < 0 or stop >= len(volts):
        return None
    def cross(at, level):
        low, high = volts[at], volts[at + 1]
        return time[at] + (level - low) / (high - low) * (time[at + 1] - time[at])
    return (cross(stop - 1, last) - cross(start, first)) / derate


def slope_slew(time, volts, at, bounds, derate):
    """The library slew in s of a straight ramp with the slope of the time step that holds a
    crossing."""
    after = min(max(int(numpy.searchsorted(time, at)), 1), len(time) - 1)
    slope = (volts[after] - volts[after - 1]) / (time[after] - time[after - 1])
    if slope == 0:
        raise KatraceError(f"a crossing at {at:.6g} s lies on a flat step")
    return abs(bounds[1] - bounds[0]) / abs(slope) / derate


def trace(time, volts, vdd, window, bounds, derate, name="node"):
    """The Trace of one node over a window (s, s), its edges at 50% of the supply."""
    start, stop = window
    if time[0] > start or time[-1] < stop:
        raise KatraceError(f"{name}: the run from {time[0]:.6g} s to {time[-1]:.6g} s does not hold the window")
    level = int(numpy.interp(start, time, volts) > vdd / 2)
    edges = []
    for at, entered in crossings(time, volts, vdd / 2):
        if start < at <= stop:
            edge = "rise" if entered else "fall"
            slew = slew_of(time, volts, at, entered, bounds[edge], derate)
            if slew is None:
                edges.append(Edge(at, entered, slope_slew(time, volts, at, bounds[edge], derate), True))
            else:
                edges.append(Edge(at, entered, slew))
    try:
        return Trace(level, edges)
    except KatraceError as error:
        raise KatraceError(f"{name}: {error}") from None


# ------------------------------------------------------------------------------
# charges
# ------------------------------------------------------------------------------
def cumulative(time, current):
    """The charge in C passed by a current up to each time point, by the trapezoidal rule."""
    steps = numpy.diff(time) * (current[1:] + current[:-1]) / 2
    return numpy.concatenate(([0.0], numpy.cumsum(steps)))


def charge_between(time, charge, start, stop):
    return float(numpy.interp(stop, time, charge) - numpy.interp(start, time, charge))


def edge_charges(time, current, edges, window):
    """[(s, level, C)] of each edge (s, level) of a net inside a window with the charge that its
    driver-pin source delivered over the edge's stretch. A stretch runs from halfway after the
    edge before to halfway before the edge after, or to the window's ends, so the stretches of
    a net's edges part the window between them. A rising edge that takes charge out of its net,
    or a falling one that puts charge in, is an error."""
    start, stop = window
    charge = cumulative(time, current)
    edges = [edge for edge in edges if start < edge[0] <= stop]
    marks = [start] + [(a[0] + b[0]) / 2 for a, b in zip(edges, edges[1:])] + [stop]
    found = []
    for number, (at, level) in enumerate(edges):
        delivered = charge_between(time, charge, marks[number], marks[number + 1])
        if (delivered > 0) != bool(level):
            raise KatraceError(f"the {'rising' if level else 'falling'} edge at {at:.6g} s carries {delivered:.4g} C")
        found.append((at, level, delivered))
    return found


def positive_charge(time, current, window):
    """The charge in C that a source delivers while its current is positive over a window."""
    return charge_between(time, cumulative(time, numpy.maximum(current, 0.0)), *window)


# ------------------------------------------------------------------------------
# one run
# ------------------------------------------------------------------------------
@dataclass
class Run:
    """What a design run shows over a window: every pin's Trace (instance pins as INSTANCE/PIN,
    ports by name), each net's edges with their delivered charge [(s, level, C)], each
    instance's supply charge in C, and the charge that each net's driver delivers while its
    current is positive, glitches that never reach 50% included."""
    window:   tuple
    traces:   dict
    charges:  dict
    supply:   dict
    vdd:      float
    positive: dict = field(default_factory=dict)


def vector(data, name, path):
    found = data.get(name.lower())
    if found is None:
        raise KatraceError(f"{path} holds no vector {name}")
    return found


def read_run(path, design, built, window, data=None):
    """The Run of a recorded design over a window (s, s). built is the deck that wrote the raw
    file, whose sources and meters name the currents, and data the file already read, where the
    caller has it."""
    unmetered = [name for name in design.instances if name not in built.meters]
    if unmetered:
        raise KatraceError(f"{built.stem}: instance {unmetered[0]} has no supply source")
    driven = [name for name, net in design.nets.items() if net.driver[0] is not None and name not in built.sources]
    if driven:
        raise KatraceError(f"{built.stem}: net {driven[0]} has no driver-pin source")
    data = data if data is not None else read_raw(path)
    time, vdd, facts = data["time"], built.corner.vdd, built.facts
    bounds, derate = thresholds(facts, vdd), facts["slew_derate_from_library"]
    if not 0 < derate <= 1:
        raise KatraceError(f"the slew derate {derate:g} lies outside (0, 1]")

    traces = {}
    for port in (*design.inputs, *design.outputs):
        traces[port] = trace(time, vector(data, f"v({node(port)})", path), vdd, window, bounds, derate, port)
    for instance in design.instances.values():
        for pin in instance.pins:
            name = f"{instance.name}/{pin}"
            volts = vector(data, f"v({node(f'{instance.name}:{pin}')})", path)
            traces[name] = trace(time, volts, vdd, window, bounds, derate, name)

    charges, positive = {}, {}
    for net, source in built.sources.items():
        instance, pin = design.nets[net].driver
        current = vector(data, f"i({source})", path)
        edges = [(edge.time, edge.level) for edge in traces[f"{instance}/{pin}"].edges]
        try:
            charges[net] = edge_charges(time, current, edges, window)
        except KatraceError as error:
            raise KatraceError(f"{path}: net {net}: {error}") from None
        positive[net] = positive_charge(time, current, window)
    supply = {}
    for instance, meter in built.meters.items():
        supply[instance] = charge_between(time, cumulative(time, vector(data, f"i({meter})", path)), *window)
    return Run(window, traces, charges, supply, vdd, positive)
