# ------------------------------------------------------------------------------
# power.py  own check of internal power at unseen points
# ------------------------------------------------------------------------------
import argparse
import csv
import math
import os
import random
import sys
from dataclasses import dataclass
from pathlib import Path

from katrace import KatraceError, liberty, ngspice, project
from katrace.characterise.arcs import evaluate, parse, pins_of
from katrace.characterise.grid import bilinear
from katrace.characterise.power import METER, balance, meters
from katrace.kit import read_subckts

# Bound of the specification: 5% or 5 fJ, whichever is larger
BOUND_PCT = 5.0
BOUND_PJ  = 0.005

# Unseen points of each table: drawn inside an interval but away from its ends and from the
# midpoint, which refinement simulated. Two lie anywhere, one in the last slew interval and
# one in the last load interval.
SEED      = 1
SPOTS     = ((0.15, 0.4), (0.6, 0.85))
FREE      = 2

# One edge a transient. The input holds until LEAD, ramps, and the window closes after a
# settle longer than the characteriser's, at which the output must lie within SETTLED of its rail.
LEAD        = 0.1e-9
SETTLE_OHMS = 200e3
SETTLE_PAD  = 50e-15
SETTLE_BASE = 1e-9
SETTLED     = 1e-3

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


def side_state(cell, pin, related, when):
    """The other inputs' levels for the group, and the output's level with the related pin low and high."""
    tree = parse(cell["pins"][pin]["function"])
    inputs = [name for name, data in cell["pins"].items() if data["direction"] == "input"]
    others = [name for name in inputs if name != related]
    guard = parse(when) if when else None
    if guard and not pins_of(guard) <= set(inputs):
        raise KatraceError(f"{cell['name']} {pin}: when {when!r} names a pin that is no input")
    found = []
    for number in range(2 ** len(others)):
        state = {name: (number >> bit) & 1 for bit, name in enumerate(others)}
        low, high = evaluate(tree, {**state, related: 0}), evaluate(tree, {**state, related: 1})
        if low == high:
            continue
        if guard and not all(evaluate(guard, {**state, related: level}) for level in (0, 1)):
            continue
        found.append((state, low, high))
    if not found:
        raise KatraceError(f"{cell['name']} {pin} from {related}: no side state lets {related} switch {pin}"
                           + (f" under when {when!r}" if when else ""))
    if len(found) > 1:
        raise KatraceError(f"{cell['name']} {pin} from {related}: the group holds {len(found)} side states "
                           f"and no when to tell them apart")
    return found[0]


def points(library, seed=SEED):
    """Every unseen point of every output internal_power table of the library."""
    found = []
    for cell in library["cells"]:
        for group in cell["power"]:
            if not cell["pins"][group["pin"]].get("function"):
                raise KatraceError(f"{cell['name']} {group['pin']}: internal power on a pin with no function")
            for kind in ("rise_power", "fall_power"):
                table = group.get(kind)
                if not table or "index_2" not in table:
                    raise KatraceError(f"{cell['name']} {group['pin']} from {group['related']}: no 2-D {kind} table")
                key = f"{seed}:{cell['name']}:{group['pin']}:{group['related']}:{group['when']}:{kind}"
                for slew, load in unseen(table["index_1"], table["index_2"], key):
                    value = bilinear(table["index_1"], table["index_2"], table["values"], slew, load)
                    found.append(Point(cell["name"], group["pin"], group["related"], group["when"], kind,
                                       slew, load, value))
    if not found:
        raise KatraceError("the library holds no internal_power table")
    return found


def ramp(header, slew, edge):
    span = (header[f"slew_upper_threshold_pct_{edge}"] - header[f"slew_lower_threshold_pct_{edge}"]) / 100
    return slew * header["slew_derate_from_library"] / span


