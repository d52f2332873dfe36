# ------------------------------------------------------------------------------
# tristate.py  enable and disable arcs of a three-state output
# ------------------------------------------------------------------------------
import itertools
import math

from katrace import KatraceError, ngspice
from katrace.characterise import arcs as arcs_module
from katrace.characterise import capacitance, power, timing
from katrace.characterise.arcs import driven
from katrace.characterise.bench import flat, FIRST_STEP, LARGEST_STEP, SETTLED, SETTLE_BASE, SETTLE_PAD

# Disable delay: Z is pulled towards the opposite rail through PULL_OHMS, and the delay ends
# where Z has left its driven rail by DISABLE_SHARE of the swing. Before the edge the driven
# level must lie within SAG_SHARE of its rail, so the pull moves the crossing little.
PULL_OHMS     = 1e6
DISABLE_SHARE = 0.1
SAG_SHARE     = 0.02

# The disable transient runs this many 10% times of the pull past the edge.
DISABLE_SPAN = 3.0

# Z is driven through this conductance from an outside source to measure its capacitance.
DRIVE_SIEMENS = 1e-2

# Preset of Z before an enable edge, as a conductance to the opposite rail. It comes on at
# PRESET_ON of the gap before the edge and goes off between the two shares of PRESET_OFF, just
# before the ramp, because a floating Z drifts while a stack node leaks onto it.
PRESET_SIEMENS = 1e-3
PRESET_ON      = 0.2
PRESET_OFF     = (0.97, 0.99)

# A load taken out, in pF, since a capacitor of zero is no element
TINY = 1e-9

DISABLE_TABLES = ("cell_rise", "cell_fall")
EDGE = {1: "rise", 0: "fall"}


def preset(bench, arc, edges, level, lead):
    """Control lines that hold the output at level before the first measured enable: from the
    start and, with a leading pair, again in the gap after its disable."""
    node = bench.node(arc.output)
    gaps = [(0.0, edges[0].start)]
    if lead:
        gaps.append((edges[1].ramp, edges[2].start))
    pairs = []
    for start, stop in gaps:
        on = start + PRESET_ON * (stop - start)
        off = [start + share * (stop - start) for share in PRESET_OFF]
        if not pairs:
            pairs = [(0.0, PRESET_SIEMENS), (off[0], PRESET_SIEMENS), (off[1], 0.0)]
        else:
            pairs += [(start, 0.0), (on, PRESET_SIEMENS), (off[0], PRESET_SIEMENS), (off[1], 0.0)]
    control = " ".join(f"{t:.9g} {g:.6g}" for t, g in pairs)
    return [flat(f"vpre_{node}", level * bench.corner.vdd), f"alter @vgpre_{node}[pwl] = [ {control} ]"]


def enable_block(bench, tag, arc, state, slew, load, light, lead=False):
    """One transient of a three-state arc in one side state: the related pin turns the driver
    on, with the output preset at the opposite rail, and off again, with no pull. The first enable
    edge is timed, from the operating point, and the energies of the measured two edges."""
    level = driven(bench.cell, arc, state)
    levels = {pin: (state[pin], state[pin]) for pin in state}
    levels[arc.related] = rising_enable(bench, arc)
    loads = {pin: (load if pin == arc.output else light) for pin in bench.cell.outputs}
    lines, found = bench.setup(slew, levels, loads, 4 if lead else 2)
    lines = lines[:-1] + preset(bench, arc, found, 1 - level, lead) + lines[-1:]
    run = timing.Run(tag, arc, loads, tuple(found[-2:]))
    crossings, names = timing.measures(bench, tag, 1, arc, found[0].edge, EDGE[level])
    lines += crossings
    for number, edge in enumerate(run.edges, 1):
        charges, wanted = power.measures(bench, tag, number, edge)
        lines += charges
        names += wanted
    return lines + ["destroy all"], names, run


def enable_tables(bench, run, state, found, place=""):
    """The enable edge's delay and slew in ns, under the driven level's tables, and the energies
    in pJ: the enable's under the same edge's power table, the disable's under the other's."""
    arc, tag, output = run.arc, run.tag, bench.node(run.arc.output)
    vdd, derate = bench.corner.vdd, bench.facts["slew_derate_from_library"]
    level = driven(bench.cell, arc, state)
    out_edge = EDGE[level]
    volts = found[f"{tag}_b1{output}"]
    if abs(volts - level * vdd) > SETTLED * vdd:
        raise KatraceError(f"{bench.cell.name} {arc.output} is at {volts:.4g} V, not within {SETTLED:.1%} of its "
                           f"{out_edge} rail after the enable{place}")
    start = found[f"{tag}_a1{output}"]
    if abs(start - (1 - level) * vdd) > SETTLED * vdd:
        raise KatraceError(f"{bench.cell.name} {arc.output} starts the enable at {start:.4g} V, not at the "
                           f"opposite rail{place}")
    slew = found[f"{tag}_t1"] * 1e9 / derate
    if slew <= 0:
        raise KatraceError(f"{bench.cell.name} {arc.output} has a {out_edge} transition of {slew:.4g} ns{place}")
    other = EDGE[1 - level]
    values = {f"cell_{out_edge}": found[f"{tag}_d1"] * 1e9, f"{out_edge}_transition": slew}
    figures = []
    for number, (edge, name) in enumerate(zip(run.edges, (out_edge, other)), 1):
        values[f"{name}_power"] = power.energy(bench, tag, number, edge, run.loads, found,
                                               f"{place}, input {edge.edge}")
        figures.append(power.settled(bench, f"{tag}_k{number}", edge, found, f"{place}, input {edge.edge}"))
    values["settle"] = max(figures)
    return values


