# ------------------------------------------------------------------------------
# cli.py  katrace command line
# ------------------------------------------------------------------------------
import argparse
import shutil
import sys
import time
from pathlib import Path

from katrace import KatraceError, corners, liberty, netlist, ngspice, pending, readback
from katrace.characterise.pool import characterise
from katrace.kit import Kit


def arguments(argv):
    parser = argparse.ArgumentParser(prog="katrace", description="Characterise katrace's cells and write Liberty.")
    parser.add_argument("--cells", nargs="+", help="cells to characterise again (default: the whole set)")
    parser.add_argument("--corners", nargs="+", help="corners to work on (default: all)")
    parser.add_argument("--jobs", type=int, help="workers (default: the cores this process may use)")
    parser.add_argument("--build", default="build", help="build folder (default: build)")
    parser.add_argument("--alone", action="store_true",
                        help="write libraries of the chosen cells only, not reassembled with the stored others")
    parser.add_argument("--assemble", action="store_true",
                        help="simulate nothing and write the libraries again from the stored tables")
    parser.add_argument("--sample", metavar="FILE",
                        help="characterise the cell-corners listed in FILE and read every other back from --libs")
    parser.add_argument("--libs", metavar="FOLDER",
                        help="committed libraries that --sample reads back from (default: libs)")
    parser.add_argument("--publish", metavar="FOLDER", help="copy the written libraries into FOLDER, such as libs")
    return parser.parse_args(argv)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] == ["wire"]:
        from katrace.wire.command import main as wire
        return wire(argv[1:])
    options = arguments(argv)
    try:
        run(options)
    except KatraceError as error:
        print(f"katrace: error: {error}", file=sys.stderr)
        return 1
    return 0


# Parts of a sampled cell-corner that may be read back from the committed library instead
READ_BACK = {"constraints": "read-back-constraints"}


def sample(path, cells):
    """The (cell, corner) pairs of a sample file, a line each of CELL CORNER, in file order. A
    flop's line may end in read-back-constraints, which sample_parts gives."""
    return [pair for pair, _ in sample_parts(path, cells)]


def sample_parts(path, cells):
    """((cell, corner), parts read back) of each line of a sample file."""
    path = Path(path)
    if not path.is_file():
        raise KatraceError(f"no sample file {path}")
    found = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        where = f"{path}:{number}"
        parts = set()
        if len(words) == 3 and words[2] == READ_BACK["constraints"]:
            parts.add("constraints")
            words = words[:2]
        if len(words) != 2:
            raise KatraceError(f"{where}: {line.strip()!r} is not CELL CORNER")
        name, corner_name = words
        if name not in cells:
            raise KatraceError(f"{where}: unknown cell {name}; the cells are {', '.join(cells)}")
        try:
            corners.corner(corner_name)
        except KatraceError as error:
            raise KatraceError(f"{where}: {error}") from None
        if (name, corner_name) in [pair for pair, _ in found]:
            raise KatraceError(f"{where}: {name} at {corner_name} is listed twice")
        if parts and not cells[name].ff:
            raise KatraceError(f"{where}: {name} is no flop, so it has no constraints to read back")
        found.append(((name, corner_name), parts))
    if not found:
        raise KatraceError(f"{path} lists no cell-corner")
    return found


