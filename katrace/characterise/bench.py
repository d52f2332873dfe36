# ------------------------------------------------------------------------------
# bench.py  the cell's testbench deck and its input edges
# ------------------------------------------------------------------------------
from dataclasses import dataclass
from pathlib import Path

from katrace import KatraceError, ngspice
from katrace.characterise import power

# Settling before each edge, long enough for any cell of the set at its largest load
SETTLE_OHMS = 100e3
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

# The standing current before the second edge is the mean over this last share of the settle.
STANDING = 0.1


@dataclass(frozen=True)
class Edge:
    """One input edge of a transient. The standing current is taken from settled to start, and
    the energy window opens as the ramp starts and closes at the end of the settle, where the
    output levels are read. Each of these times is a breakpoint of the input sources."""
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

    def window(self, slew, load):
        """(t_second, t_stop) of a transient with a rising then a falling edge, in s."""
        rise, fall = self.ramp(slew, "rise"), self.ramp(slew, "fall")
        settle = 2 * max(rise, fall) + SETTLE_OHMS * (load * 1e-12 + SETTLE_PAD) + SETTLE_BASE
        second = float(f"{LEAD + rise + settle:.9g}")
        return second, float(f"{second + fall + settle:.9g}")

    def edges(self, slew, load):
        """The related pin's rising and falling edge of one transient."""
        second, stop = self.window(slew, load)
        rise, fall = self.ramp(slew, "rise"), self.ramp(slew, "fall")
        settled = float(f"{second - STANDING * (second - LEAD - rise):.9g}")
        end = float(f"{stop - BEFORE_STOP * (stop - second):.9g}")
        return Edge("rise", 0.0, LEAD, LEAD + rise, second), Edge("fall", settled, second, second + fall, end)

    def transient(self, points):
        inputs = [f"v{self.node(pin):<5} {self.node(pin):<5} 0  pwl(0 0 1e-9 0)" for pin in self.cell.inputs]
        # Loads return to VGND behind its source, so their charge is measured.
        loads = [f"cl_{self.node(pin):<4} {self.node(pin):<5} vgnd  1e-15" for pin in self.cell.outputs]
        return ngspice.deck("transient", models="\n".join(self.models), netlist=self.netlist.resolve(),
                            temp=self.corner.temp, options=self.options, vdd=self.corner.vdd,
                            inputs="\n".join(inputs), ports=" ".join(self.node(port) for port in self.ports),
                            cell=self.cell.name, loads="\n".join(loads), meters="\n".join(power.meters([self.node(pin) for pin in self.cell.inputs])),
                            points="\n".join(points))

    def setup(self, slew, levels, loads):
        """Control lines that set one transient: input levels {pin: (before, after)} and loads in pF."""
        second, stop = self.window(slew, max(loads.values()))
        first, last = self.edges(slew, max(loads.values()))
        vdd = self.corner.vdd
        lines = []
        for pin in self.cell.inputs:
            before, after = levels[pin][0] * vdd, levels[pin][1] * vdd
            pairs = ((0, before), (first.start, before), (first.ramp, after), (last.settled, after),
                     (last.start, after), (last.ramp, before), (last.end, before))
            lines.append(f"alter @v{self.node(pin)}[pwl] = [ " + " ".join(f"{t:.9g} {v:.6g}" for t, v in pairs) + " ]")
        lines += [f"alter cl_{self.node(pin)} = {loads[pin] * 1e-12:.6g}" for pin in self.cell.outputs]
        lines.append(f"tran {stop / FIRST_STEP:.6g} {stop:.6g} 0 {stop / LARGEST_STEP:.6g}")
        return lines, second, stop
