# ------------------------------------------------------------------------------
# test_sta_power.py  OpenSTA power and VCD activity of the correlation design
# ------------------------------------------------------------------------------
import dataclasses
import heapq
import random
import re
import shutil
from pathlib import Path

import pytest

from katrace import KatraceError, corners, liberty
from katrace.correlate import deck, design, spef, sta_power
from katrace.netlist import cell_set

ROOT      = Path(__file__).resolve().parent.parent
CASES     = ROOT / "tests" / "cases" / "adder4"
LIBRARY   = ROOT / "libs" / "katrace__tt_025C_1v80.lib"
CORNER    = "tt_025C_1v80"
FLOP      = "sky130_fd_sc_hd__dfxtp_1"
ADDER     = "sky130_fd_sc_hd__fa_1"
INVERTERS = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_4")

PERIOD = 10.0      # ns
SLEW   = 0.1       # ns
CYCLES = 8
SCOPE  = "tb/dut"

# Stage delays of the logic simulation that writes the test VCDs, in ps
DELAYS = {FLOP: 250, ADDER: 150, INVERTERS[0]: 40, INVERTERS[1]: 30}

CLOCK_NETS = ("clk", "clk_n", "clk_d")
QUIET      = "b3"
QUIET_NETS = ("b3", "b3_n", "b3_d", "b3_q")
HAND_NET   = "a0_d"


@pytest.fixture(autouse=True)
def checkout(monkeypatch):
    monkeypatch.setenv("KATRACE_ROOT", str(ROOT))


# ------------------------------------------------------------------------------
# stimulus and logic simulation
# ------------------------------------------------------------------------------
def activity_vector():
    """Cycles of random data with b3 held low, so that its nets never switch."""
    draw = random.Random(7)
    ports = ("a0", "a1", "a2", "a3", "b0", "b1", "b2", "b3", "cin")
    cycles = [{port: draw.randint(0, 1) for port in ports} for _ in range(CYCLES)]
    for number, cycle in enumerate(cycles):
        cycle["a0"], cycle[QUIET] = number % 2, 0
    return cycles


def port_events(found, cycles, period_ps):
    """(ps, port, level) of the clock and the data ports, as the decks drive them."""
    events = []
    for port, (_, changes) in deck.port_changes(found, cycles, period_ps / 1000).items():
        events += [(round(time * 1000), port, level) for time, level in changes]
    return events


def evaluate(instance, levels):
    """{output pin: level} of a combinational cell."""
    pins = {pin: levels[net] for pin, net in instance.pins.items()}
    if instance.cell in INVERTERS:
        return {"Y": 1 - pins["A"]}
    if instance.cell == ADDER:
        total = pins["A"] + pins["B"] + pins["CIN"]
        return {"SUM": total % 2, "COUT": int(total >= 2)}
    raise AssertionError(f"no function for {instance.cell}")


def simulate(found, cycles, period_ps):
    """{net: (level at time zero, [(ps, level), ...])} of an event-driven run with the stage
    delays above. The flops start at 0."""
    levels = {net: 0 for net in found.nets}
    for port in found.inputs:
        levels[port] = cycles[0].get(port, 0)
    outputs = {(name, pin): net for name, instance in found.instances.items() for pin, net in instance.pins.items()
               if found.nets[net].driver == (name, pin)}

    # settling at time zero
    for _ in range(len(found.instances)):
        for instance in found.instances.values():
            if instance.cell != FLOP:
                for pin, level in evaluate(instance, levels).items():
                    levels[outputs[(instance.name, pin)]] = level
    start = dict(levels)

    queue, order, changes = [], 0, {net: [] for net in found.nets}
    for time, port, level in port_events(found, cycles, period_ps):
        heapq.heappush(queue, (time, order, port, level))
        order += 1
    for _ in range(100000):
        if not queue:
            break
        time, _, net, level = heapq.heappop(queue)
        if levels[net] == level:
            continue
        levels[net] = level
        changes[net].append((time, level))
        for name, pin in found.nets[net].loads:
            if name is None:
                continue
            instance = found.instances[name]
            if instance.cell == FLOP:
                if pin == "CLK" and level == 1:
                    updates = {"Q": levels[instance.pins["D"]]}
                else:
                    continue
            else:
                updates = evaluate(instance, levels)
            for output, value in updates.items():
                heapq.heappush(queue, (time + DELAYS[instance.cell], order, outputs[(name, output)], value))
                order += 1
    else:
        raise AssertionError("the logic simulation does not settle")
    return {net: (start[net], changes[net]) for net in found.nets}


