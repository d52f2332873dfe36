# ------------------------------------------------------------------------------
# timing.py  delay, slew and energy of each arc at each grid point
# ------------------------------------------------------------------------------
from dataclasses import dataclass

from katrace import KatraceError
from katrace.characterise import arcs as arcs_module
from katrace.characterise import power
from katrace.characterise.bench import SETTLED

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
OTHER  = {"rise": "fall", "fall": "rise"}


@dataclass(frozen=True)
class Run:
    """One transient of an arc: the related pin rises, then falls, in one side state, after an
    unmeasured rise and fall where a leading event moves the energy. edges holds the measured two,
    and share the count of outputs that the event switches, among which its energy is split. With
    apart, the fall is timed in a transient of its own (see later), and this one times the rise."""
    tag:   str
    arc:   object
    loads: dict
    edges: tuple
    share: int = 1
    apart: bool = False


def edges(arc):
    """Output edges for the related pin rising, then falling."""
    first = "rise" if arc.sense == "positive_unate" else "fall"
    return first, OTHER[first]


def block(bench, tag, arc, state, slew, load, light, lead=False, apart=False):
    """Control lines, result names and the run of one transient. Delay and slew are read at the
    first crossings, so a leading pair moves only the energies. With apart, only the rise is timed
    here, and the fall in the transient of later."""
    levels = {pin: (state[pin], state[pin]) for pin in state}
    levels[arc.related] = (0, 1)
    loads = {pin: (load if pin == arc.output else light) for pin in bench.cell.outputs}
    lines, found = bench.setup(slew, levels, loads, 4 if lead else 2)
    run = Run(tag, arc, loads, tuple(found[-2:]), len(arcs_module.switched(bench.cell, arc.related, state)), apart)
    names = []
    for number, (edge, out_edge) in enumerate(zip(run.edges, edges(arc)), 1):
        if number == 1 or not apart:
            crossings, wanted = measures(bench, tag, number, arc, edge.edge, out_edge)
            lines += crossings
            names += wanted
        charges, wanted = power.measures(bench, tag, number, edge)
        lines += charges
        names += wanted
    return lines + ["destroy all"], names, run


def later(bench, tag, arc, state, slew, load, light):
    """Control lines, result names and edge of the related pin's fall in a transient of its own,
    which starts from the operating point, for an arc whose fall the rise before it moves. Its
    delay and slew (later_values) complete the run of block with apart."""
    levels = {pin: (state[pin], state[pin]) for pin in state}
    levels[arc.related] = (1, 0)
    loads = {pin: (load if pin == arc.output else light) for pin in bench.cell.outputs}
    lines, (edge,) = bench.setup(slew, levels, loads, 1, first="fall")
    crossings, names = measures(bench, tag, 2, arc, edge.edge, edges(arc)[1])
    output = bench.node(arc.output)
    reads, wanted = power.settle_measures(f"{tag}_o", edge)
    lines += crossings + reads + [f"meas tran {tag}_o{output} find v({output}) at={edge.end:.9g}", "destroy all"]
    return lines, names + wanted + [f"{tag}_o{output}"], edge


def measures(bench, tag, number, arc, in_edge, out_edge):
    """Control lines and result names of the delay and slew of one output edge, from the first
    crossings of the related pin and the output."""
    related, output = bench.node(arc.related), bench.node(arc.output)
    start = bench.level("input_threshold", in_edge)
    end = bench.level("output_threshold", out_edge)
    lower, upper = bench.level("slew_lower_threshold", out_edge), bench.level("slew_upper_threshold", out_edge)
    first, last = (lower, upper) if out_edge == "rise" else (upper, lower)
    return ([f"meas tran {tag}_d{number} trig v({related}) val={start:.6g} {in_edge}=1 "
             f"targ v({output}) val={end:.6g} {out_edge}=1",
             f"meas tran {tag}_t{number} trig v({output}) val={first:.6g} {out_edge}=1 "
             f"targ v({output}) val={last:.6g} {out_edge}=1"],
            [f"{tag}_d{number}", f"{tag}_t{number}"])


def tables(bench, run, found, place=""):
    """The table values of one transient, delay and slew in ns and energy in pJ, after checking
    that the output and the supplies settled in every window, and under settle the larger
    settle figure of its windows in pJ. With apart, the fall's delay and slew are not here."""
    vdd = bench.corner.vdd
    arc, tag, output = run.arc, run.tag, bench.node(run.arc.output)
    values, figures = {}, []
    for number, (edge, out_edge) in enumerate(zip(run.edges, edges(arc)), 1):
        rail = vdd if out_edge == "rise" else 0.0
        level = found[f"{tag}_b{number}{output}"]
        if abs(level - rail) > SETTLED * vdd:
            raise KatraceError(f"{bench.cell.name} {arc.output} is at {level:.4g} V, not within "
                               f"{SETTLED:.1%} of its {out_edge} rail before the next edge{place}")
        if number == 1 or not run.apart:
            values.update(crossing_values(bench, tag, number, arc, out_edge, found, place))
        # An event that switches two outputs is written half under each, so OpenSTA counts it once.
        values[f"{out_edge}_power"] = power.energy(bench, tag, number, edge, run.loads, found,
                                                   f"{place}, input {edge.edge}") / run.share
        figures.append(power.settled(bench, f"{tag}_k{number}", edge, found, f"{place}, input {edge.edge}"))
    values["settle"] = max(figures)
    return values


def crossing_values(bench, tag, number, arc, out_edge, found, place=""):
    """Delay and slew in ns of one output edge from its measures."""
    slew = found[f"{tag}_t{number}"] * 1e9 / bench.facts["slew_derate_from_library"]
    if slew <= 0:
        raise KatraceError(f"{bench.cell.name} {arc.output} has a {out_edge} transition of {slew:.4g} ns{place}")
    return {f"cell_{out_edge}": found[f"{tag}_d{number}"] * 1e9, f"{out_edge}_transition": slew}


def later_values(bench, tag, arc, edge, found, place=""):
    """Delay and slew in ns of the output edge that the related pin's fall gives in its own
    transient (see later), and under settle its settle figure in pJ, after checking that the
    output ends at its rail."""
    vdd, output, out_edge = bench.corner.vdd, bench.node(arc.output), edges(arc)[1]
    where = f"{place}, input fall from the operating point"
    level = found[f"{tag}_o{output}"]
    if abs(level - (vdd if out_edge == "rise" else 0.0)) > SETTLED * vdd:
        raise KatraceError(f"{bench.cell.name} {arc.output} is at {level:.4g} V, not within "
                           f"{SETTLED:.1%} of its {out_edge} rail at the end{where}")
    return {**crossing_values(bench, tag, 2, arc, out_edge, found, where),
            "settle": power.settled(bench, f"{tag}_o", edge, found, where)}


def slowest(per_state, names=TABLES):
    """Each timing table's value at one point, from the slowest side state that gives it."""
    per_state = list(per_state)
    return {name: arcs_module.worst(values[name] for values in per_state if name in values) for name in names}
