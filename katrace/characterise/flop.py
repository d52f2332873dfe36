# ------------------------------------------------------------------------------
# flop.py  characterisation of a positive-edge flop, round by round
# ------------------------------------------------------------------------------
import itertools
from dataclasses import dataclass
from pathlib import Path

from katrace import KatraceError, corners, ngspice, readback
from katrace.characterise import hidden, power
from katrace.characterise.arcs import when
from katrace.characterise.bench import (BEFORE_STOP, FIRST_STEP, LARGEST_STEP, SETTLE_BASE, SETTLE_PAD, SETTLED,
                                        Bench, Edge)
from katrace.characterise.grid import HIDDEN_BOUND, POWER_BOUND, ROUNDS, Missed, Refiner, Refiner1D, bilinear, key
from katrace.characterise.rounds import Rounds, Unit, moved, needs_lead
from katrace.netlist import SUPPLIES, cell_set

# Preset of the stored value. The operating point leaves the idle latch in whichever state
# Newton's method finds (Q low for either D at ss_125C_1v62, high at ff_n40C_1v95), so a
# conductance holds the latch node at the wanted rail for the operating point and is
# released before the first edge, which starts at FIRST.
PRESET_SIEMENS = 1e-3
PRESET_OFF     = 0.02e-9
PRESET_EDGE    = 5e-12
QUIET          = 0.04e-9
FIRST          = 0.1e-9

# Leakage is read from a quiet transient after the preset, whose supply power must agree at the
# two reads within LEAK_SETTLED. At gmin 1e-15 the read at tt_025C_1v80 matched an operating
# point steered by a nodeset within 0.03% in every state.
LEAK_EARLY   = 150e-9
LEAK_READ    = 199e-9
LEAK_STOP    = 200e-9
LEAK_SETTLED = 1e-3

# Constraint search. Each point is bisected on the data-to-clock offset. A probe passes where Q
# comes within STORING of its new rail by WINDOW reference delays after the clock's crossing and
# its CLK to Q delay exceeds the reference by at most PUSHOUT. The reference probe puts the data
# edge at the far end of the full bracket, which spans the two ramps' halves and MARGIN on
# either side of the clock's crossing, and its window is REFERENCE. The search ends once its
# bracket is no wider than RESOLUTION, and writes the bracket's passing end.
PUSHOUT    = 0.10
WINDOW     = 3.0
STORING    = 0.9
MARGIN     = 1.5e-9
REFERENCE  = 5e-9
RESOLUTION = 0.2e-12

# A point of a refinement round after the first starts from a narrow bracket around the value
# that the table interpolates there from its bisected points, reaching the largest miss of the
# table's last judgement and at least GUESS_FLOOR on either side. Both ends are probed first,
# and where either does not keep its sense the search takes up the full bracket again.
GUESS_FLOOR = 1e-12

# The points of a table at one clock slew share one reference probe, taken at the index's
# fastest data slew with the data edge at the far end of the full bracket of its slowest. With
# the data edge at the far end of its own bracket, the reference's CLK to Q moves with the data
# slew by 0.36 ps (0.11%) or less at every corner (tools/reference_study.py, flop datasheet,
# section 3.1).

# Start of each probe. The preset holds the slave at the level that Q starts from for the
# operating point, then the clock's first pulse captures that level (CAPTURE_HIGH after its rise,
# CAPTURE_REST after its fall), and for hold D then moves to the level to be stored, DATA_REST
# before the probed edge's bracket opens. The master and the floating nodes of its feedback
# are left where a clock cycle leaves them. From the preset alone the node between the master
# feedback's pull-ups sat at VPWR instead of above it, and the hold of a falling D at clock and
# data slews of 0.01 ns came out 2.87 ps (ff_n40C_1v95) to 5.51 ps (ss_125C_1v62) more negative
# than from a first clock pulse.
CAPTURE_HIGH = 1e-9
CAPTURE_REST = 1e-9
DATA_REST    = 1e-9

# Refinement rounds of a constraint table. Each round only halves the intervals next to the
# 0.01 ns end of the twin's three-point index, where the tables bend most. Setup of a rising D
# at ff_n40C_1v95 still missed by 0.86 ps against its 0.8 ps floor after four rounds, and hold
# of a falling D at ss_125C_1v62, whose index reaches 5 ns, by 1.10 ps after six.
CONSTRAINT_ROUNDS = 8

TIMING  = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
KINDS   = ("setup_rising", "hold_rising")
TABLES  = ("rise_constraint", "fall_constraint")


