# ------------------------------------------------------------------------------
# test_split.py  shared energy of the full adder against a second simulation
# ------------------------------------------------------------------------------
import pytest

from katrace import liberty, ngspice, project
from katrace.corners import corner
from katrace.netlist import cell_set, write

TT = corner("tt_025C_1v80")
CELL = "sky130_fd_sc_hd__fa_1"


def group(cell, pin, related, when):
    (found,) = [entry for entry in cell["power"]
                if (entry["pin"], entry["related"], entry["when"]) == (pin, related, when)]
    return found


def test_split_halves_add_up_to_the_whole_event(kit, tmp_path):
    # A rises with B high and CIN low, so COUT rises and SUM falls in one event. At the lightest
    # load both outputs carry the same load whichever is timed, so COUT's rise_power and SUM's
    # fall_power, each half of the event, must add up to the event's internal energy. The second
    # simulation integrates the supply currents with ngspice's own integ at a tighter reltol,
    # after a leading rise and fall, and takes the load charge of COUT and the standing current out.
    library = liberty.read(project("libs") / f"katrace__{TT.name}.lib")
    (cell,) = [entry for entry in library["cells"] if entry["name"] == CELL]
    cout, summed = group(cell, "COUT", "A", "B&!CIN"), group(cell, "SUM", "A", "B&!CIN")
    slew, load = cout["rise_power"]["index_1"][3], cout["rise_power"]["index_2"][0]
    assert summed["fall_power"]["index_2"][0] == load
    written = (cout["rise_power"]["values"][3][0] + summed["fall_power"]["values"][3][0]) * library["scale"]["energy"]

    netlist = write(cell_set()[CELL], kit, tmp_path)
    vdd, ramp, settle = TT.vdd, slew / 0.6 * 1e-9, 4e-9
    starts = [0.2e-9 + number * (ramp + settle) for number in range(4)]
    levels, pairs = 0.0, [(0.0, 0.0)]
    for start in starts:
        pairs += [(start, levels), (start + ramp, vdd - levels)]
        levels = vdd - levels
    pwl = " ".join(f"{t:.9g} {v:.6g}" for t, v in pairs)
    begin, end = starts[2], starts[3]
    deck = "\n".join([
        "* katrace second simulation of a shared full adder event",
        *kit.models(TT.process), f'.include "{netlist.resolve()}"', f".temp {TT.temp}",
        ".option method=trap reltol=1e-5 chgtol=1e-17",
        f"vvpwr vpwr 0 {vdd}", f"vvpb vpb 0 {vdd}", "vvgnd vgnd 0 0", "vvnb vnb 0 0",
        f"va a 0 pwl({pwl})", f"vb b 0 {vdd}", "vcin cin 0 0",
        "xdut a b cin vgnd vnb vpb vpwr cout sum " + CELL,
        f"ccout cout vgnd {load * 1e-12:g}", f"csum sum vgnd {load * 1e-12:g}",
        ".control", f"tran 1p {end + 1e-12:.9g}",
        f"meas tran qw integ i(vvpwr) from={begin:.9g} to={end:.9g}",
        f"meas tran qb integ i(vvpb) from={begin:.9g} to={end:.9g}",
        f"meas tran sw integ i(vvpwr) from={begin - 1e-9:.9g} to={begin:.9g}",
        f"meas tran sb integ i(vvpb) from={begin - 1e-9:.9g} to={begin:.9g}",
        f"meas tran c0 find v(cout) at={begin:.9g}", f"meas tran c1 find v(cout) at={end - 1e-12:.9g}",
        f"meas tran s1 find v(sum) at={end - 1e-12:.9g}",
        "quit", ".endc", ".end"])
    found = ngspice.measure(deck, ["qw", "qb", "sw", "sb", "c0", "c1", "s1"], tmp_path, "split")
    assert found["c1"] == pytest.approx(vdd, abs=0.002 * vdd) and abs(found["s1"]) < 0.002 * vdd
    standing = -(found["sw"] + found["sb"]) / 1e-9
    charge = -(found["qw"] + found["qb"]) - standing * (end - begin)
    simulated = vdd * (charge - load * 1e-12 * (found["c1"] - found["c0"])) * 1e12
    assert written == pytest.approx(simulated, rel=0.03, abs=0.0002)
