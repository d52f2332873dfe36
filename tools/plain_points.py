#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plain_points.py  the plain constraint deck at chosen points of one table of dfxtp_1
# ------------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

# Run as a script, Python searches tools/ and then the installed packages, whose katrace may be
# an older copy, so the checkout is put first.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from katrace import KatraceError, corners, liberty, readback
from katrace.characterise.grid import bilinear
from katrace.check import plain
from katrace.kit import Kit
from katrace.netlist import cell_set, write

CELL = "sky130_fd_sc_hd__dfxtp_1"


def main(argv=None):
    parser = argparse.ArgumentParser(description="The plain deck of the constraint check at chosen points of a "
                                                 "constraint table, against the table's interpolated value.")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--kind", choices=("setup_rising", "hold_rising"), required=True)
    parser.add_argument("--table", choices=("rise_constraint", "fall_constraint"), required=True)
    parser.add_argument("--points", nargs="+", required=True, help="clock slew and data slew in ns, such as 1.0,0.01")
    parser.add_argument("--build", default="build/plain_points")
    parser.add_argument("--jobs", type=int)
    options = parser.parse_args(argv)
    try:
        corner, kit, cell = corners.corner(options.corner), Kit(), cell_set()[CELL]
        library = Path(f"libs/katrace__{corner.name}.lib")
        parsed = liberty.parse(library)
        facts = liberty.read(library, parsed)["header"]
        data = readback.stored(library, cell_set(), parsed)[CELL]
        (group,) = [group for group in data["pins"]["D"]["constraints"] if group["type"] == options.kind]
        table = group["tables"][options.table]
        load = min(data["arcs"][0]["tables"]["cell_rise"]["index_2"])
        build = Path(options.build) / corner.name
        chosen = plain.setting(CELL, corner, facts, write(cell, kit, build / "netlists"), load, kit)
        edge = "rise" if options.table == "rise_constraint" else "fall"
        points = []
        for text in options.points:
            clock, slew = (float(value) for value in text.split(","))
            value = bilinear(table["index_1"], table["index_2"], table["values"], clock, slew)
            points.append(plain.Point(options.kind, edge, clock, slew, value * 1e-9))
        rows = plain.check(chosen, points, build, options.jobs)
    except (KatraceError, ValueError) as error:
        print(f"plain_points: error: {error}", file=sys.stderr)
        return 1
    print(f"{options.kind} {options.table} of {CELL} at {corner.name}, from {library}")
    print(f"{'clock (ns)':>10} {'data (ns)':>10} {'table (ps)':>11} {'plain (ps)':>11} {'share':>6}  probes  flicker  "
          f"full bracket")
    for row in rows:
        print(f"{row['clock_slew']:10g} {row['data_slew']:10g} {row['table_ns'] * 1e3:11.3f} {row['plain_ns'] * 1e3:11.3f} "
              f"{row['share']:6.3f}  {row['probes']:6d}  {row['flicker']:7d}  {'yes' if row['fell_back'] else 'no'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
