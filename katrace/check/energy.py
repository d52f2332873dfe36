# ------------------------------------------------------------------------------
# energy.py  energy per operation of the adder against ngspice
# ------------------------------------------------------------------------------
import argparse
import csv
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from katrace import KatraceError, corners, liberty, ngspice, project, readback
from katrace.check.path import MAPPED_AT, PERIOD_NS, PLACEMENT, SLEW_NS
from katrace.correlate import activity, deck, design, gate, leakage, replay, spef, sta_power, vcd, waves
from katrace.netlist import cell_set
from katrace.wire.tree import from_spef

# Bounds of the specification, each a share of the ngspice figure of its part
TOTAL_PCT     = 10.0
INTERNAL_PCT  = 5.0
SWITCHING_PCT = 10.0
LEAKAGE_PCT   = 10.0

OPTIONS = deck.OPTIONS

# A VCD tick, the most by which OpenSTA's averaging span may differ from a window, in s
SPAN_TOLERANCE = 1e-12

SCOPE  = "tb/dut"
VECTOR = ("tests", "cases", "adder4", "activity_short.txt")
FULL   = ("tests", "cases", "adder4", "activity.txt")
PARTS  = ("internal", "switching", "leakage", "total")

INSTANCE_FIELDS = ("instance", "cell", "supply_fj", "rising_fj", "leakage_fj", "internal_fj", "replay_fj",
                   "replay_leakage_fj", "sta_internal_fj", "sta_switching_fj", "sta_leakage_fj")
NET_FIELDS = ("net", "driver", "load_ff", "ngspice_edges", "zero_delay_edges", "glitch_edges", "sta_toggles",
              "switching_fj")


@dataclass
class Energy:
    """One corner's figures: the parts by source in J, the window's cycle count, and the rows."""
    parts:     dict
    cycles:    int
    instances: list
    nets:      list
    flop:      dict
    clock:     dict
    counts:    dict


# ------------------------------------------------------------------------------
# shares
# ------------------------------------------------------------------------------
def share(found, simulated, pct, part):
    """An error as a share of pct of the simulated figure."""
    if not (math.isfinite(simulated) and simulated > 0 and math.isfinite(found)):
        raise KatraceError(f"the {part} energy is {found!r} J against ngspice's {simulated!r} J")
    return abs(found - simulated) / (pct / 100 * simulated)


def shares(parts):
    """{part: share of its bound} of the four gated comparisons."""
    return {"total":     share(parts["sta"]["total"], parts["ngspice"]["total"], TOTAL_PCT, "total"),
            "internal":  share(parts["replay"]["internal"], parts["ngspice"]["internal"], INTERNAL_PCT, "internal"),
            "switching": share(parts["sta"]["switching"], parts["ngspice"]["switching"], SWITCHING_PCT,
                               "switching"),
            "leakage":   share(parts["replay"]["leakage"], parts["ngspice"]["leakage"], LEAKAGE_PCT, "leakage")}


def worst(found):
    """The part of the largest share, the first in PARTS order where two tie."""
    if not found:
        raise KatraceError("no part to judge")
    return max(found, key=lambda part: (found[part], -PARTS.index(part)))


# ------------------------------------------------------------------------------
# ngspice's parts
# ------------------------------------------------------------------------------
def loads(found, spef_path, stored):
    """{net: F} of every instance-driven net: the wire's capacitance and the Liberty capacitance of
    each receiver pin."""
    result = {}
    for net in found.nets.values():
        if net.driver[0] is None:
            continue
        farads = from_spef(spef_path, net.name).total_cap
        for instance, pin in net.loads:
            if instance is not None:
                farads += stored[found.instances[instance].cell]["pins"][pin]["capacitance"] * 1e-12
        result[net.name] = farads
    return result


def visited(found, states):
    """The (cell, state) pairs that the instances visit, for the operating points."""
    pairs = {}
    for instance, times in states.items():
        cell = found.instances[instance].cell
        for text in times:
            pairs[(cell, text)] = None
    return list(pairs)


