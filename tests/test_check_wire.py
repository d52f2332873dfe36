# ------------------------------------------------------------------------------
# test_check_wire.py  own check of the wire solver against ngspice
# ------------------------------------------------------------------------------
import itertools

import pytest

from katrace import KatraceError, project
from katrace.check import wire
from katrace.check.gamma import single_rc_fit
from katrace.wire import solve
from katrace.wire.energy import energy
from katrace.wire.tree import Resistor, Tree, check, from_spice

ROOT = project("tests").parent
SINGLE = wire.Case("single_rc", "single_rc", str(ROOT / "tests" / "cases" / "wire" / "single_rc.sp"), "in")


def test_delay_share_just_past_five_percent():
    assert wire.share(105.01e-12, 100e-12) > 1
    assert wire.share(104.99e-12, 100e-12) < 1
    assert wire.share(94.99e-12, 100e-12) > 1


def test_delay_share_just_past_two_picoseconds():
    assert wire.share(12.01e-12, 10e-12) > 1
    assert wire.share(11.99e-12, 10e-12) < 1
    assert wire.share(-2.01e-12, 0.0) > 1


def test_energy_share_just_past_three_percent():
    assert wire.energy_share(1.0301e-15, 1e-15) > 1
    assert wire.energy_share(1.0299e-15, 1e-15) < 1
    assert wire.energy_share(0.9699e-15, 1e-15) > 1
    with pytest.raises(KatraceError, match="total energy is 0"):
        wire.energy_share(1e-15, 0.0)


@pytest.mark.parametrize("kind", ["from_root", "resistor"])
def test_worst_in_both_orders(kind):
    low = {"kind": kind, "share": 0.3, "item": "low"}
    high = {"kind": kind, "share": 0.7, "item": "high"}
    other = {"kind": "energy", "share": 5.0, "item": "other"}
    assert wire.worst([low, high, other], kind)["item"] == "high"
    assert wire.worst([high, low, other], kind)["item"] == "high"


def test_worst_of_nothing_fails():
    with pytest.raises(KatraceError, match="no from_source was compared"):
        wire.worst([{"kind": "from_root", "share": 0.1}], "from_source")


def test_random_trees_are_fixed_by_the_seed(tmp_path):
    folders = [tmp_path / "a", tmp_path / "b"]
    for folder in folders:
        folder.mkdir()
    first, second = (wire.random_trees(folder) for folder in folders)
    assert len(first) == wire.RANDOM
    trees = []
    for one, two in zip(first, second):
        assert open(one.path).read() == open(two.path).read()
        trees.append(from_spice(one.path, one.root))
    sizes = [len(tree.nodes) for tree in trees]
    assert wire.SMALLEST <= min(sizes) < 50 and 150 < max(sizes) <= wire.LARGEST
    # some nodes hold no capacitance, so the Kron reduction is exercised
    assert any(len(tree.caps) < len(tree.nodes) for tree in trees)


def test_single_rc_against_ngspice(tmp_path):
    rows = wire.check_case((SINGLE, 1e3, 10e-12, tmp_path, 0))
    assert {row["kind"] for row in rows} == {"from_root", "from_source", "energy", "resistor"}
    assert max(row["share"] for row in rows if row["kind"] != "resistor") < 0.05
    energy = next(row for row in rows if row["kind"] == "energy")
    # 2 kohm in all into 10 fF under a 10 ps ramp loses nearly half of C VDD^2
    assert 0.4 * 10e-15 * 1.8 ** 2 < energy["ngspice"] < 0.5 * 10e-15 * 1.8 ** 2


def test_ngspice_run_that_fails_is_an_error(tmp_path):
    tree = from_spice(SINGLE.path, SINGLE.root)
    missing = wire.Case("missing", "single_rc", str(tmp_path / "none.sp"), "in")
    with pytest.raises(KatraceError, match="ngspice"):
        wire.simulate(missing, tree, solve.Drive(1e3, 10e-12, 1.8), tmp_path, "missing")


def test_ngspice_measure_that_fails_is_an_error(tmp_path):
    # ngspice's copy of the tree holds out at a third of VDD through a divider to ground, so its
    # 50% crossing never comes
    divided = tmp_path / "divided.sp"
    divided.write_text("* divided\nr1 in out 1k\nr2 out 0 500\nc1 out 0 10f\n.end\n")
    tree = from_spice(SINGLE.path, SINGLE.root)
    case = wire.Case("divided", "single_rc", str(divided), "in")
    with pytest.raises(KatraceError, match="measure t_1 failed"):
        wire.simulate(case, tree, solve.Drive(1e3, 10e-12, 1.8), tmp_path, "divided_check")


