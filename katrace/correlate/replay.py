# ------------------------------------------------------------------------------
# replay.py  Liberty energies of the events a design run shows
# ------------------------------------------------------------------------------
import bisect
import math
from dataclasses import dataclass

from katrace import KatraceError, liberty
from katrace.characterise.arcs import level, trees, when
from katrace.characterise.grid import bilinear, linear
from katrace.check import sequence


@dataclass(frozen=True)
class Row:
    """One replayed event: the pin that switched, its edge and time (s), the input whose edge caused
    it, the other pins' levels as that edge starts (a when), the cause's slew (s), the switched net's
    load (F, None for an input's own group), the tables read and their energy (J). The note tells of
    a lookup outside a table's index or of an edge that no group covers."""
    instance: str
    cell:     str
    pin:      str
    edge:     str
    time:     float
    cause:    str
    side:     str
    slew:     float | None
    load:     float | None
    groups:   tuple
    energy:   float
    note:     str = ""


@dataclass
class Replayed:
    """Internal and leakage energy of each instance (J), the time each spends in each state (s),
    the events, and the count of input edges that no group covers and of lookups outside a
    table's index."""
    internal:  dict
    leakage:   dict
    states:    dict
    rows:      list
    uncovered: int
    outside:   int

    @property
    def internal_total(self):
        return sum(self.internal.values())

    @property
    def leakage_total(self):
        return sum(self.leakage.values())


# ------------------------------------------------------------------------------
# traces and states
# ------------------------------------------------------------------------------
def span(window):
    start, stop = window
    if not (math.isfinite(start) and math.isfinite(stop) and start < stop):
        raise KatraceError(f"the window {start!r} to {stop!r} s is not a span of time")
    return float(start), float(stop)


def held_pins(cell):
    """The pins whose levels make a state, as the leakage_power groups name them: the inputs of a
    combinational cell, the inputs and outputs of a flop."""
    return list(cell.inputs) + (list(cell.outputs) if cell.ff else [])


def cell_of(cells, instance):
    if instance.cell not in cells:
        raise KatraceError(f"instance {instance.name} is of {instance.cell}, which is no cell of the set")
    return cells[instance.cell]


def trace_of(traces, name, window):
    """A pin's trace, checked to hold its edges inside the window, in order and alternating."""
    trace = traces.get(name)
    if trace is None:
        raise KatraceError(f"no trace of pin {name}")
    start, stop = window
    entered, time = trace.start, start
    for edge in trace.edges:
        if not start <= edge.time <= stop:
            raise KatraceError(f"pin {name} has an edge at {edge.time * 1e9:.6g} ns, outside the window "
                               f"{start * 1e9:.6g} to {stop * 1e9:.6g} ns")
        if edge.time < time:
            raise KatraceError(f"pin {name} has an edge at {edge.time * 1e9:.6g} ns after one at {time * 1e9:.6g} ns")
        if edge.level != 1 - entered:
            raise KatraceError(f"pin {name} enters level {edge.level} from level {entered} at "
                               f"{edge.time * 1e9:.6g} ns")
        entered, time = edge.level, edge.time
    return trace


def traces_of(traces, instance, pins, window):
    return {pin: trace_of(traces, f"{instance.name}/{pin}", window) for pin in pins}


def spent(held, window):
    """{state as (pin, level) pairs: seconds} over the window."""
    start, stop = window
    times = sorted({edge.time for trace in held.values() for edge in trace.edges} | {start, stop})
    found = {}
    for begin, end in zip(times, times[1:]):
        state = tuple((pin, trace.level(begin)) for pin, trace in held.items())
        found[state] = found.get(state, 0.0) + end - begin
    return found


def states(design, cells, traces, window):
    """{instance: {when: seconds}}, the time each instance spends in each state over the window."""
    window = span(window)
    found = {}
    for name, instance in design.instances.items():
        held = traces_of(traces, instance, held_pins(cell_of(cells, instance)), window)
        found[name] = {when(dict(state)): seconds for state, seconds in spent(held, window).items()}
    return found


