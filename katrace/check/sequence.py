# ------------------------------------------------------------------------------
# sequence.py  own check of a flop's events over one sequence
# ------------------------------------------------------------------------------
import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from katrace import KatraceError, liberty, ngspice
from katrace.characterise.arcs import when
from katrace.characterise.bench import LEAD, SETTLE_BASE, SETTLE_OHMS, SETTLE_PAD, SETTLED, Edge
from katrace.characterise.grid import bilinear, linear
from katrace.characterise.power import METER, balance, checked, meters, settle_marks, settle_measures
from katrace.check.common import arguments, prepare
from katrace.check.power import ramp
from katrace.function import evaluate, parse, pins_of
from katrace.kit import read_subckts, unquote

CELL   = "sky130_fd_sc_hd__dfxtp_1"
CLOCK  = "CLK"
DATA   = "D"
OUTPUT = "Q"

# Bound of the specification on the whole sequence's energy
BOUND_PCT = 5.0

# Slew of every edge in ns and Q's load in pF. Each must lie inside the index of every table
# that the sequence reads and keep CLEARANCE of its interval from both of its ends. Both lie
# between 15% and 85% of the way through an interval of each corner's index, and through
# either half of it, which one round of refinement makes.
SLEW      = 0.17
LOAD      = 0.018
CLEARANCE = 0.1

# First and largest time step, as shares of one stretch
FIRST_STEP   = 1000
LARGEST_STEP = 2.5

# The transient runs on past the last stretch by this share of it, since ngspice finds
# nothing at the stop itself.
OVERRUN = 0.1

# Edges of each clock cycle in order. The clock starts low and D high, and the first rise
# writes the stored value before anything is measured. D moves while the clock is low, while
# it is high, and in two cycles not at all.
START      = {CLOCK: 0, DATA: 1}
CYCLES     = ("CLK+ CLK-",
              "D- CLK+ D+ CLK-",
              "CLK+ CLK-",
              "CLK+ D- CLK-",
              "CLK+ CLK-",
              "D+ D- CLK+ CLK-",
              "D+ CLK+ CLK-",
              "D- D+ CLK+ D- D+ CLK-",
              "D- CLK+ D+ D- CLK-")
UNMEASURED = 1

KINDS = {"clk_rise_q_rise":      "CLK rises and Q rises",
         "clk_rise_q_fall":      "CLK rises and Q falls",
         "clk_rise_hold_high":   "CLK rises with D and Q high",
         "clk_rise_hold_low":    "CLK rises with D and Q low",
         "clk_fall_hold_high":   "CLK falls with D and Q high",
         "clk_fall_hold_low":    "CLK falls with D and Q low",
         "clk_fall_master_rise": "CLK falls with D high and Q low",
         "clk_fall_master_fall": "CLK falls with D low and Q high",
         "d_rise_clk_low":       "D rises while CLK is low",
         "d_fall_clk_low":       "D falls while CLK is low",
         "d_rise_clk_high":      "D rises while CLK is high",
         "d_fall_clk_high":      "D falls while CLK is high"}

FIELDS = ["number", "kind", "pin", "edge", "start_ns", "stretch_ns", "before", "after", "groups", "table_fj",
          "load_fj", "leakage_fj", "replay_fj", "ngspice_fj", "leakage_nw", "standing_nw", "settle_fj"]


@dataclass
class Event:
    """One edge of the sequence: the pin, rise or fall, the levels of CLK, D and Q before and after
    it, its kind (None for an unmeasured edge) and its stretch from the start of its ramp to the
    start of the next edge, in s."""
    number: int
    pin:    str
    edge:   str
    before: dict
    after:  dict
    kind:   str | None = None
    start:  float = 0.0
    ramp:   float = 0.0
    end:    float = 0.0

    @property
    def stretch(self):
        return self.end - self.start

    def window(self):
        """The stretch as a characteriser's edge, whose settle marks close it."""
        return Edge(self.edge, 0.0, self.start, self.start + self.ramp, self.end)


@dataclass
class Flop:
    """What the replay reads from a library: the cell's power groups, its leakage groups as
    (when, nW), the header and the unit scales."""
    name:    str
    groups:  list
    leakage: list
    header:  dict
    scale:   dict


