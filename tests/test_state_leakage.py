# ------------------------------------------------------------------------------
# test_state_leakage.py  leakage of cells in their visited states
# ------------------------------------------------------------------------------
from concurrent.futures import ThreadPoolExecutor

import pytest

from katrace import KatraceError, corners, ngspice
from katrace.characterise.bench import SETTLED
from katrace.characterise.flop import LEAK_SETTLED
from katrace.correlate import leakage as state_leakage
from katrace.correlate.leakage import checked_states, copy_leakage, leakage, results
from katrace.kit import read_subckts
from katrace.netlist import cell_set, geometry, write

CORNER   = "tt_025C_1v80"
INVERTER = "sky130_fd_sc_hd__inv_1"
ADDER    = "sky130_fd_sc_hd__fa_1"
FLOP     = "sky130_fd_sc_hd__dfxtp_1"
VDD      = 1.8

# Lone devices of the inverter's sizes, each off with the full supply across it
DEVICES = """* katrace lone devices of sky130_fd_sc_hd__inv_1, each off
{models}
.temp    {temp}
.option  {options} gmin=1e-15

vnmos  nmos_drain   0  {vdd}
vpmos  pmos_source  0  {vdd}
xnmos  nmos_drain  0  0  0  {nmos}
xpmos  0  pmos_source  pmos_source  pmos_source  {pmos}

.control
set num_threads=1
op
let nmos = -i(vnmos)
let pmos = -i(vpmos)
print nmos
print pmos
quit
.endc
.end
"""

FLOP_STATES = [{"CLK": clock, "D": 1, "Q": stored} for clock in (0, 1) for stored in (0, 1)]


@pytest.fixture(scope="module")
def cells():
    return cell_set()


def device_line(device):
    sizes = {"w": device.w, "l": device.l, **geometry(device.w)}
    return f"{device.model} " + " ".join(f"{key}={value:.6g}" for key, value in sizes.items())


def lone_devices(kit, netlist, folder):
    """{nmos, pmos: A} of the inverter's devices on their own, from an operating point."""
    devices = read_subckts(netlist.read_text())[INVERTER]["devices"]
    nmos = [device for device in devices if "nfet" in device.model]
    pmos = [device for device in devices if "pfet" in device.model]
    assert len(nmos) == 1 and len(pmos) == 1
    corner = corners.corner(CORNER)
    text = DEVICES.format(models="\n".join(kit.models(corner.process)), temp=corner.temp,
                          options=ngspice.DC_OPTIONS, vdd=corner.vdd, nmos=device_line(nmos[0]),
                          pmos=device_line(pmos[0]))
    return ngspice.measure(text, ["nmos", "pmos"], folder, "devices")


@pytest.fixture(scope="module")
def runs(tmp_path_factory, kit, cells):
    """The state deck at tt over both inverter states and four flop states, beside the lone
    devices' deck, from the same written netlists."""
    folder = tmp_path_factory.mktemp("state_leakage")
    for name in (INVERTER, FLOP):
        write(cells[name], kit, folder / "netlists")
    states = [(INVERTER, {"A": 0}), (INVERTER, {"A": 1})] + [(FLOP, state) for state in FLOP_STATES]
    with ThreadPoolExecutor(2) as pool:
        found = pool.submit(leakage, states, CORNER, folder / "states", netlists=folder / "netlists", kit=kit,
                            cells=cells)
        devices = pool.submit(lone_devices, kit, folder / "netlists" / f"{INVERTER}.spice", folder / "devices")
        return found.result(), devices.result()


# ------------------------------------------------------------------------------
# hand calculation
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("level, device", [(0, "nmos"), (1, "pmos")])
def test_inverter_leaks_through_its_off_device(runs, level, device):
    found, devices = runs
    expected = VDD * devices[device] * 1e9
    assert expected > 0
    assert found[(INVERTER, "A" if level else "!A")] == pytest.approx(expected, rel=0.10)


def test_flop_state_sets_the_stored_value_in_either_clock_phase(runs):
    found, _ = runs
    for clock in ("!CLK", "CLK"):
        low, high = found[(FLOP, f"{clock}&D&!Q")], found[(FLOP, f"{clock}&D&Q")]
        assert abs(low - high) > 0.05 * max(low, high)
    low, high = found[(FLOP, "!CLK&D&Q")], found[(FLOP, "CLK&D&Q")]
    assert abs(low - high) > 0.05 * max(low, high)


# ------------------------------------------------------------------------------
# states
# ------------------------------------------------------------------------------
def test_states_take_the_order_of_their_when_and_repeat_once(cells):
    found = checked_states([(FLOP, {"Q": 1, "D": 0, "CLK": 1}), (FLOP, {"CLK": 1, "D": 0, "Q": 1}),
                            (ADDER, {"CIN": 1, "A": 0, "B": 1})], cells)
    assert list(found) == [(FLOP, "CLK&!D&Q"), (ADDER, "!A&B&CIN")]
    assert list(found[(FLOP, "CLK&!D&Q")][1]) == ["CLK", "D", "Q"]


