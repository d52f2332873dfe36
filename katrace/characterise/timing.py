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
    and share the count of outputs that the event switches, among which its energy is split."""
    tag:   str
    arc:   object
    loads: dict
    edges: tuple
    share: int = 1


def edges(arc):
    """Output edges for the related pin rising, then falling."""
    first = "rise" if arc.sense == "positive_unate" else "fall"
    return first, OTHER[first]


def block(bench, tag, arc, state, slew, load, light, lead=False):
    """Control lines, result names and the run of one transient."""
    levels = {pin: (state[pin], state[pin]) for pin in state}
    levels[arc.related] = (0, 1)
    loads = {pin: (load if pin == arc.output else light) for pin in bench.cell.outputs}
    lines, found = bench.setup(slew, levels, loads, 4 if lead else 2)
    run = Run(tag, arc, loads, tuple(found[-2:]), len(arcs_module.switched(bench.cell, arc.related, state)))
    names = []
    for number, (edge, out_edge) in enumerate(zip(run.edges, edges(arc)), 1):
        crossings, wanted = measures(bench, tag, number, arc, edge.edge, out_edge)
        lines += crossings
        names += wanted
        charges, wanted = power.measures(bench, tag, number, edge)
        lines += charges
        names += wanted
    return lines + ["destroy all"], names, run


def measures(bench, tag, number, arc, in_edge, out_edge, after=None):
    """Control lines and result names of the delay and slew of one output edge, from the first
    crossings of the related pin and the output, or the first after a given time."""
    related, output = bench.node(arc.related), bench.node(arc.output)
    delay = "" if after is None else f" td={after:.9g}"
    start = bench.level("input_threshold", in_edge)
    end = bench.level("output_threshold", out_edge)
    lower, upper = bench.level("slew_lower_threshold", out_edge), bench.level("slew_upper_threshold", out_edge)
    first, last = (lower, upper) if out_edge == "rise" else (upper, lower)
    return ([f"meas tran {tag}_d{number} trig v({related}) val={start:.6g}{delay} {in_edge}=1 "
             f"targ v({output}) val={end:.6g}{delay} {out_edge}=1",
             f"meas tran {tag}_t{number} trig v({output}) val={first:.6g}{delay} {out_edge}=1 "
             f"targ v({output}) val={last:.6g}{delay} {out_edge}=1"],
            [f"{tag}_d{number}", f"{tag}_t{number}"])


def tables(bench, run, found, place=""):
    """The table values of one transient, delay and slew in ns and energy in pJ, after checking
    that the output settled."""
    vdd, derate = bench.corner.vdd, bench.facts["slew_derate_from_library"]
    arc, tag, output = run.arc, run.tag, bench.node(run.arc.output)
    values = {}
    for number, (edge, out_edge) in enumerate(zip(run.edges, edges(arc)), 1):
        rail = vdd if out_edge == "rise" else 0.0
        level = found[f"{tag}_b{number}{output}"]
        if abs(level - rail) > SETTLED * vdd:
            raise KatraceError(f"{bench.cell.name} {arc.output} is at {level:.4g} V, not within "
                               f"{SETTLED:.1%} of its {out_edge} rail before the next edge{place}")
        values[f"cell_{out_edge}"] = found[f"{tag}_d{number}"] * 1e9
        slew = found[f"{tag}_t{number}"] * 1e9 / derate
        if slew <= 0:
            raise KatraceError(f"{bench.cell.name} {arc.output} has a {out_edge} transition of {slew:.4g} ns{place}")
        values[f"{out_edge}_transition"] = slew
        # An event that switches two outputs is written half under each, so OpenSTA counts it once.
        values[f"{out_edge}_power"] = power.energy(bench, tag, number, edge, run.loads, found,
                                                   f"{place}, input {edge.edge}") / run.share
    return values


def slowest(per_state, names=TABLES):
    """Each timing table's value at one point, from the slowest side state that gives it."""
    per_state = list(per_state)
    return {name: arcs_module.worst(values[name] for values in per_state if name in values) for name in names}
