# ------------------------------------------------------------------------------
# test_wire.py  RC tree reader, solver, moments, gamma fit and energy
# ------------------------------------------------------------------------------
import json
import math
import shutil
import subprocess
import sys

import numpy as np
import pytest
import scipy.stats

from katrace import KatraceError, project
from katrace.cli import main
from katrace.wire import energy as wire_energy
from katrace.wire import gamma, moments, solve
from katrace.wire.tree import Resistor, Tree, check, from_spef, from_spice

ROOT = project("tests").parent
RC, R, C, VDD = 10e-12, 1e3, 10e-15, 1.8


def single_rc():
    return from_spice(ROOT / "tests" / "cases" / "wire" / "single_rc.sp", "in")


def ladder(count, ohms=5.0, farads=1e-15):
    resistors = [Resistor(f"r{at}", f"n{at}", f"n{at + 1}", ohms) for at in range(count - 1)]
    return check(Tree(f"ladder{count}", "n0", resistors, {f"n{at}": farads for at in range(count)}))


def branched():
    """Unequal branches, a node with no capacitance inside and one at a leaf."""
    resistors = [Resistor("ra", "a", "b", 120.0), Resistor("rb", "b", "c", 40.0), Resistor("rc", "b", "d", 300.0),
                 Resistor("rd", "d", "e", 25.0), Resistor("re", "a", "f", 60.0), Resistor("rf", "f", "g", 10.0)]
    caps = {"a": 2e-15, "b": 0.0, "c": 7e-15, "d": 3e-15, "e": 11e-15, "f": 5e-15}
    return check(Tree("branched", "a", resistors, caps))


def write(tmp_path, text, name="tree.sp"):
    path = tmp_path / name
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# reader
# ------------------------------------------------------------------------------

def test_netlist_values_and_units(tmp_path):
    tree = from_spice(write(tmp_path, "* t\nr1 a b 1.5k\nr2 b c 60ohm\nc1 b 0 1.2pF\nc2 0 c 3f\nc3 c gnd 1e-15\n.end\n"),
                      "a")
    assert [r.ohms for r in tree.resistors] == [1500.0, 60.0]
    assert tree.caps["b"] == pytest.approx(1.2e-12)
    assert tree.caps["c"] == pytest.approx(4e-15)
    assert tree.nodes == ["a", "b", "c"]


@pytest.mark.parametrize("text, words", [
    ("r1 a b 10\nr2 b c 10\nr3 c a 10\nc1 c 0 1f\n", "resistor r3 closes a loop"),
    ("r1 a b 10\nr2 b a 20\nc1 b 0 1f\n", "resistor r2 closes a loop"),
    ("r1 a b 10\nr2 c d 10\nc1 d 0 1f\n", "node c of resistor r2 has no path"),
    ("r1 a b 10\nc1 b 0 1f\nc2 z 0 1f\n", "node z of its capacitance has no path"),
    ("r1 a b 0\nc1 b 0 1f\n", "resistor r1 has 0 ohm"),
    ("r1 a b -5\nc1 b 0 1f\n", "resistor r1 has -5 ohm"),
    ("r1 a b 10\nc1 b 0 -1f\n", "capacitor c1 is negative"),
    ("r1 a b 10\nc1 b a 1f\n", "capacitor c1 must join one node to ground"),
    ("r1 a 0 10\nc1 a 0 1f\n", "resistor r1 reaches ground"),
    ("r1 a b 10\nl1 b 0 1n\n", "not an R or C element"),
    ("r1 a b ten\nc1 b 0 1f\n", "'ten' is not a number"),
    ("r1 a b 10\nr1 b c 10\nc1 c 0 1f\n", "element r1 is given twice"),
    ("r1 a b 10\n", "holds no capacitance"),
    ("r1 x b 10\nc1 b 0 1f\n", "driven node a is not in the tree"),
])
def test_bad_netlist_is_refused_naming_the_element(tmp_path, text, words):
    with pytest.raises(KatraceError, match=words):
        from_spice(write(tmp_path, "* bad\n" + text), "a")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(KatraceError, match="no netlist"):
        from_spice(tmp_path / "none.sp", "a")


