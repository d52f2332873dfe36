# ------------------------------------------------------------------------------
# bench.py  the cell's testbench deck and its input edges
# ------------------------------------------------------------------------------
from dataclasses import dataclass
from pathlib import Path

from katrace import KatraceError, ngspice
from katrace.characterise import power

# Settling before each edge. At 100 kohm a rising output through stacked pull-up devices at
# ss_125C_1v62 (a22oi_1, nor2_1, einvp_1) still drew 60 to 90 nA as its window closed at the
# largest load, which the settle check refuses, and 200 kohm settles every cell of the set.
SETTLE_OHMS = 200e3
SETTLE_PAD  = 20e-15
SETTLE_BASE = 0.3e-9
LEAD        = 0.05e-9

# First and largest step of a transient, as shares of its length
FIRST_STEP   = 2000
LARGEST_STEP = 5

# An output must lie this close to its rail, as a share of the swing, before the next edge
SETTLED = 1e-3

# Levels are read this share of the last settle before the stop, since ngspice finds nothing at the stop itself.
BEFORE_STOP = 1e-3


@dataclass(frozen=True)
class Edge:
    """One input edge of a transient. The standing current is taken from settled to start, the
    last tenth of the settle before the edge, and the energy window opens as the ramp starts and
    closes at the end of the settle, where the output levels are read. Each of these times is a
    breakpoint of the input sources, and so are the starts of the settle check's two tenths
    (power.settle_marks). Meters are read just before a breakpoint (ngspice.before)."""
    edge:    str
    settled: float
    start:   float
    ramp:    float
    end:     float


