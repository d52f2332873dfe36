# ------------------------------------------------------------------------------
# bench.py  the cell's testbench deck and its input edges
# ------------------------------------------------------------------------------
from dataclasses import dataclass
from pathlib import Path

from katrace import KatraceError, ngspice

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


@dataclass
class Bench:
    cell:    object
    corner:  object
    facts:   dict
    netlist: Path
    models:  list
    ports:   tuple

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

    def transient(self, points):
        inputs = [f"v{self.node(pin):<5} {self.node(pin):<5} 0  pwl(0 0 1e-9 0)" for pin in self.cell.inputs]
        loads = [f"cl_{self.node(pin):<4} {self.node(pin):<5} 0  1e-15" for pin in self.cell.outputs]
        return ngspice.deck("transient", models="\n".join(self.models), netlist=self.netlist.resolve(),
                            temp=self.corner.temp, options=ngspice.OPTIONS, vdd=self.corner.vdd,
                            inputs="\n".join(inputs), ports=" ".join(self.node(port) for port in self.ports),
                            cell=self.cell.name, loads="\n".join(loads), points="\n".join(points))

    def setup(self, slew, levels, loads):
        """Control lines that set one transient: input levels {pin: (before, after)} and loads in pF."""
        second, stop = self.window(slew, max(loads.values()))
        rise, fall, vdd = self.ramp(slew, "rise"), self.ramp(slew, "fall"), self.corner.vdd
        lines = []
        for pin in self.cell.inputs:
            before, after = levels[pin][0] * vdd, levels[pin][1] * vdd
            pairs = ((0, before), (LEAD, before), (LEAD + rise, after), (second, after), (second + fall, before))
            lines.append(f"alter @v{self.node(pin)}[pwl] = [ " + " ".join(f"{t:.9g} {v:.6g}" for t, v in pairs) + " ]")
        lines += [f"alter cl_{self.node(pin)} = {loads[pin] * 1e-12:.6g}" for pin in self.cell.outputs]
        lines.append(f"tran {stop / FIRST_STEP:.6g} {stop:.6g} 0 {stop / LARGEST_STEP:.6g}")
        return lines, second, stop