# ------------------------------------------------------------------------------
# bench
# ------------------------------------------------------------------------------
@dataclass
class FlopBench(Bench):
    """The flop's bench: the common deck, a preset of the stored value, and stimuli given as a
    sequence of events or as a probe at a data-to-clock offset. pad and base lengthen the
    settle after each event."""
    pad:  float = SETTLE_PAD
    base: float = SETTLE_BASE

    def fixtures(self):
        node = f"xdut.{self.cell.stored['low']}"
        return ["vpre_state  pre_state  0  pwl(0 0 1e-9 0)",
                "vgpre_state gpre_state 0  pwl(0 0 1e-9 0)",
                f"bpre_state  {node}  pre_state  i = v({node}, pre_state) * v(gpre_state)"]

    def preset(self, stored, stop):
        """Control lines that hold the slave at the stored value for the operating point only."""
        vdd = self.corner.vdd
        return [f"alter @vpre_state[pwl] = [ 0 {stored * vdd:.6g} {stop:.9g} {stored * vdd:.6g} ]",
                f"alter @vgpre_state[pwl] = [ 0 {PRESET_SIEMENS:g} {PRESET_OFF:.9g} {PRESET_SIEMENS:g} "
                f"{PRESET_OFF + PRESET_EDGE:.9g} 0 {stop:.9g} 0 ]"]

    def settle(self, ramps, loads):
        return 2 * max(ramps) + self.ohms * (max(loads.values()) * 1e-12 + self.pad) + self.base

    def sequence(self, slew, start, events, loads, stored):
        """Control lines and edges of one transient. The inputs start at their levels {pin: level}
        with the flop holding stored, and each event (pin, level) ramps in turn at slew, every one
        followed by the same settle. Loads in pF."""
        vdd = self.corner.vdd
        now = dict(start)
        for pin, level in events:
            if now[pin] == level:
                raise KatraceError(f"{self.cell.name}: an event sets {pin} to {level}, where it already lies")
            now[pin] = level
        ramps = [self.ramp(slew, "rise" if level else "fall") for _, level in events]
        settle = self.settle(ramps, loads)
        starts = [FIRST]
        for ramp in ramps:
            starts.append(float(f"{starts[-1] + ramp + settle:.9g}"))
        edges = []
        for number, ((_, level), ramp) in enumerate(zip(events, ramps)):
            begin, end = starts[number], starts[number + 1]
            settled = QUIET if number == 0 else power.settle_marks(edges[-1])[1]
            if number == len(events) - 1:
                end = float(f"{end - BEFORE_STOP * (end - begin):.9g}")
            edges.append(Edge("rise" if level else "fall", settled, begin, begin + ramp, end))
        stop = starts[-1]

        lines = []
        for pin in self.cell.inputs:
            volts = start[pin] * vdd
            pairs = [(0, volts), (edges[0].settled, volts)]
            for number, ((moving, level), edge) in enumerate(zip(events, edges)):
                if number:
                    pairs.append((edge.settled, volts))
                after = level * vdd if moving == pin else volts
                pairs += [(edge.start, volts), (edge.ramp, after)]
                volts = after
                marks = power.settle_marks(edge)
                pairs += [(at, volts) for at in marks[:1 if number < len(events) - 1 else 2]]
            pairs.append((edges[-1].end, volts))
            lines.append(f"alter @v{self.node(pin)}[pwl] = [ " + " ".join(f"{t:.9g} {v:.6g}" for t, v in pairs) + " ]")
        lines += [f"alter cl_{self.node(pin)} = {loads[pin] * 1e-12:.6g}" for pin in self.cell.outputs]
        lines += self.preset(stored, stop)
        lines.append(f"tran {stop / FIRST_STEP:.6g} {stop:.6g} 0 {stop / LARGEST_STEP:.6g}")
        return lines, edges


# ------------------------------------------------------------------------------
# CLK to Q
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Capture:
    """One transient of the clock's rise storing D = data, Q starting at the other level. With
    lead, an unmeasured capture of the same kind comes first: timing is read at the first
    clock edge, which starts from the preset operating point, and energy at the last."""
    tag:    str
    data:   int
    loads:  dict
    edge:   object
    number: int


def capture_events(clock, pin, data, lead):
    """Edges of a capture of D = data on the data pin, with its leading capture where lead."""
    if not lead:
        return [(clock, 1)]
    return [(clock, 1), (clock, 0), (pin, 1 - data), (clock, 1), (clock, 0), (pin, data), (clock, 1)]


def capture(bench, tag, data, slew, load, lead=False):
    """Control lines, result names and the capture of one CLK to Q transient."""
    cell = bench.cell
    clock, pin, output = cell.clock, cell.ff["next_state"], next(iter(cell.outputs))
    loads = {output: load}
    lines, edges = bench.sequence(slew, {clock: 0, pin: data}, capture_events(clock, pin, data, lead), loads, 1 - data)
    run = Capture(tag, data, loads, edges[-1], len(edges))
    out_edge = "rise" if data else "fall"
    names = []
    clock_node, output_node = bench.node(clock), bench.node(output)
    start = bench.level("input_threshold", "rise")
    end = bench.level("output_threshold", out_edge)
    lower, upper = bench.level("slew_lower_threshold", out_edge), bench.level("slew_upper_threshold", out_edge)
    first, last = (lower, upper) if out_edge == "rise" else (upper, lower)
    lines += [f"meas tran {tag}_d trig v({clock_node}) val={start:.6g} rise=1 targ v({output_node}) val={end:.6g} "
              f"{out_edge}=1",
              f"meas tran {tag}_t trig v({output_node}) val={first:.6g} {out_edge}=1 targ v({output_node}) "
              f"val={last:.6g} {out_edge}=1"]
    names += [f"{tag}_d", f"{tag}_t"]
    charges, wanted = power.measures(bench, tag, run.number, run.edge)
    return lines + charges + ["destroy all"], names + wanted, run


def capture_values(bench, run, found, place=""):
    """Delay, slew and Q's energy of one capture, after checking that Q starts at the other rail
    and ends at the stored one, and under settle the window's settle figure."""
    vdd = bench.corner.vdd
    output = next(iter(bench.cell.outputs))
    node, tag, out_edge = bench.node(output), run.tag, "rise" if run.data else "fall"
    for side, level in (("a", 1 - run.data), ("b", run.data)):
        volts = found[f"{tag}_{side}{run.number}{node}"]
        if abs(volts - level * vdd) > SETTLED * vdd:
            moment = "before the clock edge" if side == "a" else "as the window closes"
            raise KatraceError(f"{bench.cell.name} {output} is at {volts:.4g} V, not at {level * vdd:.4g} V "
                               f"{moment}{place}")
    slew = found[f"{tag}_t"] * 1e9 / bench.facts["slew_derate_from_library"]
    if slew <= 0:
        raise KatraceError(f"{bench.cell.name} {output} has a {out_edge} transition of {slew:.4g} ns{place}")
    where = f"{place}, clock rise storing D = {run.data}"
    return {f"cell_{out_edge}": found[f"{tag}_d"] * 1e9, f"{out_edge}_transition": slew,
            f"{out_edge}_power": power.energy(bench, tag, run.number, run.edge, run.loads, found, where),
            "settle": power.settled(bench, f"{tag}_k{run.number}", run.edge, found, where)}


