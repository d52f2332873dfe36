# ------------------------------------------------------------------------------
# flop.py  own check of a flop's power groups at unseen points
# ------------------------------------------------------------------------------
from pathlib import Path

from katrace import KatraceError, corners, ngspice
from katrace.characterise import flop as method
from katrace.characterise import hidden
from katrace.characterise.power import POWER
from katrace.characterise.arcs import evaluate, parse, pins_of
from katrace.characterise.grid import bilinear, linear
from katrace.check import power
from katrace.kit import read_subckts
from katrace.netlist import cell_set



def expected_groups(cell):
    """{(pin, when): kinds} of the hidden groups that the flop's events need, from the method."""
    found = {}
    for event in method.hidden_events(cell):
        found.setdefault((event.pin, event.when), set()).update(
            {"fall_power"} if event.kind == "flip" else {"rise_power", "fall_power"})
    return found


def placement(library_cell, cell):
    """The flop's hidden groups as found against those its events need: (missing, misplaced), each
    a list of (pin, when). A group is misplaced where its pin and when match no event of the flop."""
    needed = expected_groups(cell)
    present = {(group["pin"], group["when"]) for group in library_cell["power"]
               if library_cell["pins"][group["pin"]]["direction"] == "input"}
    missing = [(pin, text) for pin, text in sorted(needed) if (pin, text) not in present]
    misplaced = [(pin, text) for pin, text in sorted(present, key=str) if (pin, text) not in needed]
    return missing, misplaced


def switching(library_cell, cell):
    """Hidden groups of the flop whose when admits a state in which their edge switches Q: the
    clock's rise with D different from Q, where the group's rise_power is not zero. A when that
    names its own pin or no pin of the cell is counted too."""
    clock, data = cell.clock, cell.ff["next_state"]
    output = next(iter(cell.outputs))
    found = []
    for group in library_cell["power"]:
        pin = group["pin"]
        if library_cell["pins"][pin]["direction"] != "input":
            continue
        text = group["when"] or ""
        try:
            guard = parse(text)
        except KatraceError:
            found.append(f"{cell.name} {pin} when {text!r} cannot be read")
            continue
        names = pins_of(guard)
        if pin in names or not names <= {clock, data, output}:
            found.append(f"{cell.name} {pin} when {text} names {', '.join(sorted(names))}")
            continue
        if pin != clock or not any(value != 0 for value in group["rise_power"]["values"][0]):
            continue
        for d, q in ((0, 1), (1, 0)):
            state = {clock: 0, data: d, output: q}
            if evaluate(guard, state):
                found.append(f"{cell.name} {pin} when {text} admits {data}={d}&{output}={q}, where its rise switches {output}")
    return found