@dataclass(frozen=True)
class Term:
    """One table that a tool reads for an event, its label and its value at the event in pJ."""
    label: str
    value: float


# ------------------------------------------------------------------------------
# the sequence
# ------------------------------------------------------------------------------
def kind(pin, edge, before):
    if pin == DATA:
        return f"d_{edge}_clk_{'high' if before[CLOCK] else 'low'}"
    if before[DATA] == before[OUTPUT]:
        return f"clk_{edge}_hold_{'high' if before[DATA] else 'low'}"
    if edge == "rise":
        return f"clk_rise_q_{'rise' if before[DATA] else 'fall'}"
    return f"clk_fall_master_{'rise' if before[DATA] else 'fall'}"


def events(cycles=CYCLES, start=START, unmeasured=UNMEASURED):
    """Every edge of the sequence in order, the unmeasured ones first and without a kind."""
    state = {CLOCK: start[CLOCK], DATA: start[DATA], OUTPUT: None}
    found = []
    for cycle in cycles:
        for word in cycle.split():
            pin, level = word[:-1], {"+": 1, "-": 0}.get(word[-1:])
            if pin not in (CLOCK, DATA) or level is None:
                raise KatraceError(f"cannot read edge {word!r} of the sequence")
            if state[pin] == level:
                raise KatraceError(f"edge {len(found)} ({word}) finds {pin} already at that level")
            after = {**state, pin: level}
            if pin == CLOCK and level:
                after[OUTPUT] = state[DATA]
            counted = len(found) >= unmeasured
            if counted and state[OUTPUT] is None:
                raise KatraceError(f"edge {len(found)} ({word}) is measured before the stored value is written")
            edge = "rise" if level else "fall"
            found.append(Event(len(found), pin, edge, dict(state), after, kind(pin, edge, state) if counted else None))
            state = after
    if not any(event.kind for event in found):
        raise KatraceError("the sequence measures no edge")
    return found


def timed(sequence, header, scale, slew, load):
    """The sequence with each edge's start, ramp and end in s. Every edge ramps at slew (ns) and is
    followed by the characteriser's settle for the load (pF), the same for every edge."""
    ramps = {edge: ramp(header, slew * 1e-9 / scale["time"], edge) * scale["time"] for edge in ("rise", "fall")}
    wait = 2 * max(ramps.values()) + SETTLE_OHMS * (load * 1e-12 + SETTLE_PAD) + SETTLE_BASE
    at = LEAD
    for event in sequence:
        event.start, event.ramp = at, ramps[event.edge]
        at = float(f"{at + event.ramp + wait:.9g}")
        event.end = at
    return sequence


def counted(sequence):
    return [event for event in sequence if event.kind]


def pwl(pin, pairs):
    words = [f"{t:.9g} {v:.6g}" for t, v in pairs]
    lines = [f"v{pin.lower():<5} {pin.lower():<5} 0  pwl({words[0]}"]
    lines += ["+ " + " ".join(words[at:at + 6]) for at in range(1, len(words), 6)]
    return "\n".join(lines) + " )"


def sources(sequence, vdd, stop):
    """Source lines of CLK and D. The start and the end of every ramp and the settle marks of every
    measured stretch are breakpoints of both, so that a time step lands wherever a meter is read."""
    marks = {event.number: settle_marks(event.window())[:2] for event in counted(sequence)}
    lines = []
    for pin in (CLOCK, DATA):
        level = START[pin] * vdd
        pairs = [(0.0, level)]
        for event in sequence:
            pairs += [(at, level) for at in marks.get(event.number - 1, ())]
            pairs.append((event.start, level))
            if event.pin == pin:
                level = event.after[pin] * vdd
            pairs.append((event.start + event.ramp, level))
        last = sequence[-1]
        pairs += [(at, level) for at in marks[last.number]] + [(last.end, level), (stop, level)]
        lines.append(pwl(pin, pairs))
    return lines


