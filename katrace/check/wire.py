# ------------------------------------------------------------------------------
# wire.py  own check of the RC tree solver against ngspice
# ------------------------------------------------------------------------------
import argparse
import csv
import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from katrace import KatraceError, ngspice, project
from katrace.wire import energy as wire_energy
from katrace.check.gamma import single_rc_fit
from katrace.wire import gamma, moments, solve, tree as wire_tree

# Bounds of the specification: delay 5% or 2 ps, whichever is larger; energy 3% of the event's
# total
DELAY_PCT  = 5.0
DELAY_S    = 2e-12
ENERGY_PCT = 3.0

VDD         = 1.8
RESISTANCES = (100.0, 1e3, 1e4)
RAMPS       = (10e-12, 100e-12, 1e-9)

# Random trees
SEED      = 15
RANDOM    = 20
SMALLEST  = 5
LARGEST   = 200
ZERO_CAP  = 0.1

# The ladder's segment is 10 um of met1, at 0.8929 ohm and 0.1724 fF a um by the layer table of
# the sky130hd platform (set_layer_rc in the flow scripts' setRC.tcl).
LADDER_SEGMENTS = 50
LADDER_OHMS     = 8.929
LADDER_FARADS   = 1.724e-15

# The seven-node tree is driven as its figure gives, 80 ohm, with a 1 ps ramp for a step.
SEVEN_OHMS = 80.0
SEVEN_RAMP = 1e-12

# Transient: SETTLE Elmore delays past the ramp, at least POINTS steps
SETTLE = 12.0
POINTS = 20000

# ngspice options of the check decks, tighter than the characteriser's because a linear tree
# runs in a moment
OPTIONS = "method=trap reltol=1e-5 abstol=1e-15 vntol=1e-9 chgtol=1e-20 trtol=1"

BENCHMARK_NODES = 1000

FIELDS = ("tree", "class", "kind", "resistance", "ramp", "item", "solver", "ngspice", "share")


@dataclass(frozen=True)
class Case:
    name:  str
    kind:  str
    path:  str
    root:  str


def share(solver, reference):
    """A delay error as a share of 5% or 2 ps, whichever is larger."""
    return abs(solver - reference) / max(DELAY_PCT / 100 * abs(reference), DELAY_S)


def energy_share(solver, reference):
    """A total energy error as a share of 3% of the reference total."""
    if not reference > 0:
        raise KatraceError(f"ngspice's total energy is {reference:g} J")
    return abs(solver - reference) / (ENERGY_PCT / 100 * reference)


def worst(rows, kind):
    """The row of the largest share among rows of one kind."""
    chosen = [row for row in rows if row["kind"] == kind]
    if not chosen:
        raise KatraceError(f"no {kind} was compared")
    return max(chosen, key=lambda row: row["share"])


# ------------------------------------------------------------------------------
# trees
# ------------------------------------------------------------------------------

def write_tree(path, title, resistors, caps):
    lines = [f"* {title}, written by katrace.check.wire"]
    lines += [f"r{at} {a} {b} {ohms:.6g}" for at, (a, b, ohms) in enumerate(resistors, 1)]
    lines += [f"c{node} {node} 0 {farads:.6g}" for node, farads in caps.items() if farads > 0]
    Path(path).write_text("\n".join(lines + [".end", ""]))


def ladder(folder):
    path = Path(folder) / "ladder.sp"
    resistors = [(f"n{at}", f"n{at + 1}", LADDER_OHMS) for at in range(LADDER_SEGMENTS)]
    caps = {f"n{at + 1}": LADDER_FARADS for at in range(LADDER_SEGMENTS)}
    write_tree(path, f"ladder of {LADDER_SEGMENTS} segments", resistors, caps)
    return Case("ladder", "ladder", str(path), "n0")


def random_trees(folder, seed=SEED, count=RANDOM):
    """Trees of SMALLEST to LARGEST nodes, each node hung on one of the recent ones so that
    branches run long, with a share of nodes that hold no capacitance."""
    generator = np.random.default_rng(seed)
    cases = []
    for number in range(count):
        size = int(generator.integers(SMALLEST, LARGEST + 1))
        resistors, caps = [], {"n0": float(generator.uniform(0.2e-15, 5e-15))}
        for node in range(1, size):
            parent = max(0, node - int(generator.geometric(0.3)))
            resistors.append((f"n{parent}", f"n{node}", float(generator.uniform(2.0, 200.0))))
            farads = 0.0 if generator.random() < ZERO_CAP else float(generator.uniform(0.2e-15, 5e-15))
            caps[f"n{node}"] = farads
        path = Path(folder) / f"random{number:02d}.sp"
        write_tree(path, f"random tree {number} of {size} nodes, seed {seed}", resistors, caps)
        cases.append(Case(f"random{number:02d}", "random", str(path), "n0"))
    return cases