# ------------------------------------------------------------------------------
# hidden events of the clock and the data
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Event:
    """A group of hidden events: the pin, the state that its when holds, and the sequence that
    brings the flop there with one unmeasured event of the same kind before the measured ones."""
    pin:      str
    kind:     str
    state:    tuple
    start:    tuple
    stored:   int
    events:   tuple
    measured: int

    @property
    def when(self):
        return when(dict(self.state))


def hidden_events(cell):
    """The flop's events that leave Q still, each as an Event: the clock's rise and fall with D
    equal to Q, its fall with D different from Q (the master flips), and D's toggles while the
    clock is low and while it is high."""
    clock, data = cell.clock, cell.ff["next_state"]
    output = next(iter(cell.outputs))
    found = []
    for level in (1, 0):
        found.append(Event(clock, "clock", ((data, level), (output, level)), ((clock, 0), (data, level)), level,
                           ((clock, 1), (clock, 0), (clock, 1), (clock, 0)), 2))
    for level in (1, 0):
        found.append(Event(clock, "flip", ((data, level), (output, 1 - level)), ((clock, 0), (data, 1 - level)),
                           1 - level, ((clock, 1), (data, level), (clock, 0), (data, 1 - level), (clock, 1),
                                       (data, level), (clock, 0)), 1))
    for level in (1, 0):
        found.append(Event(data, "data", ((clock, 0), (output, level)), ((clock, 0), (data, 0)), level,
                           ((data, 1), (data, 0), (data, 1), (data, 0)), 2))
    for level in (1, 0):
        found.append(Event(data, "data", ((clock, 1), (output, level)), ((clock, 0), (data, level)), level,
                           ((clock, 1), (data, 1 - level), (data, level), (data, 1 - level), (data, level)), 2))
    return found


def toggle(bench, tag, event, slew, light):
    """Control lines, result names and the hidden.Toggle of one hidden event group at one slew,
    whose measured edges hidden.tables reads."""
    output = next(iter(bench.cell.outputs))
    loads = {output: light}
    lines, edges = bench.sequence(slew, dict(event.start), list(event.events), loads, event.stored)
    run = hidden.Toggle(tag, event.pin, ((output, dict(event.state)[output]),), loads, tuple(edges[-event.measured:]))
    return hidden.measured(bench, lines, run)


# ------------------------------------------------------------------------------
# capacitance
# ------------------------------------------------------------------------------
def capacitance_runs(cell):
    """(pin, start, stored, events, the numbers of the pin's own edges) of each capacitance run:
    the clock in both captures (its first rise switches Q, the second does not), and D with the
    clock low and high, Q at either level."""
    clock, data = cell.clock, cell.ff["next_state"]
    found = []
    for level in (0, 1):
        found.append((clock, {clock: 0, data: level}, 1 - level,
                      [(clock, 1), (clock, 0), (clock, 1), (clock, 0)], [0, 1, 2, 3]))
    for level in (0, 1):
        found.append((data, {clock: 0, data: 0}, level, [(data, 1), (data, 0)], [0, 1]))
        found.append((data, {clock: 0, data: level}, level, [(clock, 1), (data, 1 - level), (data, level)], [1, 2]))
    return found


def capacitance_block(bench, tag, pin, start, stored, events, own, slew, load):
    output = next(iter(bench.cell.outputs))
    lines, edges = bench.sequence(slew, start, events, {output: load}, stored)
    node = bench.node(pin)
    names = []
    for number in own:
        edge = edges[number]
        until = edges[number + 1].start if number + 1 < len(edges) else edge.end
        lines.append(f"meas tran {tag}_q{number} integ i(v{node}) from={edge.start:.9g} to={until:.9g}")
        reads, wanted = power.settle_measures(f"{tag}_k{number}", edge)
        lines += reads
        names += [f"{tag}_q{number}"] + wanted
    return lines + ["destroy all"], names, [(number, edges[number]) for number in own]


def capacitance_values(bench, tag, measured, found, place=""):
    """[(edge, pF)] of the pin's own edges, and the largest settle figure. The source sinks charge
    on a rising edge, so its current integrates negative."""
    swing = bench.corner.vdd
    values, figures = [], []
    for number, edge in measured:
        figures.append(power.settled(bench, f"{tag}_k{number}", edge, found, f"{place}, input {edge.edge}"))
        charge = found[f"{tag}_q{number}"]
        farads = (-charge if edge.edge == "rise" else charge) / swing * 1e12
        if farads <= 0:
            raise KatraceError(f"{bench.cell.name}: input charge has the wrong sign{place}, {edge.edge} {farads:.4g} pF")
        values.append((edge.edge, farads))
    return values, max(figures)


# ------------------------------------------------------------------------------
# leakage in every stored state
# ------------------------------------------------------------------------------
def leakage_states(cell):
    """Every state of the clock, D and the stored value, as {pin: level} with the output."""
    clock, data = cell.clock, cell.ff["next_state"]
    output = next(iter(cell.outputs))
    return [{clock: c, data: d, output: q} for c, d, q in itertools.product((0, 1), repeat=3)]