def points(library_cell, cell, seed=power.SEED):
    """Unseen points of every group of the flop, and one grid slew of each hidden group. Groups
    that match no event are left to placement."""
    found = []
    events = {(event.pin, event.when): event for event in method.hidden_events(cell)}
    for group in library_cell["power"]:
        pin, related, text = group["pin"], group["related"], group["when"]
        if library_cell["pins"][pin]["direction"] == "output":
            for kind in POWER:
                table = group.get(kind)
                if not table or "index_2" not in table:
                    raise KatraceError(f"{cell.name} {pin} from {related}: no 2-D {kind} table")
                key = f"{seed}:{cell.name}:{pin}:{related}:{text}:{kind}"
                for slew, load in power.unseen(table["index_1"], table["index_2"], key):
                    found.append(power.Point(cell.name, pin, related, text, kind, slew, load,
                                             bilinear(table["index_1"], table["index_2"], table["values"], slew, load)))
            continue
        event = events.get((pin, text))
        if event is None:
            continue
        for kind in ("fall_power",) if event.kind == "flip" else ("rise_power", "fall_power"):
            table = group.get(kind)
            if not table or "index_2" in table:
                raise KatraceError(f"{cell.name} {pin} when {text}: no 1-D {kind} table")
            index, values = table["index_1"], table["values"][0]
            key = f"{seed}:{cell.name}:{pin}:{text}:{kind}"
            slews = [(slew, "hidden") for slew in power.unseen_slews(index, key)] + [(index[len(index) // 2], "repeat")]
            for slew, klass in slews:
                found.append(power.Point(cell.name, pin, pin, text, kind, slew, 0.0, linear(index, values, slew), klass,
                                         tuple(sorted(event.state))))
    return found


def bench(library, cell, corner, header, netlist, ports):
    """The method's bench on signoff's model header. Each edge settles as long as in the check of
    the other cells, longer than in the characteriser, and every measured event follows an
    unmeasured one of the same kind."""
    models = [f'.include "{Path(header).resolve()}"']
    return method.FlopBench(cell, corner, dict(library["header"]), Path(netlist), models, tuple(ports),
                            ohms=power.SETTLE_OHMS, pad=power.SETTLE_PAD, base=power.SETTLE_BASE)


def check_flop(task):
    """Fresh runs of one group's points of a flop; rows as power.check_cell gives them."""
    library, library_cell, chosen, header, vdd, netlist, folder, part, corner_name = task
    cell = cell_set()[library_cell["name"]]
    corner = corners.corner(corner_name)
    if abs(corner.vdd - vdd) > 1e-9:
        raise KatraceError(f"the supply {vdd} V is not that of {corner.name}")
    ports = read_subckts(Path(netlist).read_text())[cell.name]["ports"]
    flop_bench = bench(library, cell, corner, header, netlist, ports)
    events = {(event.pin, event.when): event for event in method.hidden_events(cell)}
    lightest = min(min(group["rise_power"]["index_2"]) for group in library_cell["power"] if "index_2" in
                   group["rise_power"]) * library["scale"]["cap"] / 1e-12
    lines, plan = [], []
    for number, point in enumerate(chosen):
        tag = f"f{number}"
        if point.klass == "output":
            data = 1 if point.kind == "rise_power" else 0
            load = point.load * library["scale"]["cap"] / 1e-12
            more, names, run = method.capture(flop_bench, tag, data, point.slew, load, lead=True)
        else:
            more, names, run = method.toggle(flop_bench, tag, events[(point.pin, point.when)], point.slew, lightest)
        lines += more
        plan.append((point, run, names))
    run_folder = ngspice.run_folder(folder)
    stem = f"{cell.name}.power_check.{part}"
    found = ngspice.measure(flop_bench.transient(lines), [name for _, _, names in plan for name in names],
                            run_folder, stem)
    scale = library["scale"]["energy"]
    rows = []
    for point, run, _ in plan:
        place = (f" for {point.cell} {point.pin} from {point.related} {point.kind} at slew {point.slew:.6g}, "
                 f"load {point.load:.6g} in {run_folder}/{stem}.sp")
        if point.klass == "output":
            values = method.capture_values(flop_bench, run, found, place)
        else:
            values = hidden.tables(flop_bench, run, found, place)
        rows.append(power.row(point, values[point.kind] / scale, scale))
    return rows


def figures(flops):
    """Printed lines of the flops' group placement: the clock's and the data pin's missing groups,
    and the groups that match no event."""
    lines, counts = [], {"clock": 0, "data": 0}
    known = cell_set()
    for name, (missing, misplaced) in sorted(flops.items()):
        cell = known[name]
        for pin, text in missing:
            counts["clock" if pin == cell.clock else "data"] += 1
            lines.append(f"# {name}: no group {pin} when {text}, which an event of the flop needs")
        lines += [f"# {name}: group {pin} when {text} matches no event of the flop" for pin, text in misplaced]
    lines += [f"clock_groups_missing = {counts['clock']}", f"data_groups_missing = {counts['data']}",
              f"flop_groups_misplaced = {sum(len(misplaced) for _, misplaced in flops.values())}"]
    return lines