def spef(text=None):
    return (ROOT / "tests" / "cases" / "wire" / "two_nets.spef").read_text() if text is None else text


def test_spef_net_with_units_names_and_driver():
    tree = from_spef(ROOT / "tests" / "cases" / "wire" / "two_nets.spef", "carry")
    assert tree.root == "u1:COUT"
    ohms = {(r.a, r.b): r.ohms for r in tree.resistors}
    assert ohms[("carry:1", "carry:2")] == pytest.approx(100.0)
    assert ohms[("carry:3", "u3:A")] == pytest.approx(10.0)
    # carry:3 holds 2 fF to ground and 2 fF coupled to sum, taken to ground
    assert tree.caps["carry:3"] == pytest.approx(4e-15)
    assert tree.caps["u2:CIN"] == pytest.approx(1.5e-15)
    assert tree.total_cap == pytest.approx(12.5e-15)
    assert "u3:A" not in tree.caps


def test_spef_res_naming_an_unknown_node_fails(tmp_path):
    text = spef().replace("5 *1:3 *5:A 0.01", "5 *1:3 *9:A 0.01")
    with pytest.raises(KatraceError, match=r"names \*9:A, which is neither a pin"):
        from_spef(write(tmp_path, text, "bad.spef"), "carry")


def test_spef_res_naming_another_nets_node_fails(tmp_path):
    text = spef().replace("2 *1:1 *1:2 0.1", "2 *1:1 *2:1 0.1")
    with pytest.raises(KatraceError, match="names sum:1"):
        from_spef(write(tmp_path, text, "bad.spef"), "carry")


@pytest.mark.parametrize("unit", ["*C_UNIT", "*R_UNIT", "*T_UNIT"])
def test_spef_without_a_unit_fails(tmp_path, unit):
    text = "\n".join(line for line in spef().splitlines() if not line.startswith(unit))
    with pytest.raises(KatraceError, match=r"gives no \*" + unit[1:]):
        from_spef(write(tmp_path, text, "bad.spef"), "carry")


def test_spef_garbled_lines_and_missing_net_fail(tmp_path):
    with pytest.raises(KatraceError, match="unknown unit"):
        from_spef(write(tmp_path, spef().replace("*C_UNIT 1 FF", "*C_UNIT 1 XF"), "a.spef"), "carry")
    with pytest.raises(KatraceError, match="not a .RES line"):
        from_spef(write(tmp_path, spef().replace("3 *1:2 *4:CIN 0.02", "3 *1:2 *4:CIN"), "b.spef"), "carry")
    with pytest.raises(KatraceError, match="no .D_NET nothing"):
        from_spef(ROOT / "tests" / "cases" / "wire" / "two_nets.spef", "nothing")


# ------------------------------------------------------------------------------
# single RC by hand
# ------------------------------------------------------------------------------

def test_step_into_single_rc_crosses_at_ln2_rc():
    solution = solve.solve(single_rc(), solve.Drive(0.0, 0.0, VDD))
    assert solution.from_root["out"] == pytest.approx(math.log(2) * RC, rel=1e-9)
    assert solution.from_root["in"] == 0.0


def test_ramp_into_single_rc_by_its_closed_form():
    # v/VDD = 1 - (RC/T)(exp(T/RC) - 1) exp(-t/RC) after the ramp, so the crossing is
    # t = RC ln(2 (RC/T)(exp(T/RC) - 1)); at T = RC that is RC ln(2 (e - 1)) = 12.345 ps.
    ramp = RC
    hand = RC * math.log(2 * (RC / ramp) * (math.exp(ramp / RC) - 1))
    solution = solve.solve(single_rc(), solve.Drive(0.0, ramp, VDD))
    assert solution.crossing["out"] == pytest.approx(hand, rel=1e-9)
    assert solution.from_source["out"] == pytest.approx(hand - ramp / 2, rel=1e-9)
    assert solution.waveforms([2 * RC])["out"][0] == pytest.approx(
        VDD * (1 - (math.exp(1) - 1) * math.exp(-2)), rel=1e-9)