def leakage_deck(bench, states):
    """A copy of the flop in each state, each on its own supplies and with its latch preset for
    the operating point. A nodeset does not hold the latch where ngspice falls back on gmin
    stepping (four of the eight copies at ff_n40C_1v95), and a preset left on adds its own
    current, so the preset is released and the supply currents are read after a long quiet
    transient, twice, to show that they settled."""
    cell, vdd = bench.cell, bench.corner.vdd
    output = next(iter(cell.outputs))
    blocks, reads = [], []
    for number, state in enumerate(states):
        nodes = {port: f"{bench.node(port)}_{number}" for port in bench.ports}
        blocks += [f"v{nodes[supply]} {nodes[supply]} 0 {vdd if supply in ('VPWR', 'VPB') else 0}"
                   for supply in SUPPLIES]
        blocks += [f"v{nodes[pin]} {nodes[pin]} 0 {state[pin] * vdd:.6g}" for pin in cell.inputs]
        blocks.append(f"x{number} {' '.join(nodes[port] for port in bench.ports)} {cell.name}")
        latch = f"x{number}.{cell.stored['high' if state[cell.clock] else 'low']}"
        blocks += [f"vpre_{number} pre_{number} 0 {state[output] * vdd:.6g}",
                   f"vgpre_{number} gpre_{number} 0 pwl(0 {PRESET_SIEMENS:g} {PRESET_OFF:.9g} {PRESET_SIEMENS:g} "
                   f"{PRESET_OFF + PRESET_EDGE:.9g} 0)",
                   f"bpre_{number} {latch} pre_{number} i = v({latch}, pre_{number}) * v(gpre_{number})"]
        for label, at in (("a", LEAK_EARLY), ("b", LEAK_READ)):
            reads += [f"meas tran {label}{supply.lower()}_{number} find i(v{nodes[supply]}) at={at:.9g}"
                      for supply in ("VPWR", "VPB")]
        reads.append(f"meas tran level_{number} find v({nodes[output]}) at={LEAK_READ:.9g}")
    return ngspice.deck("flop_leakage", models="\n".join(bench.models), netlist=bench.netlist.resolve(),
                        temp=bench.corner.temp, options=ngspice.DC_OPTIONS, instances="\n".join(blocks),
                        stop=f"{LEAK_STOP:.9g}", reads="\n".join(reads))


def leakage_names(states):
    return [f"{label}{supply}_{number}" for number in range(len(states)) for label in "ab"
            for supply in ("vpwr", "vpb")] + [f"level_{number}" for number in range(len(states))]


def leakage_values(bench, states, found):
    """[(when, nW)] of every state, after checking that each copy holds its state and that its
    supply current settled."""
    vdd = bench.corner.vdd
    output = next(iter(bench.cell.outputs))
    result = []
    for number, state in enumerate(states):
        level = found[f"level_{number}"]
        if abs(level - state[output] * vdd) > SETTLED * vdd:
            raise KatraceError(f"{bench.cell.name}: state {when(state)} holds {output} at {level:.4g} V, not the "
                               f"stored level it was preset to")
        early, late = (-vdd * (found[f"{label}vpwr_{number}"] + found[f"{label}vpb_{number}"]) for label in "ab")
        if abs(late - early) > max(LEAK_SETTLED * abs(late), 1e-16):
            raise KatraceError(f"{bench.cell.name}: state {when(state)} draws {early * 1e9:.5g} nW at "
                               f"{LEAK_EARLY * 1e9:g} ns and {late * 1e9:.5g} nW at {LEAK_READ * 1e9:g} ns, not settled")
        if late < 0:
            raise KatraceError(f"{bench.cell.name}: state {when(state)} returns {late:.4g} W to the supplies")
        result.append((when(state), late * 1e9))
    return result


# ------------------------------------------------------------------------------
# constraints
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Probe:
    """One probe of a constraint search: its tag, its offset and the level that Q must store.
    offset is the data edge's lead on the clock for setup and its lag behind the clock for hold,
    both between the 50% crossings, in s."""
    tag:      str
    offset:   float
    expected: int


def bracket(bench, clock_slew, data_slew):
    """Half-width of a search's full bracket in s: both ramps' halves and a margin."""
    return (bench.ramp(clock_slew, "rise") + max(bench.ramp(data_slew, edge) for edge in ("rise", "fall"))) / 2 + MARGIN


def start(bench, kind, edge, clock_slew, data_slew):
    """Times of a probe's start in s: the capture's clock rise, the start and end of its fall
    (low), D's move where hold needs one (None for setup), and the time at which the probed
    edge's bracket opens."""
    rise, fall = bench.ramp(clock_slew, "rise"), bench.ramp(clock_slew, "fall")
    times = {"rise": FIRST, "fall": FIRST + rise + CAPTURE_HIGH, "move": None}
    times["low"] = times["fall"] + fall
    opens = times["low"] + CAPTURE_REST
    if kind == "hold_rising":
        # D moves against the probed edge, to the level that the probe stores.
        times["move"] = opens
        opens += bench.ramp(data_slew, "fall" if edge == "rise" else "rise") + DATA_REST
    times["opens"] = opens
    return times


