# ------------------------------------------------------------------------------
# path.py  whole-path delay of the adder against ngspice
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
from katrace.correlate import deck, design, spef, sta, vector
from katrace.netlist import cell_set
from katrace.wire import solve, tree as wire_tree

# Timing set-up, the same at every corner. The period leaves the ss path (about 4.1 ns)
# settled well before the capturing edge.
PERIOD_NS = 10.0
SLEW_NS   = 0.1
MAPPED_AT = "tt_025C_1v80"

# Bounds of the specification: the whole path within 10% of ngspice, the wire solver within
# 5% or 2 ps of it, and two nets of the path or more with 20 ps of wire delay.
PATH_PCT   = 10.0
WIRE_PCT   = 5.0
WIRE_PS    = 2.0
WIRE_FLOOR = 20.0
WIRE_NETS  = 2

# The side state of each arc is taken from its first and from its last state in turn, and the
# slower path of the two is the one compared, because a table without a when holds the slowest.
OPTIONS = (0, 1)

# Driver-pin levels that fit the solver's ramp, as shares of the swing
FIT = (0.2, 0.8)

PLACEMENT = ("tests", "cases", "adder4", "placement.csv")
FIELDS = ("kind", "name", "from", "to", "sta_ps", "ngspice_ps", "solver_ps", "error_pct", "share")


@dataclass(frozen=True)
class Timed:
    """One corner's comparison: the STA report, the ngspice times of the slower vector and the
    sensitised stages of that vector, both options' path delays, and the solver's wire delays."""
    report:  object
    times:   dict
    chosen:  int
    options: dict
    stages:  list
    solver:  dict


# ------------------------------------------------------------------------------
# shares
# ------------------------------------------------------------------------------
def path_share(timed_ns, simulated_ns, pct=PATH_PCT):
    """The path's error as a share of the bound."""
    if not simulated_ns > 0:
        raise KatraceError(f"the ngspice path delay is {simulated_ns:g} ns, not above zero")
    return abs(timed_ns - simulated_ns) / (pct / 100 * simulated_ns)


def wire_share(solved_ps, simulated_ps, pct=WIRE_PCT, floor=WIRE_PS):
    """A wire delay's error as a share of 5% or 2 ps, whichever is larger."""
    return abs(solved_ps - simulated_ps) / max(pct / 100 * abs(simulated_ps), floor)


def slower(delays):
    """The option of the longest path delay in {option: ns}, the lower option where two tie."""
    if not delays:
        raise KatraceError("no vector was simulated")
    return max(delays, key=lambda option: (delays[option], -option))


def wire_nets(rows, floor=WIRE_FLOOR):
    """How many wires carry floor ps or more of ngspice delay."""
    return sum(row["ngspice_ps"] >= floor for row in rows)


def worst(rows, key="share"):
    """The row of the largest key."""
    rows = list(rows)
    if not rows:
        raise KatraceError("no row to judge")
    return max(rows, key=lambda row: row[key])


# ------------------------------------------------------------------------------
# measures
# ------------------------------------------------------------------------------
def measures(report, launch_ns):
    """A measure at every pin of the path on its edge after the launching clock edge, and the
    driver pins' crossings of the fitting levels."""
    found = []
    for number, point in enumerate(report.points):
        after = launch_ns - PERIOD_NS / 4 if number == 0 else launch_ns
        found.append(deck.Measure(f"p{number}", point.pin, point.edge, after))
    drivers = {wire.driver for wire in report.wires}
    for number, point in enumerate(report.points):
        if point.pin in drivers:
            for level in FIT:
                found.append(deck.Measure(f"p{number}_{round(level * 100)}", point.pin, point.edge, launch_ns, level))
    return found


def arrivals(report, times):
    """Each path point's ngspice crossing in ns from the launching clock pin's."""
    start = times["p0"]
    return [times[f"p{number}"] - start for number in range(len(report.points))]


# ------------------------------------------------------------------------------
# comparison
# ------------------------------------------------------------------------------
def stage_rows(report, times):
    """STA against ngspice for each cell stage and each wire of the path, in ps."""
    index = {point.pin: number for number, point in enumerate(report.points)}
    at = arrivals(report, times)
    rows = []
    for stage in report.stages:
        start, end = index[f"{stage.instance}/{stage.from_pin}"], index[f"{stage.instance}/{stage.to_pin}"]
        simulated = (at[end] - at[start]) * 1e3
        rows.append({"kind": "stage", "name": stage.instance, "from": f"{stage.from_pin} {stage.from_edge}",
                     "to": f"{stage.to_pin} {stage.to_edge}", "sta_ps": stage.delay * 1e3,
                     "ngspice_ps": simulated, "solver_ps": "",
                     "error_pct": (stage.delay * 1e3 - simulated) / simulated * 100,
                     "share": path_share(stage.delay, simulated / 1e3)})
    return rows