def disable_block(bench, tag, arc, state, slew, load, light):
    """One transient of a disable arc, which starts from the operating point with the driver on
    against the pull. The related pin turns it off, and the delay runs from its edge to where the
    output has left the driven rail by DISABLE_SHARE of the swing."""
    level = driven(bench.cell, arc, state)
    vdd = bench.corner.vdd
    levels = {pin: (state[pin], state[pin]) for pin in state}
    levels[arc.related] = tuple(reversed(rising_enable(bench, arc)))
    loads = {pin: (load if pin == arc.output else light) for pin in bench.cell.outputs}
    lines, (off,) = bench.setup(slew, levels, loads, 1, first="fall")
    node = bench.node(arc.output)
    stop = max(off.end, off.ramp + DISABLE_SPAN * decay(load) + SETTLE_BASE)
    lines = lines[:-1] + [flat(f"vpull_{node}", (1 - level) * vdd), flat(f"vgpull_{node}", 1 / PULL_OHMS),
                          f"tran {stop / FIRST_STEP:.6g} {stop:.6g} 0 {stop / LARGEST_STEP:.6g}"]
    out_edge = EDGE[1 - level]
    target = (level - DISABLE_SHARE) * vdd if level else DISABLE_SHARE * vdd
    start = bench.level("input_threshold", off.edge)
    # No settle check closes this window. Z is still moving under the pull when the transient
    # stops, by design, and the delay ends at the crossing before that.
    lines += [f"meas tran {tag}_v find v({node}) at={ngspice.before(off.start):.9g}",
              f"meas tran {tag}_d trig v({bench.node(arc.related)}) val={start:.6g} {off.edge}=1 "
              f"targ v({node}) val={target:.6g} {out_edge}=1", "destroy all"]
    return lines, [f"{tag}_v", f"{tag}_d"], timing.Run(tag, arc, loads, (off,))


def disable_tables(bench, run, state, found, place=""):
    """The disable delay in ns, under cell_fall where the output left the high rail and cell_rise
    where it left the low one."""
    level = driven(bench.cell, run.arc, state)
    vdd = bench.corner.vdd
    volts = found[f"{run.tag}_v"]
    if abs(volts - level * vdd) > SAG_SHARE * vdd:
        raise KatraceError(f"{bench.cell.name} {run.arc.output} is driven to {volts:.4g} V against the pull, not "
                           f"within {SAG_SHARE:.0%} of its rail, before the disable{place}")
    delay = found[f"{run.tag}_d"] * 1e9
    if delay <= 0:
        raise KatraceError(f"{bench.cell.name} {run.arc.output} leaves its rail {delay:.4g} ns after the disable"
                           f"{place}")
    return {f"cell_{EDGE[1 - level]}": delay}


def off_states(cell, output):
    """The input states in which the output's driver is off."""
    pair = arcs_module.trees(cell)[output]
    found = []
    for levels in itertools.product((0, 1), repeat=len(cell.inputs)):
        state = dict(zip(cell.inputs, levels))
        if arcs_module.level(pair, state) is None:
            found.append(state)
    return found


def capacitance_block(bench, tag, output, state, slew, light):
    """The output, its driver off, is driven from an outside source through a conductance, rising
    and then falling; the source's charge over each edge. The load is taken out."""
    levels = {pin: (state[pin], state[pin]) for pin in state}
    loads = {pin: (TINY if pin == output else light) for pin in bench.cell.outputs}
    lines, edges = bench.setup(slew, levels, loads)
    rise, fall = edges
    node, vdd = bench.node(output), bench.corner.vdd
    stop = bench.window(slew, max(loads.values()))[-1]
    ramp = " ".join(f"{t:.9g} {v:.6g}" for t, v in ((0, 0), (rise.start, 0), (rise.ramp, vdd), (fall.start, vdd),
                                                     (fall.ramp, 0)))
    lines = lines[:-1] + [f"alter @vpre_{node}[pwl] = [ {ramp} ]", flat(f"vgpre_{node}", DRIVE_SIEMENS)] + lines[-1:]
    lines += [f"meas tran {tag}_qr integ i(vpre_{node}) from={rise.start:.9g} to={fall.start:.9g}",
              f"meas tran {tag}_qf integ i(vpre_{node}) from={fall.start:.9g} to={stop:.9g}"]
    reads, names = capacitance.settle_measures(tag, edges)
    return lines + reads + ["destroy all"], [f"{tag}_qr", f"{tag}_qf"] + names, edges


def rising_enable(bench, arc):
    """The related pin's levels, low then high, for a driver that its rise turns on."""
    enabling = "positive_unate" if arc.type == "three_state_enable" else "negative_unate"
    if arc.sense != enabling:
        raise KatraceError(f"{bench.cell.name}: {arc.related} turns {arc.output} on by its fall, which katrace "
                           f"does not characterise")
    return (0, 1)


def decay(load):
    """Time for the pull to move the output by DISABLE_SHARE of the swing from its rail, in s,
    with room for the output's own capacitance."""
    return -PULL_OHMS * (load * 1e-12 + SETTLE_PAD) * math.log(1 - DISABLE_SHARE)