def probe(bench, tag, kind, edge, clock_slew, data_slew, offset, window, load):
    """Control lines, result names and the probe of one transient of a constraint search. Setup
    stores the data edge's new level, with Q starting at the old one. Hold stores D's level before
    its edge, with Q starting at the other. Each starts from a capture of Q's first level
    (start()). The window closes window s after the probed clock crossing."""
    cell, vdd = bench.cell, bench.corner.vdd
    clock, data = cell.clock, cell.ff["next_state"]
    output = next(iter(cell.outputs))
    rising = edge == "rise"
    before = 0 if rising else 1
    expected = 1 - before if kind == "setup_rising" else before
    clock_ramp, data_ramp = bench.ramp(clock_slew, "rise"), bench.ramp(data_slew, edge)
    times = start(bench, kind, edge, clock_slew, data_slew)
    # The data edge's ramp starts no earlier than the bracket opens, also where the offset
    # reaches beyond this point's own bracket, as a reference shared over data slews does.
    span = max(bracket(bench, clock_slew, data_slew), abs(offset))
    centre = times["opens"] + span + data_ramp / 2 + clock_ramp / 2
    middle = centre - offset if kind == "setup_rising" else centre + offset
    read = centre + window
    stop = float(f"{read + max(1e-3 * read, 1e-12):.9g}")
    clock_start, data_start = centre - clock_ramp / 2, middle - data_ramp / 2
    clock_points = [(0, 0), (times["rise"], 0), (times["rise"] + clock_ramp, vdd), (times["fall"], vdd),
                    (times["low"], 0), (clock_start, 0),
                    (clock_start + clock_ramp, vdd), (max(stop, clock_start + clock_ramp) + 1e-9, vdd)]
    level = 1 - expected
    data_points = [(0, level * vdd)]
    if times["move"] is not None:
        move = bench.ramp(data_slew, "rise" if before else "fall")
        data_points += [(times["move"], level * vdd), (times["move"] + move, before * vdd)]
    data_points += [(data_start, before * vdd), (data_start + data_ramp, (1 - before) * vdd),
                    (max(stop, data_start + data_ramp) + 1e-9, (1 - before) * vdd)]
    lines = [f"alter @v{bench.node(pin)}[pwl] = [ " + " ".join(f"{t:.9g} {v:.6g}" for t, v in points) + " ]"
             for pin, points in ((clock, clock_points), (data, data_points))]
    lines.append(f"alter cl_{bench.node(output)} = {load * 1e-12:.6g}")
    lines += bench.preset(level, stop)
    lines.append(f"tran {stop / FIRST_STEP:.6g} {stop:.6g} 0 {stop / LARGEST_STEP:.6g}")
    out_edge = "rise" if expected else "fall"
    threshold = bench.level("output_threshold", out_edge)
    lines += [f"meas tran {tag}_d trig v({bench.node(clock)}) val={bench.level('input_threshold', 'rise'):.6g} rise=2 "
              f"targ v({bench.node(output)}) val={threshold:.6g} {out_edge}=last",
              f"meas tran {tag}_a find v({bench.node(output)}) at={ngspice.before(clock_start):.9g}",
              f"meas tran {tag}_q find v({bench.node(output)}) at={read:.9g}", "destroy all"]
    return lines, [f"{tag}_d", f"{tag}_a", f"{tag}_q"], Probe(tag, offset, expected)


def stored(level, expected, vdd):
    """Whether Q has come within the storing share of the expected rail."""
    return level >= STORING * vdd if expected else level <= (1 - STORING) * vdd


def outcome(run, found, vdd, reference, place=""):
    """(passed, stored, delay in s) of one probe. Q must lie at the level it starts from just
    before the probed clock edge. A probe that does not store fails, whether or not Q crossed,
    and one that stores fails where its CLK to Q delay exceeds the reference by more than
    PUSHOUT."""
    first = found[f"{run.tag}_a"]
    if abs(first - (1 - run.expected) * vdd) > SETTLED * vdd:
        raise KatraceError(f"Q lies at {first:.4g} V before the probed clock edge, not at "
                           f"{(1 - run.expected) * vdd:.4g} V{place}")
    level = found[f"{run.tag}_q"]
    kept = stored(level, run.expected, vdd)
    delay = found.get(f"{run.tag}_d")
    if not kept:
        return False, False, delay
    if delay is None:
        raise KatraceError(f"Q lies at {level:.4g} V as the window closes but never crossed its threshold{place}")
    if reference is None:
        return True, True, delay
    return delay <= (1 + PUSHOUT) * reference, True, delay


def guess(value, margin, far):
    """A narrow bracket (low, high) in s around a value that neighbours give, margin on either
    side, or None where it does not lie inside the full bracket of half-width far."""
    low, high = value - margin, value + margin
    if margin <= 0 or low <= -far or high >= far:
        return None
    return low, high


@dataclass
class Search:
    """A bisection on the offset of one constraint point, low failing and high passing. The
    reference probe puts the data edge at far, the distant end of the full bracket, with the
    reference window. Without a guess its pass stands for the full bracket's passing end, and the
    failing end -far is probed next. With a guess (low, high), both of its ends are probed in
    the next round, and where either does not keep its sense the search takes up the full
    bracket, so that a bad guess costs probes and never changes the value. Then the bracket is
    halved until it is no wider than resolution. The value is its passing end. A reference
    given at the start is shared with other points (shared), and the full bracket then probes
    its own far end with the window of three reference delays."""
    far:        float
    guess:      tuple | None = None
    resolution: float = RESOLUTION
    reference:  float | None = None
    stage:      str = "reference"
    low:        float = 0.0
    high:       float = 0.0
    probes:     int = 0
    fell_back:  bool = False
    shared:     bool = False

    def __post_init__(self):
        self.shared = self.reference is not None and self.stage == "reference"
        if self.shared:
            # A shared reference: the narrow bracket's ends come first, or else the full bracket's
            # own far end, which the reference probe did not try at this point's data slew.
            self.stage = "ends" if self.guess else "far"
        if self.far <= 0 or self.resolution <= 0:
            raise KatraceError(f"a search needs a positive bracket and resolution, not {self.far:.4g} and "
                               f"{self.resolution:.4g} s")
        if self.guess is not None and not -self.far < self.guess[0] < self.guess[1] < self.far:
            raise KatraceError(f"the guess {self.guess[0] * 1e9:.4g} to {self.guess[1] * 1e9:.4g} ns does not lie "
                               f"inside the full bracket of {self.far * 1e9:.4g} ns either side")
        self.low, self.high = -self.far, self.far

    @property
    def done(self):
        return self.stage == "done"

    def next(self):
        """[(offset, window in multiples of the reference, or None for the reference window)] of
        the next round's probes."""
        if self.done:
            raise KatraceError("the search has ended")
        if self.stage == "reference":
            return [(self.far, None)]
        if self.stage == "ends":
            return [(self.guess[0], WINDOW), (self.guess[1], WINDOW)]
        if self.stage == "far":
            return [(self.far, WINDOW)]
        if self.stage == "failing":
            return [(self.low, WINDOW)]
        return [((self.low + self.high) / 2, WINDOW)]

    def take(self, outcomes, place=""):
        """Take the round's [(passed, delay)] in the order of next()."""
        wanted = len(self.next())
        if len(outcomes) != wanted:
            raise KatraceError(f"the search's round needs {wanted} outcomes, not {len(outcomes)}{place}")
        self.probes += wanted
        if self.stage == "reference":
            passed, delay = outcomes[0]
            if not passed:
                raise KatraceError(f"the bracket holds no change of outcome: the data edge {self.far * 1e9:.4g} ns "
                                   f"from the clock is not stored{place}")
            self.reference = delay
            self.stage = "ends" if self.guess else "failing"
            return
        if self.stage == "far":
            if not outcomes[0][0]:
                raise KatraceError(f"the bracket holds no change of outcome: the data edge {self.far * 1e9:.4g} ns "
                                   f"from the clock does not pass{place}")
            self.stage = "failing"
            return
        if self.stage == "ends":
            (low_passed, _), (high_passed, _) = outcomes
            if low_passed or not high_passed:
                # The full bracket's far end is probed first where the reference was shared.
                self.fell_back, self.stage = True, "far" if self.shared else "failing"
                return
            self.low, self.high = self.guess
        elif self.stage == "failing":
            if outcomes[0][0]:
                raise KatraceError(f"the bracket holds no change of outcome: the data edge {self.low * 1e9:.4g} ns "
                                   f"from the clock passes too{place}")
        else:
            middle = (self.low + self.high) / 2
            if outcomes[0][0]:
                self.high = middle
            else:
                self.low = middle
        # A relative 1e-9 lets a bracket that halves to the resolution exactly end there, where the
        # floating-point difference of its ends lies a rounding error above it.
        self.stage = "done" if self.high - self.low <= self.resolution * (1 + 1e-9) else "halving"

    @property
    def value(self):
        if not self.done:
            raise KatraceError("the search has not ended")
        return self.high