def cases(folder):
    root = project("tests") / "cases" / "wire"
    found = [Case("single_rc", "single_rc", str(root / "single_rc.sp"), "in"), ladder(folder)]
    found += random_trees(folder)
    found.append(Case("seven_node", "seven_node", str(root / "seven_node.sp"), "1"))
    return found


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

def deck(case, tree, drive, stop):
    """A deck of the tree behind the drive, measuring crossings and resistor energies."""
    half = 0.5 * drive.vdd
    lines, names = [f".meas tran t_source when v(katrace_source)={half:.6g} rise=1"], ["t_source"]
    for at, node in enumerate(tree.nodes):
        lines.append(f".meas tran t_{at} when v({node})={half:.6g} rise=1")
        names.append(f"t_{at}")
    energies = [f"let p_driver = (v(katrace_source)-v({tree.root}))^2/{drive.resistance:.9g}",
                f"meas tran e_driver integ p_driver from=0 to={stop:.6g}"]
    names.append("e_driver")
    for at, resistor in enumerate(tree.resistors):
        energies += [f"let p_{at} = (v({resistor.a})-v({resistor.b}))^2/{resistor.ohms:.9g}",
                     f"meas tran e_{at} integ p_{at} from=0 to={stop:.6g}"]
        names.append(f"e_{at}")
    text = ngspice.deck("wire_check", tree=Path(case.path).resolve(), options=OPTIONS, ramp=f"{drive.ramp:.6g}",
                        vdd=drive.vdd, root=tree.root, resistance=f"{drive.resistance:.9g}",
                        step=f"{stop / POINTS:.6g}", stop=f"{stop:.6g}", largest=f"{stop / POINTS:.6g}",
                        crossings="\n".join(lines), energies="\n".join(energies))
    return text, names


def simulate(case, tree, drive, folder, stem):
    """ngspice's crossings, delays and resistor energies of one tree and drive."""
    # A deck written over the tree it includes would include itself, and ngspice then crashes.
    if (Path(folder) / f"{stem}.sp").resolve() == Path(case.path).resolve():
        raise KatraceError(f"the deck {stem}.sp would overwrite the tree {case.path} that it includes")
    elmore = max(-first for first, _ in moments.moments(tree, drive.resistance).values())
    stop = drive.ramp + SETTLE * elmore
    text, names = deck(case, tree, drive, stop)
    found = ngspice.measure(text, names, folder, stem)
    crossing = {node: found[f"t_{at}"] for at, node in enumerate(tree.nodes)}
    energies = {wire_energy.DRIVER: found["e_driver"]}
    energies.update({resistor.name: found[f"e_{at}"] for at, resistor in enumerate(tree.resistors)})
    return {"from_root": {node: crossing[node] - crossing[tree.root] for node in tree.nodes},
            "from_source": {node: crossing[node] - found["t_source"] for node in tree.nodes},
            "energy": energies}


def compare(case, tree, drive, solution, energy, reference):
    """Rows of one tree and drive: each node's delays, the total energy and each resistor's."""
    rows = []
    base = {"tree": case.name, "class": case.kind, "resistance": drive.resistance, "ramp": drive.ramp}
    for kind in ("from_root", "from_source"):
        for node in tree.nodes:
            mine, theirs = getattr(solution, kind)[node], reference[kind][node]
            rows.append({**base, "kind": kind, "item": node, "solver": mine, "ngspice": theirs,
                         "share": share(mine, theirs)})
    total = sum(reference["energy"].values())
    rows.append({**base, "kind": "energy", "item": "total", "solver": energy.dissipated, "ngspice": total,
                 "share": energy_share(energy.dissipated, total)})
    for name, amount in reference["energy"].items():
        if name not in energy.resistors:
            raise KatraceError(f"{case.name}: the solver has no energy of {name}")
        rows.append({**base, "kind": "resistor", "item": name, "solver": energy.resistors[name], "ngspice": amount,
                     "share": abs(energy.resistors[name] - amount) / total * 100})
    return rows


