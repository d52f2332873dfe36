# ------------------------------------------------------------------------------
# power.py  own check of internal power at unseen points
# ------------------------------------------------------------------------------
import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from katrace import KatraceError, liberty, ngspice
from katrace.characterise.grid import bilinear, linear
from katrace.characterise.power import METER, balance, meters
from katrace.check import flop
from katrace.check.common import (EDGES, LEAD, SEED, SETTLE_BASE, SETTLE_OHMS, SETTLE_PAD, SETTLED, STANDING, Point,
                                  arguments, prepare, row, unseen, unseen_slews, worst)
from katrace.check import groups as liberty_groups
from katrace.check.groups import held_states, levels, output_level, pins_by_direction, switched, trees
from katrace.function import evaluate, parse, pins_of
from katrace.kit import read_subckts
from katrace.netlist import cell_set

# Preset of a three-state output before each enable edge, a conductance to the opposite rail.
# It comes on PRESET_ON of the way through the gap and is taken out PRESET_LEAD before the
# enable ramp, because a released output drifts as a stack node leaks onto it.
PRESET_SIEMENS = 1e-3
PRESET_ON      = 0.2
PRESET_EDGE    = 5e-12
PRESET_LEAD    = 5e-12

@dataclass(frozen=True)
class Window:
    """The measured edge of one transient: each output's load in F, the times that bound the
    standing current and the window, each output's level as the window opens and as it closes
    (None for a floating output), and the count of outputs that the event switches."""
    tag:    str
    loads:  dict
    times:  tuple
    before: tuple
    after:  tuple
    count:  int = 1


@dataclass(frozen=True)
class Preset:
    pin:  str
    rail: int
    on:   int


def side_state(cell, pin, related, when):
    """The other inputs' levels for the group, and the output's level with the related pin low and
    high, None where its driver is off."""
    pair = trees(cell)[pin]
    inputs = [name for name, data in cell["pins"].items() if data["direction"] == "input"]
    others = [name for name in inputs if name != related]
    guard = parse(when) if when else None
    if guard and not pins_of(guard) <= set(inputs):
        raise KatraceError(f"{cell['name']} {pin}: when {when!r} names a pin that is no input")
    found = []
    for number in range(2 ** len(others)):
        state = {name: (number >> bit) & 1 for bit, name in enumerate(others)}
        low, high = output_level(pair, {**state, related: 0}), output_level(pair, {**state, related: 1})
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


def points(library, seed=SEED, flops=()):
    """Every unseen point of every internal_power table of the library. A hidden group whose when
    admits a switching state has no event to simulate and is left to wrong_whens."""
    found = []
    for cell in library["cells"]:
        if cell["name"] in flops:
            continue
        for group in cell["power"]:
            if cell["pins"][group["pin"]]["direction"] == "input":
                found += hidden_points(cell, group, seed)
                continue
            if not cell["pins"][group["pin"]].get("function"):
                raise KatraceError(f"{cell['name']} {group['pin']}: internal power on a pin with no function")
            side_state(cell, group["pin"], group["related"], group["when"])
            for kind in ("rise_power", "fall_power"):
                table = group.get(kind)
                if not table or "index_2" not in table:
                    raise KatraceError(f"{cell['name']} {group['pin']} from {group['related']}: no 2-D {kind} table")
                key = f"{seed}:{cell['name']}:{group['pin']}:{group['related']}:{group['when']}:{kind}"
                for slew, load in unseen(table["index_1"], table["index_2"], key):
                    value = bilinear(table["index_1"], table["index_2"], table["values"], slew, load)
                    found.append(Point(cell["name"], group["pin"], group["related"], group["when"], kind,
                                       slew, load, value))
    if not any(cell["power"] for cell in library["cells"]):
        raise KatraceError("the library holds no internal_power table")
    return found


