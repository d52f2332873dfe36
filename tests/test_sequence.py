# ------------------------------------------------------------------------------
# test_sequence.py  own check of a flop's events over one sequence
# ------------------------------------------------------------------------------
import re

import pytest

from katrace import KatraceError
from katrace.check import sequence

# Q's rise_power of the linear flop, the slave's 3 fF and Q's own 4 fF at 1.8 V, at every point
FLAT = ", ".join(['"0.02268, 0.02268, 0.02268"'] * 3)

# no two corners of any cell alike
HAND = '"0.0201, 0.0213, 0.0240", "0.0209, 0.0224, 0.0262", "0.0231, 0.0250, 0.0297"'

SLEW, LOAD = 0.17, 0.011


def write_library(cases, tmp_path, q_rise=FLAT, edit=None):
    text = (cases / "sequence" / "flop.lib").read_text().replace("{q_rise}", q_rise)
    if edit:
        text = edit(text)
    path = tmp_path / "flop.lib"
    path.write_text(text)
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n")
    return path, header


def run(cases, tmp_path, path, header, netlist=None):
    netlist = netlist or cases / "sequence" / "flop.spice"
    return sequence.check(path, header, 1.8, str(netlist), tmp_path, cell="linear_flop", slew=SLEW, load=LOAD)


def without_group(pin_when):
    """An edit that takes out the internal_power group of an input whose when is given."""
    def edit(text):
        pattern = rf' {{12}}internal_power \(\) \{{\n {{16}}when : "{re.escape(pin_when)}";.*?\n {{12}}\}}\n'
        changed, count = re.subn(pattern, "", text, count=1, flags=re.S)
        assert count == 1
        return changed
    return edit


# ------------------------------------------------------------------------------
# the sequence
# ------------------------------------------------------------------------------
def test_sequence_holds_every_kind_and_eight_measured_cycles():
    found = sequence.events()
    measured = sequence.counted(found)
    assert {event.kind for event in measured} == set(sequence.KINDS)
    assert found[0].kind is None and found[0].pin == "CLK" and found[0].edge == "rise"
    assert sum(1 for event in measured if event.pin == "CLK" and event.edge == "rise") >= 8
    assert {event.before["CLK"] for event in measured if event.pin == "D"} == {0, 1}
    # Q follows D at each rise of the clock and nowhere else
    for event in measured:
        moved = event.after["Q"] != event.before["Q"]
        assert moved == (event.kind in ("clk_rise_q_rise", "clk_rise_q_fall"))


def test_cycle_without_d_and_garbled_edges():
    assert "CLK+ CLK-" in sequence.CYCLES[1:]
    with pytest.raises(KatraceError, match="cannot read edge"):
        sequence.events(("CLK+ X-",))
    with pytest.raises(KatraceError, match="already at that level"):
        sequence.events(("CLK+ CLK+",))
    with pytest.raises(KatraceError, match="before the stored value is written"):
        sequence.events(("D- CLK+",), unmeasured=0)


# ------------------------------------------------------------------------------
# share and tally
# ------------------------------------------------------------------------------
def test_share_just_past_and_just_inside_five_percent():
    assert sequence.share(100.0, 104.99) < 1
    assert sequence.share(100.0, 105.01) > 1
    assert sequence.share(100.0, 95.01) < 1
    assert sequence.share(100.0, 94.99) > 1
    with pytest.raises(KatraceError, match="energy is 0"):
        sequence.share(0.0, 1.0)
    with pytest.raises(KatraceError, match="energy is nan"):
        sequence.share(float("nan"), 1.0)


def rows_of_every_kind():
    return [{"number": number, "kind": kind, "ngspice_fj": 2.0 + number, "replay_fj": 1.5 + number}
            for number, kind in enumerate(sequence.KINDS)]