def check_case(task):
    case, resistance, ramp, folder, number = task
    tree = wire_tree.from_spice(case.path, case.root)
    drive = solve.Drive(resistance, ramp, VDD)
    solution = solve.solve(tree, drive)
    energy = wire_energy.energy(solution)
    reference = simulate(case, tree, drive, ngspice.run_folder(folder), f"{case.name}_{number}")
    return compare(case, tree, drive, solution, energy, reference)


def check(folder, jobs=None):
    folder = Path(folder)
    trees = folder / "trees"
    trees.mkdir(parents=True, exist_ok=True)
    tasks = []
    for case in cases(trees):
        for resistance in RESISTANCES:
            for ramp in RAMPS:
                tasks.append((case, resistance, ramp, folder, len(tasks)))
    rows = []
    for part in ngspice.pool(tasks, check_case, jobs, folder):
        rows += part
    return rows


# ------------------------------------------------------------------------------
# seven-node tree and the single RC's fit
# ------------------------------------------------------------------------------

# Table 1 of the document, read from its text with the rows taken from node 7 down to node 1 and
# the four-decimal column as SPICE, in ns
DOCUMENT = {"1": (0.1961, 0.234), "2": (0.4772, 0.493), "3": (0.7003, 0.697), "4": (0.8454, 0.828),
            "5": (0.9195, 0.923), "6": (0.3756, 0.373), "7": (0.4527, 0.451)}


def seven_node(folder):
    """Rows of the seven-node table: the document's SPICE and gamma columns, ngspice again, the
    solver, the gamma fit and Elmore, in ns."""
    path = project("tests") / "cases" / "wire" / "seven_node.sp"
    case = Case("seven_node", "seven_node", str(path), "1")
    tree = wire_tree.from_spice(path, "1")
    drive = solve.Drive(SEVEN_OHMS, SEVEN_RAMP, VDD)
    solution = solve.solve(tree, drive)
    reference = simulate(case, tree, drive, Path(folder) / "seven_node", "seven_node")
    found = moments.moments(tree, drive.resistance)
    rows = []
    for node in sorted(tree.nodes, key=int):
        spice, document_gamma = DOCUMENT[node]
        row = {"node": node, "document_spice": spice, "ngspice": reference["from_source"][node] * 1e9,
               "solver": solution.from_source[node] * 1e9, "document_gamma": document_gamma,
               "elmore": -found[node][0] * 1e9}
        # The table is printed, never judged, so a fit refused at a node is written in it.
        try:
            fit = gamma.fit(*found[node], drive.ramp, node)
            row.update(gamma=fit.delay / 1e3 if fit.valid else "invalid", gamma_n=f"{fit.shape:.3f}")
        except KatraceError as error:
            row.update(gamma=f"refused ({error})", gamma_n="-")
        rows.append(row)
    return rows


# ------------------------------------------------------------------------------
# report
# ------------------------------------------------------------------------------

def classes(rows):
    """For each class of tree: runs, node delays compared, the worst delay errors from the root
    and from the source in ps, and the worst total and resistor energy errors in % of the
    event's energy."""
    out = {}
    for row in rows:
        entry = out.setdefault(row["class"], {"runs": set(), "delays": 0, "from_root": 0.0, "from_source": 0.0,
                                              "energy": 0.0, "resistor": 0.0})
        entry["runs"].add((row["tree"], row["resistance"], row["ramp"]))
        if row["kind"] in ("from_root", "from_source"):
            entry[row["kind"]] = max(entry[row["kind"]], abs(row["solver"] - row["ngspice"]) / 1e-12)
            entry["delays"] += row["kind"] == "from_root"
        elif row["kind"] == "energy":
            entry["energy"] = max(entry["energy"], abs(row["solver"] - row["ngspice"]) / row["ngspice"] * 100)
        else:
            entry["resistor"] = max(entry["resistor"], row["share"])
    return out