def reads(sequence):
    """Control lines and result names of every meter and level read: VPWR and VPB's meter, the
    balance meter and Q at the start of each measured edge and at the end, and the settle marks of
    each measured stretch."""
    chosen = counted(sequence)
    points = [(f"a{event.number}", ngspice.before(event.start)) for event in chosen]
    points.append(("z", ngspice.before(chosen[-1].end)))
    lines, names = [], []
    for name, at in points:
        for meter, node in (("qs", "qs"), ("qr", "qr"), ("q", OUTPUT.lower())):
            lines.append(f"meas tran {name}_{meter} find v({node}) at={at:.9g}")
            names.append(f"{name}_{meter}")
    for event in chosen:
        more, named = settle_measures(f"k{event.number}", event.window())
        lines += more
        names += named
    return lines, names


def deck(sequence, header_path, netlist, cell, ports, vdd, load):
    last = sequence[-1]
    stop = float(f"{last.end + OVERRUN * last.stretch:.9g}")
    stretch = last.stretch
    lines, names = reads(sequence)
    text = ngspice.deck("sequence", header=header_path, netlist=Path(netlist).resolve(), options=ngspice.OPTIONS,
                        vdd=vdd, inputs="\n".join(sources(sequence, vdd, stop)),
                        ports=" ".join(port.lower() for port in ports), cell=cell,
                        loads=f"cl_{OUTPUT.lower():<4} {OUTPUT.lower():<5} vgnd  {load * 1e-12:.6g}",
                        meters="\n".join(meters([CLOCK.lower(), DATA.lower()])),
                        tran=f"tran {stretch / FIRST_STEP:.6g} {stop:.9g} 0 {stretch / LARGEST_STEP:.6g}",
                        measures="\n".join(lines))
    return text, names


# ------------------------------------------------------------------------------
# the library
# ------------------------------------------------------------------------------
def read(path, cell=CELL, parsed=None):
    """A cell's groups, leakage and units from a library, parsed already where given."""
    parsed = parsed if parsed is not None else liberty.parse(path)
    try:
        library = liberty.read(path, parsed)
        unit = unquote(parsed.get("leakage_power_unit") or "").lower()
        if unit not in liberty.LEAKAGE:
            raise KatraceError(f"{path}: leakage_power_unit {unit or 'missing'} is not one katrace reads")
        groups = [group for group in parsed.get_groups("cell") if unquote(group.args[0]) == cell]
        if len(groups) != 1:
            raise KatraceError(f"{path} holds {len(groups)} cells named {cell}")
        leakage = []
        for group in groups[0].get_groups("leakage_power"):
            text = unquote(group.get("when") or "") or None
            if group.get("value") is None:
                raise KatraceError(f"{path}: {cell} has a leakage_power group when {text} without a value")
            leakage.append((text, float(group.get("value")) / liberty.LEAKAGE[unit]))
    except (ValueError, TypeError, IndexError) as error:
        raise KatraceError(f"{path}: {cell} holds a value katrace cannot read ({error})") from None
    found = next(entry for entry in library["cells"] if entry["name"] == cell)
    return Flop(cell, found["power"], leakage, library["header"], library["scale"]), parsed


def admits(text, state, place):
    """Whether a when admits a state. A when that names a pin outside the state is an error."""
    if not text:
        return True
    tree = parse(text)
    unknown = pins_of(tree) - set(state)
    if unknown:
        raise KatraceError(f"{place}: when {text!r} names {', '.join(sorted(unknown))}, which the state does not hold")
    return evaluate(tree, state)


def wanted(event):
    """(pin, related, table) of each group that a tool reads for an event, related None for an
    input's own group. The clock's rise that switches Q reads Q's group and the clock's own, whose
    rise_power with D different from Q holds zeros."""
    if event.kind in ("clk_rise_q_rise", "clk_rise_q_fall"):
        return [(OUTPUT, CLOCK, f"{'rise' if event.after[OUTPUT] else 'fall'}_power"), (CLOCK, None, "rise_power")]
    return [(event.pin, None, f"{event.edge}_power")]


