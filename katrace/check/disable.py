# ------------------------------------------------------------------------------
# disable.py  own check of three-state disable delay
# ------------------------------------------------------------------------------
import csv
import itertools
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from katrace import KatraceError, liberty, ngspice, readback
from katrace.characterise.arcs import when
from katrace.characterise.grid import bilinear
from katrace.characterise.tristate import DISABLE_SHARE, PULL_OHMS, SAG_SHARE
from katrace.check.common import LEAD, SEED, SETTLE_BASE, SETTLE_OHMS, SETTLE_PAD, arguments, prepare, unseen
from katrace.check.power import pwl, ramp
from katrace.function import evaluate, parse, pins_of
from katrace.kit import read_subckts
from katrace.netlist import cell_set

# Bound of the specification, 5% or 2 ps, whichever is larger, in ns
BOUND_PCT = 5.0
BOUND_NS  = 0.002

DISABLE = "three_state_disable"
TABLES  = ("cell_rise", "cell_fall")

# The related pin turns the driver on against the pull and, one settle of the power check
# later, off. The transient then runs SPAN times the pull's time to move the output by
# DISABLE_SHARE, with PULL_PAD of room for the output's own capacitance.
PULL_PAD = 50e-15
SPAN     = 3.0

# First and largest step of a transient, as shares of its length. The output leaves its rail
# slowly through the pull, so the largest step is held well under the characteriser's.
FIRST_STEP   = 2000
LARGEST_STEP = 1000


@dataclass(frozen=True)
class Point:
    cell:    str
    pin:     str
    related: str
    kind:    str
    slew:    float
    load:    float
    table:   float
    states:  tuple


def share(table, simulated):
    """The table's error as a share of 5% or 2 ps, whichever is larger, both in ns."""
    return abs(table - simulated) / max(BOUND_PCT / 100 * abs(simulated), BOUND_NS)


def worst(rows):
    """The row of the largest share."""
    rows = list(rows)
    if not rows:
        raise KatraceError("no point was checked")
    return max(rows, key=lambda row: row["share"])


# ------------------------------------------------------------------------------
# states and points
# ------------------------------------------------------------------------------
def disable_states(cell, arc):
    """Each state of the other inputs in which the related pin turns the output's driver on and
    off, with the related pin's level that turns it on and the level it drives."""
    pins, output, related = cell["pins"], arc["output"], arc["related"]
    where = f"{cell['cell']} {output} from {related}"
    text = pins[output].get("three_state")
    if not text:
        raise KatraceError(f"{where}: a {DISABLE} group on an output with no three_state")
    function, off = parse(pins[output]["function"]), parse(text)
    if related not in pins_of(off):
        raise KatraceError(f"{where}: three_state {text!r} does not name {related}")
    inputs = [name for name, data in pins.items() if data["direction"] == "input"]
    others = [name for name in inputs if name != related]
    guard = parse(arc["when"]) if arc.get("when") else None
    found = []
    for values in itertools.product((0, 1), repeat=len(others)):
        state = dict(zip(others, values))
        if guard and not all(evaluate(guard, {**state, related: level}) for level in (0, 1)):
            continue
        driven = [not evaluate(off, {**state, related: level}) for level in (0, 1)]
        if driven[0] == driven[1]:
            continue
        on = 1 if driven[1] else 0
        found.append((tuple(state.items()), on, int(evaluate(function, {**state, related: on}))))
    if not found:
        raise KatraceError(f"{where}: no side state lets {related} turn the driver on and off")
    return found


def points(cells, seed=SEED):
    """Unseen points of every disable table. cell_fall holds the states that drive the output
    high, cell_rise those that drive it low, and each table the slowest of its states."""
    found = []
    for cell in cells.values():
        for arc in cell["arcs"]:
            if arc["type"] != DISABLE:
                continue
            states = disable_states(cell, arc)
            for kind in TABLES:
                table = arc["tables"].get(kind)
                where = f"{cell['cell']} {arc['output']} from {arc['related']}"
                if not table or "index_2" not in table:
                    raise KatraceError(f"{where}: the {DISABLE} group has no 2-D {kind} table")
                mine = tuple(entry for entry in states if entry[2] == (kind == "cell_fall"))
                if not mine:
                    raise KatraceError(f"{where}: no state drives the output {'high' if kind == 'cell_fall' else 'low'}"
                                       f" for {kind}")
                key = f"{seed}:{cell['cell']}:{arc['output']}:{arc['related']}:{DISABLE}:{kind}"
                for slew, load in unseen(table["index_1"], table["index_2"], key):
                    value = bilinear(table["index_1"], table["index_2"], table["values"], slew, load)
                    found.append(Point(cell["cell"], arc["output"], arc["related"], kind, slew, load, value, mine))
    if not found:
        raise KatraceError(f"the library holds no {DISABLE} group")
    return found


