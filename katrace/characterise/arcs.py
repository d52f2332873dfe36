# ------------------------------------------------------------------------------
# arcs.py  side states and timing arcs of a cell
# ------------------------------------------------------------------------------
import itertools
from dataclasses import dataclass

from katrace import KatraceError
from katrace.function import evaluate, parse, pins_of


def when(state):
    """A Liberty when string for a side state, such as A&!B."""
    return "&".join(pin if level else f"!{pin}" for pin, level in state.items())


@dataclass(frozen=True)
class Arc:
    output:  str
    related: str
    sense:   str
    states:  tuple
    when:    str | None
    type:    str = "combinational"


def trees(cell):
    """Each output's function and its three-state function (None for a plain output), checked
    against the cell's inputs."""
    found = {}
    for output, function in cell.outputs.items():
        tree = parse(function)
        three_state = cell.three_state.get(output)
        disabled = parse(three_state) if three_state is not None else None
        for kind, part in (("function", tree), ("three_state", disabled)):
            unknown = pins_of(part) - set(cell.inputs) if part else set()
            if unknown:
                raise KatraceError(f"{cell.name}: {kind} of {output} names {', '.join(sorted(unknown))}, no input")
        found[output] = (tree, disabled)
    return found


def level(pair, state):
    """An output's level in an input state, or None where its driver is off."""
    tree, disabled = pair
    if disabled is not None and evaluate(disabled, state):
        return None
    return int(evaluate(tree, state))


def arcs(cell):
    """The arcs of a cell, with the side states that let each switch its output: combinational
    arcs first, then the three-state enable and disable arcs of each three-state output."""
    found = []
    for output, pair in trees(cell).items():
        for related in cell.inputs:
            others = [pin for pin in cell.inputs if pin != related]
            senses = {"positive_unate": [], "negative_unate": []}
            for levels in itertools.product((0, 1), repeat=len(others)):
                state = dict(zip(others, levels))
                low, high = level(pair, {**state, related: 0}), level(pair, {**state, related: 1})
                if low is not None and high is not None and low != high:
                    senses["positive_unate" if high else "negative_unate"].append(state)
            used = {sense: states for sense, states in senses.items() if states}
            if len(used) == 1:
                sense, states = next(iter(used.items()))
                found.append(Arc(output, related, sense, tuple(states), None))
            else:
                for sense, states in used.items():
                    text = "|".join(f"({when(state)})" for state in states)
                    found.append(Arc(output, related, sense, tuple(states), text))
    for output, pair in trees(cell).items():
        found += three_state_arcs(cell, output, pair)
    return found


def three_state_arcs(cell, output, pair):
    """Enable and disable arcs of a three-state output. Each state is one in which the related
    pin's rise turns the driver on (positive_unate enable) or off, and the output's driven level in
    it decides which of cell_rise and cell_fall the state gives."""
    if pair[1] is None:
        return []
    found = []
    for related in sorted(pins_of(pair[1]), key=cell.inputs.index):
        others = [pin for pin in cell.inputs if pin != related]
        senses = {}
        for levels in itertools.product((0, 1), repeat=len(others)):
            state = dict(zip(others, levels))
            low, high = level(pair, {**state, related: 0}), level(pair, {**state, related: 1})
            if (low is None) == (high is None):
                continue
            senses.setdefault("positive_unate" if low is None else "negative_unate", []).append(state)
        if len(senses) != 1:
            raise KatraceError(f"{cell.name}: {related} turns the driver of {output} both on and off by its rise")
        (sense, states), = senses.items()
        other = "negative_unate" if sense == "positive_unate" else "positive_unate"
        found += [Arc(output, related, sense, tuple(states), None, "three_state_enable"),
                  Arc(output, related, other, tuple(states), None, "three_state_disable")]
    return found


def switched(cell, related, state):
    """The outputs that follow the related pin in a side state."""
    pairs = trees(cell)
    return [output for output, pair in pairs.items()
            if level(pair, {**state, related: 0}) != level(pair, {**state, related: 1})]


def driven(cell, arc, state):
    """The level that a three-state arc's output is driven to in a state (1 or 0)."""
    pair = trees(cell)[arc.output]
    on = 1 if arc.sense == "positive_unate" else 0
    if arc.type == "three_state_disable":
        on = 1 - on
    return level(pair, {**state, arc.related: on})


def held_states(cell, pin):
    """States of the other inputs in which no output follows the pin, with each output's level
    (None for a three-state output whose driver stays off)."""
    pairs = trees(cell)
    others = [other for other in cell.inputs if other != pin]
    found = []
    for levels in itertools.product((0, 1), repeat=len(others)):
        state = dict(zip(others, levels))
        low = {output: level(pair, {**state, pin: 0}) for output, pair in pairs.items()}
        high = {output: level(pair, {**state, pin: 1}) for output, pair in pairs.items()}
        if low == high:
            found.append((state, low))
    return found


def switching_states(inputs, outputs, pin, text, three_state=None):
    """The input states that a hidden group's when admits and in which an output follows the pin,
    or is turned on or off by it."""
    guard = parse(text)
    unknown = pins_of(guard) - set(inputs)
    if unknown:
        raise KatraceError(f"when {text!r} of {pin} names {', '.join(sorted(unknown))}, no input")
    three_state = three_state or {}
    pairs = [(parse(function), parse(three_state[output]) if output in three_state else None)
             for output, function in outputs.items()]
    found = []
    for levels in itertools.product((0, 1), repeat=len(inputs)):
        state = dict(zip(inputs, levels))
        if not evaluate(guard, state):
            continue
        if any(level(pair, {**state, pin: 0}) != level(pair, {**state, pin: 1}) for pair in pairs):
            found.append(state)
    return found


def hidden_when(cell, pin, state):
    """The when of a hidden group, refused if it admits a state in which an output follows the pin,
    because OpenSTA would add the group's energy to that pin's output events too."""
    text = when(state)
    wrong = switching_states(cell.inputs, cell.outputs, pin, text, cell.three_state)
    if wrong:
        raise KatraceError(f"{cell.name}: hidden power of {pin} when {text!r} admits {when(wrong[0])}, "
                           f"in which an output switches")
    return text


def worst(values):
    """The slowest of the side states' values at one point."""
    values = list(values)
    if not values:
        raise KatraceError("no side state was measured")
    return max(values)