def ngspice_parts(found, run, states, static):
    """ngspice's parts in J and per instance: the supply energy, the energy of the charge
    delivered into the instance's nets on rising edges, the leakage of its visited states from
    the operating points, and the internal part that is left."""
    vdd, rows = run.vdd, {}
    for name, instance in found.instances.items():
        nets = [net for pin, net in instance.pins.items() if found.nets[net].driver == (name, pin)]
        rising = sum(charge for net in nets for _, level, charge in run.charges[net] if level == 1)
        leaked = sum(static[(instance.cell, text)] * 1e-9 * seconds for text, seconds in states[name].items())
        supply = vdd * run.supply[name]
        rows[name] = {"supply": supply, "rising": vdd * rising, "leakage": leaked,
                      "internal": supply - vdd * rising - leaked}
    switching = sum(0.5 * vdd * abs(charge) for edges in run.charges.values() for _, _, charge in edges)
    parts = {"internal": sum(row["internal"] for row in rows.values()), "switching": switching,
             "leakage": sum(row["leakage"] for row in rows.values()),
             "total": sum(row["supply"] for row in rows.values())}
    return parts, rows


def sta_parts(power, seconds):
    """OpenSTA's design totals in J over a window of seconds."""
    return {part: getattr(power.total, part) * seconds for part in PARTS}


# ------------------------------------------------------------------------------
# activity checks
# ------------------------------------------------------------------------------
def net_traces(found, traces):
    """{net: Trace} of every net, each read at its driver pin or port."""
    return {name: traces[name if net.driver[0] is None else f"{net.driver[0]}/{net.driver[1]}"]
            for name, net in found.nets.items()}


def toggles_seen(found, nets, power, seconds):
    """{net: toggles that OpenSTA took from the VCD}. A net that ngspice shows toggling and
    OpenSTA reads with another count is an error."""
    result = {}
    for name in found.nets:
        if name not in power.activity:
            raise KatraceError(f"OpenSTA reports no activity of net {name}")
        result[name] = power.activity[name].density * seconds
        if abs(result[name] - len(nets[name].edges)) > 0.5:
            raise KatraceError(f"OpenSTA reads {result[name]:.3f} toggles of net {name} from the VCD, ngspice "
                               f"shows {len(nets[name].edges)}")
    return result


def glitches(nets, zero):
    """{net: (ngspice edges, zero-delay edges)}. A net that opens the window at another level
    than in the zero-delay run, or that has fewer ngspice edges or an odd count more, is an
    error, since a glitch adds edges in pairs."""
    result = {}
    for name, trace in nets.items():
        plain = zero[name]
        if trace.start != plain.start:
            raise KatraceError(f"net {name} opens the window at {trace.start} in ngspice and at {plain.start} in the "
                               f"zero-delay run")
        if len(trace.edges) < len(plain.edges) or (len(trace.edges) - len(plain.edges)) % 2:
            raise KatraceError(f"net {name}: ngspice shows {len(trace.edges)} edges, the zero-delay run "
                               f"{len(plain.edges)}")
        result[name] = (len(trace.edges), len(plain.edges))
    return result


def closed(nets, window):
    """Check that every net ends the window at the level it opened at, so that the energy stored
    on the wires is the same at both ends and each net's rising and falling edges pair up."""
    for name, trace in nets.items():
        if trace.level(window[1]) != trace.start:
            raise KatraceError(f"net {name} opens the window at {trace.start} and closes it at "
                               f"{trace.level(window[1])}")


def averaged(power, window, path):
    """Check that OpenSTA averaged a VCD over exactly the window's length, since its power times
    that length is the energy compared."""
    begin, end = power.span
    if abs(begin) > SPAN_TOLERANCE or abs(end - (window[1] - window[0])) > SPAN_TOLERANCE:
        raise KatraceError(f"OpenSTA averages {path} from {begin * 1e9:.6g} ns to {end * 1e9:.6g} ns, not over the "
                           f"{(window[1] - window[0]) * 1e9:.6g} ns of its window")


