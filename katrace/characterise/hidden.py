# ------------------------------------------------------------------------------
# hidden.py  energy of input toggles that leave every output still
# ------------------------------------------------------------------------------
from dataclasses import dataclass

from katrace import KatraceError
from katrace.characterise import power
from katrace.characterise.bench import SETTLED

# The pin rises and falls once unmeasured, so that a floating stack node starts the measured
# rise and fall from the level that the same event leaves.
EDGES = 4


@dataclass(frozen=True)
class Toggle:
    """One transient of a pin toggling in a held state. edges holds the measured rise and fall."""
    tag:   str
    pin:   str
    held:  tuple
    loads: dict
    edges: tuple


def block(bench, tag, pin, state, held, slew, light):
    """Control lines, result names and the toggle of one transient. held gives each output's level."""
    levels = {other: (state[other], state[other]) for other in state}
    levels[pin] = (0, 1)
    loads = {output: light for output in bench.cell.outputs}
    lines, edges = bench.setup(slew, levels, loads, EDGES)
    toggle = Toggle(tag, pin, tuple(sorted(held.items())), loads, tuple(edges[-2:]))
    return measured(bench, lines, toggle)


def measured(bench, lines, toggle):
    """A transient's control lines with the charge measures of the toggle's edges, its result
    names and the toggle."""
    names = []
    for number, edge in enumerate(toggle.edges, 1):
        charges, wanted = power.measures(bench, toggle.tag, number, edge)
        lines += charges
        names += wanted
    return lines + ["destroy all"], names, toggle


def tables(bench, toggle, found, place=""):
    """rise_power and fall_power of the pin in pJ, after checking that every driven output lies at
    its held rail as each window opens and closes and that the supplies settled, and under settle
    the larger settle figure of the two windows in pJ. A three-state output whose driver stays off
    floats on its light load."""
    vdd = bench.corner.vdd
    values, figures = {}, []
    for number, edge in enumerate(toggle.edges, 1):
        for output, level in toggle.held:
            if level is None:
                continue
            node = bench.node(output)
            for side in "ab":
                volts = found[f"{toggle.tag}_{side}{number}{node}"]
                if abs(volts - level * vdd) > SETTLED * vdd:
                    raise KatraceError(f"{bench.cell.name} {output} is at {volts:.4g} V, not held at "
                                       f"{level * vdd:.4g} V while {toggle.pin} toggles{place}, input {edge.edge}")
        values[f"{edge.edge}_power"] = power.energy(bench, toggle.tag, number, edge, toggle.loads, found,
                                                    f"{place}, input {edge.edge}")
        figures.append(power.settled(bench, f"{toggle.tag}_k{number}", edge, found, f"{place}, input {edge.edge}"))
    values["settle"] = max(figures)
    return values