# ------------------------------------------------------------------------------
# table lookup
# ------------------------------------------------------------------------------
def lookup(table, label, slew, load=None):
    """A table at the slew and, for a 2-D table, the load, in library units, and the axes on which
    the point lies outside the index. Outside, the end interval is extended linearly, as OpenSTA
    does."""
    index_1, values = table["index_1"], table["values"]
    axes = [("slew", index_1, slew)]
    if load is None:
        if "index_2" in table or len(values) != 1 or len(values[0]) != len(index_1):
            raise KatraceError(f"{label}: not a 1-D table over the slew")
    else:
        if "index_2" not in table:
            raise KatraceError(f"{label}: not a 2-D table over the slew and the load")
        index_2 = table["index_2"]
        if len(values) != len(index_1) or any(len(line) != len(index_2) for line in values):
            raise KatraceError(f"{label}: {len(values)} rows for {len(index_1)} slews and {len(index_2)} loads")
        axes.append(("load", index_2, load))
    for axis, index, _ in axes:
        if len(index) < 2 or any(low >= high for low, high in zip(index, index[1:])):
            raise KatraceError(f"{label}: the {axis} index {index} does not rise")
    outside = tuple(axis for axis, index, point in axes if not index[0] <= point <= index[-1])
    if load is None:
        return linear(index_1, values[0], slew), outside
    return bilinear(index_1, index_2, values, slew, load), outside


# ------------------------------------------------------------------------------
# events
# ------------------------------------------------------------------------------
def edge_name(edge):
    return "rise" if edge.level else "fall"


class Player:
    """Reads the tables of one instance's events and gathers its rows and counts."""

    def __init__(self, instance, cell, book, held, loads):
        self.instance, self.cell, self.book, self.held, self.loads = instance, cell, book, held, loads
        self.rows, self.uncovered, self.outside = [], 0, 0

    def place(self, pin, edge):
        return f"{self.instance.name}/{pin} {edge_name(edge)} at {edge.time * 1e9:.6g} ns"

    def load(self, output):
        net = self.instance.pins[output]
        farads = self.loads.get(net)
        if farads is None:
            raise KatraceError(f"no load of net {net}, driven by {self.instance.name}/{output}")
        if not (math.isfinite(farads) and farads >= 0):
            raise KatraceError(f"net {net} has a load of {farads!r} F")
        return farads

    def read(self, pin, related, table, state, cause, cause_edge, load=None):
        """(energy J, label, note) of one group, or None where the library has no such group."""
        group, label = sequence.group_for(self.book, pin, related, table, state)
        if group is None:
            return None
        if related and group["when"]:
            label += f' when "{group["when"]}"'
        if cause_edge.slew is None:
            raise KatraceError(f"{self.place(cause, cause_edge)} has no slew (its swing misses a slew threshold), "
                               f"so {label} of {self.instance.cell} cannot be read")
        scale = self.book.scale
        value, outside = lookup(group[table], f"{self.instance.cell} {label}", cause_edge.slew / scale["time"],
                                None if load is None else load / scale["cap"])
        self.outside += len(outside)
        note = f"{' and '.join(outside)} outside the index of {label}" if outside else ""
        return value * scale["energy"] * 1e-12, label, note

    def needed(self, pin, related, table, state, cause, cause_edge, load=None):
        found = self.read(pin, related, table, state, cause, cause_edge, load)
        if found is None:
            _, label = sequence.group_for(self.book, pin, related, table, state)
            raise KatraceError(f"{self.place(cause, cause_edge)}: {self.instance.cell} has no {label} whose when "
                               f"admits {when(state)}")
        return found

    def add(self, pin, edge, cause, state, cause_edge, load, reads, note=""):
        notes = [text for _, _, text in reads if text] + ([note] if note else [])
        self.rows.append(Row(self.instance.name, self.instance.cell, pin, edge_name(edge), edge.time, cause,
                             when(state), cause_edge.slew, load, tuple(label for _, label, _ in reads),
                             sum(energy for energy, _, _ in reads), "; ".join(notes)))

    def before(self, moving, edge, pins):
        """The levels of pins as an edge of moving starts. An edge of another pin at exactly that
        time counts as before it, so that an exact tie still gives a state that can switch."""
        return {pin: 1 - edge.level if pin == moving else self.held[pin].level(edge.time) for pin in pins}

    def own(self, pin, edge, pins):
        """An input edge that switches no output: the pin's own group under the other pins' levels,
        or an uncovered edge where the cell has none."""
        state = self.before(pin, edge, [other for other in pins if other != pin])
        found = self.read(pin, None, f"{edge_name(edge)}_power", state, pin, edge)
        if found is None:
            self.uncovered += 1
            self.add(pin, edge, pin, state, edge, None, [], "no group covers this edge")
        else:
            self.add(pin, edge, pin, state, edge, None, [found])

    def cause_of(self, output, edge, inputs, times, tree):
        """The index of the latest input edge at or before an output edge that, under the other
        inputs' levels, moves the output to the level it enters."""
        for number in range(bisect.bisect_right(times, edge.time) - 1, -1, -1):
            cause_edge, cause = inputs[number]
            side = self.before(cause, cause_edge, self.cell.inputs)
            if level(tree, side) != edge.level and level(tree, {**side, cause: cause_edge.level}) == edge.level:
                return number
        raise KatraceError(f"{self.place(output, edge)} follows no edge of an input of {self.instance.cell} in the "
                           f"window that switches it to {edge.level}")

    def combinational(self):
        """Each output edge is caused by the latest input edge at or before it that switches it that
        way, and reads the output's group related to that input under the other inputs' levels."""
        tree_of = trees(self.cell)
        inputs = sorted(((edge, pin) for pin in self.cell.inputs for edge in self.held[pin].edges),
                        key=lambda pair: pair[0].time)
        times = [edge.time for edge, _ in inputs]
        causing = set()
        for output in self.cell.outputs:
            for edge in self.held[output].edges:
                number = self.cause_of(output, edge, inputs, times, tree_of[output])
                causing.add(number)
                cause_edge, cause = inputs[number]
                side = self.before(cause, cause_edge, [pin for pin in self.cell.inputs if pin != cause])
                load = self.load(output)
                found = self.needed(output, cause, f"{edge_name(edge)}_power", side, cause, cause_edge, load)
                self.add(output, edge, cause, side, cause_edge, load, [found])
        for number, (edge, pin) in enumerate(inputs):
            if number not in causing:
                self.own(pin, edge, self.cell.inputs)

    def clocked(self):
        """A clock rise reads its own group under D and Q before it, and with each output edge that it
        causes, that output's group related to the clock. A clock fall and a data edge read their own
        groups."""
        clock, pins = self.cell.clock, held_pins(self.cell)
        if clock not in self.cell.inputs:
            raise KatraceError(f"{self.instance.cell}: clock {clock} is no input")
        rises = [edge for edge in self.held[clock].edges if edge.level]
        times = [edge.time for edge in rises]
        switched = {}
        for output in self.cell.outputs:
            for edge in self.held[output].edges:
                at = bisect.bisect_right(times, edge.time)
                if not at:
                    raise KatraceError(f"{self.place(output, edge)} follows no rise of {clock} in the window")
                switched.setdefault(at - 1, []).append((output, edge))
        for number, outputs in switched.items():
            edge = rises[number]
            state = self.before(clock, edge, pins)
            own = self.needed(clock, None, "rise_power", state, clock, edge)
            for count, (output, output_edge) in enumerate(sorted(outputs, key=lambda pair: pair[1].time)):
                load = self.load(output)
                found = self.needed(output, clock, f"{edge_name(output_edge)}_power", state, clock, edge, load)
                self.add(output, output_edge, clock, state, edge, load, [found] + ([own] if not count else []))
        switching = {id(rises[number]) for number in switched}
        for edge in self.held[clock].edges:
            if id(edge) not in switching:
                self.own(clock, edge, pins)
        for pin in self.cell.inputs:
            if pin != clock:
                for edge in self.held[pin].edges:
                    self.own(pin, edge, pins)


