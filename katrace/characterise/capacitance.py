# ------------------------------------------------------------------------------
# capacitance.py  input pin capacitance from the charge of its source
# ------------------------------------------------------------------------------
import itertools

from katrace import KatraceError
from katrace.characterise import power


def block(bench, tag, pin, state, slew, load):
    """The pin rises, then falls, with the other inputs held; charge of its source over each edge,
    and the reads of the settle check. Returns the lines, the names and the two edges."""
    levels = {other: (state[other], state[other]) for other in state}
    levels[pin] = (0, 1)
    lines, edges = bench.setup(slew, levels, {output: load for output in bench.cell.outputs})
    rise, fall = edges
    node = bench.node(pin)
    stop = bench.window(slew, load)[-1]
    lines += [f"meas tran {tag}_qr integ i(v{node}) from={rise.start:.9g} to={fall.start:.9g}",
              f"meas tran {tag}_qf integ i(v{node}) from={fall.start:.9g} to={stop:.9g}"]
    reads, names = settle_measures(tag, edges)
    return lines + reads + ["destroy all"], [f"{tag}_qr", f"{tag}_qf"] + names, edges


def settle_measures(tag, edges):
    """Settle reads of the rising and the falling window."""
    lines, names = [], []
    for number, edge in enumerate(edges, 1):
        more, wanted = power.settle_measures(f"{tag}_k{number}", edge)
        lines += more
        names += wanted
    return lines, names


def states(cell, pin):
    others = [other for other in cell.inputs if other != pin]
    return [dict(zip(others, levels)) for levels in itertools.product((0, 1), repeat=len(others))]


def capacitance(bench, tag, edges, found, place=""):
    """(rise, fall) in pF, and the larger settle figure of the two windows in pJ. The source sinks
    charge on a rising edge, so its current integrates negative."""
    swing = bench.corner.vdd
    figure = max(power.settled(bench, f"{tag}_k{number}", edge, found, f"{place}, input {edge.edge}")
                 for number, edge in enumerate(edges, 1))
    rise, fall = -found[f"{tag}_qr"] / swing * 1e12, found[f"{tag}_qf"] / swing * 1e12
    if rise <= 0 or fall <= 0:
        raise KatraceError(f"{bench.cell.name}: input charge has the wrong sign{place}: rise {rise:.4g} pF, fall {fall:.4g} pF")
    return rise, fall, figure


def largest(pairs):
    """Rise and fall capacitance, each the larger over the side states."""
    pairs = list(pairs)
    if not pairs:
        raise KatraceError("no capacitance was measured")
    return max(rise for rise, _ in pairs), max(fall for _, fall in pairs)