def group_for(flop, pin, related, table, state):
    """The group and its name for one table of an event, or None and the missing group's name."""
    if related:
        label = f"{table} of pin {pin} related to {related}"
        mine = [group for group in flop.groups if group["pin"] == pin and group["related"] == related]
        others = state
    else:
        others = {name: level for name, level in state.items() if name != pin}
        label = f'{table} of pin {pin} when "{when(others)}"'
        # A when that names the pin itself cannot hold over the pin's own edge.
        mine = [group for group in flop.groups if group["pin"] == pin and group["related"] in ("", pin)
                and not (group["when"] and pin in pins_of(parse(group["when"])))]
    chosen = [group for group in mine if admits(group["when"], others, f"{flop.name} pin {pin}")]
    if len(chosen) > 1:
        raise KatraceError(f"{flop.name}: {len(chosen)} groups of pin {pin} admit "
                           f"{when(others)}, when {', '.join(str(group['when']) for group in chosen)}")
    if not chosen or table not in chosen[0]:
        return None, label
    return chosen[0], label


def inside(index, value, label, axis):
    """Check that a value lies inside an index and away from its grid points."""
    if len(index) < 2 or any(low >= high for low, high in zip(index, index[1:])):
        raise KatraceError(f"{label}: the {axis} index {index} does not rise")
    if not index[0] < value < index[-1]:
        raise KatraceError(f"{label}: the {axis} {value:.6g} lies outside its index {index[0]:.6g} to {index[-1]:.6g}")
    at = max(number for number in range(len(index) - 1) if index[number] <= value)
    share = (value - index[at]) / (index[at + 1] - index[at])
    if not CLEARANCE <= share <= 1 - CLEARANCE:
        raise KatraceError(f"{label}: the {axis} {value:.6g} lies within {CLEARANCE:.0%} of a grid point "
                           f"({index[at]:.6g} to {index[at + 1]:.6g}), not off the grid")


def value(table, label, slew, load=None):
    """A table at the slew and, for a 2-D table, the load, in library units."""
    index_1, values = table["index_1"], table["values"]
    inside(index_1, slew, label, "slew")
    if load is None:
        if "index_2" in table or len(values) != 1 or len(values[0]) != len(index_1):
            raise KatraceError(f"{label}: not a 1-D table over the slew")
        return linear(index_1, values[0], slew)
    if "index_2" not in table:
        raise KatraceError(f"{label}: not a 2-D table over the slew and the load")
    index_2 = table["index_2"]
    inside(index_2, load, label, "load")
    if len(values) != len(index_1) or any(len(line) != len(index_2) for line in values):
        raise KatraceError(f"{label}: {len(values)} rows for {len(index_1)} slews and {len(index_2)} loads")
    return bilinear(index_1, index_2, values, slew, load)


def leakage_for(flop, state):
    """Leakage in nW of a state, or None and the missing group's name."""
    label = f'leakage_power when "{when(state)}"'
    chosen = [nw for text, nw in flop.leakage if admits(text, state, f"{flop.name} leakage_power")]
    if len(chosen) > 1:
        raise KatraceError(f"{flop.name}: {len(chosen)} leakage_power groups admit {when(state)}")
    return (chosen[0], label) if chosen else (None, label)


def replay(flop, sequence, slew, load, vdd):
    """Each measured event's tables as Terms, the energy of its rising load and its leakage in pJ,
    and the leakage in nW of the state that it leaves the flop in. A group that the sequence reads
    and the library lacks, or one that the library holds and no event reads, is an error."""
    units = {"slew": slew * 1e-9 / flop.scale["time"], "load": load * 1e-12 / flop.scale["cap"]}
    missing, used, found = [], set(), []
    for event in counted(sequence):
        terms = []
        for pin, related, table in wanted(event):
            group, label = group_for(flop, pin, related, table, event.before)
            if group is None:
                missing.append(label)
                continue
            used.add(id(group))
            energy = value(group[table], label, units["slew"], units["load"] if related else None)
            terms.append(Term(label, energy * flop.scale["energy"]))
        # Each stretch is charged the leakage of the state after its edge, as an event-based power
        # tool books it. The characteriser takes the standing current before the edge out of each
        # window instead, and over stretches of equal length the two differ by the end states only.
        nw, label = leakage_for(flop, event.after)
        if nw is None:
            missing.append(label)
            continue
        rising = event.before[OUTPUT] == 0 and event.after[OUTPUT] == 1
        charge = load * 1e-12 * vdd ** 2 * 1e12 if rising else 0.0
        found.append((event, terms, charge, nw * 1e-9 * event.stretch * 1e12, nw))
    if missing:
        raise KatraceError(f"{flop.name} lacks groups that the sequence reads: "
                           + ", ".join(dict.fromkeys(missing)))
    unread = [group for group in flop.groups if id(group) not in used]
    if unread:
        raise KatraceError(f"{flop.name} holds groups that no event of the sequence reads: "
                           + ", ".join(f"pin {group['pin']}" + (f" related to {group['related']}" if group["related"]
                                                                else "")
                                       + (f" when {group['when']}" if group["when"] else "") for group in unread))
    return found