# ------------------------------------------------------------------------------
# the replay
# ------------------------------------------------------------------------------
def replay(design, cells, library_path, traces, loads, window, parsed=None):
    """The Liberty internal energy of every event that the traces show, each at its cause's slew, its
    output's load and its side state, and the leakage of every state over its time. parsed is the
    library already parsed, where the caller has it."""
    window = span(window)
    parsed = parsed if parsed is not None else liberty.parse(library_path)
    books = {}
    for name in sorted({instance.cell for instance in design.instances.values()}):
        books[name], _ = sequence.read(library_path, name, parsed)

    internal, leakage, held_states, rows = {}, {}, {}, []
    uncovered = outside = 0
    for name, instance in design.instances.items():
        cell = cell_of(cells, instance)
        book = books[instance.cell]
        held = traces_of(traces, instance, [*cell.inputs, *cell.outputs], window)

        # internal energy of the events
        player = Player(instance, cell, book, held, loads)
        if cell.ff:
            player.clocked()
        else:
            player.combinational()
        player.rows.sort(key=lambda row: row.time)
        rows += player.rows
        uncovered += player.uncovered
        outside += player.outside
        internal[name] = sum(row.energy for row in player.rows)

        # leakage of the states held
        times = spent({pin: held[pin] for pin in held_pins(cell)}, window)
        joules = 0.0
        for state, seconds in times.items():
            nanowatts, label = sequence.leakage_for(book, dict(state))
            if nanowatts is None:
                raise KatraceError(f"{library_path}: {instance.cell} has no {label}, which {name} holds for "
                                   f"{seconds * 1e9:.6g} ns")
            joules += nanowatts * 1e-9 * seconds
        leakage[name] = joules
        held_states[name] = {when(dict(state)): seconds for state, seconds in times.items()}

    rows.sort(key=lambda row: row.time)
    return Replayed(internal, leakage, held_states, rows, uncovered, outside)