def test_driver_resistance_is_the_single_rc():
    # The netlist's 1 kohm again as the driver, into its 10 fF alone
    tree = check(Tree("c", "out", [], {"out": C}))
    solution = solve.solve(tree, solve.Drive(R, 0.0, VDD))
    assert solution.from_source["out"] == pytest.approx(math.log(2) * RC, rel=1e-9)


def test_step_energy_is_half_c_vdd_squared():
    energy = wire_energy.energy(solve.solve(single_rc(), solve.Drive(0.0, 0.0, VDD)))
    assert energy.resistors["r1"] == pytest.approx(0.5 * C * VDD ** 2, rel=1e-9)
    assert energy.source == pytest.approx(C * VDD ** 2, rel=1e-9)


def test_slow_ramp_loses_less_by_its_closed_form():
    # E = C VDD^2 (RC/T)(1 - (RC/T)(1 - exp(-T/RC))), 0.99% of C VDD^2 at T = 100 RC
    ramp = 100 * RC
    hand = C * VDD ** 2 * (RC / ramp) * (1 - (RC / ramp) * (1 - math.exp(-ramp / RC)))
    energy = wire_energy.energy(solve.solve(single_rc(), solve.Drive(0.0, ramp, VDD)))
    assert energy.resistors["r1"] == pytest.approx(hand, rel=1e-9)
    assert energy.resistors["r1"] < 0.03 * 0.5 * C * VDD ** 2


# ------------------------------------------------------------------------------
# solver
# ------------------------------------------------------------------------------

def test_method_changes_just_past_the_node_limit():
    assert solve.method(solve.MODAL_LIMIT) == "modes"
    assert solve.method(solve.MODAL_LIMIT + 1) == "steps"


def test_tree_just_past_the_limit_is_stepped():
    solution = solve.solve(ladder(solve.MODAL_LIMIT + 1, ohms=0.5, farads=0.2e-15), solve.Drive(100.0, 50e-12, VDD))
    assert solution.method == "steps"
    # The far end's delay from the root stays under the ladder's own Elmore delay,
    # 0.5 ohm x 0.2 fF x 2000 x 2001 / 2 = 200.1 ps.
    assert 0 < solution.from_root[f"n{solve.MODAL_LIMIT}"] < 200.1e-12


@pytest.mark.parametrize("drive", [solve.Drive(150.0, 0.0, VDD), solve.Drive(150.0, 40e-12, VDD),
                                   solve.Drive(0.0, 40e-12, VDD)], ids=["step", "ramp", "no_driver"])
def test_steps_agree_with_modes(drive):
    tree = branched()
    modes = solve.solve(tree, drive)
    steps = solve.solve(tree, drive, limit=1)
    assert (modes.method, steps.method) == ("modes", "steps")
    for node in tree.nodes:
        assert steps.from_source[node] == pytest.approx(modes.from_source[node], abs=0.02e-12)
    at = modes.crossing["e"]
    assert steps.waveforms([at])["e"][0] == pytest.approx(modes.waveforms([at])["e"][0], rel=1e-3)
    assert steps.waveforms([at])["b"][0] == pytest.approx(modes.waveforms([at])["b"][0], rel=1e-3)
    mine, theirs = wire_energy.energy(modes), wire_energy.energy(steps)
    assert theirs.dissipated == pytest.approx(mine.dissipated, rel=5e-3)