# ------------------------------------------------------------------------------
# flop clock energy
# ------------------------------------------------------------------------------
def flops(found, cells):
    return [name for name, instance in found.instances.items() if cells[instance.cell].ff]


def quiet(found, cells, traces, window):
    """Check that no flop's D or Q moves inside a window."""
    for name in flops(found, cells):
        cell = cells[found.instances[name].cell]
        for pin in (cell.ff["next_state"], *cell.outputs):
            edges = [edge for edge in traces[f"{name}/{pin}"].edges if window[0] < edge.time <= window[1]]
            if edges:
                raise KatraceError(f"{name}/{pin} moves at {edges[0].time * 1e9:.4f} ns in the idle cycle")


# ------------------------------------------------------------------------------
# run
# ------------------------------------------------------------------------------
def run(corner_name, library_path, mapped_library, header, netlists, out, vector_path, kit=None, options=OPTIONS):
    """The comparison at one corner under one activity vector. options are the transient options
    of the design run."""
    out = Path(out)
    cells = cell_set()
    seed, drawn = activity.read(vector_path)
    cycles = [activity.ports(cycle) for cycle in drawn]
    window = gate.window(PERIOD_NS, len(cycles))
    counted = len(cycles) - 2
    idle = ((activity.idle_from(drawn) + 0.25) * PERIOD_NS * 1e-9, window[1])
    seconds = window[1] - window[0]

    found, netlist = design.mapped(mapped_library, out / "map", cells)
    placement = spef.read_placement(project(PLACEMENT[0]).joinpath(*PLACEMENT[1:]), found)
    spef_path = spef.write(found, spef.route(found, placement), out / "adder4.spef")
    spef.check(spef_path, found)
    parsed = liberty.parse(library_path)
    stored = readback.stored(library_path, cells, parsed)

    # zero-delay activity
    zero, zero_vcd = gate.run(found, netlist, library_path, cycles, PERIOD_NS, out / "gate")

    # ngspice
    built, raw = deck.record(found, spef_path, corner_name, library_path, cycles, PERIOD_NS, SLEW_NS,
                             out / "deck", options, kit=kit, cells=cells, header=header, netlists=netlists,
                             parsed=parsed)
    data = waves.read_raw(raw)
    recorded = waves.read_run(raw, found, built, window, data)
    nets = net_traces(found, recorded.traces)
    closed(nets, window)
    quiet(found, cells, recorded.traces, idle)
    seen_vcd, idle_vcd = vcd_files(out, found, nets, window, idle)

    # OpenSTA
    powers = {}
    for name, path in (("zero", zero_vcd), ("seen", seen_vcd), ("idle", idle_vcd)):
        powers[name] = sta_power.run(out / f"sta_{name}", library_path, netlist, spef_path, path, SCOPE, PERIOD_NS,
                                     SLEW_NS, corner_name)
        sta_power.annotated(powers[name], found)
        averaged(powers[name], idle if name == "idle" else window, path)
    toggles = toggles_seen(found, nets, powers["seen"], seconds)
    edges = glitches(nets, zero)

    # replay and operating points
    net_loads = loads(found, spef_path, stored)
    replayed = replay.replay(found, cells, library_path, recorded.traces, net_loads, window, parsed)
    states = replayed.states
    pairs = [(cell, dict(state)) for cell, state in state_levels(visited(found, states))]
    static = leakage.leakage(pairs, corner_name, out / "leakage", header=header,
                             netlists=netlists, kit=kit, cells=cells)

    # parts
    measured, rows = ngspice_parts(found, recorded, states, static)
    parts = {"ngspice": measured,
             "replay": {"internal": sum(replayed.internal.values()), "switching": measured["switching"],
                        "leakage": sum(replayed.leakage.values())},
             "sta": sta_parts(powers["seen"], seconds),
             "zero": sta_parts(powers["zero"], seconds)}
    parts["replay"]["total"] = sum(parts["replay"][part] for part in ("internal", "switching", "leakage"))

    # flop clock energy in the idle cycle
    idle_run = waves.read_run(raw, found, built, idle, data)
    idle_replay = replay.replay(found, cells, library_path, idle_run.traces, net_loads, idle, parsed)
    _, idle_rows = ngspice_parts(found, idle_run, idle_replay.states, static)
    names = flops(found, cells)
    flop = {"ngspice": sum(idle_rows[name]["internal"] for name in names),
            "sta": sum(powers["idle"].instances[name][0] for name in names) * (idle[1] - idle[0]),
            "replay": sum(idle_replay.internal[name] for name in names)}

    # clock net
    clock = clock_energy(found, cells, recorded, powers["seen"], seconds, counted)

    instance_rows = []
    for name, instance in found.instances.items():
        row = rows[name]
        sta = powers["seen"].instances[name]
        instance_rows.append({"instance": name, "cell": instance.cell, "supply_fj": row["supply"] * 1e15,
                              "rising_fj": row["rising"] * 1e15, "leakage_fj": row["leakage"] * 1e15,
                              "internal_fj": row["internal"] * 1e15,
                              "replay_fj": replayed.internal[name] * 1e15,
                              "replay_leakage_fj": replayed.leakage[name] * 1e15,
                              "sta_internal_fj": sta[0] * seconds * 1e15, "sta_switching_fj": sta[1] * seconds * 1e15,
                              "sta_leakage_fj": sta[2] * seconds * 1e15})
    net_rows = []
    for name, net in found.nets.items():
        driver = "/".join(part for part in net.driver if part)
        net_rows.append({"net": name, "driver": driver,
                         "load_ff": net_loads[name] * 1e15 if name in net_loads else "",
                         "ngspice_edges": edges[name][0], "zero_delay_edges": edges[name][1],
                         "glitch_edges": edges[name][0] - edges[name][1], "sta_toggles": round(toggles[name], 3),
                         "switching_fj": sum(0.5 * recorded.vdd * abs(charge)
                                             for _, _, charge in recorded.charges.get(name, ())) * 1e15})
    counts = {"seed": seed, "vector_cycles": len(cycles), "uncovered": replayed.uncovered,
              "outside": replayed.outside, "events": len(replayed.rows),
              "excursion": excursion(recorded)}
    return Energy(parts, counted, instance_rows, net_rows, flop, clock, counts)


