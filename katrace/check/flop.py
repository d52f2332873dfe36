# ------------------------------------------------------------------------------
# flop.py  own check of a flop's power groups at unseen points
# ------------------------------------------------------------------------------
from pathlib import Path

from katrace import KatraceError, corners, ngspice
from katrace.characterise import flop as method
from katrace.characterise import hidden
from katrace.characterise.grid import bilinear, linear
from katrace.characterise.power import POWER
from katrace.check import common
from katrace.kit import read_subckts
from katrace.netlist import cell_set



def points(library_cell, cell, seed=common.SEED):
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
                for slew, load in common.unseen(table["index_1"], table["index_2"], key):
                    found.append(common.Point(cell.name, pin, related, text, kind, slew, load,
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
            slews = [(slew, "hidden") for slew in common.unseen_slews(index, key)] + [(index[len(index) // 2], "repeat")]
            for slew, klass in slews:
                found.append(common.Point(cell.name, pin, pin, text, kind, slew, 0.0, linear(index, values, slew), klass,
                                         tuple(sorted(event.state))))
    return found


def bench(library, cell, corner, header, netlist, ports):
    """The method's bench on signoff's model header. Each edge settles as long as in the check of
    the other cells, longer than in the characteriser, and every measured event follows an
    unmeasured one of the same kind."""
    models = [f'.include "{Path(header).resolve()}"']
    return method.FlopBench(cell, corner, dict(library["header"]), Path(netlist), models, tuple(ports),
                            ohms=common.SETTLE_OHMS, pad=common.SETTLE_PAD, base=common.SETTLE_BASE)


def check_flop(task):
    """Fresh runs of one group's points of a flop; rows as the check of the other cells gives them."""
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
        rows.append(common.row(point, values[point.kind] / scale, scale))
    return rows