def test_stepped_waveform_between_steps_and_in_the_last_interval():
    tree, drive = branched(), solve.Drive(150.0, 40e-12, VDD)
    modes, steps = solve.solve(tree, drive), solve.solve(tree, drive, limit=1)
    grid = steps.engine.times
    for at in (grid[len(grid) // 3] + 0.37 * (grid[len(grid) // 3 + 1] - grid[len(grid) // 3]),
               grid[-2] + 0.61 * (grid[-1] - grid[-2])):
        assert not np.any(np.isclose(grid, at, rtol=0, atol=1e-18))
        mine, theirs = modes.waveforms([at]), steps.waveforms([at])
        for node in tree.nodes:
            assert theirs[node][0] == pytest.approx(mine[node][0], rel=1e-4)
    with pytest.raises(KatraceError, match="past the last step"):
        steps.waveforms([grid[-1] * 1.01])


def test_node_without_capacitance_follows_its_neighbours():
    tree = branched()
    solution = solve.solve(tree, solve.Drive(150.0, 40e-12, VDD))
    # b holds no charge, so it sits on the divider between a and its other neighbours
    at = solution.crossing["c"]
    voltages = solution.waveforms([at])
    blend = (voltages["a"][0] / 120 + voltages["c"][0] / 40 + voltages["d"][0] / 300) / (1 / 120 + 1 / 40 + 1 / 300)
    assert voltages["b"][0] == pytest.approx(blend, rel=1e-9)
    # g is a leaf with no capacitance and follows f exactly
    assert solution.crossing["g"] == pytest.approx(solution.crossing["f"], abs=1e-16)


def test_heavy_driver_delay_is_mostly_the_driver():
    # fa_1 COUT at tt: 9.7 kohm and a 913 ps slew into 500 um of met1 (446 ohm, 86 fF) and 4.5 fF.
    # The slew is the library's 20% to 80% time, so the full ramp is 913/0.6 ps.
    segments = 50
    resistors = [Resistor(f"r{at}", f"w{at}", f"w{at + 1}", 446.0 / segments) for at in range(segments)]
    caps = {f"w{at}": 86e-15 / segments for at in range(segments)}
    caps[f"w{segments}"] = 86e-15 / segments / 2 + 4.5e-15
    caps["w0"] = 86e-15 / segments / 2
    tree = check(Tree("met1", "w0", resistors, caps))
    solution = solve.solve(tree, solve.Drive(9.7e3, 913e-12 / 0.6, 1.8))
    sink = f"w{segments}"
    assert solution.from_root[sink] == pytest.approx(21.2e-12, rel=0.01)
    assert solution.from_source[sink] == pytest.approx(730e-12, rel=0.01)
    assert solution.from_source["w0"] == pytest.approx(709e-12, rel=0.01)
    assert solution.from_source[sink] - solution.from_root[sink] > 30 * solution.from_root[sink]


def test_energy_of_every_resistor_adds_to_the_balance():
    for drive in (solve.Drive(150.0, 0.0, VDD), solve.Drive(150.0, 40e-12, VDD), solve.Drive(0.0, 40e-12, VDD)):
        energy = wire_energy.energy(solve.solve(branched(), drive))
        assert abs(energy.balance) < 1e-9 * energy.source
        assert set(energy.resistors) == ({"driver"} if drive.resistance else set()) | {"ra", "rb", "rc", "rd", "re",
                                                                                         "rf"}
        # rf leads to a leaf without capacitance, so no current flows in it
        assert abs(energy.resistors["rf"]) < 1e-30


def test_crossings_that_do_not_settle_in_the_step_count_fail(monkeypatch):
    monkeypatch.setattr(solve, "ITERATIONS", 1)
    with pytest.raises(KatraceError, match="did not settle in 1 steps"):
        solve.solve(branched(), solve.Drive(150.0, 40e-12, VDD))


def test_bad_drive_fails():
    with pytest.raises(KatraceError, match="resistance is -1"):
        solve.Drive(-1.0, 0.0, VDD)
    with pytest.raises(KatraceError, match="ramp is nan"):
        solve.Drive(0.0, float("nan"), VDD)
    with pytest.raises(KatraceError, match="vdd must be above zero"):
        solve.Drive(0.0, 0.0, 0.0)


@pytest.mark.parametrize("ohms, farads, words", [(1.0, 1e-320, "mode is not a finite number"),
                                                 (1e300, 1e300, "not positive definite")])
def test_result_that_is_not_finite_fails(ohms, farads, words):
    tree = check(Tree("extreme", "a", [Resistor("r1", "a", "b", ohms)], {"b": farads}))
    with np.errstate(over="ignore"), pytest.raises(KatraceError, match=words):
        solve.solve(tree, solve.Drive(0.0, 0.0, VDD))


# ------------------------------------------------------------------------------
# moments
# ------------------------------------------------------------------------------

def test_tree_walk_moments_equal_the_matrix_form():
    tree = branched()
    for resistance in (0.0, 150.0):
        net = solve.network(tree, solve.Drive(resistance, 0.0, VDD))
        found = moments.moments(tree, resistance)
        first = -np.linalg.solve(net.g, net.c * np.ones(len(net.nodes)))
        second = -np.linalg.solve(net.g, net.c * first)
        for at, node in enumerate(net.nodes):
            assert found[node][0] == pytest.approx(first[at], rel=1e-12)
            assert found[node][1] == pytest.approx(second[at], rel=1e-12)


def test_single_rc_moments_and_fit_by_hand():
    m1, m2 = moments.moments(single_rc(), 0.0)["out"]
    assert (m1, m2) == (pytest.approx(-RC), pytest.approx(RC ** 2))
    fit = gamma.fit(m1, m2)
    assert (fit.shape, fit.mean, fit.variance) == (pytest.approx(1.0), pytest.approx(10.0), pytest.approx(100.0))
    # (3n - 1)/(3 lambda) with n = 1 and lambda = 0.1 per ps
    assert fit.median == pytest.approx(20.0 / 3)


# ------------------------------------------------------------------------------
# gamma fit
# ------------------------------------------------------------------------------

def moments_of(shape, mean_ps=50.0):
    variance = mean_ps ** 2 / shape
    return -mean_ps * gamma.PS, (variance + mean_ps ** 2) / 2 * gamma.PS ** 2


@pytest.mark.parametrize("shape", np.geomspace(0.2, 50, 25))
def test_document_median_against_scipy_within_the_bound_in_n(shape):
    # Pearson's median lies below the true one by between 0.019/n and 0.033/n of 1/lambda
    # from n = 0.2 to 50.
    fit = gamma.raw(*moments_of(shape))
    assert fit.shape == pytest.approx(shape, rel=1e-9)
    exact = scipy.stats.gamma(fit.shape, scale=1 / fit.rate).median()
    gap = (exact - fit.median) * fit.rate
    assert 0.019 / shape <= gap <= 0.033 / shape


def test_fit_is_invalid_just_under_a_third_and_valid_just_over():
    under, over = gamma.fit(*moments_of(0.3332)), gamma.fit(*moments_of(0.3334))
    assert not under.valid and under.median < 0
    assert over.valid and over.median > 0


def test_negative_mean_or_variance_is_an_error_naming_the_node():
    with pytest.raises(KatraceError, match="node n7: the impulse response's mean is negative"):
        gamma.fit(10e-12, 200e-24, node="n7")
    with pytest.raises(KatraceError, match="node n8: the impulse response's variance is negative"):
        gamma.fit(-10e-12, 10e-24, node="n8")


def test_slow_ramp_fit_adds_the_ramps_mean_and_variance():
    # single RC of 10 ps under a ramp of 100 RC: mean 10 + 500 ps, variance 100 + 1000^2/12 ps^2
    m1, m2 = moments.moments(single_rc(), 0.0)["out"]
    fit = gamma.fit(m1, m2, 100 * RC)
    assert fit.valid
    assert fit.mean == pytest.approx(510.0, rel=1e-9)
    assert fit.variance == pytest.approx(100.0 + 1000.0 ** 2 / 12, rel=1e-9)
    assert fit.delay == pytest.approx(fit.median - 500.0)


def test_exchanged_moments_are_caught_on_the_single_rc_and_the_slow_ramp(tmp_path):
    if not shutil.which("patch"):
        pytest.fail("patch is not on PATH")
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "katrace", copy / "katrace")
    patch = ROOT / "tests" / "faults" / "gamma_moments_swapped.patch"
    done = subprocess.run(["patch", "-p1", "--input", str(patch)], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    probe = ("from katrace.wire import gamma\n"
             "rc = gamma.raw(-10e-12, 100e-24)\n"
             "slow = gamma.fit(-10e-12, 100e-24, 1e-9)\n"
             "print(rc.shape, rc.mean, slow.valid, slow.mean, slow.variance)\n")
    done = subprocess.run([sys.executable, "-c", probe], cwd=copy, capture_output=True, text=True,
                          env={"PYTHONPATH": str(copy), "PATH": "/usr/bin:/bin"})
    assert done.returncode == 0, done.stderr
    shape, mean, valid, slow_mean, slow_variance = done.stdout.split()
    # R19: n = -1.0 and a mean of -100 ps on the single RC, before any screen
    assert float(shape) == pytest.approx(-0.998, abs=1e-3)
    assert float(mean) == pytest.approx(-100.0)
    # the slow ramp's fit is valid and wrong, so the slow-ramp test above fails on it
    assert valid == "True"
    assert float(slow_mean) == pytest.approx(400.0)
    assert float(slow_variance) != pytest.approx(100.0 + 1000.0 ** 2 / 12, rel=1e-3)


# ------------------------------------------------------------------------------
# command
# ------------------------------------------------------------------------------

def test_wire_command_json(capsys):
    assert main(["wire", str(ROOT / "tests" / "cases" / "wire" / "single_rc.sp"), "--input", "in",
                 "--resistance", "0", "--ramp", "0", "--vdd", "1.8", "--json"]) == 0
    result = json.loads(capsys.readouterr().out)
    out = next(row for row in result["nodes"] if row["node"] == "out")
    assert out["delay_root_ps"] == pytest.approx(math.log(2) * 10.0, rel=1e-9)
    assert out["elmore_ps"] == pytest.approx(10.0)
    assert out["gamma_n"] == pytest.approx(1.0)
    assert result["resistors"][0]["energy_fj"] == pytest.approx(0.5 * 10 * 1.8 ** 2, rel=1e-9)


def test_wire_command_voltages_at_given_times(capsys):
    # v/VDD = (t - RC (1 - exp(-t/RC)))/T on the ramp, T = RC = 10 ps, at 5 ps
    assert main(["wire", str(ROOT / "tests" / "cases" / "wire" / "single_rc.sp"), "--input", "in",
                 "--resistance", "0", "--ramp", "0.01", "--vdd", "1.8", "--at", "0.005", "--json"]) == 0
    result = json.loads(capsys.readouterr().out)
    volts = {row["node"]: row["volts"] for row in result["nodes"]}
    assert volts["in"] == [pytest.approx(0.9)]
    assert volts["out"] == [pytest.approx(1.8 * (5 - 10 * (1 - math.exp(-0.5))) / 10, rel=1e-9)]


def test_wire_command_table_of_a_spef_net(capsys):
    assert main(["wire", "--spef", str(ROOT / "tests" / "cases" / "wire" / "two_nets.spef"), "--net", "carry",
                 "--resistance", "0", "--ramp", "0.05", "--vdd", "1.8"]) == 0
    out = capsys.readouterr().out
    assert "driven at u1:COUT" in out and "u3:A" in out and "R5" in out


def test_wire_command_errors(capsys, tmp_path):
    assert main(["wire", str(tmp_path / "none.sp"), "--input", "a", "--resistance", "0", "--ramp", "0",
                 "--vdd", "1.8"]) == 1
    assert "no netlist" in capsys.readouterr().err
    assert main(["wire", "--resistance", "0", "--ramp", "0", "--vdd", "1.8"]) == 1
    assert "--spef with --net" in capsys.readouterr().err


def test_fit_of_zero_mean_is_invalid_not_a_crash():
    fit = gamma.fit(0.0, 50e-24)
    assert fit.shape == 0.0 and not fit.valid