# ------------------------------------------------------------------------------
# transients
# ------------------------------------------------------------------------------
def runs(header, cell, chosen, vdd, light):
    """Control lines of one transient for each point and state, and the names each needs."""
    lines, plan = [], []
    pins = cell["pins"]
    inputs = [name for name, data in pins.items() if data["direction"] == "input"]
    outputs = [name for name, data in pins.items() if data["direction"] == "output"]
    three_state = [name for name in outputs if pins[name].get("three_state")]
    for number, point in enumerate(chosen):
        for state_number, (state, on, driven) in enumerate(point.states):
            tag = f"d{number}_{state_number}"
            state = dict(state)
            on_edge, off_edge = ("rise", "fall") if on else ("fall", "rise")
            seconds = {edge: ramp(header, point.slew, edge) * 1e-9 for edge in ("rise", "fall")}
            loads = {pin: (point.load if pin == point.pin else light) * 1e-12 for pin in outputs}
            settle = 2 * max(seconds.values()) + SETTLE_OHMS * (max(loads.values()) + SETTLE_PAD) + SETTLE_BASE
            enable = LEAD
            disable = enable + seconds[on_edge] + settle
            decay = -PULL_OHMS * (loads[point.pin] + PULL_PAD) * math.log(1 - DISABLE_SHARE)
            stop = disable + seconds[off_edge] + SPAN * decay + SETTLE_BASE

            # inputs, the related pin turning the driver on and then off
            for pin in inputs:
                if pin == point.related:
                    low, high = (1 - on) * vdd, on * vdd
                    pairs = [(0, low), (enable, low), (enable + seconds[on_edge], high), (disable, high),
                             (disable + seconds[off_edge], low), (stop, low)]
                else:
                    pairs = [(0, state[pin] * vdd), (stop, state[pin] * vdd)]
                lines.append(pwl(f"v{pin.lower()}", pairs))
            lines += [f"alter cl_{pin.lower()} = {value:.6g}" for pin, value in loads.items()]
            for pin in three_state:
                towards = (1 - driven) * vdd if pin == point.pin else 0.0
                lines.append(pwl(f"vpull_{pin.lower()}", [(0, towards), (stop, towards)]))

            # the driven level before the disable and the delay to DISABLE_SHARE off it
            node = point.pin.lower()
            start = header[f"input_threshold_pct_{off_edge}"] / 100 * vdd
            target = (driven - DISABLE_SHARE if driven else DISABLE_SHARE) * vdd
            lines += [f"tran {stop / FIRST_STEP:.6g} {stop:.6g} 0 {stop / LARGEST_STEP:.6g}",
                      f"meas tran {tag}_v find v({node}) at={ngspice.before(disable):.9g}",
                      f"meas tran {tag}_d trig v({point.related.lower()}) val={start:.6g} td={disable:.9g} "
                      f"{off_edge}=1 targ v({node}) val={target:.6g} td={disable:.9g} "
                      f"{'fall' if driven else 'rise'}=1",
                      "destroy all"]
            plan.append((number, point, state, driven, tag))
    return lines, plan


def delay(point, state, driven, tag, found, vdd, place=""):
    """The disable delay of one state in ns, after checking the driven level against the pull."""
    volts = found[f"{tag}_v"]
    if abs(volts - driven * vdd) > SAG_SHARE * vdd:
        raise KatraceError(f"{point.cell} {point.pin} is driven to {volts:.4g} V against the pull, not within "
                           f"{SAG_SHARE:.0%} of its rail, before the disable{place}")
    seconds = found[f"{tag}_d"]
    if not math.isfinite(seconds) or seconds <= 0:
        raise KatraceError(f"{point.cell} {point.pin} leaves its rail {seconds:.4g} s after the disable{place}")
    return seconds * 1e9, abs(volts - driven * vdd) / vdd * 100


def pulls(cell):
    """Deck lines of a plain resistor from each three-state output to a source set before each transient."""
    lines = []
    for pin, data in cell["pins"].items():
        if data["direction"] == "output" and data.get("three_state"):
            node = pin.lower()
            lines += [f"rpull_{node} {node} pull_{node} {PULL_OHMS:g}", f"vpull_{node} pull_{node} 0  pwl(0 0 1e-9 0)"]
    return lines


FIELDS = ["cell", "pin", "related", "kind", "state", "slew", "load", "table", "ngspice", "share", "sag_pct"]