def wire_rows(report, times, solver):
    rows = []
    index = {point.pin: number for number, point in enumerate(report.points)}
    for wire in report.wires:
        simulated = (times[f"p{index[wire.load]}"] - times[f"p{index[wire.driver]}"]) * 1e3
        solved = solver[wire.net] * 1e12
        rows.append({"kind": "wire", "name": wire.net, "from": wire.driver, "to": wire.load,
                     "sta_ps": wire.delay * 1e3, "ngspice_ps": simulated, "solver_ps": solved,
                     "error_pct": (solved - simulated) / simulated * 100 if simulated else math.inf,
                     "share": wire_share(solved, simulated)})
    return rows


def solver_delays(report, times, spef_path, instances, vdd):
    """Each wire's delay from the driver pin to the load pin by the solver, in s, with the root
    driven by a ramp through ngspice's fitting crossings of the driver pin and no driver
    resistance, and each receiver's Liberty pin capacitance at its pin."""
    index = {point.pin: number for number, point in enumerate(report.points)}
    found = {}
    for wire in report.wires:
        tree = wire_tree.from_spef(spef_path, wire.net)
        caps = dict(tree.caps)
        for pin, farads in pin_loads(tree, instances).items():
            caps[pin] = caps.get(pin, 0.0) + farads
        tree = wire_tree.Tree(tree.name, tree.root, tree.resistors, caps)
        number = index[wire.driver]
        low, high = (times[f"p{number}_{round(level * 100)}"] for level in FIT)
        ramp = abs(high - low) * 1e-9 / (FIT[1] - FIT[0])
        solution = solve.solve(tree, solve.Drive(0.0, ramp, vdd))
        node = wire.load.replace("/", ":")
        if node not in solution.from_root:
            raise KatraceError(f"net {wire.net}: the solver has no node {node} for {wire.load}")
        found[wire.net] = solution.from_root[node]
    return found


def pin_loads(tree, instances):
    """{pin node: F} of the Liberty capacitance of each receiver pin of a tree, from
    {instance: stored tables of its cell}."""
    found = {}
    for node in tree.nodes:
        if ":" not in node or node == tree.root:
            continue
        instance, pin = node.split(":", 1)
        cell = instances.get(instance)
        if cell is None:
            continue
        found[node] = cell["pins"][pin]["capacitance"] * 1e-12
    return found


def outside(report, stored):
    """Stage inputs and outputs of the path that lie outside their table's index: (text) each."""
    points = {point.pin: point for point in report.points}
    found = []
    for stage in report.stages:
        tables = arc_tables(stored[stage.cell], stage)
        slew = points[f"{stage.instance}/{stage.from_pin}"].slew
        load = points[f"{stage.instance}/{stage.to_pin}"].load
        for name, table in tables.items():
            slews, loads = table["index_1"], table["index_2"]
            if not slews[0] <= slew <= slews[-1]:
                found.append(f"{stage.instance} {stage.from_pin} slew {slew:.5g} ns outside {name} "
                             f"{slews[0]:g} to {slews[-1]:g}")
            if load is None or not loads[0] <= load <= loads[-1]:
                found.append(f"{stage.instance} {stage.to_pin} load {load} pF outside {name} "
                             f"{loads[0]:g} to {loads[-1]:g}")
    return found


def arc_tables(stored, stage):
    """The delay and slew tables of the stage's timing group, found by pins, sense and when."""
    found = [arc for arc in stored["arcs"] if arc["related"] == stage.from_pin and arc["output"] == stage.to_pin
             and arc["sense"] == stage.sense and arc["when"] == stage.when]
    if len(found) != 1:
        raise KatraceError(f"{stage.instance}: {len(found)} timing groups of {stage.cell} from {stage.from_pin} to "
                           f"{stage.to_pin} with sense {stage.sense} and when {stage.when}, not one")
    kind = "rise" if stage.to_edge == "rise" else "fall"
    return {name: table for name, table in found[0]["tables"].items()
            if name in (f"cell_{kind}", f"{kind}_transition")}


# ------------------------------------------------------------------------------
# run
# ------------------------------------------------------------------------------
def run(corner_name, library_path, mapped_library, header, netlists, out, jobs=None, options=deck.OPTIONS):
    """The comparison at one corner: map, route, time, simulate both vectors and solve the wires.
    options are the transient options of the decks."""
    corner = corners.corner(corner_name)
    out = Path(out)
    cells = cell_set()
    found, netlist = design.mapped(mapped_library, out / "map", cells)
    placement = spef.read_placement(project(PLACEMENT[0]).joinpath(*PLACEMENT[1:]), found)
    spef_path = spef.write(found, spef.route(found, placement), out / "adder4.spef")
    spef.check(spef_path, found)
    report = sta.run(out / "sta", Path(library_path), netlist, PERIOD_NS, SLEW_NS, spef_path, corner_name)
    parsed = liberty.parse(library_path)
    stages = [vector.Stage(stage.instance, stage.from_pin, stage.to_pin, stage.from_edge, stage.to_edge)
              for stage in report.stages]
    launch = deck.launch_time(PERIOD_NS)
    wanted = measures(report, launch)
    def simulated(option):
        cycles, sensitised = vector.vector(found, cells, stages, option)
        times, _ = deck.simulate(found, spef_path, corner_name, library_path, cycles, PERIOD_NS, SLEW_NS, wanted,
                                 out / f"deck{option}", header=header, netlists=netlists, parsed=parsed,
                                 options=options)
        return times, sensitised

    # Each deck runs in its own ngspice process, so threads are enough to run them side by side.
    with ThreadPoolExecutor(min(len(OPTIONS), ngspice.cores(jobs))) as pool:
        results = dict(zip(OPTIONS, pool.map(simulated, OPTIONS)))
    delays = {option: arrivals(report, times)[-1] for option, (times, _) in results.items()}
    chosen = slower(delays)
    times, sensitised = results[chosen]
    stored = readback.stored(library_path, cells, parsed)
    solver = solver_delays(report, times, spef_path, stored_pins(stored, found), corner.vdd)
    return Timed(report, times, chosen, delays, sensitised, solver), stored