def window(traces, begin, end):
    """The traces cut to the window (begin, end] in ps, each with its level at begin."""
    cut = {}
    for net, (start, changes) in traces.items():
        level = start
        for time, value in changes:
            if time <= begin:
                level = value
        cut[net] = (level, [(time, value) for time, value in changes if begin < time <= end])
    return cut


def write_vcd(path, found, traces, begin, end, scope=("tb", "dut"), renamed=None):
    """A VCD of the traces over (begin, end] in 1 ps steps, each port a variable of the scope
    and each instance pin a variable in the scope of its instance, all pins of a net sharing
    the net's code. renamed {port or INSTANCE/PIN: name} gives a variable another name."""
    renamed = renamed or {}
    codes = {net: "".join(chr(33 + (index // 94 ** place) % 94) for place in range(2))
             for index, net in enumerate(found.nets)}
    lines = ["$timescale 1ps $end"] + [f"$scope module {name} $end" for name in scope]
    for port in (*found.inputs, *found.outputs):
        lines.append(f"$var wire 1 {codes[port]} {renamed.get(port, port)} $end")
    for name, instance in found.instances.items():
        lines.append(f"$scope module {name} $end")
        for pin, net in instance.pins.items():
            lines.append(f"$var wire 1 {codes[net]} {renamed.get(f'{name}/{pin}', pin)} $end")
        lines.append("$upscope $end")
    lines += ["$upscope $end"] * len(scope) + ["$enddefinitions $end"]

    cut = window(traces, begin, end)
    lines += [f"#{begin}", "$dumpvars"] + [f"{start}{codes[net]}" for net, (start, _) in cut.items()] + ["$end"]
    events = {}
    for net, (_, changes) in cut.items():
        for time, level in changes:
            events.setdefault(time, []).append(f"{level}{codes[net]}")
    for time in sorted(events):
        lines += [f"#{time}"] + events[time]
    if not events or max(events) < end:
        lines.append(f"#{end}")
    path.write_text("\n".join(lines) + "\n")
    return path


def toggles(traces, net, begin, end):
    return len(window(traces, begin, end)[net][1])


def high_time(traces, net, begin, end):
    level, changes = window(traces, begin, end)[net]
    total, time = 0, begin
    for moment, value in changes:
        total += (moment - time) * level
        level, time = value, moment
    return total + (end - time) * level


# ------------------------------------------------------------------------------
# fixtures
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    folder = tmp_path_factory.mktemp("map")
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("KATRACE_ROOT", str(ROOT))
        found, netlist = design.mapped(LIBRARY, folder, cell_set())
    parasitics = spef.write(found, spef.route(found, spef.read_placement(CASES / "placement.csv", found)),
                            folder / "adder4.spef")
    return found, netlist, parasitics


@pytest.fixture(scope="module")
def traces(mapped):
    return simulate(mapped[0], activity_vector(), round(PERIOD * 1000))


@pytest.fixture(scope="module")
def limits():
    """A window of the run in ps: the whole cycles after the first."""
    period = round(PERIOD * 1000)
    return period + period // 4, CYCLES * period + period // 4


def power_of(mapped, folder, vcd, scope=SCOPE):
    _, netlist, parasitics = mapped
    return sta_power.run(folder, LIBRARY, netlist, parasitics, vcd, scope, PERIOD, SLEW)


@pytest.fixture(scope="module")
def reference(mapped, traces, limits, tmp_path_factory):
    folder = tmp_path_factory.mktemp("power")
    vcd = write_vcd(folder / "adder4.vcd", mapped[0], traces, *limits)
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("KATRACE_ROOT", str(ROOT))
        return power_of(mapped, folder / "run", vcd), folder / "run", vcd


def edited(reference, tmp_path, name, change):
    """A copy of the reference run folder with one report changed."""
    folder = tmp_path / "copy"
    shutil.copytree(reference[1], folder)
    path = folder / name
    text = change(path.read_text())
    assert text != path.read_text()
    path.write_text(text)
    return folder


# ------------------------------------------------------------------------------
# activity from the VCD
# ------------------------------------------------------------------------------
def test_the_right_scope_annotates_every_net(reference, mapped):
    power, _, _ = reference
    found = mapped[0]
    activity = sta_power.annotated(power, found)
    assert set(activity) == set(found.nets)
    assert power.read == len(power.pins) == len(power.annotated)
    for net, value in activity.items():
        assert value.origin == ("clock" if net in CLOCK_NETS else "vcd")


def test_densities_are_toggles_over_the_first_to_last_timestamp(reference, traces, limits):
    power, _, _ = reference
    begin, end = limits
    duration = (end - begin) * 1e-12
    assert power.span == (pytest.approx(begin * 1e-12), pytest.approx(end * 1e-12))
    for net, value in power.activity.items():
        if net in CLOCK_NETS:
            continue
        assert value.density == pytest.approx(toggles(traces, net, begin, end) / duration, rel=1e-5, abs=1), net
        assert value.duty == pytest.approx(high_time(traces, net, begin, end) / (end - begin), abs=1e-3), net


def test_a_vcd_from_time_zero_averages_over_its_whole_length(mapped, traces, limits, tmp_path):
    end = limits[1]
    vcd = write_vcd(tmp_path / "adder4.vcd", mapped[0], traces, 0, end)
    power = power_of(mapped, tmp_path / "run", vcd)
    assert power.span == (0, pytest.approx(end * 1e-12))
    for net in ("a0_d", "s1", "c2", "cout"):
        expected = toggles(traces, net, 0, end) / (end * 1e-12)
        assert power.activity[net].density == pytest.approx(expected, rel=1e-5, abs=1), net
    sta_power.annotated(power, mapped[0])


def test_the_clock_network_takes_the_clock_definition(mapped, traces, limits, tmp_path):
    held = dict(traces)
    for net in ("clk_n", "clk_d"):
        held[net] = (traces[net][0], [])
    vcd = write_vcd(tmp_path / "adder4.vcd", mapped[0], held, *limits)
    power = power_of(mapped, tmp_path / "run", vcd)
    for net in CLOCK_NETS:
        assert power.activity[net] == (pytest.approx(2 / (PERIOD * 1e-9)), pytest.approx(0.5), "clock")
    sta_power.annotated(power, mapped[0])


def test_a_net_held_by_the_vcd_has_no_activity(reference, mapped):
    power, _, _ = reference
    activity = sta_power.annotated(power, mapped[0])
    for net in QUIET_NETS:
        assert activity[net].density == 0 and activity[net].origin == "vcd"
    assert power.instances["b3_drive1"].switching == 0
    assert activity["a0_q"].density > 0


def test_a_scope_that_matches_nothing_fails(mapped, traces, limits, tmp_path):
    vcd = write_vcd(tmp_path / "adder4.vcd", mapped[0], traces, *limits, scope=("tb", "top"))
    with pytest.raises(KatraceError, match="annotates no pin"):
        power_of(mapped, tmp_path / "run", vcd)


@pytest.mark.parametrize("renamed", [{"a0": "a0_in"}, {"adder1/COUT": "CO"}])
def test_a_vcd_with_one_net_renamed_fails(mapped, traces, limits, tmp_path, renamed):
    vcd = write_vcd(tmp_path / "adder4.vcd", mapped[0], traces, *limits, renamed=renamed)
    with pytest.raises(KatraceError, match=f"leaves 1 pins without activity, the first: {next(iter(renamed))}"):
        power_of(mapped, tmp_path / "run", vcd)


def test_a_clock_vcd_off_the_clock_period_fails(mapped, traces, limits, tmp_path):
    start, changes = traces["clk"]
    slow = dict(traces, clk=(start, sorted(changes[::4] + changes[1::4])))
    vcd = write_vcd(tmp_path / "adder4.vcd", mapped[0], slow, *limits)
    with pytest.raises(KatraceError, match="vcd period .* differs from SDC clock period"):
        power_of(mapped, tmp_path / "run", vcd)


def test_the_annotation_check_fails_on_a_net_left_out(reference, mapped):
    power, _, _ = reference
    found = mapped[0]
    for pin in ("adder2/CIN", "a0_q_reg/Q", "sum0"):
        annotated = {name: origin for name, origin in power.annotated.items() if name != pin}
        with pytest.raises(KatraceError, match=f"pin {pin} of net"):
            sta_power.annotated(dataclasses.replace(power, annotated=annotated), found)
    drivers = {net: pin for net, pin in power.drivers.items() if net != "c3"}
    with pytest.raises(KatraceError, match="no activity for net c3"):
        sta_power.annotated(dataclasses.replace(power, drivers=drivers), found)


def test_the_annotation_check_fails_on_a_load_unlike_its_driver(reference, mapped):
    power, _, _ = reference
    pins = dict(power.pins)
    pin = pins["adder3/CIN"]
    pins["adder3/CIN"] = pin._replace(activity=pin.activity._replace(density=pin.activity.density * 1.001 + 1e6))
    with pytest.raises(KatraceError, match="pin adder3/CIN of net c3 has the activity"):
        sta_power.annotated(dataclasses.replace(power, pins=pins), mapped[0])


def test_the_annotation_check_fails_on_a_missing_instance(reference, mapped):
    power, _, _ = reference
    instances = {name: parts for name, parts in power.instances.items() if name != "adder2"}
    with pytest.raises(KatraceError, match="differ in instance adder2"):
        sta_power.annotated(dataclasses.replace(power, instances=instances), mapped[0])


def test_the_span_runs_from_the_timestamp_before_the_values_to_the_last(tmp_path):
    head = "$timescale 1 ns $end\n$scope module tb $end\n$var wire 1 ! a $end\n$upscope $end\n$enddefinitions $end\n"
    cases = {"#5\n$dumpvars 0! $end\n#7\n1!\n#12\n": (5e-9, 12e-9),
             "$dumpvars 0! $end\n#7\n1!\n#12\n":    (0.0, 12e-9),
             "#0\n#5\n0!\n#9\n":                    (5e-9, 9e-9)}
    for body, span in cases.items():
        path = tmp_path / "span.vcd"
        path.write_text(head + body)
        assert sta_power.vcd_span(path) == pytest.approx(span)


@pytest.mark.parametrize("body, message", [("#5\n$dumpvars 0! $end\n#12", "line break"),
                                           ("#5\n$dumpvars 0! $end\n", "spans no time"),
                                           ("", "lacks its timescale or its values")])
def test_a_vcd_that_opensta_would_misread_fails(tmp_path, body, message):
    path = tmp_path / "span.vcd"
    path.write_text("$timescale 1ps $end\n$var wire 1 ! a $end\n$enddefinitions $end\n" + body)
    with pytest.raises(KatraceError, match=message):
        sta_power.vcd_span(path)


# ------------------------------------------------------------------------------
# power reports
# ------------------------------------------------------------------------------
def test_the_report_holds_every_group_and_instance(reference, mapped):
    power, _, _ = reference
    assert set(power.groups) == set(sta_power.GROUPS)
    assert set(power.instances) == set(mapped[0].instances)
    assert power.total.total > 0 and power.total.switching > 0 and power.total.internal > 0
    assert power.total.total == pytest.approx(sum(parts.total for parts in power.instances.values()), rel=1e-5)


def test_switching_of_a_net_is_its_charge_at_the_supply(reference, mapped, traces, limits):
    power, _, _ = reference
    found, _, parasitics = mapped
    net = found.nets[HAND_NET]

    # wire from the SPEF and pins from the Liberty
    wire = re.search(rf"^\*D_NET {HAND_NET} (\S+)$", parasitics.read_text(), re.MULTILINE)
    assert wire, f"no *D_NET {HAND_NET} in the SPEF"
    library = liberty.parse(LIBRARY)
    cells = {liberty.unquote(group.args[0]): group for group in library.get_groups("cell")}
    pins = 0.0
    for name, pin in net.loads:
        cell = cells[found.instances[name].cell]
        group = next(group for group in cell.get_groups("pin") if liberty.unquote(group.args[0]) == pin)
        pins += float(group.get("capacitance"))
    capacitance = (float(wire[1]) + pins) * 1e-12

    begin, end = limits
    count = toggles(traces, HAND_NET, begin, end)
    assert count >= 4
    vdd = corners.corner(CORNER).vdd
    expected = 0.5 * capacitance * vdd ** 2 * count / ((end - begin) * 1e-12)
    assert power.instances[net.driver[0]].switching == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("pattern", [r"^Group .*\n", r"^ +Power .*\n", r"^-+\n", r"^Clock .*\n",
                                     r"^Total .*\n", r"^ +[\d.]+% .*\n"])
def test_a_power_report_with_a_section_removed_fails(reference, tmp_path, pattern):
    folder = edited(reference, tmp_path, sta_power.TOTALS, lambda text: re.sub(pattern, "", text, count=1,
                                                                                flags=re.MULTILINE))
    with pytest.raises(KatraceError):
        sta_power.read(folder, reference[2])


def test_an_instance_report_with_an_instance_removed_fails(reference, tmp_path):
    folder = edited(reference, tmp_path, sta_power.INSTANCES,
                    lambda text: re.sub(r"^.* adder1\n", "", text, flags=re.MULTILINE))
    with pytest.raises(KatraceError, match="instance adder1"):
        sta_power.read(folder, reference[2])


def test_parts_that_do_not_sum_fail(reference, tmp_path):
    def grown(text, pattern, index):
        row = re.search(pattern, text, re.MULTILINE)[0]
        values = row.split()
        values[index] = f"{float(values[index]) * 1.01:.8e}"
        return text.replace(row, " ".join(values))

    folder = edited(reference, tmp_path, sta_power.TOTALS, lambda text: grown(text, r"^Total .*$", 1))
    with pytest.raises(KatraceError, match="is not the sum"):
        sta_power.read(folder, reference[2])
    text = (reference[1] / sta_power.INSTANCES).read_text()
    with pytest.raises(KatraceError, match="is not the sum"):
        sta_power.parse_instances(grown(text, r"^.* clk_drive1$", 1))


@pytest.mark.parametrize("error, fails", [(0.5e-6, False), (2e-6, True), (-2e-6, True)])
def test_a_total_is_held_to_its_parts_within_rounding(reference, error, fails):
    head = "\n".join((reference[1] / sta_power.INSTANCES).read_text().splitlines()[:3])
    row = f"\n 1.00000000e-06 2.00000000e-06 0.00000000e+00 {3e-6 * (1 + error):.8e} adder0\n"
    if fails:
        with pytest.raises(KatraceError, match="is not the sum"):
            sta_power.parse_instances(head + row)
    else:
        assert sta_power.parse_instances(head + row)["adder0"].total == pytest.approx(3e-6)


def test_an_unread_line_fails(reference):
    text = (reference[1] / sta_power.ANNOTATION).read_text()
    with pytest.raises(KatraceError, match="unread line"):
        sta_power.parse_annotation(text.replace("Annotated pins:", "Annotated pins:\nsome note"))
    text = (reference[1] / sta_power.ACTIVITY).read_text()
    with pytest.raises(KatraceError, match="unread line"):
        sta_power.parse_activity(text + "adder0/SUM s0 output 1.0e+08 0.5\n")


def test_counts_unlike_the_lists_fail(reference):
    text = (reference[1] / sta_power.ANNOTATION).read_text()
    with pytest.raises(KatraceError, match="counts"):
        sta_power.parse_annotation(re.sub(r"^  vcd adder0/A\n", "", text, flags=re.MULTILINE))
    with pytest.raises(KatraceError, match="counts 1 unannotated"):
        sta_power.parse_annotation(text.replace("unannotated     0", "unannotated     1"))


def test_missing_inputs_fail(mapped, tmp_path):
    _, netlist, parasitics = mapped
    with pytest.raises(KatraceError, match="the VCD .* does not exist"):
        sta_power.run(tmp_path, LIBRARY, netlist, parasitics, tmp_path / "none.vcd", SCOPE, PERIOD, SLEW)
    with pytest.raises(KatraceError, match="the VCD scope"):
        sta_power.run(tmp_path, LIBRARY, netlist, parasitics, parasitics, "tb dut", PERIOD, SLEW)