def hidden_points(cell, group, seed):
    """Unseen slews of a hidden group in each held state, and one slew of its grid to measure the
    scatter between two runs of the same event."""
    held, switching = held_states(cell, group)
    if switching:
        return []
    found = []
    for kind in ("rise_power", "fall_power"):
        table = group.get(kind)
        if not table or "index_2" in table:
            raise KatraceError(f"{cell['name']} {group['pin']} when {group['when']}: no 1-D {kind} table")
        index, values = table["index_1"], table["values"][0]
        key = f"{seed}:{cell['name']}:{group['pin']}:{group['when']}:{kind}"
        slews = [(slew, "hidden") for slew in unseen_slews(index, key)] + [(index[len(index) // 2], "repeat")]
        for state, levels in held:
            for slew, klass in slews:
                found.append(Point(cell["name"], group["pin"], group["pin"], group["when"], kind, slew, 0.0,
                                   linear(index, values, slew), klass, tuple(sorted(state.items())),
                                   tuple(sorted(levels.items()))))
    return found


def ramp(header, slew, edge):
    span = (header[f"slew_upper_threshold_pct_{edge}"] - header[f"slew_lower_threshold_pct_{edge}"]) / 100
    return slew * header["slew_derate_from_library"] / span


def schedule(cell, point):
    """The side state, the related pin's level before the measured edge, and for a three-state
    group the preset that holds the output at the opposite rail before each enable edge. Where
    the driver pulls the output high, rise_power is the enable and fall_power the disable, and
    the other way round where it pulls it low."""
    if point.klass != "output":
        return dict(point.state), 0 if point.kind == "rise_power" else 1, None
    state, low, high = side_state(cell, point.pin, point.related, point.when)
    rising = point.kind == "rise_power"
    if low is not None and high is not None:
        return state, 0 if bool(high) == rising else 1, None
    on = 1 if low is None else 0
    driven = high if on else low
    enable = bool(driven) == rising
    return state, 1 - on if enable else on, Preset(point.pin, 1 - driven, on)


def preset_control(preset, first, starts, seconds, end):
    """Breakpoints of a preset's conductance: on before each edge that turns the driver on, and
    off a little before its ramp."""
    pairs = [(0.0, 0.0)]
    for number, at in enumerate(starts):
        before = first if number % 2 == 0 else 1 - first
        if 1 - before != preset.on:
            continue
        if number == 0:
            pairs = [(0.0, PRESET_SIEMENS)]
        else:
            opens = starts[number - 1] + seconds
            on = opens + PRESET_ON * (at - opens)
            pairs += [(on, 0.0), (on + PRESET_EDGE, PRESET_SIEMENS)]
        pairs += [(at - PRESET_LEAD - PRESET_EDGE, PRESET_SIEMENS), (at - PRESET_LEAD, 0.0)]
    return pairs + [(end, 0.0)]


def pwl(source, pairs):
    return f"alter @{source}[pwl] = [ " + " ".join(f"{t:.9g} {v:.6g}" for t, v in pairs) + " ]"


def runs(library, cell, chosen, vdd):
    """Control lines of one transient for each point, and what each needs to be read."""
    lines, plan = [], []
    header, scale = library["header"], library["scale"]
    inputs, outputs = pins_by_direction(cell, "input"), pins_by_direction(cell, "output")
    three_state = [pin for pin in outputs if cell["pins"][pin].get("three_state")]
    lightest = {pin: min(min(group["rise_power"]["index_2"]) for group in cell["power"] if group["pin"] == pin)
                for pin in outputs if any(group["pin"] == pin for group in cell["power"])}
    for number, point in enumerate(chosen):
        state, first, preset = schedule(cell, point)
        edge = "rise" if first == 0 else "fall"
        seconds = ramp(header, point.slew, edge) * scale["time"]
        load = point.load * scale["cap"]
        loads = {pin: (load if pin == point.pin else lightest.get(pin, 0.0) * scale["cap"]) for pin in outputs}
        settle = 2 * seconds + SETTLE_OHMS * (max(loads.values()) + SETTLE_PAD) + SETTLE_BASE
        starts = [LEAD + edge_number * (seconds + settle) for edge_number in range(EDGES)]
        start, end = starts[-1], starts[-1] + seconds + settle
        tag = f"k{number}"

        # input edges
        for pin in inputs:
            volts = state.get(pin, first) * vdd
            pairs = [(0, volts)]
            for at in starts:
                other = (1 - first) * vdd if volts == first * vdd else first * vdd
                after = other if pin == point.related else volts
                pairs += [(at, volts), (at + seconds, after)]
                volts = after
            pairs.append((end, volts))
            lines.append(pwl(f"v{pin.lower()}", pairs))
        lines += [f"alter cl_{pin.lower()} = {value:.6g}" for pin, value in loads.items()]

        # presets of three-state outputs
        for pin in three_state:
            mine = preset is not None and preset.pin == pin
            rail = preset.rail * vdd if mine else 0.0
            control = preset_control(preset, first, starts, seconds, end) if mine else [(0.0, 0.0), (end, 0.0)]
            lines += [pwl(f"vpre_{pin.lower()}", [(0.0, rail), (end, rail)]), pwl(f"vgpre_{pin.lower()}", control)]

        settled = start - STANDING * settle
        opened, closed = ngspice.before(start), ngspice.before(end)
        reads = [("s", "qs", settled), ("p", "qs", opened), ("q", "qs", closed), ("t", "qr", opened),
                 ("r", "qr", closed)]
        reads += [(f"a_{pin.lower()}", pin.lower(), opened) for pin in outputs]
        reads += [(f"b_{pin.lower()}", pin.lower(), closed) for pin in outputs]
        lines.append(f"tran {end / 2000:.6g} {end * 1.001:.6g} 0 {end / 5:.6g}")
        lines += [f"meas tran {tag}_{name} find v({node}) at={at:.9g}" for name, node, at in reads]
        lines.append("destroy all")

        if point.klass == "output":
            before = levels(cell, {**state, point.related: first})
            after = levels(cell, {**state, point.related: 1 - first})
            if preset is not None and before[preset.pin] is None:
                before[preset.pin] = preset.rail
            count = len(switched(cell, point.related, state))
        else:
            before = after = dict(point.held)
            count = 1
        window = Window(tag, loads, (settled, opened, closed), tuple(sorted(before.items())),
                        tuple(sorted(after.items())), count)
        plan.append((point, window, [f"{tag}_{name}" for name, _, _ in reads]))
    return lines, plan


def energy(point, window, found, vdd, place=""):
    """Internal energy of one checked event in pJ, by the check's own window, less the load charge
    of every rising output and the standing current, and shared among the outputs it switches."""
    settled, start, end = window.times
    tag = window.tag
    into = -(found[f"{tag}_q"] - found[f"{tag}_p"]) * METER
    balance(into, into + (found[f"{tag}_r"] - found[f"{tag}_t"]) * METER, place)

    # outputs at their rails
    held = point.klass != "output"
    for side, expected in (("a", window.before), ("b", window.after)):
        for output, level in expected:
            if level is None:
                continue
            volts = found[f"{tag}_{side}_{output.lower()}"]
            if abs(volts - level * vdd) <= SETTLED * vdd:
                continue
            if held:
                raise KatraceError(f"{point.cell} {output} is at {volts:.4g} V, not held at its rail{place}")
            moment = "at its rail as the window opens" if side == "a" else "settled at its rail"
            raise KatraceError(f"{point.cell} {output} is at {volts:.4g} V, not {moment}{place}")

    kept = sum(load * max(found[f"{tag}_b_{output.lower()}"] - found[f"{tag}_a_{output.lower()}"], 0.0)
               for output, load in window.loads.items())
    standing = -(found[f"{tag}_p"] - found[f"{tag}_s"]) * METER / (start - settled)
    joules = vdd * (into - kept - standing * (end - start)) / window.count
    if not math.isfinite(joules):
        raise KatraceError(f"energy is not a number{place}")
    return joules * 1e12


FIELDS = ["cell", "pin", "related", "when", "state", "kind", "class", "slew", "load", "table", "ngspice", "share",
          "own_share", "difference_fj"]


def presets(cell):
    """Deck lines of a preset conductance on each three-state output. It is a current source set by
    a control source, so that a control of zero takes it out of the circuit."""
    lines = []
    for pin in pins_by_direction(cell, "output"):
        if cell["pins"][pin].get("three_state"):
            node = pin.lower()
            lines += [f"vpre_{node}  pre_{node}  0  pwl(0 0 1e-9 0)",
                      f"vgpre_{node} gpre_{node} 0  pwl(0 0 1e-9 0)",
                      f"bpre_{node}  {node}  pre_{node}  i = v({node}, pre_{node}) * v(gpre_{node})"]
    return lines


def check_cell(task):
    """Fresh runs of one cell's points; rows with the table's and ngspice's energy."""
    library, cell, chosen, header_path, vdd, netlist, folder, part = task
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
                        presets="\n".join(presets(cell)),
                        meters="\n".join(meters([pin.lower() for pin in inputs])), runs="\n".join(lines))
    stem = f"{cell['name']}.power_check.{part}"
    found = ngspice.measure(text, [name for _, _, names in plan for name in names], run_folder, stem)
    scale = library["scale"]["energy"]
    rows = []
    for point, window, _ in plan:
        place = (f" for {point.cell} {point.pin} from {point.related} {point.kind} at slew {point.slew:.6g}, "
                 f"load {point.load:.6g} in {run_folder}/{stem}.sp")
        rows.append(row(point, energy(point, window, found, vdd, place) / scale, scale))
    return rows


def check_any(task):
    kind, inner = task
    if kind == "flop":
        return flop.check_flop(inner)
    return check_cell(inner)


def check(library_path, header_path, vdd, netlists, folder, jobs=None, corner=None):
    """Rows of every checked point of a library, one fresh ngspice run each, the hidden groups
    whose when admits a switching state, and each flop's groups that its events need but the
    library lacks, or holds under no event, as {cell: (missing, misplaced)}."""
    library = liberty.read(library_path)
    known = cell_set()
    sequential = {name for name, cell in known.items() if cell.ff}
    wrong, flops = liberty_groups.found(library)
    if not Path(header_path).is_file():
        raise KatraceError(f"no model header {header_path}")
    chosen = points(library, flops=sequential)
    tasks = []
    for cell in library["cells"]:
        if cell["name"] in sequential:
            if corner is None:
                raise KatraceError(f"{cell['name']} is a flop, whose check needs the corner")
            mine = flop.points(cell, known[cell["name"]])
        else:
            mine = [point for point in chosen if point.cell == cell["name"]]
        if not mine:
            continue
        netlist = Path(str(netlists).format(cell=cell["name"]))
        if not netlist.is_file():
            raise KatraceError(f"no netlist {netlist} of {cell['name']}")

        # one deck for each group, so that a large cell spreads over the workers
        groups = {}
        for point in mine:
            groups.setdefault((point.pin, point.related, point.when), []).append(point)
        if cell["name"] in sequential:
            tasks += [("flop", (library, cell, part, header_path, vdd, netlist, folder, number, corner))
                      for number, part in enumerate(groups.values())]
        else:
            tasks += [("cell", (library, cell, part, header_path, vdd, netlist, folder, number))
                      for number, part in enumerate(groups.values())]
    rows = []
    for part in ngspice.pool(tasks, check_any, jobs, folder):
        rows += part
    return rows, wrong, flops


def figures(rows, wrong, flops=None):
    """The printed lines: comments on each worst point, then name = number."""
    lines = []

    def comment(label, top):
        lines.append(f"# {label}: worst {top['cell']} {top['pin']} from {top['related']} {top['kind']}"
                     + (f" when {top['when']}" if top["when"] else "") + f" at slew {top['slew']:.4g}, load "
                     f"{top['load']:.4g}: table {top['table']:.5g}, ngspice {top['ngspice']:.5g}")

    output = [row for row in rows if row["class"] == "output"]
    if output:
        top = worst(output)
        comment("output", top)
        lines.append(f"output_share = {top['share']:.4f}")
    hidden = [row for row in rows if row["class"] == "hidden"]
    if hidden:
        top = worst(hidden)
        comment("hidden, 5% or 5 fJ", top)
        lines.append(f"hidden_share = {top['share']:.4f}")
        top = max(hidden, key=lambda row: row["own_share"])
        comment("hidden, 5% or 0.5 fJ", top)
        lines.append(f"hidden_own_share = {top['own_share']:.4f}")
    repeat = [row for row in rows if row["class"] == "repeat"]
    if repeat:
        top = max(repeat, key=lambda row: row["difference_fj"])
        comment("hidden on its own grid", top)
        lines.append(f"hidden_repeat_fj = {top['difference_fj']:.4f}")
    lines += liberty_groups.lines(wrong, flops)
    return lines


def main(argv=None):
    options = arguments("power", "Internal power of a written library against fresh ngspice runs.", argv)
    try:
        library, out = prepare(options)
        rows, wrong, flops = check(library, options.header, options.vdd, options.netlists, out, options.jobs,
                                   options.corner)
    except KatraceError as error:
        print(f"katrace.check.power: error: {error}", file=sys.stderr)
        return 1
    with open(out / "power.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=FIELDS)
        writer.writeheader()
        writer.writerows(rows)
    for line in figures(rows, wrong, flops):
        print(line)
    print(f"# {len(rows)} points checked, see {out / 'power.csv'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