def missed(error, rounds):
    """Figures of a constraint table that still misses after its last round, in ps and ns."""
    miss, _, clock, data, simulated, interpolated = error.worst
    return {"miss_ps": miss * 1e3, "bound_ps": error.bound * 1e3, "clock_slew": clock, "data_slew": data,
            "simulated_ns": simulated, "interpolated_ns": interpolated, "rounds": rounds}


# ------------------------------------------------------------------------------
# rounds
# ------------------------------------------------------------------------------
class FlopWork(Rounds):
    """The rounds of a flop at one corner, with the same plan(), take() and result() as Work."""

    def __init__(self, job):
        self.job = job
        self.seconds = 0.0
        self.cell = cell_set()[job["cell"]]
        self.corner = corners.corner(job["corner"])
        facts = job["facts"]
        self.index = facts["index"][self.cell.name]
        self.bench = FlopBench(self.cell, self.corner, facts, Path(job["netlist"]), job["models"], tuple(job["ports"]))
        for phase, node in self.cell.stored.items():
            if f" {node} " not in f" {Path(job['netlist']).read_text()} ".replace("\n", " "):
                raise KatraceError(f"{self.cell.name}: the stored node {node} ({phase} clock) is no net of the netlist")
        self.light = self.index["load"][0]
        self.output = next(iter(self.cell.outputs))
        rounds = job.get("rounds", ROUNDS)
        self.round, self.transients, self.decks, self.planned = 0, 0, 0, 0
        self.timing = Refiner(self.index["slew"], self.index["load"], rounds=rounds,
                              bounds={name: POWER_BOUND for name in power.POWER})
        self.runs, self.study, self.lead, self.timed = {}, {}, {}, False
        self.hidden = [{"event": event, "refiner": Refiner1D(self.index["slew"], rounds=rounds, bound=HIDDEN_BOUND),
                        "done": False} for event in hidden_events(self.cell)]
        self.read_back = job.get("constraints")
        self.searches, self.constraints, self.references = {}, {}, {}
        if not self.read_back:
            index = facts["constraint"].get(self.cell.name)
            if not index:
                raise KatraceError(f"the kit's Liberty gives {self.cell.name} no constraint index")
            for kind, table in itertools.product(KINDS, TABLES):
                self.constraints[(kind, table)] = {
                    "refiner": Refiner(index["related"], index["constrained"],
                                       rounds=job.get("constraint_rounds", CONSTRAINT_ROUNDS)), "done": False,
                    "points": 0, "references": 0, "seconds": 0.0}
        self.capacitances, self.leakage, self.states = {}, None, None
        self.settle = {}

    # ------------------------------------------------------------------------------
    # planning
    # ------------------------------------------------------------------------------
    def plan(self):
        units = []
        if self.round == 0:
            units += self.study_units() + self.capacitance_units() + [self.leakage_unit()]
        elif not self.timed:
            units += self.capture_units()
        for number, entry in enumerate(self.hidden):
            if not entry["done"]:
                for slew in entry["refiner"].wanted():
                    tag = f"h{number}_{len(units)}"
                    lines, names, run = toggle(self.bench, tag, entry["event"], slew, self.light)
                    units.append(Unit("hidden", (number, slew), lines, names, run))
        units += self.probe_units()
        self.planned += sum(unit.count for unit in units)
        return units

    def study_units(self):
        slew, load = key(self.index["slew"][len(self.index["slew"]) // 2]), key(self.light)
        units = []
        for data in (1, 0):
            for lead in (False, True):
                tag = f"s{data}_{int(lead)}"
                lines, names, run = capture(self.bench, tag, data, slew, load, lead)
                units.append(Unit("study", (data, lead, (slew, load)), lines, names, run))
        return units

    def capture_units(self):
        units = []
        for point in self.timing.wanted():
            for data in (1, 0):
                if data in self.runs.get(point, {}):
                    continue
                tag = f"p{len(units)}"
                lines, names, run = capture(self.bench, tag, data, point[0], point[1], self.lead[data])
                units.append(Unit("capture", (data, point), lines, names, run))
        return units

    def capacitance_units(self):
        slew = self.index["slew"][len(self.index["slew"]) // 2]
        load = self.index["load"][len(self.index["load"]) // 2]
        self.capacitance_point = {"slew": slew, "load": load}
        units = []
        for pin, start, stored_level, events, own in capacitance_runs(self.cell):
            tag = f"c{len(units)}"
            lines, names, measured = capacitance_block(self.bench, tag, pin, start, stored_level, events, own, slew, load)
            units.append(Unit("capacitance", (pin, tag), lines, names, measured))
        return units

    def leakage_unit(self):
        self.states = leakage_states(self.cell)
        names = leakage_names(self.states)
        return Unit("leakage", (), [], names, deck=leakage_deck(self.bench, self.states), count=0)

    def probe_units(self):
        """Each table's reference probes for clock slews that have none yet, and the next probes of
        every search whose clock slew has its reference. A point waits for its reference."""
        units = []
        for (kind, table), entry in self.constraints.items():
            if entry["done"]:
                continue
            edge = "rise" if table == "rise_constraint" else "fall"
            refiner = entry["refiner"]
            asked = set()
            for point in refiner.wanted():
                search = self.searches.get((kind, table, point))
                if search is None:
                    reference = self.references.get((kind, table, point[0]))
                    if reference is None:
                        if point[0] not in asked:
                            asked.add(point[0])
                            tag = f"b{len(units)}"
                            data = (min(refiner.loads), max(refiner.loads))
                            far = bracket(self.bench, point[0], data[1])
                            lines, names, run = probe(self.bench, tag, kind, edge, point[0], data[0], far, REFERENCE,
                                                      self.light)
                            units.append(Unit("reference", (kind, table, point[0]), lines, names, run,
                                              optional=[f"{tag}_d"]))
                        continue
                    search = self.searches[(kind, table, point)] = self.search(refiner, point, reference)
                    entry["points"] += 1
                if search.done:
                    continue
                for number, (offset, window) in enumerate(search.next()):
                    seconds = REFERENCE if window is None else window * search.reference
                    tag = f"b{len(units)}"
                    lines, names, run = probe(self.bench, tag, kind, edge, point[0], point[1], offset, seconds,
                                              self.light)
                    units.append(Unit("probe", (kind, table, point, number), lines, names, run,
                                      optional=[f"{tag}_d"]))
        return units

    def search(self, refiner, point, reference):
        """A point's search with its clock slew's reference: on the full bracket in the table's
        first round, and from then on from a narrow bracket around the value that the table
        interpolates there."""
        far = bracket(self.bench, point[0], point[1])
        if refiner.round == 0 or refiner.last is None:
            return Search(far, reference=reference)
        value = bilinear(refiner.slews, refiner.loads, refiner.table("constraint"), *point) * 1e-9
        return Search(far, guess(value, max(GUESS_FLOOR, refiner.last[0] * 1e-9), far), reference=reference)

    # ------------------------------------------------------------------------------
    # results
    # ------------------------------------------------------------------------------
    def take(self, units, found):
        name = f"{self.cell.name} at {self.corner.name}"
        rounds = {}
        for unit in units:
            self.transients += unit.count
            if unit.kind in ("study", "capture"):
                data, point = unit.key[0], unit.key[-1]
                where = f" for CLK to {self.output} storing D = {data} at slew {point[0]:.6g} ns, load {point[1]:.6g} pF"
                values = capture_values(self.bench, unit.run, found, where + unit.place)
                self.note("capture", values.pop("settle"), where)
                if unit.kind == "study":
                    self.study.setdefault(data, {})[unit.key[1]] = (point, values)
                else:
                    self.runs.setdefault(point, {})[data] = values
            elif unit.kind == "hidden":
                number, slew = unit.key
                event = self.hidden[number]["event"]
                where = f" for {event.pin} when {event.when} at slew {slew:.6g} ns"
                values = hidden.tables(self.bench, unit.run, found, where + unit.place)
                self.note("hidden", values.pop("settle"), where)
                self.hidden[number]["refiner"].take({slew: values})
            elif unit.kind == "capacitance":
                pin, tag = unit.key
                values, figure = capacitance_values(self.bench, tag, unit.run, found, f" on {pin}{unit.place}")
                self.note("capacitance", figure, f" on {pin}")
                self.capacitances.setdefault(pin, []).extend(values)
            elif unit.kind == "leakage":
                self.leakage = leakage_values(self.bench, self.states, found)
            elif unit.kind == "reference":
                kind, table, clock = unit.key
                where = (f" in the {kind} {table} reference at clock slew {clock:.6g} ns, offset "
                         f"{unit.run.offset * 1e9:.6g} ns{unit.place}")
                passed, _, delay = outcome(unit.run, found, self.corner.vdd, None, where)
                if not passed:
                    raise KatraceError(f"{name}: the data edge {unit.run.offset * 1e9:.4g} ns from the clock is not "
                                       f"stored{where}")
                self.references[(kind, table, clock)] = delay
                self.constraints[(kind, table)]["references"] += 1
                self.constraints[(kind, table)]["seconds"] += unit.seconds
            elif unit.kind == "probe":
                kind, table, point, number = unit.key
                where = (f" in the {kind} {table} search at clock slew {point[0]:.6g} ns, data slew {point[1]:.6g} ns, "
                         f"offset {unit.run.offset * 1e9:.6g} ns{unit.place}")
                search = self.searches[(kind, table, point)]
                passed, _, delay = outcome(unit.run, found, self.corner.vdd, search.reference, where)
                rounds.setdefault((kind, table, point), []).append((number, (passed, delay), where))
                self.constraints[(kind, table)]["seconds"] += unit.seconds
        for (kind, table, point), taken in rounds.items():
            taken.sort(key=lambda item: item[0])
            try:
                self.searches[(kind, table, point)].take([result for _, result, _ in taken], taken[-1][2])
            except KatraceError as error:
                raise KatraceError(f"{name}: {error}") from None
        if self.round == 0:
            self.decide_leads()
        elif not self.timed:
            self.judge()
        for entry in self.hidden:
            if not entry["done"]:
                try:
                    entry["done"] = entry["refiner"].step()
                except KatraceError as error:
                    raise KatraceError(f"{name}, hidden power of {entry['event'].pin} when {entry['event'].when}: "
                                       f"{error}") from None
        for (kind, table), entry in self.constraints.items():
            if entry["done"]:
                continue
            wanted = entry["refiner"].wanted()
            searches = [self.searches.get((kind, table, point)) for point in wanted]
            if all(search is not None and search.done for search in searches):
                entry["refiner"].take({point: {"constraint": search.value * 1e9}
                                       for point, search in zip(wanted, searches)})
                try:
                    entry["done"] = entry["refiner"].step()
                except Missed as error:
                    # The table is left out of the library and listed, and the rest of the cell is written.
                    entry["done"], entry["missed"] = True, missed(error, entry["refiner"].rounds)
                except KatraceError as error:
                    raise KatraceError(f"{name}, {kind} {table}: {error}") from None
        self.round += 1

    def decide_leads(self):
        for data, runs in self.study.items():
            (point, plain), (_, led) = runs[False], runs[True]
            name = "rise_power" if data else "fall_power"
            self.lead[data] = needs_lead(plain, led, (name,))
            values = dict(plain)
            if self.lead[data]:
                values[name] = led[name]
            self.runs.setdefault(point, {})[data] = values

    def judge(self):
        points = self.timing.wanted()
        merged = {}
        for point in points:
            runs = self.runs[point]
            merged[point] = {**runs[0], **runs[1]}
        try:
            self.timing.take(merged)
            self.timed = self.timing.step()
        except KatraceError as error:
            raise KatraceError(f"{self.cell.name} at {self.corner.name}, CLK to {self.output}: {error}") from None

    # ------------------------------------------------------------------------------
    # stored tables
    # ------------------------------------------------------------------------------
    def result(self):
        cell, corner = self.cell, self.corner
        clock, data = cell.clock, cell.ff["next_state"]
        refiner = self.timing
        pins = {}
        for pin in cell.inputs:
            values = self.capacitances[pin]
            rise = max(farads for edge, farads in values if edge == "rise")
            fall = max(farads for edge, farads in values if edge == "fall")
            groups = []
            for entry in self.hidden:
                event = entry["event"]
                if event.pin != pin:
                    continue
                slews = entry["refiner"].slews
                tables = {}
                for name in power.POWER:
                    if name in entry["refiner"].known[slews[0]]:
                        tables[name] = {"index_1": slews, "values": entry["refiner"].table(name)}
                    else:
                        # The clock's rise with D different from Q switches Q, whose group holds its energy.
                        tables[name] = {"index_1": slews, "values": [0.0] * len(slews)}
                groups.append({"when": event.when, "kind": event.kind, "tables": tables})
            pins[pin] = {"direction": "input", "rise_capacitance": rise, "fall_capacitance": fall,
                         "capacitance": max(rise, fall), "max_transition": max(self.index["slew"]), "power": groups}
        pins[clock]["clock"] = True
        pins[data]["constraints"] = self.constraint_groups()
        pins[self.output] = {"direction": "output", "function": cell.outputs[self.output],
                             "max_capacitance": max(self.index["load"])}
        arc = {"output": self.output, "related": clock, "sense": "non_unate", "when": None, "type": "rising_edge",
               "states": [f"{data}", f"!{data}"],
               "tables": {name: {"index_1": refiner.slews, "index_2": refiner.loads, "values": refiner.table(name)}
                          for name in TIMING},
               "power": [{"when": None, "states": [f"{data}", f"!{data}"],
                          "tables": {name: {"index_1": refiner.slews, "index_2": refiner.loads,
                                            "values": refiner.table(name)} for name in power.POWER}}],
               "lead": [{"when": f"{data}" if level else f"!{data}", "lead": self.lead[level],
                         "moved": moved(self.study[level][False][1], self.study[level][True][1], (name,))}
                        for level, name in ((1, "rise_power"), (0, "fall_power"))],
               "rounds": refiner.round}
        result = {
            "cell": cell.name, "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp,
            "area": self.job["area"], "ff": dict(cell.ff), "pins": pins,
            "leakage": [{"when": text, "value": value} for text, value in self.leakage],
            "cell_leakage_power": sum(value for _, value in self.leakage) / len(self.leakage),
            "arcs": [arc],
            "capacitance_point": self.capacitance_point,
            "runs": {"transients": self.transients, "decks": self.decks},
            "settle": self.settle,
        }
        readback.store(result, self.job["build"])
        left_out = [(data, group["type"], table, figures) for group in pins[data]["constraints"]
                    for table, figures in group.get("left_out", {}).items()]
        costs = [(group["type"], table, figures) for group in pins[data]["constraints"]
                 for table, figures in sorted(group.get("cost", {}).items())]
        return {"cell": cell.name, "corner": corner.name, "transients": self.transients, "decks": self.decks,
                "rounds": self.round, "seconds": self.seconds, "left_out": left_out, "costs": costs}

    def constraint_groups(self):
        """The setup and hold groups, bisected here or read back with the rest of a stored library."""
        if self.read_back:
            return self.read_back
        groups = []
        for kind in KINDS:
            tables, cost, left_out = {}, {}, {}
            for table in TABLES:
                entry = self.constraints[(kind, table)]
                refiner = entry["refiner"]
                if "missed" in entry:
                    left_out[table] = entry["missed"]
                else:
                    tables[table] = {"index_1": refiner.slews, "index_2": refiner.loads,
                                     "values": refiner.table("constraint")}
                searches = [search for (k, t, _), search in self.searches.items() if (k, t) == (kind, table)]
                cost[table] = {"points": entry["points"], "references": entry["references"],
                               "probes": sum(search.probes for search in searches) + entry["references"],
                               "rounds": refiner.round, "seconds": round(entry["seconds"], 3),
                               "guessed": sum(search.guess is not None for search in searches),
                               "fell_back": sum(search.fell_back for search in searches)}
            groups.append({"type": kind, "related": self.cell.clock, "tables": tables, "cost": cost,
                           "left_out": left_out})
        return groups