def check_cell(task):
    """Fresh runs of one cell's points; a row for each with the table's and the slowest state's delay."""
    header, cell, chosen, header_path, vdd, netlist, folder, part = task
    run_folder = ngspice.run_folder(folder)
    subckts = read_subckts(Path(netlist).read_text())
    if cell["cell"] not in subckts:
        raise KatraceError(f"{netlist} holds no subckt {cell['cell']}")
    ports = subckts[cell["cell"]]["ports"]
    pins = cell["pins"]
    inputs = [name for name, data in pins.items() if data["direction"] == "input"]
    outputs = [name for name, data in pins.items() if data["direction"] == "output"]
    light = min(min(table["index_2"]) for arc in cell["arcs"] for table in arc["tables"].values())
    lines, plan = runs(header, cell, chosen, vdd, light)
    text = ngspice.deck("disable_check", header=header_path, netlist=Path(netlist).resolve(),
                        options=ngspice.OPTIONS, vdd=vdd,
                        inputs="\n".join(f"v{pin.lower():<5} {pin.lower():<5} 0  pwl(0 0 1e-9 0)" for pin in inputs),
                        ports=" ".join(port.lower() for port in ports), cell=cell["cell"],
                        loads="\n".join(f"cl_{pin.lower():<4} {pin.lower():<5} vgnd  1e-15" for pin in outputs),
                        pulls="\n".join(pulls(cell)),
                        runs="\n".join(lines))
    stem = f"{cell['cell']}.disable_check.{part}"
    names = [f"{tag}_{name}" for *_, tag in plan for name in "vd"]
    found = ngspice.measure(text, names, run_folder, stem)
    delays = {}
    for number, point, state, driven, tag in plan:
        place = (f" for {point.cell} {point.pin} from {point.related} {point.kind} "
                 f"({when(state)}) at slew {point.slew:.6g}, load {point.load:.6g} "
                 f"in {run_folder}/{stem}.sp")
        delays.setdefault(number, []).append((*delay(point, state, driven, tag, found, vdd, place), state))
    rows = []
    for number, point in enumerate(chosen):
        simulated, _, state = max(delays[number], key=lambda entry: entry[0])
        rows.append({"cell": point.cell, "pin": point.pin, "related": point.related, "kind": point.kind,
                     "state": when(state), "slew": point.slew, "load": point.load,
                     "table": point.table, "ngspice": simulated, "share": share(point.table, simulated),
                     "sag_pct": max(entry[1] for entry in delays[number])})
    return rows


def check(library_path, header_path, vdd, netlists, folder, jobs=None, cells_path=None, corner=None):
    """Rows of every checked point of a library's disable tables, one fresh ngspice run each."""
    parsed = liberty.parse(library_path)
    library = liberty.read(library_path, parsed)
    every = cell_set(cells_path)
    names = [cell["name"] for cell in library["cells"]]
    cells = readback.stored(library_path, {name: every[name] for name in names if name in every}, parsed)
    for name, cell in cells.items():
        if abs(cell["vdd"] - vdd) > 1e-6:
            raise KatraceError(f"{library_path} is written for {cell['vdd']} V, not the {vdd} V given")
        if corner and cell["corner"] != corner:
            raise KatraceError(f"{library_path} is written for {cell['corner']}, not {corner}")
    if not Path(header_path).is_file():
        raise KatraceError(f"no model header {header_path}")
    chosen = points(cells)
    tasks = []
    for name, cell in cells.items():
        mine = [point for point in chosen if point.cell == name]
        if not mine:
            continue
        netlist = Path(str(netlists).format(cell=name))
        if not netlist.is_file():
            raise KatraceError(f"no netlist {netlist} of {name}")
        tables = {}
        for point in mine:
            tables.setdefault((point.pin, point.related, point.kind), []).append(point)
        tasks += [(library["header"], cell, part, header_path, vdd, netlist, folder, number)
                  for number, part in enumerate(tables.values())]
    rows = []
    for part in ngspice.pool(tasks, check_cell, jobs, folder):
        rows += part
    return rows


def figures(rows):
    """The printed lines: a comment on the worst point, then name = number."""
    top = worst(rows)
    return [f"# worst {top['cell']} {top['pin']} from {top['related']} {top['kind']} ({top['state']}) at slew "
            f"{top['slew']:.4g}, load {top['load']:.4g}: table {top['table']:.5g} ns, ngspice {top['ngspice']:.5g} ns",
            f"# largest sag of the driven level against the pull: {max(row['sag_pct'] for row in rows):.3f}% "
            f"of the swing, within {SAG_SHARE:.0%}",
            f"delay_share = {top['share']:.4f}", f"points = {len(rows)}"]


def main(argv=None):
    options = arguments("disable", "Three-state disable delay of a written library against fresh ngspice runs.",
                        argv)
    try:
        library, out = prepare(options)
        rows = check(library, options.header, options.vdd, options.netlists, out, options.jobs,
                     corner=options.corner)
        lines = figures(rows)
    except KatraceError as error:
        print(f"katrace.check.disable: error: {error}", file=sys.stderr)
        return 1
    with open(out / "disable.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=FIELDS)
        writer.writeheader()
        writer.writerows(rows)
    for line in lines:
        print(line)
    print(f"# see {out / 'disable.csv'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
