#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# energy_convergence.py  energy and delay against the transient options
# ------------------------------------------------------------------------------
import argparse
import re
import sys
import time
from pathlib import Path

from katrace import KatraceError, corners, ngspice
from katrace.characterise import timing
from katrace.characterise.arcs import arcs
from katrace.characterise.bench import Bench
from katrace.kit import Kit
from katrace.netlist import cell_set, write

CELLS   = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_8")
CORNERS = ("ff_n40C_1v95", "ss_125C_1v62")

# Each variant changes the chosen set as its label says. The reference keeps abstol at 1e-12 and
# trtol at ngspice's 7, since reltol 1e-6 with a smaller abstol or trtol stops on a time step
# too small at the first breakpoint.
BASE = {"method": "trap", "reltol": "3e-3", "abstol": "1e-12", "chgtol": "1e-16", "trtol": "1e-3"}
VARIANTS = [
    ("chosen",       {}),
    ("reltol 1e-3",  {"reltol": "1e-3"}),
    ("reltol 3e-4",  {"reltol": "3e-4"}),
    ("reltol 1e-4",  {"reltol": "1e-4"}),
    ("reltol 1e-5",  {"reltol": "1e-5"}),
    ("chgtol 1e-18", {"chgtol": "1e-18"}),
    ("abstol 1e-13", {"abstol": "1e-13"}),
    ("step /50",     {"step": 50}),
    ("reference",    {"reltol": "1e-6", "chgtol": "1e-18", "trtol": "7", "step": 50}),
]
LARGEST_STEP = 5


def options_of(change):
    chosen = {**BASE, **{key: value for key, value in change.items() if key != "step"}}
    return " ".join(f"{key}={value}" for key, value in chosen.items()), change.get("step", LARGEST_STEP)


def case(task):
    """Delay and energy of both edges of one transient, under one option variant."""
    cell_name, corner_name, label, change, slew, load, job = task
    cell = cell_set()[cell_name]
    corner = corners.corner(corner_name)
    options, step = options_of(change)
    bench = Bench(cell, corner, job["facts"], Path(job["netlist"]), job["models"], tuple(job["ports"]), options)
    (arc,) = arcs(cell)
    lines, names, run = timing.block(bench, "p0", arc, {}, slew, load, job["facts"]["index"][cell_name]["load"][0])
    lines = [re.sub(r"^tran (\S+) (\S+) 0 (\S+)$", lambda match: f"tran {match[1]} {match[2]} 0 "
                    f"{float(match[2]) / step:.6g}", line) for line in lines]
    stem = f"{cell_name}.{corner_name}.{label.replace(' ', '_').replace('/', '')}.{slew:g}.{load:g}"
    row = {"cell": cell_name, "corner": corner_name, "label": label, "slew": slew, "load": load}
    try:
        started = time.monotonic()
        found = ngspice.measure(bench.transient(lines), names, ngspice.run_folder(job["build"]), stem)
        return {**row, **timing.tables(bench, run, found, f" in {stem}"), "seconds": time.monotonic() - started}
    except KatraceError as error:
        if label == "reference":
            raise
        return {**row, "failed": str(error)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Energy and delay of inv_1 and inv_8 against the transient options.")
    parser.add_argument("--build", default="build/study")
    parser.add_argument("--jobs", type=int)
    options = parser.parse_args(argv)
    kit = Kit()
    tasks = []
    for corner_name in CORNERS:
        corner = corners.corner(corner_name)
        facts = kit.facts(corner.header, list(CELLS), cache=Path(options.build) / "kit" / f"{corner.header}.json")
        for cell_name in CELLS:
            netlist = write(cell_set()[cell_name], kit, Path(options.build) / "netlists")
            job = {"facts": facts, "netlist": str(netlist), "models": kit.models(corner.process),
                   "ports": list(kit.twin(cell_name)["ports"]), "build": options.build}
            index = facts["index"][cell_name]
            for slew, load in ((max(index["slew"]), min(index["load"])), (min(index["slew"]), max(index["load"]))):
                tasks += [(cell_name, corner_name, label, change, slew, load, job) for label, change in VARIANTS]
    try:
        rows = ngspice.pool(tasks, case, options.jobs, options.build)
    except KatraceError as error:
        print(f"energy_convergence: error: {error}", file=sys.stderr)
        return 1

    # each variant against the reference of its case
    reference = {(row["cell"], row["corner"], row["slew"], row["load"]): row for row in rows if row["label"] == "reference"}
    print(f"{'cell':<8} {'corner':<13} {'slew ns':>7} {'load pF':>8} {'variant':<13} "
          f"{'rise fJ':>9} {'fall fJ':>9} {'d rise fJ':>9} {'d fall fJ':>9} {'d delay %':>9} {'run s':>7}")
    for row in rows:
        base = reference[(row["cell"], row["corner"], row["slew"], row["load"])]
        if "failed" in row:
            print(f"{row['cell'].split('__')[1]:<8} {row['corner']:<13} {row['slew']:>7.4g} {row['load']:>8.4g} "
                  f"{row['label']:<13} failed: {row['failed'][:60]}")
            continue
        delay = max(abs(row[name] / base[name] - 1) for name in ("cell_rise", "cell_fall")) * 100
        print(f"{row['cell'].split('__')[1]:<8} {row['corner']:<13} {row['slew']:>7.4g} {row['load']:>8.4g} "
              f"{row['label']:<13} {row['rise_power'] * 1e3:>9.3f} {row['fall_power'] * 1e3:>9.3f} "
              f"{(row['rise_power'] - base['rise_power']) * 1e3:>9.3f} "
              f"{(row['fall_power'] - base['fall_power']) * 1e3:>9.3f} {delay:>9.3f} {row['seconds']:>7.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
