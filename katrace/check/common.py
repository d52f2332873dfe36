# ------------------------------------------------------------------------------
# common.py  bounds, unseen points and rows of the own checks
# ------------------------------------------------------------------------------
import argparse
import math
import os
import random
from dataclasses import dataclass
from pathlib import Path

from katrace import KatraceError, project

# Bound of the specification, 5% or 5 fJ, whichever is larger, and the project's own floor
# for hidden power, whose energies mostly lie under 5 fJ
BOUND_PCT = 5.0
BOUND_PJ  = 0.005
HIDDEN_PJ = 0.0005

# Unseen points of each table: drawn inside an interval but away from its ends and from the
# midpoint, which refinement simulated. Two lie anywhere, one in the last slew interval and
# one in the last load interval.
SEED      = 1
SPOTS     = ((0.15, 0.4), (0.6, 0.85))
FREE      = 2

# Three edges a transient, of which the last is measured, so that it follows one unmeasured
# event of the same kind. The input holds until LEAD, and each edge settles longer than the
# characteriser's. The outputs must lie within SETTLED of their rails as the window closes.
LEAD        = 0.1e-9
SETTLE_OHMS = 200e3
SETTLE_PAD  = 50e-15
SETTLE_BASE = 1e-9
SETTLED     = 1e-3
EDGES       = 3
STANDING    = 0.1


@dataclass(frozen=True)
class Point:
    cell:    str
    pin:     str
    related: str
    when:    str | None
    kind:    str
    slew:    float
    load:    float
    table:   float
    klass:   str = "output"
    state:   tuple = ()
    held:    tuple = ()


def unseen(index_1, index_2, seed):
    """(slew, load) points off the grid in both axes, some in the last interval of each."""
    chooser = random.Random(seed)

    def inside(index, last=False):
        at = len(index) - 2 if last else chooser.randrange(len(index) - 1)
        low, high = chooser.choice(SPOTS)
        share = chooser.uniform(low, high)
        return index[at] + share * (index[at + 1] - index[at])

    points = [(inside(index_1), inside(index_2)) for _ in range(FREE)]
    points += [(inside(index_1, last=True), inside(index_2)), (inside(index_1), inside(index_2, last=True))]
    return points


def unseen_slews(index, seed):
    """Slews off the grid, one of them in the last interval."""
    chooser = random.Random(seed)
    found = []
    for number in range(FREE + 1):
        at = len(index) - 2 if number == FREE else chooser.randrange(len(index) - 1)
        low, high = chooser.choice(SPOTS)
        found.append(index[at] + chooser.uniform(low, high) * (index[at + 1] - index[at]))
    return found


def share(table, simulated, floor=BOUND_PJ):
    """The table's error as a share of 5% or the floor (5 fJ unless given), whichever is larger."""
    return abs(table - simulated) / max(BOUND_PCT / 100 * abs(simulated), floor)


def worst(rows):
    """The row of the largest share."""
    rows = list(rows)
    if not rows:
        raise KatraceError("no point was checked")
    return max(rows, key=lambda row: row["share"])


def row(point, simulated, scale):
    """The printed row of one checked point, energies in the library's unit (scale pJ)."""
    return {"cell": point.cell, "pin": point.pin, "related": point.related, "when": point.when or "",
            "state": "&".join(f"{name}={level}" for name, level in point.state), "kind": point.kind,
            "class": point.klass, "slew": point.slew, "load": point.load,
            "table": point.table, "ngspice": simulated,
            "share": share(point.table, simulated, BOUND_PJ / scale),
            "own_share": share(point.table, simulated, HIDDEN_PJ / scale),
            "difference_fj": abs(point.table - simulated) * scale * 1e3}


def arguments(name, description, argv=None):
    """Options of a check bench that simulates a written library at one corner, from signoff's
    environment or the command line."""
    parser = argparse.ArgumentParser(prog=f"python -m katrace.check.{name}", description=description)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD") or "nan"))
    parser.add_argument("--lib", help="default: build/lib/CORNER/katrace__CORNER.lib")
    parser.add_argument("--netlists", default="build/netlists/{cell}.spice")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR") or f"build/check/{name}")
    parser.add_argument("--jobs", type=int)
    return parser.parse_args(argv)


def prepare(options):
    """The library path and the output folder of a bench's options, which must name the corner,
    its model header and its supply."""
    if not options.corner or not options.header or not math.isfinite(options.vdd):
        raise KatraceError("the corner, its model header and its supply are needed "
                           "(SIGNOFF_CORNER, SIGNOFF_HEADER, SIGNOFF_VDD or --corner, --header, --vdd)")
    project("decks")
    library = Path(options.lib or f"build/lib/{options.corner}/katrace__{options.corner}.lib")
    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    return library, out
