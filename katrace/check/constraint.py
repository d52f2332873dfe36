# ------------------------------------------------------------------------------
# constraint.py  own check of setup and hold at unseen slews
# ------------------------------------------------------------------------------
import csv
import sys
from pathlib import Path

from katrace import KatraceError, corners, liberty, ngspice, readback
from katrace.characterise import flop as method
from katrace.characterise.grid import bilinear
from katrace.check import common, plain
from katrace.check.disable import share, worst
from katrace.kit import read_subckts
from katrace.netlist import cell_set

SEED   = 3
FIELDS = ["cell", "kind", "table", "clock_slew", "data_slew", "table_ns", "ngspice_ns", "share", "probes"]
PLAIN_FIELDS = ["cell", "kind", "table", "clock_slew", "data_slew", "table_ns", "plain_ns", "share", "probes",
                "reference_ns", "fell_back", "flicker", "seconds"]


def listed(stored):
    """(kind, table, reason) of each constraint table of a flop that signoff/pending leaves out, as
    the read-back found it absent."""
    return [(group["type"], name, reason) for pin in stored["pins"].values()
            for group in pin.get("constraints", []) for name, reason in sorted(group.get("listed", {}).items())]


def points(stored, seed=SEED):
    """(kind, table, clock slew, data slew, table value) at unseen pairs of slews of every
    constraint table of a flop's stored tables, off the grid in both axes, one pair in the last
    clock interval and one in the last data interval. A table that the read-back found left out
    and listed has no points."""
    found = []
    for pin in stored["pins"].values():
        for group in pin.get("constraints", []):
            for name in liberty.CONSTRAINT_TABLES:
                if name in group.get("listed", {}):
                    continue
                if name not in group["tables"]:
                    raise KatraceError(f"{stored['cell']}: no {group['type']} {name} table, and none is listed")
                table = group["tables"][name]
                key = f"{seed}:{stored['cell']}:{group['type']}:{name}"
                for clock, data in common.unseen(table["index_1"], table["index_2"], key):
                    value = bilinear(table["index_1"], table["index_2"], table["values"], clock, data)
                    found.append((group["type"], name, clock, data, value))
    if not found:
        raise KatraceError(f"{stored['cell']} holds no constraint table")
    return found


def probe_task(task):
    """One deck of a round's probes, run in this worker's folder."""
    text, names, optional, stem, folder = task
    return ngspice.measure(text, names, ngspice.run_folder(folder), stem, optional)


def bisect(flop_bench, chosen, load, folder, jobs=None, resolution=method.RESOLUTION):
    """A fresh search at each chosen point, from a narrow bracket around the table's value that
    falls back to the full bracket where either end does not keep its sense. Each round runs every
    point's next probes, in one deck for each worker, since a deck that loads the kit's whole
    model section takes seconds to start. Returns the searches."""
    searches = []
    for _, _, clock, data, value in chosen:
        far = method.bracket(flop_bench, clock, data)
        # The narrow bracket reaches the check's own bound, so that a table that misses it sends
        # the search back to the full bracket.
        searches.append(method.Search(far, method.guess(value * 1e-9, plain.margin(value * 1e-9), far), resolution))
    workers = ngspice.cores(jobs)
    step = 0
    while not all(search.done for search in searches):
        blocks = []
        for number, ((kind, name, clock, data, _), search) in enumerate(zip(chosen, searches)):
            if search.done:
                continue
            edge = "rise" if name == "rise_constraint" else "fall"
            for part, (offset, window) in enumerate(search.next()):
                seconds = method.REFERENCE if window is None else window * search.reference
                lines, names, run = method.probe(flop_bench, f"c{number}_{part}", kind, edge, clock, data, offset,
                                                 seconds, load)
                blocks.append((number, lines, names, run))
        tasks = []
        for part in range(min(workers, len(blocks))):
            mine = blocks[part::workers]
            tasks.append((flop_bench.transient([line for _, lines, _, _ in mine for line in lines]),
                          [name for _, _, names, _ in mine for name in names], [f"{run.tag}_d" for *_, run in mine],
                          f"{flop_bench.cell.name}.constraint.{step}.{part}", str(folder)))
        found = {}
        for part in ngspice.pool(tasks, probe_task, jobs, folder):
            found.update(part)
        taken = {}
        for number, _, _, run in blocks:
            point = chosen[number]
            where = f" in the {point[0]} {point[1]} check at clock slew {point[2]:.6g} ns, data slew {point[3]:.6g} ns"
            passed, _, delay = method.outcome(run, found, flop_bench.corner.vdd, searches[number].reference, where)
            taken.setdefault(number, []).append((passed, delay))
        for number, outcomes in taken.items():
            searches[number].take(outcomes, f" in the {chosen[number][0]} {chosen[number][1]} check")
        step += 1
    return searches