def runs(library, cell, chosen, vdd):
    """Control lines of one transient for each point, and the result names and loads of each."""
    lines, plan = [], []
    header, scale = library["header"], library["scale"]
    inputs = [name for name, data in cell["pins"].items() if data["direction"] == "input"]
    outputs = [name for name, data in cell["pins"].items() if data["direction"] == "output"]
    lightest = {pin: min(min(group["rise_power"]["index_2"]) for group in cell["power"] if group["pin"] == pin)
                for pin in outputs if any(group["pin"] == pin for group in cell["power"])}
    for number, point in enumerate(chosen):
        state, _, high = side_state(cell, point.pin, point.related, point.when)
        rising_out = point.kind == "rise_power"
        related_from = 0 if (high == rising_out) else 1
        edge = "rise" if related_from == 0 else "fall"
        seconds = ramp(header, point.slew, edge) * scale["time"]
        load = point.load * scale["cap"]
        loads = {pin: (load if pin == point.pin else lightest.get(pin, 0.0) * scale["cap"]) for pin in outputs}
        end = LEAD + 2 * seconds + SETTLE_OHMS * (max(loads.values()) + SETTLE_PAD) + SETTLE_BASE
        tag = f"k{number}"
        for pin in inputs:
            before = state.get(pin, related_from) * vdd
            after = (1 - related_from) * vdd if pin == point.related else before
            pairs = ((0, before), (LEAD, before), (LEAD + seconds, after), (end, after))
            lines.append(f"alter @v{pin.lower()}[pwl] = [ " + " ".join(f"{t:.9g} {v:.6g}" for t, v in pairs) + " ]")
        lines += [f"alter cl_{pin.lower()} = {value:.6g}" for pin, value in loads.items()]
        node = point.pin.lower()
        lines += [f"tran {end / 2000:.6g} {end * 1.001:.6g} 0 {end / 5:.6g}",
                  f"meas tran {tag}_s find v(qs) at={LEAD:.9g}",
                  f"meas tran {tag}_q find v(qs) at={end:.9g}",
                  f"meas tran {tag}_r find v(qr) at={end:.9g}",
                  f"meas tran {tag}_t find v(qr) at={LEAD:.9g}",
                  f"meas tran {tag}_a find v({node}) at={LEAD:.9g}",
                  f"meas tran {tag}_b find v({node}) at={end:.9g}",
                  "destroy all"]
        plan.append((point, tag, loads[point.pin], end))
    return lines, plan


def energy(point, tag, load, end, found, vdd, place=""):
    """Internal energy of one checked event in pJ, by the check's own window."""
    into = -(found[f"{tag}_q"] - found[f"{tag}_s"]) * METER
    balance(into, into + (found[f"{tag}_r"] - found[f"{tag}_t"]) * METER, place)
    start, final = found[f"{tag}_a"], found[f"{tag}_b"]
    rail = vdd if point.kind == "rise_power" else 0.0
    if abs(final - rail) > SETTLED * vdd:
        raise KatraceError(f"{point.cell} {point.pin} is at {final:.4g} V, not settled at its rail{place}")
    standing = -found[f"{tag}_s"] * METER / LEAD
    kept = load * max(final - start, 0.0) if point.kind == "rise_power" else 0.0
    joules = vdd * (into - kept - standing * (end - LEAD))
    if not math.isfinite(joules):
        raise KatraceError(f"energy is not a number{place}")
    return joules * 1e12


def share(table, simulated):
    """The table's error as a share of 5% or 5 fJ, whichever is larger."""
    return abs(table - simulated) / max(BOUND_PCT / 100 * abs(simulated), BOUND_PJ)


def worst(rows):
    """The row of the largest share."""
    rows = list(rows)
    if not rows:
        raise KatraceError("no point was checked")
    return max(rows, key=lambda row: row["share"])