def clipped(trace, window):
    """A trace cut to a later window inside its own."""
    start, stop = window
    edges = [edge for edge in trace.edges if start < edge.time <= stop]
    return waves.Trace(trace.level(start), edges)


def vcd_files(out, found, nets, window, idle):
    """The VCDs of ngspice's activity over the window and over the idle cycle."""
    pins = gate.pins(found)
    whole = vcd.write(Path(out) / "ngspice.vcd", SCOPE, nets, *window, pins)
    cut = vcd.write(Path(out) / "idle.vcd", SCOPE, {name: clipped(trace, idle) for name, trace in nets.items()},
                    *idle, pins)
    return whole, cut


def state_levels(pairs):
    """[(cell, {pin: level})] of (cell, when) pairs, a when being pins joined by & with ! for low."""
    found = []
    for cell, text in pairs:
        levels = {}
        for word in text.split("&"):
            levels[word.lstrip("!")] = 0 if word.startswith("!") else 1
        found.append((cell, levels))
    return found


def excursion(recorded):
    """VDD times the charge that the drivers deliver beyond their nets' rising edges, in J: the
    glitches that never reach 50%, which neither the replay nor OpenSTA sees, so they stay in
    ngspice's internal part."""
    return recorded.vdd * sum(recorded.positive[net] - sum(charge for _, level, charge in edges if level == 1)
                              for net, edges in recorded.charges.items())


