#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# settle_study.py  settle figure of every arc against the settle length
# ------------------------------------------------------------------------------
import argparse
import sys
from dataclasses import replace
from pathlib import Path

from katrace import KatraceError, corners, ngspice
from katrace.characterise import power, timing, tristate
from katrace.characterise.arcs import arcs, when
from katrace.characterise.bench import Bench
from katrace.kit import Kit
from katrace.netlist import cell_set, write

OHMS = (100e3, 200e3, 300e3, 400e3)


def case(task):
    """Settle figures of every window of one arc and state, at one slew and settle, at the largest load."""
    cell_name, corner_name, ohms, slew, number, state_number, job = task
    cell, corner = cell_set()[cell_name], corners.corner(corner_name)
    bench = Bench(cell, corner, job["facts"], Path(job["netlist"]), job["models"], tuple(job["ports"]), ohms=ohms)
    index = job["facts"]["index"][cell_name]
    arc = arcs(cell)[number]
    state = arc.states[state_number]
    block = tristate.enable_block if arc.type == "three_state_enable" else timing.block
    lines, names, run = block(bench, "p0", arc, state, slew, index["load"][-1], index["load"][0])
    stem = f"{cell_name}.{corner_name}.{ohms:g}.{slew:g}.{number}.{state_number}"
    found = ngspice.measure(bench.transient(lines), names, ngspice.run_folder(job["build"]), stem)
    rows = []
    for edge_number, edge in enumerate(run.edges, 1):
        early, late, joules = power.settle(corner.vdd, f"p0_k{edge_number}", edge, found)
        rows.append({"cell": cell_name, "corner": corner_name, "ohms": ohms, "slew": slew, "edge": edge.edge,
                     "arc": f"{arc.related} to {arc.output} ({arc.type}) when {when(state)}",
                     "early": early, "late": late, "fJ": joules * 1e3})
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Settle figure of every arc and state against the settle length.")
    parser.add_argument("--build", default="build/study")
    parser.add_argument("--jobs", type=int)
    parser.add_argument("--corners", nargs="+", default=list(corners.CORNERS))
    options = parser.parse_args(argv)
    kit = Kit()
    tasks = []
    for corner_name in options.corners:
        corner = corners.corner(corner_name)
        facts = kit.facts(corner.header, list(cell_set()), cache=Path(options.build) / "kit" / f"{corner.header}.json")
        for cell_name, cell in cell_set().items():
            job = {"facts": facts, "netlist": str(write(cell, kit, Path(options.build) / "netlists")),
                   "models": kit.models(corner.process), "ports": list(kit.twin(cell_name)["ports"]),
                   "build": options.build}
            slews = facts["index"][cell_name]["slew"]
            for number, arc in enumerate(arcs(cell)):
                if arc.type == "three_state_disable":
                    continue
                for state_number in range(len(arc.states)):
                    for ohms in OHMS:
                        tasks += [(cell_name, corner_name, ohms, slew, number, state_number, job)
                                  for slew in (slews[0], slews[-1])]
    try:
        rows = [row for found in ngspice.pool(tasks, case, options.jobs, options.build) for row in found]
    except KatraceError as error:
        print(f"settle_study: error: {error}", file=sys.stderr)
        return 1

    # largest figure of each cell and corner at each settle
    print(f"{'cell':<9} {'corner':<13} " + " ".join(f"{ohms / 1e3:>7.0f}k" for ohms in OHMS) + "   (fJ)")
    for cell_name in cell_set():
        for corner_name in options.corners:
            mine = [row for row in rows if (row["cell"], row["corner"]) == (cell_name, corner_name)]
            largest = [max(row["fJ"] for row in mine if row["ohms"] == ohms) for ohms in OHMS]
            print(f"{cell_name.split('__')[1]:<9} {corner_name:<13} " + " ".join(f"{value:>8.4f}" for value in largest))

    # the windows of largest figure at each settle
    for ohms in OHMS:
        print(f"\nlargest at {ohms / 1e3:.0f} kohm")
        for row in sorted((row for row in rows if row["ohms"] == ohms), key=lambda row: -row["fJ"])[:5]:
            print(f"  {row['fJ']:8.4f} fJ  {row['cell'].split('__')[1]} {row['corner']} slew {row['slew']:g} ns "
                  f"{row['arc']}, input {row['edge']}: {row['early'] * 1e9:.4g} nA, then {row['late'] * 1e9:.4g} nA")
    return 0


if __name__ == "__main__":
    sys.exit(main())