@dataclass
class Bench:
    cell:    object
    corner:  object
    facts:   dict
    netlist: Path
    models:  list
    ports:   tuple
    options: str = ngspice.OPTIONS
    ohms:    float = SETTLE_OHMS

    def node(self, pin):
        return pin.lower()

    def level(self, kind, edge):
        """A threshold in volts, such as level('input_threshold', 'rise')."""
        return self.facts[f"{kind}_pct_{edge}"] / 100 * self.corner.vdd

    def ramp(self, slew, edge):
        """Rail-to-rail time of a straight ramp whose slew, in ns, is read between the slew thresholds."""
        span = (self.facts[f"slew_upper_threshold_pct_{edge}"] - self.facts[f"slew_lower_threshold_pct_{edge}"]) / 100
        if not 0 < span <= 1:
            raise KatraceError(f"slew thresholds of {edge} give a span of {span}")
        return slew * 1e-9 * self.facts["slew_derate_from_library"] / span

    def ramps(self, slew, count, first="rise"):
        """Rail-to-rail times of count alternating edges, the first one given."""
        return [self.ramp(slew, edge) for edge in alternate(first, count)]

    def window(self, slew, load, count=2, first="rise"):
        """Start of each of count alternating edges and the stop of the transient, in s."""
        ramps = self.ramps(slew, count, first)
        settle = 2 * max(ramps[:2]) + self.ohms * (load * 1e-12 + SETTLE_PAD) + SETTLE_BASE
        starts = [LEAD]
        for ramp in ramps:
            starts.append(float(f"{starts[-1] + ramp + settle:.9g}"))
        return starts

    def edges(self, slew, load, count=2, first="rise"):
        """The related pin's alternating edges of one transient, the first one given."""
        starts = self.window(slew, load, count, first)
        ramps = self.ramps(slew, count, first)
        found = []
        for number, (edge, ramp) in enumerate(zip(alternate(first, count), ramps)):
            start = starts[number]
            settled = 0.0 if number == 0 else power.settle_marks(found[-1])[1]
            end = starts[number + 1]
            if number == count - 1:
                end = float(f"{end - BEFORE_STOP * (end - start):.9g}")
            found.append(Edge(edge, settled, start, start + ramp, end))
        return found

    def transient(self, points):
        inputs = [f"v{self.node(pin):<5} {self.node(pin):<5} 0  pwl(0 0 1e-9 0)" for pin in self.cell.inputs]
        # Loads return to VGND behind its source, so their charge is measured.
        loads = [f"cl_{self.node(pin):<4} {self.node(pin):<5} vgnd  1e-15" for pin in self.cell.outputs]
        loads += self.fixtures()
        return ngspice.deck("transient", models="\n".join(self.models), netlist=self.netlist.resolve(),
                            temp=self.corner.temp, options=self.options, vdd=self.corner.vdd,
                            inputs="\n".join(inputs), ports=" ".join(self.node(port) for port in self.ports),
                            cell=self.cell.name, loads="\n".join(loads), meters="\n".join(power.meters([self.node(pin) for pin in self.cell.inputs])),
                            points="\n".join(points))

    def fixtures(self):
        """Deck lines around the cell beside its loads."""
        return self.three_state_elements()

    def three_state_elements(self):
        """The preset and pull of each three-state output. Each is a current source that acts as a
        conductance set by a control source, so that a control at zero takes it out of the circuit
        exactly, where a switch would leave its off resistance. Every transient sets both controls."""
        lines = []
        for pin in self.cell.three_state:
            node = self.node(pin)
            for part in ("pre", "pull"):
                lines += [f"v{part}_{node}  {part}_{node}  0  pwl(0 0 1e-9 0)",
                          f"vg{part}_{node} g{part}_{node} 0  pwl(0 0 1e-9 0)",
                          f"b{part}_{node}  {node}  {part}_{node}  i = v({node}, {part}_{node}) * v(g{part}_{node})"]
        return lines

    def setup(self, slew, levels, loads, count=2, first="rise"):
        """Control lines and edges of one transient of count edges, the first one given. Each input
        starts at the first of its levels {pin: (first, second)} and toggles at every edge where the
        two differ. Loads in pF."""
        edges = self.edges(slew, max(loads.values()), count, first)
        stop = self.window(slew, max(loads.values()), count, first)[-1]
        vdd = self.corner.vdd
        lines = []
        for pin in self.cell.inputs:
            initial, other = levels[pin][0] * vdd, levels[pin][1] * vdd
            pairs, level = [(0, initial)], initial
            for number, edge in enumerate(edges):
                if edge.settled:
                    pairs.append((edge.settled, level))
                level = other if level == initial else initial
                pairs += [(edge.start, pairs[-1][1]), (edge.ramp, level)]
                # Breakpoints at the starts of the settle check's two tenths put time points there.
                # Where another edge follows, the last tenth starts at its settled, already one.
                marks = power.settle_marks(edge)
                pairs += [(at, level) for at in marks[:1 if number < count - 1 else 2]]
            pairs.append((edges[-1].end, level))
            lines.append(f"alter @v{self.node(pin)}[pwl] = [ " + " ".join(f"{t:.9g} {v:.6g}" for t, v in pairs) + " ]")
        lines += [f"alter cl_{self.node(pin)} = {loads[pin] * 1e-12:.6g}" for pin in self.cell.outputs]
        for pin in self.cell.three_state:
            lines += [flat(f"v{part}_{self.node(pin)}", 0.0) for part in ("pre", "gpre", "pull", "gpull")]
        lines.append(f"tran {stop / FIRST_STEP:.6g} {stop:.6g} 0 {stop / LARGEST_STEP:.6g}")
        return lines, edges


def alternate(first, count):
    """Names of count alternating edges, the first one given."""
    if first not in ("rise", "fall"):
        raise KatraceError(f"an edge is rise or fall, not {first!r}")
    other = "fall" if first == "rise" else "rise"
    return [first if number % 2 == 0 else other for number in range(count)]


def flat(source, value):
    """An alter line that holds a pwl source at one value."""
    return f"alter @{source}[pwl] = [ 0 {value:.6g} 1e-9 {value:.6g} ]"