def test_deck_that_would_overwrite_its_tree_is_refused(tmp_path):
    path = tmp_path / "same.sp"
    path.write_text("* same\nr1 in out 1k\nc1 out 0 10f\n.end\n")
    tree = from_spice(path, "in")
    with pytest.raises(KatraceError, match="would overwrite the tree"):
        wire.simulate(wire.Case("same", "single_rc", str(path), "in"), tree, solve.Drive(1e3, 10e-12, 1.8),
                      tmp_path, "same")
    assert path.read_text().startswith("* same")


def test_resistor_missing_from_the_solver_fails():
    tree = from_spice(SINGLE.path, SINGLE.root)
    drive = solve.Drive(1e3, 10e-12, 1.8)
    solution = solve.solve(tree, drive)
    mine = energy(solution)
    reference = {"from_root": dict(solution.from_root), "from_source": dict(solution.from_source),
                 "energy": {**mine.resistors, "r9": 1e-16}}
    with pytest.raises(KatraceError, match="no energy of r9"):
        wire.compare(SINGLE, tree, drive, solution, mine, reference)


def test_single_rc_fit_is_taken_before_the_screen():
    fit, rc_ps = single_rc_fit()
    assert rc_ps == pytest.approx(10.0)
    assert fit.shape == pytest.approx(1.0) and fit.mean == pytest.approx(rc_ps)


def test_seven_node_reading_matches_the_documents_table():
    tree = from_spice(ROOT / "tests" / "cases" / "wire" / "seven_node.sp", "1")
    assert sorted(tree.nodes, key=int) == sorted(wire.DOCUMENT, key=int)
    assert sorted(r.ohms for r in tree.resistors) == [60.0] * 6
    assert sorted(tree.caps.values()) == pytest.approx([0.5e-12] + [1e-12] * 4 + [1.2e-12] * 2)


def test_seven_node_reading_is_the_nearest_of_the_candidates():
    # The figure's connections could not be read. With the chain 1-2-3-4-5 and node 6 on
    # node 1, node 7 hangs on node 1 or 6 and the capacitors take any of their 105 places;
    # the committed reading is the candidate nearest the document's SPICE column.
    committed = from_spice(ROOT / "tests" / "cases" / "wire" / "seven_node.sp", "1")
    drive = solve.Drive(wire.SEVEN_OHMS, 0.0, 1.0)
    spice = {node: columns[0] * 1e-9 for node, columns in wire.DOCUMENT.items()}

    def miss(tree):
        found = solve.solve(tree, drive).from_source
        return max(abs(found[node] - spice[node]) for node in spice)

    candidates = []
    for parent in ("1", "6"):
        edges = [("1", "2"), ("2", "3"), ("3", "4"), ("4", "5"), ("1", "6"), (parent, "7")]
        for places in set(itertools.permutations([0.5e-12, 1.2e-12, 1.2e-12, 1e-12, 1e-12, 1e-12, 1e-12])):
            tree = check(Tree("candidate", "1", [Resistor(f"r{a}{b}", a, b, 60.0) for a, b in edges],
                              {str(at + 1): farads for at, farads in enumerate(places)}))
            candidates.append((miss(tree), parent, places))
    candidates.sort()
    assert len(candidates) == 210
    best, second = candidates[0][0], candidates[1][0]
    assert miss(committed) == pytest.approx(best, abs=1e-15)
    assert best < 1.5e-12 < 10e-12 < second


def test_classes_take_the_worst_of_each_in_both_orders():
    def row(kind, solver, reference, share=0.0, tree="t", ramp=1e-11):
        return {"class": "random", "tree": tree, "resistance": 100.0, "ramp": ramp, "kind": kind, "item": "n",
                "solver": solver, "ngspice": reference, "share": share}

    rows = [row("from_root", 11e-12, 10e-12), row("from_root", 10.5e-12, 10e-12, ramp=1e-10),
            row("from_source", 20e-12, 23e-12), row("energy", 1.01e-15, 1e-15), row("energy", 1.02e-15, 1e-15),
            row("resistor", 0, 0, share=0.2), row("resistor", 0, 0, share=0.1)]
    for ordered in (rows, rows[::-1]):
        entry = wire.classes(ordered)["random"]
        assert len(entry["runs"]) == 2 and entry["delays"] == 2
        assert entry["from_root"] == pytest.approx(1.0)
        assert entry["from_source"] == pytest.approx(3.0)
        assert entry["energy"] == pytest.approx(2.0)
        assert entry["resistor"] == pytest.approx(0.2)
