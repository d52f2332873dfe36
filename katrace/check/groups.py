# ------------------------------------------------------------------------------
# groups.py  hidden power groups of a written library, read only
# ------------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

from katrace import KatraceError, corners, liberty
from katrace.characterise import flop as method
from katrace.function import evaluate, parse, pins_of
from katrace.netlist import cell_set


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
    named in flops are left to flop_switching."""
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


def flop_switching(library_cell, cell):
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


def flop_comments(flops):
    """Comment lines of the flops' group placement: each missing group and each group that
    matches no event."""
    lines = []
    for name, (missing, misplaced) in sorted(flops.items()):
        lines += [f"# {name}: no group {pin} when {text}, which an event of the flop needs" for pin, text in missing]
        lines += [f"# {name}: group {pin} when {text} matches no event of the flop" for pin, text in misplaced]
    return lines


def flop_counts(flops):
    """{figure: count} of the flops' missing clock and data groups and their misplaced groups."""
    known = cell_set()
    counts = {"clock_groups_missing": 0, "data_groups_missing": 0, "flop_groups_misplaced": 0}
    for name, (missing, misplaced) in flops.items():
        for pin, _ in missing:
            counts["clock_groups_missing" if pin == known[name].clock else "data_groups_missing"] += 1
        counts["flop_groups_misplaced"] += len(misplaced)
    return counts


def flop_lines(flops):
    """Printed lines of the flops' group placement, comments then name = number."""
    return flop_comments(flops) + [f"{name} = {count}" for name, count in flop_counts(flops).items()]


def found(library):
    """The hidden groups of a parsed library whose when admits a switching state, as text, and each
    flop's groups that its events need but the library lacks, or holds under no event, as
    {cell: (missing, misplaced)}."""
    known = cell_set()
    sequential = {name for name, cell in known.items() if cell.ff}
    wrong = wrong_whens(library, sequential)
    flops = {}
    for cell in library["cells"]:
        if cell["name"] in sequential:
            wrong += flop_switching(cell, known[cell["name"]])
            flops[cell["name"]] = placement(cell, known[cell["name"]])
    return wrong, flops


def lines(wrong, flops):
    """Printed lines of found(): each wrong when, then name = number."""
    printed = [f"# when admits a switching state: {text}" for text in wrong]
    printed.append(f"hidden_when_switching = {len(wrong)}")
    return printed + (flop_lines(flops) if flops else [])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m katrace.check.groups",
                                     description="Hidden power groups of the written libraries, without simulation.")
    parser.add_argument("--corners", nargs="+", help="default: every corner of katrace")
    parser.add_argument("--lib", help="one library instead of build/lib/CORNER/katrace__CORNER.lib of each corner")
    options = parser.parse_args(argv)
    libraries = {"lib": options.lib} if options.lib else {
        name: f"build/lib/{name}/katrace__{name}.lib" for name in (options.corners or corners.CORNERS)}
    totals = {"hidden_when_switching": 0, "clock_groups_missing": 0, "data_groups_missing": 0,
              "flop_groups_misplaced": 0}
    printed = []
    try:
        for name, path in libraries.items():
            if not Path(path).is_file():
                raise KatraceError(f"no library {path}")
            wrong, flops = found(liberty.read(path))
            printed += [f"# {name}: when admits a switching state: {text}" for text in wrong]
            printed += [f"# {name}: {line[2:]}" for line in flop_comments(flops)]
            totals["hidden_when_switching"] += len(wrong)
            for figure, count in flop_counts(flops).items():
                totals[figure] += count
    except KatraceError as error:
        print(f"katrace.check.groups: error: {error}", file=sys.stderr)
        return 1
    printed.append(f"# {len(libraries)} libraries read: {', '.join(str(path) for path in libraries.values())}")
    for line in printed + [f"{figure} = {count}" for figure, count in totals.items()]:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