def test_tally_sums_each_kind():
    rows = rows_of_every_kind() + [{"number": 12, "kind": "clk_rise_q_rise", "ngspice_fj": 10.0, "replay_fj": 9.0}]
    kinds = sequence.tally(rows)
    assert kinds["clk_rise_q_rise"] == {"count": 2, "ngspice_fj": 12.0, "replay_fj": 10.5}
    assert kinds["d_fall_clk_high"] == {"count": 1, "ngspice_fj": 13.0, "replay_fj": 12.5}


def test_tally_picks_up_a_missing_event():
    rows = [row for row in rows_of_every_kind() if row["kind"] != "clk_fall_master_fall"]
    with pytest.raises(KatraceError, match=r"no event of clk_fall_master_fall \(CLK falls with D low and Q high\)"):
        sequence.tally(rows)
    with pytest.raises(KatraceError, match="no known kind"):
        sequence.tally(rows_of_every_kind() + [{"number": 12, "kind": "q_glitch", "ngspice_fj": 0.0,
                                                "replay_fj": 0.0}])


# ------------------------------------------------------------------------------
# the replay
# ------------------------------------------------------------------------------
def replayed(cases, tmp_path, q_rise=FLAT, edit=None, slew=SLEW, load=LOAD):
    path, _ = write_library(cases, tmp_path, q_rise, edit)
    flop, _ = sequence.read(path, "linear_flop")
    timed = sequence.timed(sequence.events(), flop.header, flop.scale, slew, load)
    return flop, sequence.replay(flop, timed, slew, load, 1.8)


def test_replay_of_a_rising_q_by_hand(cases, tmp_path):
    _, found = replayed(cases, tmp_path, HAND)
    event, terms, charge, leak, nw = next(entry for entry in found if entry[0].kind == "clk_rise_q_rise")
    assert [term.label for term in terms] == ["rise_power of pin Q related to CLK",
                                              'rise_power of pin CLK when "D&!Q"']

    # slew 0.17 ns between 0.1 and 0.5, load 0.011 pF between 0.005 and 0.02, both last intervals
    u = (0.17 - 0.1) / (0.5 - 0.1)
    v = (0.011 - 0.005) / (0.02 - 0.005)
    table = 0.0224 * (1 - u) * (1 - v) + 0.0250 * u * (1 - v) + 0.0262 * (1 - u) * v + 0.0297 * u * v
    assert table == pytest.approx(0.024438)
    assert terms[0].value == pytest.approx(table)
    assert terms[1].value == 0.0

    # the load's charge, 11 fF x 1.8 V x 1.8 V, and 270 nW with the clock high over the stretch
    assert charge == pytest.approx(0.011 * 1.8 * 1.8)
    assert nw == 270.0
    assert leak == pytest.approx(270e-9 * event.stretch * 1e12)


def test_replay_of_a_falling_q_and_a_clock_fall(cases, tmp_path):
    _, found = replayed(cases, tmp_path, HAND)
    falling = next(entry for entry in found if entry[0].kind == "clk_rise_q_fall")
    assert [term.value for term in falling[1]] == [0.0, 0.0] and falling[2] == 0.0
    flip = next(entry for entry in found if entry[0].kind == "clk_fall_master_rise")
    assert [term.label for term in flip[1]] == ['fall_power of pin CLK when "D&!Q"']
    assert flip[1][0].value == pytest.approx(0.00972)
    assert (flip[2], flip[4]) == (0.0, 180.0)


def test_slew_or_load_on_the_grid_fails(cases, tmp_path):
    with pytest.raises(KatraceError, match="slew 0.1 lies within 10% of a grid point"):
        replayed(cases, tmp_path, slew=0.1)
    with pytest.raises(KatraceError, match="load 0.0052 lies within 10% of a grid point"):
        replayed(cases, tmp_path, load=0.0052)
    with pytest.raises(KatraceError, match="outside its index"):
        replayed(cases, tmp_path, slew=0.6)