def check_cell(task):
    """Fresh runs of one cell's points; rows with the table's and ngspice's energy."""
    library, cell, chosen, header_path, vdd, netlist, folder = task
    run_folder = ngspice.run_folder(folder)
    subckts = read_subckts(Path(netlist).read_text())
    if cell["name"] not in subckts:
        raise KatraceError(f"{netlist} holds no subckt {cell['name']}")
    ports = subckts[cell["name"]]["ports"]
    inputs = [name for name, data in cell["pins"].items() if data["direction"] == "input"]
    outputs = [name for name, data in cell["pins"].items() if data["direction"] == "output"]
    lines, plan = runs(library, cell, chosen, vdd)
    text = ngspice.deck("power_check", header=header_path, netlist=Path(netlist).resolve(),
                        options=ngspice.OPTIONS, vdd=vdd,
                        inputs="\n".join(f"v{pin.lower():<5} {pin.lower():<5} 0  pwl(0 0 1e-9 0)" for pin in inputs),
                        ports=" ".join(port.lower() for port in ports), cell=cell["name"],
                        loads="\n".join(f"cl_{pin.lower():<4} {pin.lower():<5} vgnd  1e-15" for pin in outputs),
                        meters="\n".join(meters([pin.lower() for pin in inputs])), runs="\n".join(lines))
    stem = f"{cell['name']}.power_check"
    names = [f"{tag}_{part}" for _, tag, _, _ in plan for part in "sqrtab"]
    found = ngspice.measure(text, names, run_folder, stem)
    rows = []
    for point, tag, load, end in plan:
        place = (f" for {point.cell} {point.pin} from {point.related} {point.kind} at slew {point.slew:.6g}, "
                 f"load {point.load:.6g} in {run_folder}/{stem}.sp")
        simulated = energy(point, tag, load, end, found, vdd, place) / library["scale"]["energy"]
        rows.append({"cell": point.cell, "pin": point.pin, "related": point.related, "when": point.when or "",
                     "kind": point.kind, "class": "output", "slew": point.slew, "load": point.load,
                     "table": point.table, "ngspice": simulated, "share": share(point.table, simulated)})
    return rows


def check(library_path, header_path, vdd, netlists, folder, jobs=None):
    """Rows of every checked point of a library, one fresh ngspice run each."""
    library = liberty.read(library_path)
    if not Path(header_path).is_file():
        raise KatraceError(f"no model header {header_path}")
    chosen = points(library)
    tasks = []
    for cell in library["cells"]:
        mine = [point for point in chosen if point.cell == cell["name"]]
        if mine:
            netlist = Path(str(netlists).format(cell=cell["name"]))
            if not netlist.is_file():
                raise KatraceError(f"no netlist {netlist} of {cell['name']}")
            tasks.append((library, cell, mine, header_path, vdd, netlist, folder))
    rows = []
    for part in ngspice.pool(tasks, check_cell, jobs, folder):
        rows += part
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m katrace.check.power",
                                     description="Internal power of a written library against fresh ngspice runs.")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD") or "nan"))
    parser.add_argument("--lib", help="default: build/lib/CORNER/katrace__CORNER.lib")
    parser.add_argument("--netlists", default="build/netlists/{cell}.spice")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR") or "build/check/power")
    parser.add_argument("--jobs", type=int)
    options = parser.parse_args(argv)
    try:
        if not options.corner or not options.header or not math.isfinite(options.vdd):
            raise KatraceError("the corner, its model header and its supply are needed "
                               "(SIGNOFF_CORNER, SIGNOFF_HEADER, SIGNOFF_VDD or --corner, --header, --vdd)")
        project("decks")
        library = Path(options.lib or f"build/lib/{options.corner}/katrace__{options.corner}.lib")
        out = Path(options.out)
        out.mkdir(parents=True, exist_ok=True)
        rows = check(library, options.header, options.vdd, options.netlists, out, options.jobs)
    except KatraceError as error:
        print(f"katrace.check.power: error: {error}", file=sys.stderr)
        return 1
    with open(out / "power.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    for kind in sorted({row["class"] for row in rows}):
        top = worst(row for row in rows if row["class"] == kind)
        print(f"# {kind}: worst {top['cell']} {top['pin']} from {top['related']} {top['kind']} at slew "
              f"{top['slew']:.4g}, load {top['load']:.4g}: table {top['table']:.5g}, ngspice {top['ngspice']:.5g}")
        print(f"{kind}_share = {top['share']:.4f}")
    print(f"# {len(rows)} points checked, see {out / 'power.csv'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