def plain_points(stored):
    """One grid point of each constraint table that the library holds, for the plain deck."""
    return [plain.grid_point(stored["cell"], group["type"], name, group["tables"][name])
            for pin in stored["pins"].values() for group in pin.get("constraints", [])
            for name in liberty.CONSTRAINT_TABLES if name not in group.get("listed", {})]


def check(library_path, header, vdd, netlists, folder, corner_name, jobs=None, resolution=method.RESOLUTION,
          plain_search=(plain.ROUNDS, plain.DIVISIONS)):
    """Rows of each flop's constraint points, each bisected afresh to the resolution, the tables
    listed and left out, and the rows of the plain deck at one grid point of each table."""
    corner = corners.corner(corner_name)
    if abs(corner.vdd - vdd) > 1e-9:
        raise KatraceError(f"the supply {vdd} V is not that of {corner.name}")
    if not Path(header).is_file():
        raise KatraceError(f"no model header {header}")
    known = cell_set()
    parsed = liberty.parse(library_path)
    facts = liberty.read(library_path, parsed)["header"]
    flops = [name for name, cell in known.items() if cell.ff]
    stored = readback.stored(library_path, known, parsed)
    rows, absent, plain_rows = [], [], []
    for name in flops:
        cell, data = known[name], stored[name]
        netlist = Path(str(netlists).format(cell=name))
        if not netlist.is_file():
            raise KatraceError(f"no netlist {netlist} of {name}")
        ports = read_subckts(netlist.read_text())[name]["ports"]
        flop_bench = method.FlopBench(cell, corner, dict(facts), netlist, [f'.include "{Path(header).resolve()}"'],
                                      tuple(ports))
        output = next(iter(cell.outputs))
        arcs = [arc for arc in data["arcs"] if arc["output"] == output and arc["type"] == "rising_edge"]
        if len(arcs) != 1:
            raise KatraceError(f"{name} has {len(arcs)} rising_edge arcs to {output}, not one")
        load = min(arcs[0]["tables"]["cell_rise"]["index_2"])
        absent += [(name, *entry) for entry in listed(data)]
        picked = points(data)
        searches = bisect(flop_bench, picked, load, Path(folder) / name, jobs, resolution)
        chosen = plain.setting(name, corner, facts, netlist, load)
        plain_rows += plain.check(chosen, plain_points(data), Path(folder) / name / "plain", jobs, *plain_search)
        for (kind, table, clock, slew, value), search in zip(picked, searches):
            fresh = search.value * 1e9
            rows.append({"cell": name, "kind": kind, "table": table, "clock_slew": clock, "data_slew": slew,
                         "table_ns": value, "ngspice_ns": fresh, "share": share(value, fresh),
                         "probes": search.probes})
    return rows, absent, plain_rows


def figures(rows, absent=(), plain_rows=()):
    """Printed lines: each table left out and listed, which is reported and not passed, the worst
    point, and the plain deck's rows, its worst and its cost."""
    top = worst(rows)
    lines = [f"# listed, not checked: {cell} {kind} {table} is left out of the library ({reason})"
             for cell, kind, table, reason in absent]
    lines += [f"# worst {top['cell']} {top['kind']} {top['table']} at clock slew {top['clock_slew']:.4g}, "
              f"data slew {top['data_slew']:.4g}: table {top['table_ns']:.5g} ns, ngspice "
              f"{top['ngspice_ns']:.5g} ns",
              f"# {len(rows)} points, {sum(row['probes'] for row in rows)} probes"]
    if not plain_rows:
        raise KatraceError("the plain deck checked no point")
    for row in plain_rows:
        lines.append(f"# plain deck {row['cell']} {row['kind']} {row['table']} at clock slew {row['clock_slew']:.4g}, "
                     f"data slew {row['data_slew']:.4g}: table {row['table_ns'] * 1e3:.3f} ps, plain deck "
                     f"{row['plain_ns'] * 1e3:.3f} ps, share {row['share']:.3f}"
                     f"{', from the full bracket' if row['fell_back'] else ''}")
    lines.append(f"# plain deck: {len(plain_rows)} points, {sum(row['probes'] for row in plain_rows)} probes, "
                 f"{sum(row['seconds'] for row in plain_rows):.1f} s of one core")
    return lines + [f"tables_listed = {len(absent)}", f"share = {top['share']:.4f}",
                    f"plain_share = {worst(plain_rows)['share']:.4f}"]


def main(argv=None):
    options = common.arguments("constraint", "Setup and hold of a written library against fresh bisections.", argv)
    try:
        library, out = common.prepare(options)
        rows, absent, plain_rows = check(library, options.header, options.vdd, options.netlists, out, options.corner,
                                         options.jobs)
        lines = figures(rows, absent, plain_rows)
    except KatraceError as error:
        print(f"katrace.check.constraint: error: {error}", file=sys.stderr)
        return 1
    with open(out / "constraint.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=FIELDS)
        writer.writeheader()
        writer.writerows(rows)
    with open(out / "plain.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=PLAIN_FIELDS)
        writer.writeheader()
        writer.writerows(plain_rows)
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
