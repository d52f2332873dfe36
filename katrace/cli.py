# ------------------------------------------------------------------------------
# cli.py  katrace command line
# ------------------------------------------------------------------------------
import argparse
import shutil
import sys
import time
from pathlib import Path

from katrace import KatraceError, corners, liberty, netlist, ngspice
from katrace.characterise.cell import characterise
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
    parser.add_argument("--publish", metavar="FOLDER", help="copy the written libraries into FOLDER, such as libs")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    try:
        run(options)
    except KatraceError as error:
        print(f"katrace: error: {error}", file=sys.stderr)
        return 1
    return 0


def run(options):
    started = time.monotonic()
    build = Path(options.build)
    cells = netlist.cell_set()
    chosen = options.cells or list(cells)
    for name in chosen:
        if name not in cells:
            raise KatraceError(f"unknown cell {name}; the cells are {', '.join(cells)}")
    chosen_corners = [corners.corner(name) for name in (options.corners or list(corners.CORNERS))]
    workers = ngspice.cores(options.jobs)

    # kit facts and netlists
    kit = Kit()
    facts, models = {}, {}
    for corner in chosen_corners:
        facts[corner.name] = kit.facts(corner.header, list(cells), cache=build / "kit" / f"{corner.header}.json")
        models[corner.name] = kit.models(corner.process)
    jobs = []
    for name in chosen:
        path = netlist.write(cells[name], kit, build / "netlists")
        width, height = kit.size(name)
        for corner in chosen_corners:
            jobs.append({"cell": name, "corner": corner.name, "facts": facts[corner.name], "netlist": str(path),
                         "models": models[corner.name], "ports": list(kit.twin(name)["ports"]),
                         "area": round(width * height, 6), "build": str(build)})

    # characterisation in chunks of every cell and corner
    if options.assemble:
        print(f"katrace: {len(chosen_corners)} libraries written again from the stored tables", flush=True)
    else:
        print(f"katrace: {len(chosen)} cells at {len(chosen_corners)} corners on {workers} workers", flush=True)
        begun = time.monotonic()
        summaries = characterise(jobs, workers, build, lambda line: print(f"katrace: {line}", flush=True))
        seconds = sum(summary["seconds"] for summary in summaries)
        print(f"katrace: characterised in {time.monotonic() - begun:.1f} s, {seconds:.1f} s of one core in "
              f"{sum(summary['transients'] for summary in summaries)} transients", flush=True)

    # libraries
    for corner in chosen_corners:
        path = liberty.write(corner, facts[corner.name], chosen if options.alone else list(cells), build)
        print(f"katrace: wrote {path}", flush=True)
        if options.publish:
            target = Path(options.publish) / path.name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(path, target)
            print(f"katrace: published {target}", flush=True)
    print(f"katrace: done in {time.monotonic() - started:.1f} s", flush=True)


if __name__ == "__main__":
    sys.exit(main())