def test_library_that_lacks_a_group_fails(cases, tmp_path):
    path, header = write_library(cases, tmp_path, edit=without_group("D&!Q"))
    with pytest.raises(KatraceError, match=r'lacks groups that the sequence reads: fall_power of pin CLK when '
                                           r'"D&!Q", rise_power of pin CLK when "D&!Q"$'):
        run(cases, tmp_path, path, header)


def test_clock_groups_written_under_d_fail(cases, tmp_path):
    path, _ = write_library(cases, tmp_path)
    flop, _ = sequence.read(path, "linear_flop")
    flop.groups = [{**group, "pin": "D"} if group["pin"] == "CLK" else group for group in flop.groups]
    timed = sequence.timed(sequence.events(), flop.header, flop.scale, SLEW, LOAD)
    with pytest.raises(KatraceError, match="lacks groups that the sequence reads") as error:
        sequence.replay(flop, timed, SLEW, LOAD, 1.8)
    named = str(error.value).split(": ", 1)[1].split(", ")
    assert sorted(named) == sorted(f'{table} of pin CLK when "{when}"' for table in ("rise_power", "fall_power")
                                   for when in ("D&Q", "!D&!Q", "D&!Q", "!D&Q"))


def stray_group(when):
    """An input group whose tables hold zeros."""
    table = ('("katrace_power_input_3") {\n                    index_1 ("0.01, 0.1, 0.5");\n'
             '                    values ("0, 0, 0");\n                }')
    return (f'            internal_power () {{\n                when : "{when}";\n'
            f'                rise_power {table}\n                fall_power {table}\n            }}')


def test_when_that_names_its_own_pin_or_no_state_fails(cases, tmp_path):
    with pytest.raises(KatraceError, match='lacks groups .*: rise_power of pin D when "CLK&!Q"'):
        replayed(cases, tmp_path, edit=lambda text: text.replace('when : "CLK&!Q";', 'when : "CLK&!Q&D";', 1))
    with pytest.raises(KatraceError, match="when 'CLK&!Q&SCE' names SCE"):
        replayed(cases, tmp_path, edit=lambda text: text.replace('when : "CLK&!Q";', 'when : "CLK&!Q&SCE";', 1))


def test_group_that_no_event_reads_fails(cases, tmp_path):
    def edit(text):
        return text.replace("clock : true;", "clock : true;\n" + stray_group("D&Q&!D"), 1)
    with pytest.raises(KatraceError, match="no event of the sequence reads: pin CLK when D&Q&!D$"):
        replayed(cases, tmp_path, edit=edit)


def test_two_groups_that_admit_one_state_fail(cases, tmp_path):
    def edit(text):
        return text.replace("clock : true;", "clock : true;\n" + stray_group("D"), 1)
    with pytest.raises(KatraceError, match="2 groups of pin CLK admit D&Q, when D, D&Q$"):
        replayed(cases, tmp_path, edit=edit)


def test_library_that_lacks_a_leakage_state_fails(cases, tmp_path):
    def edit(text):
        return text.replace('when : "CLK&D&!Q";', 'when : "CLK&D&!Q&!CLK";', 1)
    with pytest.raises(KatraceError, match='lacks groups .*: leakage_power when "CLK&D&!Q"$'):
        replayed(cases, tmp_path, edit=edit)


