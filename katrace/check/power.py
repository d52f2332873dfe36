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
from katrace.characterise.grid import bilinear, linear
from katrace.characterise.power import METER, balance, meters
from katrace.kit import read_subckts
from katrace.netlist import cell_set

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

# Preset of a three-state output before each enable edge, a conductance to the opposite rail.
# It comes on PRESET_ON of the way through the gap and is taken out PRESET_LEAD before the
# enable ramp, because a released output drifts as a stack node leaks onto it.
PRESET_SIEMENS = 1e-3
PRESET_ON      = 0.2
PRESET_EDGE    = 5e-12
PRESET_LEAD    = 5e-12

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


def trees(cell):
    """Each output's function and three-state expression as trees, the latter None for an output
    that is always driven."""
    outputs = pins_by_direction(cell, "output")
    missing = sorted(pin for pin in outputs if not cell["pins"][pin].get("function"))
    if missing:
        raise KatraceError(f"{cell['name']}: output {', '.join(missing)} has no function")
    found = {}
    for pin in outputs:
        three_state = cell["pins"][pin].get("three_state")
        found[pin] = (parse(cell["pins"][pin]["function"]), parse(three_state) if three_state else None)
    return found


def output_level(pair, state):
    """An output's level in a state, or None where its driver is off."""
    function, off = pair
    if off is not None and evaluate(off, state):
        return None
    return int(evaluate(function, state))


def levels(cell, state):
    return {pin: output_level(pair, state) for pin, pair in trees(cell).items()}


def switched(cell, related, state):
    """The outputs that the related pin switches, or turns on or off, in a side state."""
    low, high = levels(cell, {**state, related: 0}), levels(cell, {**state, related: 1})
    return [pin for pin in low if low[pin] != high[pin]]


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


def unseen_slews(index, seed):
    """Slews off the grid, one of them in the last interval."""
    chooser = random.Random(seed)
    found = []
    for number in range(FREE + 1):
        at = len(index) - 2 if number == FREE else chooser.randrange(len(index) - 1)
        low, high = chooser.choice(SPOTS)
        found.append(index[at] + chooser.uniform(low, high) * (index[at + 1] - index[at]))
    return found


def pins_by_direction(cell, direction):
    return [name for name, data in cell["pins"].items() if data["direction"] == direction]


def held_states(cell, group):
    """The other inputs' states that a hidden group's when admits, each with the outputs' held
    levels (None for an output whose driver stays off), and the states it admits in which an
    output follows the pin or is turned on or off by it."""
    inputs = pins_by_direction(cell, "input")
    pairs = trees(cell)
    pin, text = group["pin"], group["when"]
    if not text:
        raise KatraceError(f"{cell['name']} {pin}: hidden power without a when")
    guard = parse(text)
    if not pins_of(guard) <= set(inputs):
        raise KatraceError(f"{cell['name']} {pin}: when {text!r} names a pin that is no input")
    if pin in pins_of(guard):
        raise KatraceError(f"{cell['name']} {pin}: the when {text!r} of its hidden power names the pin itself")
    others = [name for name in inputs if name != pin]
    held, switching = [], []
    for number in range(2 ** len(others)):
        state = {name: (number >> bit) & 1 for bit, name in enumerate(others)}
        if not evaluate(guard, state):
            continue
        low = {output: output_level(pair, {**state, pin: 0}) for output, pair in pairs.items()}
        high = {output: output_level(pair, {**state, pin: 1}) for output, pair in pairs.items()}
        (held if low == high else switching).append((state, low))
    return held, switching


def wrong_whens(library, flops=()):
    """Hidden groups whose when admits a state in which an output switches, as text. The cells
    named in flops are left to katrace.check.flop."""
    found = []
    for cell in library["cells"]:
        if cell["name"] in flops:
            continue
        for group in cell["power"]:
            if cell["pins"][group["pin"]]["direction"] == "input":
                _, switching = held_states(cell, group)
                found += [f"{cell['name']} {group['pin']} when {group['when']} admits "
                          + "&".join(f"{name}={level}" for name, level in state.items())
                          for state, _ in switching]
    return found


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


def share(table, simulated, floor=BOUND_PJ):
    """The table's error as a share of 5% or the floor (5 fJ unless given), whichever is larger."""
    return abs(table - simulated) / max(BOUND_PCT / 100 * abs(simulated), floor)


def worst(rows):
    """The row of the largest share."""
    rows = list(rows)
    if not rows:
        raise KatraceError("no point was checked")
    return max(rows, key=lambda row: row["share"])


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


def row(point, simulated, scale):
    """The printed row of one checked point, energies in the library's unit (scale pJ)."""
    return {"cell": point.cell, "pin": point.pin, "related": point.related, "when": point.when or "",
            "state": "&".join(f"{name}={level}" for name, level in point.state), "kind": point.kind,
            "class": point.klass, "slew": point.slew, "load": point.load,
            "table": point.table, "ngspice": simulated,
            "share": share(point.table, simulated, BOUND_PJ / scale),
            "own_share": share(point.table, simulated, HIDDEN_PJ / scale),
            "difference_fj": abs(point.table - simulated) * scale * 1e3}


def check_any(task):
    kind, inner = task
    if kind == "flop":
        from katrace.check import flop
        return flop.check_flop(inner)
    return check_cell(inner)


def check(library_path, header_path, vdd, netlists, folder, jobs=None, corner=None):
    """Rows of every checked point of a library, one fresh ngspice run each, the hidden groups
    whose when admits a switching state, and each flop's groups that its events need but the
    library lacks, or holds under no event, as {cell: (missing, misplaced)}."""
    from katrace.check import flop
    library = liberty.read(library_path)
    known = cell_set()
    sequential = {name for name, cell in known.items() if cell.ff}
    wrong = wrong_whens(library, sequential)
    if not Path(header_path).is_file():
        raise KatraceError(f"no model header {header_path}")
    chosen = points(library, flops=sequential)
    flops = {}
    tasks = []
    for cell in library["cells"]:
        if cell["name"] in sequential:
            if corner is None:
                raise KatraceError(f"{cell['name']} is a flop, whose check needs the corner")
            wrong += flop.switching(cell, known[cell["name"]])
            flops[cell["name"]] = flop.placement(cell, known[cell["name"]])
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
    lines += [f"# when admits a switching state: {text}" for text in wrong]
    lines.append(f"hidden_when_switching = {len(wrong)}")
    if flops:
        from katrace.check import flop
        lines += flop.figures(flops)
    return lines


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