# ------------------------------------------------------------------------------
# simulation and comparison
# ------------------------------------------------------------------------------
def share(simulated, replayed):
    """The replay's error as a share of 5% of the simulated energy."""
    if not (math.isfinite(simulated) and simulated > 0 and math.isfinite(replayed)):
        raise KatraceError(f"the sequence's energy is {simulated:.6g} pJ against a replay of {replayed:.6g} pJ")
    return abs(simulated - replayed) / (BOUND_PCT / 100 * simulated)


def simulated(sequence, found, vdd, place=""):
    """Each measured event's supply energy in pJ, its standing current in the state it leaves in A
    and its settle figure in pJ, after checking the charge balance, Q's level at every edge and at
    the end, and that every stretch settled."""
    chosen = counted(sequence)
    names = [f"a{event.number}" for event in chosen] + ["z"]
    for name, level in zip(names, [event.before[OUTPUT] for event in chosen] + [chosen[-1].after[OUTPUT]]):
        volts = found[f"{name}_q"]
        if abs(volts - level * vdd) > SETTLED * vdd:
            moment = f"as edge {name[1:]} starts" if name != "z" else "at the end of the sequence"
            raise KatraceError(f"{OUTPUT} is at {volts:.4g} V, not {level * vdd:.4g} V, {moment}{place}")
    result = []
    for event, opened, closed in zip(chosen, names, names[1:]):
        where = f"{place}, edge {event.number} ({event.pin} {event.edge}, {event.kind})"
        into = -(found[f"{closed}_qs"] - found[f"{opened}_qs"]) * METER
        balance(into, into + (found[f"{closed}_qr"] - found[f"{opened}_qr"]) * METER, where)
        _, standing, figure = checked(vdd, CELL, f"k{event.number}", event.window(), found, where)
        joules = vdd * into
        if not math.isfinite(joules):
            raise KatraceError(f"energy is not a number{where}")
        result.append((joules * 1e12, standing, figure))
    return result


def state_text(state):
    return " ".join(f"{pin}={state[pin]}" for pin in (CLOCK, DATA, OUTPUT))


def rows_of(replayed, measured_energy, vdd):
    rows = []
    for (event, terms, charge, leak, nw), (energy, standing, figure) in zip(replayed, measured_energy):
        table = sum(term.value for term in terms)
        rows.append({"number": event.number, "kind": event.kind, "pin": event.pin, "edge": event.edge,
                     "start_ns": event.start * 1e9, "stretch_ns": event.stretch * 1e9,
                     "before": state_text(event.before), "after": state_text(event.after),
                     "groups": "; ".join(term.label for term in terms),
                     "table_fj": table * 1e3, "load_fj": charge * 1e3, "leakage_fj": leak * 1e3,
                     "replay_fj": (table + charge + leak) * 1e3, "ngspice_fj": energy * 1e3,
                     "leakage_nw": nw, "standing_nw": standing * vdd * 1e9, "settle_fj": figure * 1e3})
    return rows