def test_garbled_library_fails(cases, tmp_path):
    path, header = write_library(cases, tmp_path)
    text = path.read_text()
    path.write_text(text[:len(text) // 2])
    with pytest.raises(KatraceError, match="not readable Liberty"):
        run(cases, tmp_path, path, header)
    path.write_text(text.replace('values ("0.00324, 0.00324, 0.00324");', 'values ("0.00324, 0.0o324, 0.00324");', 1))
    with pytest.raises(KatraceError, match="linear_flop holds a value katrace cannot read"):
        run(cases, tmp_path, path, header)
    path.write_text(text.replace('leakage_power_unit : "1nW";', 'leakage_power_unit : "1kW";'))
    with pytest.raises(KatraceError, match="leakage_power_unit 1kw is not one katrace reads"):
        run(cases, tmp_path, path, header)


def test_library_of_another_supply_fails(cases, tmp_path):
    path, header = write_library(cases, tmp_path)
    with pytest.raises(KatraceError, match="written for 1.8 V, not 1.62 V"):
        sequence.check(path, header, 1.62, str(cases / "sequence" / "flop.spice"), tmp_path, cell="linear_flop")


# ------------------------------------------------------------------------------
# the linear flop in ngspice
# ------------------------------------------------------------------------------
# The capacitors draw 205.74 fJ over the sequence and the two resistors some 49 fJ more, 5% of
# which is 12.7 fJ. Doubling Q's rise adds 45.4 fJ, keeping the load's charge in Q's table adds
# 71.3 fJ, and dropping the master's charge on D's rise with the clock low loses 19.4 fJ.
@pytest.mark.parametrize("q_rise, edit, passes", [
    (FLAT, None, True),
    (FLAT.replace("0.02268", "0.04536"), None, False),
    (FLAT.replace("0.02268", "0.05832"), None, False),
    (FLAT, lambda text: text.replace('values ("0.00648, 0.00648, 0.00648");', 'values ("0, 0, 0");'), False)],
    ids=["right", "q_rise_doubled", "load_charge_kept", "master_charge_dropped"])
def test_linear_flop_against_its_hand_library(cases, tmp_path, q_rise, edit, passes):
    path, header = write_library(cases, tmp_path, q_rise, edit)
    rows = run(cases, tmp_path, path, header)
    assert len(rows) == 30
    lines = sequence.figures(rows, "linear_flop", SLEW, LOAD)
    figure = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines if not line.startswith("#")}
    assert (figure["share"] <= 1) == passes
    if passes:
        assert figure["share"] < 0.02
        assert figure["energy_fj"] == pytest.approx(254.6, abs=0.5)
        assert all(abs(figure[f"{kind}_miss_fj"]) < 0.1 for kind in sequence.KINDS)
    if edit:
        assert figure["d_rise_clk_low_miss_fj"] == pytest.approx(-3 * 6.48, abs=0.05)


def test_q_that_does_not_follow_d_fails(cases, tmp_path):
    path, header = write_library(cases, tmp_path)
    netlist = tmp_path / "flop.spice"
    text = (cases / "sequence" / "flop.spice").read_text()
    netlist.write_text(text.replace("S13 VPWR Q    s1   VGND high", "S13 VPWR Q    VGND s1   low")
                       .replace("S14 Q    VGND VGND s1   low", "S14 Q    VGND s1   VGND high"))
    with pytest.raises(KatraceError, match="Q is at .* V, not 1.8 V, as edge 1 starts"):
        run(cases, tmp_path, path, header, netlist)


def test_measure_that_ngspice_fails_is_an_error(cases, tmp_path, monkeypatch):
    # The transient stops half a stretch early, so the reads at the end find nothing.
    monkeypatch.setattr(sequence, "OVERRUN", -0.5)
    path, header = write_library(cases, tmp_path)
    with pytest.raises(KatraceError, match="measure z_qs failed"):
        run(cases, tmp_path, path, header)


def test_missing_header_netlist_or_subckt_fails(cases, tmp_path):
    path, header = write_library(cases, tmp_path)
    with pytest.raises(KatraceError, match="no model header"):
        run(cases, tmp_path, path, tmp_path / "none.spice")
    with pytest.raises(KatraceError, match="no netlist"):
        run(cases, tmp_path, path, header, tmp_path / "{cell}.spice")
    other = tmp_path / "other.spice"
    other.write_text((cases / "sequence" / "flop.spice").read_text().replace("linear_flop ", "linear_other "))
    with pytest.raises(KatraceError, match="holds no subckt linear_flop"):
        run(cases, tmp_path, path, header, other)


def test_bench_without_its_corner_fails(capsys, tmp_path, monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert sequence.main(["--out", str(tmp_path)]) == 1
    assert "the corner, its model header and its supply are needed" in capsys.readouterr().err