@pytest.mark.parametrize("name, state, words", [
    (INVERTER, {"A": 0, "Z": 1}, "Z is not one of"),
    (INVERTER, {"A": 0, "Y": 1}, "Y is not one of"),
    (INVERTER, {"A": 2}, "sets A to 2"),
    (INVERTER, {"A": "1"}, "sets A to '1'"),
    (FLOP, {"CLK": 0, "D": 1}, "no level for Q"),
    (ADDER, {"A": 0, "B": 1}, "no level for CIN"),
    ("sky130_fd_sc_hd__nand9_1", {"A": 0}, "not in cells.toml"),
])
def test_garbled_state_fails(cells, name, state, words):
    with pytest.raises(KatraceError, match=words) as error:
        checked_states([(name, state)], cells)
    assert name in str(error.value)


def test_no_states_fail(cells):
    with pytest.raises(KatraceError, match="no cell states"):
        checked_states([], cells)


def test_missing_header_fails(tmp_path, cells):
    with pytest.raises(KatraceError, match="no model header"):
        leakage([(INVERTER, {"A": 0})], CORNER, tmp_path, header=tmp_path / "absent.spice", cells=cells)


def test_missing_netlist_fails(tmp_path, kit, cells):
    with pytest.raises(KatraceError, match=f"no netlist .*{INVERTER}"):
        leakage([(INVERTER, {"A": 0})], CORNER, tmp_path / "run", netlists=tmp_path, kit=kit, cells=cells)


# ------------------------------------------------------------------------------
# reads of a copy
# ------------------------------------------------------------------------------
def reads(early, late, level=None):
    """Reads of copy 0 drawing early and late W from VPWR alone, with Q at level V."""
    found = {"avpwr_0": -early / VDD, "avpb_0": 0.0, "bvpwr_0": -late / VDD, "bvpb_0": 0.0}
    if level is not None:
        found["level_0"] = level
    return found


def test_reads_give_the_late_supply_power(cells):
    late = 2e-11
    value = copy_leakage(0, cells[INVERTER], {"A": 0}, reads(late * (1 + 0.9 * LEAK_SETTLED), late), VDD)
    assert value == pytest.approx(late * 1e9)


@pytest.mark.parametrize("share", [1.1 * LEAK_SETTLED, -1.1 * LEAK_SETTLED])
def test_unsettled_copy_fails(cells, share):
    late = 2e-11
    with pytest.raises(KatraceError, match=r"sky130_fd_sc_hd__inv_1 when !A: .* not settled"):
        copy_leakage(0, cells[INVERTER], {"A": 0}, reads(late * (1 + share), late), VDD)


def test_negative_leakage_fails(cells):
    with pytest.raises(KatraceError, match="when A: returns"):
        copy_leakage(0, cells[INVERTER], {"A": 1}, reads(-1e-15, -1e-15), VDD)


@pytest.mark.parametrize("stored, share, fails", [(1, 0.9, False), (1, 1.1, True), (0, 0.9, False), (0, 1.1, True)])
def test_flop_must_hold_its_preset_level(cells, stored, share, fails):
    level = stored * VDD + (-1 if stored else 1) * share * SETTLED * VDD
    state = {"CLK": 0, "D": 0, "Q": stored}
    found = reads(1e-11, 1e-11, level)
    if fails:
        with pytest.raises(KatraceError, match=f"sky130_fd_sc_hd__dfxtp_1 when !CLK&!D&{'' if stored else '!'}Q: Q is"):
            copy_leakage(0, cells[FLOP], state, found, VDD)
    else:
        assert copy_leakage(0, cells[FLOP], state, found, VDD) == pytest.approx(1e-2)


def test_failed_measure_names_the_cell_and_state(cells):
    wanted = checked_states([(INVERTER, {"A": 0}), (INVERTER, {"A": 1})], cells)
    names = [[f"{label}{supply}_{number}" for label in "ab" for supply in ("vpwr", "vpb")] for number in (0, 1)]
    lines = [f"{name} = -1e-13" for name in names[0]] + [f"{name} = -1e-12" for name in names[1][:3]]
    log = "\n".join(lines + ["Error: measure  bvpb_1  :  no such vector"])
    with pytest.raises(KatraceError, match=r"sky130_fd_sc_hd__inv_1 when A: measure bvpb_1 failed"):
        results(log, wanted, names, VDD)
    assert results("\n".join(lines + ["bvpb_1 = -1e-12"]), wanted, names, VDD)[(INVERTER, "A")] == \
        pytest.approx(3.6e-3)


def test_deck_holds_a_copy_per_state_on_its_own_supplies(tmp_path, kit, cells):
    wanted = checked_states([(INVERTER, {"A": 1}), (FLOP, {"CLK": 1, "D": 0, "Q": 1})], cells)
    includes, subckts = state_leakage.netlist_files(sorted({INVERTER, FLOP}), cells, kit, tmp_path)
    text, names = state_leakage.state_deck(list(wanted.values()), subckts, includes, ["* models"],
                                           corners.corner(CORNER))
    assert "x0         high 0 0 vpb_0 vpwr_0 y_0  sky130_fd_sc_hd__inv_1" in text
    assert "bpre_1     x1.m2 pre_1 i = v(x1.m2, pre_1) * v(gpre_1)" in text
    assert "vpre_1     pre_1       0  1.8" in text
    assert names[1][-1] == "level_1" and "level_0" not in names[0]