def clock_energy(found, cells, recorded, power, seconds, counted):
    """The clock net's energy a cycle in J, by ngspice's delivered charge and by OpenSTA. The
    clock net is the one net on the flops' clock pins, and an instance must drive it."""
    nets = {found.instances[name].pins[cells[found.instances[name].cell].clock] for name in flops(found, cells)}
    if len(nets) != 1:
        raise KatraceError(f"the flops' clock pins lie on {len(nets)} nets, not one")
    net = nets.pop()
    driver = found.nets[net].driver[0]
    if driver is None:
        raise KatraceError(f"the clock net {net} is driven by a port, whose energy OpenSTA does not count")
    simulated = sum(0.5 * recorded.vdd * abs(charge) for _, _, charge in recorded.charges[net])
    return {"net": net, "ngspice": simulated / counted, "sta": power.instances[driver][1] * seconds / counted}


# ------------------------------------------------------------------------------
# report
# ------------------------------------------------------------------------------
def figures(energy, corner_name):
    parts, cycles = energy.parts, energy.cycles
    found = shares(parts)
    top = worst(found)
    glitch = sum(row["glitch_edges"] for row in energy.nets)
    edges = sum(row["ngspice_edges"] for row in energy.nets)
    lines = [f"# {corner_name}: vector of {energy.counts['vector_cycles']} cycles (seed {energy.counts['seed']}), "
             f"{cycles} in the window, period {PERIOD_NS:g} ns, {energy.counts['events']} replayed events",
             "# part: ngspice, replay, OpenSTA with ngspice's activity, OpenSTA zero-delay, in fJ a cycle"]
    for part in PARTS:
        values = [parts[source][part] / cycles * 1e15 for source in ("ngspice", "replay", "sta", "zero")]
        lines.append(f"#   {part}: " + "  ".join(f"{value:.4f}" for value in values))
    lines.append(f"# glitch edges {glitch} of {edges} ngspice edges")
    for row in energy.nets:
        if row["glitch_edges"]:
            lines.append(f"#   {row['net']}: {row['glitch_edges']} of {row['ngspice_edges']}")
    lines += [f"# clock net {energy.clock['net']}: ngspice {energy.clock['ngspice'] * 1e15:.3f} fJ a cycle, "
              f"OpenSTA {energy.clock['sta'] * 1e15:.3f} fJ",
              f"# flop clock energy in the idle cycle: ngspice {energy.flop['ngspice'] * 1e15:.3f} fJ, "
              f"replay {energy.flop['replay'] * 1e15:.3f} fJ, OpenSTA {energy.flop['sta'] * 1e15:.3f} fJ",
              f"# charge that never reaches a 50% edge, at the supply: "
              f"{energy.counts['excursion'] / cycles * 1e15:.3f} fJ a cycle, part of ngspice's internal",
              f"# worst part: {top}",
              f"energy_per_op_fj = {parts['ngspice']['total'] / cycles * 1e15:.4f}",
              f"sta_per_op_fj = {parts['sta']['total'] / cycles * 1e15:.4f}",
              f"total_share = {found['total']:.4f}",
              f"internal_share = {found['internal']:.4f}",
              f"switching_share = {found['switching']:.4f}",
              f"leakage_share = {found['leakage']:.4f}",
              f"worst_share = {found[top]:.4f}",
              f"total_error_pct = {error_pct(parts['sta']['total'], parts['ngspice']['total']):.3f}",
              f"internal_error_pct = {error_pct(parts['replay']['internal'], parts['ngspice']['internal']):.3f}",
              f"switching_error_pct = {error_pct(parts['sta']['switching'], parts['ngspice']['switching']):.3f}",
              f"leakage_error_pct = {error_pct(parts['replay']['leakage'], parts['ngspice']['leakage']):.3f}",
              f"sta_leakage_error_pct = {error_pct(parts['sta']['leakage'], parts['ngspice']['leakage']):.3f}",
              f"zero_delay_pct = {error_pct(parts['zero']['total'], parts['sta']['total']):.3f}",
              f"glitch_share = {glitch / edges if edges else 0.0:.4f}",
              f"excursion_fj = {energy.counts['excursion'] / cycles * 1e15:.4f}",
              f"uncovered_edges = {energy.counts['uncovered']}",
              f"outside_lookups = {energy.counts['outside']}",
              f"clock_net_fj = {energy.clock['ngspice'] * 1e15:.4f}",
              f"clock_net_error_pct = {error_pct(energy.clock['sta'], energy.clock['ngspice']):.3f}",
              f"flop_clock_fj = {energy.flop['ngspice'] * 1e15:.4f}",
              f"flop_clock_error_pct = {error_pct(energy.flop['sta'], energy.flop['ngspice']):.3f}"]
    return lines