def run(options):
    started = time.monotonic()
    build = Path(options.build)
    if options.sample:
        given = [flag for flag, value in (("--cells", options.cells), ("--corners", options.corners),
                                          ("--alone", options.alone), ("--assemble", options.assemble)) if value]
        if given:
            raise KatraceError(f"--sample cannot be combined with {', '.join(given)}")
    elif options.libs:
        raise KatraceError("--libs goes with --sample only")
    cells = netlist.cell_set()
    chosen = options.cells or list(cells)
    for name in chosen:
        if name not in cells:
            raise KatraceError(f"unknown cell {name}; the cells are {', '.join(cells)}")
    chosen_corners = [corners.corner(name) for name in (options.corners or list(corners.CORNERS))]
    parts = dict(sample_parts(options.sample, cells)) if options.sample else None
    listed = list(parts) if parts is not None else None
    workers = ngspice.cores(options.jobs)

    # kit facts and netlists
    kit = Kit()
    facts, models = {}, {}
    for corner in chosen_corners:
        facts[corner.name] = kit.facts(corner.header, list(cells), cache=build / "kit" / f"{corner.header}.json")
        models[corner.name] = kit.models(corner.process)
    # A sample run writes the netlists of the read-back cells too, because the own checks
    # simulate each cell of the written libraries.
    # Each committed library is parsed once, for a flop's constraints and for the read-back.
    committed = {}

    def committed_tables(corner):
        path = Path(options.libs or "libs") / f"katrace__{corner.name}.lib"
        if path not in committed:
            committed[path] = readback.stored(path, cells)
        return path, committed[path]

    jobs = []
    for name in chosen:
        path = netlist.write(cells[name], kit, build / "netlists")
        measured = [corner for corner in chosen_corners if listed is None or (name, corner.name) in listed]
        if not measured:
            continue
        width, height = kit.size(name)
        for corner in measured:
            job = {"cell": name, "corner": corner.name, "facts": facts[corner.name], "netlist": str(path),
                   "models": models[corner.name], "ports": list(kit.twin(name)["ports"]),
                   "area": round(width * height, 6), "build": str(build)}
            if parts and "constraints" in parts.get((name, corner.name), set()):
                library, tables = committed_tables(corner)
                job["constraints"] = tables[name]["pins"][cells[name].ff["next_state"]]["constraints"]
                print(f"katrace: {name} at {corner.name} takes its constraints from {library}", flush=True)
            jobs.append(job)

    # read-back of the cell-corners outside the sample
    sources, read_back = [], 0
    if listed is not None:
        for corner in chosen_corners:
            wanted = [name for name in cells if (name, corner.name) not in listed]
            if not wanted:
                continue
            path, tables = committed_tables(corner)
            for name in wanted:
                if tables[name]["corner"] != corner.name:
                    raise KatraceError(f"{path} holds {tables[name]['corner']}, not {corner.name}")
                readback.store(tables[name], build)
            sources.append(str(path))
            read_back += len(wanted)

    # characterisation in chunks of every cell and corner
    unlisted = []
    if options.assemble:
        print(f"katrace: {len(chosen_corners)} libraries written again from the stored tables", flush=True)
    else:
        if listed is not None:
            print(f"katrace: {len(jobs)} cell-corners of {options.sample} on {workers} workers", flush=True)
        else:
            print(f"katrace: {len(chosen)} cells at {len(chosen_corners)} corners on {workers} workers", flush=True)
        begun = time.monotonic()
        summaries = characterise(jobs, workers, build, lambda line: print(f"katrace: {line}", flush=True))
        seconds = sum(summary["seconds"] for summary in summaries)
        print(f"katrace: characterised in {time.monotonic() - begun:.1f} s, {seconds:.1f} s of one core in "
              f"{sum(summary['transients'] for summary in summaries)} transients", flush=True)
        for summary in summaries:
            for kind, table, cost in summary.get("costs", []):
                print(f"katrace: {summary['cell']} at {summary['corner']}, {kind} {table}: {cost['points']} points, "
                      f"{cost['probes']} probes ({cost['references']} references), {cost['rounds']} rounds, "
                      f"{cost['seconds']:.1f} s of one core, {cost['guessed']} narrow brackets of which "
                      f"{cost['fell_back']} fell back", flush=True)
        unlisted = left_out(summaries)
    if listed is not None:
        print(f"katrace: {len(jobs)} cell-corners characterised, {read_back} read back from "
              f"{', '.join(sources) or 'no library'}", flush=True)

    # libraries
    for corner in chosen_corners:
        path = liberty.write(corner, facts[corner.name], chosen if options.alone else list(cells), build,
                             pending.left_out(corner.name))
        print(f"katrace: wrote {path}", flush=True)
        if options.publish:
            target = Path(options.publish) / path.name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(path, target)
            print(f"katrace: published {target}", flush=True)
    print(f"katrace: done in {time.monotonic() - started:.1f} s", flush=True)
    if unlisted:
        raise KatraceError(f"{len(unlisted)} table{'s' * (len(unlisted) > 1)} left out that signoff/pending does "
                           f"not list: {', '.join(unlisted)}")


def left_out(summaries):
    """Print a row for each constraint table that missed its bound and was left out, and return the
    keys of those that signoff/pending does not list."""
    unlisted = []
    for summary in summaries:
        for pin, kind, table, figures in summary.get("left_out", []):
            key = pending.left_out_key(summary["cell"], summary["corner"], pin, kind, table)
            print(f"katrace: left out {key}  misses by {figures['miss_ps']:.3f} ps against its bound of "
                  f"{figures['bound_ps']:.3f} ps at clock slew {figures['clock_slew']:.6g} ns, data slew "
                  f"{figures['data_slew']:.6g} ns after {figures['rounds']} rounds", flush=True)
            if (summary["cell"], pin, kind, table) not in pending.left_out(summary["corner"]):
                unlisted.append(key)
    return unlisted


if __name__ == "__main__":
    sys.exit(main())