def figures(rows, seven, rc_fit, rc_ps):
    lines = []
    for kind, label in (("from_root", "delay from the root"), ("from_source", "delay from the source")):
        top = worst(rows, kind)
        lines.append(f"# worst {label}: {top['tree']} node {top['item']} at {top['resistance']:g} ohm and ramp "
                     f"{top['ramp'] * 1e12:g} ps, solver {top['solver'] * 1e12:.4f} ps, "
                     f"ngspice {top['ngspice'] * 1e12:.4f} ps")
    top = worst(rows, "energy")
    lines.append(f"# worst total energy: {top['tree']} at {top['resistance']:g} ohm and ramp {top['ramp'] * 1e12:g} ps, "
                 f"solver {top['solver'] / 1e-15:.5g} fJ, ngspice {top['ngspice'] / 1e-15:.5g} fJ")
    resistor = worst(rows, "resistor")
    lines.append(f"# worst resistor: {resistor['item']} of {resistor['tree']} at {resistor['resistance']:g} ohm and "
                 f"ramp {resistor['ramp'] * 1e12:g} ps, solver {resistor['solver'] / 1e-15:.5g} fJ, ngspice "
                 f"{resistor['ngspice'] / 1e-15:.5g} fJ, {resistor['share']:.4f}% of the event's total")
    lines.append("# class: runs, node delays, worst ps from the root and from the source, worst % of the "
                 "event's energy in total and in one resistor")
    for kind, entry in classes(rows).items():
        lines.append(f"#   {kind}  {len(entry['runs'])}  {entry['delays']}  {entry['from_root']:.4f}  "
                     f"{entry['from_source']:.4f}  {entry['energy']:.4f}  {entry['resistor']:.4f}")
    lines.append("# seven-node tree, ns: node, document SPICE, ngspice, solver, document gamma, gamma, n, Elmore")
    for row in seven:
        gamma_delay = f"{row['gamma']:.4f}" if isinstance(row["gamma"], float) else row["gamma"]
        lines.append(f"#   {row['node']}  {row['document_spice']:.4f}  {row['ngspice']:.4f}  {row['solver']:.4f}  "
                     f"{row['document_gamma']:.3f}  {gamma_delay}  {row['gamma_n']}  {row['elmore']:.4f}")
    lines += [f"delay_root_share = {worst(rows, 'from_root')['share']:.4f}",
              f"delay_source_share = {worst(rows, 'from_source')['share']:.4f}",
              f"energy_share = {worst(rows, 'energy')['share']:.4f}",
              f"resistor_worst_pct = {resistor['share']:.4f}",
              f"gamma_rc_n = {rc_fit.shape:.6g}",
              f"gamma_rc_mean_ratio = {rc_fit.mean / rc_ps:.6g}",
              f"runs = {len({(row['tree'], row['resistance'], row['ramp']) for row in rows}) + 1}"]
    return lines


def benchmark(folder, nodes=BENCHMARK_NODES):
    """Seconds of the solver and of ngspice on one random tree of nodes, at 1 kohm and 100 ps."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    generator = np.random.default_rng(SEED)
    resistors = [(f"n{max(0, node - int(generator.geometric(0.3)))}", f"n{node}", float(generator.uniform(2, 200)))
                 for node in range(1, nodes)]
    caps = {f"n{node}": float(generator.uniform(0.2e-15, 5e-15)) for node in range(nodes)}
    path = folder / "benchmark_tree.sp"
    write_tree(path, f"benchmark tree of {nodes} nodes, seed {SEED}", resistors, caps)
    case = Case("benchmark", "random", str(path), "n0")
    tree = wire_tree.from_spice(path, "n0")
    drive = solve.Drive(1e3, 100e-12, VDD)
    begun = time.perf_counter()
    solution = solve.solve(tree, drive)
    wire_energy.energy(solution)
    solver = time.perf_counter() - begun
    begun = time.perf_counter()
    simulate(case, tree, drive, folder, "benchmark")
    spice = time.perf_counter() - begun
    return solver, spice


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m katrace.check.wire",
                                     description="The RC tree solver against ngspice on a fixed set of trees.")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR") or "build/check/wire")
    parser.add_argument("--jobs", type=int)
    parser.add_argument("--benchmark", action="store_true",
                        help=f"time the solver and ngspice on a tree of {BENCHMARK_NODES} nodes instead")
    options = parser.parse_args(argv)
    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        if options.benchmark:
            solver, spice = benchmark(out / "benchmark")
            print(f"# {BENCHMARK_NODES} nodes: solver {solver:.3f} s, ngspice {spice:.3f} s, one core each")
            print(f"ngspice_over_solver = {spice / solver:.4g}")
            return 0
        rows = check(out, options.jobs)
        seven = seven_node(out)
        rc_fit, rc_ps = single_rc_fit()
        lines = figures(rows, seven, rc_fit, rc_ps)
    except KatraceError as error:
        print(f"katrace.check.wire: error: {error}", file=sys.stderr)
        return 1
    with open(out / "wire.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=FIELDS)
        writer.writeheader()
        writer.writerows(rows)
    for line in lines:
        print(line)
    print(f"# see {out / 'wire.csv'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