def error_pct(found, simulated):
    if not simulated:
        raise KatraceError(f"a figure of {found!r} J stands against ngspice's zero")
    return (found - simulated) / simulated * 100


def write_rows(out, energy):
    for name, fields, rows in (("instances.csv", INSTANCE_FIELDS, energy.instances),
                               ("nets.csv", NET_FIELDS, energy.nets)):
        with open(Path(out) / name, "w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=fields)
            writer.writeheader()
            writer.writerows(rows)


def full(out, vector_path):
    """The full vector at every corner on the committed libraries and the kit's models, the
    corners side by side. Returns {corner: lines}."""
    names = list(corners.CORNERS)
    mapped = project("libs") / f"katrace__{MAPPED_AT}.lib"

    def one(name):
        folder = Path(out) / name
        folder.mkdir(parents=True, exist_ok=True)
        found = run(name, project("libs") / f"katrace__{name}.lib", mapped, None, None, folder, vector_path)
        write_rows(folder, found)
        return figures(found, name)

    # Each corner runs its own ngspice process, so threads are enough to run them side by side.
    with ThreadPoolExecutor(min(len(names), ngspice.cores())) as pool:
        return dict(zip(names, pool.map(one, names)))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m katrace.check.energy",
                                     description="The adder's energy per operation against ngspice at one corner.")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--lib", help="default: build/lib/CORNER/katrace__CORNER.lib")
    parser.add_argument("--mapped-lib", help=f"library of the mapping, default: that of {MAPPED_AT} in build/lib")
    parser.add_argument("--netlists", default="build/netlists",
                        help="folder of the cells' netlists; empty to build them from the kit")
    parser.add_argument("--vector", default=str(Path(*VECTOR)))
    parser.add_argument("--full", action="store_true",
                        help=f"the vector {Path(*FULL)} at every corner, on libs/ and the kit's models")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR") or "build/check/energy")
    options = parser.parse_args(argv)
    try:
        if options.full:
            found = full(options.out, Path(*FULL))
            lines = [line for name in found for line in found[name]]
        else:
            if not options.corner:
                raise KatraceError("the corner is needed (SIGNOFF_CORNER or --corner)")
            library = Path(options.lib or f"build/lib/{options.corner}/katrace__{options.corner}.lib")
            mapped = Path(options.mapped_lib or f"build/lib/{MAPPED_AT}/katrace__{MAPPED_AT}.lib")
            for path in (library, mapped):
                if not path.is_file():
                    raise KatraceError(f"no {path}")
            if options.header is not None and not Path(options.header).is_file():
                raise KatraceError(f"no model header {options.header}")
            netlists = Path(options.netlists) if options.netlists else None
            if netlists is not None and not netlists.is_dir():
                raise KatraceError(f"no netlist folder {netlists}")
            out = Path(options.out)
            out.mkdir(parents=True, exist_ok=True)
            energy = run(options.corner, library, mapped, options.header, netlists, out, options.vector)
            lines = figures(energy, options.corner)
            write_rows(out, energy)
    except KatraceError as error:
        print(f"katrace.check.energy: error: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