def check(library_path, header_path, vdd, netlists, folder, cell=CELL, slew=SLEW, load=LOAD):
    """Rows of every measured event of the sequence, simulated in one ngspice run and replayed
    from the library."""
    flop, parsed = read(library_path, cell)
    nominal = parsed.get("nom_voltage")
    if nominal is not None and abs(float(nominal) - vdd) > 1e-6:
        raise KatraceError(f"{library_path} is written for {float(nominal):g} V, not {vdd:g} V")
    if not Path(header_path).is_file():
        raise KatraceError(f"no model header {header_path}")
    netlist = Path(str(netlists).format(cell=cell))
    if not netlist.is_file():
        raise KatraceError(f"no netlist {netlist} of {cell}")
    subckts = read_subckts(netlist.read_text())
    if cell not in subckts:
        raise KatraceError(f"{netlist} holds no subckt {cell}")
    ports = subckts[cell]["ports"]
    absent = {CLOCK, DATA, OUTPUT, "VPWR", "VPB", "VGND", "VNB"} - set(ports)
    if absent:
        raise KatraceError(f"subckt {cell} in {netlist} has no port {', '.join(sorted(absent))}")

    sequence = timed(events(), flop.header, flop.scale, slew, load)
    replayed = replay(flop, sequence, slew, load, vdd)
    text, names = deck(sequence, header_path, netlist, cell, ports, vdd, load)
    run_folder = ngspice.run_folder(folder)
    stem = f"{cell}.sequence"
    found = ngspice.measure(text, names, run_folder, stem)
    measured_energy = simulated(sequence, found, vdd, f" in {run_folder}/{stem}.sp")
    return rows_of(replayed, measured_energy, vdd)


def tally(rows):
    """Count, ngspice and replayed energy in fJ of each kind of event. A kind that the sequence
    never holds is an error."""
    found = {name: {"count": 0, "ngspice_fj": 0.0, "replay_fj": 0.0} for name in KINDS}
    for row in rows:
        if row["kind"] not in found:
            raise KatraceError(f"event {row['number']} is of no known kind ({row['kind']})")
        entry = found[row["kind"]]
        entry["count"] += 1
        entry["ngspice_fj"] += row["ngspice_fj"]
        entry["replay_fj"] += row["replay_fj"]
    lost = [name for name, entry in found.items() if not entry["count"]]
    if lost:
        raise KatraceError("the sequence holds no event of " + ", ".join(f"{name} ({KINDS[name]})" for name in lost))
    return found


def figures(rows, cell=CELL, slew=SLEW, load=LOAD):
    """The printed lines: a comment and a figure for each kind, then the sequence's totals."""
    kinds = tally(rows)
    energy = sum(row["ngspice_fj"] for row in rows)
    replayed = sum(row["replay_fj"] for row in rows)
    first, last = rows[0], rows[-1]
    lines = [f"# {cell}: {len(rows)} events from {first['start_ns']:.4g} ns to "
             f"{last['start_ns'] + last['stretch_ns']:.4g} ns at slew {slew:g} ns, Q load {load:g} pF"]
    for name, entry in kinds.items():
        lines.append(f"# {name}: {entry['count']} events ({KINDS[name]}), ngspice {entry['ngspice_fj']:.4f} fJ, "
                     f"replay {entry['replay_fj']:.4f} fJ")
        lines.append(f"{name}_miss_fj = {entry['replay_fj'] - entry['ngspice_fj']:.4f}")
    standing = sum(row["standing_nw"] * row["stretch_ns"] * 1e-3 for row in rows)
    lines.append(f"# held states: leakage in the replay {sum(row['leakage_fj'] for row in rows):.4f} fJ, "
                 f"standing current in ngspice {standing:.4f} fJ")
    lines += [f"events = {len(rows)}",
              f"settle_fj = {max(row['settle_fj'] for row in rows):.5f}",
              f"energy_fj = {energy:.4f}",
              f"replay_fj = {replayed:.4f}",
              f"share = {share(energy, replayed):.4f}"]
    return lines


def main(argv=None):
    options = arguments("sequence", "Replay of a flop's events from a written library against one ngspice "
                                    "sequence.", argv)
    try:
        library, out = prepare(options)
        rows = check(library, options.header, options.vdd, options.netlists, out)
        with open(out / "sequence.csv", "w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=FIELDS)
            writer.writeheader()
            writer.writerows(rows)
        lines = figures(rows)
    except KatraceError as error:
        print(f"katrace.check.sequence: error: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    print(f"# {len(rows)} events replayed, see {out / 'sequence.csv'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