def stored_pins(stored, found):
    """{instance: stored tables of its cell} for the pin capacitance of every instance."""
    return {name: stored[instance.cell] for name, instance in found.instances.items()}


def figures(timed, stored):
    report = timed.report
    simulated = timed.options[timed.chosen]
    stages = stage_rows(report, timed.times)
    wires = wire_rows(report, timed.times, timed.solver)
    lines = [f"# path {report.start} to {report.end}, {len(report.stages)} stages, STA {report.delay:.5f} ns, "
             f"ngspice {simulated:.5f} ns (vector {timed.chosen}; the other gave "
             f"{timed.options[1 - timed.chosen]:.5f} ns)"]
    for entry in timed.stages:
        lines.append(f"#   {entry.stage.instance} {entry.stage.from_pin} to {entry.stage.to_pin}: {entry.sense}, "
                     f"when {entry.when or 'none'}, state " +
                     "&".join(f"{pin}={level}" for pin, level in sorted(entry.state.items())))
    lines.append("# stage: from, to, STA ps, ngspice ps, error %")
    for row in stages:
        lines.append(f"#   {row['name']} {row['from']} -> {row['to']}: {row['sta_ps']:.2f}  {row['ngspice_ps']:.2f}  "
                     f"{row['error_pct']:+.2f}")
    lines.append("# wire: driver, load, STA ps, ngspice ps, solver ps, solver error %")
    for row in wires:
        lines.append(f"#   {row['name']} {row['from']} -> {row['to']}: {row['sta_ps']:.2f}  {row['ngspice_ps']:.2f}  "
                     f"{row['solver_ps']:.2f}  {row['error_pct']:+.2f}")
    away = outside(report, stored)
    lines += [f"# outside the index: {text}" for text in away]
    top = worst(stages, "share")
    lines += [f"# worst stage {top['name']} {top['from']} -> {top['to']}: {top['error_pct']:+.2f}%",
              f"# SDF written and read back, {report.annotated} arcs annotated",
              f"sta_ns = {report.delay:.5f}",
              f"ngspice_ns = {simulated:.5f}",
              f"error_pct = {(report.delay - simulated) / simulated * 100:.3f}",
              f"delay_share = {path_share(report.delay, simulated):.4f}",
              f"stage_worst_pct = {abs(top['error_pct']):.3f}",
              f"wire_nets_20ps = {wire_nets(wires)}",
              f"wire_solver_share = {worst(wires)['share']:.4f}",
              f"wire_sta_worst_ps = {max(abs(row['sta_ps'] - row['ngspice_ps']) for row in wires):.3f}",
              f"outside_index = {len(away)}"]
    return lines, stages + wires


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m katrace.check.path",
                                     description="OpenSTA's worst path of the adder against ngspice at one corner.")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--lib", help="default: build/lib/CORNER/katrace__CORNER.lib")
    parser.add_argument("--mapped-lib", help=f"library of the mapping, default: that of {MAPPED_AT} in build/lib")
    parser.add_argument("--netlists", default="build/netlists")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR") or "build/check/path")
    options = parser.parse_args(argv)
    try:
        if not options.corner or not options.header:
            raise KatraceError("the corner and its model header are needed (SIGNOFF_CORNER, SIGNOFF_HEADER or "
                               "--corner, --header)")
        library = Path(options.lib or f"build/lib/{options.corner}/katrace__{options.corner}.lib")
        mapped = Path(options.mapped_lib or f"build/lib/{MAPPED_AT}/katrace__{MAPPED_AT}.lib")
        for path in (library, mapped, Path(options.header)):
            if not path.is_file():
                raise KatraceError(f"no {path}")
        out = Path(options.out)
        timed, stored = run(options.corner, library, mapped, Path(options.header), Path(options.netlists), out)
        lines, rows = figures(timed, stored)
    except KatraceError as error:
        print(f"katrace.check.path: error: {error}", file=sys.stderr)
        return 1
    with open(out / "path.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=FIELDS)
        writer.writeheader()
        writer.writerows(rows)
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
