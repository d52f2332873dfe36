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
STEPS       = 200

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
        inputs, params = [], []
        for pin in self.cell.inputs:
            node = self.node(pin)
            params.append(f".param lv_{node} = 0\n.param hv_{node} = 0")
            inputs.append(f"v{node:<5} {node:<5} 0  pwl(0 'lv_{node}' 't_first' 'lv_{node}' 't_first+ramp_rise' 'hv_{node}'"
                          f" 't_second' 'hv_{node}' 't_second+ramp_fall' 'lv_{node}')")
        params.append(".param ramp_rise = 1e-10\n.param ramp_fall = 1e-10")
        loads = []
        for pin in self.cell.outputs:
            node = self.node(pin)
            params.append(f".param cl_{node} = 1e-15")
            loads.append(f"cl_{node:<4} {node:<5} 0  'cl_{node}'")
        return ngspice.deck("transient", models="\n".join(self.models), netlist=self.netlist.resolve(),
                            temp=self.corner.temp, options=ngspice.OPTIONS, vdd=self.corner.vdd,
                            params="\n".join(params), inputs="\n".join(inputs),
                            ports=" ".join(self.node(port) for port in self.ports), cell=self.cell.name,
                            loads="\n".join(loads), points="\n".join(points))

    def setup(self, slew, levels, loads):
        """Control lines that set one transient: input levels {pin: (before, after)} and loads in pF."""
        second, stop = self.window(slew, max(loads.values()))
        lines = [f"alterparam ramp_rise = {self.ramp(slew, 'rise'):.6g}",
                 f"alterparam ramp_fall = {self.ramp(slew, 'fall'):.6g}",
                 f"alterparam t_first = {LEAD:.9g}", f"alterparam t_second = {second:.9g}"]
        for pin in self.cell.inputs:
            before, after = levels[pin]
            lines += [f"alterparam lv_{self.node(pin)} = {before * self.corner.vdd:.6g}",
                      f"alterparam hv_{self.node(pin)} = {after * self.corner.vdd:.6g}"]
        lines += [f"alterparam cl_{self.node(pin)} = {loads[pin] * 1e-12:.6g}" for pin in self.cell.outputs]
        lines += ["reset", f"tran {stop / STEPS / 10:.6g} {stop:.6g} 0 {stop / STEPS:.6g}"]
        return lines, second, stop

