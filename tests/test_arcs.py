# ------------------------------------------------------------------------------
# test_arcs.py  Liberty functions, side states and the slowest state
# ------------------------------------------------------------------------------
import itertools
from pathlib import Path

import pytest

from katrace import KatraceError
from katrace.characterise.arcs import arcs, worst
from katrace.function import evaluate, parse
from katrace.netlist import Cell


def cell(outputs, inputs):
    return Cell("case", "same", tuple(inputs), outputs, Path("unused"))


@pytest.mark.parametrize("function, truth", [
    ("(!A)", lambda a, b: not a),
    ("A&B|!A&!B", lambda a, b: a == b),
    ("A^B", lambda a, b: a != b),
    ("!(A|B)", lambda a, b: not (a or b)),
    ("A B'", lambda a, b: a and not b),
    ("(A+B)*1", lambda a, b: a or b),
])
def test_functions(function, truth):
    tree = parse(function)
    for a, b in itertools.product((0, 1), repeat=2):
        assert evaluate(tree, {"A": a, "B": b}) == bool(truth(a, b))


@pytest.mark.parametrize("function", ["A&&B", "(A|B", "A|", "A#B", ""])
def test_garbled_functions_fail(function):
    with pytest.raises(KatraceError):
        parse(function)


def test_inverter_arc():
    (arc,) = arcs(cell({"Y": "(!A)"}, ["A"]))
    assert (arc.related, arc.sense, arc.states, arc.when) == ("A", "negative_unate", ({},), None)


def test_nand_side_states():
    found = arcs(cell({"Y": "!(A&B)"}, ["A", "B"]))
    assert [(arc.related, arc.sense, arc.states) for arc in found] == [
        ("A", "negative_unate", ({"B": 1},)), ("B", "negative_unate", ({"A": 1},))]


def test_xor_splits_by_sense():
    found = arcs(cell({"Y": "A^B"}, ["A", "B"]))
    assert [(arc.related, arc.sense, arc.when) for arc in found if arc.related == "A"] == [
        ("A", "positive_unate", "(!B)"), ("A", "negative_unate", "(B)")]


def test_function_naming_no_input_fails():
    with pytest.raises(KatraceError, match="names C"):
        arcs(cell({"Y": "A&C"}, ["A"]))


def test_worst_in_both_orders():
    assert worst([0.120, 0.135]) == 0.135
    assert worst([0.135, 0.120]) == 0.135
    with pytest.raises(KatraceError):
        worst([])
